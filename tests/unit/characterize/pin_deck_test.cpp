// The two-cell deck of the pin capacitance with its side copies
#include "characterize/context.hpp"
#include "characterize/fo4.hpp"
#include "characterize/pin_capacitance.hpp"
#include "common/text.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using namespace pifan::characterize;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using measure::Edge;

TEST_CASE("The pin deck puts three side copies on the pin, each on a quarter of the FO4 load, and the composition "
          "loads the driver with every receiver",
          "[characterize][capacitance][kit][tables]") {
    Paths paths;
    const char* tables = std::getenv("PIFAN_TABLES");
    paths.build = std::filesystem::path(tables ? tables : "build/tables").parent_path().string();
    paths.decks = std::string(PIFAN_SOURCE_DIR) + "/decks";
    FlavourContext context("asap7", "tt", paths, "R");
    std::string driver_name = kit::cell_name("INVx1", context.flavour);
    std::string cell_name = kit::cell_name("NAND2xp33", context.flavour);
    double vdd = 0.7;
    auto driver_info = describe_cell(context.liberty_of(driver_name), driver_name);
    auto cell_info = describe_cell(context.liberty_of(cell_name), cell_name);
    auto thresholds = read_thresholds(context.liberty_of(cell_name));
    CellBench driver(context.netlist, driver_info, context.models(), vdd, thresholds);
    CellBench cell(context.netlist, cell_info, context.models(), vdd, thresholds);
    PinDeckSetup setup{&context.kit, context.corner, &context.netlist, driver_info, thresholds, vdd, paths.decks};
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-pin-deck-" + std::to_string(getpid()));

    // NAND2xp33 B rising with A high, at 20 ps and 2.88 fF
    const Arc* arc = nullptr;
    for (auto& candidate : cell_info.arcs)
        if (candidate.input == "B") arc = &candidate;
    REQUIRE(arc);
    double load = 2.88e-15;
    auto point = fo4_pin_point(cell_info, *arc, Edge::rise, 20e-12, load);
    CHECK(point.receivers() == 4);
    CHECK(point.side_load == Approx(0.72e-15));

    // Three copies tied as the cell, each output on its own capacitor
    auto deck_path = render_pin_deck(setup, point, 400e-12, 0.5e-12, (folder / "copies").string());
    std::string deck = read_file(deck_path);
    for (int copy = 1; copy <= 3; ++copy) {
        std::string suffix = std::to_string(copy);
        CHECK_THAT(deck, ContainsSubstring("\nxside" + suffix + " "));
        CHECK_THAT(deck, ContainsSubstring("\ncside" + suffix + " side" + suffix + " 0 7.2e-16\n"));
    }
    CHECK_THAT(deck, !ContainsSubstring("xside4"));
    CHECK_THAT(deck, ContainsSubstring("\ncload out 0 2.88e-15\n"));

    // The copies slow the driver, and the deck without them has none
    PinDeckPoint alone{&cell_info, *arc, Edge::rise, 20e-12, load};
    auto alone_path = render_pin_deck(setup, alone, 400e-12, 0.5e-12, (folder / "alone").string());
    CHECK_THAT(read_file(alone_path), !ContainsSubstring("xside"));
    auto with_copies = solve_pin_deck(setup, point, context.models(), deck_path);
    auto without = solve_pin_deck(setup, alone, context.models(), alone_path);
    std::printf("pin deck: driver delay %.3f ps with three side copies, %.3f ps alone\n", with_copies.driver * 1e12,
                without.driver * 1e12);
    CHECK(with_copies.driver > 1.3 * without.driver);

    // The composed driver delay is the driver's into four times C
    double capacitance = 0.3e-15;
    auto composed = compose(driver, cell, point, capacitance);
    auto four = driver.edge(driver_info.arcs.at(0), driver_input_edge(driver_info, Edge::rise), 20e-12, 4 * capacitance,
                            true);
    CHECK(composed.driver_delay == Approx(four.delay).epsilon(1e-12));
    auto single = compose(driver, cell, alone, capacitance);
    CHECK(single.driver_delay < composed.driver_delay);
    std::filesystem::remove_all(folder);
}
