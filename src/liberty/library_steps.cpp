// Characterisation and grid refinement steps
#include "liberty/library_steps.hpp"

#include "characterize/bench.hpp"
#include "characterize/context.hpp"
#include "characterize/fo4.hpp"
#include "characterize/midpoints.hpp"
#include "characterize/refine.hpp"
#include "common/error.hpp"
#include "common/pool.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "device/sweep.hpp"
#include "kit/kit.hpp"
#include "kit/lef.hpp"
#include "liberty/writer.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

namespace pifan::liberty {

using characterize::FlavourContext;

namespace fs = std::filesystem;

namespace {

characterize::Grid grid_of(const CharacterizeRequest& request, const characterize::CellInfo& info,
                           double vdd, std::string& source) {
    if (!request.kit_grid) {
        std::string path = characterize::grid_path(request.paths.grids, request.config.corner, vdd, info.name);
        if (auto grid = characterize::read_grid(path)) {
            source = path;
            return *grid;
        }
    }
    source = "kit Liberty table of " + info.name;
    return {info.slews_ps, info.loads_ff};
}

// The cells a run builds in a flavour: those named on the command line, or else the configuration's
std::vector<std::string> cells_to_run(const CharacterizeRequest& request, const std::string& flavour) {
    return request.only_cells.empty() ? request.config.cells_of(flavour) : request.only_cells;
}

// Every cell of the run must be in the kit, in each flavour, before any simulation
void check_cells(const kit::Kit& kit, const CharacterizeRequest& request, bool reference = false) {
    for (auto& flavour : request.config.flavours) {
        auto cells = cells_to_run(request, flavour);
        if (reference) cells.push_back(characterize::kFo4Reference);
        kit::check_cell_names(kit, cells, {flavour}, request.config.corner);
    }
}

// Report entry of one side state: the written value, both charges and the composition at the root
nlohmann::json state_record(const characterize::StateCapacitance& state) {
    return {{"when", state.when},
            {"capacitance_ff", state.capacitance_ff},
            {"through_ff", state.through_ff},
            {"arrival_ff", state.arrival_ff},
            {"c50_ff", state.c50_ff},
            {"full_charge_ff", state.full_ff},
            {"load_ff", state.load_ff},
            {"rounds", state.rounds},
            {"true_delay_ps", state.true_delay_ps},
            {"true_driver_delay_ps", state.true_driver_delay_ps},
            {"driver_delay_ps", state.driver_delay_ps},
            {"driver_slew_ps", state.driver_slew_ps},
            {"cell_delay_ps", state.cell_delay_ps},
            {"evaluations", state.evaluations}};
}

// Report entry of one input edge: the largest state's figures, its FO4 point, every state
// and the grid's extremes
nlohmann::json edge_record(const characterize::EdgeCapacitance& edge) {
    nlohmann::json states = nlohmann::json::array();
    for (auto& state : edge.states) states.push_back(state_record(state));
    auto record = state_record(edge.written);
    record["slew_ps"] = edge.slew_ps;
    record["driver"] = edge.driver;
    record["driver_input_slew_ps"] = edge.driver_input_slew_ps;
    record["grid_c50_ff"] = {edge.grid_c50.low, edge.grid_c50.high};
    record["grid_full_charge_ff"] = {edge.grid_full.low, edge.grid_full.high};
    record["states"] = states;
    return record;
}

}  // namespace

std::string signoff_corner_name(const kit::Corner& corner, double vdd) {
    if (std::abs(vdd - corner.kit_vdd) < 1e-9) return corner.name;
    return corner.name + "_" + supply_tag(vdd);
}

std::string left_out_key(const std::string& signoff, const kit::Corner& corner, double vdd, const std::string& cell) {
    if (signoff.empty()) throw Error("a pending key needs the name of a signoff configuration");
    return signoff + ":liberty:" + cell + "/" + signoff_corner_name(corner, vdd) + "/present";
}

int characterize_libraries(const CharacterizeRequest& request) {
    const auto& config = request.config;
    if (config.signoff.empty())
        throw Error(config.path + ": no signoff key names the signoff configuration of these libraries, so a cell "
                                  "left out would have no pending key");
    auto kit = kit::Kit::open(config.kit);
    auto corner = kit::corner(config.corner);
    auto cells_of = [&](const std::string& flavour) { return cells_to_run(request, flavour); };
    check_cells(kit, request, true);
    int workers = worker_count(request.jobs);
    fs::create_directories(request.paths.liberty());
    fs::create_directories(request.paths.reports());
    std::string misses_path = request.paths.reports() + "/misses." + corner.name + ".txt";
    std::string misses;
    int left_out = 0;

    for (auto& flavour_name : config.flavours) {
        FlavourContext context(config.kit, config.corner, request.paths, flavour_name);
        for (double vdd : config.supplies) {
            std::string name = library_name(corner.name, vdd, corner.temp_c, context.flavour.name);
            std::string lib_path = request.paths.liberty() + "/" + name + ".lib";
            Provenance record("characterize");
            record.set("library", name);
            record.set("corner", corner.name);
            record.set("vdd", vdd);
            record.set("temperature_c", corner.temp_c);
            record.set("flavour", context.flavour.name);
            record.set("generator", request.generator);
            record.set("workers", workers);
            record.add_input("netlist", kit.netlist(context.flavour));
            record.add_upstream("table " + context.flavour.nmos,
                                Provenance::record_path(device::table_path(request.paths.tables(), corner, context.flavour.nmos)));
            record.add_upstream("table " + context.flavour.pmos,
                                Provenance::record_path(device::table_path(request.paths.tables(), corner, context.flavour.pmos)));

            characterize::LibraryModel library;
            library.name = name;
            library.corner = corner.name;
            library.vdd = vdd;
            library.temperature = corner.temp_c;
            library.generator = request.generator;
            library.run_id = record.run_id();
            nlohmann::json cell_records = nlohmann::json::array();

            // FO4 point of the reference inverter, whether or not the run characterises it
            std::string reference = kit::cell_name(characterize::kFo4Reference, context.flavour);
            const kit::LibGroup& reference_liberty = context.liberty_of(reference);
            record.add_input("kit Liberty " + reference, context.liberty_path_of(reference));
            characterize::CellBench reference_bench(context.netlist, characterize::describe_cell(reference_liberty, reference),
                                                    context.models(), vdd, characterize::read_thresholds(reference_liberty));
            auto fo4 = characterize::fo4_point(reference_bench);
            record.set("fo4", fo4.json());

            // The same inverter drives every pin for its capacitance
            characterize::DriverSetup driver;
            driver.driver = &reference_bench;
            driver.deck = {&kit, corner, &context.netlist, reference_bench.info(),
                           characterize::read_thresholds(reference_liberty), vdd, request.paths.decks};
            driver.models = context.models();
            record.add_input("deck", request.paths.decks + "/pin_capacitance.sp");
            std::printf("characterize: FO4 point of %s at %s V: input rise %s ps with %s fF, input fall %s ps with %s fF\n",
                        reference.c_str(), format_number(vdd).c_str(), significant(fo4.rise_slew * 1e12, 4).c_str(),
                        significant(fo4.rise_load * 1e15, 4).c_str(), significant(fo4.fall_slew * 1e12, 4).c_str(),
                        significant(fo4.fall_load * 1e15, 4).c_str());

            std::ostringstream report, pin_table;
            report << "# " << name << "\n\nGenerated by pifan characterize, run " << record.run_id() << ".\n\n"
                   << "Pin capacitance is taken at each cell's FO4 point. Its input slew is that of " << reference
                   << " at FO4 at " << format_number(vdd) << " V, " << significant(fo4.rise_slew * 1e12, 4)
                   << " ps for a rising input and " << significant(fo4.fall_slew * 1e12, 4)
                   << " ps for a falling one, where " << reference << " drives four times its own full charge over swing ("
                   << significant(fo4.rise_load * 1e15, 4) << " fF and " << significant(fo4.fall_load * 1e15, 4)
                   << " fF, settled in " << fo4.rounds << " rounds). " << reference
                   << " drives each pin from a ramp of its FO4 slew. The written value is the larger of two "
                      "capacitances: the one at which its delay into that capacitance gives its simulated arrival at "
                      "the pin, and the one at which its delay and output slew, added to the cell's delay at that "
                      "slew, give the delay of the two cells together (T_true). Each is solved from the bracket "
                      "between C50, the charge by the input's 50% crossing over half the swing, and the full charge "
                      "over swing.\n\n"
                   << "| Cell | Arcs | Grid | Transients | Midpoints | Worst midpoint error | Bound | Result |\n"
                   << "|---|---|---|---|---|---|---|---|\n";
            pin_table << "\n| Cell | Pin | Edge | Written (fF) | C50 (fF) | Full charge (fF) | From C50 to full | "
                         "FO4 load (fF) | T_true (ps) | C50 over the grid (fF) | Full charge over the grid (fF) |\n"
                      << "|---|---|---|---|---|---|---|---|---|---|---|\n";

            for (auto& base : cells_of(flavour_name)) {
                std::string cell = kit::cell_name(base, context.flavour);
                const kit::LibGroup& kit_library = context.liberty_of(cell);
                if (!library.kit_header) library.kit_header = &kit_library;
                record.add_input("kit Liberty " + cell, context.liberty_path_of(cell));
                auto info = characterize::describe_cell(kit_library, cell);
                std::string grid_source;
                auto grid = grid_of(request, info, vdd, grid_source);
                double area = kit::lef_cell_area(kit.lef(context.flavour), cell);
                characterize::CellBench bench(context.netlist, info, context.models(), vdd,
                                              characterize::read_thresholds(kit_library));

                std::printf("characterize: %s at %s V, %zu arcs on a %zux%zu grid (%s)\n", cell.c_str(),
                            format_number(vdd).c_str(), info.arcs.size(), grid.slews_ps.size(),
                            grid.loads_ff.size(), grid_source.c_str());
                auto model = characterize::characterize_cell(bench, grid, area, workers);
                characterize::measure_fo4_capacitance(bench, fo4, driver, workers,
                                                      request.paths.runs() + "/characterize/" + name + "/" + cell,
                                                      model);
                auto midpoints = characterize::check_midpoints(bench, model, workers);
                const auto* worst = midpoints.worst();
                bool passed = midpoints.passed();

                // Every table of the cell, kept or not, for the reports
                nlohmann::json tables = nlohmann::json::array();
                for (auto& arc : model.arcs)
                    tables.push_back({{"input", arc.arc.input}, {"output", arc.arc.output}, {"when", arc.arc.when()},
                                      {"index_1", arc.cell_rise.index_1}, {"index_2", arc.cell_rise.index_2},
                                      {"cell_rise", arc.cell_rise.values}, {"cell_fall", arc.cell_fall.values},
                                      {"rise_transition", arc.rise_transition.values},
                                      {"fall_transition", arc.fall_transition.values},
                                      {"rise_power", arc.rise_power.values}, {"fall_power", arc.fall_power.values}});
                nlohmann::json pins = nlohmann::json::object();
                for (auto& pin : info.inputs) {
                    auto& capacitance = model.capacitance.at(pin);
                    pins[pin] = {{"rise", edge_record(capacitance.rise)}, {"fall", edge_record(capacitance.fall)}};
                    for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
                        const auto& figures = capacitance.edge(edge);
                        const auto& written = figures.written;
                        pin_table << "| " << cell << " | " << pin << " | " << measure::edge_name(edge) << " | "
                                  << significant(written.capacitance_ff, 4) << " | " << significant(written.c50_ff, 4)
                                  << " | " << significant(written.full_ff, 4) << " | "
                                  << significant((written.capacitance_ff - written.c50_ff) /
                                                     (written.full_ff - written.c50_ff), 3)
                                  << " | " << significant(written.load_ff, 4) << " | "
                                  << significant(written.true_delay_ps, 5) << " | "
                                  << significant(figures.grid_c50.low, 4) << " to "
                                  << significant(figures.grid_c50.high, 4) << " | "
                                  << significant(figures.grid_full.low, 4) << " to "
                                  << significant(figures.grid_full.high, 4) << " |\n";
                    }
                }
                nlohmann::json states = nlohmann::json::array();
                for (auto& state : model.states)
                    states.push_back({{"when", characterize::when_text(state.inputs)},
                                      {"leakage_pw", state.leakage_power * 1e12}});
                write_file(request.paths.reports() + "/" + name + "/" + cell + ".json",
                           nlohmann::json({{"cell", cell}, {"run_id", record.run_id()}, {"arcs", tables},
                                           {"pins", pins}, {"leakage", states}})
                                   .dump(1) + "\n");

                nlohmann::json points = nlohmann::json::array();
                for (auto& point : midpoints.points)
                    points.push_back({{"table", point.table}, {"arc", point.arc}, {"slew_ps", point.slew_ps},
                                      {"load_ff", point.load_ff}, {"table_ps", point.table_ps},
                                      {"simulated_ps", point.simulated_ps}, {"bound_ps", point.bound_ps}});
                cell_records.push_back({{"cell", cell}, {"grid", grid_source}, {"figures", model.record},
                                        {"midpoints", points}, {"passed", passed}});
                std::string worst_text = worst ? significant(std::abs(worst->table_ps - worst->simulated_ps), 3) +
                                                     " ps (" + worst->table + " " + worst->arc + " at " +
                                                     significant(worst->slew_ps, 4) + " ps, " +
                                                     significant(worst->load_ff, 4) + " fF)"
                                               : "none";
                report << "| " << cell << " | " << info.arcs.size() << " | " << grid.slews_ps.size() << "x"
                       << grid.loads_ff.size() << " | " << model.record["transients"].get<int>() << " | "
                       << midpoints.points.size() << " | " << worst_text << " | "
                       << (worst ? significant(worst->bound_ps, 3) + " ps" : "") << " | "
                       << (passed ? "written" : "left out") << " |\n";
                if (passed) {
                    library.cells.push_back(std::move(model));
                } else {
                    ++left_out;
                    misses += left_out_key(config.signoff, corner, vdd, cell) + "  left out of " + name +
                              ": midpoint error " + worst_text + " over the bound of " +
                              (worst ? significant(worst->bound_ps, 3) : "?") + " ps (characterize run " +
                              record.run_id() + ")\n";
                    std::printf("characterize: %s misses the midpoint bound and is left out: %s\n", cell.c_str(),
                                worst_text.c_str());
                }
            }

            record.set("cells", cell_records);
            if (library.cells.empty()) {
                std::printf("characterize: %s has no cell that passed, so no Liberty is written\n", name.c_str());
                if (fs::exists(lib_path)) fs::remove(lib_path);
            } else {
                write_file(lib_path, write_library(library));
                record.write_beside(lib_path);
                std::printf("characterize: wrote %s\n", lib_path.c_str());
            }
            write_file(request.paths.reports() + "/" + name + ".md", report.str() + pin_table.str());
        }
    }
    write_file(misses_path, misses);
    return left_out;
}

void refine_grids(const CharacterizeRequest& request) {
    const auto& config = request.config;
    auto kit = kit::Kit::open(config.kit);
    auto corner = kit::corner(config.corner);
    auto cells_of = [&](const std::string& flavour) { return cells_to_run(request, flavour); };
    check_cells(kit, request);
    int workers = worker_count(request.jobs);

    for (auto& flavour_name : config.flavours) {
        FlavourContext context(config.kit, config.corner, request.paths, flavour_name);
        for (double vdd : config.supplies) {
            for (auto& base : cells_of(flavour_name)) {
                std::string cell = kit::cell_name(base, context.flavour);
                const kit::LibGroup& kit_library = context.liberty_of(cell);
                auto info = characterize::describe_cell(kit_library, cell);
                characterize::CellBench bench(context.netlist, info, context.models(), vdd,
                                              characterize::read_thresholds(kit_library));
                characterize::Grid start{info.slews_ps, info.loads_ff};
                auto dense = characterize::dense_grid(start);
                std::printf("grids: %s at %s V, dense %zux%zu grid\n", cell.c_str(), format_number(vdd).c_str(),
                            dense.slews_ps.size(), dense.loads_ff.size());
                auto model = characterize::characterize_cell(bench, dense, 0.0, workers, true);

                std::vector<const characterize::Table2*> tables;
                for (auto& arc : model.arcs)
                    for (auto* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition})
                        tables.push_back(table);
                std::vector<std::string> log;
                auto grid = characterize::refine_grid(tables, start, &log);

                // Check the centre of every interval of the refined grid as characterisation will,
                // and split the intervals whose centre misses
                for (int round = 1;; ++round) {
                    auto on_grid = characterize::characterize_cell(bench, grid, 0.0, workers, true);
                    auto centres = characterize::check_midpoints(bench, on_grid, workers);
                    if (centres.passed()) {
                        log.push_back("centre check round " + std::to_string(round) + ": every centre within bound");
                        break;
                    }
                    if (round > characterize::kCentreRounds) {
                        log.push_back("centre check: still missing after " +
                                      std::to_string(characterize::kCentreRounds) +
                                      " rounds of splits; written as it stands");
                        break;
                    }
                    grid = characterize::split_missed_centres(grid, centres.points, &log);
                }
                for (auto& line : log) std::printf("grids: %s %s\n", cell.c_str(), line.c_str());

                Provenance record("grids");
                record.add_input("netlist", kit.netlist(context.flavour));
                record.add_input("kit Liberty", context.liberty_path_of(cell));
                std::string path = characterize::grid_path(request.paths.grids, corner.name, vdd, cell);
                // Name the command that remakes this one file, whatever build folder the run used
                std::string command = "pifan grids --config " + config.path + " --supplies " + format_number(vdd) +
                                      " --flavours " + flavour_name + " --cells " + base;
                std::string note = "Generated by " + command + ", run " + record.run_id() +
                                   ".\nThe kit grid of " + cell + " with points added where bilinear interpolation "
                                   "misses\nthe solver by more than 1.5% or 0.5 ps, judged with three more points in each "
                                   "interval\nand then at the centre of every interval of the grid.";
                characterize::write_grid(path, grid, note);
                std::printf("grids: wrote %s (%zux%zu)\n", path.c_str(), grid.slews_ps.size(), grid.loads_ff.size());
            }
        }
    }
}

}  // namespace pifan::liberty
