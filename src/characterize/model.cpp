// Characterised cell and library models
#include "characterize/model.hpp"

#include "common/error.hpp"
#include "common/pool.hpp"
#include "common/text.hpp"

#include <algorithm>
#include <cmath>
#include <mutex>

namespace pifan::characterize {

namespace {

size_t lower_index(const std::vector<double>& axis, double value) {
    if (axis.size() < 2) throw Error("table axis with fewer than two points");
    if (value < axis.front() || value > axis.back()) throw Error("interpolation outside the table");
    size_t i = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), value) - axis.begin());
    return std::min(std::max<size_t>(i, 1), axis.size() - 1) - 1;
}

}  // namespace

void Span::add(double value) {
    if (!std::isfinite(value)) throw Error("span of a value that is not a number");
    low = count == 0 ? value : std::min(low, value);
    high = count == 0 ? value : std::max(high, value);
    ++count;
}

StateCapacitance largest_state(const std::vector<StateCapacitance>& states) {
    if (states.empty()) throw Error("no side state to take the largest capacitance of");
    const StateCapacitance* largest = nullptr;
    for (auto& state : states) {
        if (!(state.capacitance_ff > 0)) throw Error("capacitance of state " + state.when + " is not a positive number");
        if (!largest || state.capacitance_ff > largest->capacitance_ff) largest = &state;
    }
    return *largest;
}

double Table2::interpolate(double slew, double load) const {
    size_t i = lower_index(index_1, slew), j = lower_index(index_2, load);
    double u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double v = (load - index_2[j]) / (index_2[j + 1] - index_2[j]);
    return (1 - u) * (1 - v) * at(i, j) + u * (1 - v) * at(i + 1, j) + (1 - u) * v * at(i, j + 1) +
           u * v * at(i + 1, j + 1);
}

CellModel characterize_cell(const CellBench& bench, const Grid& grid, double area, int workers, bool timing_only) {
    const CellInfo& info = bench.info();
    CellModel model;
    model.info = info;
    model.area = area;

    // DC states: the function check, then leakage
    model.states = check_function(bench);
    double sum = 0;
    for (auto& state : model.states) sum += state.leakage_power * 1e12;
    model.mean_leakage = sum / model.states.size();

    // Transients: every arc, edge, slew and load
    for (auto& arc : info.arcs) {
        ArcModel arc_model;
        arc_model.arc = arc;
        for (Table2* table : {&arc_model.cell_rise, &arc_model.cell_fall, &arc_model.rise_transition,
                              &arc_model.fall_transition, &arc_model.rise_power, &arc_model.fall_power})
            *table = Table2(grid.slews_ps, grid.loads_ff);
        model.arcs.push_back(arc_model);
    }
    size_t slews = grid.slews_ps.size(), loads = grid.loads_ff.size();
    size_t per_arc = 2 * slews * loads;
    int jobs = static_cast<int>(model.arcs.size() * per_arc);
    std::mutex lock;
    long total_steps = 0;
    int most_steps = 0;
    std::map<std::string, PinCapacitance> caps;

    run_pool(jobs, workers, info.name, [&](int job, int) {
        size_t arc_index = job / per_arc, rest = job % per_arc;
        measure::Edge input_edge = rest < slews * loads ? measure::Edge::rise : measure::Edge::fall;
        size_t point = rest % (slews * loads), i = point / loads, j = point % loads;
        ArcModel& arc_model = model.arcs[arc_index];
        auto result = bench.edge(arc_model.arc, input_edge, grid.slews_ps[i] * 1e-12, grid.loads_ff[j] * 1e-15,
                                 timing_only);

        std::lock_guard<std::mutex> guard(lock);
        bool output_rising = arc_model.arc.output_edge(input_edge) == measure::Edge::rise;
        (output_rising ? arc_model.cell_rise : arc_model.cell_fall).at(i, j) = result.delay * 1e12;
        (output_rising ? arc_model.rise_transition : arc_model.fall_transition).at(i, j) = result.transition * 1e12;
        (output_rising ? arc_model.rise_power : arc_model.fall_power).at(i, j) = result.energy * 1e15;
        auto& pin = caps[arc_model.arc.input].edge(input_edge);
        pin.grid_c50.add(result.threshold_capacitance * 1e15);
        pin.grid_full.add(result.input_capacitance * 1e15);
        total_steps += result.steps;
        most_steps = std::max(most_steps, result.steps);
    });
    model.capacitance = caps;
    model.record = {{"transients", jobs}, {"accepted_steps", total_steps}, {"most_steps_a_transient", most_steps},
                    {"slews_ps", grid.slews_ps}, {"loads_ff", grid.loads_ff}};
    return model;
}

}  // namespace pifan::characterize
