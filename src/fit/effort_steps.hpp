// Logical effort steps
#pragma once

#include "common/paths.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace pifan::fit {

struct EffortConfig {
    std::string path;
    std::string reference = "INVx1";
    std::string corner = "tt";          // set from the flow configuration by at_corner
    double vdd = 0.7;
    std::vector<std::string> flavours, cells;
    std::vector<double> efforts, held_out_efforts;
};

// Reads configs/logical_effort.toml; an unknown key, a missing list or a held-out
// effort that is also trained on stops
EffortConfig read_effort_config(const std::string& path);

// The configuration at the corner and with the flavours of a flow configuration, as
// fit::at_corner
EffortConfig at_corner(EffortConfig config, const std::string& corner, const std::vector<std::string>& flavours);

struct EffortRequest {
    EffortConfig config;
    Paths paths;
    int jobs = 0;
    std::string generator;
};

// DC truth table of every cell of the configuration, the reference included, in every
// flavour against the kit Liberty function; a mismatch stops with the cell and input
// state. Every effort step runs it before its first transient. Returns the cells checked.
int check_effort_functions(const EffortRequest& request);

// g and p of every cell, pin and edge, from the solver at the configuration's corner, to
// build/fit/logical_effort.json (logical_effort.ss.json at ss)
void fit_logical_effort(const EffortRequest& request);

// The fits against ngspice at the held-out efforts, and each g against the slope of
// ngspice's own delays. An arc that misses is marked left out in the fit and written to
// build/reports/effort_misses.txt (effort_misses.ss.txt at ss); returns the number left
// out. A g that misses stops the step, because it checks the measurement and not the model.
int prove_effort(const EffortRequest& request);

// One unseen point per cell and flavour: the cell deck on the solver and in ngspice
bool prove_solver_cells(const EffortRequest& request);

// Marks every edge of the fit that a verdict of prove effort names with `left_out` and
// its worst held-out error, and the fit with the proof's run; a verdict for an edge that
// the fit lacks stops
void mark_verdicts(nlohmann::json& fitted, const nlohmann::json& proof);

// Stops, naming each, on any g of the solver that misses the g fitted to ngspice's own
// delays by more than 5% (the g checks of prove effort)
void require_g_agreement(const nlohmann::json& g_checks);

// build/reports/logical_effort.md from the fit and the proof of every corner named, each
// corner's row beside the others. An edge left out shows its measured error in place of g
// and p. A corner that the kit does not have or that is named twice, a missing file, a
// file of another corner and a fit that its proof has not marked stop.
void report_logical_effort(const EffortRequest& request, const std::vector<std::string>& corners);

}  // namespace pifan::fit
