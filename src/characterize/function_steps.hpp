// Function check step
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"

namespace pifan::characterize {

// DC truth tables of every cell against the kit Liberty function
void check_functions(const FlowConfig& config, const Paths& paths, int jobs);

}  // namespace pifan::characterize
