// Cell runs in ngspice on the kit netlist, for comparison with the solver
#pragma once

#include "characterize/bench.hpp"
#include "characterize/cell.hpp"
#include "kit/kit.hpp"
#include "netlist/netlist.hpp"
#include "spice/ngspice.hpp"

#include <map>
#include <string>

namespace pifan::prove {

struct SpiceSetup {
    const kit::Kit* kit = nullptr;
    kit::Corner corner;
    const netlist::Library* netlist = nullptr;
    characterize::CellInfo info;
    characterize::Thresholds thresholds;
    double vdd = 0.7;
    std::string decks = "decks";
    std::string options = "reltol=1e-5";
};

struct SpiceEdge {
    double delay = 0, transition = 0;         // seconds
    double supply_charge = 0;                 // coulombs out of VDD
    double input_charge = 0;                  // coulombs out of the input source
    double threshold_charge = 0;              // coulombs out of the input source by the input threshold
    double output_start = 0, output_end = 0;  // volts
    double stop = 0;                          // seconds
    double reltol = 0;                        // ngspice's, as the deck ran
};

// ngspice on a deck whose options line is `.options OPTIONS`, and once more with reltol 1e-4
// when it finds no operating point, as prove paths does; `reltol` is set to the one that ran
spice::RunResult run_reference(const std::string& folder, const std::string& name, std::string text,
                               const std::string& options, const std::string& osdi, double& reltol);

// Renders decks/cell_edge.sp for one edge of one arc into the folder; returns its path
std::string render_cell_edge(const SpiceSetup& setup, const characterize::Arc& arc, measure::Edge input_edge,
                             double slew, double load, double stop, double max_step, const std::string& folder);

// One edge of one arc in ngspice, with the same ramp and load as the solver's, run to
// `stop` with steps no longer than `max_step`
SpiceEdge spice_edge(const SpiceSetup& setup, const characterize::Arc& arc, measure::Edge input_edge, double slew,
                     double load, double stop, double max_step, const std::string& folder);

// The two-cell deck of characterize::render_pin_deck in ngspice, from the driver's input
struct SpicePinDeck {
    double driver = 0;                        // seconds to the pin's crossing
    double total = 0;                         // seconds to the cell output's crossing (T_true)
    double reltol = 0;                        // of the run that was kept
};
// The deck runs at its own reltol of 1e-5, and at 1e-4 when ngspice finds no operating point
// there: four stacked cells on one pin do not always meet 1e-5 at DC
SpicePinDeck spice_pin_deck(const kit::Kit& kit, const std::string& deck);

struct SpiceState {
    double vdd_current = 0;                   // amps out of VDD
    std::map<std::string, double> outputs;    // volts
};

// DC point of one input state in ngspice
SpiceState spice_state(const SpiceSetup& setup, const characterize::State& state, const std::string& folder);

}  // namespace pifan::prove
