// First-order model steps
#pragma once

#include "fit/model_flow.hpp"

#include <string>

namespace pifan::fit {

// Training runs on the solver, both fits and both cross-checks of every flavour,
// written to build/fit/first_order.json
void fit_first_order(const ModelRequest& request);

// The solver against ngspice on the fanout decks at the held-out points; false on a miss
bool prove_solver_fanout(const ModelRequest& request);

// The fits against ngspice at the held-out points. A fit that misses is marked left out
// and written to build/reports/fit_misses.txt; returns the number left out.
int prove_fit(const ModelRequest& request);

// build/reports/first_order_model.md from the fit and both proofs
void report_first_order(const ModelRequest& request);

}  // namespace pifan::fit
