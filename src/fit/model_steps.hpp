// First-order model steps
#pragma once

#include "fit/model_flow.hpp"

#include <string>
#include <vector>

namespace pifan::fit {

// Training runs on the solver, both fits and the unloaded inverter of every flavour, at
// the configuration's corner, written to build/fit/first_order.json (first_order.ss.json
// at ss)
void fit_first_order(const ModelRequest& request);

// The solver against ngspice on the fanout decks at the held-out points; false on a miss
bool prove_solver_fanout(const ModelRequest& request);

// The document's model of one flavour, from the figures of the corner's fit file
struct DocumentModel {
    std::string flavour;
    std::string run;           // the fit run that wrote the figures
    FanoutFit fanout;          // tp0 and gamma
    SupplyFit supply;          // Kd, Von and alpha_d
};

// Reads tp0, gamma, Kd, Von and alpha_d of each flavour from the fit file, exactly as
// written. A missing or garbled file, a file of another corner, a missing flavour, and a
// figure that is missing, not a number or out of range (every figure but Von must be
// positive) stop.
std::vector<DocumentModel> read_document_models(const std::string& path, const std::string& corner,
                                                const std::vector<std::string>& flavours);

// ngspice's delay at one held-out point
struct HeldOutRun {
    std::string flavour;
    std::string fit;           // fanout (a fanout at the nominal supply) or supply (FO4 at a supply)
    double point = 0;          // fanout, or supply in volts
    double ngspice = 0;        // seconds, the mean of tpHL and tpLH
};

// One fit of one flavour over its held-out runs
struct FitVerdict {
    std::string flavour, fit;
    std::vector<HeldOut> points;
    std::vector<size_t> runs;  // index of each point's run
    HeldOut worst;
    bool passed() const { return worst.ratio() <= 1.0; }
    double error_percent() const;
};

// Each model evaluated at the held-out runs of its flavour and judged against 5% or 2 ps,
// the fanout fit and then the supply fit of each model in turn. A fit with no run, a run
// of another flavour or fit, and a delay that is not a positive number stop.
std::vector<FitVerdict> judge_fits(const std::vector<DocumentModel>& models, const std::vector<HeldOutRun>& runs);

// The fits against ngspice at the held-out points. A fit that misses is marked left out
// and written to build/reports/fit_misses.txt (fit_misses.ss.txt at ss); returns the
// number left out.
int prove_fit(const ModelRequest& request);

// build/reports/first_order_model.md from the fits and the proofs of every corner named,
// in that order. A corner that the kit does not have or that is named twice, a missing
// file, a file of another corner and a proof of another fit run stop.
void report_first_order(const ModelRequest& request, const std::vector<std::string>& corners);

}  // namespace pifan::fit
