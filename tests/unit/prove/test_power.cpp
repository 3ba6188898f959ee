// Bounds and comparisons of the energy, capacitance and leakage proof, and reading ngspice's prints
#include "common/error.hpp"
#include "prove/cells.hpp"
#include "prove/power.hpp"
#include "spice/ngspice.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>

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
    CHECK(report.checks.size() == 6);
    CHECK(figure(report, "rise_power A->Y").ngspice == Approx(0.07 - 2.75625e-6).epsilon(1e-9));
    CHECK(figure(report, "fall_power A->Y").ngspice == Approx(0.035 - 2.14375e-6).epsilon(1e-9));
    CHECK(figure(report, "leakage !A").ngspice == Approx(14).epsilon(1e-9));
    CHECK(figure(report, "rise_capacitance A").ngspice == Approx(0.6).epsilon(1e-9));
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
