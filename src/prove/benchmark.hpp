// Solver against ngspice: time of the same edges
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"

namespace pifan::prove {

// The first arc of INVx1, NAND2xp33, AOI22xp5 and MAJx2 with a rising input (20 ps, 2.88 fF),
// then every grid point of INVx1's first arc, both edges, in the solver and in ngspice, one
// thread each. Both run the same window, which ends when the output is within 0.1% of its
// rail, each with the step control of the proofs. Prints the ratio of the two times.
void benchmark_cells(const characterize::FlowConfig& config, const Paths& paths);

}  // namespace pifan::prove
