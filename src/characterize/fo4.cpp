// FO4 points and pin capacitance
#include "characterize/fo4.hpp"

#include "common/error.hpp"
#include "common/pool.hpp"
#include "common/text.hpp"

#include <array>
#include <cmath>
#include <cstdio>

namespace pifan::characterize {

using measure::Edge;

namespace {

// First input slew of the reference's iteration
constexpr double kStartSlew = 20e-12;

size_t slot(Edge edge) { return edge == Edge::rise ? 0 : 1; }

bool settled(double before, double after) { return std::abs(after - before) <= kFo4Settle * std::abs(after); }

double positive_field(const nlohmann::json& json, const char* edge, const char* key) {
    if (!json.contains(edge) || !json[edge].is_object() || !json[edge].contains(key) || !json[edge][key].is_number())
        throw Error(std::string("FO4 point has no number ") + edge + "." + key);
    double value = json[edge][key].get<double>();
    if (!(value > 0) || !std::isfinite(value)) throw Error(std::string("FO4 point: ") + edge + "." + key + " is not positive");
    return value;
}

}  // namespace

double Fo4Point::slew(Edge input_edge) const { return input_edge == Edge::rise ? rise_slew : fall_slew; }

double Fo4Point::load(Edge input_edge) const { return input_edge == Edge::rise ? rise_load : fall_load; }

nlohmann::json Fo4Point::json() const {
    return {{"reference", reference},
            {"input_rise", {{"slew_ps", rise_slew * 1e12}, {"load_ff", rise_load * 1e15}}},
            {"input_fall", {{"slew_ps", fall_slew * 1e12}, {"load_ff", fall_load * 1e15}}},
            {"rounds", rounds},
            {"settle", kFo4Settle}};
}

Fo4Point read_fo4_point(const nlohmann::json& json) {
    if (!json.is_object() || !json.contains("reference") || !json["reference"].is_string())
        throw Error("FO4 point names no reference cell");
    Fo4Point point;
    point.reference = json["reference"].get<std::string>();
    point.rise_slew = positive_field(json, "input_rise", "slew_ps") * 1e-12;
    point.rise_load = positive_field(json, "input_rise", "load_ff") * 1e-15;
    point.fall_slew = positive_field(json, "input_fall", "slew_ps") * 1e-12;
    point.fall_load = positive_field(json, "input_fall", "load_ff") * 1e-15;
    return point;
}

Fo4Point fo4_point(const CellBench& reference, int rounds) {
    const auto& info = reference.info();
    if (info.arcs.size() != 1) throw Error(info.name + " has more than one arc and cannot set an FO4 point");
    const Arc& arc = info.arcs[0];
    std::array<double, 2> slew{kStartSlew, kStartSlew}, full{0, 0};

    for (int round = 1; round <= rounds; ++round) {
        // Run both input edges at the present slews and loads
        std::array<double, 2> next_slew{}, next_full{};
        for (auto edge : {Edge::rise, Edge::fall}) {
            auto result = reference.edge(arc, edge, slew[slot(edge)], 4 * full[slot(edge)]);
            next_slew[slot(arc.output_edge(edge))] = result.transition;
            next_full[slot(edge)] = result.input_capacitance;
        }
        std::printf("fo4: %s at %s V round %d: input rise %.4g ps with %.4g fF, input fall %.4g ps with %.4g fF\n",
                    info.name.c_str(), format_number(reference.vdd()).c_str(), round, next_slew[0] * 1e12,
                    4 * next_full[0] * 1e15, next_slew[1] * 1e12, 4 * next_full[1] * 1e15);

        // Stop once every figure moves by 1% or less
        bool done = round > 1;
        for (size_t k = 0; k < 2; ++k) done = done && settled(slew[k], next_slew[k]) && settled(full[k], next_full[k]);
        slew = next_slew;
        full = next_full;
        if (done) {
            Fo4Point point;
            point.reference = info.name;
            point.rise_slew = slew[0];
            point.fall_slew = slew[1];
            point.rise_load = 4 * full[0];
            point.fall_load = 4 * full[1];
            point.rounds = round;
            return point;
        }
    }
    throw Error("FO4 point of " + info.name + " at " + format_number(reference.vdd()) + " V does not settle within " +
                format_number(kFo4Settle * 100) + "% in " + std::to_string(rounds) + " rounds");
}

StateCapacitance fo4_state(const CellBench& bench, const Arc& arc, Edge input_edge, double slew, int rounds) {
    StateCapacitance state;
    state.when = arc.when();
    double full = 0;
    for (int round = 1; round <= rounds; ++round) {
        double load = 4 * full;
        auto result = bench.edge(arc, input_edge, slew, load);
        bool done = round > 1 && settled(full, result.input_capacitance);
        full = result.input_capacitance;
        if (done) {
            state.load_ff = load * 1e15;
            state.c50_ff = result.threshold_capacitance * 1e15;
            state.full_ff = full * 1e15;
            state.rounds = round;
            return state;
        }
    }
    throw Error(bench.info().name + " " + arc.input + " [" + arc.when() + "] " + measure::edge_name(input_edge) +
                ": the FO4 load does not settle within " + format_number(kFo4Settle * 100) + "% in " +
                std::to_string(rounds) + " rounds");
}

void measure_fo4_capacitance(const CellBench& bench, const Fo4Point& fo4, const DriverSetup& driver, int workers,
                             const std::string& folder, CellModel& model) {
    const auto& info = bench.info();
    const auto& arcs = info.arcs;
    std::vector<StateCapacitance> results(2 * arcs.size());
    run_pool(static_cast<int>(results.size()), workers, info.name + " pin capacitance", [&](int job, int) {
        Edge edge = job % 2 == 0 ? Edge::rise : Edge::fall;
        const Arc& arc = arcs[job / 2];
        auto state = fo4_state(bench, arc, edge, fo4.slew(edge));

        // The driver's input takes the FO4 slew of its own edge
        auto point = fo4_pin_point(info, arc, edge, fo4.slew(driver_input_edge(driver.deck.driver, edge)),
                                   state.load_ff * 1e-15);
        std::string run = folder + "/" + arc.input + "_" + measure::edge_name(edge) + "_" + std::to_string(job / 2);
        auto solution = solve_pin(driver, bench, point, state.c50_ff * 1e-15, state.full_ff * 1e-15, run);
        const auto& root = solution.root.root;
        state.capacitance_ff = root.capacitance * 1e15;
        state.through_ff = solution.through.root.capacitance * 1e15;
        state.arrival_ff = solution.arrival.root.capacitance * 1e15;
        state.true_delay_ps = solution.truth.through * 1e12;
        state.true_driver_delay_ps = solution.truth.arrival * 1e12;
        state.driver_delay_ps = root.driver_delay * 1e12;
        state.driver_slew_ps = root.driver_slew * 1e12;
        state.cell_delay_ps = root.cell_delay * 1e12;
        state.evaluations = solution.through.evaluations + solution.arrival.evaluations;
        std::printf("pin capacitance: %s %s %s [%s]: %s fF between %s and %s fF, T_true %s ps, %d evaluations\n",
                    info.name.c_str(), arc.input.c_str(), measure::edge_name(edge), arc.when().c_str(),
                    significant(state.capacitance_ff, 5).c_str(), significant(state.c50_ff, 5).c_str(),
                    significant(state.full_ff, 5).c_str(), significant(state.true_delay_ps, 6).c_str(),
                    state.evaluations);
        results[job] = state;
    });

    // Each pin and edge takes its largest side state
    for (auto& pin : info.inputs)
        for (auto edge : {Edge::rise, Edge::fall}) {
            auto& capacitance = model.capacitance[pin].edge(edge);
            capacitance.slew_ps = fo4.slew(edge) * 1e12;
            capacitance.driver = driver.deck.driver.name;
            capacitance.driver_input_slew_ps = fo4.slew(driver_input_edge(driver.deck.driver, edge)) * 1e12;
            capacitance.states.clear();
            for (size_t a = 0; a < arcs.size(); ++a)
                if (arcs[a].input == pin) capacitance.states.push_back(results[2 * a + slot(edge)]);
            capacitance.written = largest_state(capacitance.states);
        }
}

}  // namespace pifan::characterize
