// Sizes snapped to the kit inverter family
#include "common/error.hpp"
#include "prove/snapped.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <cstdio>

using namespace pifan;
using namespace pifan::prove;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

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

TEST_CASE("The family is cut to the cells of the written library", "[prove][snap]") {
    auto library = kit::read_liberty(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/prove/snap_library_R.lib");
    const auto& flavour = kit::flavour("R");
    std::vector<std::string> configured{"INVxp33", "INVx1", "INVx2", "INVx3", "INVx5", "INVx8", "INVx13"};
    auto cut = family_in_library(configured, library, flavour);
    std::printf("snap: kept %zu cells, left out %zu\n", cut.kept.size(), cut.left_out.size());
    CHECK(cut.kept == std::vector<std::string>{"INVx1", "INVx2", "INVx5", "INVx8"});
    CHECK(cut.left_out == std::vector<std::string>{"INVxp33", "INVx3", "INVx13"});

    // The configured order is kept
    std::vector<std::string> reversed(configured.rbegin(), configured.rend());
    CHECK(family_in_library(reversed, library, flavour).kept ==
          std::vector<std::string>{"INVx8", "INVx5", "INVx2", "INVx1"});

    // A library of another flavour holds none of them
    CHECK_THROWS_WITH(family_in_library(configured, library, kit::flavour("L")), ContainsSubstring("holds no cell"));
    CHECK_THROWS_AS(family_in_library({"INVx13"}, library, flavour), Error);
}

TEST_CASE("Without INVx13 a large stage becomes copies of INVx8, in either order", "[prove][snap]") {
    auto library = kit::read_liberty(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/prove/snap_library_R.lib");
    auto cut = family_in_library({"INVx1", "INVx2", "INVx5", "INVx8", "INVx13"}, library, kit::flavour("R"));
    std::vector<FamilyCell> sized;
    for (auto& cell : family())
        if (std::find(cut.kept.begin(), cut.kept.end(), cell.base) != cut.kept.end()) sized.push_back(cell);
    REQUIRE(sized.size() == 4);

    // 28 takes two INVx13 in the whole family, and four INVx8 (32) here, nearer than three (24)
    CHECK(snap_size(28, family()).base == "INVx13");
    for (bool reverse : {false, true}) {
        auto order = sized;
        if (reverse) std::reverse(order.begin(), order.end());
        auto stage = snap_size(28, order);
        std::printf("snap: 28 in the cut family, %s order: %d x %s\n", reverse ? "reversed" : "configured",
                    stage.copies, stage.base.c_str());
        CHECK(stage.base == "INVx8");
        CHECK(stage.copies == 4);
        CHECK(stage.size == Approx(32));
    }
}

TEST_CASE("The parallel proof stops on a design without copies", "[prove][snap]") {
    // One copy at every stage fails, two at one stage passes
    std::vector<SnappedStage> single{{"INVx1", 1, 1}, {"INVx5", 1, 5}, {"INVx8", 1, 8}};
    CHECK_THROWS_WITH(check_parallel_copies(single, "snapped_chain_1024_R_least_delay"),
                      ContainsSubstring("splits no stage into parallel copies"));
    auto split = single;
    split[2].copies = 2;
    CHECK_NOTHROW(check_parallel_copies(split, "snapped_chain_1024_R_least_delay"));
    CHECK_THROWS_AS(check_parallel_copies({}, "empty"), Error);

    // Sizes that the family covers snap to single cells and fail
    std::vector<SnappedStage> snapped;
    for (double size : {1.0, 2.1, 4.9, 7.5}) snapped.push_back(snap_size(size, family()));
    CHECK_THROWS_AS(check_parallel_copies(snapped, "small"), Error);
    snapped.push_back(snap_size(60, family()));
    CHECK_NOTHROW(check_parallel_copies(snapped, "large"));

    // The report says so in words
    CHECK(copies_sentence(single) == "No stage is split into parallel copies.");
    CHECK_THAT(copies_sentence(split), ContainsSubstring("split into parallel copies"));
    CHECK_THAT(copies_sentence(split), ContainsSubstring("stage 3 into 2 INVx8"));
}

TEST_CASE("needs_copies is read as true or false", "[prove][snap]") {
    std::string root = PIFAN_SOURCE_DIR;
    CHECK(read_needs_copies(root + "/configs/sizer_1024.toml"));
    CHECK_FALSE(read_needs_copies(root + "/configs/sizer.toml"));
    CHECK_THROWS_WITH(read_needs_copies(root + "/tests/cases/sizer/needs_copies_text.toml"),
                      ContainsSubstring("true or false"));
}
