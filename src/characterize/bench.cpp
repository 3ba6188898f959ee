// One cell on the solver: DC states and switching edges
#include "characterize/bench.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <cmath>
#include <functional>
#include <numeric>
#include <optional>

namespace pifan::characterize {

namespace {

double percent(const kit::LibGroup& library, const std::string& name) {
    auto value = library.attribute(name);
    if (!value) throw Error("kit Liberty header has no " + name);
    auto number = parse_number(*value);
    if (!number) throw Error("kit Liberty header: " + name + " is not a number");
    return *number / 100.0;
}

std::string state_text(const State& state) {
    std::string text;
    for (auto& [pin, level] : state) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    return text;
}

}  // namespace

Thresholds read_thresholds(const kit::LibGroup& library) {
    Thresholds t;
    t.input_rise = percent(library, "input_threshold_pct_rise");
    t.input_fall = percent(library, "input_threshold_pct_fall");
    t.output_rise = percent(library, "output_threshold_pct_rise");
    t.output_fall = percent(library, "output_threshold_pct_fall");
    t.slew_lower_rise = percent(library, "slew_lower_threshold_pct_rise");
    t.slew_upper_rise = percent(library, "slew_upper_threshold_pct_rise");
    t.slew_lower_fall = percent(library, "slew_lower_threshold_pct_fall");
    t.slew_upper_fall = percent(library, "slew_upper_threshold_pct_fall");
    if (auto derate = library.attribute("slew_derate_from_library")) {
        auto number = parse_number(*derate);
        if (!number || !(*number > 0)) throw Error("kit Liberty header: slew_derate_from_library is not a number");
        t.slew_derate = *number;
    }
    if (!(t.slew_upper_rise > t.slew_lower_rise) || !(t.slew_upper_fall > t.slew_lower_fall))
        throw Error("kit Liberty header: a slew upper threshold is not above its lower one");
    return t;
}

double Thresholds::ramp(double slew, measure::Edge edge) const {
    double span = edge == measure::Edge::rise ? slew_upper_rise - slew_lower_rise : slew_upper_fall - slew_lower_fall;
    if (!(span > 0) || !(slew_derate > 0)) throw Error("the slew thresholds give no span");
    return slew * slew_derate / span;
}

CellBench::CellBench(const netlist::Library& kit_netlist, CellInfo info, solver::Models models, double vdd,
                     Thresholds thresholds, solver::Options options)
    : cell_(netlist::flatten_cell(kit_netlist, lower(info.name))),
      info_(std::move(info)),
      models_(std::move(models)),
      vdd_(vdd),
      thresholds_(thresholds),
      options_(options) {
    for (auto& pin : {std::string("vdd"), std::string("vss")})
        if (!cell_.has_node(pin)) throw Error(info_.name + ": netlist has no " + pin + " pin");
    for (auto& pin : info_.inputs)
        if (!cell_.has_node(lower(pin))) throw Error(info_.name + ": netlist has no pin " + pin);
    for (auto& output : info_.outputs)
        if (!cell_.has_node(lower(output.name))) throw Error(info_.name + ": netlist has no pin " + output.name);
}

bool CellBench::expected(const std::string& output, const State& inputs) const {
    for (auto& pin : info_.outputs)
        if (pin.name == output) return pin.function.eval(inputs);
    throw Error(info_.name + " has no output " + output);
}

std::map<int, double> CellBench::logic_guess(const netlist::Circuit& circuit, const State& inputs) const {
    // Group the nodes joined by resistors
    std::vector<int> parent(circuit.nodes.size());
    std::iota(parent.begin(), parent.end(), 0);
    std::function<int(int)> root = [&](int node) {
        while (parent[node] != node) node = parent[node] = parent[parent[node]];
        return node;
    };
    for (auto& resistor : circuit.resistors) parent[root(resistor.a)] = root(resistor.b);

    // Give each group the level of a pin in it
    std::map<int, double> level;
    level[root(circuit.node("vdd"))] = vdd_;
    level[root(circuit.node("vss"))] = 0;
    for (auto& [pin, value] : inputs) level[root(circuit.node(lower(pin)))] = value ? vdd_ : 0;
    for (auto& output : info_.outputs) {
        int group = root(circuit.node(lower(output.name)));
        if (!level.count(group)) level[group] = output.function.eval(inputs) ? vdd_ : 0;
    }
    std::map<int, double> guess;
    for (size_t node = 1; node < circuit.nodes.size(); ++node) {
        auto found = level.find(root(static_cast<int>(node)));
        if (found != level.end()) guess[static_cast<int>(node)] = found->second;
    }
    return guess;
}

StateResult CellBench::dc(const State& inputs) const {
    std::vector<solver::Held> held{{"vdd", solver::Waveform::constant(vdd_)},
                                   {"vss", solver::Waveform::constant(0.0)}};
    for (auto& pin : info_.inputs) {
        auto found = inputs.find(pin);
        if (found == inputs.end()) throw Error(info_.name + ": state without input " + pin);
        held.push_back({lower(pin), solver::Waveform::constant(found->second ? vdd_ : 0.0)});
    }
    solver::Simulator simulator(cell_, models_, held, options_);
    auto solution = simulator.dc(0.0, logic_guess(cell_, inputs));
    auto leakage = simulator.held_static(solution);

    StateResult result;
    result.inputs = inputs;
    for (auto& output : info_.outputs)
        result.outputs[output.name] = simulator.voltage(solution, cell_.node(lower(output.name)));
    result.vdd_current = leakage[simulator.held_index("vdd")];
    result.vss_current = leakage[simulator.held_index("vss")];
    result.leakage_power = vdd_ * result.vdd_current;
    result.newton_iterations = solution.newton_iterations;
    return result;
}

EdgeResult CellBench::edge(const Arc& arc, measure::Edge input_edge, double slew, double load, bool timing_only) const {
    using measure::Edge;
    if (!(slew > 0) || !(load >= 0)) throw Error("edge needs a positive slew and a load");
    bool rising = input_edge == Edge::rise;
    Edge output_edge = arc.output_edge(input_edge);
    bool output_rising = output_edge == Edge::rise;

    double ramp = thresholds_.ramp(slew, input_edge);
    double v0 = rising ? 0.0 : vdd_, v1 = rising ? vdd_ : 0.0;

    // Cell with its load and sources
    netlist::Circuit circuit = cell_;
    int output_node = circuit.node(lower(arc.output));
    if (load > 0) circuit.capacitors.push_back({"cload", output_node, 0, load});
    std::vector<solver::Held> held{{"vdd", solver::Waveform::constant(vdd_)},
                                   {"vss", solver::Waveform::constant(0.0)},
                                   {lower(arc.input), solver::Waveform::ramp(v0, v1, 0.0, ramp)}};
    for (auto& [pin, level] : arc.side) held.push_back({lower(pin), solver::Waveform::constant(level ? vdd_ : 0.0)});
    solver::Simulator simulator(circuit, models_, held, options_);
    int vdd_index = simulator.held_index("vdd"), vss_index = simulator.held_index("vss");
    int input_index = simulator.held_index(lower(arc.input));

    // Start and end states
    State before = arc.side, after = arc.side;
    before[arc.input] = !rising;
    after[arc.input] = rising;
    auto start = simulator.dc(0.0, logic_guess(circuit, before));
    auto final_state = simulator.dc(ramp, logic_guess(circuit, after));
    auto leakage_before = simulator.held_static(start);
    auto leakage_after = simulator.held_static(final_state);
    double output_final = output_rising ? vdd_ : 0.0;
    double settled_output = simulator.voltage(final_state, output_node);
    if (std::abs(settled_output - output_final) > 0.1 * vdd_)
        throw Error(info_.name + ": output " + arc.output + " settles at " + format_number(settled_output) +
                    " V, not at its rail, after " + arc.input + " " + measure::edge_name(input_edge));

    // Run until the output sits at its rail and the supplies are back to leakage
    auto stop = [&](const solver::StepView& view) {
        if (std::abs(view.voltage(output_node) - output_final) > 1e-3 * vdd_) return false;
        if (timing_only) return true;
        for (int index : {vdd_index, vss_index}) {
            double leak = leakage_after[index];
            if (std::abs(view.held_current(index) - leak) > 0.01 * std::abs(leak)) return false;
        }
        return true;
    };
    auto where = [&] {
        return info_.name + " " + arc.input + "->" + arc.output + " [" + arc.when() + "] " +
               measure::edge_name(input_edge) + " at slew " + format_number(slew * 1e12) + " ps, load " +
               format_number(load * 1e15) + " fF";
    };
    solver::Trace trace;
    try {
        trace = simulator.transient(start, stop);
    } catch (const solver::SolverError& error) {
        throw solver::SolverError(where() + ": " + error.what());
    }

    // Waveforms
    size_t points = trace.points();
    std::vector<double> input(points), output(points);
    for (size_t step = 0; step < points; ++step) {
        input[step] = simulator.held_voltage(input_index, trace.time[step]);
        output[step] = simulator.voltage(trace, step, output_node);
    }

    // Find the delay crossings. The output's first crossing of its threshold is kept, because
    // that is where the next stage first sees the edge and what cross=1 gives in the proof
    // decks, and a dip by coupling at the start of the edge stays near the starting rail.
    double input_level = (rising ? thresholds_.input_rise : thresholds_.input_fall) * vdd_;
    double output_level = (output_rising ? thresholds_.output_rise : thresholds_.output_fall) * vdd_;
    auto input_cross = measure::crossing(trace.time, input, input_level, input_edge);
    auto output_cross = measure::crossing(trace.time, output, output_level, output_edge);
    if (!input_cross || !output_cross) throw Error(where() + ": output never crossed its delay threshold");

    // Transition on the final edge, anchored at the delay crossing
    double out_lower = output_rising ? thresholds_.slew_lower_rise : thresholds_.slew_lower_fall;
    double out_upper = output_rising ? thresholds_.slew_upper_rise : thresholds_.slew_upper_fall;
    std::optional<double> transition;
    try {
        transition = measure::transition(trace.time, output, 0.0, vdd_, out_lower, out_upper, output_edge, *output_cross);
    } catch (const Error& error) {
        throw Error(where() + ": " + error.what());
    }
    if (!transition) throw Error(where() + ": output misses a slew threshold around its delay crossing");

    EdgeResult result;
    result.delay = *output_cross - *input_cross;
    result.transition = thresholds_.table_slew(*transition);
    result.output_start = output.front();
    result.output_end = output.back();
    result.end_time = trace.time.back();
    result.steps = trace.steps;
    result.newton_iterations = trace.newton_iterations;
    result.rejected = trace.rejected;

    // Input capacitance as its driver sees it by the input threshold
    result.threshold_capacitance = measure::threshold_capacitance(trace.time, input, trace.delivered_charges(input_index),
                                                                  input_level, input_edge);

    if (timing_only) {
        result.energy = result.supply_energy = result.leakage_energy = result.load_energy = std::nan("");
        result.input_charge = trace.delivered_charge(input_index);
        result.input_capacitance = std::abs(result.input_charge) / vdd_;
        return result;
    }

    // Energy: supply less leakage, less what a rising output leaves on the load
    double supply_charge = trace.delivered_charge(vdd_index);
    result.supply_energy = vdd_ * supply_charge;
    result.leakage_energy = vdd_ * (leakage_before[vdd_index] * (*input_cross - trace.time.front()) +
                                    leakage_after[vdd_index] * (trace.time.back() - *input_cross));
    result.load_energy = output_rising ? load * vdd_ * (result.output_end - result.output_start) : 0.0;
    result.energy = result.supply_energy - result.leakage_energy - result.load_energy;

    // Input capacitance: charge from the input source over the swing
    result.input_charge = trace.delivered_charge(input_index);
    result.input_capacitance = std::abs(result.input_charge) / vdd_;
    return result;
}

std::vector<StateResult> check_function(const CellBench& bench) {
    std::vector<StateResult> results;
    double vdd = bench.vdd();
    for (auto& state : all_states(bench.info().inputs)) {
        auto result = bench.dc(state);
        for (auto& [pin, volts] : result.outputs) {
            bool want = bench.expected(pin, state);
            bool high = volts >= 0.9 * vdd, low = volts <= 0.1 * vdd;
            if ((want && !high) || (!want && !low))
                throw Error(bench.info().name + ": output " + pin + " is " + format_number(volts) + " V at " +
                            state_text(state) + ", but the kit Liberty function gives " + (want ? "1" : "0"));
        }
        results.push_back(result);
    }
    return results;
}

}  // namespace pifan::characterize
