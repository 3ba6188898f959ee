// Energy, pin capacitance and leakage of a written Liberty against ngspice
#pragma once

#include "characterize/fo4.hpp"
#include "prove/cells.hpp"

#include <nlohmann/json.hpp>

#include <array>
#include <map>
#include <string>
#include <vector>

namespace pifan::prove {

// Bounds, each far inside a factor of 2
constexpr double kEnergyPercent = 5;         // of the ngspice energy
constexpr double kEnergyFloorFj = 0.001;     // where the energy is near zero
constexpr double kCapacitancePercent = 2;
constexpr double kFo4SlewPercent = 2;        // of the claimed slew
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

// The FO4 point of one side state and input edge as the cell report gives it, and ngspice there
struct CapacitancePoint {
    double slew_ps = 0, load_ff = 0;
    double full_ff = 0;                                // the report's full charge over swing
    SpiceEdge spice;
};
using CapacitancePoints = std::vector<std::array<CapacitancePoint, 2>>;   // by arc, rising input first

// Reads the FO4 points of every arc from a cell report (build/reports/LIBRARY/CELL.json);
// throws on a missing or garbled entry or one whose side states are not the arcs'
CapacitancePoints read_capacitance_points(const characterize::CellInfo& info, const nlohmann::json& report);

// What ngspice gave for one cell at the proof point and at its FO4 points
struct PowerMeasurements {
    double slew_ps = 0, load_ff = 0;
    std::map<std::string, SpiceState> states;          // by `when` text
    std::vector<std::array<SpiceEdge, 2>> edges;       // by arc, rising input first
    CapacitancePoints capacitance;
};

// Compares the pin capacitance of the written Liberty with ngspice by the same definition:
// the charge by the input threshold over that share of the swing, the largest side state
// of each pin and edge, and `capacitance` as the larger edge. The report's full charge over
// swing of each side state is held to ngspice's too, since it sets the load.
PowerReport compare_capacitance(const characterize::CellInfo& info, const characterize::Thresholds& thresholds,
                                double vdd, const kit::LibGroup& written, const CapacitancePoints& points);

// Compares the cell of the written Liberty with the measurements: rise_power and
// fall_power of every arc, pin capacitance, and leakage per state
PowerReport compare_power(const characterize::CellInfo& info, const characterize::Thresholds& thresholds, double vdd,
                          const kit::LibGroup& written, const PowerMeasurements& measured);

// Runs ngspice at the kit grid's third slew and second load and at the FO4 points of the
// cell report, over the solver's window of each edge, and compares the cell of the written
// Liberty with it
PowerReport prove_power(const SpiceSetup& setup, const characterize::CellBench& bench, const kit::LibGroup& written,
                        const nlohmann::json& cell_report, const std::string& folder);

// The reference inverter in ngspice at the FO4 point that a library's record claims, rising
// input first: each output slew against the claimed slew of that edge (within 2% of it),
// and four times each run's full charge over swing against its claimed load
PowerReport compare_fo4_slew(const characterize::Arc& arc, const characterize::Fo4Point& claimed, double vdd,
                             const std::array<SpiceEdge, 2>& measured);

// Runs the reference inverter in ngspice at the claimed FO4 point and compares
PowerReport prove_fo4_slew(const SpiceSetup& setup, const characterize::CellBench& reference,
                           const characterize::Fo4Point& claimed, const std::string& folder);

// Text table of a report
std::string power_text(const PowerReport& report);

}  // namespace pifan::prove
