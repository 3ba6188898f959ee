// Library proof steps
#include "prove/proof_steps.hpp"

#include "characterize/bench.hpp"
#include "characterize/context.hpp"
#include "characterize/fo4.hpp"
#include "common/error.hpp"
#include "common/pool.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"
#include "liberty/writer.hpp"
#include "prove/paths.hpp"
#include "prove/power.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <set>
#include <tuple>

namespace pifan::prove {

using characterize::FlavourContext;

namespace fs = std::filesystem;

bool prove_library_power(const characterize::FlowConfig& config, const Paths& paths, int jobs) {
    auto kit = kit::Kit::open(config.kit);
    auto corner = kit::corner(config.corner);
    for (auto& flavour : config.flavours) kit::check_cell_names(kit, config.cells_of(flavour), {flavour}, config.corner);
    std::string folder = paths.reports() + "/prove_power";
    fs::create_directories(folder);
    Provenance record("prove-power");
    nlohmann::json checks = nlohmann::json::array();
    std::string text = "Energy and leakage of the written Liberty against ngspice on the kit netlist, at the kit "
                       "grid's\nthird slew and second load, and full charge at each cell's FO4 point. Pin capacitance "
                       "passes when\nT_true of the reference inverter driving the pin lies between the composed "
                       "delays T(C) at\n0.98 and 1.02 of the written value, so that ngspice's root (the ngspice "
                       "column) lies within 2%.\nBounds: energy 5% or 0.001 fJ, capacitance and full charge 2%, FO4 "
                       "slew 2% of the claimed\nslew, leakage 5%.\n\n";
    // Every cell of every library, and the FO4 point of each library, planned first so that
    // the workers share nothing that changes
    struct Job {
        const FlavourContext* context;
        const kit::LibGroup* written;
        std::string library;
        characterize::CellInfo info;
        characterize::Thresholds thresholds;
        double vdd;
        nlohmann::json cell_report;
        characterize::Fo4Point fo4;                  // the library's
        bool reference = false;                      // the FO4 slew check of the library's driver
        characterize::CellInfo driver;
        characterize::Thresholds driver_thresholds;
        PowerReport report;
    };
    std::vector<std::unique_ptr<FlavourContext>> contexts;
    std::vector<std::unique_ptr<kit::LibGroup>> libraries;
    std::vector<Job> planned;
    std::map<std::string, std::string> left_out;
    for (auto& flavour_name : config.flavours) {
        contexts.push_back(std::make_unique<FlavourContext>(config.kit, config.corner, paths, flavour_name));
        auto& context = *contexts.back();
        for (double vdd : config.supplies) {
            std::string name = liberty::library_name(corner.name, vdd, corner.temp_c, context.flavour.name);
            std::string lib_path = paths.liberty() + "/" + name + ".lib";
            if (!fs::exists(lib_path)) throw Error("prove power: " + lib_path + " is missing");
            record.add_input("liberty", lib_path);
            libraries.push_back(std::make_unique<kit::LibGroup>(kit::read_liberty(lib_path)));

            // The library's FO4 point, from its own record
            std::string record_path = Provenance::record_path(lib_path);
            if (!fs::exists(record_path)) throw Error("prove power: " + record_path + " is missing");
            auto library_record = Provenance::read(record_path);
            if (!library_record.contains("fo4")) throw Error("prove power: " + record_path + " gives no FO4 point");
            auto fo4 = characterize::read_fo4_point(library_record["fo4"]);
            std::string library_run = library_record.value("run_id", "");
            std::string reference = kit::cell_name(characterize::kFo4Reference, context.flavour);
            if (fo4.reference != reference)
                throw Error("prove power: " + record_path + " takes its FO4 point from " + fo4.reference + ", not " +
                            reference);
            const kit::LibGroup& reference_liberty = context.liberty_of(reference);
            auto driver = characterize::describe_cell(reference_liberty, reference);
            auto driver_thresholds = characterize::read_thresholds(reference_liberty);
            planned.push_back({&context, libraries.back().get(), name, driver, driver_thresholds, vdd, {}, fo4, true,
                               driver, driver_thresholds, {}});

            for (auto& base : config.cells_of(flavour_name)) {
                std::string cell = kit::cell_name(base, context.flavour);
                if (!libraries.back()->child("cell", cell)) {
                    left_out[name] += "  " + cell + " is left out of the library (see signoff/pending), so it is not compared\n";
                    std::printf("prove power: %s is left out of %s\n", cell.c_str(), name.c_str());
                    continue;
                }
                const kit::LibGroup& kit_library = context.liberty_of(cell);

                // The cell's report gives its FO4 points, and must come from the run that wrote the library
                std::string report_path = paths.reports() + "/" + name + "/" + cell + ".json";
                if (!fs::exists(report_path)) throw Error("prove power: " + report_path + " is missing");
                nlohmann::json cell_report;
                try {
                    cell_report = nlohmann::json::parse(read_file(report_path));
                } catch (const nlohmann::json::exception& error) {
                    throw Error("prove power: " + report_path + " is not JSON: " + error.what());
                }
                if (cell_report.value("run_id", "") != library_run)
                    throw Error("prove power: " + report_path + " is not from run " + library_run +
                                ", which wrote " + lib_path);
                record.add_input("report " + name + " " + cell, report_path);
                planned.push_back({&context, libraries.back().get(), name, characterize::describe_cell(kit_library, cell),
                                   characterize::read_thresholds(kit_library), vdd, cell_report, fo4, false, driver,
                                   driver_thresholds, {}});
            }
        }
    }
    if (std::none_of(planned.begin(), planned.end(), [](const Job& job) { return !job.reference; }))
        throw Error("prove power: no cell of the configuration is in a written library");

    // ngspice and the solver on each cell, one worker a cell
    run_pool(static_cast<int>(planned.size()), worker_count(jobs), "prove power", [&](int index, int worker) {
        auto& job = planned[index];
        const auto& context = *job.context;
        characterize::CellBench bench(context.netlist, job.info, context.models(), job.vdd, job.thresholds);
        SpiceSetup setup{&kit, corner, &context.netlist, job.info, job.thresholds, job.vdd, paths.decks, "reltol=1e-5"};
        std::string folder =
            paths.runs() + "/worker" + std::to_string(worker) + "/prove_power/" + job.library + "/" + job.info.name;
        if (job.reference) {
            job.report = prove_fo4_slew(setup, bench, job.fo4, folder + "_fo4");
            return;
        }

        // The library's reference inverter drives each pin for its capacitance
        characterize::CellBench driver_bench(context.netlist, job.driver, context.models(), job.vdd,
                                             job.driver_thresholds);
        DriverRuns driver;
        driver.bench = &driver_bench;
        driver.spice = {&kit, corner, &context.netlist, job.driver, job.driver_thresholds, job.vdd, paths.decks,
                        "reltol=1e-5"};
        driver.deck = {&kit, corner, &context.netlist, job.driver, job.driver_thresholds, job.vdd, paths.decks};
        driver.fo4 = job.fo4;
        job.report = prove_power(setup, bench, driver, *job.written, job.cell_report, folder);
    });

    bool passed = true;
    std::string library;
    for (auto& job : planned) {
        if (job.library != library) {
            library = job.library;
            text += library + "\n" + left_out[library];
        }
        text += power_text(job.report) + "\n";
        passed = passed && job.report.passed();
        for (auto& check : job.report.checks)
            checks.push_back({{"library", job.library}, {"cell", check.cell}, {"figure", check.figure},
                              {"unit", check.unit}, {"liberty", check.liberty}, {"ngspice", check.ngspice},
                              {"bound", check.bound}, {"ratio", check.ratio()}, {"passed", check.ratio() <= 1.0}});
    }
    text += std::string("Result: ") + (passed ? "pass" : "FAIL") + "\n";
    std::string json_path = folder + "/power." + corner.name + ".json";
    write_file(folder + "/power." + corner.name + ".txt", text);
    write_file(json_path, nlohmann::json({{"run_id", record.run_id()}, {"corner", corner.name}, {"checks", checks},
                                          {"passed", passed}})
                              .dump(1) + "\n");
    record.set("corner", corner.name);
    record.set("passed", passed);
    record.write_beside(json_path);
    std::fputs(text.c_str(), stdout);
    return passed;
}

namespace {

// Seconds as picoseconds to two decimals
std::string picoseconds(double seconds) {
    char text[32];
    std::snprintf(text, sizeof text, "%.2f", seconds * 1e12);
    return text;
}

std::string percent(double value, double reference) {
    char text[32];
    std::snprintf(text, sizeof text, "%+.2f%%", 100 * (value - reference) / reference);
    return text;
}

}  // namespace

bool prove_library_paths(const characterize::FlowConfig& config, const Paths& paths, int jobs) {
    if (config.signoff.empty())
        throw Error(config.path + ": no signoff key names the signoff configuration of these libraries, so a library "
                                  "whose path misses would have no pending key");
    auto corner = kit::corner(config.corner);
    std::string folder = paths.reports() + "/prove_paths";
    fs::create_directories(folder);
    Provenance record("prove-paths");

    struct Library {
        std::string name;
        double vdd;
        FlavourContext* context;
        characterize::Thresholds thresholds;
    };
    struct Job {
        size_t library;
        std::string shape;
        bool gate;
        Path path;
        std::string deck;
        PathDelay sta, spice, solver;
        std::optional<PathDelay> kit;           // on the kit's Liberty, at the kit's supply alone
    };
    struct Unbuilt {
        size_t library;
        std::string path, reason;
    };
    std::vector<std::unique_ptr<FlavourContext>> contexts;
    std::vector<Library> libraries;
    std::vector<Job> planned;
    std::vector<Unbuilt> unbuilt;

    // Eighteen paths in every library, each built from the written cells
    for (auto& flavour_name : config.flavours) {
        contexts.push_back(std::make_unique<FlavourContext>(config.kit, config.corner, paths, flavour_name));
        auto& context = *contexts.back();
        for (double vdd : config.supplies) {
            std::string name = liberty::library_name(corner.name, vdd, corner.temp_c, context.flavour.name);
            std::string lib_path = paths.liberty() + "/" + name + ".lib";
            if (!fs::exists(lib_path)) throw Error("prove paths: " + lib_path + " is missing");
            record.add_input("liberty", lib_path);
            auto written = kit::read_liberty(lib_path);
            std::vector<characterize::CellInfo> cells;
            std::vector<SizedCell> sized;
            characterize::Thresholds thresholds;
            for (auto& base : config.cells_of(flavour_name)) {
                std::string cell = kit::cell_name(base, context.flavour);
                if (!written.child("cell", cell)) continue;
                cells.push_back(characterize::describe_cell(context.liberty_of(cell), cell));
                sized.push_back({cells.back(), written_capacitance(written, cells.back())});
                thresholds = characterize::read_thresholds(context.liberty_of(cell));
            }
            if (cells.empty()) throw Error("prove paths: " + lib_path + " holds no cell of the configuration");
            libraries.push_back({name, vdd, &context, thresholds});

            // Time fanout_4 with open side loads as a probe that decides nothing
            std::string reference = kit::cell_name("INVx1", context.flavour);
            auto open = [&] { return fanout_path(make_path(name, cells, 4), name + " fanout_4_open"); };
            std::vector<std::tuple<std::string, bool, std::function<Path()>>> shapes{
                {"every_cell", true, [&] { return make_path(name + " every_cell", cells, 4); }},
                {"fanout_4", true, [&] { return working_side_loads(open(), written, name + " fanout_4"); }},
                {"fanout_4_light", true,
                 [&] { return working_side_loads(open(), written, name + " fanout_4_light", kLightSideLoadFanout); }},
                {"branch", true,
                 [&] {
                     return working_side_loads(branch_path(make_path(name, cells, 4), cells, name), written,
                                               name + " branch");
                 }},
                {"small_to_large", true, [&] { return small_to_large_path(name + " small_to_large", sized, reference, 4); }},
                {"fanout_4_open", false, open},
            };

            // Paths from a 10 ps and a 20 ps ramp. Those that end on a net of input pins alone are
            // INVx1 into four INVx1 and the largest inverter into NAND2xp33 pin B into five INVx1,
            // each receiver driving four of its own inputs, timed with the five receivers' outputs
            // open as a probe too, and NAND2xp33 pin A into eight INVx1 that drive one gate each.
            auto cell_named = [&](const std::string& base) -> const characterize::CellInfo& {
                std::string wanted = kit::cell_name(base, context.flavour);
                for (auto& info : cells)
                    if (info.name == wanted) return info;
                throw Error(name + ": " + wanted + " is not in the library, so no path ends on its pins");
            };
            auto into_nand = [&, name] {
                auto path = make_path(name, {largest_inverter(sized, name).info}, 1);
                path.stages.push_back(stage_on(cell_named("NAND2xp33"), "B"));
                return path;
            };
            for (double slew : {10e-12, 20e-12}) {
                std::string at = "_" + format_number(slew * 1e12) + "ps";

                // Five and ten INVx1 and NAND2xp33 pin A, whose side gates and receivers drive one gate each
                for (auto [chain, stages] : {std::pair<const char*, size_t>{"chain_light", 5},
                                             std::pair<const char*, size_t>{"chain_light_long", 10}}) {
                    std::string shape = chain + at;
                    shapes.push_back({shape, true, [&, slew, shape, stages] {
                                          auto path = fanout_path(make_path(name, {cell_named("INVx1")}, stages), name);
                                          path.slew = slew;
                                          return gate_side_loads(path, name + " " + shape);
                                      }});
                }
                shapes.push_back({"end_nand2_a_light" + at, true, [&, slew, at] {
                                      Path path;
                                      path.name = name;
                                      path.stages.push_back(stage_on(cell_named("NAND2xp33"), "A"));
                                      return gate_side_loads(end_net_path(path, written, cell_named("INVx1"), 8, 0,
                                                                          slew, name),
                                                             name + " end_nand2_a_light" + at);
                                  }});
                shapes.push_back({"end_fanout_4" + at, true, [&, slew, at] {
                                      auto& inverter = cell_named("INVx1");
                                      return end_net_path(make_path(name, {inverter}, 1), written, inverter, 4,
                                                          kSideLoadFanout, slew, name + " end_fanout_4" + at);
                                  }});
                shapes.push_back({"end_nand2_b" + at, true, [&, slew, at, into_nand] {
                                      return end_net_path(into_nand(), written, cell_named("INVx1"), 5,
                                                          kSideLoadFanout, slew, name + " end_nand2_b" + at);
                                  }});
                shapes.push_back({"end_nand2_b_open" + at, false, [&, slew, at, into_nand] {
                                      return end_net_path(into_nand(), written, cell_named("INVx1"), 5, 0, slew,
                                                          name + " end_nand2_b_open" + at);
                                  }});
            }
            for (auto& [shape, gate, build] : shapes) {
                try {
                    planned.push_back({libraries.size() - 1, shape, gate, build(), "", {}, {}, {}, std::nullopt});
                } catch (const Error& error) {
                    unbuilt.push_back({libraries.size() - 1, shape, error.what()});
                    std::printf("prove paths: ERROR %s\n", error.what());
                }
            }
        }
    }

    // OpenSTA and the decks on this thread, since OpenSTA takes its settings from the environment
    std::set<std::string> kit_inputs;
    for (auto& job : planned) {
        const auto& library = libraries[job.library];
        std::string run = paths.runs() + "/prove_paths/" + library.name + "/" + job.shape;
        std::printf("prove paths: %s %s, %zu stages\n", library.name.c_str(), job.shape.c_str(),
                    job.path.stages.size());
        job.sta = sta_path(job.path, {paths.liberty() + "/" + library.name + ".lib"}, "sta/time_path.tcl", run);

        // The kit's own Liberty on the same path, where the kit has one at this supply
        const auto& context = *library.context;
        if (std::abs(library.vdd - context.corner.kit_vdd) < 1e-9) {
            auto kit_files = kit_liberty_files(context.kit, job.path, context.flavour, context.corner);
            for (auto& file : kit_files)
                if (kit_inputs.insert(file).second) record.add_input("kit Liberty " + fs::path(file).filename().string(), file);
            job.kit = sta_path(job.path, kit_files, "sta/time_path.tcl", run + "/kit", true);
        }
        PathDeckSetup setup{&library.context->kit, library.context->corner, &library.context->netlist, library.vdd,
                            library.thresholds, paths.decks};
        job.deck = render_path(setup, job.path, run);
        record.add_input("deck " + job.path.name, job.deck);
    }

    // ngspice and the solver on each deck, one worker a path
    run_pool(static_cast<int>(planned.size()), worker_count(jobs), "prove paths", [&](int index, int) {
        auto& job = planned[index];
        const auto& library = libraries[job.library];
        PathDeckSetup setup{&library.context->kit, library.context->corner, &library.context->netlist, library.vdd,
                            library.thresholds, paths.decks};
        job.spice = spice_path(setup, job.path, job.deck);
        job.solver = solve_path(setup, library.context->models(), job.path, job.deck);
    });

    // Every path and edge with each stage's share
    std::string text = "Generated by pifan prove paths; the run is named at the end.\n"
                       "Eighteen paths in each library, timed by OpenSTA on the written Liberty against ngspice on\n"
                       "the kit netlists (bound 10%), with the solver on the same deck beside them. The input ramp has\n"
                       "the slew in the path's name, else 20 ps, and the output drives 2.88 fF, except on the end_\n"
                       "paths: their output port carries no load, so the end net holds input pins alone. Each side\n"
                       "load drives four times its own written input capacitance, on fanout_4_light once its own\n"
                       "input capacitance, on chain_light (five stages), chain_light_long (ten) and\n"
                       "end_nand2_a_light one copy of its own cell that drives one more, and on the probes\n"
                       "fanout_4_open and end_nand2_b_open nothing. The probes decide nothing, and show that a gate whose output is open draws its whole Miller charge before its\n"
                       "driver's 50% point, which a single pin capacitance does not stand for. Each stage's delay\n"
                       "runs from 50% at its input to 50% at its output, and its error is OpenSTA's against ngspice.\n"
                       "The kit's own NLDM Liberty of the flavour and corner times the same path in OpenSTA (kit, at\n"
                       "the kit's supply alone). Where it misses 10% against the same ngspice run, and the written\n"
                       "library lies off ngspice on the same side, the path edge is held to 20%.\n";
    char line[512];
    nlohmann::json rows = nlohmann::json::array();
    nlohmann::json not_built = nlohmann::json::array();
    std::vector<LibraryEdges> judged;
    for (size_t index = 0; index < libraries.size(); ++index) {
        const auto& library = libraries[index];
        text += "\n" + library.name + "\n";
        std::snprintf(line, sizeof line, "%-21s %-5s %6s %10s %10s %10s %8s %10s %8s %6s %7s  %s\n", "path", "input",
                      "stages", "OpenSTA", "ngspice", "solver", "error", "kit", "kit err", "bound", "ratio", "result");
        text += line;
        std::vector<PathEdge> edges;
        for (auto& job : planned) {
            if (job.library != index) continue;
            for (bool rise : {true, false}) {
                const char* edge = rise ? "rise" : "fall";
                double sta = rise ? job.sta.rise : job.sta.fall;
                double spice = rise ? job.spice.rise : job.spice.fall;
                double solver = rise ? job.solver.rise : job.solver.fall;
                const auto& sta_stages = rise ? job.sta.rise_stages : job.sta.fall_stages;
                const auto& spice_stages = rise ? job.spice.rise_stages : job.spice.fall_stages;
                const auto& solver_stages = rise ? job.solver.rise_stages : job.solver.fall_stages;
                if (sta_stages.size() != job.path.stages.size() || spice_stages.size() != job.path.stages.size() ||
                    solver_stages.size() != job.path.stages.size())
                    throw Error("prove paths: " + job.path.name + " lacks a stage's delay");
                double kit = job.kit ? (rise ? job.kit->rise : job.kit->fall) : std::numeric_limits<double>::quiet_NaN();
                double bound = path_bound(sta, kit, spice);
                double ratio = path_ratio(sta, spice, bound);
                bool within = ratio <= 1.0;
                edges.push_back({job.shape, edge, sta, spice, ratio, job.gate, kit, bound});
                std::string note =
                    job.spice.reltol == kPathReltol ? "" : "  (ngspice at reltol " + format_number(job.spice.reltol) + ")";
                std::string kit_delay = job.kit ? picoseconds(kit) + " ps" : "none";
                std::string kit_error = job.kit ? percent(kit, spice) : "";
                std::snprintf(line, sizeof line, "%-21s %-5s %6zu %7s ps %7s ps %7s ps %8s %10s %8s %5s%% %7.3f  %s%s\n",
                              job.shape.c_str(), edge, job.path.stages.size(), picoseconds(sta).c_str(),
                              picoseconds(spice).c_str(), picoseconds(solver).c_str(), percent(sta, spice).c_str(),
                              kit_delay.c_str(), kit_error.c_str(), format_number(bound).c_str(), ratio,
                              within ? "pass" : job.gate ? "MISS" : "past the bound, probe", note.c_str());
                text += line;

                nlohmann::json stages = nlohmann::json::array();
                for (size_t k = 0; k < job.path.stages.size(); ++k) {
                    const auto& stage = job.path.stages[k];
                    std::snprintf(line, sizeof line, "    %2zu %-24s %-3s %7s ps %7s ps %7s ps %8s  side loads: %s\n",
                                  k + 1, stage.info.name.c_str(), stage.arc.input.c_str(),
                                  picoseconds(sta_stages[k]).c_str(), picoseconds(spice_stages[k]).c_str(),
                                  picoseconds(solver_stages[k]).c_str(),
                                  percent(sta_stages[k], spice_stages[k]).c_str(), side_load_text(stage).c_str());
                    text += line;
                    nlohmann::json loads = nlohmann::json::array();
                    for (auto& load : stage.side_loads)
                        loads.push_back({{"cell", load.info.name}, {"load_ff", load.load * 1e15},
                                         {"gates_behind", load.gates_behind}});
                    stages.push_back({{"stage", k + 1}, {"cell", stage.info.name}, {"input", stage.arc.input},
                                      {"when", stage.arc.when()}, {"side_loads", loads},
                                      {"opensta_ps", sta_stages[k] * 1e12}, {"ngspice_ps", spice_stages[k] * 1e12},
                                      {"solver_ps", solver_stages[k] * 1e12}});
                }
                rows.push_back({{"library", library.name}, {"path", job.shape}, {"gate", job.gate}, {"input_edge", edge},
                                {"stages", job.path.stages.size()}, {"opensta_ps", sta * 1e12},
                                {"ngspice_ps", spice * 1e12}, {"solver_ps", solver * 1e12},
                                {"kit_opensta_ps", job.kit ? nlohmann::json(kit * 1e12) : nlohmann::json(nullptr)},
                                {"bound_pct", bound}, {"ratio", ratio},
                                {"deck", portable_path(job.deck)}, {"ngspice_reltol", job.spice.reltol},
                                {"stage_delays", stages}});
            }
        }
        for (auto& item : unbuilt) {
            if (item.library != index) continue;
            text += item.path + ": NOT BUILT, " + item.reason + "\n";
            not_built.push_back({{"library", library.name}, {"path", item.path}, {"reason", item.reason}});
        }
        judged.push_back({library.name, library.vdd, library.context->flavour, edges});
    }
    if (planned.empty() && unbuilt.empty()) throw Error("prove paths: no path was timed");
    // The configuration's own flavours, since --flavours may time some of them alone
    size_t written = characterize::read_config(config.path).flavours.size();
    auto verdict = judge_paths(config.signoff, corner, judged, record.run_id(), written);

    // A library whose gate path misses must be left out of the signoff configuration
    std::string signoff_config = "signoff/" + config.signoff + ".toml";
    auto delivered = delivered_misses(judged, judged_libraries(signoff_config));
    bool passed = delivered.empty() && unbuilt.empty();
    text += "\nRun " + record.run_id() + ". " + std::to_string(verdict.missed) + " gate path edge(s) miss, " +
            std::to_string(verdict.probe_missed) + " edge(s) of the probes lie past the bound, " +
            std::to_string(unbuilt.size()) + " path(s) not built.\n";
    if (!verdict.passed)
        text += "Each library whose gate path misses is left out of " + signoff_config +
                " and listed in path_misses." + corner.name + ".txt, whose lines must stand in signoff/pending.\n";
    for (auto& name : delivered)
        text += name + " misses a gate path but " + signoff_config + " still judges it.\n";
    text += std::string("Result: ") + (passed ? "pass" : "FAIL") + "\n";
    std::string json_path = folder + "/paths." + corner.name + ".json";
    write_file(folder + "/paths." + corner.name + ".txt", text);
    write_file(json_path, nlohmann::json({{"run_id", record.run_id()}, {"corner", corner.name}, {"paths", rows},
                                          {"not_built", not_built}, {"passed", passed}})
                              .dump(1) + "\n");
    record.set("corner", corner.name);
    record.set("passed", passed);
    record.write_beside(json_path);
    write_path_misses(verdict, paths.reports(), corner.name);
    std::fputs(text.c_str(), stdout);
    std::fflush(stdout);

    // A path that cannot be built is an error of its library, reported after every other path is timed
    if (!unbuilt.empty()) {
        std::string reasons;
        for (auto& item : unbuilt) reasons += "\n  " + item.reason;
        throw Error("prove paths: " + std::to_string(unbuilt.size()) + " path(s) could not be built:" + reasons);
    }
    return passed;
}

}  // namespace pifan::prove
