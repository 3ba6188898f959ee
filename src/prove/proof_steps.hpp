// Library proof steps
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"

namespace pifan::prove {

// Energy, pin capacitance and leakage of every written library against ngspice.
// Returns false on any miss; a cell left out of its library is reported as such.
bool prove_library_power(const characterize::FlowConfig& config, const Paths& paths, int jobs);

// One path through every written cell of each library, timed by OpenSTA on the Liberty
// and by ngspice and the solver on the kit netlists; false when OpenSTA misses ngspice by
// more than 10%
bool prove_library_paths(const characterize::FlowConfig& config, const Paths& paths, int jobs);

}  // namespace pifan::prove
