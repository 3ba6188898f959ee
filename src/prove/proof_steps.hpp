// Library proof steps
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"

namespace pifan::prove {

// Energy, pin capacitance and leakage of every written library against ngspice.
// Returns false on any miss; a cell left out of its library is reported as such.
bool prove_library_power(const characterize::FlowConfig& config, const Paths& paths, int jobs);

// Six paths in each library (every cell, every cell at fanout 4 with side loads at four and
// at one of their own inputs, a branch, INVx1 into larger cells, and the fanout_4_open probe
// with its side loads' outputs open), timed by OpenSTA on the Liberty and by ngspice and the
// solver on the kit netlists, with build/reports/path_misses.CORNER.txt. False when OpenSTA misses
// ngspice by more than 10% on any gate path; the probe decides nothing. A path that cannot be
// built fails once every other path is timed.
bool prove_library_paths(const characterize::FlowConfig& config, const Paths& paths, int jobs);

}  // namespace pifan::prove
