// Multiple-input switching steps
#pragma once

#include "common/paths.hpp"
#include "mis/config.hpp"

#include <nlohmann/json.hpp>

#include <string>

namespace pifan::mis {

struct MisRequest {
    MisConfig config;
    Paths paths;
    int jobs = 0;
    std::string generator;
};

// The library beside which a model is written must give the solver's end arcs at every fitted
// point within 0.5% of their size, so that a model is never written beside a library of
// another grid or run
constexpr double kLibraryTolerance = 0.005;
bool library_agrees(double solver, double library);

// pifan mis: every set and edge of every cell and flavour on the solver, the skew range
// widened until its ends meet the arcs, and the change table fitted. Writes the model beside
// each library (build/liberty/LIBRARY.mis.json) and the sweep to build/reports/mis/LIBRARY.json.
// A set whose range misses after the last widening is left out of the model, named in its
// `unfitted` list and written to build/reports/mis_misses.txt, as a cell is left out of a
// library; returns false when any is.
bool sweep_and_fit(const MisRequest& request);

// pifan prove mis: the model against ngspice on the kit netlist at the held-out points and
// the named cases. A set and edge that misses is left out of the model file and written to
// build/reports/mis_misses.txt; returns false when any did. A set that the sweep left out is
// listed again with its reason and decides nothing here.
bool prove_mis(const MisRequest& request);

// Marks the verdicts of a proof in a model file: sets that missed are removed and listed as
// left out, and the proof's run is named. A verdict of a set that the file lacks stops.
void apply_verdicts(nlohmann::json& model, const nlohmann::json& verdicts, const std::string& run_id);

// pifan report mis: build/reports/multiple_input_switching.md from the sweeps and the proof
void report_mis(const MisRequest& request);

}  // namespace pifan::mis
