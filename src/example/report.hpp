// Chain sizer report: the worked example and the ASAP7 designs with their proofs
#pragma once

#include "common/paths.hpp"

namespace pifan::example {

// build/reports/chain_sizer.md from build/sizer/designs.json, the prove chain and prove
// snapped reports, and the worked example recomputed here; throws on a missing input
void report_chain_sizer(const Paths& paths);

}  // namespace pifan::example
