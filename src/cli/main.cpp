// pifan command
#include "characterize/config.hpp"
#include "characterize/function_steps.hpp"
#include "fit/model_steps.hpp"
#include "fit/chain_steps.hpp"
#include "sizer/steps.hpp"
#include "prove/snapped.hpp"
#include "example/report.hpp"
#include "liberty/compare.hpp"
#include "liberty/thresholds.hpp"
#include "liberty/writer.hpp"
#include "report/prove_errors.hpp"
#include "common/error.hpp"
#include "device/sweep_steps.hpp"
#include "fit/effort_steps.hpp"
#include "mis/steps.hpp"
#include "common/pool.hpp"
#include "kit/kit.hpp"
#include "prove/devices.hpp"
#include "liberty/library_steps.hpp"
#include "prove/pending.hpp"
#include "prove/proof_steps.hpp"
#include "prove/benchmark.hpp"
#include "common/text.hpp"

#include <CLI/CLI.hpp>

#include <cstdio>
#include <filesystem>
#include <string>
#include <vector>

using namespace pifan;

int main(int argc, char** argv) {
    CLI::App app{"pifan: ASAP7 cell characterisation from BSIM-CMG device tables"};
    app.require_subcommand(1);
    std::string command_line;
    for (int k = 0; k < argc; ++k) command_line += (k ? " " : "") + std::string(argv[k]);

    Paths paths;
    std::string problem_path = "configs/sizer.toml";
    std::string config_path = "configs/ci.toml";
    int jobs = 0;
    auto common = [&](CLI::App* command) {
        command->add_option("--config", config_path, "flow configuration")->capture_default_str();
        command->add_option("--build", paths.build, "build folder")->capture_default_str();
        command->add_option("--jobs", jobs, "workers (default: nproc)");
    };

    // Names
    auto* names = app.add_subcommand("check-names", "look every cell up in the kit netlist and Liberty");
    common(names);

    // Sweep
    auto* sweep = app.add_subcommand("sweep", "sweep the devices of the flavours in ngspice into tables");
    common(sweep);
    std::string tables_folder;
    bool coarse = false, force = false;
    sweep->add_option("--tables", tables_folder, "folder of the tables (default: BUILD/tables)");
    sweep->add_flag("--coarse", coarse, "a coarse grid (100 mV, 250 mV in vbs) for the unit tests' small tables");
    sweep->add_flag("--force", force, "sweep again even where a table is up to date");

    // Functions
    auto* functions = app.add_subcommand("check-functions", "DC truth tables against the kit Liberty function");
    common(functions);

    // Characterise
    auto* characterize = app.add_subcommand("characterize", "write the Liberty of every flavour and supply");
    common(characterize);
    bool kit_grid = false;
    std::vector<std::string> only_cells;
    characterize->add_flag("--kit-grid", kit_grid, "use the kit's own grid, not configs/grids");
    characterize->add_option("--cells", only_cells, "base cell names, instead of the configuration's");
    std::vector<double> only_supplies;
    std::vector<std::string> only_flavours;
    characterize->add_option("--supplies", only_supplies, "supplies in volts, instead of the configuration's");
    characterize->add_option("--flavours", only_flavours, "some of the configuration's flavours, instead of all");

    // Grids
    auto* grids = app.add_subcommand("grids", "refine the grid of every cell and write configs/grids");
    common(grids);
    grids->add_option("--cells", only_cells, "base cell names, instead of the configuration's");
    grids->add_option("--supplies", only_supplies, "supplies in volts, instead of the configuration's");
    grids->add_option("--flavours", only_flavours, "some of the configuration's flavours, instead of all");

    // First-order model
    std::string model_path = "configs/first_order.toml";
    auto* fit = app.add_subcommand("fit", "fit tp0 and gamma, Kd, Von and alpha_d, and the chain model");
    common(fit);
    fit->add_option("--model", model_path, "first-order model configuration")->capture_default_str();
    // Sizer
    auto* size = app.add_subcommand("size", "size the chain of configs/sizer.toml in every mode and flavour");
    common(size);
    size->add_option("--model", model_path, "first-order model configuration")->capture_default_str();
    size->add_option("--problem", problem_path, "chain to size")->capture_default_str();

    auto* report = app.add_subcommand("report", "write a generated report");
    report->require_subcommand(1);
    auto* report_first = report->add_subcommand("first-order", "the first-order model with its proofs");
    common(report_first);
    report_first->add_option("--model", model_path, "first-order model configuration")->capture_default_str();
    std::vector<std::string> report_corners{"tt", "ss", "ff"};
    report_first->add_option("--corners", report_corners, "corners to report, the first beside the others")
        ->capture_default_str();

    // Logical effort
    std::string effort_path = "configs/logical_effort.toml";
    auto* effort = app.add_subcommand("effort", "logical effort and parasitic delay of every cell, pin and edge");
    common(effort);
    effort->add_option("--effort", effort_path, "logical-effort configuration")->capture_default_str();
    auto* report_sizer = report->add_subcommand("sizer", "the chain sizer, the worked example and the sized designs");
    common(report_sizer);
    report_sizer->add_option("--corners", report_corners, "corners to report, the designs' own first")
        ->capture_default_str();
    auto* report_histograms = report->add_subcommand("histograms", "error histograms of a signoff run and the prove steps");
    common(report_histograms);
    std::string signoff_run = "build/signoff/pifan";
    report_histograms->add_option("--run", signoff_run, "the signoff run's folder")->capture_default_str();
    std::string signoff_config;
    report_histograms->add_option("--signoff-config", signoff_config,
                                  "the run's signoff configuration (default: signoff/ and the run folder's name)");
    auto* report_effort = report->add_subcommand("effort", "the logical effort with its proof");
    common(report_effort);
    report_effort->add_option("--effort", effort_path, "logical-effort configuration")->capture_default_str();
    report_effort->add_option("--corners", report_corners, "corners to report, the first beside the others")
        ->capture_default_str();

    // Multiple-input switching
    std::string mis_path = "configs/mis.toml";
    std::vector<std::string> mis_cells, mis_flavours;
    auto mis_options = [&](CLI::App* command) {
        common(command);
        command->add_option("--mis", mis_path, "multiple-input switching configuration")->capture_default_str();
        command->add_option("--cells", mis_cells, "base cell names, instead of the configuration's");
        command->add_option("--flavours", mis_flavours, "some of the configuration's flavours, instead of all");
    };
    auto* mis = app.add_subcommand("mis", "sweep the skew of input sets on the solver and fit their model");
    mis_options(mis);
    auto* report_mis = report->add_subcommand("mis", "multiple-input switching with its proof");
    mis_options(report_mis);

    // Benchmark
    auto* bench = app.add_subcommand("bench", "the same edges and one whole delay table in pifan and in ngspice, one thread each");
    common(bench);

    // Library comparison
    auto* compare = app.add_subcommand(
        "compare-libraries", "every delay, transition and power table of two sets of libraries, point by point");
    std::string compare_before, compare_after;
    double compare_limit = 0.1;
    compare->add_option("before", compare_before, "a .lib file or a folder of them")->required();
    compare->add_option("after", compare_after, "the same libraries after a change")->required();
    compare->add_option("--limit", compare_limit, "largest change of a point, in percent")->capture_default_str();

    // Written thresholds
    auto* thresholds = app.add_subcommand("check-thresholds",
                                          "every written library's thresholds and slew derate against the kit's header");
    common(thresholds);
    std::string liberty_folder;
    thresholds->add_option("--liberty", liberty_folder, "folder of the written libraries (default: BUILD/liberty)");

    // Pending list
    auto* pending = app.add_subcommand("check-pending", "every cell left out must stand in the pending list, and no gate");
    std::vector<std::string> misses_paths{"build/reports/misses.tt.txt"};
    std::string pending_path = "signoff/pending";
    pending->add_option("--misses", misses_paths, "lists of misses (cells and fits left out, failed cross-checks)")
        ->capture_default_str();
    pending->add_option("--pending", pending_path, "the pending list")->capture_default_str();
    bool rewrite = false;
    pending->add_flag("--rewrite", rewrite, "replace the reason of each listed miss with this run's, in place");

    // Proofs
    auto* prove = app.add_subcommand("prove", "compare with ngspice at points no table or fit used");
    prove->require_subcommand(1);
    auto* prove_devices = prove->add_subcommand("devices", "device tables against ngspice DC");
    common(prove_devices);
    auto* prove_power = prove->add_subcommand("power", "energy, pin capacitance and leakage against ngspice");
    prove_power->add_option("--supplies", only_supplies, "supplies in volts, instead of the configuration's");
    prove_power->add_option("--flavours", only_flavours, "some of the configuration's flavours, instead of all");
    common(prove_power);
    auto* prove_solver = prove->add_subcommand("solver", "the solver against ngspice on the held-out fanout decks");
    common(prove_solver);
    prove_solver->add_option("--model", model_path, "first-order model configuration")->capture_default_str();
    prove_solver->add_option("--effort", effort_path, "logical-effort configuration, for the cells' unseen points")
        ->capture_default_str();
    auto* prove_paths = prove->add_subcommand("paths", "OpenSTA paths on the Liberty against ngspice");
    prove_paths->add_option("--supplies", only_supplies, "supplies in volts, instead of the configuration's");
    prove_paths->add_option("--flavours", only_flavours, "some of the configuration's flavours, instead of all");
    common(prove_paths);
    auto* prove_effort = prove->add_subcommand("effort", "logical effort against ngspice at held-out efforts");
    common(prove_effort);
    prove_effort->add_option("--effort", effort_path, "logical-effort configuration")->capture_default_str();
    auto* prove_snapped = prove->add_subcommand("snapped", "the sized design on kit inverters, OpenSTA against ngspice");
    common(prove_snapped);
    std::string designs_path, snapped_flavour = "R", snapped_mode = "sizes";
    prove_snapped->add_option("--designs", designs_path,
                              "the sizer's designs (default: the problem's file in BUILD/sizer)");
    prove_snapped->add_option("--flavour", snapped_flavour, "flavour of the design")->capture_default_str();
    prove_snapped->add_option("--mode", snapped_mode, "sizer mode of the design")->capture_default_str();
    prove_snapped->add_option("--problem", problem_path, "sizer configuration, for its inverter family and copies")
        ->capture_default_str();
    auto* prove_mis = prove->add_subcommand("mis", "the multiple-input switching model against ngspice at held-out points");
    mis_options(prove_mis);
    auto* prove_chain = prove->add_subcommand("chain", "the chain model against ngspice on chains no fit saw");
    common(prove_chain);
    prove_chain->add_option("--model", model_path, "first-order model configuration")->capture_default_str();
    std::string chains_path = "configs/chains.toml";
    prove_chain->add_option("--chains", chains_path, "chains to prove")->capture_default_str();
    prove_chain->add_option("--designs", designs_path,
                            "the sizer's designs, each proved in its flavour (default: BUILD/sizer/designs.json)");
    auto* prove_fit = prove->add_subcommand("fit", "the fitted models against ngspice at held-out points");
    common(prove_fit);
    prove_fit->add_option("--model", model_path, "first-order model configuration")->capture_default_str();

    CLI11_PARSE(app, argc, argv);

    // The model steps run at the corner and in the flavours of the flow configuration
    auto model_config = [&] {
        auto flow = characterize::read_config(config_path);
        return fit::at_corner(fit::read_model_config(model_path), flow.corner, flow.flavours);
    };
    auto effort_config = [&] {
        auto flow = characterize::read_config(config_path);
        return fit::at_corner(fit::read_effort_config(effort_path), flow.corner, flow.flavours);
    };
    bool designs_given = !designs_path.empty();
    if (designs_path.empty()) designs_path = paths.build + "/sizer/designs.json";

    try {
        if (compare->parsed()) {
            auto comparison = liberty::compare_libraries(compare_before, compare_after, compare_limit / 100);
            std::fputs(liberty::comparison_text(comparison).c_str(), stdout);
            return comparison.passed() ? 0 : 1;
        }
        if (thresholds->parsed()) {
            auto flow = characterize::read_config(config_path);
            return liberty::check_written_thresholds(flow.kit, liberty_folder.empty() ? paths.liberty() : liberty_folder) == 0 ? 0 : 1;
        }
        if (pending->parsed()) {
            std::vector<prove::PendingRow> misses;
            for (auto& path : misses_paths) {
                auto more = prove::parse_pending(read_file(path), path);
                misses.insert(misses.end(), more.begin(), more.end());
            }
            auto rows = prove::read_pending(pending_path);

            // Rewrite the reasons of listed misses
            if (rewrite) {
                int rewritten = 0;
                write_file(pending_path, prove::rewrite_reasons(read_file(pending_path), pending_path, misses, rewritten));
                std::printf("check-pending: rewrote the reason of %d row(s) in %s from this run\n", rewritten,
                            pending_path.c_str());
            }

            // Refuse rows that hold a gate
            int gates = 0;
            for (auto& row : rows) {
                std::string gate = prove::gate_of(row.key);
                if (gate.empty()) continue;
                ++gates;
                std::fprintf(stderr, "check-pending: %s line %d: %s holds a gate (%s), which can't be pending\n",
                             pending_path.c_str(), row.line, row.key.c_str(), gate.c_str());
            }

            auto unlisted = prove::unlisted_misses(misses, rows);
            for (auto& key : unlisted) std::fprintf(stderr, "check-pending: %s is left out but not in %s\n", key.c_str(), pending_path.c_str());
            std::printf("check-pending: %zu row(s) in %s, %zu miss(es), %zu not listed, %d gate row(s)\n", rows.size(),
                        pending_path.c_str(), misses.size(), unlisted.size(), gates);
            return unlisted.empty() && gates == 0 ? 0 : 1;
        }
        if (mis->parsed() || prove_mis->parsed() || report_mis->parsed()) {
            auto mis_config = mis::read_mis_config(mis_path);
            mis_config.keep(mis_cells, mis_flavours);
            mis::MisRequest request{mis_config, paths, jobs, command_line};
            if (mis->parsed()) {
                // A set left out is listed in mis_misses.txt, which check-pending holds to its row
                bool fitted = mis::sweep_and_fit(request);
                std::printf("mis: %s\n", fitted ? "every set fitted"
                                                 : "a set is left out and listed in mis_misses.txt");
                return 0;
            } else if (prove_mis->parsed()) {
                bool passed = mis::prove_mis(request);
                std::printf("prove mis: %s\n", passed ? "every set within its bound" : "MISSED");
                return passed ? 0 : 1;
            } else {
                mis::report_mis(request);
            }
            return 0;
        }
        if (effort->parsed() || prove_effort->parsed() || report_effort->parsed()) {
            if (report_effort->parsed()) {
                fit::report_logical_effort({fit::read_effort_config(effort_path), paths, jobs, command_line},
                                           report_corners);
                return 0;
            }
            fit::EffortRequest request{effort_config(), paths, jobs, command_line};
            if (effort->parsed()) {
                fit::fit_logical_effort(request);
            } else {
                int left_out = fit::prove_effort(request);
                std::printf("prove effort: %d arc(s) left out of the reported model at %s\n", left_out,
                            request.config.corner.c_str());
            }
            return 0;
        }
        if (report_histograms->parsed()) {
            report::ErrorReportRequest request;
            request.run_folder = signoff_run;
            if (signoff_config.empty()) {
                std::string run = signoff_run;
                while (run.size() > 1 && run.back() == '/') run.pop_back();
                signoff_config = "signoff/" + std::filesystem::path(run).filename().string() + ".toml";
            }
            request.libraries = report::corners_of_run(signoff_run + "/report.json", signoff_config,
                                                       characterize::read_config(config_path).flavours);
            request.steps = report::corner_steps(request.libraries, paths.reports());
            auto models = report::model_steps(request.libraries, paths.reports());
            request.steps.insert(request.steps.end(), models.begin(), models.end());
            request.steps.push_back({"prove snapped", paths.reports() + "/prove_snapped/snapped.json"});
            request.output_folder = paths.reports() + "/histograms";
            std::printf("report: wrote %s\n", report::write_error_report(request).c_str());
            return 0;
        }
        if (report_sizer->parsed()) {
            example::report_chain_sizer(paths, report_corners);
            return 0;
        }
        if (prove_snapped->parsed()) {
            // Name the report after the designs file, keeping snapped.txt for designs.json
            if (!designs_given) designs_path = sizer::designs_file(paths.build, problem_path);
            std::string stem = std::filesystem::path(designs_path).stem().string();
            prove::SnappedRequest request{characterize::read_config(config_path),
                                          paths,
                                          designs_path,
                                          prove::read_family(problem_path),
                                          snapped_flavour,
                                          snapped_mode,
                                          sizer::read_problem(problem_path).name,
                                          prove::read_needs_copies(problem_path),
                                          stem == "designs" ? "snapped" : "snapped_" + stem};
            bool passed = prove::prove_snapped_design(request);
            std::printf("prove snapped: %s\n", passed ? "within its bound" : "MISSED");
            return passed ? 0 : 1;
        }
        if (size->parsed()) {
            sizer::size_chains({model_config(), paths, jobs, command_line}, problem_path);
            return 0;
        }
        if (prove_chain->parsed()) {
            bool passed = fit::prove_chain({model_config(), paths, jobs, command_line}, chains_path, designs_path);
            std::printf("prove chain: %s\n", passed ? "every chain within its bound" : "MISSED");
            return passed ? 0 : 1;
        }
        if (report_first->parsed()) {
            fit::report_first_order({fit::read_model_config(model_path), paths, jobs, command_line}, report_corners);
            return 0;
        }
        if (fit->parsed() || prove_solver->parsed() || prove_fit->parsed()) {
            fit::ModelRequest request{model_config(), paths, jobs, command_line};
            if (fit->parsed()) {
                fit::fit_first_order(request);
                fit::fit_chain_model(request);
            } else if (prove_solver->parsed()) {
                bool passed = fit::prove_solver_fanout(request);
                fit::EffortRequest cells{effort_config(), paths, jobs, command_line};
                passed = fit::prove_solver_cells(cells) && passed;
                std::printf("prove solver: %s\n", passed ? "every point within its bound" : "MISSED");
                return passed ? 0 : 1;
            } else {
                int left_out = fit::prove_fit(request);
                std::printf("prove fit: %d fit(s) left out of the reported model at %s\n", left_out,
                            request.config.corner.c_str());
            }
            return 0;
        }
        auto config = characterize::read_config(config_path);
        if (!only_supplies.empty()) config.supplies = only_supplies;
        if (!only_flavours.empty()) config.keep_flavours(only_flavours);
        if (names->parsed()) {
            auto kit = kit::Kit::open(config.kit);
            size_t count = 0;
            for (auto& flavour : config.flavours) {
                kit::check_cell_names(kit, config.cells_of(flavour), {flavour}, config.corner);
                count += config.cells_of(flavour).size();
            }
            std::printf("check-names: %zu cells in %zu flavours found in the kit netlist and Liberty\n", count,
                        config.flavours.size());
        } else if (sweep->parsed()) {
            device::sweep_tables(config.kit, config.corner, config.flavours, paths, jobs, tables_folder, coarse, force,
                                  command_line);
        } else if (functions->parsed()) {
            characterize::check_functions(config, paths, jobs);
        } else if (characterize->parsed() || grids->parsed()) {
            liberty::CharacterizeRequest request{config, paths, jobs, kit_grid, only_cells, command_line};
            if (grids->parsed()) {
                liberty::refine_grids(request);
            } else {
                int left_out = liberty::characterize_libraries(request);
                std::printf("characterize: %d cell(s) left out\n", left_out);
            }
        } else if (bench->parsed()) {
            prove::benchmark_cells(config, paths);
        } else if (prove_paths->parsed()) {
            bool passed = prove::prove_library_paths(config, paths, jobs);
            std::printf("prove paths: %s\n", passed ? "every path within its bound" : "MISSED");
            return passed ? 0 : 1;
        } else if (prove_power->parsed()) {
            bool passed = prove::prove_library_power(config, paths, jobs);
            std::printf("prove power: %s\n", passed ? "every figure within its bound" : "MISSED");
            return passed ? 0 : 1;
        } else if (prove_devices->parsed()) {
            auto kit = kit::Kit::open(config.kit);
            auto report = prove::prove_devices(kit, paths.tables(), config.flavours, config.corner,
                                               paths.decks + "/device_points.sp", paths.runs() + "/prove_devices",
                                               paths.reports() + "/prove_devices");
            std::printf("prove devices: %s\n", report.passed() ? "every table within its bound" : "MISSED");
            return report.passed() ? 0 : 1;
        }
    } catch (const std::exception& error) {
        std::fprintf(stderr, "pifan: %s\n", error.what());
        return 1;
    }
    return 0;
}
