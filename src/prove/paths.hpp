// Timed paths: OpenSTA on the Liberty against ngspice and the solver on the kit netlists
#pragma once

#include "characterize/bench.hpp"
#include "characterize/cell.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"
#include "netlist/netlist.hpp"
#include "solver/solver.hpp"

#include <limits>
#include <set>
#include <string>
#include <vector>

namespace pifan::prove {

// Bound of a timed path against ngspice, and the bound of the class of path edges on which
// the kit's own NLDM Liberty, timed on the same path against the same ngspice run, misses
// kPathPercent. A path edge of that class that Pifan's library misses on the same side as
// the kit's is held to kClassPercent; on the other side it keeps kPathPercent.
constexpr double kPathPercent = 10;
constexpr double kClassPercent = 20;

// ngspice's relative tolerance on a path, and the one a deck runs at again when ngspice
// finds no operating point
constexpr double kPathReltol = 1e-5;
constexpr double kPathRetryReltol = 1e-4;

// A cell on a stage's output beside the next stage, on one arc: its input on the net, its
// side inputs tied as the arc's side state and its output on an ideal capacitor
struct SideLoad {
    characterize::CellInfo info;
    characterize::Arc arc;
    double load = 0;             // farads on its output, 0 when the output is left open
    int gates_behind = 0;        // copies of its cell in a row behind its output, in place of `load`
};

// Fanout of a working side load, in its own written input capacitances, on fanout_4 and
// branch and on fanout_4_light
constexpr double kSideLoadFanout = 4;
constexpr double kLightSideLoadFanout = 1;

// Copies of its own cell in a row behind a side load that drives one gate: the first
// drives the second, whose output is open, so that the gate the side load drives
// switches as it does in a design
constexpr int kGatesBehind = 2;

// A side load on the cell's first arc, its output left open
SideLoad side_load(const characterize::CellInfo& info);

// A side load on the cell's first arc driving `fanout` times its own input capacitance in
// the written library; a cell with no written capacitance fails
SideLoad working_side_load(const kit::LibGroup& library, const characterize::CellInfo& info,
                           double fanout = kSideLoadFanout);

struct PathStage {
    characterize::CellInfo info;
    characterize::Arc arc;       // the input and output it uses, its side inputs tied
    int copies = 1;              // cells in parallel, inputs and outputs joined
    std::vector<SideLoad> side_loads;
};

struct Path {
    std::string name;
    std::vector<PathStage> stages;
    double slew = 20e-12;        // seconds, 10-90% of the input ramp
    double load = 2.88e-15;      // farads, on the output; 0 on a path that ends on input pins
};

// Delay from in to out for the input rising and for the input falling, with each stage's
// share (50% at its input to 50% at its output), in seconds
struct PathDelay {
    double rise = 0, fall = 0;
    std::vector<double> rise_stages, fall_stages;
    double reltol = 0;           // ngspice's, on an ngspice run
};

// A path of the cells in order, each stage on its first arc, repeated until it has at
// least `least` stages
Path make_path(const std::string& name, const std::vector<characterize::CellInfo>& cells, size_t least);

// The path with each stage at a fanout of 4: three more copies of the next stage's cell,
// wired as that stage, on each stage's output, and three copies of the last stage's own
// cell beside the output load
Path fanout_path(const Path& path, const std::string& name);

// The path with a side load on the stage nearest its middle that has a next stage, of the
// first of `cells` whose function differs from that next stage's
Path branch_path(const Path& path, const std::vector<characterize::CellInfo>& cells, const std::string& name);

// The path with every side load driving `fanout` times its own written input capacitance
Path working_side_loads(const Path& path, const kit::LibGroup& library, const std::string& name,
                        double fanout = kSideLoadFanout);

// The path with every side load driving one copy of its own cell, which drives one more
Path gate_side_loads(const Path& path, const std::string& name, int behind = kGatesBehind);

// Written input capacitance on the output of stage k, in farads: the next stage's copies and
// the side loads beside it, or the path's load after the last stage
double driven_capacitance(const Path& path, size_t k, const kit::LibGroup& library);

// The path with each side load of stage `first` and after loaded as one cell of the next
// stage is, that stage's driven capacitance over its copies. Such a side load must be the
// next stage's cell on the same arc.
Path mirrored_side_loads(const Path& path, const kit::LibGroup& library, size_t first);

// A cell with its input capacitance (fF) on its first arc's input
struct SizedCell {
    characterize::CellInfo info;
    double capacitance = 0;
};

// The reference cell driving each larger inverter in turn, in order of input capacitance,
// and repeated until the path has at least `least` stages. Where no inverter is larger
// than the reference, the cells whose input capacitance exceeds the reference's are used;
// where there is none either, it fails naming the path.
Path small_to_large_path(const std::string& name, const std::vector<SizedCell>& cells, const std::string& reference,
                         size_t least);

// The stage of a cell on its first arc from `input`; a cell with no arc from it fails
PathStage stage_on(const characterize::CellInfo& info, const std::string& input);

// The inverter of the largest input capacitance; fails where there is no inverter
const SizedCell& largest_inverter(const std::vector<SizedCell>& cells, const std::string& path);

// The path ending on a net of input pins alone: `count` receivers on the last stage's output,
// each on its first arc and driving `fanout` times its own written input capacitance (0 leaves
// its output open), and no load on the output port itself. The input ramp has `slew`.
Path end_net_path(const Path& path, const kit::LibGroup& library, const characterize::CellInfo& receiver, int count,
                  double fanout, double slew, const std::string& name);

// Input capacitance (fF) of the cell's first arc input in a written library; a missing pin
// or value fails
double written_capacitance(const kit::LibGroup& library, const characterize::CellInfo& info);

// True when the output falls for a rising input
bool path_inverts(const Path& path);

// Structural Verilog of the path, module `path` with ports in and out
std::string path_verilog(const Path& path);

// Both input edges of the path from the log of sta/time_path.tcl. A warning or error, a
// missing marker, JSON that does not parse, a pin that is not the path's or an arrival that
// is not a number fails. A warning on a line of one of `kit_files` is passed over, because
// the kit's Liberty is read as it is shipped.
PathDelay parse_sta_log(const std::string& text, const Path& path, const std::string& source,
                        const std::vector<std::string>& kit_files = {});

// Side loads of a stage by cell and load, as "3 x INVx2_ASAP7_75t_R (2.46 fF each)",
// "3 x INVx2_ASAP7_75t_R (open)" or "3 x INVx1_ASAP7_75t_R (2 gates behind)", or "none"
std::string side_load_text(const PathStage& stage);

// The side load nets of the path with their loads for sta/time_path.tcl, a line each as
// "s0_0 2.46" (fF). A side load with an open output is not listed.
std::string side_load_file(const Path& path);

// OpenSTA on the Liberty files, with sta/time_path.tcl; with `kit_libraries` they are the
// kit's, whose own warnings are passed over. It passes its settings through the environment,
// so it must not run on two threads at once.
PathDelay sta_path(const Path& path, const std::vector<std::string>& libraries, const std::string& script,
                   const std::string& folder, bool kit_libraries = false);

// The kit's Liberty files of the flavour and corner that hold the path's cells and side loads
std::vector<std::string> kit_liberty_files(const kit::Kit& kit, const Path& path, const kit::Flavour& flavour,
                                           const kit::Corner& corner);

struct PathDeckSetup {
    const kit::Kit* kit = nullptr;
    kit::Corner corner;
    const netlist::Library* netlist = nullptr;
    double vdd = 0.7;
    characterize::Thresholds thresholds;
    std::string decks = "decks";
};

// Instance lines of the stages and side loads for ngspice, and the sources that tie their
// side inputs
struct PathInstances {
    std::string instances, ties;
};
PathInstances path_instances(const netlist::Library& netlist, const Path& path, double vdd);

// decks/path.sp for the path into the folder; returns its path
std::string render_path(const PathDeckSetup& setup, const Path& path, const std::string& folder);

// The rendered deck in ngspice, and on the solver
PathDelay spice_path(const PathDeckSetup& setup, const Path& path, const std::string& deck);
PathDelay solve_path(const PathDeckSetup& setup, const solver::Models& models, const Path& path,
                     const std::string& deck);

// Error of a path delay against ngspice over the bound, in percent
double path_ratio(double delay, double ngspice, double bound = kPathPercent);

// The bound of one path edge: kClassPercent where the kit library's delay misses kPathPercent
// and Pifan's lies off ngspice on the same side, else kPathPercent. A kit delay that is not a
// number (no kit Liberty at the supply) keeps kPathPercent; an ngspice delay that is not
// positive fails.
double path_bound(double opensta, double kit_opensta, double ngspice);

// One path of a library at one input edge, in seconds
struct PathEdge {
    std::string path;            // fanout_4
    std::string edge;            // rise or fall
    double opensta = 0, ngspice = 0;
    double ratio = 0;            // error over `bound`
    bool gate = true;            // false on the probes
    double kit_opensta = std::numeric_limits<double>::quiet_NaN();   // on the kit's Liberty
    double bound = kPathPercent;
};

// The line of the path misses for a library whose gate path misses, in the pending list's
// form with the worst gate path edge and the run; empty when every gate edge lies within the
// bound. Edges that are not gates are left out.
std::string path_miss_line(const std::string& signoff, const kit::Corner& corner, double vdd,
                           const kit::Flavour& flavour, const std::string& library, const std::vector<PathEdge>& edges,
                           const std::string& run_id);

// Every edge of one library
struct LibraryEdges {
    std::string library;
    double vdd = 0;
    kit::Flavour flavour;
    std::vector<PathEdge> edges;
};

// The step's verdict: the lines of build/reports/path_misses.CORNER.txt, and whether every gate
// edge lies within the bound. Edges that are no gate are counted and nothing more. `written` is
// the number of libraries that the flow configuration writes at each signoff corner, one a
// flavour, whichever of them this run times. Where that many miss at one corner, the corner
// is left with no library, and its one line is keyed by the corner alone
// (pifan_ci_corners:liberty:ss/present) with each library's figures.
struct PathVerdict {
    std::string misses;
    int missed = 0, probe_missed = 0;   // edges past the bound, gates and not
    bool passed = true;
};
PathVerdict judge_paths(const std::string& signoff, const kit::Corner& corner, const std::vector<LibraryEdges>& libraries,
                        const std::string& run_id, size_t written);

// Library files that a signoff configuration judges: the names of the files in every
// corner's `lib` list. A missing or garbled file, a corner that is not a table or a `lib`
// that is not a list of strings fails.
std::set<std::string> judged_libraries(const std::string& signoff_config);

// Libraries whose gate path misses and which the signoff configuration still judges. Such a
// library fails the step; one that the configuration no longer judges is left out, and its
// line in path_misses.CORNER.txt must stand in signoff/pending.
std::vector<std::string> delivered_misses(const std::vector<LibraryEdges>& libraries,
                                          const std::set<std::string>& judged);

// build/reports/path_misses.CORNER.txt from the verdict, in the reports folder; it is the
// step's only list of misses
void write_path_misses(const PathVerdict& verdict, const std::string& reports, const std::string& corner);

}  // namespace pifan::prove
