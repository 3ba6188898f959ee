// Fanout testbench: the inverter under test driving f copies of itself
#include "fit/fanout.hpp"

#include "characterize/deck.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "measure/measure.hpp"
#include "prove/cells.hpp"
#include "prove/paths.hpp"
#include "spice/ngspice.hpp"
#include "spice/deck.hpp"
#include "spice/ngspice.hpp"

#include <filesystem>

namespace pifan::fit {

namespace {

// Input edges: rise at 10 ps, fall once the rise has settled
constexpr double kInputStart = 10e-12;
constexpr double kInputRamp = 25e-12;      // 20 ps between 10% and 90%
constexpr double kFastRamp = 1.25e-12;     // 1 ps, for the inverter alone
constexpr double kSettle = 2e-9;           // from the rising to the falling input

double fall_start(double ramp) { return kInputStart + ramp + kSettle; }

}  // namespace

ReferenceInverters::ReferenceInverters(const std::string& reference, const std::string& corner,
                                       const std::vector<std::string>& flavours, const Paths& paths) {
    for (auto& name : flavours) {
        contexts.push_back(std::make_unique<characterize::FlavourContext>("asap7", corner, paths, name));
        auto& context = *contexts.back();
        FanoutSetup setup;
        setup.kit = &context.kit;
        setup.corner = context.corner;
        setup.netlist = &context.netlist;
        setup.cell = kit::cell_name(reference, context.flavour);
        setup.models = context.models();
        setup.thresholds = characterize::read_thresholds(context.liberty_of(setup.cell));
        setup.decks = paths.decks;
        setups.push_back(setup);
    }
}

std::string render_fanout(const FanoutSetup& setup, int fanout, double vdd, double stop, double max_step,
                          const std::string& folder) {
    if (fanout < 0) throw Error("fanout must not be negative");
    const auto& subckt = setup.netlist->subckt(lower(setup.cell));
    if (subckt.pins != std::vector<std::string>{"vss", "vdd", "a", "y"})
        throw Error(setup.cell + " does not have the inverter pins VSS VDD A Y the fanout deck expects");

    std::filesystem::create_directories(folder);
    std::string netlist_path = std::filesystem::absolute(folder + "/cell.sp").string();
    write_file(netlist_path, "* " + setup.cell + " from the kit netlist, written for ngspice\n" +
                                 netlist::ngspice_text(*setup.netlist, {lower(setup.cell)},
                                                       solver::Options{}.small_resistor));
    // Shaping stages and loads; with no fanout the inverter alone takes a fast ramp
    std::string shaping, loads;
    double ramp = fanout == 0 ? kFastRamp : kInputRamp;
    auto inverter = [&](const std::string& name, const std::string& input, const std::string& output) {
        return "x" + name + " vss vdd " + input + " " + output + " " + setup.cell + "\n";
    };
    if (fanout > 0) {
        shaping += inverter("shape1", "in", "s1") + inverter("shape2", "s1", "a");
        for (int k = 1; k < fanout; ++k)
            shaping += inverter("side1_" + std::to_string(k), "s1", "t1_" + std::to_string(k)) +
                       inverter("side2_" + std::to_string(k), "a", "t2_" + std::to_string(k));
    }
    for (int k = 1; k <= fanout; ++k)
        loads += inverter("load" + std::to_string(k), "y", "l" + std::to_string(k)) +
                 inverter("far" + std::to_string(k), "l" + std::to_string(k), "m" + std::to_string(k));
    double fall = fall_start(ramp);
    std::string wave = "0 0 " + format_number(kInputStart) + " 0 " + format_number(kInputStart + ramp) + " " +
                       format_number(vdd) + " " + format_number(fall) + " " + format_number(vdd) + " " +
                       format_number(fall + ramp) + " 0";
    std::map<std::string, std::string> values{
        {"cell", setup.cell},
        {"fanout", std::to_string(fanout)},
        {"vdd", format_number(vdd)},
        {"model_card", setup.kit->model_card(setup.corner)},
        {"cell_netlist", netlist_path},
        {"temp", format_number(setup.corner.temp_c)},
        {"options", setup.options},
        {"input_node", fanout > 0 ? "in" : "a"},
        {"input_wave", wave},
        {"shaping", shaping},
        {"loads", loads},
        {"step", format_number(max_step)},
        {"tran_stop", format_number(stop)},
        {"half", format_number(setup.thresholds.input_rise * vdd)},
    };
    std::string deck = spice::render_file(setup.decks + "/fanout.sp", values);
    std::string path = folder + "/fanout_f" + std::to_string(fanout) + ".sp";
    write_file(path, deck);
    return path;
}

FanoutDelay solve_fanout(const FanoutSetup& setup, const std::string& deck_path, double vdd, int fanout) {
    double ramp = fanout == 0 ? kFastRamp : kInputRamp;
    auto deck = characterize::read_deck(deck_path);
    solver::Simulator simulator(deck.circuit, setup.models, deck.held);
    int a = deck.circuit.node("a"), y = deck.circuit.node("y");
    int vdd_index = simulator.held_index("vdd"), vss_index = simulator.held_index("vss");

    auto start = simulator.dc(0.0);
    double end_of_input = fall_start(ramp) + ramp;
    auto final_state = simulator.dc(end_of_input);
    auto leakage = simulator.held_static(final_state);
    if (std::abs(simulator.voltage(final_state, y) - vdd) > 0.1 * vdd)
        throw Error(deck_path + ": y does not settle high with the input low");

    auto stop = [&](const solver::StepView& view) {
        if (std::abs(view.voltage(y) - vdd) > 1e-3 * vdd) return false;
        for (int index : {vdd_index, vss_index})
            if (std::abs(view.held_current(index) - leakage[index]) > 0.01 * std::abs(leakage[index])) return false;
        return true;
    };
    auto trace = simulator.transient(start, stop);

    std::vector<double> va, vy;
    for (size_t step = 0; step < trace.points(); ++step) {
        va.push_back(simulator.voltage(trace, step, a));
        vy.push_back(simulator.voltage(trace, step, y));
    }
    double in_rise = setup.thresholds.input_rise * vdd, in_fall = setup.thresholds.input_fall * vdd;
    double out_rise = setup.thresholds.output_rise * vdd, out_fall = setup.thresholds.output_fall * vdd;
    auto a_up = measure::crossing(trace.time, va, in_rise, measure::Edge::rise);
    auto y_down = measure::crossing(trace.time, vy, out_fall, measure::Edge::fall);
    auto a_down = measure::crossing(trace.time, va, in_fall, measure::Edge::fall);
    auto y_up = a_down ? measure::crossing(trace.time, vy, out_rise, measure::Edge::rise, *a_down) : std::nullopt;
    if (!a_up || !y_down || !a_down || !y_up) throw Error(deck_path + ": an edge of a or y is missing");

    // The rising edge must have settled before the input falls
    double before_fall = 0;
    for (size_t step = 0; step < trace.points() && trace.time[step] <= fall_start(ramp); ++step) before_fall = vy[step];
    if (std::abs(before_fall) > 0.01 * vdd)
        throw Error(deck_path + ": y is still at " + format_number(before_fall) + " V when the input falls");

    const auto& t = setup.thresholds;
    auto fall_transition = measure::transition(trace.time, vy, 0, vdd, t.slew_lower_fall, t.slew_upper_fall,
                                               measure::Edge::fall, *y_down);
    auto rise_transition = measure::transition(trace.time, vy, 0, vdd, t.slew_lower_rise, t.slew_upper_rise,
                                               measure::Edge::rise, *y_up);
    if (!fall_transition || !rise_transition) throw Error(deck_path + ": y misses its slew thresholds");

    FanoutDelay delay;
    delay.tphl = *y_down - *a_up;
    delay.tplh = *y_up - *a_down;
    delay.fall_transition = t.table_slew(*fall_transition);
    delay.rise_transition = t.table_slew(*rise_transition);
    delay.stop = trace.time.back();
    delay.steps = trace.steps;
    return delay;
}

ReferenceRun run_reference(const FanoutSetup& setup, const std::string& deck_path) {
    ReferenceRun reference;
    reference.run = prove::run_reference(std::filesystem::path(deck_path).parent_path().string(),
                                         std::filesystem::path(deck_path).filename().string(), read_file(deck_path),
                                         setup.options, setup.kit->osdi(), reference.reltol);
    return reference;
}

FanoutDelay spice_fanout(const FanoutSetup& setup, const std::string& deck_path) {
    auto reference = run_reference(setup, deck_path);
    auto printed = spice::read_printed(reference.run.log_text, {"tphl", "tplh"});
    FanoutDelay delay;
    delay.tphl = printed["tphl"];
    delay.tplh = printed["tplh"];
    delay.reltol = reference.reltol;
    return delay;
}

FanoutPair run_fanout(const FanoutSetup& setup, int fanout, double vdd, const std::string& folder, bool with_ngspice) {
    // One deck for both: ngspice runs its fixed window, the solver ends by its own rule
    double ramp = fanout == 0 ? kFastRamp : kInputRamp;
    std::string deck = render_fanout(setup, fanout, vdd, fall_start(ramp) + ramp + kSettle, kInputRamp / 25, folder);
    FanoutPair pair;
    pair.solver = solve_fanout(setup, deck, vdd, fanout);
    if (with_ngspice) pair.ngspice = spice_fanout(setup, deck);
    return pair;
}

}  // namespace pifan::fit

namespace pifan::fit {

InverterCapacitance inverter_capacitance(const FanoutSetup& setup, double vdd) {
    auto circuit = netlist::flatten_cell(*setup.netlist, lower(setup.cell));
    // Charge delivered by the input and output sources for one pair of opposite ramps
    auto charges = [&](double ramp, bool input_rises) {
        double a0 = input_rises ? 0.0 : vdd, y0 = vdd - a0;
        std::vector<solver::Held> held{{"vdd", solver::Waveform::constant(vdd)},
                                       {"vss", solver::Waveform::constant(0.0)},
                                       {"a", solver::Waveform::ramp(a0, vdd - a0, 0.0, ramp)},
                                       {"y", solver::Waveform::ramp(y0, vdd - y0, 0.0, ramp)}};
        solver::Simulator simulator(circuit, setup.models, held);
        auto trace = simulator.transient(simulator.dc(0.0),
                                         [&](const solver::StepView& view) { return view.time >= 2 * ramp; });
        return std::make_pair(trace.delivered_charge(simulator.held_index("a")),
                              trace.delivered_charge(simulator.held_index("y")));
    };

    const double ramp = 20e-12;
    InverterCapacitance result;
    for (bool input_rises : {true, false}) {
        auto once = charges(ramp, input_rises), twice = charges(2 * ramp, input_rises);
        result.input += std::abs(2 * once.first - twice.first) / vdd / 2;
        result.output += std::abs(2 * once.second - twice.second) / vdd / 2;
    }
    return result;
}

}  // namespace pifan::fit
