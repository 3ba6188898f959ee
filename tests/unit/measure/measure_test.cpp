// Crossings, slews and integrals against hand calculations
#include "common/error.hpp"
#include "measure/measure.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>
#include <optional>

using namespace pifan::measure;
using Catch::Approx;

TEST_CASE("Crossing of a quadratic is exact", "[measure]") {
    // v = t^2 on uneven steps crosses 0.5 at sqrt(0.5)
    std::vector<double> time{0.0, 0.3, 0.5, 0.65, 0.9, 1.0}, value;
    for (double t : time) value.push_back(t * t);
    auto at = crossing(time, value, 0.5, Edge::rise);
    REQUIRE(at);
    CHECK(*at == Approx(std::sqrt(0.5)).epsilon(1e-12));
    CHECK_FALSE(crossing(time, value, 0.5, Edge::fall));
    CHECK_FALSE(crossing(time, value, 2.0, Edge::rise));
}

TEST_CASE("Falling crossing and the first one after a time", "[measure]") {
    // Triangle: up to 1 at t=1, down to 0 at t=2
    std::vector<double> time{0, 0.5, 1, 1.5, 2}, value{0, 0.5, 1, 0.5, 0};
    auto rise = crossing(time, value, 0.25, Edge::rise);
    auto fall = crossing(time, value, 0.25, Edge::fall);
    REQUIRE(rise);
    REQUIRE(fall);
    CHECK(*rise == Approx(0.25));
    CHECK(*fall == Approx(1.75));
    CHECK_FALSE(crossing(time, value, 0.25, Edge::rise, 0.3));

    // The last crossing up to a time, which may be the crossing itself
    auto last_fall = last_crossing(time, value, 0.25, Edge::fall, 2);
    REQUIRE(last_fall);
    CHECK(*last_fall == Approx(1.75));
    CHECK(*last_crossing(time, value, 0.25, Edge::rise, 0.25) == Approx(0.25));
    CHECK_FALSE(last_crossing(time, value, 0.25, Edge::fall, 1.7));
    CHECK_FALSE(last_crossing(time, value, 0.25, Edge::rise, 0.2));
}

TEST_CASE("Slew of a ramp by hand", "[measure]") {
    // A 0.7 V ramp over 100 ps has a 10-90% time of 80 ps, rising or falling
    std::vector<double> time, up, down;
    for (int k = 0; k <= 40; ++k) {
        double t = k * 5e-12;
        time.push_back(t);
        double v = std::clamp((t - 50e-12) / 100e-12, 0.0, 1.0) * 0.7;
        up.push_back(v);
        down.push_back(0.7 - v);
    }
    // Both cross 50% at 100 ps
    auto rise = transition(time, up, 0, 0.7, 0.1, 0.9, Edge::rise, 100e-12);
    auto fall = transition(time, down, 0, 0.7, 0.1, 0.9, Edge::fall, 100e-12);
    REQUIRE(rise);
    REQUIRE(fall);
    CHECK(*rise == Approx(80e-12).epsilon(1e-9));
    CHECK(*fall == Approx(80e-12).epsilon(1e-9));
    // The wrong sense finds nothing
    CHECK_FALSE(transition(time, up, 0, 0.7, 0.1, 0.9, Edge::fall, 100e-12));
    CHECK_THROWS(transition(time, up, 0, 0.7, 0.9, 0.1, Edge::rise, 100e-12));
}

namespace {

// A 0.7 V output edge on 1 ps steps, built falling and mirrored for the rising one. The
// output first dips from 0.7 V at 10 ps to `dip` at 20 ps, overshoots to 0.75 V at 30 ps,
// and from 40.25 ps falls at 10 mV/ps to `floor`. That final edge crosses 90% (0.63 V) at
// 52.25 ps, 50% at 80.25 ps and 10% (0.07 V) at 108.25 ps, a transition of 56 ps. With a
// `ring`, it stops at 0.03 V at 112.25 ps, rises to `ring` at 122.25 ps and falls to 0 V.
struct DipEdge {
    std::vector<double> time, falling, rising;
    DipEdge(double dip, double floor = 0.0, double ring = 0.0) {
        for (int k = 0; k <= 200; ++k) {
            double t = k;
            double v = 0.7;
            if (t > 10 && t <= 20) v = 0.7 + (dip - 0.7) * (t - 10) / 10;
            else if (t > 20 && t <= 30) v = dip + (0.75 - dip) * (t - 20) / 10;
            else if (t > 30) v = std::max(0.75 - 0.01 * std::max(t - 40.25, 0.0), floor);
            if (ring > 0 && t > 112.25) {
                if (t <= 122.25) v = 0.03 + (ring - 0.03) * (t - 112.25) / 10;
                else v = std::max(ring - 0.01 * (t - 122.25), 0.0);
            }
            time.push_back(t * 1e-12);
            falling.push_back(v);
            rising.push_back(0.7 - v);
        }
    }
    const std::vector<double>& of(Edge edge) const { return edge == Edge::rise ? rising : falling; }
};

std::optional<double> final_transition(const DipEdge& wave, Edge edge) {
    return transition(wave.time, wave.of(edge), 0, 0.7, 0.1, 0.9, edge, 80.25e-12);
}

}  // namespace

TEST_CASE("A dip that crosses the starting-side threshold and one just short of it give the same transition",
          "[measure][transition]") {
    for (auto edge : {Edge::rise, Edge::fall}) {
        INFO("output " << edge_name(edge));
        DipEdge deep(0.60), shallow(0.64);
        double starting = edge == Edge::rise ? 0.07 : 0.63;

        // The deep dip crosses the starting-side threshold at 17 ps, the shallow one does not
        auto first = crossing(deep.time, deep.of(edge), starting, edge);
        REQUIRE(first);
        CHECK(*first == Approx(17e-12).epsilon(1e-9));
        CHECK(*crossing(shallow.time, shallow.of(edge), starting, edge) == Approx(52.25e-12).epsilon(1e-9));

        auto through = final_transition(deep, edge);
        auto short_of = final_transition(shallow, edge);
        REQUIRE(through);
        REQUIRE(short_of);
        std::printf("measure: output %s, dip through the threshold %.4f ps, dip short of it %.4f ps\n",
                    edge_name(edge), *through * 1e12, *short_of * 1e12);
        CHECK(*through == Approx(56e-12).epsilon(1e-9));
        CHECK(*short_of == Approx(56e-12).epsilon(1e-9));
    }
}

TEST_CASE("The last starting-side crossing before the delay crossing and the first far one after it are taken",
          "[measure][transition]") {
    // Two candidates on each side: the dip's crossing at 17 ps and the final one at
    // 52.25 ps, then 108.25 ps and the ring's crossing at 127.25 ps
    for (auto edge : {Edge::rise, Edge::fall}) {
        INFO("output " << edge_name(edge));
        DipEdge ringing(0.60, 0.0, 0.12);
        double far = edge == Edge::rise ? 0.63 : 0.07;
        auto last_far = last_crossing(ringing.time, ringing.of(edge), far, edge, 200e-12);
        REQUIRE(last_far);
        CHECK(*last_far == Approx(127.25e-12).epsilon(1e-9));
        auto measured = final_transition(ringing, edge);
        REQUIRE(measured);
        CHECK(*measured == Approx(56e-12).epsilon(1e-9));

        // Anchored inside the dip at 18 ps, the dip's own crossing is the last one before it
        auto from_dip = transition(ringing.time, ringing.of(edge), 0, 0.7, 0.1, 0.9, edge, 18e-12);
        REQUIRE(from_dip);
        CHECK(*from_dip == Approx(91.25e-12).epsilon(1e-9));
    }
}

TEST_CASE("An output that stops short of its far threshold has no transition", "[measure][transition]") {
    // The fall ends at 0.08 V, 10 mV short of 10%, or at 0.06 V, 10 mV past it
    for (auto edge : {Edge::rise, Edge::fall}) {
        INFO("output " << edge_name(edge));
        DipEdge short_of(0.60, 0.08), past(0.60, 0.06);
        CHECK_FALSE(final_transition(short_of, edge).has_value());
        auto reached = final_transition(past, edge);
        REQUIRE(reached);
        CHECK(*reached == Approx(56e-12).epsilon(1e-9));
    }
}

TEST_CASE("A delay crossing outside the slew thresholds or the series fails", "[measure][transition]") {
    DipEdge wave(0.60);
    for (auto edge : {Edge::rise, Edge::fall}) {
        INFO("output " << edge_name(edge));
        const auto& value = wave.of(edge);
        // At 5 ps the output still sits at its starting rail, and at 150 ps at its far one
        CHECK_THROWS_AS(transition(wave.time, value, 0, 0.7, 0.1, 0.9, edge, 5e-12), pifan::Error);
        CHECK_THROWS_AS(transition(wave.time, value, 0, 0.7, 0.1, 0.9, edge, 150e-12), pifan::Error);
        CHECK_THROWS_AS(transition(wave.time, value, 0, 0.7, 0.1, 0.9, edge, 201e-12), pifan::Error);
        CHECK_THROWS_AS(transition(wave.time, value, 0, 0.7, 0.1, 0.9, edge, std::numeric_limits<double>::quiet_NaN()),
                        pifan::Error);
    }
}

TEST_CASE("Integral is exact for quadratics on uneven steps", "[measure]") {
    std::vector<double> time{0, 0.1, 0.35, 0.4, 0.8, 1.0}, value;
    for (double t : time) value.push_back(3 * t * t - 2 * t + 1);
    // Exact integral over [0, 1] is 1; the first step is trapezoidal, 0.0915 against 0.091
    CHECK(integral(time, value) == Approx(1.0 + 0.0005).epsilon(1e-12));
    std::vector<double> line;
    for (double t : time) line.push_back(2 * t + 1);
    CHECK(integral(time, line) == Approx(2.0).epsilon(1e-12));
}

TEST_CASE("Garbled series fail", "[measure]") {
    std::vector<double> time{0, 1, 2}, value{0, 1};
    CHECK_THROWS(crossing(time, value, 0.5, Edge::rise));
    CHECK_THROWS(integral(time, value));
    std::vector<double> backwards{0, 2, 1}, three{0, 1, 2};
    CHECK_THROWS(crossing(backwards, three, 0.5, Edge::rise));
    std::vector<double> with_nan{0, std::numeric_limits<double>::quiet_NaN(), 2};
    CHECK_THROWS(crossing(time, with_nan, 0.5, Edge::rise));
    std::vector<double> one{0}, single{1};
    CHECK_THROWS(integral(one, single));
}

namespace {

// A 0.7 V ramp over 100 ps on 3 ps steps, and the charge of a 1 fF capacitor on it
struct RampSeries {
    std::vector<double> time, input, charge;
    RampSeries(Edge edge, double top = 0.7) {
        for (int k = 0; k <= 40; ++k) {
            double t = k * 3e-12;
            double v = std::min(t / 100e-12, 1.0) * top;
            time.push_back(t);
            input.push_back(edge == Edge::rise ? v : 0.7 - v);
            charge.push_back(1e-15 * (input.back() - input.front()));
        }
    }
};

}  // namespace

TEST_CASE("Charge to the threshold of a pure capacitor over its share of the swing is C", "[measure][capacitance]") {
    // The 30% crossing falls on a sample (30 ps), the 50% and 70% crossings between two
    for (auto edge : {Edge::rise, Edge::fall})
        for (double level : {0.35, 0.21, 0.49}) {
            RampSeries ramp(edge);
            double at = edge == Edge::rise ? level : 0.7 - level;
            CHECK(threshold_capacitance(ramp.time, ramp.input, ramp.charge, at, edge) == Approx(1e-15).epsilon(1e-12));
        }
}

TEST_CASE("Charge that arrives after the threshold is left out", "[measure][capacitance]") {
    // 1 fF on the input, and 0.5 fF more whose 0.35 fC arrives from 60 ps on, after the
    // 50% crossing at 50 ps: the driver sees 1 fF by its threshold, against 1.5 fF of
    // full charge over swing
    for (auto edge : {Edge::rise, Edge::fall}) {
        RampSeries ramp(edge);
        double sign = edge == Edge::rise ? 1 : -1;
        for (size_t k = 0; k < ramp.time.size(); ++k)
            ramp.charge[k] += sign * 0.5e-15 * 0.7 * std::clamp((ramp.time[k] - 60e-12) / 40e-12, 0.0, 1.0);
        double threshold = threshold_capacitance(ramp.time, ramp.input, ramp.charge, 0.35, edge);
        double full = std::abs(ramp.charge.back()) / 0.7;
        CHECK(threshold == Approx(1e-15).epsilon(1e-12));
        CHECK(full == Approx(1.5e-15).epsilon(1e-12));

        // Moved to before the threshold, the same charge counts twice over the half swing
        RampSeries early(edge);
        for (size_t k = 0; k < early.time.size(); ++k)
            early.charge[k] += sign * 0.5e-15 * 0.7 * std::clamp((early.time[k] - 10e-12) / 20e-12, 0.0, 1.0);
        CHECK(threshold_capacitance(early.time, early.input, early.charge, 0.35, edge) == Approx(2e-15).epsilon(1e-12));
    }
}

TEST_CASE("An input that never reaches its threshold, or a garbled series, fails", "[measure][capacitance]") {
    // The ramp stops at 0.34 V, short of 0.35 V
    RampSeries short_ramp(Edge::rise, 0.34);
    CHECK_THROWS_AS(threshold_capacitance(short_ramp.time, short_ramp.input, short_ramp.charge, 0.35, Edge::rise),
                    pifan::Error);

    // The wrong edge, and an input that starts beyond the threshold
    RampSeries ramp(Edge::rise);
    CHECK_THROWS_AS(threshold_capacitance(ramp.time, ramp.input, ramp.charge, 0.35, Edge::fall), pifan::Error);
    CHECK_THROWS_AS(threshold_capacitance(ramp.time, ramp.input, ramp.charge, -0.1, Edge::rise), pifan::Error);

    // A charge of the wrong sign, a short charge series and one that is not a number
    auto negative = ramp.charge;
    for (auto& q : negative) q = -q;
    CHECK_THROWS_AS(threshold_capacitance(ramp.time, ramp.input, negative, 0.35, Edge::rise), pifan::Error);
    std::vector<double> short_charge(ramp.charge.begin(), ramp.charge.end() - 1);
    CHECK_THROWS_AS(threshold_capacitance(ramp.time, ramp.input, short_charge, 0.35, Edge::rise), pifan::Error);
    auto garbled = ramp.charge;
    garbled[10] = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_AS(threshold_capacitance(ramp.time, ramp.input, garbled, 0.35, Edge::rise), pifan::Error);
}

TEST_CASE("A series is read from the quadratic through its samples, and not outside it", "[measure]") {
    // The first step is read linearly, later steps exactly for a quadratic
    std::vector<double> time{0, 1, 3}, value{0, 2, 3};
    CHECK(value_at(time, value, 0.5) == Approx(1));
    CHECK(value_at(time, value, 0) == Approx(0));
    CHECK(value_at(time, value, 2) == Approx(3));
    CHECK(value_at(time, value, 3) == Approx(3));
    std::vector<double> uneven{0, 0.3, 0.5, 0.65, 0.9, 1.0}, square;
    for (double t : uneven) square.push_back(t * t);
    CHECK(value_at(uneven, square, 0.8) == Approx(0.64).epsilon(1e-12));
    CHECK_THROWS_AS(value_at(time, value, 3.001), pifan::Error);
    CHECK_THROWS_AS(value_at(time, value, -0.001), pifan::Error);
}
