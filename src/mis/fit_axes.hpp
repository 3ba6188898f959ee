// Fitted slews and loads of the change table, added where the depth of the effect needs them
#pragma once

#include <functional>
#include <optional>
#include <string>
#include <vector>

namespace pifan::mis {

// Limits of the refinement: a point whose zero-skew delay, read from the table of the fitted
// points, misses the solver by more than the larger of the share and the floor adds its slew
// or load to the fitted axes, for at most kAxisRounds rounds. They are the grid step's limits.
constexpr double kAxisShare = 0.015;
constexpr double kAxisFloor = 0.5e-12;        // seconds
constexpr int kAxisRounds = 3;

// The grid point strictly between a and b nearest their geometric mean that is none of
// `avoid` (to 1e-9 of itself); none when there is no such point
std::optional<double> middle_point(const std::vector<double>& grid, double a, double b,
                                   const std::vector<double>& avoid);

// The solver at one slew and load at zero skew: the simultaneous delay and the two end arcs'
// delays, seconds
struct ZeroSkew {
    double delay = 0, minus_delay = 0, plus_delay = 0;
    double change() const { return delay - 0.5 * (minus_delay + plus_delay); }
};

// What a refinement checked and added
struct AxisCheck {
    double slew = 0, load = 0;               // seconds, farads
    double model = 0, solver = 0;            // zero-skew delay, seconds
    bool missed = false;
};
struct FitAxes {
    std::vector<double> slews, loads;        // seconds, farads, sorted
    std::vector<AxisCheck> checks;
    int rounds = 0;                          // rounds that added a point
};

// True when the model's delay misses the solver's by more than the share or the floor
bool axis_missed(double model, double solver);

// Starts from the given axes and checks, each round, the middle point of every slew interval
// at every fitted load, of every load interval at every fitted slew, and of every cell of the
// table, all in one call of `run` (points in, results in the same order). A missed edge point
// adds its slew or load, and a missed cell middle both, unless an edge adds one of them. Points
// come from the grid's axes and are never one of the avoided slews or loads.
FitAxes refine_axes(std::vector<double> slews, std::vector<double> loads, const std::vector<double>& grid_slews,
                    const std::vector<double>& grid_loads, const std::vector<double>& avoid_slews,
                    const std::vector<double>& avoid_loads,
                    const std::function<std::vector<ZeroSkew>(const std::vector<std::pair<double, double>>&)>& run,
                    int rounds = kAxisRounds);

}  // namespace pifan::mis
