// decks/mis.sp on the solver against ngspice and against the design review's figure
#include "characterize/context.hpp"
#include "mis/deck.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using namespace pifan::mis;
using measure::Edge;

TEST_CASE("NAND2xp33_R with A and B falling 60 ps apart, on the solver and in ngspice", "[mis][deck][kit][tables]") {
    Paths paths;
    const char* tables = std::getenv("PIFAN_TABLES");
    paths.build = std::filesystem::path(tables ? tables : "build/tables").parent_path().string();
    paths.decks = std::string(PIFAN_SOURCE_DIR) + "/decks";
    characterize::FlavourContext context("asap7", "tt", paths, "R");
    std::string cell = kit::cell_name("NAND2xp33", context.flavour);
    const auto& liberty = context.liberty_of(cell);
    auto info = characterize::describe_cell(liberty, cell);
    auto thresholds = characterize::read_thresholds(liberty);
    const double vdd = 0.7, slew = 5e-12, load = 23.04e-15, skew = 60e-12;
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-mis-deck-" + std::to_string(getpid()));

    DeckSetup setup{{&context.kit, context.corner, &context.netlist, info, thresholds, vdd, paths.decks, "reltol=1e-5"},
                    ""};
    setup.cell_netlist = write_cell_netlist(setup, folder.string());
    auto set = describe_set(info, {"A", "B"}, Edge::fall);
    REQUIRE(set.reference == Reference::earlier);

    // The single-input arc of A with B high, which a timer takes
    characterize::CellBench bench(context.netlist, info, context.models(), vdd, thresholds);
    auto arc = bench.edge(set.plus_arc, Edge::fall, slew, load, true);

    std::string deck = (folder / "mis.sp").string();
    render_mis_deck(setup, set, {slew, load, skew}, 2.5e-9, thresholds.ramp(slew, Edge::fall) / 20, deck);
    auto solver = solve_mis_deck(setup, set, context.models(), deck);
    auto spice = spice_mis_deck(setup, set, deck);
    std::printf("mis deck: arc %.2f ps, solver %.2f ps, ngspice %.2f ps, design review (ngspice) 175.3 ps\n",
                arc.delay * 1e12, solver.delay * 1e12, spice.delay * 1e12);

    // A leads, so the delay runs from A's crossing in both simulators
    CHECK(solver.reference == 0);
    CHECK(spice.reference == 0);
    CHECK(solver.crossings[1] - solver.crossings[0] == Catch::Approx(skew).epsilon(1e-3));
    CHECK(spice.crossings[1] - spice.crossings[0] == Catch::Approx(skew).epsilon(1e-3));

    // Within 5% of ngspice and of the review's own ngspice run, and well under the arc: a
    // factor of 2 or the rising edge, which slows the output, misses all three
    CHECK(std::abs(solver.delay / spice.delay - 1) < 0.05);
    CHECK(std::abs(solver.delay / 175.3e-12 - 1) < 0.05);
    CHECK(solver.delay < 0.75 * arc.delay);
    CHECK(solver.transition > 0);
    std::filesystem::remove_all(folder);
}
