// Single-input arcs from a written Liberty
#pragma once

#include "characterize/model.hpp"
#include "kit/liberty_reader.hpp"
#include "mis/model.hpp"

#include <string>

namespace pifan::mis {

class LibraryArcs {
public:
    // Reads the library; a missing file, a time unit other than 1ps or a load unit other
    // than 1 fF throws
    explicit LibraryArcs(const std::string& path);

    const std::string& path() const { return path_; }
    const std::string& name() const { return name_; }
    // The run named in the writer's header comment
    const std::string& run() const { return run_; }

    // Delay and transition of one arc by bilinear interpolation, seconds. The arc is the
    // timing group of `output` whose related_pin is `input` and whose when is `when` (none
    // for an empty one). A cell, group or table that is missing, and a point outside the
    // table, throw.
    struct Point {
        double delay = 0, transition = 0;
    };
    Point arc(const std::string& cell, const std::string& output, const ArcName& arc, measure::Edge output_edge,
              double slew, double load) const;

    // Both end arcs of a set
    EndArcs ends(const SetModel& set, double slew, double load) const;

private:
    std::string path_, name_, run_;
    kit::LibGroup library_;
};

}  // namespace pifan::mis
