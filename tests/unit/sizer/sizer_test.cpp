// Chain sizer against closed forms and brute force
#include "common/error.hpp"
#include "sizer/sizer.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>

using namespace pifan;
using namespace pifan::sizer;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// The document's model: tp0 (1 + f / gamma), over V / (V - V_TE), in a wide range
fit::ChainModel document_model(double tp0, double gamma) {
    fit::ChainModel model;
    model.fits = {{2.5, {tp0, tp0 / gamma, 0, 0}}};
    model.nominal_vdd = 2.5;
    model.supply.kd = 1e-12;
    model.supply.von = 0.5;
    model.supply.alpha = 1;
    model.lowest_fanout = 1e-3;
    model.highest_fanout = 1e6;
    model.highest_ratio = 1e6;
    model.lowest_vdd = 0.6;
    model.highest_vdd = 2.5;
    return model;
}

// A chain model with a driver term and fits at three supplies, of the order of INVx1's
fit::ChainModel chain_model() {
    fit::ChainModel model;
    model.nominal_vdd = 0.7;
    model.supply.kd = 7.17e-12;
    model.supply.von = 0.333;
    model.supply.alpha = 1.333;
    auto at = [&](double vdd, fit::Coefficients shape) {
        for (auto& value : shape) value *= 1e-12 * model.supply_factor(vdd);
        return fit::SupplyCoefficients{vdd, shape};
    };
    model.fits = {at(0.45, {3.2, 1.1, 0.78, 1.63}), at(0.7, {2.9, 1.34, 0.37, 1.75}), at(0.9, {2.3, 1.98, 0.21, 1.57})};
    model.lowest_fanout = 1;
    model.highest_fanout = 12;
    model.highest_ratio = 8;
    model.lowest_vdd = 0.45;
    model.highest_vdd = 0.9;
    return model;
}

Problem document_problem() {
    Problem problem;
    problem.name = "document";
    problem.stages = 5;
    problem.branching = {1, 5, 1, 3};
    problem.driver_fanout = 1;
    problem.load = 128;
    problem.self_load = 1.11;
    problem.branch_energy = false;
    problem.reference_vdd = 2.5;
    problem.energy_cut = 0.3;
    return problem;
}

Problem two_stage(double cut) {
    Problem problem;
    problem.name = "two_stage";
    problem.stages = 2;
    problem.driver_fanout = 4;
    problem.load = 8;
    problem.self_load = 0.77;
    problem.reference_vdd = 0.7;
    problem.energy_cut = cut;
    return problem;
}

}  // namespace

TEST_CASE("Sizes alone with no limit give the closed form of the document's model", "[sizer]") {
    auto model = document_model(1e-12, 1.11);
    auto problem = document_problem();
    auto design = least_delay(model, problem);
    double total = 128.0 * 5 * 3, f = std::pow(total, 0.2);
    std::printf("closed form: F = %g, f = %.6g, D = %.6g tp0; sizer D = %.6g tp0 in %d evaluations\n", total, f,
                5 * (1 + f / 1.11), design.delay / 1e-12, design.evaluations);
    CHECK(design.delay == Approx(5 * 1e-12 * (1 + f / 1.11)).epsilon(1e-9));
    auto fanouts = fit::stage_fanouts(design.chain(problem));
    for (double stage_fanout : fanouts) CHECK(stage_fanout == Approx(f).epsilon(1e-5));
    CHECK(design.sizes[0] == 1);
    CHECK(design.penalty == 0);

    // E = V^2 ((1 + gamma) sum x + C_L) without the branch term, and with it
    double sum = 0;
    for (double x : design.sizes) sum += x;
    CHECK(design.energy == Approx(6.25 * (2.11 * sum + 128)).epsilon(1e-12));
    auto counted = problem;
    counted.branch_energy = true;
    CHECK(energy(counted, design.sizes, 2.5) ==
          Approx(6.25 * (2.11 * sum + 4 * design.sizes[2] + 2 * design.sizes[4] + 128)).epsilon(1e-12));
}

TEST_CASE("An energy limit on two stages matches a brute-force grid within 0.1%", "[sizer]") {
    auto model = chain_model();
    auto problem = two_stage(0.1);
    auto least = least_delay(model, problem);
    double limit = 0.9 * least.energy;

    // Sizes alone: x2 over a fine grid in logs, with both fanouts (x2 and 8 / x2) in 1 to 12
    auto x2_at = [](int k, int steps) { return std::exp(std::log(8.0) * k / steps); };
    double best = std::numeric_limits<double>::infinity();
    for (int k = 0; k <= 200000; ++k) {
        double x2 = x2_at(k, 200000);
        if (energy(problem, {1, x2}, 0.7) > limit) continue;
        best = std::min(best, model.delay(fit::Chain{"grid", 4, {1, x2}, {}, 8, 1}, 0.7));
    }
    auto sized = size_chain(model, problem, Mode::sizes);
    REQUIRE(sized.feasible);
    std::printf("two stages, sizes: grid %.6g ps, sizer %.6g ps at x2 = %.5g\n", best * 1e12, sized.delay * 1e12,
                sized.sizes[1]);
    CHECK(sized.delay == Approx(best).epsilon(1e-3));
    CHECK(sized.delay >= best * (1 - 1e-6));
    CHECK(sized.energy <= limit);
    CHECK(sized.energy >= limit * (1 - 1e-6));

    // Both: x2 and the supply over a grid
    best = std::numeric_limits<double>::infinity();
    for (int i = 0; i <= 1500; ++i)
        for (int j = 0; j <= 1500; ++j) {
            double x2 = x2_at(i, 1500), vdd = 0.45 + 0.45 * j / 1500.0;
            if (energy(problem, {1, x2}, vdd) > limit) continue;
            best = std::min(best, model.delay(fit::Chain{"grid", 4, {1, x2}, {}, 8, 1}, vdd));
        }
    auto both = size_chain(model, problem, Mode::both);
    REQUIRE(both.feasible);
    std::printf("two stages, both: grid %.6g ps, sizer %.6g ps at x2 = %.5g, %.5g V\n", best * 1e12,
                both.delay * 1e12, both.sizes[1], both.vdd);
    CHECK(both.delay == Approx(best).epsilon(1e-3));
    CHECK(both.delay <= sized.delay * (1 + 1e-9));

    // The supply alone scales E as V^2
    auto supply = size_chain(model, problem, Mode::supply);
    CHECK(supply.vdd == Approx(0.7 * std::sqrt(0.9)));
    CHECK(supply.energy == Approx(limit));
    CHECK(supply.sizes == least.sizes);
}

TEST_CASE("An energy cut just past the feasible one gives no design", "[sizer]") {
    auto model = chain_model();
    auto problem = document_problem();
    problem.driver_fanout = 4;
    problem.self_load = 0.77;
    problem.branch_energy = true;
    problem.reference_vdd = 0.7;
    auto least = least_delay(model, problem);

    // Scan for the first cut, in steps of 0.001, that no design inside the range meets
    double floor_cut = 0;
    for (double cut = 0.001; cut < 0.99; cut += 0.001) {
        problem.energy_cut = cut;
        if (!size_chain(model, problem, Mode::sizes).feasible) {
            floor_cut = cut;
            break;
        }
    }
    REQUIRE(floor_cut > 0);
    problem.energy_cut = floor_cut - 0.001;
    CHECK(size_chain(model, problem, Mode::sizes).feasible);
    problem.energy_cut = floor_cut;
    auto refused = size_chain(model, problem, Mode::sizes);
    std::printf("energy cut: %.3f is met, %.3f is not (%s)\n", floor_cut - 0.001, floor_cut, refused.note.c_str());
    CHECK_FALSE(refused.feasible);
    CHECK(refused.sizes.empty());
    CHECK_THAT(refused.note, ContainsSubstring("no design inside the model's range"));

    // The supply alone stops at the bottom of the supply range
    problem.energy_cut = 1 - std::pow(0.45 / 0.7, 2) - 0.001;
    CHECK(size_chain(model, problem, Mode::supply).feasible);
    problem.energy_cut = 1 - std::pow(0.45 / 0.7, 2) + 0.001;
    auto low = size_chain(model, problem, Mode::supply);
    CHECK_FALSE(low.feasible);
    CHECK(low.sizes.empty());
    (void)least;
}

TEST_CASE("The best of two designs with unequal delays, in both orders", "[sizer]") {
    Design fast, slow, lean;
    fast.feasible = slow.feasible = lean.feasible = true;
    fast.delay = 90e-12;
    slow.delay = 95e-12;
    fast.energy = slow.energy = 100;
    CHECK(best_design({fast, slow})->delay == 90e-12);
    CHECK(best_design({slow, fast})->delay == 90e-12);

    // Equal delays go to the smaller energy, in both orders
    lean = fast;
    lean.energy = 80;
    CHECK(best_design({fast, lean})->energy == 80);
    CHECK(best_design({lean, fast})->energy == 80);

    // A design that is not feasible never wins, and none gives null
    Design refused;
    refused.delay = 10e-12;
    CHECK(best_design({refused, slow})->delay == 95e-12);
    CHECK(best_design({refused}) == nullptr);
}

TEST_CASE("Garbled chains stop the sizer", "[sizer]") {
    auto model = document_model(1e-12, 1.11);
    auto low = document_problem();
    low.branching[1] = 0.8;
    CHECK_THROWS_WITH(least_delay(model, low), ContainsSubstring("below 1"));
    auto no_load = document_problem();
    no_load.load = 0;
    CHECK_THROWS_WITH(least_delay(model, no_load), ContainsSubstring("load"));
    for (double cut : {-0.1, 1.0, 1.5}) {
        auto bad = document_problem();
        bad.energy_cut = cut;
        CHECK_THROWS_WITH(size_chain(model, bad, Mode::sizes), ContainsSubstring("energy cut"));
    }
    auto count = document_problem();
    count.branching.pop_back();
    CHECK_THROWS_WITH(least_delay(model, count), ContainsSubstring("branchings"));
    auto none = document_problem();
    none.stages = 0;
    CHECK_THROWS_AS(least_delay(model, none), Error);
}

TEST_CASE("The sizer keeps each stage within the neighbour ratio of its driver", "[sizer]") {
    // Driven at fanout 1 into a load of 150, stage 1 would fan out about 10 with no ratio,
    // so the ratio of 8 to the driver holds it at 8
    auto model = chain_model();
    model.highest_fanout = 24;
    Problem problem;
    problem.name = "ratio";
    problem.stages = 2;
    problem.driver_fanout = 1;
    problem.load = 150;
    problem.self_load = 0.77;
    problem.reference_vdd = 0.7;
    auto least = least_delay(model, problem);
    auto fanouts = fit::stage_fanouts(least.chain(problem));
    std::printf("ratio: least delay at fanouts %.4f and %.4f from a driver at 1\n", fanouts[0], fanouts[1]);
    CHECK(fanouts[0] <= 8 * (1 + 1e-9));
    CHECK(fanouts[0] >= 8 * (1 - 1e-6));

    // Against every x2 on a fine grid that keeps to the ranges: x2 from 150 / 24 to 8
    double best = std::numeric_limits<double>::infinity();
    for (int k = 0; k <= 100000; ++k) {
        double x2 = 150.0 / 24 + (8 - 150.0 / 24) * k / 100000.0;
        best = std::min(best, model.delay(fit::Chain{"grid", 1, {1, x2}, {}, 150, 1}, 0.7));
    }
    auto free_model = model;
    free_model.highest_ratio = 1e6;
    auto free = least_delay(free_model, problem);
    std::printf("ratio: with no ratio stage 1 would fan out %.4f\n", free.sizes[1]);
    CHECK(free.sizes[1] > 8.5);
    CHECK(least.delay == Approx(best).epsilon(1e-3));
    CHECK(least.delay >= best * (1 - 1e-9));

    // A single stage past the ratio has no design inside the range
    problem.stages = 1;
    problem.load = 9;
    CHECK_THROWS_AS(least_delay(model, problem), Error);
}
