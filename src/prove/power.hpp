// Energy, pin capacitance and leakage of a written Liberty against ngspice
#pragma once

#include "characterize/fo4.hpp"
#include "characterize/pin_capacitance.hpp"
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
    std::vector<std::string> notes;          // the runs behind the checks, a line each
    const FigureCheck* worst() const;
    bool passed() const;
};

double energy_bound(double ngspice_fj);

// The FO4 point of one side state and input edge as the cell report gives it, and ngspice there
struct CapacitancePoint {
    double slew_ps = 0, load_ff = 0;
    double full_ff = 0;                                // the report's full charge over swing
    bool largest = false;                              // the state that the pin's edge takes
    SpiceEdge spice;
};
using CapacitancePoints = std::vector<std::array<CapacitancePoint, 2>>;   // by arc, rising input first

// Reads the FO4 points of every arc from a cell report (build/reports/LIBRARY/CELL.json),
// with the state that each pin and edge takes. Throws on a missing or garbled entry, one
// whose side states are not the arcs', or a named state that is not the largest.
CapacitancePoints read_capacitance_points(const characterize::CellInfo& info, const nlohmann::json& report);

// ngspice on the composition of one pin and edge at its largest side state: the driver's
// arrival at the pin and T_true on the two-cell deck, and the driver's delay d1 and
// T(C) = d1 + d2 at 1 - 2% and 1 + 2% of the written value
struct CompositionRuns {
    std::string when;
    double low_ff = 0, high_ff = 0;                    // where T(C) ran
    double true_delay = 0;                             // seconds
    double low_delay = 0, high_delay = 0;              // T(C) at low_ff and high_ff
    double low_driver_delay = 0, high_driver_delay = 0;   // d1 at low_ff and high_ff
    double true_driver_delay = 0;                      // driver input to the pin in the two-cell run
    double true_reltol = 0;                            // ngspice's on the two-cell run
    double root_ff() const;                            // the larger root of the two uses, each linear between the runs
};
using PinCompositions = std::map<std::string, std::array<CompositionRuns, 2>>;   // by pin, rising input first

// The written rise_capacitance or fall_capacitance of a pin; throws when it is missing, not a
// positive number, or given as a range
double written_edge_capacitance(const kit::LibGroup& written, const std::string& cell, const std::string& pin,
                                measure::Edge edge);

// The two capacitances (fF) at which T(C) runs for a written value
std::array<double, 2> probe_capacitances(double written_ff);

// What ngspice gave for one cell at the proof point and at its FO4 points
struct PowerMeasurements {
    double slew_ps = 0, load_ff = 0;
    std::map<std::string, SpiceState> states;          // by `when` text
    std::vector<std::array<SpiceEdge, 2>> edges;       // by arc, rising input first
    CapacitancePoints capacitance;
    PinCompositions compositions;
};

// Compares the pin capacitance of the written Liberty with ngspice by its definition. Each
// edge passes when T_true lies between T(C) at 0.98 and 1.02 of its written value, which is
// the linear root lying within 2% of that value, and `capacitance` is held to the larger
// edge's root. The report's full charge over swing of each side state is held to ngspice's
// too, since it sets the load.
PowerReport compare_capacitance(const characterize::CellInfo& info, const characterize::Thresholds& thresholds,
                                double vdd, const kit::LibGroup& written, const CapacitancePoints& points,
                                const PinCompositions& compositions);

// Compares the cell of the written Liberty with the measurements: rise_power and
// fall_power of every arc, pin capacitance, and leakage per state
PowerReport compare_power(const characterize::CellInfo& info, const characterize::Thresholds& thresholds, double vdd,
                          const kit::LibGroup& written, const PowerMeasurements& measured);

// The reference inverter as each pin's driver, in ngspice and on the solver
struct DriverRuns {
    const characterize::CellBench* bench = nullptr;
    SpiceSetup spice;                                  // of the driver
    characterize::PinDeckSetup deck;
    characterize::Fo4Point fo4;                        // the library's, whose slews drive the pins
};

// ngspice on the composition of one pin and edge of the cell at the load given, for the
// written value
CompositionRuns run_composition(const SpiceSetup& setup, const characterize::CellBench& bench,
                                const DriverRuns& driver, const characterize::Arc& arc, measure::Edge input_edge,
                                double load, double written_ff, const std::string& folder);

// Runs ngspice at the kit grid's third slew and second load and at the FO4 points of the
// cell report, over the solver's window of each edge, and the composition of each pin and
// edge at its largest side state, and compares the cell of the written Liberty with it
PowerReport prove_power(const SpiceSetup& setup, const characterize::CellBench& bench, const DriverRuns& driver,
                        const kit::LibGroup& written, const nlohmann::json& cell_report, const std::string& folder);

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
