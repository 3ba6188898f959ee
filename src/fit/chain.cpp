// Chains of scaled reference inverters
#include "fit/chain.hpp"

#include "characterize/deck.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "measure/measure.hpp"
#include "spice/deck.hpp"
#include "spice/ngspice.hpp"

#include <cmath>
#include <filesystem>
#include <map>

namespace pifan::fit {

namespace fs = std::filesystem;

namespace {

// Input edges: rise at 10 ps, fall once the whole chain has settled
constexpr double kInputStart = 10e-12;
constexpr double kInputRamp = 25e-12;      // 20 ps between 10% and 90%
constexpr double kSettle = 3e-9;

double fall_start() { return kInputStart + kInputRamp + kSettle; }

std::string node(size_t stage) { return "n" + std::to_string(stage); }

// Stage 1's input rises with the chain input, and each stage inverts
measure::Edge first_edge(size_t stage) { return stage % 2 == 0 ? measure::Edge::rise : measure::Edge::fall; }

}  // namespace

void check_chain(const Chain& chain) {
    auto fail = [&](const std::string& what) { throw Error("chain " + chain.name + ": " + what); };
    if (chain.sizes.empty()) fail("has no stage");
    for (double size : chain.sizes)
        if (!(size > 0) || !std::isfinite(size)) fail("a stage size of " + format_number(size) + " is not positive");
    if (!chain.branching.empty() && chain.branching.size() + 1 != chain.sizes.size())
        fail(std::to_string(chain.branching.size()) + " branchings for " + std::to_string(chain.sizes.size()) +
             " stages, it needs one between each pair");
    for (double branching : chain.branching)
        if (!(branching >= 1) || !std::isfinite(branching)) fail("a branching of " + format_number(branching) + " is below 1");
    if (!(chain.load > 0) || !std::isfinite(chain.load)) fail("the load of " + format_number(chain.load) + " is not positive");
    if (!(chain.driver_fanout > 0) || !std::isfinite(chain.driver_fanout))
        fail("the driver fanout of " + format_number(chain.driver_fanout) + " is not positive");
    if (!(chain.load_fanout > 0) || !std::isfinite(chain.load_fanout))
        fail("the load fanout of " + format_number(chain.load_fanout) + " is not positive");
}

std::vector<double> stage_fanouts(const Chain& chain) {
    check_chain(chain);
    std::vector<double> fanouts;
    size_t count = chain.sizes.size();
    for (size_t k = 0; k + 1 < count; ++k) {
        double branching = chain.branching.empty() ? 1.0 : chain.branching[k];
        fanouts.push_back(branching * chain.sizes[k + 1] / chain.sizes[k]);
    }
    fanouts.push_back(chain.load / chain.sizes.back());
    return fanouts;
}

double chain_capacitance(const Chain& chain, double self_load) {
    check_chain(chain);
    double total = chain.load;
    for (size_t k = 0; k < chain.sizes.size(); ++k) {
        total += (1 + self_load) * chain.sizes[k];
        if (k + 1 < chain.sizes.size() && !chain.branching.empty())
            total += (chain.branching[k] - 1) * chain.sizes[k + 1];
    }
    return total;
}

std::string render_chain(const FanoutSetup& setup, const Chain& chain, double vdd, const std::string& folder) {
    auto fanouts = stage_fanouts(chain);
    const auto& subckt = setup.netlist->subckt(lower(setup.cell));
    if (subckt.pins != std::vector<std::string>{"vss", "vdd", "a", "y"})
        throw Error(setup.cell + " does not have the inverter pins VSS VDD A Y the chain deck expects");
    fs::create_directories(folder);

    // One scaled subcircuit for each distinct size
    std::map<double, std::string> scaled;
    std::string cells = "* " + setup.cell + " from the kit netlist at each size of chain " + chain.name +
                        ", written for ngspice\n";
    auto cell_of = [&](double size) {
        auto found = scaled.find(size);
        if (found != scaled.end()) return found->second;
        std::string suffix = "_s" + std::to_string(scaled.size());
        cells += "* size " + format_number(size) + "\n" +
                 netlist::ngspice_text(*setup.netlist, {lower(setup.cell)}, solver::Options{}.small_resistor,
                                       netlist::Scale{size}, suffix);
        std::string name = lower(setup.cell) + suffix;
        scaled.emplace(size, name);
        return name;
    };
    std::string instances;
    auto place = [&](const std::string& name, const std::string& supply, const std::string& input,
                     const std::string& output, double size) {
        instances += "x" + name + " vss " + supply + " " + input + " " + output + " " + cell_of(size) + "\n";
    };

    // Shaping stages of stage 1's size, each with a side load that makes up its fanout.
    // Shaping stages scaled down by the fanout instead would leave devices of a few
    // hundredths of a fin, whose operating point ngspice cannot find.
    double first = chain.sizes.front(), driver = chain.driver_fanout;
    if (driver < 1) throw Error("chain " + chain.name + ": a driver fanout below 1 has no shaping stage");
    place("shape1", "vdd", "in", "sa", first);
    place("shape2", "vdd", "sa", node(0), first);
    if (driver > 1) {
        double side = (driver - 1) * first;
        place("side1", "vdd", "sa", "ta", side);
        place("side1load", "vdd", "ta", "tc", side * driver);
        place("side2", "vdd", node(0), "tb", side);
        place("side2load", "vdd", "tb", "td", side * driver);
    }
    size_t count = chain.sizes.size();
    for (size_t k = 0; k < count; ++k) {
        place("stage" + std::to_string(k + 1), "vddc", node(k), node(k + 1), chain.sizes[k]);
        double branching = (k + 1 < count && !chain.branching.empty()) ? chain.branching[k] : 1.0;
        if (branching > 1) {
            double copies = (branching - 1) * chain.sizes[k + 1];
            std::string tag = std::to_string(k + 1);
            place("branch" + tag, "vdd", node(k + 1), "b" + tag, copies);
            place("branch" + tag + "load", "vdd", "b" + tag, "bl" + tag, copies * fanouts[k + 1]);
        }
    }
    place("load", "vdd", node(count), "l", chain.load);
    place("loadload", "vdd", "l", "ll", chain.load * chain.load_fanout);

    std::string netlist_path = fs::absolute(folder + "/cells.sp").string();
    write_file(netlist_path, cells);

    // Stage and chain delays for each input edge
    std::string half = format_number(setup.thresholds.input_rise * vdd);
    std::string measures;
    auto measure_line = [&](const std::string& name, size_t from, measure::Edge from_edge, size_t to,
                            measure::Edge to_edge) {
        measures += ".meas tran " + name + " trig v(" + node(from) + ") val=" + half + " " +
                    measure::edge_name(from_edge) + "=1 targ v(" + node(to) + ") val=" + half + " " +
                    measure::edge_name(to_edge) + "=1\n";
    };
    for (size_t k = 1; k <= count; ++k) {
        measure_line("s" + std::to_string(k) + "_rise", k - 1, first_edge(k - 1), k, first_edge(k));
        measure_line("s" + std::to_string(k) + "_fall", k - 1, measure::opposite(first_edge(k - 1)), k,
                     measure::opposite(first_edge(k)));
    }
    measure_line("chain_rise", 0, measure::Edge::rise, count, first_edge(count));
    measure_line("chain_fall", 0, measure::Edge::fall, count, measure::opposite(first_edge(count)));

    double fall = fall_start();
    std::string wave = "0 0 " + format_number(kInputStart) + " 0 " + format_number(kInputStart + kInputRamp) + " " +
                       format_number(vdd) + " " + format_number(fall) + " " + format_number(vdd) + " " +
                       format_number(fall + kInputRamp) + " 0";
    std::map<std::string, std::string> values{
        {"name", chain.name},
        {"stage_count", std::to_string(count)},
        {"cell", setup.cell},
        {"vdd", format_number(vdd)},
        {"driver_fanout", format_number(driver)},
        {"model_card", setup.kit->model_card(setup.corner)},
        {"cell_netlist", netlist_path},
        {"temp", format_number(setup.corner.temp_c)},
        {"options", setup.options},
        {"input_wave", wave},
        {"instances", instances},
        {"step", format_number(kInputRamp / 25)},
        {"tran_stop", format_number(fall + kInputRamp + kSettle)},
        {"measures", measures},
    };
    std::string deck = spice::render_file(setup.decks + "/chain.sp", values);
    std::string path = folder + "/chain.sp";
    write_file(path, deck);
    return path;
}

ChainDelay solve_chain(const FanoutSetup& setup, const Chain& chain, const std::string& deck_path, double vdd,
                       bool timing_only) {
    auto deck = characterize::read_deck(deck_path);
    solver::Simulator simulator(deck.circuit, setup.models, deck.held);
    size_t count = chain.sizes.size();
    std::vector<int> nodes;
    for (size_t k = 0; k <= count; ++k) nodes.push_back(deck.circuit.node(node(k)));
    int supply = simulator.held_index("vdd"), chain_supply = simulator.held_index("vddc");

    // Every chain node ends where it started, at the rail of its first edge's start
    auto start = simulator.dc(0.0);
    auto leakage = simulator.held_static(start);
    std::vector<double> rail;
    for (size_t k = 0; k <= count; ++k) {
        double level = simulator.voltage(start, nodes[k]);
        double expected = first_edge(k) == measure::Edge::rise ? 0.0 : vdd;
        if (std::abs(level - expected) > 0.1 * vdd)
            throw Error(deck_path + ": " + node(k) + " starts at " + format_number(level) + " V, not at its rail");
        rail.push_back(expected);
    }

    auto stop = [&](const solver::StepView& view) {
        for (size_t k = 0; k <= count; ++k)
            if (std::abs(view.voltage(nodes[k]) - rail[k]) > 1e-3 * vdd) return false;
        if (timing_only) return true;
        for (int index : {supply, chain_supply})
            if (std::abs(view.held_current(index) - leakage[index]) > 0.01 * std::abs(leakage[index])) return false;
        return true;
    };
    auto trace = simulator.transient(start, stop);

    std::vector<std::vector<double>> wave(count + 1);
    for (size_t step = 0; step < trace.points(); ++step)
        for (size_t k = 0; k <= count; ++k) wave[k].push_back(simulator.voltage(trace, step, nodes[k]));

    // Every node must have settled before the input falls
    for (size_t k = 0; k <= count; ++k) {
        double before_fall = rail[k];
        for (size_t step = 0; step < trace.points() && trace.time[step] <= fall_start(); ++step)
            before_fall = wave[k][step];
        double settled = vdd - rail[k];
        if (std::abs(before_fall - settled) > 0.01 * vdd)
            throw Error(deck_path + ": " + node(k) + " is still at " + format_number(before_fall) +
                        " V when the input falls");
    }

    // Crossings of each node for both input edges
    double half = setup.thresholds.input_rise * vdd;
    std::vector<double> first_cross, second_cross;
    for (size_t k = 0; k <= count; ++k) {
        auto one = measure::crossing(trace.time, wave[k], half, first_edge(k));
        auto two = measure::crossing(trace.time, wave[k], half, measure::opposite(first_edge(k)), fall_start());
        if (!one || !two) throw Error(deck_path + ": " + node(k) + " misses its threshold");
        first_cross.push_back(*one);
        second_cross.push_back(*two);
    }

    ChainDelay delay;
    for (size_t k = 1; k <= count; ++k) {
        delay.stage_rise.push_back(first_cross[k] - first_cross[k - 1]);
        delay.stage_fall.push_back(second_cross[k] - second_cross[k - 1]);
    }
    delay.rise = first_cross[count] - first_cross[0];
    delay.fall = second_cross[count] - second_cross[0];
    delay.chain_charge = timing_only ? std::nan("") : trace.delivered_charge(chain_supply);
    delay.steps = trace.steps;
    return delay;
}

ChainDelay spice_chain(const FanoutSetup& setup, const Chain& chain, const std::string& deck_path) {
    size_t count = chain.sizes.size();
    std::vector<std::string> names{"chain_rise", "chain_fall", "q_chain"};
    for (size_t k = 1; k <= count; ++k) {
        names.push_back("s" + std::to_string(k) + "_rise");
        names.push_back("s" + std::to_string(k) + "_fall");
    }
    auto reference = run_reference(setup, deck_path);
    auto printed = spice::read_printed(reference.run.log_text, names);
    ChainDelay delay;
    delay.reltol = reference.reltol;
    delay.rise = printed["chain_rise"];
    delay.fall = printed["chain_fall"];
    for (size_t k = 1; k <= count; ++k) {
        delay.stage_rise.push_back(printed["s" + std::to_string(k) + "_rise"]);
        delay.stage_fall.push_back(printed["s" + std::to_string(k) + "_fall"]);
    }
    // ngspice's source current flows into its positive terminal
    delay.chain_charge = -printed["q_chain"];
    return delay;
}

}  // namespace pifan::fit
