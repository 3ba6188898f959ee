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

    // Pin capacitance: the written range must hold ngspice's charge over swing
    std::map<std::string, std::pair<double, double>> rise_range, fall_range;
    for (auto& pin : info.inputs) {
        const kit::LibGroup* group = cell->child("pin", pin);
        if (!group) throw Error("written Liberty: " + info.name + " has no pin " + pin);
        auto rise = group->complex_attribute("rise_capacitance_range");
        auto fall = group->complex_attribute("fall_capacitance_range");
        if (!rise || !fall) throw Error("written Liberty: pin " + pin + " has no capacitance ranges");
        auto r = kit::parse_number_list(*rise), f = kit::parse_number_list(*fall);
        if (r.size() != 2 || f.size() != 2) throw Error("written Liberty: pin " + pin + " has a garbled range");
        rise_range[pin] = {r[0], r[1]};
        fall_range[pin] = {f[0], f[1]};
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
            double lower = rising ? thresholds.slew_lower_rise : thresholds.slew_lower_fall;
            double upper = rising ? thresholds.slew_upper_rise : thresholds.slew_upper_fall;
            double ramp = slew_ps * 1e-12 / (upper - lower);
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

            // Input charge over swing against the written range
            double cap_ff = std::abs(spice.input_charge) / vdd * 1e15;
            auto range = rising ? rise_range.at(arc.input) : fall_range.at(arc.input);
            double nearest = std::clamp(cap_ff, range.first, range.second);
            report.checks.push_back({info.name,
                                     std::string(rising ? "rise_capacitance " : "fall_capacitance ") + arc.input +
                                         (arc.side.empty() ? "" : " [" + arc.when() + "]"),
                                     "fF", nearest, cap_ff, kCapacitancePercent / 100 * cap_ff});
        }
    }
    return report;
}

PowerReport prove_power(const SpiceSetup& setup, const characterize::CellBench& bench, const kit::LibGroup& written,
                        const std::string& folder) {
    const auto& info = setup.info;
    if (!written.child("cell", info.name)) throw Error("written Liberty has no cell " + info.name);
    if (info.slews_ps.size() < 3 || info.loads_ff.size() < 2) throw Error(info.name + ": kit grid too small");
    PowerMeasurements measured;
    measured.slew_ps = info.slews_ps[2];
    measured.load_ff = info.loads_ff[1];
    double slew = measured.slew_ps * 1e-12, load = measured.load_ff * 1e-15;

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
            double lower = rising ? setup.thresholds.slew_lower_rise : setup.thresholds.slew_lower_fall;
            double upper = rising ? setup.thresholds.slew_upper_rise : setup.thresholds.slew_upper_fall;
            double max_step = std::min(slew / (upper - lower), solver.transition) / 20;
            edges[rising ? 0 : 1] = spice_edge(setup, arc, input_edge, slew, load, solver.end_time, max_step,
                                               folder + "/edge" + std::to_string(run++));
        }
        measured.edges.push_back(edges);
    }
    return compare_power(info, setup.thresholds, setup.vdd, written, measured);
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
    return text;
}

}  // namespace pifan::prove
