// Two sets of libraries compared table by table
#pragma once

#include <cmath>
#include <limits>
#include <string>
#include <vector>

namespace pifan::liberty {

// One point of one table
struct PointChange {
    std::string library, cell, group, table;   // group: pin, related pin and when
    double index_1 = 0, index_2 = 0;
    double before = 0, after = 0;
    double scale = 0;                           // what the change is judged against
    double change() const {
        if (scale > 0) return std::abs(after - before) / scale;
        return after == before ? 0.0 : std::numeric_limits<double>::infinity();
    }
};

struct LibraryComparison {
    std::string name;
    std::string before_run, after_run;
    int tables = 0, points = 0;
    std::vector<PointChange> worst;             // the largest change of each table kind
    std::vector<PointChange> misses;            // every point past the limit
};

struct Comparison {
    double limit = 0;
    std::vector<LibraryComparison> libraries;
    bool passed() const;
};

// Compares every cell_rise, cell_fall, rise_transition, fall_transition, rise_power and
// fall_power table of every library in `before` (a .lib file or a folder of them) with the
// same table in `after`. A delay or transition must lie within `limit` of its own value.
// An energy is judged against the largest magnitude of its table, because an energy near
// zero can change sign. A library, cell, group, table or index on one side only, a value
// that is not finite or a file that does not parse throws.
Comparison compare_libraries(const std::string& before, const std::string& after, double limit);

// The comparison as the command prints it
std::string comparison_text(const Comparison& comparison);

}  // namespace pifan::liberty
