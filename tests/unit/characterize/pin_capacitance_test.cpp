// Root search of the pin capacitance on made-up compositions
#include "characterize/pin_capacitance.hpp"
#include "common/error.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>

using namespace pifan;
using namespace pifan::characterize;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

// A driver whose delay grows as the square root of C and a cell whose delay grows with its
// input slew, bent enough that the secant needs several steps
Composition made_up(double capacitance) {
    double femtofarads = capacitance * 1e15;
    Composition composition;
    composition.capacitance = capacitance;
    composition.driver_delay = (4 + 9 * std::sqrt(femtofarads)) * 1e-12;
    composition.driver_slew = (6 + 30 * femtofarads * femtofarads) * 1e-12;
    composition.cell_delay = 12e-12 + 0.2 * composition.driver_slew;
    return composition;
}

double delay_at(double femtofarads) { return made_up(femtofarads * 1e-15).delay(); }

const char* kWhere = "INV_PIN A rise []";

}  // namespace

TEST_CASE("The root of a made-up composition is found between C50 and the full charge", "[characterize][capacitance]") {
    double root = 0.4937e-15;
    auto result = solve_capacitance(made_up, made_up(root).delay(), 0.456e-15, 0.615e-15, kWhere);
    std::printf("pin capacitance: root %.6g fF in %d steps and %d evaluations\n", result.root.capacitance * 1e15,
                result.steps, result.evaluations);
    CHECK(result.root.capacitance == Approx(root).epsilon(1e-3));
    CHECK(std::abs(result.root.delay() - made_up(root).delay()) <= kRootDelay);
    CHECK(result.widenings == 0);
    CHECK(result.steps >= 2);

    // The composition at the root is the one the search evaluated there
    auto again = made_up(result.root.capacitance);
    CHECK(result.root.driver_delay == again.driver_delay);
    CHECK(result.root.driver_slew == again.driver_slew);
    CHECK(result.root.cell_delay == again.cell_delay);
}

TEST_CASE("A root outside the start moves the nearer end out, on either side", "[characterize][capacitance]") {
    // Below C50 by less than a factor of 1.5, and above the full charge by more than 1.5 but less than 2.25
    for (double root : {0.40, 1.1}) {
        auto result = solve_capacitance(made_up, delay_at(root), 0.456e-15, 0.615e-15, kWhere);
        std::printf("pin capacitance: root %.6g fF after %d widenings\n", result.root.capacitance * 1e15,
                    result.widenings);
        // 0.01 ps of delay is about 0.2% of C here
        CHECK(result.root.capacitance * 1e15 == Approx(root).epsilon(3e-3));
        CHECK(std::abs(result.root.delay() - delay_at(root)) <= kRootDelay);
        CHECK(result.widenings == (root < 0.456 ? 1 : 2));
    }

    // Just inside and just outside three widenings
    double reach = 0.615 * std::pow(kBracketFactor, 3);
    CHECK(solve_capacitance(made_up, delay_at(reach * 0.999), 0.456e-15, 0.615e-15, kWhere).widenings == 3);
    CHECK_THROWS_WITH(solve_capacitance(made_up, delay_at(reach * 1.001), 0.456e-15, 0.615e-15, kWhere),
                      ContainsSubstring("not bracketed"));
}

TEST_CASE("T_true outside any bracket fails naming the pin", "[characterize][capacitance]") {
    for (double target : {delay_at(0.456 / 4), delay_at(0.615 * 4)}) {
        CHECK_THROWS_WITH(solve_capacitance(made_up, target, 0.456e-15, 0.615e-15, kWhere),
                          ContainsSubstring(kWhere) && ContainsSubstring("not bracketed"));
    }
    CHECK_THROWS_WITH(solve_capacitance(made_up, delay_at(0.40), 0.456e-15, 0.615e-15, kWhere, 0),
                      ContainsSubstring("after 0 widenings"));
}

TEST_CASE("A count of steps just too small fails", "[characterize][capacitance]") {
    double target = delay_at(0.52);
    auto result = solve_capacitance(made_up, target, 0.456e-15, 0.615e-15, kWhere);
    REQUIRE(result.steps >= 2);
    CHECK(solve_capacitance(made_up, target, 0.456e-15, 0.615e-15, kWhere, kBracketWidenings, result.steps)
              .root.capacitance == result.root.capacitance);
    CHECK_THROWS_WITH(
        solve_capacitance(made_up, target, 0.456e-15, 0.615e-15, kWhere, kBracketWidenings, result.steps - 1),
        ContainsSubstring(kWhere) && ContainsSubstring("steps"));
}

TEST_CASE("A composition that is not a number, or a bracket that is not one, fails", "[characterize][capacitance]") {
    auto broken = [](double capacitance) {
        auto composition = made_up(capacitance);
        if (capacitance > 0.5e-15) composition.cell_delay = std::nan("");
        return composition;
    };
    CHECK_THROWS_WITH(solve_capacitance(broken, delay_at(0.49), 0.456e-15, 0.615e-15, kWhere),
                      ContainsSubstring("not a number"));
    CHECK_THROWS_AS(solve_capacitance(made_up, delay_at(0.49), 0, 0.615e-15, kWhere), Error);
    CHECK_THROWS_AS(solve_capacitance(made_up, std::nan(""), 0.456e-15, 0.615e-15, kWhere), Error);
}

TEST_CASE("C50 above the full charge brackets the same root as below it", "[characterize][capacitance]") {
    // XOR2xp5_R B rising with A low at 0.80 V: the output first moves the wrong way, and C50
    // (0.8324 fF) lies above the full charge (0.8259 fF)
    double target = delay_at(0.49);
    auto ordered = solve_capacitance(made_up, target, 0.456e-15, 0.615e-15, kWhere);
    auto swapped = solve_capacitance(made_up, target, 0.615e-15, 0.456e-15, kWhere);
    CHECK(swapped.root.capacitance == ordered.root.capacitance);

    // The case itself: ends 0.0022 fF apart and the root 10.6 of those widths above them, which
    // widening by a factor of the value reaches in one step
    double xor_root = 0.8553;
    auto narrow = solve_capacitance(made_up, delay_at(xor_root), 0.8324e-15, 0.8302e-15, kWhere);
    std::printf("pin capacitance: from 0.8302 and 0.8324 fF, root %.6g fF after %d widenings\n",
                narrow.root.capacitance * 1e15, narrow.widenings);
    CHECK(narrow.root.capacitance * 1e15 == Approx(xor_root).epsilon(3e-3));
    CHECK(narrow.widenings == 1);

    // Ends that meet are moved apart by a widening
    auto equal = solve_capacitance(made_up, target, 0.45e-15, 0.45e-15, kWhere);
    std::printf("pin capacitance: from equal ends, root %.6g fF\n", equal.root.capacitance * 1e15);
    CHECK(equal.root.capacitance * 1e15 == Approx(0.49).epsilon(3e-3));
}

TEST_CASE("An aim with no root in reach fails naming the pin and the aim", "[characterize][capacitance]") {
    RootAim never{[](const Composition&) { return 1.0; }, kRootDelay, "the arrival",
                  [](const Composition&) { return std::string("an arrival 1 s late"); }};
    CHECK_THROWS_WITH(find_capacitance(made_up, never, 0.456e-15, 0.615e-15, kWhere),
                      ContainsSubstring(kWhere) && ContainsSubstring("the arrival is not bracketed"));
}
