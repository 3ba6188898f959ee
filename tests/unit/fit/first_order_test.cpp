// First-order model fits on synthetic data
#include "common/error.hpp"
#include "fit/first_order.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <limits>

using namespace pifan;
using namespace pifan::fit;
using Catch::Approx;

TEST_CASE("fanout fit recovers tp0 and gamma", "[fit]") {
    // tp0 = 4.4 ps, gamma = 2.4
    std::vector<double> fanouts{1, 2, 3, 4, 6, 8}, delays;
    for (double f : fanouts) delays.push_back(4.4e-12 * (1 + f / 2.4));
    auto fit = fit_fanout(fanouts, delays);
    CHECK(fit.tp0 == Approx(4.4e-12).epsilon(1e-12));
    CHECK(fit.gamma == Approx(2.4).epsilon(1e-12));
    CHECK(fit.predict(10) == Approx(4.4e-12 * (1 + 10 / 2.4)).epsilon(1e-12));
    for (double r : fit.residuals) CHECK(std::abs(r) < 1e-24);
}

TEST_CASE("supply fit recovers Kd, Von and alpha_d", "[fit]") {
    double kd = 3.1e-12, von = 0.21, alpha = 1.42;
    std::vector<double> supplies, delays;
    for (double v = 0.45; v < 0.9001; v += 0.05) {
        supplies.push_back(v);
        delays.push_back(kd * v / std::pow(v - von, alpha));
    }
    auto fit = fit_supply(supplies, delays);
    CHECK(fit.kd == Approx(kd).epsilon(1e-6));
    CHECK(fit.von == Approx(von).epsilon(1e-6));
    CHECK(fit.alpha == Approx(alpha).epsilon(1e-6));
    CHECK(fit.predict(0.625) == Approx(kd * 0.625 / std::pow(0.625 - von, alpha)).epsilon(1e-6));
}

TEST_CASE("too few points and garbled inputs stop the fits", "[fit]") {
    CHECK_THROWS_AS(fit_fanout({1, 2}, {1e-12, 2e-12}), Error);
    CHECK_THROWS_AS(fit_fanout({1, 1, 1}, {1e-12, 2e-12, 3e-12}), Error);
    CHECK_THROWS_AS(fit_fanout({1, 2, 3}, {1e-12, 2e-12}), Error);
    double nan = std::numeric_limits<double>::quiet_NaN();
    CHECK_THROWS_AS(fit_fanout({1, 2, 3}, {1e-12, nan, 3e-12}), Error);
    CHECK_THROWS_AS(fit_fanout({1, 2, 3}, {1e-12, -2e-12, 3e-12}), Error);
    CHECK_THROWS_AS(fit_supply({0.5, 0.6, 0.7}, {3e-11, 2e-11, 1e-11}), Error);
    CHECK_THROWS_AS(fit_supply({0.5, 0.6, 0.7, 0.8}, {3e-11, nan, 1e-11, 9e-12}), Error);
    CHECK_THROWS_AS(fit_fanout({}, {}), Error);
}

TEST_CASE("held-out bound is 5% or 2 ps, just past each", "[fit]") {
    HeldOut slow{5, 100e-12 * (1 + 0.05 * 0.999), 100e-12};
    HeldOut slow_miss{5, 100e-12 * (1 + 0.05 * 1.001), 100e-12};
    HeldOut fast{0.7, 10e-12 + 2e-12 * 0.999, 10e-12};
    HeldOut fast_miss{0.7, 10e-12 - 2e-12 * 1.001, 10e-12};
    CHECK(slow.ratio() < 1);
    CHECK(slow_miss.ratio() > 1);
    CHECK(fast.ratio() < 1);
    CHECK(fast_miss.ratio() > 1);
    // The worst, with unequal errors in both orders
    CHECK(worst({slow, slow_miss})->predicted == slow_miss.predicted);
    CHECK(worst({slow_miss, slow})->predicted == slow_miss.predicted);
    CHECK(worst({}) == nullptr);
}

TEST_CASE("the solver's share of the budget is 3% or 1.2 ps, just past each", "[fit]") {
    // 3% of 100 ps, above and below
    CHECK(solver_share_ratio(102.99e-12, 100e-12) <= 1.0);
    CHECK(solver_share_ratio(103.01e-12, 100e-12) > 1.0);
    CHECK(solver_share_ratio(97.01e-12, 100e-12) <= 1.0);
    CHECK(solver_share_ratio(96.99e-12, 100e-12) > 1.0);
    // 1.2 ps under 40 ps
    CHECK(solver_share_ratio(11.19e-12, 10e-12) <= 1.0);
    CHECK(solver_share_ratio(11.21e-12, 10e-12) > 1.0);
    // A missing figure never passes
    CHECK(solver_share_ratio(10e-12, 0) > 1.0);
    CHECK(solver_share_ratio(std::nan(""), 10e-12) > 1.0);
}
