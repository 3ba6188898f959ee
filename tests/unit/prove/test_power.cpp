// Bounds and comparisons of the energy, capacitance and leakage proof, and reading ngspice's prints
#include "common/error.hpp"
#include "prove/cells.hpp"
#include "prove/power.hpp"
#include "spice/ngspice.hpp"

#include <nlohmann/json.hpp>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <map>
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
    PowerReport first{{outside, inside}}, last{{inside, outside}};
    CHECK(first.worst()->figure == "fall_power A->Y");
    CHECK(last.worst()->figure == "fall_power A->Y");
    CHECK_FALSE(first.passed());
    CHECK(PowerReport{{inside}}.passed());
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

// ngspice at one FO4 point, as charges out of the input source: by the 50% crossing, the
// threshold capacitance times half the swing, and over the run, the full charge times the swing
CapacitancePoint fo4_point(measure::Edge edge, double threshold_ff, double full_ff, double load_ff = 2.4) {
    double sign = edge == measure::Edge::rise ? 1 : -1;
    CapacitancePoint point;
    point.slew_ps = edge == measure::Edge::rise ? 25.2 : 20.7;
    point.load_ff = load_ff;
    point.full_ff = full_ff;
    point.spice.threshold_charge = sign * threshold_ff * 1e-15 * 0.35;
    point.spice.input_charge = sign * full_ff * 1e-15 * 0.7;
    return point;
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
    measured.capacitance.push_back({fo4_point(measure::Edge::rise, 0.46, 0.62), fo4_point(measure::Edge::fall, 0.38, 0.60)});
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

// ngspice gives rise and fall on an inverter's pin A
CapacitancePoints inverter_points(double rise, double fall) {
    return {{fo4_point(measure::Edge::rise, rise, 0.62), fo4_point(measure::Edge::fall, fall, 0.60)}};
}

PowerReport compare_pin(const kit::LibGroup& written, const CapacitancePoints& points) {
    auto report = compare_capacitance(inverter("INV_PIN"), characterize::Thresholds{}, 0.7, written, points);
    std::printf("prove power: pin capacitance\n%s", power_text(report).c_str());
    return report;
}

}  // namespace

TEST_CASE("the written pin capacitance passes, and just past its bound misses", "[prove][power][capacitance]") {
    auto points = inverter_points(0.46, 0.38);
    CHECK(compare_pin(written_pins("INV_PIN", {{"A", pin_text("0.46", "0.38", "0.46")}}), points).passed());

    // 2% of ngspice's 0.46 fF is 0.0092 fF
    auto inside = compare_pin(written_pins("INV_PIN", {{"A", pin_text("0.4691", "0.38", "0.4691")}}), points);
    auto outside = compare_pin(written_pins("INV_PIN", {{"A", pin_text("0.4693", "0.38", "0.46")}}), points);
    CHECK(figure(inside, "rise_capacitance A").ratio() < 1);
    CHECK(figure(outside, "rise_capacitance A").ratio() > 1);
    CHECK_FALSE(outside.passed());
}

TEST_CASE("a halved pin capacitance is caught", "[prove][power][capacitance]") {
    auto report = compare_pin(written_pins("INV_PIN", {{"A", pin_text("0.23", "0.19", "0.23")}}), inverter_points(0.46, 0.38));
    CHECK(figure(report, "rise_capacitance A").ratio() > 5);
    CHECK(figure(report, "fall_capacitance A").ratio() > 5);
    CHECK(figure(report, "capacitance A").ratio() > 5);
    CHECK_FALSE(report.passed());
}

TEST_CASE("swapped rise and fall capacitance is caught, in either order", "[prove][power][capacitance]") {
    auto larger_rise = written_pins("INV_PIN", {{"A", pin_text("0.46", "0.38", "0.46")}});
    auto larger_fall = written_pins("INV_PIN", {{"A", pin_text("0.38", "0.46", "0.46")}});
    for (auto [written, points] : {std::pair{&larger_rise, inverter_points(0.38, 0.46)},
                                   std::pair{&larger_fall, inverter_points(0.46, 0.38)}}) {
        auto report = compare_pin(*written, points);
        CHECK(figure(report, "rise_capacitance A").ratio() > 3);
        CHECK(figure(report, "fall_capacitance A").ratio() > 3);
        CHECK_FALSE(report.passed());
    }
    CHECK(compare_pin(larger_fall, inverter_points(0.38, 0.46)).passed());
}

TEST_CASE("a pin is held to its largest side state, in either order", "[prove][power][capacitance]") {
    // XOR2: pin A switches Y at B low and at B high
    characterize::CellInfo info;
    info.name = "XOR_PIN";
    info.inputs = {"A", "B"};
    info.outputs = {{"Y", kit::Function::parse("(A * !B) + (!A * B)")}};
    info.arcs = characterize::enumerate_arcs(info.inputs, info.outputs);
    auto written = written_pins("XOR_PIN", {{"A", pin_text("0.44", "0.40", "0.44")}, {"B", pin_text("0.44", "0.40", "0.44")}});
    auto smaller = written_pins("XOR_PIN", {{"A", pin_text("0.41", "0.40", "0.41")}, {"B", pin_text("0.41", "0.40", "0.41")}});
    for (bool larger_first : {true, false}) {
        CapacitancePoints points;
        int seen = 0;
        for (size_t a = 0; a < info.arcs.size(); ++a) {
            bool larger = (seen++ % 2 == 0) == larger_first;
            points.push_back({fo4_point(measure::Edge::rise, larger ? 0.44 : 0.41, 0.6),
                              fo4_point(measure::Edge::fall, 0.40, 0.6)});
        }
        auto report = compare_capacitance(info, characterize::Thresholds{}, 0.7, written, points);
        std::printf("prove power: XOR_PIN, larger state %s\n%s", larger_first ? "first" : "last", power_text(report).c_str());
        CHECK(report.passed());
        CHECK(figure(report, "rise_capacitance A").ngspice == Approx(0.44));
        auto low = compare_capacitance(info, characterize::Thresholds{}, 0.7, smaller, points);
        CHECK(figure(low, "rise_capacitance A").ratio() > 3);
        CHECK_FALSE(low.passed());
    }
}

TEST_CASE("a report whose full charge is not ngspice's misses", "[prove][power][capacitance]") {
    auto points = inverter_points(0.46, 0.38);
    points[0][0].full_ff = 0.31;
    auto report = compare_pin(written_pins("INV_PIN", {{"A", pin_text("0.46", "0.38", "0.46")}}), points);
    CHECK(figure(report, "full_charge A rise").ratio() > 5);
    CHECK(figure(report, "full_charge A fall").ratio() < 1);
    CHECK_FALSE(report.passed());
}

TEST_CASE("a missing or garbled capacitance attribute, or a range, stops the comparison", "[prove][power][capacitance]") {
    auto points = inverter_points(0.46, 0.38);
    for (auto attributes : {pin_text("", "0.38", "0.46"), pin_text("0.46", "", "0.46"), pin_text("0.46", "0.38", ""),
                            pin_text("0.4x6", "0.38", "0.46"), pin_text("0.46", "0.3.8", "0.46"),
                            pin_text("0.46", "0.38", "none"),
                            pin_text("0.46", "0.38", "0.46") + "      rise_capacitance_range (0.3, 0.6);\n",
                            pin_text("0.46", "0.38", "0.46") + "      fall_capacitance_range (0.3, 0.6);\n"}) {
        INFO(attributes);
        CHECK_THROWS_AS(compare_pin(written_pins("INV_PIN", {{"A", attributes}}), points), Error);
    }
    CHECK_THROWS_AS(compare_pin(written_pins("INV_PIN", {{"B", pin_text("0.46", "0.38", "0.46")}}), points), Error);
    CHECK_THROWS_AS(compare_pin(written_pins("INV_PIN", {{"A", pin_text("0.46", "0.38", "0.46")}}), {}), Error);
}

TEST_CASE("FO4 points are read from a cell report, and a garbled one fails", "[prove][power][capacitance]") {
    auto info = inverter("INV_PIN");
    auto state = [](double load, double full) {
        return nlohmann::json{{"when", ""}, {"load_ff", load}, {"capacitance_ff", 0.45}, {"full_charge_ff", full}};
    };
    nlohmann::json report = {
        {"pins",
         {{"A",
           {{"rise", {{"slew_ps", 25.2}, {"states", nlohmann::json::array({state(2.46, 0.615)})}}},
            {"fall", {{"slew_ps", 20.7}, {"states", nlohmann::json::array({state(2.44, 0.61)})}}}}}}}};
    auto points = read_capacitance_points(info, report);
    REQUIRE(points.size() == 1);
    CHECK(points[0][0].slew_ps == Approx(25.2));
    CHECK(points[0][0].load_ff == Approx(2.46));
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
    broken["pins"]["A"]["rise"]["states"].push_back(state(2.46, 0.615));
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    broken = report;
    broken["pins"]["A"]["fall"]["states"] = nlohmann::json::array();
    CHECK_THROWS_AS(read_capacitance_points(info, broken), Error);
    CHECK_THROWS_AS(read_capacitance_points(info, nlohmann::json::object()), Error);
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
