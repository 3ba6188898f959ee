// ngspice cell edges against the solver's bench
#include "characterize/context.hpp"
#include "common/error.hpp"
#include "prove/cells.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
using measure::Edge;

TEST_CASE("INVx1_R in ngspice: the transition is read from its waveform by the bench's rule",
          "[prove][transition][kit][tables]") {
    Paths paths;
    const char* tables = std::getenv("PIFAN_TABLES");
    paths.build = std::filesystem::path(tables ? tables : "build/tables").parent_path().string();
    paths.decks = std::string(PIFAN_SOURCE_DIR) + "/decks";
    characterize::FlavourContext context("asap7", "tt", paths, "R");
    std::string cell = kit::cell_name("INVx1", context.flavour);
    const auto& liberty = context.liberty_of(cell);
    auto info = characterize::describe_cell(liberty, cell);
    auto thresholds = characterize::read_thresholds(liberty);
    double vdd = 0.7, slew = 20e-12, load = 2e-15;
    characterize::CellBench bench(context.netlist, info, context.models(), vdd, thresholds);
    prove::SpiceSetup setup{&context.kit, context.corner, &context.netlist, info, thresholds, vdd, paths.decks,
                            "reltol=1e-5"};
    const auto& arc = info.arcs.at(0);
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-cell-edge-" + std::to_string(getpid()));

    for (auto edge : {Edge::rise, Edge::fall}) {
        INFO("input " << measure::edge_name(edge));
        bool rising = edge == Edge::rise;
        double ramp = slew / (rising ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                                     : thresholds.slew_upper_fall - thresholds.slew_lower_fall);

        // Compare with the solver on the same ramp and load
        auto solver = bench.edge(arc, edge, slew, load, true);
        double window = ramp + solver.delay + 10 * solver.transition;
        double step = std::min(ramp, solver.transition) / 20;
        std::string run = (folder / measure::edge_name(edge)).string();
        auto spice = prove::spice_edge(setup, arc, edge, slew, load, window, step, run);
        std::printf("cell edge: %s A %s at 20 ps and 2 fF: transition %.4f ps in ngspice, %.4f ps on the solver\n",
                    cell.c_str(), measure::edge_name(edge), spice.transition * 1e12, solver.transition * 1e12);
        CHECK(spice.transition == Approx(solver.transition).epsilon(0.02));
        CHECK_FALSE(std::filesystem::exists(run + "/cell_edge.raw"));

        // Move the output's far threshold past its rail, where ngspice's output never gets
        auto beyond = setup;
        (rising ? beyond.thresholds.slew_lower_fall : beyond.thresholds.slew_upper_rise) = rising ? -0.01 : 1.01;
        CHECK_THROWS_WITH(prove::spice_edge(beyond, arc, edge, slew, load, window, step, run),
                          ContainsSubstring("misses a slew threshold"));
    }
    std::filesystem::remove_all(folder);
}

TEST_CASE("A reference deck whose options set no reltol is not run", "[prove][corner]") {
    double reltol = 0;
    CHECK_THROWS_WITH(pifan::prove::run_reference("build/runs", "cell_edge.sp", ".options gmin=1e-12\n", "gmin=1e-12",
                                                  "bsimcmg.osdi", reltol),
                      Catch::Matchers::ContainsSubstring("set no reltol"));
}
