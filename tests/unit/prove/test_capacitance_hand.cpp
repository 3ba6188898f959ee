// Pin capacitance of INVx1_R by hand from ngspice's own waveforms
#include "characterize/context.hpp"
#include "characterize/fo4.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "prove/cells.hpp"
#include "spice/ngspice.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sstream>
#include <unistd.h>

using namespace pifan;
using Catch::Approx;
using measure::Edge;

namespace {

struct Printed {
    std::vector<double> time, input, current;
};

// The rows of a .print table: index, time, v(a), i(vin)
Printed read_print_table(const std::string& log) {
    Printed series;
    std::istringstream lines(log);
    std::string line;
    while (std::getline(lines, line)) {
        auto words = split_whitespace(line);
        if (words.size() != 4 || !parse_number(words[0])) continue;
        auto time = parse_number(words[1]), input = parse_number(words[2]), current = parse_number(words[3]);
        if (!time || !input || !current) throw Error("garbled .print row: " + line);
        series.time.push_back(*time);
        series.input.push_back(*input);
        series.current.push_back(*current);
    }
    if (series.time.size() < 10) throw Error("ngspice printed no waveform");
    return series;
}

// Charge out of the source by the linearly interpolated crossing, by the trapezoid rule
double charge_to_crossing(const Printed& series, double level, Edge edge, double& crossing) {
    double charge = 0;
    for (size_t k = 1; k < series.time.size(); ++k) {
        double v0 = series.input[k - 1], v1 = series.input[k];
        double t0 = series.time[k - 1], t1 = series.time[k];
        double i0 = series.current[k - 1], i1 = series.current[k];
        bool crosses = edge == Edge::rise ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
        if (crosses) {
            double fraction = (level - v0) / (v1 - v0);
            crossing = t0 + fraction * (t1 - t0);
            double i_cross = i0 + fraction * (i1 - i0);
            return -(charge + 0.5 * (i0 + i_cross) * (crossing - t0));
        }
        charge += 0.5 * (i0 + i1) * (t1 - t0);
    }
    throw Error("the input never crossed its threshold");
}

}  // namespace

TEST_CASE("INVx1_R pin A at its FO4 point: ngspice's measure and the solver against the trapezoid rule",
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

    auto fo4 = characterize::fo4_point(bench);
    for (auto edge : {Edge::rise, Edge::fall}) {
        bool rising = edge == Edge::rise;
        double slew = fo4.slew(edge);

        // The solver at the pin's own FO4 point
        auto solver = characterize::fo4_state(bench, arc, edge, slew);
        double load = solver.load_ff * 1e-15;
        auto window = bench.edge(arc, edge, slew, load);
        double ramp = slew / (rising ? thresholds.slew_upper_rise - thresholds.slew_lower_rise
                                     : thresholds.slew_upper_fall - thresholds.slew_lower_fall);

        // ngspice on the rendered deck, with the input printed at every time point
        std::string run = (folder / measure::edge_name(edge)).string();
        std::string path = prove::render_cell_edge(setup, arc, edge, slew, load, window.end_time,
                                                   std::min(ramp, window.transition) / 20, run);
        std::string deck = read_file(path);
        auto quit = deck.find("\nquit\n");
        REQUIRE(quit != std::string::npos);
        deck.insert(quit + 1, "print v(" + lower(arc.input) + ") i(vin)\n");
        auto result = spice::run_ngspice(run, "cell_edge_printed.sp", deck, context.kit.osdi());
        auto printed = spice::read_printed(result.log_text, {"q_in_threshold", "q_in"});
        auto series = read_print_table(result.log_text);

        // By hand: the trapezoid rule to the 50% crossing, over half the swing
        double threshold = rising ? thresholds.input_rise : thresholds.input_fall;
        double level = threshold * vdd;
        double share = rising ? level : level - vdd;
        double crossing = 0;
        double hand_ff = charge_to_crossing(series, level, edge, crossing) / share * 1e15;
        double measure_ff = -printed["q_in_threshold"] / share * 1e15;
        double full_ff = -printed["q_in"] / (rising ? vdd : -vdd) * 1e15;
        std::printf("capacitance: %s A %s at %.4g ps and %.4g fF: %zu points, crossing at %.4g ps, by hand %.4f fF, "
                    "ngspice .meas %.4f fF, solver %.4f fF; full charge %.4f fF (solver %.4f fF)\n",
                    cell.c_str(), measure::edge_name(edge), slew * 1e12, load * 1e15, series.time.size(),
                    crossing * 1e12, hand_ff, measure_ff, solver.capacitance_ff, full_ff, solver.full_ff);

        CHECK(crossing == Approx(ramp * (rising ? threshold : 1 - threshold)).epsilon(1e-3));
        CHECK(measure_ff == Approx(hand_ff).epsilon(0.02));
        CHECK(solver.capacitance_ff == Approx(hand_ff).epsilon(0.02));
        CHECK(solver.full_ff == Approx(full_ff).epsilon(0.02));
        CHECK(hand_ff < 0.85 * full_ff);
    }
    std::filesystem::remove_all(folder);
}
