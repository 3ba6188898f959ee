// Device sweep step
#pragma once

#include "common/paths.hpp"

#include <string>
#include <vector>

namespace pifan::device {

// Sweeps every device of the flavours at the corner into the tables folder (default
// build/tables). A table whose record holds the same model card, OSDI model, deck and
// grid is up to date and kept, unless `force`.
void sweep_tables(const std::string& kit_name, const std::string& corner_name, const std::vector<std::string>& flavours,
                  const Paths& paths, int jobs, const std::string& folder, bool coarse, bool force,
                  const std::string& generator);

}  // namespace pifan::device
