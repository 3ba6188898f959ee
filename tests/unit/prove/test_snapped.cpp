// Sizes snapped to the kit inverter family
#include "characterize/cell.hpp"
#include "common/error.hpp"
#include "kit/kit.hpp"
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

// An R inverter of the base name, as the written library's cells are described
characterize::CellInfo inverter(const std::string& base) {
    characterize::CellInfo info;
    info.name = kit::cell_name(base, kit::flavour("R"));
    info.inputs = {"A"};
    info.outputs = {{"Y", kit::Function::parse("!A")}};
    info.arcs = characterize::enumerate_arcs(info.inputs, info.outputs);
    return info;
}

std::vector<double> side_loads_ff(const PathStage& stage) {
    std::vector<double> loads;
    for (auto& load : stage.side_loads) loads.push_back(load.load * 1e15);
    return loads;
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

TEST_CASE("A branch of a snapped design carries the load of the stage it copies", "[prove][snap]") {
    // Written input capacitance: INVx1 0.6 fF, INVx2 1.1 fF, INVx5 2.8 fF
    auto library = kit::read_liberty(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/prove/snap_library_R.lib");
    SnappedStage driver_side{"INVx1", 3, 3};

    // Two stages with branching 3: INVx2, then two INVx5 into 20 fF
    auto path = snapped_path("two", "INVx1", driver_side, {{"INVx2", 1, 2}, {"INVx5", 2, 10}}, {3}, 20e-15, library,
                             inverter);
    REQUIRE(path.stages.size() == 3);
    for (size_t k = 0; k < path.stages.size(); ++k)
        std::printf("snapped side loads: stage %zu, %s\n", k, side_load_text(path.stages[k]).c_str());
    CHECK(path.stages[1].copies == 1);
    CHECK(path.stages[2].copies == 2);

    // The driver's three INVx1 drive four of their own inputs, the four INVx5 of the branches half of 20 fF
    REQUIRE(side_loads_ff(path.stages[0]).size() == 3);
    for (double load : side_loads_ff(path.stages[0])) CHECK(load == Approx(2.4));
    REQUIRE(path.stages[1].side_loads.size() == 4);
    for (auto& load : path.stages[1].side_loads) {
        CHECK(load.info.name == "INVx5_ASAP7_75t_R");
        CHECK(load.load * 1e15 == Approx(10.0));
    }
    CHECK(path.stages[2].side_loads.empty());
    CHECK(path.load == Approx(20e-15));

    // Three stages: the first branch copies INVx2, which drives two INVx5 and their two branch INVx5
    auto three = snapped_path("three", "INVx1", driver_side, {{"INVx1", 1, 1}, {"INVx2", 1, 2}, {"INVx5", 2, 10}},
                              {3, 2}, 20e-15, library, inverter);
    REQUIRE(three.stages.size() == 4);
    REQUIRE(three.stages[1].side_loads.size() == 2);
    CHECK(three.stages[1].side_loads.front().info.name == "INVx2_ASAP7_75t_R");
    for (double load : side_loads_ff(three.stages[1])) CHECK(load == Approx(4 * 2.8));
    REQUIRE(three.stages[2].side_loads.size() == 2);
    for (double load : side_loads_ff(three.stages[2])) CHECK(load == Approx(10.0));

    // No side inverter on the driver leaves it bare
    auto bare = snapped_path("bare", "INVx1", {"INVx1", 0, 0}, {{"INVx2", 1, 2}, {"INVx5", 2, 10}}, {3}, 20e-15,
                             library, inverter);
    CHECK(bare.stages[0].side_loads.empty());
}

TEST_CASE("A snapped design with garbled branching, no load or an unwritten cell stops", "[prove][snap]") {
    auto library = kit::read_liberty(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/prove/snap_library_R.lib");
    SnappedStage driver_side{"INVx1", 3, 3};
    std::vector<SnappedStage> stages{{"INVx2", 1, 2}, {"INVx5", 2, 10}};
    CHECK_THROWS_WITH(snapped_path("p", "INVx1", driver_side, stages, {3, 1}, 20e-15, library, inverter),
                      ContainsSubstring("branchings"));
    CHECK_THROWS_WITH(snapped_path("p", "INVx1", driver_side, stages, {2.5}, 20e-15, library, inverter),
                      ContainsSubstring("whole"));
    CHECK_THROWS_AS(snapped_path("p", "INVx1", driver_side, stages, {0}, 20e-15, library, inverter), Error);
    CHECK_THROWS_AS(snapped_path("p", "INVx1", driver_side, stages, {3}, 0, library, inverter), Error);
    CHECK_THROWS_AS(snapped_path("p", "INVx1", driver_side, {}, {}, 20e-15, library, inverter), Error);

    // INVx3 has no written capacitance here, so the branch that copies its driver can't be loaded
    CHECK_THROWS_WITH(snapped_path("p", "INVx1", driver_side, {{"INVx1", 1, 1}, {"INVx2", 1, 2}, {"INVx3", 1, 3}},
                                   {3, 1}, 20e-15, library, inverter),
                      ContainsSubstring("INVx3_ASAP7_75t_R"));
}
