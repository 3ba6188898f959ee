// Library proof steps
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"

namespace pifan::prove {

// Energy, pin capacitance and leakage of every written library against ngspice.
// Returns false on any miss; a cell left out of its library is reported as such.
bool prove_library_power(const characterize::FlowConfig& config, const Paths& paths, int jobs);

// Eighteen paths in each library (every cell, every cell at fanout 4 with side loads at four and
// at one of their own inputs, a branch, INVx1 into larger cells, chains of five and ten INVx1
// whose side gates drive one gate each, the end_ paths whose end net holds input pins alone, and the
// probes fanout_4_open and end_nand2_b_open with their side loads' outputs open), timed by
// OpenSTA on the Liberty and by ngspice and the solver on the kit netlists, with
// build/reports/path_misses.CORNER.txt. False when a library whose gate path misses
// ngspice by more than 10% is still judged by the signoff configuration of config.signoff; the
// probes decide nothing. A path that cannot be built fails once every other path is timed.
bool prove_library_paths(const characterize::FlowConfig& config, const Paths& paths, int jobs);

}  // namespace pifan::prove
