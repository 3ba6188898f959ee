// Worked example against hand calculations and the sizer
#include "common/error.hpp"
#include "example/worked_example.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdio>
#include <map>
#include <set>

using namespace pifan;
using namespace pifan::example;
using Catch::Approx;

namespace {

const Figure& find(const std::vector<Figure>& figures, const std::string& id) {
    for (const auto& figure : figures)
        if (figure.id == id) return figure;
    FAIL("no figure " << id);
    throw Error("unreachable");
}

bool names(const Figure& figure, CauseKind kind) {
    for (const auto& cause : figure.causes)
        if (cause.kind == kind) return true;
    return false;
}

}  // namespace

TEST_CASE("Hand calculations of the document's figures", "[example]") {
    auto figures = document_figures();

    // f = 1920^(1/5), printed 4.53
    double f = std::pow(128.0 * 5 * 3, 0.2);
    const auto& fanout = find(figures, "f");
    std::printf("f: printed %s, hand %.6f, recomputed %.6f\n", fanout.printed.c_str(), f, fanout.recomputed);
    CHECK(fanout.recomputed == Approx(f).epsilon(1e-12));

    // 4.5359 rounds to 4.54, so the printed 4.53 was cut
    CHECK_FALSE(rounds_to(f, 4.53, 2));
    CHECK(rounds_to(f, 4.54, 2));
    CHECK_FALSE(fanout.reproduces);
    CHECK(names(fanout, CauseKind::rounding));
    CHECK(fanout.alternative == Approx(4.53).epsilon(1e-12));

    // D_min with stage 1 as 1 + 1/gamma and f = 4.53 is the printed 22.23; as intended it is 25.43
    double slipped = (1 + 1 / 1.11) + 4 * (1 + 4.53 / 1.11);
    double intended = 5 * (1 + f / 1.11);
    const auto& least = find(figures, "dmin");
    std::printf("D_min: printed %s, with the slip %.4f, as intended %.4f, recomputed %.4f\n", least.printed.c_str(),
                slipped, intended, least.recomputed);
    CHECK(rounds_to(slipped, 22.23, 2));
    CHECK(rounds_to(intended, 25.43, 2));
    CHECK(least.recomputed == Approx(intended).epsilon(1e-12));
    CHECK_FALSE(least.reproduces);
    CHECK(least.alternative_reproduces);
    CHECK(least.alternative == Approx(slipped).epsilon(1e-12));
    CHECK(names(least, CauseKind::slip));
    CHECK(names(least, CauseKind::follows));

    // E = 2.5^2 (2.11 (1 + f + 0.2 f^2 + 0.2 f^3 + 0.07 f^4) + 128) at f = 4.53, with 0.07 for 1/15
    double sum = 1 + 4.53 + 0.2 * 4.53 * 4.53 + 0.2 * std::pow(4.53, 3) + 0.07 * std::pow(4.53, 4);
    double energy = 6.25 * (2.11 * sum + 128);
    double exact = 6.25 * (2.11 * (1 + f + f * f / 5 + std::pow(f, 3) / 5 + std::pow(f, 4) / 15) + 128);
    const auto& printed_energy = find(figures, "e");
    const auto& bracket = find(figures, "esum");
    std::printf("E: printed %s, hand with 0.07 %.4f, exact %.4f, recomputed %.4f\n", printed_energy.printed.c_str(),
                energy, exact, printed_energy.recomputed);
    CHECK(rounds_to(energy, 1561, 0));
    CHECK(printed_energy.recomputed == Approx(exact).epsilon(1e-12));
    CHECK_FALSE(printed_energy.reproduces);
    CHECK(bracket.alternative == Approx(energy / 6.25).epsilon(1e-12));
    CHECK(names(bracket, CauseKind::rounding));
    CHECK(names(printed_energy, CauseKind::follows));

    // Supply alone: V = 2.5 sqrt(0.7)
    const auto& supply = find(figures, "v_vdd");
    std::printf("(b) supply: printed %s, recomputed %.6f V\n", supply.printed.c_str(), supply.recomputed);
    CHECK(supply.recomputed == Approx(2.0917).margin(5e-5));
    CHECK(supply.recomputed == Approx(2.5 * std::sqrt(0.7)).epsilon(1e-12));
    CHECK(supply.reproduces);
}

TEST_CASE("Every figure that does not reproduce has a cause, and no other does", "[example]") {
    auto figures = document_figures();
    std::set<std::string> ids;
    int failed = 0;
    for (const auto& figure : figures) {
        CHECK(ids.insert(figure.id).second);
        CHECK_FALSE(figure.section.empty());
        CHECK(std::isfinite(figure.recomputed));
        CHECK(figure.reproduces == rounds_to(figure.recomputed, figure.printed_value, figure.digits));
        if (figure.reproduces) {
            CHECK(figure.causes.empty());
            CHECK(std::isnan(figure.alternative));
            continue;
        }
        ++failed;
        std::printf("%-24s printed %-8s recomputed %12.5f  alternative %12.5f  %zu cause(s)\n", figure.label.c_str(),
                    figure.printed.c_str(), figure.recomputed, figure.alternative, figure.causes.size());
        CHECK_FALSE(figure.causes.empty());
        CHECK(std::isfinite(figure.alternative));
        for (const auto& cause : figure.causes) CHECK_FALSE(cause.text.empty());
        if (figure.alternative_reproduces) CHECK(rounds_to(figure.alternative, figure.printed_value, figure.digits));
    }
    std::printf("%d of %zu figures do not reproduce\n", failed, figures.size());
    CHECK(failed > 0);

    // The only figure whose cause was not found is the note's penalty
    std::vector<std::string> unidentified;
    for (const auto& figure : figures)
        if (names(figure, CauseKind::unidentified)) unidentified.push_back(figure.id);
    CHECK(unidentified == std::vector<std::string>{"dp_note"});

    // Causes of four figures, each found in the code
    auto figure = [&](const std::string& id) { return find(figures, id); };
    CHECK(names(figure("eref"), CauseKind::design));
    CHECK(names(figure("eref"), CauseKind::slip));
    CHECK(figure("eref").alternative == Approx(6.25 * (2 * 2.47 + 128)).epsilon(1e-12));
    CHECK(names(figure("d_w"), CauseKind::omission));
    CHECK(names(figure("d_w"), CauseKind::slip));
    CHECK(names(figure("f_opt"), CauseKind::design));
    CHECK(figure("f_opt").recomputed == Approx(3.68).margin(0.005));
    CHECK(names(figure("e_cut"), CauseKind::follows));
}

TEST_CASE("The rounding rule at a value just past a printed digit", "[example]") {
    CHECK(rounds_to(22.225 + 1e-9, 22.23, 2));
    CHECK_FALSE(rounds_to(22.225 - 1e-9, 22.23, 2));
    CHECK(rounds_to(22.235 - 1e-9, 22.23, 2));
    CHECK_FALSE(rounds_to(22.235 + 1e-9, 22.23, 2));
    CHECK(rounds_to(1560.5 + 1e-9, 1561, 0));
    CHECK_FALSE(rounds_to(1560.5 - 1e-9, 1561, 0));
    CHECK(rounds_to(-19.5 - 1e-9, -20, 0));
    CHECK_FALSE(rounds_to(-20.5 - 1e-9, -20, 0));
    CHECK_FALSE(rounds_to(std::nan(""), 1, 0));

    int digits = -1;
    CHECK(parse_printed("22,23", &digits) == Approx(22.23));
    CHECK(digits == 2);
    CHECK(parse_printed("2.1V", &digits) == Approx(2.1));
    CHECK(digits == 1);
    CHECK(parse_printed("+5%", &digits) == 5);
    CHECK(digits == 0);
    CHECK(parse_printed("-15.2%", &digits) == Approx(-15.2));
    CHECK(digits == 1);
    CHECK_THROWS_AS(parse_printed("V", &digits), Error);
    CHECK_THROWS_AS(parse_printed("", &digits), Error);
}

TEST_CASE("The sizer on the document's problem", "[example]") {
    double f = std::pow(1920.0, 0.2);
    for (bool branch_energy : {false, true}) {
        auto solved = solve_document(branch_energy);
        double tp0 = solved.tp0;
        double least = solved.least.delay;
        double reference = solved.least.energy;
        std::printf("%s: D_min %.6f tp0, E_ref %.3f\n", branch_energy ? "branches counted" : "document's E",
                    least / tp0, reference);
        CHECK(least == Approx(5 * (1 + f / 1.11) * tp0).epsilon(1e-9));
        CHECK(solved.supply.vdd == Approx(2.5 * std::sqrt(0.7)).epsilon(1e-12));
        CHECK(solved.supply.penalty > 0);
        for (const auto* design : {&solved.sizes, &solved.both}) {
            std::printf("  x = %.4f %.4f %.4f %.4f, V %.4f, D %.4f tp0, E %.3f (limit %.3f), penalty %.3f%%\n",
                        design->sizes[1], design->sizes[2], design->sizes[3], design->sizes[4], design->vdd,
                        design->delay / tp0, design->energy, 0.7 * reference, 100 * design->penalty);
            CHECK(design->feasible);
            CHECK(design->energy <= 0.7 * reference);
            CHECK(design->penalty > 0);
            CHECK(design->delay > least);
        }
        CHECK(solved.both.delay <= solved.sizes.delay * (1 + 1e-9));
    }

    auto markdown = worked_example_markdown(document_figures(), solve_document(false), solve_document(true));
    std::printf("%s\n", markdown.c_str());
    CHECK(markdown.find("### ") == 0);
    for (unsigned char c : markdown) CHECK(c < 0x80);
}
