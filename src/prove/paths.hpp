// Timed paths: OpenSTA on the Liberty against ngspice and the solver on the kit netlists
#pragma once

#include "characterize/bench.hpp"
#include "characterize/cell.hpp"
#include "kit/kit.hpp"
#include "netlist/netlist.hpp"
#include "solver/solver.hpp"

#include <string>
#include <vector>

namespace pifan::prove {

// Bound of a timed path against ngspice
constexpr double kPathPercent = 10;

struct PathStage {
    characterize::CellInfo info;
    characterize::Arc arc;       // the input and output it uses, its side inputs tied
    int copies = 1;              // cells in parallel, inputs and outputs joined
    // Single-input cells that the stage's output drives beside the next stage, each with
    // its output left open
    std::vector<characterize::CellInfo> side_loads;
};

struct Path {
    std::string name;
    std::vector<PathStage> stages;
    double slew = 20e-12;        // seconds, 10-90% of the input ramp
    double load = 2.88e-15;      // farads, on the output
};

// Delay from in to out, for the input rising and for the input falling
struct PathDelay {
    double rise = 0, fall = 0;
};

// A path of the cells in order, each stage on its first arc, repeated until it has at
// least `least` stages
Path make_path(const std::string& name, const std::vector<characterize::CellInfo>& cells, size_t least);

// True when the output falls for a rising input
bool path_inverts(const Path& path);

// Structural Verilog of the path, module `path` with ports in and out
std::string path_verilog(const Path& path);

// OpenSTA on the Liberty, with sta/time_path.tcl
PathDelay sta_path(const Path& path, const std::string& liberty, const std::string& script, const std::string& folder);

struct PathDeckSetup {
    const kit::Kit* kit = nullptr;
    kit::Corner corner;
    const netlist::Library* netlist = nullptr;
    double vdd = 0.7;
    characterize::Thresholds thresholds;
    std::string decks = "decks";
};

// decks/path.sp for the path into the folder; returns its path
std::string render_path(const PathDeckSetup& setup, const Path& path, const std::string& folder);

// The rendered deck in ngspice, and on the solver
PathDelay spice_path(const PathDeckSetup& setup, const std::string& deck);
PathDelay solve_path(const PathDeckSetup& setup, const solver::Models& models, const std::string& deck);

// Error of a path delay against ngspice over the 10% bound
double path_ratio(double delay, double ngspice);

}  // namespace pifan::prove
