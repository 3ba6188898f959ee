// Energy, pin capacitance and leakage of a written Liberty against ngspice
#pragma once

#include "prove/cells.hpp"

#include <array>
#include <map>
#include <string>
#include <vector>

namespace pifan::prove {

// Bounds, each far inside a factor of 2
constexpr double kEnergyPercent = 5;         // of the ngspice energy
constexpr double kEnergyFloorFj = 0.001;     // where the energy is near zero
constexpr double kCapacitancePercent = 2;
constexpr double kLeakagePercent = 5;

struct FigureCheck {
    std::string cell;
    std::string figure;        // rise_power A->Y [!B], rise_capacitance A, leakage !A
    std::string unit;          // fJ, fF, pW
    double liberty = 0;
    double ngspice = 0;
    double bound = 0;
    double ratio() const;      // error over bound
};

struct PowerReport {
    std::vector<FigureCheck> checks;
    const FigureCheck* worst() const;
    bool passed() const;
};

double energy_bound(double ngspice_fj);

// What ngspice gave for one cell at the proof point
struct PowerMeasurements {
    double slew_ps = 0, load_ff = 0;
    std::map<std::string, SpiceState> states;          // by `when` text
    std::vector<std::array<SpiceEdge, 2>> edges;       // by arc, rising input first
};

// Compares the cell of the written Liberty with the measurements: rise_power and
// fall_power of every arc, rise and fall pin capacitance (the Liberty's range must hold
// ngspice's value), and leakage per state
PowerReport compare_power(const characterize::CellInfo& info, const characterize::Thresholds& thresholds, double vdd,
                          const kit::LibGroup& written, const PowerMeasurements& measured);

// Runs ngspice at the kit grid's third slew and second load, over the solver's window
// of each edge, and compares the cell of the written Liberty with it
PowerReport prove_power(const SpiceSetup& setup, const characterize::CellBench& bench,
                        const kit::LibGroup& written, const std::string& folder);

// Text table of a report
std::string power_text(const PowerReport& report);

}  // namespace pifan::prove
