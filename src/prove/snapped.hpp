// A sized chain on kit inverters, timed by OpenSTA and ngspice
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"
#include "characterize/context.hpp"
#include "kit/liberty_reader.hpp"
#include "prove/paths.hpp"

#include <functional>
#include <string>
#include <vector>

namespace pifan::prove {

// A kit inverter and its size: its input capacitance over the reference inverter's,
// which is the number of reference inputs that it stands for
struct FamilyCell {
    std::string base;            // INVx2
    double size = 0;
};

struct SnappedStage {
    std::string base;
    int copies = 1;
    double size = 0;             // copies times the cell's size
};

// One cell, or parallel copies of one cell, whose total size is nearest to the wanted
// one in ratio, with copies up to as many as the largest cell needs to reach it and the
// fewer copies between equals
SnappedStage snap_size(double size, const std::vector<FamilyCell>& family);

// Sizes of the family by input capacitance, charge over swing on the solver at a 20 ps
// ramp and an electrical effort of about 4, each over the reference's
std::vector<FamilyCell> family_sizes(characterize::FlavourContext& context, const std::vector<std::string>& bases,
                                     const std::string& reference, double vdd);

// The inverter family of the sizer's configuration (its `family` list)
std::vector<std::string> read_family(const std::string& path);

// The configuration's `needs_copies` key, false where it has none
bool read_needs_copies(const std::string& path);

// The family's cells that a written library holds, in the family's order, and the ones
// it lacks. Throws when it holds none of them.
struct LibraryFamily {
    std::vector<std::string> kept, left_out;
};
LibraryFamily family_in_library(const std::vector<std::string>& family, const kit::LibGroup& library,
                                const kit::Flavour& flavour);

// Throws, naming the design, unless a stage is split into two or more parallel copies
void check_parallel_copies(const std::vector<SnappedStage>& stages, const std::string& design);

// Stages split into parallel copies, as one sentence for the report
std::string copies_sentence(const std::vector<SnappedStage>& stages);

// The snapped design as a timed path, its load in farads. The reference inverter drives
// stage 1 with the `driver_side` cells beside it, each at four times its own written input
// capacitance. An off-path branch after stage k is a copy of stage k+1, so each of its cells
// carries what one cell of stage k+1 drives: the written input capacitance of stage k+2 with
// its copies and side loads, or the design's load after the last stage, over the copies of
// stage k+1. `info_of` gives the cell of a base name.
Path snapped_path(const std::string& name, const std::string& reference, const SnappedStage& driver_side,
                  const std::vector<SnappedStage>& stages, const std::vector<double>& branching, double load,
                  const kit::LibGroup& written,
                  const std::function<characterize::CellInfo(const std::string&)>& info_of);

struct SnappedRequest {
    characterize::FlowConfig config;     // kit and corner
    Paths paths;
    std::string designs;                 // the sizer's file
    std::vector<std::string> family;     // kit inverters, base names
    std::string flavour = "R";
    std::string mode = "sizes";
    std::string problem;                 // name the designs file must carry; any when empty
    bool needs_copies = false;           // fail unless a stage is split into parallel copies
    std::string report = "snapped";      // build/reports/prove_snapped/REPORT.txt and .json
};

// The design snapped to the family in its flavour at its supply, as snapped_path builds it,
// timed from the driver's input to the load by OpenSTA on the written Liberty and by ngspice
// and the solver on the kit netlists. The family is cut to the cells of the written library.
// False when OpenSTA misses ngspice by more than 10%.
bool prove_snapped_design(const SnappedRequest& request);

}  // namespace pifan::prove
