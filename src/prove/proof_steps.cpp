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
#include <map>
#include <memory>
#include <optional>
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
                       "grid's\nthird slew and second load, and pin capacitance at each cell's FO4 point, with the "
                       "FO4 slews\nof the reference inverter. Bounds: energy 5% or 0.001 fJ, capacitance and full "
                       "charge 2%,\nFO4 slew 2% of the claimed slew, leakage 5%.\n\n";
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
        std::optional<characterize::Fo4Point> fo4;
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
            planned.push_back({&context, libraries.back().get(), name, characterize::describe_cell(reference_liberty, reference),
                               characterize::read_thresholds(reference_liberty), vdd, {}, fo4, {}});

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
                                   characterize::read_thresholds(kit_library), vdd, cell_report, std::nullopt, {}});
            }
        }
    }
    if (std::none_of(planned.begin(), planned.end(), [](const Job& job) { return !job.fo4; }))
        throw Error("prove power: no cell of the configuration is in a written library");

    // ngspice and the solver on each cell, one worker a cell
    run_pool(static_cast<int>(planned.size()), worker_count(jobs), "prove power", [&](int index, int worker) {
        auto& job = planned[index];
        const auto& context = *job.context;
        characterize::CellBench bench(context.netlist, job.info, context.models(), job.vdd, job.thresholds);
        SpiceSetup setup{&kit, corner, &context.netlist, job.info, job.thresholds, job.vdd, paths.decks, "reltol=1e-5"};
        std::string folder =
            paths.runs() + "/worker" + std::to_string(worker) + "/prove_power/" + job.library + "/" + job.info.name;
        if (job.fo4)
            job.report = prove_fo4_slew(setup, bench, *job.fo4, folder + "_fo4");
        else
            job.report = prove_power(setup, bench, *job.written, job.cell_report, folder);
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
    write_file(folder + "/power.txt", text);
    write_file(folder + "/power.json",
               nlohmann::json({{"run_id", record.run_id()}, {"checks", checks}, {"passed", passed}}).dump(1) + "\n");
    record.set("passed", passed);
    record.write_beside(folder + "/power.json");
    std::fputs(text.c_str(), stdout);
    return passed;
}

bool prove_library_paths(const characterize::FlowConfig& config, const Paths& paths, int jobs) {
    auto corner = kit::corner(config.corner);
    std::string folder = paths.reports() + "/prove_paths";
    Provenance record("prove-paths");
    std::string text = "Paths through every written cell of each library: OpenSTA on the Liberty against ngspice on\n"
                       "the kit netlists (bound 10%), with the solver on the same deck beside them. The input ramp has\n"
                       "a 20 ps slew and the output drives 2.88 fF.\n\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-24s %-5s %6s %10s %10s %10s %7s  %s\n", "library", "input", "stages", "OpenSTA",
                  "ngspice", "solver", "ratio", "result");
    text += line;
    nlohmann::json rows = nlohmann::json::array();
    bool passed = true;
    int timed = 0;
    (void)jobs;
    for (auto& flavour_name : config.flavours) {
        FlavourContext context(config.kit, config.corner, paths, flavour_name);
        for (double vdd : config.supplies) {
            std::string name = liberty::library_name(corner.name, vdd, corner.temp_c, context.flavour.name);
            std::string lib_path = paths.liberty() + "/" + name + ".lib";
            if (!fs::exists(lib_path)) throw Error("prove paths: " + lib_path + " is missing");
            record.add_input("liberty", lib_path);
            auto written = kit::read_liberty(lib_path);
            std::vector<characterize::CellInfo> cells;
            characterize::Thresholds thresholds;
            for (auto& base : config.cells_of(flavour_name)) {
                std::string cell = kit::cell_name(base, context.flavour);
                if (!written.child("cell", cell)) continue;
                cells.push_back(characterize::describe_cell(context.liberty_of(cell), cell));
                thresholds = characterize::read_thresholds(context.liberty_of(cell));
            }
            if (cells.empty()) throw Error("prove paths: " + lib_path + " holds no cell of the configuration");
            auto path = make_path(name, cells, 4);
            std::string run = paths.runs() + "/prove_paths/" + name;
            auto sta = sta_path(path, lib_path, "sta/time_path.tcl", run);
            PathDeckSetup setup{&context.kit, context.corner, &context.netlist, vdd, thresholds, paths.decks};
            std::string deck = render_path(setup, path, run);
            auto spice = spice_path(setup, deck);
            auto solver = solve_path(setup, context.models(), deck);
            record.add_input("deck " + name, deck);
            for (auto [edge, sta_delay, spice_delay, solver_delay] :
                 {std::tuple<const char*, double, double, double>{"rise", sta.rise, spice.rise, solver.rise},
                  {"fall", sta.fall, spice.fall, solver.fall}}) {
                double ratio = path_ratio(sta_delay, spice_delay);
                passed = passed && ratio <= 1.0;
                ++timed;
                std::snprintf(line, sizeof line, "%-24s %-5s %6zu %7.2f ps %7.2f ps %7.2f ps %7.3f  %s\n", name.c_str(),
                              edge, path.stages.size(), sta_delay * 1e12, spice_delay * 1e12, solver_delay * 1e12,
                              ratio, ratio <= 1.0 ? "pass" : "MISS");
                text += line;
                rows.push_back({{"library", name}, {"input_edge", edge}, {"stages", path.stages.size()},
                                {"opensta_ps", sta_delay * 1e12}, {"ngspice_ps", spice_delay * 1e12},
                                {"solver_ps", solver_delay * 1e12}, {"ratio", ratio}, {"deck", portable_path(deck)}});
            }
            text += "  stages:";
            for (auto& stage : path.stages) text += " " + stage.info.name + "(" + stage.arc.input + ")";
            text += "\n";
        }
    }
    if (timed == 0) throw Error("prove paths: no path was timed");
    text += std::string("\nResult: ") + (passed ? "pass" : "FAIL") + "\n";
    write_file(folder + "/paths.txt", text);
    write_file(folder + "/paths.json",
               nlohmann::json({{"run_id", record.run_id()}, {"paths", rows}, {"passed", passed}}).dump(1) + "\n");
    record.write_beside(folder + "/paths.json");
    std::fputs(text.c_str(), stdout);
    return passed;
}

}  // namespace pifan::prove
