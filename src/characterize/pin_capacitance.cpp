// Pin capacitance from the composition of driver and cell
#include "characterize/pin_capacitance.hpp"

#include "characterize/deck.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <set>

namespace pifan::characterize {

using measure::Edge;

namespace fs = std::filesystem;

namespace {

std::string ps(double seconds) { return significant(seconds * 1e12, 6) + " ps"; }
std::string ff(double farads) { return significant(farads * 1e15, 6) + " fF"; }

double input_level(const Thresholds& t, Edge edge, double vdd) {
    return (edge == Edge::rise ? t.input_rise : t.input_fall) * vdd;
}

double output_level(const Thresholds& t, Edge edge, double vdd) {
    return (edge == Edge::rise ? t.output_rise : t.output_fall) * vdd;
}

const Arc& driver_arc(const CellInfo& driver) {
    if (driver.arcs.size() != 1 || driver.inputs.size() != 1)
        throw Error(driver.name + " has more than one arc and cannot drive a pin");
    return driver.arcs[0];
}

std::string where_of(const PinDeckPoint& point) {
    return point.cell->name + " " + point.arc.input + " " + measure::edge_name(point.input_edge) + " [" +
           point.arc.when() + "]";
}

// Subcircuit pins to deck nodes, every pin named once
std::string connect(const netlist::Library& netlist, const std::string& cell,
                    const std::map<std::string, std::string>& nodes) {
    std::string text;
    for (auto& pin : netlist.subckt(lower(cell)).pins) {
        auto found = nodes.find(pin);
        if (found == nodes.end()) throw Error(cell + ": pin " + pin + " has no node in the pin capacitance deck");
        text += (text.empty() ? "" : " ") + found->second;
    }
    return text;
}

}  // namespace

CapacitanceRoot find_capacitance(const std::function<Composition(double)>& compose, const RootAim& aim, double low,
                                 double high, const std::string& where, int widenings, int steps) {
    // C50 lies above the full charge where the output first moves the wrong way (XOR2xp5 B
    // rising with A low), so the two ends come in either order
    if (low > high) std::swap(low, high);
    if (!(low > 0) || !std::isfinite(high))
        throw Error(where + ": no bracket from " + ff(low) + " to " + ff(high));
    if (!(high > low)) high = low * kBracketFactor;
    CapacitanceRoot result;
    auto evaluate = [&](double capacitance) {
        ++result.evaluations;
        auto composition = compose(capacitance);
        if (!std::isfinite(composition.delay()) || !std::isfinite(aim.error(composition)))
            throw Error(where + ": the composed delay at " + ff(capacitance) + " is not a number");
        return composition;
    };
    auto error = [&](const Composition& composition) { return aim.error(composition); };

    // Bracket, moving out the end that lies nearer the target
    Composition a = evaluate(low), b = evaluate(high);
    while (error(a) * error(b) > 0) {
        if (result.widenings >= widenings)
            throw Error(where + ": " + aim.target + " is not bracketed: " + aim.show(a) + " at " + ff(a.capacitance) +
                        " and " + aim.show(b) + " at " + ff(b.capacitance) + " after " +
                        std::to_string(result.widenings) + " widenings by " + format_number(kBracketFactor));
        ++result.widenings;
        if (std::abs(error(a)) < std::abs(error(b))) {
            b = a;
            a = evaluate(a.capacitance / kBracketFactor);
        } else {
            a = b;
            b = evaluate(b.capacitance * kBracketFactor);
        }
    }
    for (auto* end : {&a, &b})
        if (std::abs(error(*end)) <= aim.tolerance) {
            result.root = *end;
            return result;
        }

    // Illinois steps: an end kept twice in a row has its error halved in the secant
    double fa = error(a), fb = error(b);
    int kept = 0;
    for (int step = 1; step <= steps; ++step) {
        result.steps = step;
        double capacitance = (a.capacitance * fb - b.capacitance * fa) / (fb - fa);
        Composition next = evaluate(capacitance);
        double fn = error(next);
        if (std::abs(fn) <= aim.tolerance) {
            result.root = next;
            return result;
        }
        if (fn * fb > 0) {
            b = next;
            fb = fn;
            if (kept == -1) fa /= 2;
            kept = -1;
        } else {
            a = next;
            fa = fn;
            if (kept == 1) fb /= 2;
            kept = 1;
        }
        if (std::abs(b.capacitance - a.capacitance) <= kRootBracket * capacitance) {
            result.root = std::abs(error(a)) <= std::abs(error(b)) ? a : b;
            return result;
        }
    }
    throw Error(where + ": no capacitance meets " + aim.target + " after " + std::to_string(steps) +
                " steps; the bracket is " + ff(a.capacitance) + " to " + ff(b.capacitance));
}

CapacitanceRoot solve_capacitance(const std::function<Composition(double)>& compose, double target, double low,
                                  double high, const std::string& where, int widenings, int steps) {
    if (!std::isfinite(target)) throw Error(where + ": T_true is not a number");
    RootAim aim{[target](const Composition& composition) { return composition.delay() - target; }, kRootDelay,
                "T_true of " + ps(target), [](const Composition& composition) { return "T(C) " + ps(composition.delay()); }};
    return find_capacitance(compose, aim, low, high, where, widenings, steps);
}

PinDeckPoint fo4_pin_point(const CellInfo& cell, const Arc& arc, Edge input_edge, double driver_slew, double load) {
    PinDeckPoint point{&cell, arc, input_edge, driver_slew, load};
    point.side_copies = kSideCopies;
    point.side_load = kSideLoadShare * load;
    return point;
}

Edge driver_input_edge(const CellInfo& driver, Edge pin_edge) {
    const Arc& arc = driver_arc(driver);
    return arc.output_edge(Edge::rise) == pin_edge ? Edge::rise : Edge::fall;
}

std::string render_pin_deck(const PinDeckSetup& setup, const PinDeckPoint& point, double stop, double max_step,
                            const std::string& folder) {
    const CellInfo& cell = *point.cell;
    const Arc& drive = driver_arc(setup.driver);
    Edge driver_edge = driver_input_edge(setup.driver, point.input_edge);
    Edge output_edge = point.arc.output_edge(point.input_edge);
    bool rising = driver_edge == Edge::rise;
    const auto& t = setup.thresholds;
    double ramp = t.ramp(point.driver_slew, driver_edge);

    // Nodes: the driver's input, the pin between the two cells and the cell's output
    std::map<std::string, std::string> driver_nodes{{"vdd", "vdd"}, {"vss", "vss"}};
    driver_nodes[lower(drive.input)] = "in";
    driver_nodes[lower(drive.output)] = "pin";
    std::map<std::string, std::string> cell_nodes{{"vdd", "vdd"}, {"vss", "vss"}};
    cell_nodes[lower(point.arc.input)] = "pin";
    cell_nodes[lower(point.arc.output)] = "out";
    std::string sides;
    std::set<std::string> taken{"in", "pin", "out", "vdd", "vss", "0"};
    for (int copy = 1; copy <= point.side_copies; ++copy) taken.insert("side" + std::to_string(copy));
    for (auto& [pin, level] : point.arc.side) {
        if (taken.count(lower(pin))) throw Error(cell.name + ": side pin " + pin + " clashes with a deck node");
        cell_nodes[lower(pin)] = lower(pin);
        sides += "v" + lower(pin) + " " + lower(pin) + " 0 " + format_number(level ? setup.vdd : 0.0) + "\n";
    }
    for (auto& output : cell.outputs)
        if (output.name != point.arc.output) {
            if (taken.count(lower(output.name)))
                throw Error(cell.name + ": output " + output.name + " clashes with a deck node");
            cell_nodes[lower(output.name)] = lower(output.name);
        }

    // Side copies on the pin, tied as the cell, each output on its own capacitor
    std::string copies;
    for (int copy = 1; copy <= point.side_copies; ++copy) {
        std::string suffix = std::to_string(copy);
        auto copy_nodes = cell_nodes;
        copy_nodes[lower(point.arc.output)] = "side" + suffix;
        for (auto& output : cell.outputs)
            if (output.name != point.arc.output) copy_nodes[lower(output.name)] = lower(output.name) + "_side" + suffix;
        copies += "xside" + suffix + " " + connect(*setup.netlist, cell.name, copy_nodes) + " " + cell.name + "\n";
        copies += "cside" + suffix + " side" + suffix + " 0 " + format_number(point.side_load) + "\n";
    }

    // Both cells from the kit netlist
    fs::create_directories(folder);
    std::vector<std::string> cells{lower(setup.driver.name)};
    if (lower(cell.name) != cells[0]) cells.push_back(lower(cell.name));
    std::string netlist_path = fs::absolute(folder + "/cells.sp").string();
    write_file(netlist_path, "* " + setup.driver.name + " and " + cell.name + " from the kit netlist, written for ngspice\n" +
                                 netlist::ngspice_text(*setup.netlist, cells, solver::Options{}.small_resistor));

    std::map<std::string, std::string> values{
        {"driver", setup.driver.name},
        {"cell", cell.name},
        {"input", point.arc.input},
        {"input_edge", measure::edge_name(point.input_edge)},
        {"when", point.arc.when()},
        {"load_ff", format_number(point.load * 1e15)},
        {"vdd", format_number(setup.vdd)},
        {"slew_ps", format_number(point.driver_slew * 1e12)},
        {"model_card", setup.kit->model_card(setup.corner)},
        {"cell_netlist", netlist_path},
        {"temp", format_number(setup.corner.temp_c)},
        {"options", setup.options},
        {"v0", format_number(rising ? 0.0 : setup.vdd)},
        {"v1", format_number(rising ? setup.vdd : 0.0)},
        {"ramp", format_number(ramp)},
        {"side_sources", sides},
        {"driver_connections", connect(*setup.netlist, setup.driver.name, driver_nodes)},
        {"connections", connect(*setup.netlist, cell.name, cell_nodes)},
        {"load", format_number(point.load)},
        {"side_copies", copies},
        {"step", format_number(max_step)},
        {"tran_stop", format_number(stop)},
        {"input_level", format_number(input_level(t, driver_edge, setup.vdd))},
        {"input_cross", measure::edge_name(driver_edge)},
        {"pin_level", format_number(input_level(t, point.input_edge, setup.vdd))},
        {"pin_cross", measure::edge_name(point.input_edge)},
        {"output_level", format_number(output_level(t, output_edge, setup.vdd))},
        {"output_cross", measure::edge_name(output_edge)},
    };
    std::string path = folder + "/pin_capacitance.sp";
    write_file(path, spice::render_file(setup.decks + "/pin_capacitance.sp", values));
    return path;
}

DeckWindow pin_deck_window(const PinDeckSetup& setup, const PinDeckPoint& point, const EdgeResult& driver,
                           const EdgeResult& cell) {
    Edge driver_edge = driver_input_edge(setup.driver, point.input_edge);
    double ramp = setup.thresholds.ramp(point.driver_slew, driver_edge);
    return {driver.end_time + cell.end_time, std::min({ramp, driver.transition, cell.transition}) / 20};
}

DeckDelay solve_pin_deck(const PinDeckSetup& setup, const PinDeckPoint& point, const solver::Models& models,
                         const std::string& deck_path) {
    auto deck = read_deck(deck_path);
    solver::Simulator simulator(deck.circuit, models, deck.held);
    int in = deck.circuit.node("in"), pin = deck.circuit.node("pin"), out = deck.circuit.node("out");
    Edge driver_edge = driver_input_edge(setup.driver, point.input_edge);
    Edge output_edge = point.arc.output_edge(point.input_edge);
    double vdd = setup.vdd;
    double start_level = output_edge == Edge::rise ? 0.0 : vdd, rail = vdd - start_level;

    // Start from the logic levels of the pin and the output
    auto start = simulator.dc(0.0, {{pin, point.input_edge == Edge::rise ? 0.0 : vdd}, {out, start_level}});
    if (std::abs(simulator.voltage(start, out) - start_level) > 0.1 * vdd)
        throw Error(deck_path + ": the output starts at " + format_number(simulator.voltage(start, out)) +
                    " V, not at its rail");
    solver::Trace trace;
    try {
        trace = simulator.transient(
            start, [&](const solver::StepView& view) { return std::abs(view.voltage(out) - rail) <= 1e-3 * vdd; });
    } catch (const solver::SolverError& error) {
        throw solver::SolverError(deck_path + ": " + error.what());
    }

    // First crossing of each node's threshold
    auto cross = [&](int node, double level, Edge edge, const char* name) {
        std::vector<double> voltage(trace.points());
        for (size_t step = 0; step < trace.points(); ++step) voltage[step] = simulator.voltage(trace, step, node);
        auto time = measure::crossing(trace.time, voltage, level, edge);
        if (!time) throw Error(deck_path + ": " + name + " never crosses its delay threshold on the solver");
        return *time;
    };
    const auto& t = setup.thresholds;
    double t_in = cross(in, input_level(t, driver_edge, vdd), driver_edge, "in");
    double t_pin = cross(pin, input_level(t, point.input_edge, vdd), point.input_edge, "pin");
    double t_out = cross(out, output_level(t, output_edge, vdd), output_edge, "out");

    DeckDelay delay;
    delay.driver = t_pin - t_in;
    delay.total = t_out - t_in;
    delay.end_time = trace.time.back();
    delay.steps = trace.steps;
    return delay;
}

namespace {

// Both runs of the composition, kept for the deck's window
struct ComposedRuns {
    Composition composition;
    EdgeResult driver, cell;
};

ComposedRuns compose_runs(const CellBench& driver, const CellBench& cell, const PinDeckPoint& point,
                          double capacitance) {
    ComposedRuns runs;
    Edge driver_edge = driver_input_edge(driver.info(), point.input_edge);
    runs.driver = driver.edge(driver_arc(driver.info()), driver_edge, point.driver_slew,
                              point.receivers() * capacitance, true);
    runs.cell = cell.edge(point.arc, point.input_edge, runs.driver.transition, point.load, true);
    runs.composition = {capacitance, runs.driver.delay, runs.driver.transition, runs.cell.delay};
    return runs;
}

}  // namespace

Composition compose(const CellBench& driver, const CellBench& cell, const PinDeckPoint& point, double capacitance) {
    return compose_runs(driver, cell, point, capacitance).composition;
}

PinSolution solve_pin(const DriverSetup& setup, const CellBench& cell, const PinDeckPoint& point, double c50,
                      double full, const std::string& folder) {
    if (!setup.driver) throw Error(where_of(point) + ": no driver for the pin capacitance");
    PinSolution solution;
    solution.c50 = c50;
    solution.full = full;

    // The driver and the cell alone at the full charge set the two-cell runs' window
    std::map<double, Composition> known;
    auto upper = compose_runs(*setup.driver, cell, point, full);
    known[full] = upper.composition;
    auto window = pin_deck_window(setup.deck, point, upper.driver, upper.cell);

    // The uses on the two-cell deck
    solution.deck = render_pin_deck(setup.deck, point, window.stop, window.max_step, folder);
    auto truth = solve_pin_deck(setup.deck, point, setup.models, solution.deck);
    solution.truth = {truth.driver, truth.total};

    // Each use alone has a root of its own, and the written value is the larger
    auto composed = [&](double capacitance) {
        auto found = known.find(capacitance);
        if (found != known.end()) return found->second;
        return known[capacitance] = compose(*setup.driver, cell, point, capacitance);
    };
    const auto& uses = solution.truth;
    auto where = where_of(point);
    solution.through = solve_capacitance(composed, uses.through, c50, full, where);
    RootAim arrival{[&](const Composition& c) { return c.driver_delay - uses.arrival; }, kRootDelay,
                    "the driver's arrival of " + ps(uses.arrival),
                    [](const Composition& c) { return "the driver's delay " + ps(c.driver_delay); }};
    solution.arrival = find_capacitance(composed, arrival, c50, full, where);
    solution.root = solution.through.root.capacitance >= solution.arrival.root.capacitance ? solution.through
                                                                                            : solution.arrival;
    return solution;
}

}  // namespace pifan::characterize
