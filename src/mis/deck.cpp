// Multiple-input switching decks
#include "mis/deck.hpp"

#include "characterize/deck.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"
#include "spice/ngspice.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>

namespace pifan::mis {

using measure::Edge;

namespace fs = std::filesystem;

namespace {

double output_level(const characterize::Thresholds& t, Edge edge, double vdd) {
    return (edge == Edge::rise ? t.output_rise : t.output_fall) * vdd;
}

// The output's slew thresholds, the one it leaves first and the one it reaches last
std::pair<double, double> slew_levels(const characterize::Thresholds& t, Edge edge, double vdd) {
    if (edge == Edge::rise) return {t.slew_lower_rise * vdd, t.slew_upper_rise * vdd};
    return {t.slew_upper_fall * vdd, t.slew_lower_fall * vdd};
}

// Start of each input's ramp, the earliest at 0. Every ramp crosses its threshold at the same
// fraction of its length, so the starts keep the crossings' offsets.
std::vector<double> ramp_starts(const SwitchSet& set, double skew) {
    auto offsets = crossing_offsets(set.inputs.size(), skew);
    double earliest = *std::min_element(offsets.begin(), offsets.end());
    for (double& offset : offsets) offset -= earliest;
    return offsets;
}

std::string measure_name(const std::string& pin) { return "t_" + lower(pin); }

}  // namespace

std::string write_cell_netlist(const DeckSetup& setup, const std::string& folder) {
    fs::create_directories(folder);
    std::string path = fs::absolute(folder + "/cell.sp").string();
    write_file(path, "* " + setup.info.name + " from the kit netlist, written for ngspice\n" +
                         netlist::ngspice_text(*setup.netlist, {lower(setup.info.name)}, solver::Options{}.small_resistor));
    return path;
}

void render_mis_deck(const DeckSetup& setup, const SwitchSet& set, const DeckPoint& point, double stop,
                     double max_step, const std::string& path) {
    if (setup.cell_netlist.empty()) throw Error(set.cell + ": the deck has no cell netlist to include");
    const auto& t = setup.thresholds;
    bool rising = set.input_edge == Edge::rise;
    double ramp = t.ramp(point.slew, set.input_edge);
    double v0 = rising ? 0.0 : setup.vdd, v1 = rising ? setup.vdd : 0.0;
    auto starts = ramp_starts(set, point.skew);

    // Ramps of the set, then the held inputs
    std::string ramps, held, measures, saved, names;
    for (size_t k = 0; k < set.inputs.size(); ++k) {
        std::string node = lower(set.inputs[k]);
        std::string wave = starts[k] > 0 ? "pwl(0 " + format_number(v0) + " " + format_number(starts[k]) + " " +
                                               format_number(v0) + " " + format_number(starts[k] + ramp) + " " +
                                               format_number(v1) + ")"
                                         : "pwl(0 " + format_number(v0) + " " + format_number(ramp) + " " +
                                               format_number(v1) + ")";
        ramps += (ramps.empty() ? "" : "\n") + ("v" + node + " " + node + " 0 " + wave);
        measures += (measures.empty() ? "" : "\n") +
                    (".meas tran " + measure_name(set.inputs[k]) + " when v(" + node + ")=" +
                     format_number((rising ? t.input_rise : t.input_fall) * setup.vdd) + " " +
                     measure::edge_name(set.input_edge) + "=1");
        saved += "v(" + node + ") ";
        names += (names.empty() ? "" : " ") + set.inputs[k];
    }
    for (auto& [pin, level] : set.held)
        held += (held.empty() ? "" : "\n") + ("v" + lower(pin) + " " + lower(pin) + " 0 " +
                                             format_number(level ? setup.vdd : 0.0));
    if (held.empty()) held = "* no input is held";
    std::string output = lower(set.output);
    saved += "v(" + output + ")";

    std::string connections;
    for (auto& pin : setup.netlist->subckt(lower(set.cell)).pins) connections += (connections.empty() ? "" : " ") + pin;
    auto [near, far] = slew_levels(t, set.output_edge, setup.vdd);
    std::map<std::string, std::string> values{
        {"cell", set.cell},
        {"inputs", names},
        {"input_edge", measure::edge_name(set.input_edge)},
        {"output", set.output},
        {"skew_ps", format_number(point.skew * 1e12)},
        {"slew_ps", format_number(point.slew * 1e12)},
        {"load_ff", format_number(point.load * 1e15)},
        {"vdd", format_number(setup.vdd)},
        {"model_card", setup.kit->model_card(setup.corner)},
        {"cell_netlist", setup.cell_netlist},
        {"temp", format_number(setup.corner.temp_c)},
        {"options", setup.options},
        {"set_sources", ramps},
        {"held_sources", held},
        {"connections", connections},
        {"output_node", output},
        {"load", format_number(point.load)},
        {"saved", saved},
        {"step", format_number(max_step)},
        {"tran_stop", format_number(stop)},
        {"input_measures", measures},
        {"output_level", format_number(output_level(t, set.output_edge, setup.vdd))},
        {"output_cross", measure::edge_name(set.output_edge)},
        {"near_level", format_number(near)},
        {"far_level", format_number(far)},
    };
    fs::create_directories(fs::path(path).parent_path());
    write_file(path, spice::render_file(setup.decks + "/mis.sp", values));
}

DeckResult deck_result(const SwitchSet& set, const characterize::Thresholds& thresholds, std::vector<double> crossings,
                       double output_crossing, double near, double far) {
    DeckResult result;
    result.crossings = std::move(crossings);
    result.reference = reference_input(result.crossings, set.reference);
    result.output_crossing = output_crossing;
    result.delay = output_crossing - result.crossings[result.reference];
    if (!(far > near) || !(output_crossing >= near) || !(output_crossing <= far))
        throw Error(set.cell + " " + set.label() + ": the output's slew crossings (" + format_number(near) + " s, " +
                    format_number(far) + " s) do not enclose its delay crossing at " + format_number(output_crossing) +
                    " s");
    result.transition = thresholds.table_slew(far - near);
    return result;
}

DeckResult solve_mis_deck(const DeckSetup& setup, const SwitchSet& set, const solver::Models& models,
                          const std::string& path) {
    auto deck = characterize::read_deck(path);
    solver::Simulator simulator(deck.circuit, models, deck.held);
    const auto& t = setup.thresholds;
    double vdd = setup.vdd;
    int output = deck.circuit.node(lower(set.output));
    double start_level = set.output_edge == Edge::rise ? 0.0 : vdd, rail = vdd - start_level;

    // Inputs settle at the end of the last ramp
    double settled = 0;
    std::vector<int> inputs;
    for (auto& input : set.inputs) {
        inputs.push_back(deck.circuit.node(lower(input)));
        for (auto& held : deck.held)
            if (held.node == lower(input)) settled = std::max(settled, held.waveform.end_time());
    }

    auto start = simulator.dc(0.0, {{output, start_level}});
    if (std::abs(simulator.voltage(start, output) - start_level) > 0.1 * vdd)
        throw Error(path + ": the output starts at " + format_number(simulator.voltage(start, output)) +
                    " V, not at its rail");
    solver::Trace trace;
    try {
        trace = simulator.transient(start, [&](const solver::StepView& view) {
            return view.time >= settled && std::abs(view.voltage(output) - rail) <= 1e-3 * vdd;
        });
    } catch (const solver::SolverError& error) {
        throw solver::SolverError(path + ": " + error.what());
    }

    auto series = [&](int node) {
        std::vector<double> voltage(trace.points());
        for (size_t step = 0; step < trace.points(); ++step) voltage[step] = simulator.voltage(trace, step, node);
        return voltage;
    };
    std::vector<double> crossings;
    for (size_t k = 0; k < inputs.size(); ++k) {
        auto time = measure::crossing(trace.time, series(inputs[k]),
                                      (set.input_edge == Edge::rise ? t.input_rise : t.input_fall) * vdd,
                                      set.input_edge);
        if (!time) throw Error(path + ": input " + set.inputs[k] + " never crosses its threshold on the solver");
        crossings.push_back(*time);
    }
    auto out = series(output);
    auto cross = measure::crossing(trace.time, out, output_level(t, set.output_edge, vdd), set.output_edge);
    auto [near_level, far_level] = slew_levels(t, set.output_edge, vdd);
    double end = trace.time.back();
    auto near = measure::last_crossing(trace.time, out, near_level, set.output_edge, end);
    auto far = measure::last_crossing(trace.time, out, far_level, set.output_edge, end);
    if (!cross || !near || !far) throw Error(path + ": the output misses a threshold on the solver");
    auto result = deck_result(set, t, crossings, *cross, *near, *far);
    result.end_time = end;
    return result;
}

DeckResult spice_mis_deck(const DeckSetup& setup, const SwitchSet& set, const std::string& path) {
    std::string folder = fs::path(path).parent_path().string();
    auto run = spice::run_ngspice(folder, fs::path(path).filename().string(), read_file(path), setup.kit->osdi());
    std::vector<std::string> names{"t_out", "t_near", "t_far"};
    for (auto& input : set.inputs) names.push_back(measure_name(input));
    auto printed = spice::read_printed(run.log_text, names);
    std::vector<double> crossings;
    for (auto& input : set.inputs) crossings.push_back(printed[measure_name(input)]);
    return deck_result(set, setup.thresholds, crossings, printed["t_out"], printed["t_near"], printed["t_far"]);
}

}  // namespace pifan::mis
