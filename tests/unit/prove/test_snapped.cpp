// Sizes snapped to the kit inverter family
#include "common/error.hpp"
#include "prove/snapped.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <cstdio>

using namespace pifan;
using namespace pifan::prove;
using Catch::Approx;

namespace {

std::vector<FamilyCell> family() {
    return {{"INVxp33", 1.0 / 3}, {"INVx1", 1}, {"INVx2", 2}, {"INVx5", 5}, {"INVx8", 8}, {"INVx13", 13}};
}

}  // namespace

TEST_CASE("A size snaps to the cell nearest in ratio, just past each midpoint", "[prove][snap]") {
    // Between 5 and 8 the ratio midpoint is sqrt(40)
    double middle = std::sqrt(40.0);
    std::printf("snap: 5 and 8 meet at %.6f\n", middle);
    CHECK(snap_size(middle * 0.999, family()).base == "INVx5");
    CHECK(snap_size(middle * 1.001, family()).base == "INVx8");
    CHECK(snap_size(1.41, family()).base == "INVx1");
    CHECK(snap_size(1.42, family()).base == "INVx2");
    CHECK(snap_size(0.2, family()).base == "INVxp33");
    CHECK(snap_size(8, family()).copies == 1);

    // The family's order does not matter
    auto reversed = family();
    std::reverse(reversed.begin(), reversed.end());
    CHECK(snap_size(middle * 0.999, reversed).base == "INVx5");
    CHECK(snap_size(middle * 1.001, reversed).base == "INVx8");
}

TEST_CASE("A size above the largest cell is split into copies", "[prove][snap]") {
    // Just above the largest cell, one cell is still nearer than any two
    auto just_above = snap_size(13.01, family());
    CHECK(just_above.copies == 1);
    CHECK(just_above.base == "INVx13");

    // 28 lies nearest to two INVx13 (26) among one to three copies of every cell
    auto big = snap_size(28, family());
    CHECK(big.copies == 2);
    CHECK(big.base == "INVx13");
    CHECK(big.size == Approx(26));

    // 16 is two INVx8 exactly, nearer than one INVx13
    auto twice = snap_size(16, family());
    CHECK(twice.copies == 2);
    CHECK(twice.base == "INVx8");

    // Between equal totals the fewer copies win: 10 is two INVx5 or ten INVx1
    auto equal = snap_size(10, {{"INVx1", 1}, {"INVx5", 5}});
    CHECK(equal.copies == 2);
    CHECK(equal.base == "INVx5");
}

TEST_CASE("A garbled size or family stops the snap", "[prove][snap]") {
    CHECK_THROWS_AS(snap_size(0, family()), Error);
    CHECK_THROWS_AS(snap_size(-2, family()), Error);
    CHECK_THROWS_AS(snap_size(std::nan(""), family()), Error);
    CHECK_THROWS_AS(snap_size(2, {}), Error);
    CHECK_THROWS_AS(snap_size(2, {{"INVx1", 0}}), Error);
}

TEST_CASE("Inverter sizes by input capacitance grow with the cells", "[prove][snap][tables]") {
    Paths paths;
    const char* tables = std::getenv("PIFAN_TABLES");
    paths.build = std::filesystem::path(tables ? tables : "build/tables").parent_path().string();
    characterize::FlavourContext context("asap7", "tt", paths, "R");
    auto family = family_sizes(context, {"INVxp33", "INVx1", "INVx2", "INVx8"}, "INVx1", 0.7);
    for (auto& cell : family) std::printf("snap: %s stands for %.4f INVx1 inputs\n", cell.base.c_str(), cell.size);
    CHECK(family[1].size == Approx(1.0));
    CHECK(family[0].size < 0.6);
    CHECK(family[2].size > 1.7);
    CHECK(family[2].size < 2.1);
    CHECK(family[3].size > 6.5);
    CHECK(family[3].size < 8.1);
}
