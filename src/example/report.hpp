// Chain sizer report: the worked example and the ASAP7 designs with their proofs
#pragma once

#include "common/paths.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace pifan::example {

// The prove chain report of each corner, in order. A corner that the kit does not have or
// that is named twice, a missing report, a report of another corner and one that timed
// the designs of another size run stop.
std::vector<nlohmann::json> read_corner_chains(const Paths& paths, const nlohmann::json& designs,
                                               const std::vector<std::string>& corners);

// build/reports/chain_sizer.md from build/sizer/designs.json, the prove chain report of
// every corner named, the prove snapped report and the worked example recomputed here.
// The designs must have been sized at the first corner, and the other corners give the
// same designs' delay and energy beside it. Throws on a missing input.
void report_chain_sizer(const Paths& paths, const std::vector<std::string>& corners);

}  // namespace pifan::example
