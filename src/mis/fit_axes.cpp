// Fitted slews and loads of the change table, added where the depth of the effect needs them
#include "mis/fit_axes.hpp"

#include "common/error.hpp"
#include "mis/model.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <set>

namespace pifan::mis {

std::optional<double> middle_point(const std::vector<double>& grid, double a, double b,
                                   const std::vector<double>& avoid) {
    if (a > b) std::swap(a, b);
    if (!(a > 0) || !std::isfinite(b)) throw Error("a fitted interval must lie between positive ends");
    double middle = std::sqrt(a * b);
    std::optional<double> best;
    for (double point : grid) {
        if (!(point > a * (1 + 1e-9)) || !(point < b * (1 - 1e-9))) continue;
        bool avoided = false;
        for (double other : avoid) avoided = avoided || std::abs(point / other - 1) < 1e-9;
        if (avoided) continue;
        if (!best || std::abs(std::log(point / middle)) < std::abs(std::log(*best / middle))) best = point;
    }
    return best;
}

bool axis_missed(double model, double solver) {
    if (!std::isfinite(model) || !std::isfinite(solver)) return true;
    return std::abs(model - solver) > std::max(kAxisShare * std::abs(solver), kAxisFloor);
}

FitAxes refine_axes(std::vector<double> slews, std::vector<double> loads, const std::vector<double>& grid_slews,
                    const std::vector<double>& grid_loads, const std::vector<double>& avoid_slews,
                    const std::vector<double>& avoid_loads,
                    const std::function<std::vector<ZeroSkew>(const std::vector<std::pair<double, double>>&)>& run,
                    int rounds) {
    if (slews.size() < 2 || loads.size() < 2) throw Error("a change table needs two slews and two loads to refine");
    std::sort(slews.begin(), slews.end());
    std::sort(loads.begin(), loads.end());
    FitAxes axes;
    std::map<std::pair<double, double>, ZeroSkew> known;

    // The solver at every point not run yet, in one call
    auto ensure = [&](const std::vector<std::pair<double, double>>& points) {
        std::vector<std::pair<double, double>> missing;
        for (auto& point : points)
            if (!known.count(point) && std::find(missing.begin(), missing.end(), point) == missing.end())
                missing.push_back(point);
        if (missing.empty()) return;
        auto results = run(missing);
        if (results.size() != missing.size())
            throw Error("the zero-skew runs gave " + std::to_string(results.size()) + " results for " +
                        std::to_string(missing.size()) + " points");
        for (size_t k = 0; k < missing.size(); ++k) known[missing[k]] = results[k];
    };

    for (int round = 1; round <= rounds; ++round) {
        // Candidates: each interval's middle on either axis
        std::vector<std::optional<double>> slew_middles, load_middles;
        for (size_t i = 0; i + 1 < slews.size(); ++i)
            slew_middles.push_back(middle_point(grid_slews, slews[i], slews[i + 1], avoid_slews));
        for (size_t j = 0; j + 1 < loads.size(); ++j)
            load_middles.push_back(middle_point(grid_loads, loads[j], loads[j + 1], avoid_loads));
        struct Candidate {
            double slew, load;
            bool new_slew, new_load;
        };
        std::vector<Candidate> candidates;
        for (auto& middle : slew_middles)
            if (middle)
                for (double load : loads) candidates.push_back({*middle, load, true, false});
        for (auto& middle : load_middles)
            if (middle)
                for (double slew : slews) candidates.push_back({slew, *middle, false, true});
        for (auto& slew : slew_middles)
            for (auto& load : load_middles)
                if (slew && load) candidates.push_back({*slew, *load, true, true});
        if (candidates.empty()) break;

        std::vector<std::pair<double, double>> points;
        for (double slew : slews)
            for (double load : loads) points.push_back({slew, load});
        for (auto& candidate : candidates) points.push_back({candidate.slew, candidate.load});
        ensure(points);

        // The zero-skew change of the fitted points, read as the model reads its table
        ChangeTable table;
        table.slews = slews;
        table.loads = loads;
        table.u = {-1, 1};
        for (double slew : slews)
            for (double load : loads)
                for (int side = 0; side < 2; ++side) table.values.push_back(known.at({slew, load}).change());

        // An edge point adds its own axis' point. A cell's middle adds both only where neither
        // of its points is added by an edge already.
        std::set<double> add_slews, add_loads;
        std::vector<const Candidate*> middles;
        for (auto& candidate : candidates) {
            const auto& truth = known.at({candidate.slew, candidate.load});
            double model = 0.5 * (truth.minus_delay + truth.plus_delay) +
                           table.interpolate(candidate.slew, candidate.load, 0);
            bool missed = axis_missed(model, truth.delay);
            axes.checks.push_back({candidate.slew, candidate.load, model, truth.delay, missed});
            if (!missed) continue;
            if (candidate.new_slew && candidate.new_load)
                middles.push_back(&candidate);
            else if (candidate.new_slew)
                add_slews.insert(candidate.slew);
            else
                add_loads.insert(candidate.load);
        }
        std::set<double> edge_slews = add_slews, edge_loads = add_loads;
        for (auto* middle : middles)
            if (!edge_slews.count(middle->slew) && !edge_loads.count(middle->load)) {
                add_slews.insert(middle->slew);
                add_loads.insert(middle->load);
            }
        if (add_slews.empty() && add_loads.empty()) break;
        axes.rounds = round;
        slews.insert(slews.end(), add_slews.begin(), add_slews.end());
        loads.insert(loads.end(), add_loads.begin(), add_loads.end());
        std::sort(slews.begin(), slews.end());
        std::sort(loads.begin(), loads.end());
    }
    axes.slews = slews;
    axes.loads = loads;
    return axes;
}

}  // namespace pifan::mis
