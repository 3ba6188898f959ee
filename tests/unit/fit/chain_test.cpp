// Chains and the chain model on synthetic data
#include "common/error.hpp"
#include "fit/chain.hpp"
#include "fit/chain_model.hpp"
#include "fit/chain_steps.hpp"

#include <Eigen/Dense>
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>

using namespace pifan;
using namespace pifan::fit;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string case_path(const std::string& name) { return std::string(PIFAN_SOURCE_DIR) + "/tests/cases/fit/" + name; }

// The sizing document's chain at its least-delay sizes
Chain document_chain() {
    double f = std::pow(1920.0, 0.2);
    Chain chain;
    chain.name = "document";
    chain.driver_fanout = 4;
    chain.sizes = {1, f, f * f / 5, f * f * f / 5, f * f * f * f / 15};
    chain.branching = {1, 5, 1, 3};
    chain.load = 128;
    return chain;
}

SupplyFit law() {
    SupplyFit supply;
    supply.kd = 7e-12;
    supply.von = 0.33;
    supply.alpha = 1.3;
    return supply;
}

// Samples of d = a + b f + c p + e sqrt(p f), in seconds
std::vector<StageSample> samples(double a, double b, double c, double e) {
    std::vector<StageSample> out;
    for (double p : {1.0, 2.0, 4.0, 8.0, 12.0})
        for (double f : {1.0, 2.0, 4.0, 6.0, 8.0, 12.0})
            out.push_back({p, f, (a + b * f + c * p + e * std::sqrt(p * f)) * 1e-12});
    return out;
}

}  // namespace

TEST_CASE("Stage fanouts and chain capacitance against their formulas", "[fit][chain]") {
    auto chain = document_chain();
    auto fanouts = stage_fanouts(chain);
    REQUIRE(fanouts.size() == 5);
    for (double f : fanouts) CHECK(f == Approx(std::pow(1920.0, 0.2)).epsilon(1e-12));

    // (1 + c) sum x + 4 x3 + 2 x5 + C_L, with the sizes rounded as 1, 4.536, 4.115, 18.66, 28.22
    double c = 0.75;
    double sum = 0;
    for (double x : chain.sizes) sum += x;
    double by_hand = (1 + c) * sum + 4 * chain.sizes[2] + 2 * chain.sizes[4] + 128;
    CHECK(chain_capacitance(chain, c) == Approx(by_hand).epsilon(1e-12));
    CHECK(chain_capacitance(chain, c) == Approx(1.75 * 56.53 + 16.46 + 56.44 + 128).epsilon(1e-3));

    // Without branching every stage drives the next alone
    Chain plain{"plain", 2, {1, 3}, {}, 12, 1};
    CHECK(stage_fanouts(plain) == std::vector<double>{3, 4});
    CHECK(chain_capacitance(plain, 0.5) == Approx(1.5 * 4 + 12));
}

TEST_CASE("Garbled chains stop", "[fit][chain]") {
    auto chain = document_chain();
    auto zero = chain;
    zero.sizes[2] = 0;
    CHECK_THROWS_WITH(stage_fanouts(zero), ContainsSubstring("not positive"));
    auto no_load = chain;
    no_load.load = 0;
    CHECK_THROWS_WITH(stage_fanouts(no_load), ContainsSubstring("load"));
    auto low = chain;
    low.branching[1] = 0.9;
    CHECK_THROWS_WITH(stage_fanouts(low), ContainsSubstring("below 1"));
    auto short_list = chain;
    short_list.branching.pop_back();
    CHECK_THROWS_WITH(stage_fanouts(short_list), ContainsSubstring("branchings"));
    auto no_driver = chain;
    no_driver.driver_fanout = -1;
    CHECK_THROWS_WITH(stage_fanouts(no_driver), ContainsSubstring("driver fanout"));
    Chain empty{"empty", 2, {}, {}, 4, 1};
    CHECK_THROWS_WITH(stage_fanouts(empty), ContainsSubstring("no stage"));
    auto not_a_number = chain;
    not_a_number.sizes[1] = std::nan("");
    CHECK_THROWS_AS(stage_fanouts(not_a_number), Error);
}

TEST_CASE("Chain lists read, and garbled ones stop", "[fit][chain]") {
    auto cases = read_chain_cases(case_path("chains_good.toml"));
    REQUIRE(cases.size() == 2);
    CHECK(cases[1].chain.branching == std::vector<double>{1, 3});
    CHECK(cases[1].chain.load_fanout == 2);
    CHECK(cases[1].supplies == std::vector<double>{0.70, 0.55});
    CHECK(cases[0].chain.load_fanout == 1);

    std::printf("chain lists: each garbled list must stop\n");
    CHECK_THROWS_WITH(read_chain_cases(case_path("chains_zero_size.toml")), ContainsSubstring("not positive"));
    CHECK_THROWS_WITH(read_chain_cases(case_path("chains_no_load.toml")), ContainsSubstring("load are needed"));
    CHECK_THROWS_WITH(read_chain_cases(case_path("chains_low_branching.toml")), ContainsSubstring("below 1"));
    CHECK_THROWS_WITH(read_chain_cases(case_path("chains_unknown_key.toml")), ContainsSubstring("unknown key"));
    CHECK_THROWS_AS(read_chain_cases(case_path("chains_garbled.toml")), Error);
    CHECK_THROWS_WITH(read_chain_cases(case_path("missing.toml")), ContainsSubstring("missing"));

    // The project's own list reads, and every chain in it is inside 1 to 24
    for (auto& one : read_chain_cases(std::string(PIFAN_SOURCE_DIR) + "/configs/chains.toml"))
        for (double f : stage_fanouts(one.chain)) CHECK((f >= 1 && f <= 24));
}

TEST_CASE("Chain model fit recovers its coefficients at each supply and keeps to its range", "[fit][chain]") {
    // Coefficients at 0.45 and 0.9 V that differ from the law's ratio of those at 0.7 V
    auto factor = [&](double vdd) { return law().predict(vdd) / law().predict(0.7); };
    std::vector<SupplySamples> sweeps{{0.7, samples(2.9, 1.3, 0.4, 1.7)},
                                      {0.45, samples(3.2 * factor(0.45), 1.1 * factor(0.45), 0.8 * factor(0.45),
                                                     1.6 * factor(0.45))},
                                      {0.9, samples(2.3 * factor(0.9), 2.0 * factor(0.9), 0.2 * factor(0.9),
                                                    1.6 * factor(0.9))}};
    auto model = fit_chain_model(sweeps, 0.7, law());
    auto nominal = model.nominal_coefficients();
    CHECK(nominal[0] == Approx(2.9e-12).epsilon(1e-9));
    CHECK(nominal[1] == Approx(1.3e-12).epsilon(1e-9));
    CHECK(nominal[2] == Approx(0.4e-12).epsilon(1e-9));
    CHECK(nominal[3] == Approx(1.7e-12).epsilon(1e-9));
    CHECK(model.lowest_fanout == 1);
    CHECK(model.highest_fanout == 12);
    CHECK(model.lowest_vdd == 0.45);
    CHECK(model.highest_vdd == 0.9);
    REQUIRE(model.fits.size() == 3);
    CHECK(model.fits.front().vdd == 0.45);

    // At a swept supply the model is that supply's own fit
    CHECK(model.stage(4, 4, 0.7) == Approx((2.9 + 1.3 * 4 + 0.4 * 4 + 1.7 * 4) * 1e-12));
    CHECK(model.stage(4, 4, 0.45) == Approx((3.2 + 1.1 * 4 + 0.8 * 4 + 1.6 * 4) * 1e-12 * factor(0.45)));
    CHECK(model.stage(2, 8, 0.9) == Approx((2.3 + 2.0 * 8 + 0.2 * 2 + 1.6 * 4) * 1e-12 * factor(0.9)));

    // Between them each coefficient over the law's ratio is linear: a at 0.575 V is midway
    auto between = model.coefficients(0.575);
    CHECK(between[0] == Approx(0.5 * (3.2 + 2.9) * 1e-12 * factor(0.575)));
    CHECK(between[2] == Approx(0.5 * (0.8 + 0.4) * 1e-12 * factor(0.575)));

    // Partial derivatives against central differences, off the swept supplies too
    double h = 1e-6;
    for (double vdd : {0.55, 0.62, 0.8}) {
        CHECK(model.stage_by_driver(3, 5, vdd) ==
              Approx((model.stage(3 + h, 5, vdd) - model.stage(3 - h, 5, vdd)) / (2 * h)).epsilon(1e-6));
        CHECK(model.stage_by_fanout(3, 5, vdd) ==
              Approx((model.stage(3, 5 + h, vdd) - model.stage(3, 5 - h, vdd)) / (2 * h)).epsilon(1e-6));
        auto slopes = model.coefficient_slopes(vdd);
        auto up = model.coefficients(vdd + h), down = model.coefficients(vdd - h);
        for (size_t k = 0; k < 4; ++k) CHECK(slopes[k] == Approx((up[k] - down[k]) / (2 * h)).epsilon(1e-5));
    }

    // A chain's delay is the sum of its stages, each driven by the one before
    Chain plain{"plain", 2, {1, 3}, {}, 12, 1};
    CHECK(model.delay(plain, 0.7) == Approx(model.stage(2, 3, 0.7) + model.stage(3, 4, 0.7)));

    // Just inside and just past each end of the range
    CHECK_NOTHROW(model.stage(1, 12, 0.7));
    CHECK_THROWS_WITH(model.stage(1, 12.01, 0.7), ContainsSubstring("fanout of 12.01 is outside"));
    CHECK_THROWS_WITH(model.stage(0.99, 4, 0.7), ContainsSubstring("driver fanout"));
    CHECK_NOTHROW(model.stage(4, 4, 0.45));
    CHECK_THROWS_WITH(model.stage(4, 4, 0.449), ContainsSubstring("supply"));
    CHECK_THROWS_WITH(model.stage(4, 4, 0.901), ContainsSubstring("supply"));
    Chain wide{"wide", 2, {1, 14}, {}, 28, 1};
    CHECK_THROWS_AS(model.delay(wide, 0.7), Error);
}

TEST_CASE("The stage fit weighs relative errors alike", "[fit][chain]") {
    // With the light stages 10% slow, the fit's sum of squared relative errors is no
    // larger than that of a plain least-squares fit in seconds
    auto data = samples(2.9, 1.3, 0.4, 1.7);
    for (auto& sample : data)
        if (sample.fanout <= 2) sample.delay *= 1.1;
    std::vector<double> residuals;
    fit_stage(data, &residuals);
    Eigen::MatrixXd design(data.size(), 4);
    Eigen::VectorXd target(data.size());
    for (size_t k = 0; k < data.size(); ++k) {
        auto row = ChainModel::basis(data[k].driver, data[k].fanout);
        for (size_t j = 0; j < 4; ++j) design(k, j) = row[j];
        target[k] = data[k].delay;
    }
    Eigen::VectorXd plain = design.colPivHouseholderQr().solve(target);
    double relative = 0, plain_relative = 0;
    for (size_t k = 0; k < data.size(); ++k) {
        relative += std::pow(residuals[k] / data[k].delay, 2);
        plain_relative += std::pow((design.row(k).dot(plain) - data[k].delay) / data[k].delay, 2);
    }
    std::printf("stage fit: squared relative errors %.4g, plain least squares %.4g\n", relative, plain_relative);
    CHECK(relative <= plain_relative);
    CHECK(relative < 0.9 * plain_relative);
}

TEST_CASE("Chain model fit refuses too few or bad samples", "[fit][chain]") {
    std::vector<StageSample> two{{1, 1, 5e-12}, {2, 2, 7e-12}, {1, 2, 6e-12}, {2, 1, 6e-12}};
    CHECK_THROWS_WITH(fit_stage(two), ContainsSubstring("three distinct"));
    std::vector<StageSample> three{{1, 1, 5e-12}, {2, 2, 7e-12}, {4, 4, 12e-12}};
    CHECK_THROWS_WITH(fit_stage(three), ContainsSubstring("all four"));
    auto bad = samples(2.9, 1.3, 0.4, 1.7);
    bad[3].delay = std::nan("");
    CHECK_THROWS_AS(fit_stage(bad), Error);
    bad[3].delay = -1e-12;
    CHECK_THROWS_AS(fit_stage(bad), Error);

    // A model needs a sweep at its nominal supply, and one sweep a supply
    std::vector<SupplySamples> off{{0.6, samples(2.9, 1.3, 0.4, 1.7)}};
    CHECK_THROWS_WITH(fit_chain_model(off, 0.7, law()), ContainsSubstring("nominal"));
    std::vector<SupplySamples> twice{{0.7, samples(2.9, 1.3, 0.4, 1.7)}, {0.7, samples(2.9, 1.3, 0.4, 1.7)}};
    CHECK_THROWS_AS(fit_chain_model(twice, 0.7, law()), Error);
    CHECK_THROWS_AS(fit_chain_model({}, 0.7, law()), Error);
}

TEST_CASE("Chain checks just past 10%, and the worst in both orders", "[fit][chain]") {
    CHECK(ChainCheck{"a", 109.99e-12, 100e-12}.ratio() <= 1.0);
    CHECK(ChainCheck{"a", 110.01e-12, 100e-12}.ratio() > 1.0);
    CHECK(ChainCheck{"a", 90.01e-12, 100e-12}.ratio() <= 1.0);
    CHECK(ChainCheck{"a", 89.99e-12, 100e-12}.ratio() > 1.0);
    CHECK(ChainCheck{"a", 110e-12, 100e-12}.error_percent() == Approx(10));
    CHECK(ChainCheck{"a", 90e-12, 100e-12}.error_percent() == Approx(-10));

    // A missing simulation or prediction never passes
    CHECK(ChainCheck{"a", 100e-12, 0}.ratio() > 1.0);
    CHECK(ChainCheck{"a", std::nan(""), 100e-12}.ratio() > 1.0);
    CHECK(ChainCheck{"a", 0, 100e-12}.ratio() > 1.0);

    ChainCheck small{"small", 103e-12, 100e-12}, large{"large", 92e-12, 100e-12};
    CHECK(worst(std::vector<ChainCheck>{small, large})->name == "large");
    CHECK(worst(std::vector<ChainCheck>{large, small})->name == "large");
    CHECK(worst(std::vector<ChainCheck>{}) == nullptr);
}

TEST_CASE("The document's model over a chain against its formula", "[fit][chain]") {
    FanoutFit fanout;
    fanout.tp0 = 2e-12;
    fanout.gamma = 0.5;
    Chain plain{"plain", 2, {1, 3}, {}, 12, 1};
    // 2 (1 + 3 / 0.5) + 2 (1 + 4 / 0.5) = 14 + 18 ps at the nominal supply
    CHECK(document_delay(fanout, law(), 0.7, plain, 0.7) == Approx(32e-12));
    CHECK(document_delay(fanout, law(), 0.7, plain, 0.55) ==
          Approx(32e-12 * law().predict(0.55) / law().predict(0.7)));
}

TEST_CASE("The energy check is 10%, just past it both ways, and catches a dropped branch term", "[fit][chain]") {
    CHECK(EnergyCheck{109.99e-15, 100e-15}.passed());
    CHECK_FALSE(EnergyCheck{110.01e-15, 100e-15}.passed());
    CHECK(EnergyCheck{90.01e-15, 100e-15}.passed());
    CHECK_FALSE(EnergyCheck{89.99e-15, 100e-15}.passed());
    CHECK_FALSE(EnergyCheck{100e-15, 0}.passed());
    CHECK_FALSE(EnergyCheck{std::nan(""), 100e-15}.passed());

    // A simulation that matches the model with the branch inputs fails the model without them
    auto chain = document_chain();
    double unit = 0.615e-15, vdd = 0.7, c = 0.767;
    double with_branches = chain_supply_capacitance(chain, c) * unit * vdd * vdd;
    auto plain = chain;
    plain.branching.clear();
    double without = chain_supply_capacitance(plain, c) * unit * vdd * vdd;
    std::printf("energy: %.4g fJ with the branch inputs, %.4g fJ without\n", with_branches * 1e15, without * 1e15);
    double simulated = 1.02 * with_branches;
    CHECK(EnergyCheck{with_branches, simulated}.passed());
    CHECK_FALSE(EnergyCheck{without, simulated}.passed());
    CHECK_FALSE(EnergyCheck{2 * with_branches, simulated}.passed());
    CHECK_FALSE(EnergyCheck{0.5 * with_branches, simulated}.passed());
}
