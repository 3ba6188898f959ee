// Skew range: its base, its widening and where the effect ends
#include "common/error.hpp"
#include "mis/range.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>

using namespace pifan;
using namespace pifan::mis;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// An effect that decays from `depth` of the arc at zero skew, with the width `width`
double decaying(double arc, double depth, double width, double skew) {
    return arc * (1 - depth * std::exp(-std::abs(skew) / width));
}

// Ends of two points at a factor of their base ranges, the effect's width set so that the
// last allowed widening leaves the ends `error_at_last` from their arcs
std::vector<EndDelays> ends_of(double factor, double error_at_last) {
    const double depth = 0.5, base[] = {100e-12, 300e-12}, arcs[] = {40e-12, 150e-12};
    double last = std::pow(kWidenFactor, kWidenings);
    std::vector<EndDelays> points;
    for (int p = 0; p < 2; ++p) {
        double width = last * base[p] / std::log(depth / error_at_last);
        double range = factor * base[p];
        points.push_back({decaying(arcs[p], depth, width, -range), arcs[p], decaying(1.02 * arcs[p], depth, width, range),
                          1.02 * arcs[p]});
    }
    return points;
}

}  // namespace

TEST_CASE("A skew range just too short to reach 1% of the arc fails", "[mis][range]") {
    std::printf("mis range: ends 1.01%% from their arcs after the last widening\n");
    auto short_range = [](double factor) { return ends_of(factor, 0.0101); };
    CHECK_THROWS_WITH(widen_range(short_range, "NAND2xp33 A and B falling"),
                      ContainsSubstring("NAND2xp33 A and B falling") && ContainsSubstring("1.01%") &&
                          ContainsSubstring("4 widenings"));

    std::printf("mis range: ends 0.99%% from their arcs after the last widening\n");
    auto enough = [](double factor) { return ends_of(factor, 0.0099); };
    auto widening = widen_range(enough, "NAND2xp33 A and B falling");
    CHECK(widening.widenings == kWidenings);
    CHECK(widening.factor == Approx(std::pow(kWidenFactor, kWidenings)));
    CHECK(widening.worst_error == Approx(0.0099).epsilon(1e-6));
}

TEST_CASE("A range whose ends meet the arcs at once is not widened", "[mis][range]") {
    auto wide = [](double factor) { return ends_of(factor * 100, 0.0099); };
    auto widening = widen_range(wide, "set");
    CHECK(widening.widenings == 0);
    CHECK(widening.factor == 1);
    CHECK_THROWS(widen_range([](double) { return std::vector<EndDelays>{}; }, "set"));
}

TEST_CASE("Either end past 1% keeps the range widening", "[mis][range]") {
    EndDelays minus_off{1.0102, 1.0, 2.0, 2.0}, plus_off{1.0, 1.0, 2.0202, 2.0};
    CHECK(minus_off.worst() == Approx(0.0102));
    CHECK(plus_off.worst() == Approx(0.0101));
    for (auto point : {minus_off, plus_off}) {
        int calls = 0;
        CHECK_THROWS(widen_range([&](double) { ++calls; return std::vector<EndDelays>{point}; }, "set", 2));
        CHECK(calls == 3);
    }
    CHECK(end_error(0.99, 1.0) == Approx(0.01));
    CHECK(end_error(-10.2, -10.0) == Approx(0.02));
    CHECK(end_error(-9.8, -10.0) == Approx(0.02));
    CHECK(std::isinf(end_error(1.0, 0.0)));
    CHECK(std::isinf(end_error(std::nan(""), 1.0)));
}

TEST_CASE("The base range takes the largest delay or transition of either end", "[mis][range]") {
    const double ramp = 6.25e-12;
    CHECK(base_range(ramp, 30e-12, 50e-12, 40e-12, 20e-12) == Approx(ramp + 100e-12));
    CHECK(base_range(ramp, 20e-12, 30e-12, 50e-12, 40e-12) == Approx(ramp + 100e-12));
    CHECK(base_range(ramp, 60e-12, 30e-12, 50e-12, 40e-12) == Approx(ramp + 120e-12));
    CHECK(base_range(ramp, 20e-12, 30e-12, 10e-12, 70e-12) == Approx(ramp + 140e-12));
    CHECK_THROWS(base_range(0, 1e-12, 1e-12, 1e-12, 1e-12));
    CHECK_THROWS(base_range(ramp, 0, 0, 0, std::nan("")));
}

TEST_CASE("The effect ends where every later sample of a side lies within 1% of its arc", "[mis][range]") {
    std::vector<double> u{-1, -0.75, -0.5, -0.25, 0, 0.25, 0.5, 0.75, 1};
    // The minus side meets its arc of 100 from -0.5 out, the plus side its arc of 200 from 0.75
    std::vector<double> delays{100.5, 99.2, 100.9, 103, 150, 170, 190, 199, 200};
    auto end = effect_end(u, delays, 100, 200);
    CHECK(end.minus_u == Approx(0.5));
    CHECK(end.plus_u == Approx(0.75));

    // The same with the sides' arcs swapped: nothing on either side meets it
    auto swapped = effect_end(u, delays, 200, 100);
    CHECK(swapped.minus_u == 1);
    CHECK(swapped.plus_u == 1);

    // A sample just past 1% next to the end holds the effect out to the end
    delays[1] = 101.01;
    CHECK(effect_end(u, delays, 100, 200).minus_u == 1);
    delays[1] = 100.99;
    CHECK(effect_end(u, delays, 100, 200).minus_u == Approx(0.5));
    CHECK_THROWS(effect_end(u, std::vector<double>(8, 1.0), 1, 1));
}

TEST_CASE("The largest of a list is picked by magnitude, whichever order it comes in", "[mis][range]") {
    CHECK(largest_of({-3.0, 2.0}) == 0);
    CHECK(largest_of({2.0, -3.0}) == 1);
    CHECK(largest_of({0.9, 1.2, 0.4}) == 1);
    CHECK(largest_of({0.4, 0.9, 1.2}) == 2);
    CHECK(largest_of({1.0, -1.0}) == 0);
    CHECK_THROWS(largest_of({}));
    CHECK_THROWS(largest_of({1.0, std::nan("")}));
}

TEST_CASE("Skew samples crowd towards zero skew", "[mis][range]") {
    auto u = skew_samples(9);
    REQUIRE(u.size() == 9);
    CHECK(u == std::vector<double>{-1, -0.5625, -0.25, -0.0625, 0, 0.0625, 0.25, 0.5625, 1});
    CHECK(skew_samples(21)[11] == Approx(0.01));
    CHECK_THROWS(skew_samples(8));
    CHECK_THROWS(skew_samples(3));
}
