// Energy, pin capacitance and leakage of a written Liberty against ngspice
#include "prove/power.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace pifan::prove {

namespace {

double number_attribute(const kit::LibGroup& group, const std::string& name) {
    auto value = group.attribute(name);
    if (!value) throw Error("written Liberty: " + group.type + " has no " + name);
    auto number = parse_number(*value);
    if (!number) throw Error("written Liberty: " + name + " is not a number");
    return *number;
}

// Value of a table group at a grid point, which must be on its indices
double table_at(const kit::LibGroup& table, double slew_ps, double load_ff) {
    auto index_1 = table.complex_attribute("index_1"), index_2 = table.complex_attribute("index_2");
    auto values = table.complex_attribute("values");
    if (!index_1 || !index_2 || !values) throw Error("written Liberty: " + table.type + " lacks its indices or values");
    auto slews = kit::parse_number_list(*index_1), loads = kit::parse_number_list(*index_2);
    auto numbers = kit::parse_number_list(*values);
    if (numbers.size() != slews.size() * loads.size()) throw Error("written Liberty: " + table.type + " has the wrong size");
    auto find = [](const std::vector<double>& axis, double value) {
        for (size_t k = 0; k < axis.size(); ++k)
            if (std::abs(axis[k] - value) <= 1e-9 * std::max(1.0, value)) return k;
        throw Error("written Liberty: " + format_number(value) + " is not on the table's grid");
    };
    return numbers[find(slews, slew_ps) * loads.size() + find(loads, load_ff)];
}

size_t slot(measure::Edge edge) { return edge == measure::Edge::rise ? 0 : 1; }

double report_number(const nlohmann::json& object, const std::string& key, const std::string& where) {
    if (!object.is_object() || !object.contains(key) || !object[key].is_number())
        throw Error(where + " has no number " + key);
    double value = object[key].get<double>();
    if (!(value > 0) || !std::isfinite(value)) throw Error(where + ": " + key + " is not a positive number");
    return value;
}

}  // namespace

double energy_bound(double ngspice_fj) { return std::max(kEnergyPercent / 100 * std::abs(ngspice_fj), kEnergyFloorFj); }

double FigureCheck::ratio() const { return std::abs(liberty - ngspice) / bound; }

const FigureCheck* PowerReport::worst() const {
    const FigureCheck* worst = nullptr;
    for (auto& check : checks)
        if (!worst || check.ratio() > worst->ratio()) worst = &check;
    return worst;
}

bool PowerReport::passed() const {
    if (checks.empty()) return false;
    for (auto& check : checks)
        if (!(check.ratio() <= 1.0)) return false;
    return true;
}

PowerReport compare_power(const characterize::CellInfo& info, const characterize::Thresholds& thresholds, double vdd,
                          const kit::LibGroup& written, const PowerMeasurements& measured) {
    const kit::LibGroup* cell = written.child("cell", info.name);
    if (!cell) throw Error("written Liberty has no cell " + info.name);
    if (measured.edges.size() != info.arcs.size()) throw Error(info.name + ": measurements do not cover every arc");
    double slew_ps = measured.slew_ps, load_ff = measured.load_ff;
    PowerReport report;

    // Leakage per state
    std::map<std::string, double> leakage;
    for (auto* group : cell->children("leakage_power")) {
        auto when = group->attribute("when");
        if (when) leakage[*when] = number_attribute(*group, "value");
    }
    for (auto& state : characterize::all_states(info.inputs)) {
        std::string when = characterize::when_text(state);
        auto found = leakage.find(when);
        if (found == leakage.end()) throw Error("written Liberty: " + info.name + " has no leakage when " + when);
        auto spice = measured.states.find(when);
        if (spice == measured.states.end()) throw Error(info.name + ": no measured leakage when " + when);
        double ngspice_pw = spice->second.vdd_current * vdd * 1e12;
        report.checks.push_back({info.name, "leakage " + when, "pW", found->second, ngspice_pw,
                                 kLeakagePercent / 100 * std::abs(ngspice_pw)});
    }

    // Energy of every arc and edge at the point
    for (size_t a = 0; a < info.arcs.size(); ++a) {
        const auto& arc = info.arcs[a];
        const kit::LibGroup* output_pin = cell->child("pin", arc.output);
        if (!output_pin) throw Error("written Liberty: " + info.name + " has no pin " + arc.output);
        const kit::LibGroup* power = nullptr;
        for (auto* group : output_pin->children("internal_power")) {
            auto related = group->attribute("related_pin");
            auto when = group->attribute("when");
            if (related && *related == arc.input && when.value_or("") == arc.when()) power = group;
        }
        if (!power) throw Error("written Liberty: no internal_power of " + arc.input + " when " + arc.when());

        for (auto input_edge : {measure::Edge::rise, measure::Edge::fall}) {
            bool rising = input_edge == measure::Edge::rise;
            bool output_rising = arc.output_edge(input_edge) == measure::Edge::rise;
            auto tables = power->children(output_rising ? "rise_power" : "fall_power");
            if (tables.empty()) throw Error("written Liberty: internal_power without its tables");
            double liberty_fj = table_at(*tables[0], slew_ps, load_ff);
            const SpiceEdge& spice = measured.edges[a][rising ? 0 : 1];

            // Supply energy less leakage, less the energy left on a rising load
            characterize::State before = arc.side, after = arc.side;
            before[arc.input] = !rising;
            after[arc.input] = rising;
            double ramp = thresholds.ramp(slew_ps * 1e-12, input_edge);
            double threshold = rising ? thresholds.input_rise : 1 - thresholds.input_fall;
            double crossing = ramp * threshold;
            auto state_before = measured.states.find(characterize::when_text(before));
            auto state_after = measured.states.find(characterize::when_text(after));
            if (state_before == measured.states.end() || state_after == measured.states.end())
                throw Error(info.name + ": no measured leakage on either side of " + arc.input + " " +
                            measure::edge_name(input_edge));
            double leak = vdd * (state_before->second.vdd_current * crossing +
                                 state_after->second.vdd_current * (spice.stop - crossing));
            double load_energy = output_rising ? load_ff * 1e-15 * vdd * (spice.output_end - spice.output_start) : 0;
            double ngspice_fj = (vdd * spice.supply_charge - leak - load_energy) * 1e15;
            std::string label = arc.input + "->" + arc.output + (arc.side.empty() ? "" : " [" + arc.when() + "]");
            report.checks.push_back({info.name, std::string(output_rising ? "rise_power " : "fall_power ") + label,
                                     "fJ", liberty_fj, ngspice_fj, energy_bound(ngspice_fj)});
        }
    }

    auto capacitance = compare_capacitance(info, thresholds, vdd, written, measured.capacitance, measured.compositions);
    report.checks.insert(report.checks.end(), capacitance.checks.begin(), capacitance.checks.end());
    report.notes = capacitance.notes;
    return report;
}

CapacitancePoints read_capacitance_points(const characterize::CellInfo& info, const nlohmann::json& report) {
    if (!report.is_object() || !report.contains("pins") || !report["pins"].is_object())
        throw Error(info.name + ": the cell report has no pins");
    const auto& pins = report["pins"];
    CapacitancePoints points(info.arcs.size());
    for (auto& pin : info.inputs)
        for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
            std::string where = info.name + " report, pin " + pin + " " + measure::edge_name(edge);
            if (!pins.contains(pin) || !pins[pin].is_object() || !pins[pin].contains(measure::edge_name(edge)))
                throw Error(where + ": missing");
            const auto& entry = pins[pin][measure::edge_name(edge)];
            double slew_ps = report_number(entry, "slew_ps", where);
            if (!entry.contains("states") || !entry["states"].is_array()) throw Error(where + " has no side states");
            if (!entry.contains("when") || !entry["when"].is_string()) throw Error(where + " names no side state");
            std::string taken = entry["when"].get<std::string>();
            double written_ff = report_number(entry, "capacitance_ff", where);
            const auto& states = entry["states"];

            // Side states in the order of the pin's arcs
            size_t next = 0;
            double largest_ff = 0;
            std::string largest;
            for (size_t a = 0; a < info.arcs.size(); ++a) {
                const auto& arc = info.arcs[a];
                if (arc.input != pin) continue;
                if (next >= states.size()) throw Error(where + " has fewer side states than arcs");
                const auto& state = states[next++];
                if (!state.contains("when") || !state["when"].is_string() || state["when"].get<std::string>() != arc.when())
                    throw Error(where + ": side state " + std::to_string(next) + " is not [" + arc.when() + "]");
                std::string at = where + " [" + arc.when() + "]";
                auto& point = points[a][slot(edge)];
                point.slew_ps = slew_ps;
                point.load_ff = report_number(state, "load_ff", at);
                point.full_ff = report_number(state, "full_charge_ff", at);
                point.largest = arc.when() == taken;
                double value = report_number(state, "capacitance_ff", at);
                if (largest.empty() || value > largest_ff) {
                    largest_ff = value;
                    largest = arc.when();
                }
            }
            if (next != states.size()) throw Error(where + " has more side states than arcs");
            if (largest != taken || largest_ff != written_ff)
                throw Error(where + " takes state [" + taken + "] at " + format_number(written_ff) +
                            " fF, but its largest state is [" + largest + "] at " + format_number(largest_ff) + " fF");
        }
    return points;
}

double CompositionRuns::root_ff() const {
    for (double time : {true_delay, true_driver_delay})
        if (!(time > 0) || !std::isfinite(time)) throw Error("a use of the pin capacitance has no simulated delay");
    auto zero = [&](double low, double high) { return low_ff + (0 - low) * (high_ff - low_ff) / (high - low); };
    double through = zero(low_delay - true_delay, high_delay - true_delay);
    double arrival = zero(low_driver_delay - true_driver_delay, high_driver_delay - true_driver_delay);
    return std::max(through, arrival);
}

double written_edge_capacitance(const kit::LibGroup& written, const std::string& cell, const std::string& pin,
                                measure::Edge edge) {
    const kit::LibGroup* group = written.child("cell", cell);
    if (group) group = group->child("pin", pin);
    if (!group) throw Error("written Liberty: " + cell + " has no pin " + pin);
    for (const char* range : {"rise_capacitance_range", "fall_capacitance_range"})
        if (group->complex_attribute(range) || group->attribute(range))
            throw Error("written Liberty: pin " + pin + " of " + cell + " carries " + range +
                        ", and OpenSTA would time a max path with its upper end");
    std::string name = edge == measure::Edge::rise ? "rise_capacitance" : "fall_capacitance";
    double value = number_attribute(*group, name);
    if (!(value > 0) || !std::isfinite(value))
        throw Error("written Liberty: " + name + " of " + cell + " pin " + pin + " is not a positive number");
    return value;
}

std::array<double, 2> probe_capacitances(double written_ff) {
    double share = kCapacitancePercent / 100;
    return {written_ff * (1 - share), written_ff * (1 + share)};
}

PowerReport compare_capacitance(const characterize::CellInfo& info, const characterize::Thresholds& thresholds,
                                double vdd, const kit::LibGroup& written, const CapacitancePoints& points,
                                const PinCompositions& compositions) {
    const kit::LibGroup* cell = written.child("cell", info.name);
    if (!cell) throw Error("written Liberty has no cell " + info.name);
    if (points.size() != info.arcs.size()) throw Error(info.name + ": FO4 measurements do not cover every arc");
    PowerReport report;

    for (auto& pin : info.inputs) {
        const kit::LibGroup* group = cell->child("pin", pin);
        if (!group) throw Error("written Liberty: " + info.name + " has no pin " + pin);

        // Full charge over swing of every side state, which set the FO4 load
        bool any = false;
        for (size_t a = 0; a < info.arcs.size(); ++a) {
            const auto& arc = info.arcs[a];
            if (arc.input != pin) continue;
            any = true;
            for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
                const auto& point = points[a][slot(edge)];
                double full_ff = point.spice.input_charge / (edge == measure::Edge::rise ? vdd : -vdd) * 1e15;
                report.checks.push_back({info.name,
                                         "full_charge " + pin + " " + measure::edge_name(edge) +
                                             (arc.side.empty() ? "" : " [" + arc.when() + "]"),
                                         "fF", point.full_ff, full_ff, kCapacitancePercent / 100 * std::abs(full_ff)});
            }
        }
        if (!any) throw Error(info.name + ": pin " + pin + " has no arc");

        // Each edge's ngspice root at its largest state, from runs at the written value
        auto found = compositions.find(pin);
        if (found == compositions.end()) throw Error(info.name + ": no composition runs of pin " + pin);
        std::array<double, 2> roots{};
        for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
            double value = written_edge_capacitance(written, info.name, pin, edge);
            const auto& runs = found->second[slot(edge)];
            auto probes = probe_capacitances(value);
            for (size_t k = 0; k < 2; ++k)
                if (std::abs((k == 0 ? runs.low_ff : runs.high_ff) - probes[k]) > 1e-9 * value)
                    throw Error(info.name + " pin " + pin + " " + measure::edge_name(edge) +
                                ": the composition ran at " + format_number(runs.low_ff) + " and " +
                                format_number(runs.high_ff) + " fF, not at 0.98 and 1.02 of the written " +
                                format_number(value) + " fF");
            roots[slot(edge)] = runs.root_ff();
            std::string name = std::string(edge == measure::Edge::rise ? "rise_capacitance " : "fall_capacitance ") +
                               pin + (runs.when.empty() ? "" : " [" + runs.when + "]");
            report.checks.push_back({info.name, name, "fF", value, roots[slot(edge)],
                                     kCapacitancePercent / 100 * value});
            char note[256];
            std::snprintf(note, sizeof note,
                          "%s %s %s%s: T_true %.4f ps (arrival %.4f ps, ngspice at reltol %.0e), d1 and T(C) at %.5g fF "
                          "%.4f and %.4f ps, at %.5g fF %.4f and %.4f ps",
                          info.name.c_str(), pin.c_str(), measure::edge_name(edge),
                          runs.when.empty() ? "" : (" [" + runs.when + "]").c_str(), runs.true_delay * 1e12,
                          runs.true_driver_delay * 1e12, runs.true_reltol, runs.low_ff, runs.low_driver_delay * 1e12,
                          runs.low_delay * 1e12, runs.high_ff, runs.high_driver_delay * 1e12, runs.high_delay * 1e12);
            report.notes.push_back(note);
        }

        double both = number_attribute(*group, "capacitance");
        double larger = std::max(roots[0], roots[1]);
        if (std::isnan(roots[0]) || std::isnan(roots[1])) larger = std::nan("");
        report.checks.push_back({info.name, "capacitance " + pin, "fF", both, larger,
                                 kCapacitancePercent / 100 * std::abs(both)});
    }
    return report;
}

PowerReport compare_fo4_slew(const characterize::Arc& arc, const characterize::Fo4Point& claimed, double vdd,
                             const std::array<SpiceEdge, 2>& measured) {
    PowerReport report;
    for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
        const auto& spice = measured[slot(edge)];

        // Each run's output slew is the claimed slew of an input of the output's edge
        auto output = arc.output_edge(edge);
        double claimed_ps = claimed.slew(output) * 1e12;
        report.checks.push_back({claimed.reference,
                                 std::string("FO4 slew of a ") + (output == measure::Edge::rise ? "rising" : "falling") +
                                     " input",
                                 "ps", claimed_ps, spice.transition * 1e12, kFo4SlewPercent / 100 * claimed_ps});

        // Each run's load is four times its own full charge over swing
        double load_ff = 4 * spice.input_charge / (edge == measure::Edge::rise ? vdd : -vdd) * 1e15;
        report.checks.push_back({claimed.reference,
                                 std::string("FO4 load of a ") + (edge == measure::Edge::rise ? "rising" : "falling") +
                                     " input",
                                 "fF", claimed.load(edge) * 1e15, load_ff, kCapacitancePercent / 100 * std::abs(load_ff)});
    }
    return report;
}

CompositionRuns run_composition(const SpiceSetup& setup, const characterize::CellBench& bench,
                                const DriverRuns& driver, const characterize::Arc& arc, measure::Edge input_edge,
                                double load, double written_ff, const std::string& folder) {
    const auto& driver_arc = driver.spice.info.arcs.at(0);
    auto driver_edge = characterize::driver_input_edge(driver.spice.info, input_edge);
    double driver_slew = driver.fo4.slew(driver_edge);
    auto point = characterize::fo4_pin_point(setup.info, arc, input_edge, driver_slew, load);
    CompositionRuns runs;
    runs.when = arc.when();
    auto probes = probe_capacitances(written_ff);
    runs.low_ff = probes[0];
    runs.high_ff = probes[1];

    // T(C) = d1 + d2 in ngspice, each run over the solver's window of the same run, with the
    // driver's capacitor holding every receiver of the pin
    characterize::EdgeResult driver_window, cell_window;
    auto composed = [&](double capacitance_ff, const std::string& name, double& driver_delay) {
        double capacitance = point.receivers() * capacitance_ff * 1e-15;
        driver_window = driver.bench->edge(driver_arc, driver_edge, driver_slew, capacitance, true);
        double step = std::min(driver.spice.thresholds.ramp(driver_slew, driver_edge), driver_window.transition) / 20;
        auto first = spice_edge(driver.spice, driver_arc, driver_edge, driver_slew, capacitance, driver_window.end_time,
                                step, folder + "/driver_" + name);
        cell_window = bench.edge(arc, input_edge, first.transition, load, true);
        step = std::min(setup.thresholds.ramp(first.transition, input_edge), cell_window.transition) / 20;
        auto second = spice_edge(setup, arc, input_edge, first.transition, load, cell_window.end_time, step,
                                 folder + "/cell_" + name);
        driver_delay = first.delay;
        return first.delay + second.delay;
    };
    runs.low_delay = composed(runs.low_ff, "low", runs.low_driver_delay);
    runs.high_delay = composed(runs.high_ff, "high", runs.high_driver_delay);

    // T_true on the two-cell deck that characterisation ran on the solver
    auto window = characterize::pin_deck_window(driver.deck, point, driver_window, cell_window);
    auto deck = characterize::render_pin_deck(driver.deck, point, window.stop, window.max_step, folder + "/pair");
    auto truth = spice_pin_deck(*setup.kit, deck);
    runs.true_delay = truth.total;
    runs.true_driver_delay = truth.driver;
    runs.true_reltol = truth.reltol;
    return runs;
}

PowerReport prove_power(const SpiceSetup& setup, const characterize::CellBench& bench, const DriverRuns& driver,
                        const kit::LibGroup& written, const nlohmann::json& cell_report, const std::string& folder) {
    const auto& info = setup.info;
    if (!written.child("cell", info.name)) throw Error("written Liberty has no cell " + info.name);
    if (info.slews_ps.size() < 3 || info.loads_ff.size() < 2) throw Error(info.name + ": kit grid too small");
    if (!driver.bench || driver.bench->info().name != driver.spice.info.name)
        throw Error(info.name + ": the driver's runs name no driver");
    PowerMeasurements measured;
    measured.slew_ps = info.slews_ps[2];
    measured.load_ff = info.loads_ff[1];
    double slew = measured.slew_ps * 1e-12, load = measured.load_ff * 1e-15;

    // The written values first, so that a missing or garbled one stops before any run
    std::map<std::string, std::array<double, 2>> written_ff;
    for (auto& pin : info.inputs)
        for (auto edge : {measure::Edge::rise, measure::Edge::fall})
            written_ff[pin][slot(edge)] = written_edge_capacitance(written, info.name, pin, edge);
    measured.capacitance = read_capacitance_points(info, cell_report);

    // Leakage of every state
    int run = 0;
    for (auto& state : characterize::all_states(info.inputs))
        measured.states[characterize::when_text(state)] = spice_state(setup, state, folder + "/state" + std::to_string(run++));

    // ngspice over the solver's window, with steps fine enough for the edge
    for (auto& arc : info.arcs) {
        std::array<SpiceEdge, 2> edges;
        for (auto input_edge : {measure::Edge::rise, measure::Edge::fall}) {
            bool rising = input_edge == measure::Edge::rise;
            auto solver = bench.edge(arc, input_edge, slew, load);
            double max_step = std::min(setup.thresholds.ramp(slew, input_edge), solver.transition) / 20;
            edges[rising ? 0 : 1] = spice_edge(setup, arc, input_edge, slew, load, solver.end_time, max_step,
                                               folder + "/edge" + std::to_string(run++));
        }
        measured.edges.push_back(edges);
    }

    // ngspice at the FO4 point of every arc and edge that the cell report gives, and the
    // composition at the state that each pin and edge takes
    for (size_t a = 0; a < info.arcs.size(); ++a)
        for (auto input_edge : {measure::Edge::rise, measure::Edge::fall}) {
            const auto& arc = info.arcs[a];
            auto& point = measured.capacitance[a][slot(input_edge)];
            double fo4_slew = point.slew_ps * 1e-12, fo4_load = point.load_ff * 1e-15;
            auto solver = bench.edge(arc, input_edge, fo4_slew, fo4_load);
            double max_step = std::min(setup.thresholds.ramp(fo4_slew, input_edge), solver.transition) / 20;
            point.spice = spice_edge(setup, arc, input_edge, fo4_slew, fo4_load, solver.end_time, max_step,
                                     folder + "/fo4_edge" + std::to_string(run++));
            if (point.largest)
                measured.compositions[arc.input][slot(input_edge)] =
                    run_composition(setup, bench, driver, arc, input_edge, fo4_load,
                                    written_ff[arc.input][slot(input_edge)],
                                    folder + "/composition" + std::to_string(run++));
        }
    return compare_power(info, setup.thresholds, setup.vdd, written, measured);
}

PowerReport prove_fo4_slew(const SpiceSetup& setup, const characterize::CellBench& reference,
                           const characterize::Fo4Point& claimed, const std::string& folder) {
    const auto& info = reference.info();
    if (info.name != claimed.reference)
        throw Error("the FO4 point names " + claimed.reference + ", not the reference " + info.name);
    if (info.arcs.size() != 1) throw Error(info.name + " has more than one arc and cannot set an FO4 point");
    const auto& arc = info.arcs[0];
    std::array<SpiceEdge, 2> measured;
    int run = 0;
    for (auto input_edge : {measure::Edge::rise, measure::Edge::fall}) {
        double slew = claimed.slew(input_edge), load = claimed.load(input_edge);
        auto solver = reference.edge(arc, input_edge, slew, load);
        double max_step = std::min(setup.thresholds.ramp(slew, input_edge), solver.transition) / 20;
        measured[slot(input_edge)] = spice_edge(setup, arc, input_edge, slew, load, solver.end_time, max_step,
                                                folder + "/fo4_slew" + std::to_string(run++));
    }
    return compare_fo4_slew(arc, claimed, setup.vdd, measured);
}

std::string power_text(const PowerReport& report) {
    std::string text;
    char line[256];
    std::snprintf(line, sizeof line, "%-22s %-34s %12s %12s %10s %7s  %s\n", "cell", "figure", "liberty", "ngspice",
                  "bound", "ratio", "result");
    text += line;
    for (auto& check : report.checks) {
        std::snprintf(line, sizeof line, "%-22s %-34s %9.4g %-2s %9.4g %-2s %10.3g %7.3f  %s\n", check.cell.c_str(),
                      check.figure.c_str(), check.liberty, check.unit.c_str(), check.ngspice, check.unit.c_str(),
                      check.bound, check.ratio(), check.ratio() <= 1.0 ? "pass" : "MISS");
        text += line;
    }
    for (auto& note : report.notes) text += "  " + note + "\n";
    return text;
}

}  // namespace pifan::prove
