// One cell on the solver: DC states and switching edges
#pragma once

#include "characterize/cell.hpp"
#include "netlist/netlist.hpp"
#include "solver/solver.hpp"

#include <map>
#include <string>
#include <vector>

namespace pifan::characterize {

// Measurement thresholds of the kit Liberty header, as fractions of the supply
struct Thresholds {
    double input_rise = 0.5, input_fall = 0.5;
    double output_rise = 0.5, output_fall = 0.5;
    double slew_lower_rise = 0.1, slew_upper_rise = 0.9;
    double slew_lower_fall = 0.1, slew_upper_fall = 0.9;
    double slew_derate = 1.0;

    // Length, 0 to 100% of the swing, of the straight ramp whose slew in Liberty's tables is
    // `slew`: Liberty's slew times slew_derate_from_library is the time between the trip points
    double ramp(double slew, measure::Edge edge) const;
    // Liberty's slew of a transition measured between the trip points
    double table_slew(double measured) const { return measured / slew_derate; }
};
// The kit Liberty header's thresholds, by which every table is measured and written
Thresholds read_thresholds(const kit::LibGroup& library);

struct StateResult {
    State inputs;
    std::map<std::string, double> outputs;   // volts
    double vdd_current = 0;                  // out of the VDD source, amps
    double vss_current = 0;                  // out of the VSS source, amps
    double leakage_power = 0;                // watts, VDD times its current
    int newton_iterations = 0;
};

struct EdgeResult {
    double delay = 0;                // seconds, input to output threshold
    double transition = 0;           // seconds, output slew thresholds (derated)
    double energy = 0;               // joules, supply energy less leakage and the energy left on the load
    double supply_energy = 0;        // joules, VDD times its delivered charge
    double leakage_energy = 0;       // joules
    double load_energy = 0;          // joules, C_L VDD (v_end - v_start) on a rising output
    double input_charge = 0;         // coulombs delivered by the input source
    double input_capacitance = 0;    // farads, charge over swing
    double threshold_capacitance = 0;  // farads, charge by the input threshold over that share of the swing
    double output_start = 0, output_end = 0;
    double end_time = 0;
    int steps = 0, newton_iterations = 0, rejected = 0;
};

class CellBench {
public:
    CellBench(const netlist::Library& kit_netlist, CellInfo info, solver::Models models, double vdd,
              Thresholds thresholds, solver::Options options = {});

    const CellInfo& info() const { return info_; }
    double vdd() const { return vdd_; }

    // DC point at an input state, from the logic levels
    StateResult dc(const State& inputs) const;

    // The input ramps over slew / (upper - lower threshold) and the output drives
    // an ideal capacitor to ground; the run goes on until the output is within
    // 0.1% of its rail and both supply currents are back within 1% of leakage. With
    // `timing_only` it ends once the output is within 0.1% of its rail, and the energy
    // is not measured (left as not a number).
    EdgeResult edge(const Arc& arc, measure::Edge input_edge, double slew, double load, bool timing_only = false) const;

    // Output level of the function at a state
    bool expected(const std::string& output, const State& inputs) const;

private:
    std::map<int, double> logic_guess(const netlist::Circuit& circuit, const State& inputs) const;

    netlist::Circuit cell_;
    CellInfo info_;
    solver::Models models_;
    double vdd_;
    Thresholds thresholds_;
    solver::Options options_;
};

// Compares the DC truth table with the kit Liberty function; throws naming the
// cell, output and input state of the first mismatch or of an output that does not
// settle within 10% of a rail
std::vector<StateResult> check_function(const CellBench& bench);

}  // namespace pifan::characterize
