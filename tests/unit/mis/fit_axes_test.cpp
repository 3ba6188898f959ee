// Fitted slews and loads added where the zero-skew delay bends away from the table
#include "common/error.hpp"
#include "mis/fit_axes.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>

using namespace pifan;
using namespace pifan::mis;
using Catch::Approx;

namespace {

const std::vector<double> kSlews{5e-12, 10e-12, 20e-12, 40e-12, 60e-12, 80e-12, 120e-12, 160e-12, 240e-12, 320e-12};
const std::vector<double> kLoads{0.36e-15, 0.72e-15, 1.44e-15, 2.88e-15, 5.76e-15, 11.52e-15, 23.04e-15};

// A made-up set whose end arcs are linear in slew and load and whose change is linear too,
// except for a bend in slew of `bend` seconds a decade around 100 ps
std::function<std::vector<ZeroSkew>(const std::vector<std::pair<double, double>>&)> made_up(double bend, int& calls,
                                                                                            int& points) {
    return [bend, &calls, &points](const std::vector<std::pair<double, double>>& wanted) {
        ++calls;
        points += static_cast<int>(wanted.size());
        std::vector<ZeroSkew> out;
        for (auto [slew, load] : wanted) {
            double minus = 10e-12 + 0.2 * slew + 3e3 * load, plus = minus + 2e-12;
            double change = -0.1 * slew - 1e3 * load - bend * std::exp(-std::pow(std::log10(slew / 100e-12), 2) * 4);
            out.push_back({0.5 * (minus + plus) + change, minus, plus});
        }
        return out;
    };
}

}  // namespace

TEST_CASE("The middle grid point of an interval is the one nearest the geometric mean, never an avoided one",
          "[mis][axes]") {
    CHECK(*middle_point(kSlews, 40e-12, 320e-12, {}) == 120e-12);
    CHECK(*middle_point(kSlews, 320e-12, 40e-12, {}) == 120e-12);
    CHECK(*middle_point(kSlews, 40e-12, 320e-12, {120e-12}) == 160e-12);
    CHECK_FALSE(middle_point(kSlews, 40e-12, 60e-12, {}));
    CHECK_FALSE(middle_point(kSlews, 40e-12, 80e-12, {60e-12}));
    CHECK_THROWS_AS(middle_point(kSlews, 0, 80e-12, {}), Error);
}

TEST_CASE("A miss is judged just past 1.5% or 0.5 ps, whichever is larger", "[mis][axes]") {
    CHECK_FALSE(axis_missed(100e-12 * 1.0149, 100e-12));
    CHECK(axis_missed(100e-12 * 1.0151, 100e-12));
    CHECK(axis_missed(100e-12 * 0.9849, 100e-12));
    CHECK_FALSE(axis_missed(20e-12 + 0.499e-12, 20e-12));
    CHECK(axis_missed(20e-12 - 0.501e-12, 20e-12));
    CHECK(axis_missed(std::nan(""), 20e-12));
}

TEST_CASE("A linear change adds no point, and a bent one adds slews near the bend alone", "[mis][axes]") {
    std::vector<double> slews{5e-12, 40e-12, 320e-12}, loads{0.36e-15, 2.88e-15, 23.04e-15};
    int calls = 0, points = 0;
    auto flat = refine_axes(slews, loads, kSlews, kLoads, {}, {}, made_up(0, calls, points));
    CHECK(flat.slews == slews);
    CHECK(flat.loads == loads);
    CHECK(flat.rounds == 0);
    CHECK(calls == 1);

    calls = points = 0;
    auto bent = refine_axes(slews, loads, kSlews, kLoads, {150e-12}, {9e-15}, made_up(10e-12, calls, points));
    std::printf("axes: %zu slews and %zu loads after %d rounds, %d calls and %d points\n", bent.slews.size(),
                bent.loads.size(), bent.rounds, calls, points);
    CHECK(bent.loads == loads);
    CHECK(bent.slews.size() > slews.size());
    CHECK(std::find(bent.slews.begin(), bent.slews.end(), 120e-12) != bent.slews.end());
    CHECK(std::is_sorted(bent.slews.begin(), bent.slews.end()));
    CHECK(bent.rounds >= 1);
    CHECK(bent.rounds <= kAxisRounds);
    for (auto& check : bent.checks) CHECK(check.solver > 0);

    // A round limit of one stops after the first additions, and an axis of one point fails
    calls = points = 0;
    auto once = refine_axes(slews, loads, kSlews, kLoads, {}, {}, made_up(10e-12, calls, points), 1);
    CHECK(once.rounds == 1);
    CHECK(calls == 1);
    CHECK_THROWS_AS(refine_axes({40e-12}, loads, kSlews, kLoads, {}, {}, made_up(0, calls, points)), Error);

    // Runs that give the wrong count fail
    auto short_run = [](const std::vector<std::pair<double, double>>&) { return std::vector<ZeroSkew>(1); };
    CHECK_THROWS_AS(refine_axes(slews, loads, kSlews, kLoads, {}, {}, short_run), Error);
}
