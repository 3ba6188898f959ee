// Bounds and comparisons of the energy, capacitance and leakage proof, and reading ngspice's prints
#include "common/error.hpp"
#include "common/text.hpp"
#include "prove/cells.hpp"
#include "prove/power.hpp"
#include "spice/ngspice.hpp"

#include <nlohmann/json.hpp>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <map>
#include <tuple>
#include <utility>

using namespace pifan;
using namespace pifan::prove;
using Catch::Approx;

TEST_CASE("energy bound is 5% with a 0.001 fJ floor", "[prove][power]") {
    CHECK(energy_bound(0.24) == Approx(0.012));
    CHECK(energy_bound(-0.24) == Approx(0.012));
    CHECK(energy_bound(0.015) == Approx(0.001));
    // Just past each side of the knee at 0.02 fJ
    CHECK(energy_bound(0.02001) > 0.001);
    CHECK(energy_bound(0.01999) == Approx(0.001));
}

TEST_CASE("a figure just past its bound misses, and the worst is found in either order", "[prove][power]") {
    FigureCheck inside{"C", "rise_power A->Y", "fJ", 0.2339, 0.2339 + 0.0117 * 0.999, 0.0117};
    FigureCheck outside{"C", "fall_power A->Y", "fJ", -0.015, -0.015 - 0.001 * 1.001, 0.001};
    CHECK(inside.ratio() < 1.0);
    CHECK(outside.ratio() > 1.0);
    PowerReport first{{outside, inside}, {}}, last{{inside, outside}, {}};
    CHECK(first.worst()->figure == "fall_power A->Y");
    CHECK(last.worst()->figure == "fall_power A->Y");
    CHECK_FALSE(first.passed());
    CHECK(PowerReport{{inside}, {}}.passed());
    CHECK_FALSE(PowerReport{}.passed());

    // A factor of 2 and a swapped edge are both far outside
    CHECK(FigureCheck{"C", "rise_power", "fJ", 2 * 0.2336, 0.2336, energy_bound(0.2336)}.ratio() > 5);
    CHECK(FigureCheck{"C", "rise_power", "fJ", -0.056, 0.2336, energy_bound(0.2336)}.ratio() > 5);
}

TEST_CASE("printed values are read, and a missing one stops", "[prove][power]") {
    std::string log = "Doing analysis at TEMP = 25\nt_in                =  1.250000e-11 targ=  1.25e-11\n"
                      "q_vdd               =  -2.30000e-15 from=  0.00000e+00 to=  1e-09\ni(vvdd) = -5.01e-11\n";
    auto values = spice::read_printed(log, {"t_in", "q_vdd", "i(vvdd)"});
    CHECK(values["t_in"] == Approx(1.25e-11));
    CHECK(values["q_vdd"] == Approx(-2.3e-15));
    CHECK(values["i(vvdd)"] == Approx(-5.01e-11));
    CHECK_THROWS_AS(spice::read_printed(log, {"t_out"}), Error);
    CHECK_THROWS_AS(spice::read_printed("t_out = failed\n", {"t_out"}), Error);
}

namespace {

// An inverter at 0.70 V with the kit's thresholds, and what ngspice gives for it at
// slew 20 ps (a 25 ps ramp, crossing 50% at 12.5 ps) and 2 fF, over 200 ps.
// Rising input, falling output: VDD gives 0.05 fC, so fall_power is 0.035 fJ.
// Falling input, rising output: VDD gives 1.5 fC, of which C_L VDD = 1.4 fC is left on
// the load, so rise_power is 1.05 - 0.98 = 0.07 fJ.
// Leakage of 20 pA (A low) and 15 pA (A high) takes off about 2.1e-6 and 2.8e-6 fJ.
characterize::CellInfo inverter(const std::string& name) {
    characterize::CellInfo info;
    info.name = name;
    info.inputs = {"A"};
    info.outputs = {{"Y", kit::Function::parse("!A")}};
    info.arcs = characterize::enumerate_arcs(info.inputs, info.outputs);
    return info;
}

// ngspice at one FO4 point: the full charge out of the input source over the run
CapacitancePoint fo4_point(measure::Edge edge, double full_ff, double load_ff = 2.4) {
    double sign = edge == measure::Edge::rise ? 1 : -1;
    CapacitancePoint point;
    point.slew_ps = edge == measure::Edge::rise ? 25.2 : 20.7;
    point.load_ff = load_ff;
    point.full_ff = full_ff;
    point.largest = true;
    point.spice.input_charge = sign * full_ff * 1e-15 * 0.7;
    return point;
}

// ngspice's composition at 0.98 and 1.02 of a written value, with a made-up d1 and T(C) that
// are linear in C, 2 and 6 ps a fF, and reach the arrival (11 ps) 0.05 fF below `root_ff` and
// T_true (25 ps) at it
CompositionRuns linear_runs(double written_ff, double root_ff, const std::string& when = "") {
    CompositionRuns runs;
    runs.when = when;
    auto probes = probe_capacitances(written_ff);
    runs.low_ff = probes[0];
    runs.high_ff = probes[1];
    runs.true_delay = 25e-12;
    runs.true_driver_delay = 11e-12;
    runs.low_delay = 25e-12 + 6e-12 * (runs.low_ff - root_ff);
    runs.high_delay = 25e-12 + 6e-12 * (runs.high_ff - root_ff);
    runs.low_driver_delay = 11e-12 + 2e-12 * (runs.low_ff - root_ff + 0.05);
    runs.high_driver_delay = 11e-12 + 2e-12 * (runs.high_ff - root_ff + 0.05);
    return runs;
}

// Pin A of an inverter: runs at the written values, with ngspice's roots at rise and fall
PinCompositions inverter_runs(double written_rise, double written_fall, double root_rise, double root_fall) {
    return {{"A", {linear_runs(written_rise, root_rise), linear_runs(written_fall, root_fall)}}};
}

PowerMeasurements measured_inverter() {
    PowerMeasurements measured;
    measured.slew_ps = 20;
    measured.load_ff = 2;
    measured.states["!A"].vdd_current = 20e-12;
    measured.states["A"].vdd_current = 15e-12;
    SpiceEdge rising_input, falling_input;
    rising_input.supply_charge = 0.05e-15;
    rising_input.input_charge = 0.6e-15 * 0.7;
    rising_input.output_start = 0.7;
    rising_input.output_end = 0.0;
    rising_input.stop = 200e-12;
    falling_input.supply_charge = 1.5e-15;
    falling_input.input_charge = -0.58e-15 * 0.7;
    falling_input.output_start = 0.0;
    falling_input.output_end = 0.7;
    falling_input.stop = 200e-12;
    measured.edges.push_back({rising_input, falling_input});
    measured.capacitance.push_back({fo4_point(measure::Edge::rise, 0.62), fo4_point(measure::Edge::fall, 0.60)});
    measured.compositions = inverter_runs(0.46, 0.38, 0.46, 0.38);
    return measured;
}

PowerReport compare_case(const std::string& cell) {
    static auto written = kit::read_liberty(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/prove/power.lib");
    auto report = compare_power(inverter(cell), characterize::Thresholds{}, 0.7, written, measured_inverter());
    std::printf("prove power: %s\n%s", cell.c_str(), power_text(report).c_str());
    return report;
}

const FigureCheck& figure(const PowerReport& report, const std::string& name) {
    for (auto& check : report.checks)
        if (check.figure == name) return check;
    throw Error("no figure " + name);
}

}  // namespace

TEST_CASE("the written energies that the measurements give pass", "[prove][power]") {
    auto report = compare_case("INV_REFERENCE");
    CHECK(figure(report, "rise_power A->Y").ngspice == Approx(0.07 - 2.75625e-6).epsilon(1e-9));
    CHECK(figure(report, "fall_power A->Y").ngspice == Approx(0.035 - 2.14375e-6).epsilon(1e-9));
    CHECK(figure(report, "leakage !A").ngspice == Approx(14).epsilon(1e-9));
    CHECK(report.checks.size() == 9);
    CHECK(figure(report, "rise_capacitance A").ngspice == Approx(0.46).epsilon(1e-9));
    CHECK(figure(report, "fall_capacitance A").ngspice == Approx(0.38).epsilon(1e-9));
    CHECK(figure(report, "capacitance A").ngspice == Approx(0.46).epsilon(1e-9));
    CHECK(figure(report, "full_charge A rise").ngspice == Approx(0.62).epsilon(1e-9));
    CHECK(figure(report, "full_charge A fall").ngspice == Approx(0.60).epsilon(1e-9));
    CHECK(report.passed());
}

TEST_CASE("a halved energy integral is caught", "[prove][power]") {
    auto report = compare_case("INV_HALVED");
    CHECK(figure(report, "rise_power A->Y").ratio() > 5);
    CHECK(figure(report, "fall_power A->Y").ratio() > 5);
    CHECK(figure(report, "leakage A").ratio() < 1);
    CHECK_FALSE(report.passed());
}

TEST_CASE("swapped rise_power and fall_power tables are caught", "[prove][power]") {
    auto report = compare_case("INV_SWAPPED");
    CHECK(figure(report, "rise_power A->Y").ratio() > 5);
    CHECK(figure(report, "fall_power A->Y").ratio() > 5);
    CHECK(figure(report, "fall_capacitance A").ratio() < 1);
    CHECK_FALSE(report.passed());
}

TEST_CASE("measurements that miss a state or an arc stop the comparison", "[prove][power]") {
    auto written = kit::read_liberty(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/prove/power.lib");
    auto measured = measured_inverter();
    measured.states.erase("A");
    CHECK_THROWS_WITH(compare_power(inverter("INV_REFERENCE"), characterize::Thresholds{}, 0.7, written, measured),
                      Catch::Matchers::ContainsSubstring("no measured leakage when A"));
    measured = measured_inverter();
    measured.edges.clear();
    CHECK_THROWS_AS(compare_power(inverter("INV_REFERENCE"), characterize::Thresholds{}, 0.7, written, measured), Error);
    CHECK_THROWS_AS(compare_power(inverter("INV_MISSING"), characterize::Thresholds{}, 0.7, written, measured_inverter()),
                    Error);
}

namespace {

// A written cell with the pin attributes given, read as the flow reads a written Liberty
kit::LibGroup written_pins(const std::string& cell, const std::map<std::string, std::string>& pins) {
    std::string text = "library (capacitance_cases) {\n  cell (" + cell + ") {\n";
    for (auto& [pin, attributes] : pins) text += "    pin (" + pin + ") {\n      direction : input;\n" + attributes + "    }\n";
    text += "  }\n}\n";
    return kit::read_liberty_text(text, "capacitance_cases.lib");
}

std::string pin_text(const std::string& rise, const std::string& fall, const std::string& both) {
    std::string text;
    if (!both.empty()) text += "      capacitance : " + both + ";\n";
    if (!rise.empty()) text += "      rise_capacitance : " + rise + ";\n";
    if (!fall.empty()) text += "      fall_capacitance : " + fall + ";\n";
    return text;
}

CapacitancePoints inverter_points() {
    return {{fo4_point(measure::Edge::rise, 0.62), fo4_point(measure::Edge::fall, 0.60)}};
}

PowerReport compare_pin(const kit::LibGroup& written, const PinCompositions& runs,
                        const CapacitancePoints& points = inverter_points()) {
    auto report = compare_capacitance(inverter("INV_PIN"), characterize::Thresholds{}, 0.7, written, points, runs);
    std::printf("prove power: pin capacitance\n%s", power_text(report).c_str());
    return report;
}

kit::LibGroup written_inverter(const std::string& rise, const std::string& fall, const std::string& both) {
    return written_pins("INV_PIN", {{"A", pin_text(rise, fall, both)}});
}

}  // namespace

TEST_CASE("ngspice's root is the larger of the arrival's root and T_true's", "[prove][power][capacitance]") {
    // By hand: d1 = 11 + 20 (C - 0.40) ps and T = 25 + 30 (C - 0.50) ps with C in fF, so the
    // arrival alone is met at 0.40 fF and T_true alone at 0.50 fF, and the root is 0.50 fF
    CompositionRuns runs;
    runs.low_ff = 0.44;
    runs.high_ff = 0.46;
    runs.true_driver_delay = 11e-12;
    runs.true_delay = 25e-12;
    for (auto [ff, d1, t] : {std::tuple{0.44, &runs.low_driver_delay, &runs.low_delay},
                             std::tuple{0.46, &runs.high_driver_delay, &runs.high_delay}}) {
        *d1 = (11 + 20 * (ff - 0.40)) * 1e-12;
        *t = (25 + 30 * (ff - 0.50)) * 1e-12;
    }
    std::printf("prove power: root %.6f fF, by hand 0.5 fF\n", runs.root_ff());
    CHECK(runs.root_ff() == Approx(0.50).epsilon(1e-9));

    // The arrival and T_true swapped in their roles: the arrival's root of 0.52 fF is the larger
    CompositionRuns swapped = runs;
    for (auto [ff, d1, t] : {std::tuple{0.44, &swapped.low_driver_delay, &swapped.low_delay},
                             std::tuple{0.46, &swapped.high_driver_delay, &swapped.high_delay}}) {
        *d1 = (11 + 20 * (ff - 0.52)) * 1e-12;
        *t = (25 + 30 * (ff - 0.40)) * 1e-12;
    }
    CHECK(swapped.root_ff() == Approx(0.52).epsilon(1e-9));

    // A run with no arrival fails
    swapped.true_driver_delay = 0;
    CHECK_THROWS_AS(swapped.root_ff(), Error);
}

TEST_CASE("the written pin capacitance passes, and a root just past 2% of it misses", "[prove][power][capacitance]") {
    auto written = written_inverter("0.46", "0.38", "0.46");
    auto report = compare_pin(written, inverter_runs(0.46, 0.38, 0.46, 0.38));
    CHECK(report.passed());
    CHECK(figure(report, "rise_capacitance A").ngspice == Approx(0.46).epsilon(1e-9));
    CHECK(figure(report, "fall_capacitance A").ngspice == Approx(0.38).epsilon(1e-9));
    CHECK(figure(report, "capacitance A").ngspice == Approx(0.46).epsilon(1e-9));
    REQUIRE(report.notes.size() == 2);

    // A root just inside 2% of the written value puts T_true between the two runs, and one just outside does not
    for (double side : {1.0, -1.0}) {
        auto inside = compare_pin(written, inverter_runs(0.46, 0.38, 0.46 * (1 + side * 0.0199), 0.38));
        auto outside = compare_pin(written, inverter_runs(0.46, 0.38, 0.46 * (1 + side * 0.0201), 0.38));
        auto in_runs = inverter_runs(0.46, 0.38, 0.46 * (1 + side * 0.0199), 0.38).at("A")[0];
        auto out_runs = inverter_runs(0.46, 0.38, 0.46 * (1 + side * 0.0201), 0.38).at("A")[0];
        CHECK((in_runs.low_delay - in_runs.true_delay) * (in_runs.high_delay - in_runs.true_delay) < 0);
        CHECK((out_runs.low_delay - out_runs.true_delay) * (out_runs.high_delay - out_runs.true_delay) > 0);
        CHECK(figure(inside, "rise_capacitance A").ratio() < 1);
        CHECK(inside.passed());
        CHECK(figure(outside, "rise_capacitance A").ratio() > 1);
        CHECK_FALSE(outside.passed());
    }
    auto fall_outside = compare_pin(written, inverter_runs(0.46, 0.38, 0.46, 0.38 * 0.9799));
    CHECK(figure(fall_outside, "fall_capacitance A").ratio() > 1);
    CHECK(figure(fall_outside, "rise_capacitance A").ratio() < 1);
    CHECK_FALSE(fall_outside.passed());
}

TEST_CASE("a halved pin capacitance is caught", "[prove][power][capacitance]") {
    auto report = compare_pin(written_inverter("0.23", "0.19", "0.23"), inverter_runs(0.23, 0.19, 0.46, 0.38));
    CHECK(figure(report, "rise_capacitance A").ratio() > 5);
    CHECK(figure(report, "fall_capacitance A").ratio() > 5);
    CHECK(figure(report, "capacitance A").ratio() > 5);
    CHECK_FALSE(report.passed());
}

TEST_CASE("swapped rise and fall capacitance is caught, in either order", "[prove][power][capacitance]") {
    // Written with the larger value on the other edge from ngspice's, each way round
    for (bool larger_rise : {true, false}) {
        double rise = larger_rise ? 0.46 : 0.38, fall = larger_rise ? 0.38 : 0.46;
        auto written = written_inverter(format_number(rise), format_number(fall), "0.46");
        auto swapped = compare_pin(written, inverter_runs(rise, fall, fall, rise));
        CHECK(figure(swapped, "rise_capacitance A").ratio() > 3);
        CHECK(figure(swapped, "fall_capacitance A").ratio() > 3);
        CHECK_FALSE(swapped.passed());
        CHECK(compare_pin(written, inverter_runs(rise, fall, rise, fall)).passed());
    }
}

TEST_CASE("a composition that does not decide, or ran at another value, fails", "[prove][power][capacitance]") {
    auto written = written_inverter("0.46", "0.38", "0.46");

    // T(C) the same at both runs gives no root
    auto flat = inverter_runs(0.46, 0.38, 0.46, 0.38);
    flat["A"][0].high_delay = flat["A"][0].low_delay;
    auto report = compare_pin(written, flat);
    CHECK_FALSE(figure(report, "rise_capacitance A").ratio() <= 1);
    CHECK_FALSE(figure(report, "capacitance A").ratio() <= 1);
    CHECK_FALSE(report.passed());

    // Runs planned on another written value, or none for the pin
    CHECK_THROWS_WITH(compare_pin(written, inverter_runs(0.47, 0.38, 0.46, 0.38)),
                      Catch::Matchers::ContainsSubstring("not at 0.98 and 1.02"));
    CHECK_THROWS_AS(compare_pin(written, {}), Error);
}

TEST_CASE("a report whose full charge is not ngspice's misses", "[prove][power][capacitance]") {
    auto points = inverter_points();
    points[0][0].full_ff = 0.31;
    auto report = compare_pin(written_inverter("0.46", "0.38", "0.46"), inverter_runs(0.46, 0.38, 0.46, 0.38), points);
    CHECK(figure(report, "full_charge A rise").ratio() > 5);
    CHECK(figure(report, "full_charge A fall").ratio() < 1);
    CHECK_FALSE(report.passed());
}

TEST_CASE("a missing or garbled capacitance attribute, or a range, stops the comparison", "[prove][power][capacitance]") {
    auto runs = inverter_runs(0.46, 0.38, 0.46, 0.38);
    for (auto attributes : {pin_text("", "0.38", "0.46"), pin_text("0.46", "", "0.46"), pin_text("0.46", "0.38", ""),
                            pin_text("0.4x6", "0.38", "0.46"), pin_text("0.46", "0.3.8", "0.46"),
                            pin_text("0.46", "0.38", "none"), pin_text("0", "0.38", "0.46"),
                            pin_text("0.46", "-0.38", "0.46"),
                            pin_text("0.46", "0.38", "0.46") + "      rise_capacitance_range (0.3, 0.6);\n",
                            pin_text("0.46", "0.38", "0.46") + "      fall_capacitance_range (0.3, 0.6);\n"}) {
        INFO(attributes);
        CHECK_THROWS_AS(compare_pin(written_pins("INV_PIN", {{"A", attributes}}), runs), Error);
    }
    CHECK_THROWS_AS(compare_pin(written_pins("INV_PIN", {{"B", pin_text("0.46", "0.38", "0.46")}}), runs), Error);
    CHECK_THROWS_AS(compare_pin(written_inverter("0.46", "0.38", "0.46"), runs, {}), Error);

    // The proof reads the written values before it runs anything
    auto garbled = written_pins("INV_PIN", {{"A", pin_text("0.46", "0.3.8", "0.46")}});
    CHECK_THROWS_AS(written_edge_capacitance(garbled, "INV_PIN", "A", measure::Edge::fall), Error);
    CHECK(written_edge_capacitance(garbled, "INV_PIN", "A", measure::Edge::rise) == Approx(0.46));
}

namespace {

nlohmann::json report_state(const std::string& when, double capacitance, double load = 2.46, double full = 0.615) {
    return {{"when", when}, {"load_ff", load}, {"capacitance_ff", capacitance}, {"c50_ff", 0.45},
            {"full_charge_ff", full}};
}

}  // namespace

TEST_CASE("FO4 points are read from a cell report, and a garbled one fails", "[prove][power][capacitance]") {
    auto info = inverter("INV_PIN");
    nlohmann::json report = {
        {"pins",
         {{"A",
           {{"rise", {{"slew_ps", 25.2}, {"when", ""}, {"capacitance_ff", 0.49},
                      {"states", nlohmann::json::array({report_state("", 0.49)})}}},
            {"fall", {{"slew_ps", 20.7}, {"when", ""}, {"capacitance_ff", 0.46},
                      {"states", nlohmann::json::array({report_state("", 0.46, 2.44, 0.61)})}}}}}}}};
    auto points = read_capacitance_points(info, report);
    REQUIRE(points.size() == 1);
    CHECK(points[0][0].slew_ps == Approx(25.2));
    CHECK(points[0][0].load_ff == Approx(2.46));
    CHECK(points[0][0].largest);
    CHECK(points[0][1].slew_ps == Approx(20.7));
    CHECK(points[0][1].full_ff == Approx(0.61));

    auto broken = report;
    broken["pins"]["A"].erase("fall");
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    broken = report;
    broken["pins"]["A"]["rise"]["slew_ps"] = "25.2";
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    broken = report;
    broken["pins"]["A"]["rise"]["states"][0]["load_ff"] = -2.46;
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    broken = report;
    broken["pins"]["A"]["rise"]["states"][0]["when"] = "B";
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    broken = report;
    broken["pins"]["A"]["rise"]["states"].push_back(report_state("", 0.49));
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    broken = report;
    broken["pins"]["A"]["fall"]["states"] = nlohmann::json::array();
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    broken = report;
    broken["pins"]["A"]["fall"].erase("when");
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    broken = report;
    broken["pins"]["A"]["rise"]["capacitance_ff"] = 0.48;
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    CHECK_THROWS_AS(read_capacitance_points(info, nlohmann::json::object()), Error);
}

TEST_CASE("the report must name each pin's largest side state, in either order", "[prove][power][capacitance]") {
    // XOR2: pin A switches Y at B low and at B high
    characterize::CellInfo info;
    info.name = "XOR_PIN";
    info.inputs = {"A", "B"};
    info.outputs = {{"Y", kit::Function::parse("(A * !B) + (!A * B)")}};
    info.arcs = characterize::enumerate_arcs(info.inputs, info.outputs);
    auto edge_of = [&](const std::string& pin, double first, double second, const std::string& taken, double written) {
        nlohmann::json states = nlohmann::json::array();
        std::vector<double> values{first, second};
        size_t k = 0;
        for (auto& arc : info.arcs)
            if (arc.input == pin) states.push_back(report_state(arc.when(), values.at(k++)));
        return nlohmann::json{{"slew_ps", 25.2}, {"when", taken}, {"capacitance_ff", written}, {"states", states}};
    };
    std::vector<std::string> a_states, b_states;
    for (auto& arc : info.arcs) (arc.input == "A" ? a_states : b_states).push_back(arc.when());
    REQUIRE(a_states.size() == 2);
    for (bool larger_first : {true, false}) {
        double first = larger_first ? 0.44 : 0.41, second = larger_first ? 0.41 : 0.44;
        const std::string& larger = larger_first ? a_states[0] : a_states[1];
        const std::string& smaller = larger_first ? a_states[1] : a_states[0];
        auto pin_b = edge_of("B", 0.40, 0.40, b_states[0], 0.40);
        nlohmann::json good = {{"pins", {{"A", {{"rise", edge_of("A", first, second, larger, 0.44)},
                                                {"fall", edge_of("A", first, second, larger, 0.44)}}},
                                         {"B", {{"rise", pin_b}, {"fall", pin_b}}}}}};
        auto points = read_capacitance_points(info, good);
        int taken = 0;
        for (size_t a = 0; a < info.arcs.size(); ++a)
            if (info.arcs[a].input == "A" && points[a][0].largest) {
                ++taken;
                CHECK(info.arcs[a].when() == larger);
            }
        CHECK(taken == 1);

        auto wrong = good;
        wrong["pins"]["A"]["rise"] = edge_of("A", first, second, smaller, 0.41);
        CHECK_THROWS_WITH(read_capacitance_points(info, wrong), Catch::Matchers::ContainsSubstring("largest state"));
    }
}

namespace {

// INVx1's claimed FO4 point and ngspice's runs at it: the rising input's run gives the
// falling output slew and the falling input's run the rising one
characterize::Fo4Point claimed_fo4(double rise_ps, double fall_ps) {
    characterize::Fo4Point point;
    point.reference = "INV_REFERENCE";
    point.rise_slew = rise_ps * 1e-12;
    point.fall_slew = fall_ps * 1e-12;
    point.rise_load = 2.46e-15;
    point.fall_load = 2.44e-15;
    return point;
}

std::array<SpiceEdge, 2> fo4_runs(double rise_ps, double fall_ps) {
    std::array<SpiceEdge, 2> runs;
    runs[0].transition = fall_ps * 1e-12;
    runs[0].input_charge = 0.615e-15 * 0.7;
    runs[1].transition = rise_ps * 1e-12;
    runs[1].input_charge = -0.61e-15 * 0.7;
    return runs;
}

PowerReport compare_fo4(const characterize::Fo4Point& claimed, const std::array<SpiceEdge, 2>& runs) {
    auto report = compare_fo4_slew(inverter("INV_REFERENCE").arcs[0], claimed, 0.7, runs);
    std::printf("prove power: FO4 point\n%s", power_text(report).c_str());
    return report;
}

}  // namespace

TEST_CASE("the claimed FO4 slews pass, and just past 2% of them miss", "[prove][power][fo4]") {
    auto report = compare_fo4(claimed_fo4(25.2, 20.7), fo4_runs(25.2, 20.7));
    CHECK(report.checks.size() == 4);
    CHECK(figure(report, "FO4 slew of a rising input").ngspice == Approx(25.2));
    CHECK(figure(report, "FO4 load of a rising input").ngspice == Approx(2.46));
    CHECK(report.passed());
    CHECK(compare_fo4(claimed_fo4(25.2, 20.7), fo4_runs(25.2 * 1.0199, 20.7)).passed());
    CHECK_FALSE(compare_fo4(claimed_fo4(25.2, 20.7), fo4_runs(25.2 * 1.0201, 20.7)).passed());
    CHECK_FALSE(compare_fo4(claimed_fo4(25.2, 20.7), fo4_runs(25.2, 20.7 * 0.9799)).passed());
}

TEST_CASE("a halved or swapped FO4 slew is caught, in either order", "[prove][power][fo4]") {
    auto halved = compare_fo4(claimed_fo4(12.6, 10.35), fo4_runs(25.2, 20.7));
    CHECK(figure(halved, "FO4 slew of a rising input").ratio() > 5);
    CHECK(figure(halved, "FO4 slew of a falling input").ratio() > 5);
    for (auto [claimed, measured] : {std::pair{claimed_fo4(20.7, 25.2), fo4_runs(25.2, 20.7)},
                                     std::pair{claimed_fo4(25.2, 20.7), fo4_runs(20.7, 25.2)}}) {
        auto report = compare_fo4(claimed, measured);
        CHECK(figure(report, "FO4 slew of a rising input").ratio() > 5);
        CHECK(figure(report, "FO4 slew of a falling input").ratio() > 5);
        CHECK_FALSE(report.passed());
    }

    // A load that is not four times the run's own full charge
    auto claimed = claimed_fo4(25.2, 20.7);
    claimed.rise_load = 1.23e-15;
    auto report = compare_fo4(claimed, fo4_runs(25.2, 20.7));
    CHECK(figure(report, "FO4 load of a rising input").ratio() > 5);
    CHECK_FALSE(report.passed());
}
