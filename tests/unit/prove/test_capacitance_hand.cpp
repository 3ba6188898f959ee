// Pin capacitance of INVx1_R by hand from ngspice's own runs
#include "characterize/context.hpp"
#include "characterize/fo4.hpp"
#include "characterize/pin_capacitance.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "prove/cells.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using Catch::Approx;
using measure::Edge;

TEST_CASE("INVx1_R pin A: the solver's capacitance against the larger root interpolated by hand from ngspice",
          "[prove][power][capacitance][kit][tables]") {
    Paths paths;
    const char* tables = std::getenv("PIFAN_TABLES");
    paths.build = std::filesystem::path(tables ? tables : "build/tables").parent_path().string();
    paths.decks = std::string(PIFAN_SOURCE_DIR) + "/decks";
    characterize::FlavourContext context("asap7", "tt", paths, "R");
    std::string cell = kit::cell_name("INVx1", context.flavour);
    const auto& liberty = context.liberty_of(cell);
    auto info = characterize::describe_cell(liberty, cell);
    auto thresholds = characterize::read_thresholds(liberty);
    double vdd = 0.7;
    characterize::CellBench bench(context.netlist, info, context.models(), vdd, thresholds);
    prove::SpiceSetup setup{&context.kit, context.corner, &context.netlist, info, thresholds, vdd, paths.decks,
                            "reltol=1e-5"};
    const auto& arc = info.arcs.at(0);
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-capacitance-" + std::to_string(getpid()));

    // INVx1 drives its own pin, as characterisation has it
    characterize::DriverSetup driver;
    driver.driver = &bench;
    driver.deck = {&context.kit, context.corner, &context.netlist, info, thresholds, vdd, paths.decks};
    driver.models = context.models();
    auto fo4 = characterize::fo4_point(bench);

    for (auto edge : {Edge::rise, Edge::fall}) {
        std::string run = (folder / measure::edge_name(edge)).string();
        Edge driver_edge = characterize::driver_input_edge(info, edge);
        double driver_slew = fo4.slew(driver_edge);
        auto span = [&](Edge e) {
            return e == Edge::rise ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                                   : thresholds.slew_upper_fall - thresholds.slew_lower_fall;
        };

        // The solver's written value at the pin's FO4 point
        auto state = characterize::fo4_state(bench, arc, edge, fo4.slew(edge));
        auto point = characterize::fo4_pin_point(info, arc, edge, driver_slew, state.load_ff * 1e-15);
        REQUIRE(point.receivers() == 4);
        auto solution = characterize::solve_pin(driver, bench, point, state.c50_ff * 1e-15, state.full_ff * 1e-15,
                                                run + "/solver");
        double written_ff = solution.root.root.capacitance * 1e15;

        // ngspice: T_true on the two-cell deck
        auto upper_driver = bench.edge(arc, driver_edge, driver_slew, 4 * state.full_ff * 1e-15, true);
        auto upper_cell = bench.edge(arc, edge, upper_driver.transition, point.load, true);
        auto window = characterize::pin_deck_window(driver.deck, point, upper_driver, upper_cell);
        auto deck = characterize::render_pin_deck(driver.deck, point, window.stop, window.max_step, run + "/pair");
        auto truth = prove::spice_pin_deck(context.kit, deck);
        double true_delay = truth.total, true_arrival = truth.driver;

        // ngspice: the driver into an ideal capacitor of all four pins, then the cell from a ramp of its slew
        auto composed = [&](double capacitance_ff, const std::string& name, double& driver_delay) {
            double capacitance = 4 * capacitance_ff * 1e-15;
            auto solver_driver = bench.edge(arc, driver_edge, driver_slew, capacitance, true);
            auto first = prove::spice_edge(setup, arc, driver_edge, driver_slew, capacitance, solver_driver.end_time,
                                           std::min(driver_slew / span(driver_edge), solver_driver.transition) / 20,
                                           run + "/driver_" + name);
            auto solver_cell = bench.edge(arc, edge, first.transition, point.load, true);
            auto second = prove::spice_edge(setup, arc, edge, first.transition, point.load, solver_cell.end_time,
                                            std::min(first.transition / span(edge), solver_cell.transition) / 20,
                                            run + "/cell_" + name);
            driver_delay = first.delay;
            return first.delay + second.delay;
        };
        double low_ff = 0.95 * written_ff, high_ff = 1.05 * written_ff;
        double low_driver = 0, high_driver = 0;
        double low_delay = composed(low_ff, "low", low_driver), high_delay = composed(high_ff, "high", high_driver);

        // By hand: the straight line through the two runs of each use meets its simulated delay,
        // and the larger of the two capacitances is written
        double through_ff = low_ff + (true_delay - low_delay) * (high_ff - low_ff) / (high_delay - low_delay);
        double arrival_ff = low_ff + (true_arrival - low_driver) * (high_ff - low_ff) / (high_driver - low_driver);
        double hand_ff = std::max(through_ff, arrival_ff);
        std::printf("capacitance: %s A %s: arrival %.4f ps, T_true %.4f ps; d1 and T(C) at %.4f fF %.4f and %.4f ps, "
                    "at %.4f fF %.4f and %.4f ps; by hand %.4f fF (through %.4f, arrival %.4f), solver %.4f fF "
                    "(T_true %.4f ps), C50 %.4f fF, full %.4f fF\n",
                    cell.c_str(), measure::edge_name(edge), true_arrival * 1e12, true_delay * 1e12, low_ff,
                    low_driver * 1e12, low_delay * 1e12, high_ff, high_driver * 1e12, high_delay * 1e12, hand_ff,
                    through_ff, arrival_ff, written_ff, solution.truth.through * 1e12, state.c50_ff, state.full_ff);

        CHECK(high_delay > low_delay);
        CHECK(high_driver > low_driver);
        CHECK(through_ff > arrival_ff);
        CHECK(written_ff == Approx(hand_ff).epsilon(0.02));
        CHECK(written_ff > state.c50_ff);
        CHECK(written_ff < state.full_ff);
    }
    std::filesystem::remove_all(folder);
}
