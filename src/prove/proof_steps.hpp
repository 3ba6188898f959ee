// Library proof steps
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"

namespace pifan::prove {

// Energy, pin capacitance and leakage of every written library against ngspice.
// Returns false on any miss; a cell left out of its library is reported as such.
bool prove_library_power(const characterize::FlowConfig& config, const Paths& paths, int jobs);

// Five paths in each library (every cell, every cell at fanout 4, a branch, INVx1 into
// larger cells, and fanout 4 with its side loads' outputs open), timed by OpenSTA on the
// Liberty and by ngspice and the solver on the kit netlists, with
// build/reports/path_misses.CORNER.txt and build/reports/open_side_load_misses.CORNER.txt. False when
// OpenSTA misses ngspice by more than 10% on any path but fanout_4_open; a path that cannot
// be built fails once every other path is timed.
bool prove_library_paths(const characterize::FlowConfig& config, const Paths& paths, int jobs);

}  // namespace pifan::prove
