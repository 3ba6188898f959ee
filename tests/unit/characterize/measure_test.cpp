// Bench measurements on resistor and capacitor cells against hand calculations
#include "characterize/bench.hpp"
#include "netlist/netlist.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>

using namespace pifan;
using namespace pifan::characterize;
using Catch::Approx;
using measure::Edge;

namespace {

const double kVdd = 0.7;

const netlist::Library& rc_cells() {
    static netlist::Library library =
        netlist::read_spice_file(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/characterize/rc_cells.sp");
    return library;
}

// A one-input cell with Y = A, its arc and thresholds, by default 50% and 10-90%
CellBench bench_of(const std::string& name, const Thresholds& thresholds = Thresholds{}) {
    CellInfo info;
    info.name = name;
    info.inputs = {"A"};
    info.outputs = {{"Y", kit::Function::parse("A")}};
    info.arcs = enumerate_arcs(info.inputs, info.outputs);
    return CellBench(rc_cells(), info, {}, kVdd, thresholds);
}

}  // namespace

TEST_CASE("Input capacitance by charge over swing on an ideal capacitor", "[characterize][measure]") {
    // The input source charges C1 = 1 fF over the swing and, through R1, the load over
    // the output's own swing, which ends within 0.1% of the rail
    auto bench = bench_of("RCBUF");
    const auto& arc = bench.info().arcs.at(0);
    for (double load : {0.0, 2e-15})
        for (auto edge : {Edge::rise, Edge::fall}) {
            auto result = bench.edge(arc, edge, 20e-12, load);
            std::printf("measure: input %s, load %.0f fF: input charge %.6g fC, capacitance %.6g fF\n",
                        measure::edge_name(edge), load * 1e15, result.input_charge * 1e15,
                        result.input_capacitance * 1e15);
            double charge = (edge == Edge::rise ? 1 : -1) * 1e-15 * kVdd + load * (result.output_end - result.output_start);
            CHECK(result.input_charge == Approx(charge).epsilon(1e-6));
            CHECK(result.input_capacitance == Approx(std::abs(charge) / kVdd).epsilon(1e-6));
            if (load == 0) CHECK(result.input_capacitance == Approx(1e-15).epsilon(1e-9));
        }
}

TEST_CASE("Input capacitance by its threshold on an ideal capacitor and behind a resistor", "[characterize][measure]") {
    // Slew 20 ps is a 25 ps ramp, so the input crosses 50% at 12.5 ps. Without a load the
    // source charges C1 = 1 fF alone, and the charge by that time over half the swing is C1.
    // Through R1 = 1 kohm a 20 fF load (tau = 20 ps) has reached
    // v = VDD (t - tau (1 - exp(-t / tau))) / T by then, so the driver sees
    // C1 + C_L v / (VDD / 2) = 6.128 fF against 21 fF of full charge over swing.
    auto bench = bench_of("RCBUF");
    const auto& arc = bench.info().arcs.at(0);
    double ramp = 25e-12, tau = 20e-12, t = 12.5e-12, load = 20e-15;
    double behind = 1e-15 + load * 2 * (t - tau * (1 - std::exp(-t / tau))) / ramp;
    for (auto edge : {Edge::rise, Edge::fall}) {
        auto alone = bench.edge(arc, edge, 20e-12, 0.0);
        auto loaded = bench.edge(arc, edge, 20e-12, load);
        std::printf("measure: input %s: %.6g fF alone, %.6g fF behind R1 against %.6g fF by hand, full %.6g fF\n",
                    measure::edge_name(edge), alone.threshold_capacitance * 1e15, loaded.threshold_capacitance * 1e15,
                    behind * 1e15, loaded.input_capacitance * 1e15);
        CHECK(alone.threshold_capacitance == Approx(1e-15).epsilon(1e-9));
        CHECK(loaded.threshold_capacitance == Approx(behind).epsilon(2e-3));
        CHECK(loaded.input_capacitance == Approx(21e-15).epsilon(2e-3));

        // The timing-only run measures the same
        CHECK(bench.edge(arc, edge, 20e-12, load, true).threshold_capacitance ==
              Approx(loaded.threshold_capacitance).epsilon(1e-9));
    }
}

TEST_CASE("Leakage per input state of a resistor cell against Ohm's law", "[characterize][measure]") {
    // A = 0: VDD feeds R2 + R1 into the input source and R3 into VSS.
    // A = 1: Y sits at VDD, so only R3 draws current.
    auto bench = bench_of("RCLEAK");
    double through_r3 = kVdd / 10e6, through_r2 = kVdd / (1e6 + 1e3);
    auto low = bench.dc({{"A", false}});
    auto high = bench.dc({{"A", true}});
    std::printf("measure: leakage at A=0 %.6g nW, at A=1 %.6g nW\n", low.leakage_power * 1e9, high.leakage_power * 1e9);
    CHECK(low.vdd_current == Approx(through_r2 + through_r3).epsilon(1e-9));
    CHECK(low.vss_current == Approx(-through_r3).epsilon(1e-9));
    CHECK(low.leakage_power == Approx(kVdd * (through_r2 + through_r3)).epsilon(1e-9));
    CHECK(low.outputs.at("Y") == Approx(kVdd * 1e3 / (1e6 + 1e3)).epsilon(1e-9));
    CHECK(high.vdd_current == Approx(through_r3).epsilon(1e-9));
    CHECK(high.vss_current == Approx(-through_r3).epsilon(1e-9));
    CHECK(high.leakage_power == Approx(kVdd * through_r3).epsilon(1e-9));
    CHECK(check_function(bench).size() == 2);
}

TEST_CASE("Load energy is taken off the rising output edge only", "[characterize][measure][energy]") {
    // The input source, not VDD, charges the 2 fF load through R1, and VDD gives only the
    // 70 nA of R3, which the leakage energy accounts for. So the switching energy is minus
    // the energy left on the load, -C_L VDD (v_end - v_start) = -0.98 fJ, on the rising
    // output, and nothing on the falling output.
    auto bench = bench_of("RCBUF");
    const auto& arc = bench.info().arcs.at(0);
    double load = 2e-15;
    auto rise = bench.edge(arc, Edge::rise, 20e-12, load);
    auto fall = bench.edge(arc, Edge::fall, 20e-12, load);
    for (auto* result : {&rise, &fall})
        std::printf("measure: output %s from %.4f V to %.4f V: supply %.6g fJ, leakage %.6g fJ, load %.6g fJ, "
                    "energy %.6g fJ\n", result == &rise ? "rise" : "fall", result->output_start, result->output_end,
                    result->supply_energy * 1e15, result->leakage_energy * 1e15, result->load_energy * 1e15,
                    result->energy * 1e15);

    double swing = rise.output_end - rise.output_start;
    CHECK(swing == Approx(kVdd).epsilon(1e-3));
    CHECK(rise.load_energy == Approx(load * kVdd * swing).epsilon(1e-12));
    CHECK(rise.energy == Approx(-load * kVdd * kVdd).epsilon(2e-3));
    CHECK(fall.output_end - fall.output_start == Approx(-kVdd).epsilon(1e-3));
    CHECK(fall.load_energy == 0.0);
    CHECK(std::abs(fall.energy) < 1e-3 * load * kVdd * kVdd);
    for (auto* result : {&rise, &fall}) {
        CHECK(result->supply_energy == Approx(kVdd * kVdd / 10e6 * result->end_time).epsilon(1e-6));
        CHECK(std::abs(result->supply_energy - result->leakage_energy) < 1e-6 * load * kVdd * kVdd);
    }
}

TEST_CASE("An output that never reaches its far slew threshold fails, naming the cell and arc",
          "[characterize][measure][transition]") {
    // The run ends within 0.1% of the rail, so a far threshold at 99% of the swing is reached
    // and one at 101% never is
    using Catch::Matchers::ContainsSubstring;
    for (auto edge : {Edge::rise, Edge::fall}) {
        bool rising = edge == Edge::rise;
        Thresholds reached, beyond;
        (rising ? reached.slew_upper_rise : reached.slew_lower_fall) = rising ? 0.99 : 0.01;
        (rising ? beyond.slew_upper_rise : beyond.slew_lower_fall) = rising ? 1.01 : -0.01;
        auto good = bench_of("RCBUF", reached);
        auto result = good.edge(good.info().arcs.at(0), edge, 20e-12, 2e-15, true);
        std::printf("measure: output %s to %s of the swing: transition %.4f ps\n", measure::edge_name(edge),
                    rising ? "99%" : "1%", result.transition * 1e12);
        CHECK(result.transition > 0);

        auto bad = bench_of("RCBUF", beyond);
        CHECK_THROWS_WITH(bad.edge(bad.info().arcs.at(0), edge, 20e-12, 2e-15, true),
                          ContainsSubstring(std::string("RCBUF A->Y [] ") + measure::edge_name(edge)) &&
                              ContainsSubstring("misses a slew threshold"));
    }
}
