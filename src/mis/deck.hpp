// Multiple-input switching decks
#pragma once

#include "characterize/bench.hpp"
#include "kit/kit.hpp"
#include "mis/switching.hpp"
#include "netlist/netlist.hpp"
#include "prove/cells.hpp"
#include "solver/solver.hpp"

#include <string>
#include <vector>

namespace pifan::mis {

// The cell's ngspice setup, and the cell written once for ngspice
struct DeckSetup : prove::SpiceSetup {
    std::string cell_netlist;                // absolute path of the cell written for ngspice
};

// Writes the cell from the kit netlist for the decks to include; returns its absolute path
std::string write_cell_netlist(const DeckSetup& setup, const std::string& folder);

struct DeckPoint {
    double slew = 0, load = 0, skew = 0;     // seconds, farads, seconds
};

// Renders the deck to `path`, run to `stop` with steps no longer than `max_step`. The first
// ramp starts at 0 and each input crosses its threshold at its offset after the earliest.
void render_mis_deck(const DeckSetup& setup, const SwitchSet& set, const DeckPoint& point, double stop,
                     double max_step, const std::string& path);

struct DeckResult {
    std::vector<double> crossings;           // seconds, each input of the set
    size_t reference = 0;                    // index of the input the delay is taken from
    double output_crossing = 0;
    double delay = 0, transition = 0;        // seconds; transition derated
    double end_time = 0;
};

// Picks the reference, the delay and the derated transition from the measured times; throws
// when the output's slew crossings are out of order
DeckResult deck_result(const SwitchSet& set, const characterize::Thresholds& thresholds, std::vector<double> crossings,
                       double output_crossing, double near, double far);

// The rendered deck on the solver, run until every input has settled and the output is within
// 0.1% of its rail
DeckResult solve_mis_deck(const DeckSetup& setup, const SwitchSet& set, const solver::Models& models,
                          const std::string& path);

// The rendered deck in ngspice, in the deck's own folder
DeckResult spice_mis_deck(const DeckSetup& setup, const SwitchSet& set, const std::string& path);

}  // namespace pifan::mis
