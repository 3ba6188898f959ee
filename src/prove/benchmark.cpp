// Solver against ngspice: time of the same edges
#include "prove/benchmark.hpp"

#include "characterize/bench.hpp"
#include "characterize/context.hpp"
#include "common/error.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "prove/cells.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>

namespace pifan::prove {

namespace {

using clock = std::chrono::steady_clock;

double elapsed_ms(clock::time_point start) {
    return std::chrono::duration<double, std::milli>(clock::now() - start).count();
}

struct Timed {
    double solver_ms = 0, ngspice_ms = 0;
    double delay = 0, ngspice_delay = 0;
    int steps = 0;
};

// One edge in the solver, then in ngspice over the solver's window with the proofs' step
Timed time_edge(const characterize::CellBench& bench, const SpiceSetup& setup, const characterize::Arc& arc,
                measure::Edge edge, double slew, double load, const std::string& folder) {
    Timed timed;
    auto start = clock::now();
    auto solver = bench.edge(arc, edge, slew, load, true);
    timed.solver_ms = elapsed_ms(start);

    double ramp = setup.thresholds.ramp(slew, edge);
    start = clock::now();
    auto spice = spice_edge(setup, arc, edge, slew, load, solver.end_time, std::min(ramp, solver.transition) / 20,
                            folder);
    timed.ngspice_ms = elapsed_ms(start);
    timed.delay = solver.delay;
    timed.ngspice_delay = spice.delay;
    timed.steps = solver.steps;
    return timed;
}

}  // namespace

void benchmark_cells(const characterize::FlowConfig& config, const Paths& paths) {
    characterize::FlavourContext context(config.kit, config.corner, paths, config.flavours.at(0));
    double vdd = config.supplies.at(0);
    double slew = 20e-12, load = 2.88e-15;
    Provenance record("bench");
    std::printf("bench: run %s\n", record.run_id().c_str());
    std::printf("bench: first arc of each cell, input rising, %s ps, %s fF, %s V, one thread each\n",
                format_number(slew * 1e12).c_str(), format_number(load * 1e15).c_str(), format_number(vdd).c_str());
    std::printf("bench: both simulators end where the output is within 0.1%% of its rail\n");
    std::printf("bench: %-22s %9s %9s %7s %7s %10s %10s\n", "cell", "pifan ms", "ngspice", "ratio", "steps",
                "delay ps", "ngspice ps");
    std::string table_cell;
    for (auto base : {"INVx1", "NAND2xp33", "AOI22xp5", "MAJx2"}) {
        std::string cell = kit::cell_name(base, context.flavour);
        const kit::LibGroup& kit_library = context.liberty_of(cell);
        auto info = characterize::describe_cell(kit_library, cell);
        auto thresholds = characterize::read_thresholds(kit_library);
        characterize::CellBench bench(context.netlist, info, context.models(), vdd, thresholds);
        SpiceSetup setup{&context.kit, context.corner, &context.netlist, info, thresholds, vdd, paths.decks,
                         "reltol=1e-5"};
        auto timed = time_edge(bench, setup, info.arcs.at(0), measure::Edge::rise, slew, load,
                               paths.runs() + "/bench/" + cell);
        std::printf("bench: %-22s %9.2f %9.2f %7.1f %7d %10.3f %10.3f\n", cell.c_str(), timed.solver_ms,
                    timed.ngspice_ms, timed.ngspice_ms / timed.solver_ms, timed.steps, timed.delay * 1e12,
                    timed.ngspice_delay * 1e12);
    }

    // Every point of INVx1's delay table on its committed grid, as a library user would compare them
    std::string cell = kit::cell_name("INVx1", context.flavour);
    const kit::LibGroup& kit_library = context.liberty_of(cell);
    auto info = characterize::describe_cell(kit_library, cell);
    auto thresholds = characterize::read_thresholds(kit_library);
    std::string grid_file = characterize::grid_path(paths.grids, config.corner, vdd, cell);
    auto grid = characterize::read_grid(grid_file);
    if (!grid) throw Error("bench: " + grid_file + " is missing, so the whole table cannot be timed");
    characterize::CellBench bench(context.netlist, info, context.models(), vdd, thresholds);
    SpiceSetup setup{&context.kit, context.corner, &context.netlist, info, thresholds, vdd, paths.decks, "reltol=1e-5"};
    Timed total;
    double worst = 0;
    int points = 0;
    for (auto edge : {measure::Edge::rise, measure::Edge::fall})
        for (double slew_ps : grid->slews_ps)
            for (double load_ff : grid->loads_ff) {
                auto timed = time_edge(bench, setup, info.arcs.at(0), edge, slew_ps * 1e-12, load_ff * 1e-15,
                                       paths.runs() + "/bench/table");
                total.solver_ms += timed.solver_ms;
                total.ngspice_ms += timed.ngspice_ms;
                total.steps += timed.steps;
                worst = std::max(worst, std::abs(timed.delay - timed.ngspice_delay) / timed.ngspice_delay);
                ++points;
            }
    std::printf("bench: %s, both delay tables of its first arc (%zux%zu grid, %d edges): pifan %.1f ms, "
                "ngspice %.1f ms, ratio %.1f, %d solver steps, largest delay difference %.2f%%\n",
                cell.c_str(), grid->slews_ps.size(), grid->loads_ff.size(), points, total.solver_ms,
                total.ngspice_ms, total.ngspice_ms / total.solver_ms, total.steps, worst * 100);
    std::printf("bench: a ratio is ngspice's batch process time over pifan's, from this one run\n");
}

}  // namespace pifan::prove
