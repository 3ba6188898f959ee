// Fanout testbench: the inverter under test driving f copies of itself
#pragma once

#include "characterize/bench.hpp"
#include "characterize/context.hpp"
#include "kit/kit.hpp"
#include "netlist/netlist.hpp"
#include "solver/solver.hpp"
#include "spice/ngspice.hpp"

#include <memory>
#include <string>
#include <vector>

namespace pifan::fit {

struct FanoutSetup {
    const kit::Kit* kit = nullptr;
    kit::Corner corner;
    const netlist::Library* netlist = nullptr;
    std::string cell;                        // INVx1_ASAP7_75t_R
    solver::Models models;
    characterize::Thresholds thresholds;
    std::string decks = "decks";
    std::string options = "reltol=1e-5";     // ngspice's, for the same deck
};

struct FanoutDelay {
    double tphl = 0, tplh = 0;               // seconds
    double rise_transition = 0, fall_transition = 0;   // seconds, of y (solver runs only)
    double tp() const { return 0.5 * (tphl + tplh); }
    double stop = 0;                         // seconds, end of the run
    int steps = 0;                           // solver steps (0 for ngspice)
    double reltol = 0;                       // ngspice's, as the deck ran (0 for the solver)
};

// The reference inverter of every flavour, with its kit files and tables loaded once
struct ReferenceInverters {
    std::vector<std::unique_ptr<characterize::FlavourContext>> contexts;
    std::vector<FanoutSetup> setups;

    ReferenceInverters(const std::string& reference, const std::string& corner, const std::vector<std::string>& flavours,
                       const Paths& paths);
};

// Renders decks/fanout.sp for fanout f and supply into the folder; returns its path.
// Fanout 0 is the inverter alone, driven by a 1 ps ramp and driving nothing.
// `stop` and `max_step` set the ngspice window; the solver ends by its own rule.
std::string render_fanout(const FanoutSetup& setup, int fanout, double vdd, double stop, double max_step,
                          const std::string& folder);

// The rendered deck on the solver: DC, then both edges until the output and the
// supply settle after the falling input
FanoutDelay solve_fanout(const FanoutSetup& setup, const std::string& deck, double vdd, int fanout);

// The same deck in ngspice, one thread
FanoutDelay spice_fanout(const FanoutSetup& setup, const std::string& deck);

// ngspice on a rendered fanout or chain deck at reltol 1e-5, and again at 1e-4 when it finds
// no operating point there, as prove paths does; the log with the reltol that ran
struct ReferenceRun {
    spice::RunResult run;
    double reltol = 0;
};
ReferenceRun run_reference(const FanoutSetup& setup, const std::string& deck);

// The same deck on the solver and, if asked, in ngspice
struct FanoutPair {
    FanoutDelay solver, ngspice;
};
FanoutPair run_fanout(const FanoutSetup& setup, int fanout, double vdd, const std::string& folder, bool with_ngspice);

}  // namespace pifan::fit

namespace pifan::fit {

// Input and output capacitance of the inverter by charge over swing, with both pins
// driven by opposite ramps as in a switching edge. The conduction charge grows with
// the ramp time and the stored charge does not, so two ramp times separate them.
struct InverterCapacitance {
    double input = 0, output = 0;     // farads
};
InverterCapacitance inverter_capacitance(const FanoutSetup& setup, double vdd);

}  // namespace pifan::fit
