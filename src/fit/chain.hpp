// Chains of scaled reference inverters
#pragma once

#include "fit/fanout.hpp"

#include <string>
#include <vector>

namespace pifan::fit {

// A chain of N stages in units of the reference inverter. Stage i of size x_i drives
// stage i+1 and b_i - 1 off-path copies of it; stage N drives the load of C_L inputs.
// Stage 1 is driven by a stage that fans out driver_fanout, and the load stage by
// itself fans out load_fanout.
struct Chain {
    std::string name;
    double driver_fanout = 4;
    std::vector<double> sizes;          // x_1 .. x_N
    std::vector<double> branching;      // b_1 .. b_(N-1), each at least 1; empty for none
    double load = 4;                    // C_L, reference inputs
    double load_fanout = 1;
};

// Throws, naming the chain, on a size or load that is not positive, a branching
// below 1 or of the wrong count, or a driver or load fanout that is not positive
void check_chain(const Chain& chain);

// Stage fanouts f_i = b_i x_(i+1) / x_i, and C_L / x_N for the last stage
std::vector<double> stage_fanouts(const Chain& chain);

// Energy of one transition of every node in reference input capacitances times V^2:
// (1 + c) sum x_i + sum (b_i - 1) x_(i+1) + C_L, with c the self-load ratio
double chain_capacitance(const Chain& chain, double self_load);

struct ChainDelay {
    double rise = 0, fall = 0;          // seconds, stage 1 input to stage N output, for each input edge
    std::vector<double> stage_rise, stage_fall;   // each stage, for the chain input's edge
    double chain_charge = 0;            // coulombs out of the chain stages' supply over both edges
    int steps = 0;                      // solver steps (0 for ngspice)
    double reltol = 0;                  // ngspice's, as the deck ran (0 for the solver)
    double mean() const { return 0.5 * (rise + fall); }
};

// Renders decks/chain.sp into the folder with the scaled cells beside it; returns its path
std::string render_chain(const FanoutSetup& setup, const Chain& chain, double vdd, const std::string& folder);

// The rendered deck on the solver: DC, then both input edges until every chain node and
// both supplies settle after the falling input. With `timing_only` the run ends once
// every chain node is within 0.1% of its rail, and the chain charge is not measured.
ChainDelay solve_chain(const FanoutSetup& setup, const Chain& chain, const std::string& deck, double vdd,
                       bool timing_only = false);

// The same deck in ngspice, one thread
ChainDelay spice_chain(const FanoutSetup& setup, const Chain& chain, const std::string& deck);

}  // namespace pifan::fit
