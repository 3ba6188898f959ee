// Logical effort steps: fit, prove effort, prove solver on the cells, and the report
#include "fit/effort_steps.hpp"

#include "characterize/bench.hpp"
#include "characterize/deck.hpp"
#include "characterize/context.hpp"
#include "common/corner_files.hpp"
#include "common/error.hpp"
#include "common/pool.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "common/toml_file.hpp"
#include "device/sweep.hpp"
#include "fit/effort.hpp"
#include "fit/model_flow.hpp"
#include "fit/fanout.hpp"
#include "fit/first_order.hpp"
#include "kit/kit.hpp"
#include "measure/measure.hpp"
#include "prove/cells.hpp"
#include "prove/paths.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <memory>
#include <set>
#include <sstream>

namespace pifan::fit {

using characterize::FlavourContext;

namespace fs = std::filesystem;
using measure::Edge;

namespace {

std::string effort_path(const Paths& paths, const std::string& corner) {
    return corner_path(paths.build + "/fit/logical_effort.json", corner);
}

// A run folder of the configuration's corner
std::string run_folder(const EffortRequest& request, int worker, const std::string& label) {
    return request.paths.runs() + "/worker" + std::to_string(worker) + "/" + corner_label(label, request.config.corner);
}


// One cell of one flavour, with its bench
struct CellPlan {
    size_t flavour = 0;
    std::string cell;
    characterize::CellInfo info;
    std::unique_ptr<characterize::CellBench> bench;
    prove::SpiceSetup spice;
};

// Everything the effort steps share: contexts, FO4 slews, the reference capacitance
struct EffortWorld {
    const EffortRequest& request;
    std::vector<std::unique_ptr<FlavourContext>> contexts;
    std::vector<double> fo4_rise, fo4_fall, reference_cap;
    std::vector<CellPlan> plans;       // reference first in each flavour, then the cells

    // Without `slews` the world stops after the function check
    explicit EffortWorld(const EffortRequest& request, bool slews = true) : request(request) {
        const auto& config = request.config;
        auto kit = kit::Kit::open("asap7");
        std::vector<std::string> all{config.reference};
        all.insert(all.end(), config.cells.begin(), config.cells.end());
        kit::check_cell_names(kit, all, config.flavours, config.corner);

        for (size_t k = 0; k < config.flavours.size(); ++k) {
            contexts.push_back(std::make_unique<FlavourContext>("asap7", config.corner, request.paths, config.flavours[k]));
            auto& context = *contexts.back();
            for (auto& base : all) {
                CellPlan plan;
                plan.flavour = k;
                plan.cell = kit::cell_name(base, context.flavour);
                const auto& liberty = context.liberty_of(plan.cell);
                plan.info = characterize::describe_cell(liberty, plan.cell);
                auto thresholds = characterize::read_thresholds(liberty);
                plan.bench = std::make_unique<characterize::CellBench>(context.netlist, plan.info, context.models(),
                                                                      config.vdd, thresholds);
                plan.spice = {&context.kit, context.corner, &context.netlist, plan.info, thresholds, config.vdd,
                              request.paths.decks, "reltol=1e-5"};
                plans.push_back(std::move(plan));
            }
        }

        // Check every truth table against the kit Liberty function before any run
        for (auto& plan : plans) {
            auto states = characterize::check_function(*plan.bench);
            std::printf("effort: function of %s: %zu states agree with \"%s\"\n", plan.cell.c_str(), states.size(),
                        plan.info.outputs[0].function.text().c_str());
        }

        // Take the FO4 slews of the reference inverter from the fanout deck
        for (size_t k = 0; slews && k < config.flavours.size(); ++k) {
            auto& context = *contexts[k];
            fit::FanoutSetup setup;
            setup.kit = &context.kit;
            setup.corner = context.corner;
            setup.netlist = &context.netlist;
            setup.cell = kit::cell_name(config.reference, context.flavour);
            setup.models = context.models();
            setup.thresholds = characterize::read_thresholds(context.liberty_of(setup.cell));
            setup.decks = request.paths.decks;
            std::string deck = fit::render_fanout(setup, 4, config.vdd, 5e-9, 1e-12,
                                                  request.paths.runs() + "/" + corner_label("effort", config.corner) +
                                                      "/fo4_" + config.flavours[k]);
            auto fo4 = fit::solve_fanout(setup, deck, config.vdd, 4);
            fo4_rise.push_back(fo4.rise_transition);
            fo4_fall.push_back(fo4.fall_transition);
        }
    }

    double slew(size_t flavour, Edge input_edge) const {
        return input_edge == Edge::rise ? fo4_rise.at(flavour) : fo4_fall.at(flavour);
    }
};

// Input capacitance of each pin: charge over swing at the FO4 slew with the output
// loaded by four reference inputs, the mean over side states and both edges
void measure_capacitance(EffortWorld& world, std::vector<std::map<std::string, double>>& pin_cap) {
    const size_t flavours = world.contexts.size();
    world.reference_cap.assign(flavours, 0);

    // Reference: the inverter's own input with no load
    for (size_t k = 0; k < flavours; ++k) {
        const CellPlan* reference = nullptr;
        for (auto& plan : world.plans)
            if (plan.flavour == k) {
                reference = &plan;
                break;
            }
        const auto& arc = reference->info.arcs.at(0);
        double sum = 0;
        for (auto edge : {Edge::rise, Edge::fall})
            sum += reference->bench->edge(arc, edge, world.slew(k, edge), 0.0, true).input_capacitance;
        world.reference_cap[k] = sum / 2;
    }

    struct Job {
        size_t plan, arc;
        Edge edge;
    };
    std::vector<Job> jobs;
    for (size_t p = 0; p < world.plans.size(); ++p)
        for (size_t a = 0; a < world.plans[p].info.arcs.size(); ++a)
            for (auto edge : {Edge::rise, Edge::fall}) jobs.push_back({p, a, edge});
    std::vector<double> caps(jobs.size());
    run_pool(static_cast<int>(jobs.size()), worker_count(world.request.jobs), "effort capacitance", [&](int j, int) {
        const auto& job = jobs[j];
        const auto& plan = world.plans[job.plan];
        caps[j] = plan.bench
                      ->edge(plan.info.arcs[job.arc], job.edge, world.slew(plan.flavour, job.edge),
                             4 * world.reference_cap[plan.flavour], true)
                      .input_capacitance;
    });
    pin_cap.assign(world.plans.size(), {});
    std::vector<std::map<std::string, int>> count(world.plans.size());
    for (size_t j = 0; j < jobs.size(); ++j) {
        const auto& arc = world.plans[jobs[j].plan].info.arcs[jobs[j].arc];
        pin_cap[jobs[j].plan][arc.input] += caps[j];
        count[jobs[j].plan][arc.input] += 1;
    }
    for (size_t p = 0; p < world.plans.size(); ++p)
        for (auto& [pin, sum] : pin_cap[p]) sum /= count[p][pin];
}

const char* edge_key(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

std::string ps(double seconds, int digits = 4) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, seconds * 1e12);
    return buffer;
}

std::string fixed(double value, int decimals) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    return buffer;
}

}  // namespace

EffortConfig read_effort_config(const std::string& path) {
    auto table = read_toml(path);
    only_keys(table, {"reference", "vdd", "flavours", "cells", "efforts", "held_out_efforts"}, path);
    EffortConfig config;
    config.path = path;
    auto reference = table["reference"].value<std::string>();
    auto vdd = table["vdd"].value<double>();
    if (!reference || !vdd) throw Error(path + ": reference and vdd are needed");
    config.reference = *reference;
    config.vdd = *vdd;
    config.flavours = names(table, "flavours", path);
    config.cells = names(table, "cells", path);
    config.efforts = positive_numbers(table, "efforts", path);
    config.held_out_efforts = positive_numbers(table, "held_out_efforts", path);
    for (double h : config.held_out_efforts)
        if (std::find(config.efforts.begin(), config.efforts.end(), h) != config.efforts.end())
            throw Error(path + ": effort " + format_number(h) + " is both trained on and held out");
    return config;
}

EffortConfig at_corner(EffortConfig config, const std::string& corner, const std::vector<std::string>& flavours) {
    config.flavours = flavours_at_corner(config.flavours, corner, flavours, config.path);
    config.corner = corner;
    return config;
}

int check_effort_functions(const EffortRequest& request) {
    EffortWorld world(request, false);
    return static_cast<int>(world.plans.size());
}

void mark_verdicts(nlohmann::json& fitted, const nlohmann::json& proof) {
    if (!proof.contains("run_id") || !proof.contains("verdicts")) throw Error("prove effort result without its verdicts");
    for (auto& verdict : proof["verdicts"]) {
        std::vector<std::string> keys{"flavours", verdict.at("flavour").get<std::string>(), "cells",
                                      verdict.at("cell").get<std::string>(), "pins", verdict.at("pin").get<std::string>(),
                                      "edges", verdict.at("edge").get<std::string>()};
        nlohmann::json* edge = &fitted;
        for (auto& key : keys) {
            if (!edge->is_object() || !edge->contains(key))
                throw Error("logical effort fit has no " + keys[1] + " " + keys[3] + " " + keys[5] + " " + keys[7]);
            edge = &(*edge)[key];
        }
        (*edge)["left_out"] = !verdict.at("passed").get<bool>();
        (*edge)["worst_error_pct"] = verdict.at("worst_error_pct");
        (*edge)["worst_effort"] = verdict.at("worst_effort");
    }
    fitted["prove_effort_run_id"] = proof["run_id"];
}

void require_g_agreement(const nlohmann::json& g_checks) {
    if (!g_checks.is_array() || g_checks.empty()) throw Error("prove effort: no g check to judge");
    std::string misses;
    for (auto& check : g_checks) {
        double g = check.at("g").get<double>(), g_ngspice = check.at("g_ngspice").get<double>();
        if (fit::effort_agrees(g, g_ngspice)) continue;
        misses += (misses.empty() ? "" : "; ") + check.at("cell").get<std::string>() + " " +
                  check.at("pin").get<std::string>() + " " + check.at("edge").get<std::string>() + " g " + fixed(g, 3) +
                  " against " + fixed(g_ngspice, 3);
    }
    if (!misses.empty())
        throw Error("prove effort: g from the solver misses g from ngspice's own delays by more than 5%: " + misses);
}

void fit_logical_effort(const EffortRequest& request) {
    const auto& config = request.config;
    EffortWorld world(request);
    std::vector<std::map<std::string, double>> pin_cap;
    measure_capacitance(world, pin_cap);

    // Training: every arc, side state and input edge at every effort
    struct Job {
        size_t plan, arc;
        Edge edge;
        size_t effort;
    };
    std::vector<Job> jobs;
    for (size_t p = 0; p < world.plans.size(); ++p)
        for (size_t a = 0; a < world.plans[p].info.arcs.size(); ++a)
            for (auto edge : {Edge::rise, Edge::fall})
                for (size_t e = 0; e < config.efforts.size(); ++e) jobs.push_back({p, a, edge, e});
    std::vector<double> delays(jobs.size());
    run_pool(static_cast<int>(jobs.size()), worker_count(request.jobs), "effort", [&](int j, int) {
        const auto& job = jobs[j];
        const auto& plan = world.plans[job.plan];
        const auto& arc = plan.info.arcs[job.arc];
        double load = config.efforts[job.effort] * pin_cap[job.plan].at(arc.input);
        delays[j] = plan.bench->edge(arc, job.edge, world.slew(plan.flavour, job.edge), load, true).delay;
    });
    auto series_of = [&](size_t plan, size_t arc, Edge edge) {
        std::vector<double> out;
        for (size_t j = 0; j < jobs.size(); ++j)
            if (jobs[j].plan == plan && jobs[j].arc == arc && jobs[j].edge == edge) out.push_back(delays[j]);
        return out;
    };

    Provenance record("logical-effort");
    record.set("generator", request.generator);
    record.add_input("configuration", config.path);
    record_tables(record, config.corner, config.flavours, request.paths.tables());

    nlohmann::json out = nlohmann::json::object();
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        // The reference inverter sets tau and p_inv, from the mean of its edges
        size_t reference = 0;
        while (world.plans[reference].flavour != k) ++reference;
        auto rise = series_of(reference, 0, Edge::rise), fall = series_of(reference, 0, Edge::fall);
        std::vector<double> mean;
        for (size_t e = 0; e < rise.size(); ++e) mean.push_back(0.5 * (rise[e] + fall[e]));
        auto unit = fit::fit_inverter(config.efforts, mean);

        nlohmann::json cells = nlohmann::json::object();
        for (size_t p = 0; p < world.plans.size(); ++p) {
            if (world.plans[p].flavour != k) continue;
            const auto& plan = world.plans[p];
            nlohmann::json pins = nlohmann::json::object();
            for (auto& pin : plan.info.inputs) {
                nlohmann::json edges = nlohmann::json::object();
                std::map<std::string, std::vector<double>> slowest_series;
                for (auto output_edge : {Edge::rise, Edge::fall}) {
                    // Every side state and input edge that gives this output edge
                    std::vector<std::vector<double>> candidates;
                    nlohmann::json sides = nlohmann::json::array();
                    std::vector<std::pair<size_t, Edge>> which;
                    for (size_t a = 0; a < plan.info.arcs.size(); ++a) {
                        const auto& arc = plan.info.arcs[a];
                        if (arc.input != pin) continue;
                        for (auto input_edge : {Edge::rise, Edge::fall}) {
                            if (arc.output_edge(input_edge) != output_edge) continue;
                            auto series = series_of(p, a, input_edge);
                            candidates.push_back(series);
                            which.push_back({a, input_edge});
                            std::vector<double> series_ps;
                            for (double d : series) series_ps.push_back(d * 1e12);
                            sides.push_back({{"when", arc.when()}, {"input_edge", edge_key(input_edge)},
                                             {"delays_ps", series_ps}});
                        }
                    }
                    size_t pick = fit::slowest(candidates);
                    auto fit = fit::fit_effort(config.efforts, candidates[pick], unit.tau);
                    std::vector<double> residual_ps;
                    for (double r : fit.residuals) residual_ps.push_back(r * 1e12);
                    const auto& arc = plan.info.arcs[which[pick].first];
                    edges[edge_key(output_edge)] = {{"g", fit.g}, {"p", fit.p}, {"residuals_ps", residual_ps},
                                                    {"slowest_when", arc.when()},
                                                    {"slowest_input_edge", edge_key(which[pick].second)},
                                                    {"arc", which[pick].first}, {"side_states", sides}};
                    slowest_series[edge_key(output_edge)] = candidates[pick];
                }
                std::vector<double> both;
                for (size_t e = 0; e < config.efforts.size(); ++e)
                    both.push_back(0.5 * (slowest_series["rise"][e] + slowest_series["fall"][e]));
                auto fit = fit::fit_effort(config.efforts, both, unit.tau);
                std::vector<double> residual_ps;
                for (double r : fit.residuals) residual_ps.push_back(r * 1e12);
                edges["mean"] = {{"g", fit.g}, {"p", fit.p}, {"residuals_ps", residual_ps}};
                pins[pin] = {{"c_in_ff", pin_cap[p].at(pin) * 1e15}, {"edges", edges}};
                std::printf("effort %s %s: g %.3f, p %.3f (mean of edges)\n", plan.cell.c_str(), pin.c_str(), fit.g,
                            fit.p);
            }
            cells[plan.cell] = {{"pins", pins}};
        }
        std::vector<double> unit_residual_ps;
        for (double r : unit.residuals) unit_residual_ps.push_back(r * 1e12);
        out[config.flavours[k]] = {{"fo4_slew_rise_ps", world.fo4_rise[k] * 1e12},
                                   {"fo4_slew_fall_ps", world.fo4_fall[k] * 1e12},
                                   {"reference_cap_ff", world.reference_cap[k] * 1e15},
                                   {"tau_ps", unit.tau * 1e12},
                                   {"p_inv", unit.p_inv},
                                   {"inverter_residuals_ps", unit_residual_ps},
                                   {"cells", cells}};
        std::printf("effort %s: tau %s ps, p_inv %.3f, FO4 slews %s and %s ps\n", config.flavours[k].c_str(),
                    ps(unit.tau).c_str(), unit.p_inv, ps(world.fo4_rise[k]).c_str(), ps(world.fo4_fall[k]).c_str());
    }

    std::string path = effort_path(request.paths, config.corner);
    record.set("corner", config.corner);
    write_file(path, nlohmann::json({{"run_id", record.run_id()}, {"corner", config.corner}, {"vdd", config.vdd},
                                     {"efforts", config.efforts},
                                     {"flavours", out}})
                             .dump(1) + "\n");
    record.write_beside(path);
    std::printf("effort: wrote %s\n", path.c_str());
}

int prove_effort(const EffortRequest& request) {
    const auto& config = request.config;
    std::string path = effort_path(request.paths, config.corner);
    if (!fs::exists(path)) throw Error("prove effort: " + path + " is missing; run pifan effort first");
    auto fitted = nlohmann::json::parse(read_file(path));
    require_corner(fitted, config.corner, path);
    EffortWorld world(request);

    // ngspice at every held-out effort, for the slowest side state of every pin and edge
    struct Job {
        size_t plan;
        std::string pin;
        Edge output_edge;
        size_t arc;
        Edge input_edge;
        size_t effort;
    };
    std::vector<Job> jobs;
    for (size_t p = 0; p < world.plans.size(); ++p) {
        const auto& plan = world.plans[p];
        const auto& cell_json = fitted["flavours"][config.flavours[plan.flavour]]["cells"][plan.cell];
        for (auto& pin : plan.info.inputs)
            for (auto output_edge : {Edge::rise, Edge::fall}) {
                const auto& edge_json = cell_json["pins"][pin]["edges"][edge_key(output_edge)];
                size_t arc = edge_json["arc"].get<size_t>();
                Edge input_edge = edge_json["slowest_input_edge"] == "rise" ? Edge::rise : Edge::fall;
                for (size_t e = 0; e < config.held_out_efforts.size(); ++e)
                    jobs.push_back({p, pin, output_edge, arc, input_edge, e});
            }
    }
    std::vector<double> spice_delay(jobs.size());
    std::vector<std::string> retried(jobs.size());
    run_pool(static_cast<int>(jobs.size()), worker_count(request.jobs), "prove effort", [&](int j, int worker) {
        const auto& job = jobs[j];
        const auto& plan = world.plans[job.plan];
        const auto& arc = plan.info.arcs[job.arc];
        const auto& cell_json = fitted["flavours"][config.flavours[plan.flavour]]["cells"][plan.cell];
        double load = config.held_out_efforts[job.effort] * cell_json["pins"][job.pin]["c_in_ff"].get<double>() * 1e-15;
        double slew = world.slew(plan.flavour, job.input_edge);
        auto solver = plan.bench->edge(arc, job.input_edge, slew, load, true);
        double ramp = plan.spice.thresholds.ramp(slew, job.input_edge);
        double window = ramp + solver.delay + 10 * solver.transition;
        std::string folder = run_folder(request, worker, "prove_effort") + "/" + plan.cell +
                             "_" + job.pin + "_" + edge_key(job.output_edge) + "_h" +
                             format_number(config.held_out_efforts[job.effort]);
        auto edge = prove::spice_edge(plan.spice, arc, job.input_edge, slew, load, window,
                                      std::min(ramp, solver.transition) / 20, folder);
        spice_delay[j] = edge.delay;
        if (edge.reltol == prove::kPathRetryReltol) retried[j] = portable_path(folder);
    });

    Provenance record("prove-effort");
    std::vector<std::string> retried_decks;
    for (auto& folder : retried)
        if (!folder.empty()) retried_decks.push_back(folder);
    record.add_upstream("logical effort", Provenance::record_path(path));
    std::string text = "Logical effort predicting held-out electrical efforts, against ngspice on the kit netlist.\n"
                       "Bound: 5% or 2 ps, whichever is larger.\n\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-22s %-4s %-5s %10s %10s %10s %7s %7s  %s\n", "cell", "pin", "edge",
                  "worst h", "model", "ngspice", "ratio", "g", "result");
    text += line;
    std::string misses;
    int left_out = 0;
    nlohmann::json verdicts = nlohmann::json::array();
    for (size_t p = 0; p < world.plans.size(); ++p) {
        const auto& plan = world.plans[p];
        const auto& flavour_json = fitted["flavours"][config.flavours[plan.flavour]];
        double tau = flavour_json["tau_ps"].get<double>() * 1e-12;
        for (auto& pin : plan.info.inputs) {
            std::map<std::string, std::vector<double>> measured;
            for (auto output_edge : {Edge::rise, Edge::fall})
                for (size_t j = 0; j < jobs.size(); ++j)
                    if (jobs[j].plan == p && jobs[j].pin == pin && jobs[j].output_edge == output_edge)
                        measured[edge_key(output_edge)].push_back(spice_delay[j]);
            std::vector<double> mean;
            for (size_t e = 0; e < config.held_out_efforts.size(); ++e)
                mean.push_back(0.5 * (measured["rise"][e] + measured["fall"][e]));
            measured["mean"] = mean;

            for (std::string key : {"rise", "fall", "mean"}) {
                const auto& fit_json = flavour_json["cells"][plan.cell]["pins"][pin]["edges"][key];
                fit::EffortFit fit;
                fit.g = fit_json["g"].get<double>();
                fit.p = fit_json["p"].get<double>();
                std::vector<fit::HeldOut> checks;
                for (size_t e = 0; e < config.held_out_efforts.size(); ++e) {
                    double h = config.held_out_efforts[e];
                    checks.push_back({h, fit.predict(h, tau), measured[key][e]});
                }
                const fit::HeldOut* worst = fit::worst(checks);
                bool held = worst->ratio() <= 1.0;
                std::snprintf(line, sizeof line, "%-22s %-4s %-5s %10s %7s ps %7s ps %7.3f %7.3f  %s\n",
                              plan.cell.c_str(), pin.c_str(), key.c_str(), format_number(worst->point).c_str(),
                              ps(worst->predicted).c_str(), ps(worst->simulated).c_str(), worst->ratio(), fit.g,
                              held ? "pass" : "MISS");
                text += line;
                double error_pct = 100 * std::abs(worst->predicted - worst->simulated) / worst->simulated;
                std::string key_name = "plan:fit:logical_effort/" + config.corner + "/" +
                                       config.flavours[plan.flavour] + "/" + plan.cell +
                                       "/" + pin + "/" + key;
                if (!held) {
                    ++left_out;
                    misses += key_name + "  left out of the reported model: " +
                              format_number(std::round(error_pct * 100) / 100) + "% at h = " +
                              format_number(worst->point) + ", over the bound of 5% or 2 ps\n";
                }
                verdicts.push_back({{"flavour", config.flavours[plan.flavour]}, {"cell", plan.cell}, {"pin", pin},
                                    {"edge", key}, {"passed", held}, {"worst_ratio", worst->ratio()},
                                    {"worst_error_pct", error_pct}, {"worst_effort", worst->point}, {"g", fit.g}});
            }
        }
    }
    // g by a second simulator: ngspice at the training efforts, for the first pin of the first cell
    std::vector<Job> checks;
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        size_t plan = 0;
        while (world.plans[plan].flavour != k || world.plans[plan].info.name.rfind(config.reference + "_", 0) == 0) ++plan;
        const auto& info = world.plans[plan].info;
        const auto& cell_json = fitted["flavours"][config.flavours[k]]["cells"][info.name];
        for (auto output_edge : {Edge::rise, Edge::fall}) {
            const auto& edge_json = cell_json["pins"][info.inputs[0]]["edges"][edge_key(output_edge)];
            Edge input_edge = edge_json["slowest_input_edge"] == "rise" ? Edge::rise : Edge::fall;
            for (size_t e = 0; e < config.efforts.size(); ++e)
                checks.push_back({plan, info.inputs[0], output_edge, edge_json["arc"].get<size_t>(), input_edge, e});
        }
    }
    std::vector<double> check_delay(checks.size());
    run_pool(static_cast<int>(checks.size()), worker_count(request.jobs), "g check", [&](int j, int worker) {
        const auto& check = checks[j];
        const auto& plan = world.plans[check.plan];
        const auto& arc = plan.info.arcs[check.arc];
        const auto& cell_json = fitted["flavours"][config.flavours[plan.flavour]]["cells"][plan.cell];
        double load = config.efforts[check.effort] * cell_json["pins"][check.pin]["c_in_ff"].get<double>() * 1e-15;
        double slew = world.slew(plan.flavour, check.input_edge);
        auto solver = plan.bench->edge(arc, check.input_edge, slew, load, true);
        double ramp = plan.spice.thresholds.ramp(slew, check.input_edge);
        double window = ramp + solver.delay + 10 * solver.transition;
        std::string folder = run_folder(request, worker, "g_check") + "/" + plan.cell + "_" +
                             edge_key(check.output_edge) + "_h" + format_number(config.efforts[check.effort]);
        check_delay[j] = prove::spice_edge(plan.spice, arc, check.input_edge, slew, load, window,
                                           std::min(ramp, solver.transition) / 20, folder)
                             .delay;
    });
    if (!retried_decks.empty()) {
        text += "\nngspice found no operating point at reltol 1e-5 for " + std::to_string(retried_decks.size()) +
                " deck(s) and ran them at " + format_number(prove::kPathRetryReltol) + ":\n";
        for (auto& folder : retried_decks) text += "  " + folder + "\n";
    }
    text += "\ng of the first pin of the first cell from ngspice's delays at the training efforts, against the\n"
            "solver's (bound 5%):\n\n";
    nlohmann::json g_checks = nlohmann::json::array();
    for (size_t c = 0; c < checks.size(); c += config.efforts.size()) {
        const auto& check = checks[c];
        const auto& plan = world.plans[check.plan];
        const auto& flavour_json = fitted["flavours"][config.flavours[plan.flavour]];
        double tau = flavour_json["tau_ps"].get<double>() * 1e-12;
        std::vector<double> delays(check_delay.begin() + c, check_delay.begin() + c + config.efforts.size());
        double g_spice = fit::fit_effort(config.efforts, delays, tau).g;
        double g_solver = flavour_json["cells"][plan.cell]["pins"][check.pin]["edges"][edge_key(check.output_edge)]["g"].get<double>();
        bool agrees = fit::effort_agrees(g_solver, g_spice);
        std::snprintf(line, sizeof line, "%-22s %-4s %-5s g %7.4f, ngspice %7.4f  %s\n", plan.cell.c_str(),
                      check.pin.c_str(), edge_key(check.output_edge), g_solver, g_spice, agrees ? "pass" : "MISS");
        text += line;
        g_checks.push_back({{"cell", plan.cell}, {"pin", check.pin}, {"edge", edge_key(check.output_edge)},
                            {"g", g_solver}, {"g_ngspice", g_spice}, {"agrees", agrees}});
    }

    std::string folder = request.paths.reports() + "/prove_effort";
    std::string json_path = corner_path(folder + "/effort.json", config.corner);
    write_file(corner_path(folder + "/effort.txt", config.corner),
               text + "\nArcs left out: " + std::to_string(left_out) + "\n");
    write_file(json_path, nlohmann::json({{"run_id", record.run_id()}, {"corner", config.corner}, {"verdicts", verdicts},
                                          {"g_checks", g_checks}, {"left_out", left_out},
                                          {"ngspice_retried", retried_decks}})
                              .dump(1) + "\n");
    record.set("corner", config.corner);
    record.write_beside(json_path);
    write_file(corner_path(request.paths.reports() + "/effort_misses.txt", config.corner), misses);

    // Mark the verdicts in the fit, so that no reader takes a left-out arc as part of the model
    mark_verdicts(fitted, {{"run_id", record.run_id()}, {"verdicts", verdicts}});
    write_file(path, fitted.dump(1) + "\n");
    std::fputs(text.c_str(), stdout);
    require_g_agreement(g_checks);
    return left_out;
}

bool prove_solver_cells(const EffortRequest& request) {
    const auto& config = request.config;
    EffortWorld world(request);
    // An unseen point: neither slew nor load lies on a kit grid or a refined grid
    const double slew = 30e-12, load = 3e-15;

    struct Job {
        size_t plan;
        Edge edge;
    };
    std::vector<Job> jobs;
    for (size_t p = 0; p < world.plans.size(); ++p)
        for (auto edge : {Edge::rise, Edge::fall}) jobs.push_back({p, edge});
    struct Result {
        double solver_delay = 0, solver_transition = 0, spice_delay = 0, spice_transition = 0;
        std::string deck;
    };
    std::vector<Result> results(jobs.size());
    run_pool(static_cast<int>(jobs.size()), worker_count(request.jobs), "prove solver cells", [&](int j, int worker) {
        const auto& job = jobs[j];
        const auto& plan = world.plans[job.plan];
        const auto& arc = plan.info.arcs.at(0);
        auto first = plan.bench->edge(arc, job.edge, slew, load, true);
        double ramp = plan.spice.thresholds.ramp(slew, job.edge);
        double window = ramp + first.delay + 10 * first.transition;
        std::string folder = run_folder(request, worker, "prove_solver") + "/" + plan.cell +
                             "_" + edge_key(job.edge);
        std::string deck = prove::render_cell_edge(plan.spice, arc, job.edge, slew, load, window,
                                                   std::min(ramp, first.transition) / 20, folder);

        // The deck on the solver: its sources held, run until the output settles
        auto circuit = characterize::read_deck(deck);
        solver::Simulator simulator(circuit.circuit, world.contexts[plan.flavour]->models(), circuit.held);
        int input = circuit.circuit.node(lower(arc.input)), output = circuit.circuit.node(lower(arc.output));
        bool output_rises = arc.output_edge(job.edge) == Edge::rise;
        double rail = output_rises ? config.vdd : 0.0;
        auto trace = simulator.transient(simulator.dc(0.0), [&](const solver::StepView& view) {
            return view.time > ramp && std::abs(view.voltage(output) - rail) <= 1e-3 * config.vdd;
        });
        std::vector<double> vin, vout;
        for (size_t step = 0; step < trace.points(); ++step) {
            vin.push_back(simulator.voltage(trace, step, input));
            vout.push_back(simulator.voltage(trace, step, output));
        }
        const auto& t = plan.spice.thresholds;
        auto in_cross = measure::crossing(trace.time, vin, (job.edge == Edge::rise ? t.input_rise : t.input_fall) * config.vdd, job.edge);
        Edge out_edge = arc.output_edge(job.edge);
        auto out_cross = measure::crossing(trace.time, vout,
                                           (output_rises ? t.output_rise : t.output_fall) * config.vdd, out_edge);
        if (!in_cross || !out_cross) throw Error(deck + ": the solver's output misses its delay threshold");
        auto transition = measure::transition(trace.time, vout, 0, config.vdd,
                                              output_rises ? t.slew_lower_rise : t.slew_lower_fall,
                                              output_rises ? t.slew_upper_rise : t.slew_upper_fall, out_edge,
                                              *out_cross);
        if (!transition) throw Error(deck + ": the solver's output misses a slew threshold");
        auto spice = prove::spice_edge(plan.spice, arc, job.edge, slew, load, window,
                                       std::min(ramp, first.transition) / 20, folder);
        results[j] = {*out_cross - *in_cross, t.table_slew(*transition), spice.delay, spice.transition, deck};
    });

    std::string text = "The solver against ngspice on the same cell deck, one unseen point a cell and flavour\n"
                       "(30 ps, 3 fF, the first arc, both input edges). Bound: 5% or 2 ps.\n\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-22s %-5s %10s %10s %10s %10s %7s  %s\n", "cell", "input", "delay", "ngspice",
                  "slew", "ngspice", "ratio", "result");
    text += line;
    bool passed = true;
    nlohmann::json rows = nlohmann::json::array();
    for (size_t j = 0; j < jobs.size(); ++j) {
        const auto& r = results[j];
        fit::HeldOut delay{0, r.solver_delay, r.spice_delay}, transition{0, r.solver_transition, r.spice_transition};
        double ratio = std::max(delay.ratio(), transition.ratio());
        passed = passed && ratio <= 1.0;
        std::snprintf(line, sizeof line, "%-22s %-5s %7s ps %7s ps %7s ps %7s ps %7.3f  %s\n",
                      world.plans[jobs[j].plan].cell.c_str(), edge_key(jobs[j].edge), ps(r.solver_delay).c_str(),
                      ps(r.spice_delay).c_str(), ps(r.solver_transition).c_str(), ps(r.spice_transition).c_str(), ratio,
                      ratio <= 1.0 ? "pass" : "MISS");
        text += line;
        rows.push_back({{"cell", world.plans[jobs[j].plan].cell}, {"input_edge", edge_key(jobs[j].edge)},
                        {"deck", portable_path(r.deck)}, {"solver_delay_ps", r.solver_delay * 1e12},
                        {"ngspice_delay_ps", r.spice_delay * 1e12}, {"solver_transition_ps", r.solver_transition * 1e12},
                        {"ngspice_transition_ps", r.spice_transition * 1e12}, {"ratio", ratio}});
    }
    text += std::string("\nResult: ") + (passed ? "pass" : "FAIL") + "\n";
    Provenance record("prove-solver-cells");
    std::string folder = request.paths.reports() + "/prove_solver";
    std::string json_path = corner_path(folder + "/cells.json", config.corner);
    write_file(corner_path(folder + "/cells.txt", config.corner), text);
    write_file(json_path, nlohmann::json({{"run_id", record.run_id()}, {"corner", config.corner}, {"points", rows},
                                          {"passed", passed}})
                              .dump(1) + "\n");
    record.set("corner", config.corner);
    record.write_beside(json_path);
    std::fputs(text.c_str(), stdout);
    return passed;
}

void report_logical_effort(const EffortRequest& request, const std::vector<std::string>& corners) {
    if (corners.empty()) throw Error("report: no corner to report");

    // Each corner's fit, marked by its own proof
    struct CornerFit {
        std::string corner;
        nlohmann::json fitted, proof;
    };
    std::vector<CornerFit> fits;
    for (auto& corner : corners) {
        kit::corner(corner);
        for (auto& done : fits)
            if (done.corner == corner) throw Error("report: the corner " + corner + " is named twice");
        std::string path = effort_path(request.paths, corner);
        std::string proof_path = corner_path(request.paths.reports() + "/prove_effort/effort.json", corner);
        for (auto& file : {path, proof_path})
            if (!fs::exists(file)) throw Error("report: " + file + " is missing");
        CornerFit fit{corner, nlohmann::json::parse(read_file(path)), nlohmann::json::parse(read_file(proof_path))};
        require_corner(fit.fitted, corner, path);
        require_corner(fit.proof, corner, proof_path);
        if (fit.fitted.value("prove_effort_run_id", "") != fit.proof["run_id"].get<std::string>())
            throw Error("report: " + path + " holds no verdicts of prove effort run " +
                        fit.proof["run_id"].get<std::string>() + "; run pifan prove effort after pifan effort");
        fits.push_back(std::move(fit));
    }

    // Logical Effort (Sutherland, Sproull and Harris), the catalogues of logical effort and
    // parasitic delay of common gates; p in units of the inverter's parasitic delay
    const std::map<std::string, std::pair<std::string, std::string>> book{
        {"INVx1", {"1", "1"}},   {"NAND2xp33", {"4/3", "2"}}, {"NOR3xp33", {"7/3", "3"}},
        {"AOI22xp5", {"2", "not listed"}}, {"XOR2xp5", {"4", "4"}}, {"MAJx2", {"2", "not listed"}},
        {"BUFx8", {"two stages", "two stages"}}};

    std::string out = "# Logical effort\n\nGenerated by `pifan report effort` from the runs below. Do not edit: rerun "
                      "`make effort`.\n\n| Corner | Model card | Temperature | Effort run | Prove effort run |\n"
                      "|---|---|---|---|---|\n";
    for (auto& fit : fits) {
        const auto& kit_corner = kit::corner(fit.corner);
        out += "| " + fit.corner + " | 7nm_" + kit_corner.process + ".pm | " + format_number(kit_corner.temp_c) +
               " C | " + fit.fitted["run_id"].get<std::string>() + " | " + fit.proof["run_id"].get<std::string>() +
               " |\n";
    }
    out += "\nEach delay is d = tau (g h + p) at " + format_number(fits.front().fitted["vdd"].get<double>()) +
           " V, where the load is an ideal capacitor of h times the pin's input capacitance (charge over swing at the "
           "FO4 slew with four reference inputs as load) and the input ramp has the FO4 slew of INVx1. Tau and the "
           "inverter's parasitic delay come from INVx1 in the same set-up, so INVx1's g is 1 on the mean of its edges. "
           "Each edge is the slowest side state of its pin; every side state is kept in build/fit/logical_effort.json "
           "(logical_effort.CORNER.json past tt). "
           "p is given in units of tau and, in the column p/p_inv, in units of the inverter's parasitic delay. BUFx8 and "
           "MAJx2 have two stages (MAJx2 is an inverting majority gate and an output inverter, 14 devices), so their g "
           "and p describe the whole cell and are not one gate's logical effort; the book's majority value is for a "
           "single inverting stage.\n\n"
           "Every corner runs at the same supply on its own device tables, at its own temperature, and ngspice runs "
           "with that corner's model card, so each figure stands beside the same figure at the other corners.\n\n";
    out += "The held-out column is the worst error of the fit at h = 3, 5 and 10 against ngspice (bound 5% or 2 ps). "
           "An edge that misses the bound is left out of the model, and its row gives the measured error in place of g "
           "and p.\n";

    // Flavours in the order that the corners first hold them
    std::vector<std::string> flavours;
    for (auto& fit : fits)
        for (auto& [flavour, data] : fit.fitted["flavours"].items())
            if (std::find(flavours.begin(), flavours.end(), flavour) == flavours.end()) flavours.push_back(flavour);

    for (auto& flavour : flavours) {
        std::vector<const CornerFit*> held;
        for (auto& fit : fits)
            if (fit.fitted["flavours"].contains(flavour)) held.push_back(&fit);
        out += "\n## " + flavour + "\n\n| Corner | tau (ps) | p_inv | FO4 slew rising (ps) | FO4 slew falling (ps) |\n"
               "|---|---|---|---|---|\n";
        for (auto* fit : held) {
            const auto& data = fit->fitted["flavours"][flavour];
            out += "| " + fit->corner + " | " + fixed(data["tau_ps"].get<double>(), 3) + " | " +
                   fixed(data["p_inv"].get<double>(), 3) + " | " + fixed(data["fo4_slew_rise_ps"].get<double>(), 2) +
                   " | " + fixed(data["fo4_slew_fall_ps"].get<double>(), 2) + " |\n";
        }
        out += "\n| Cell | Pin | Edge | Corner | g | p | p/p_inv | Book g | Book p/p_inv | Held-out |\n"
               "|---|---|---|---|---|---|---|---|---|---|\n";
        const auto& first = held.front()->fitted["flavours"][flavour];
        for (auto& [cell, cell_data] : first["cells"].items()) {
            std::string base = cell.substr(0, cell.find("_ASAP7"));
            auto found = book.find(base);
            for (auto& [pin, pin_data] : cell_data["pins"].items())
                for (auto edge : {"rise", "fall", "mean"})
                    for (auto* fit : held) {
                        std::string path = effort_path(request.paths, fit->corner);
                        const auto& data = fit->fitted["flavours"][flavour];
                        if (!data["cells"].contains(cell) || !data["cells"][cell]["pins"].contains(pin))
                            throw Error("report: " + path + " has no " + cell + " pin " + pin);
                        const auto& e = data["cells"][cell]["pins"][pin]["edges"][edge];
                        if (!e.contains("left_out") || !e.contains("worst_error_pct"))
                            throw Error("report: " + path + " has no verdict for " + cell + " " + pin + " " + edge);
                        double p_inv = data["p_inv"].get<double>();
                        bool left_out = e["left_out"].get<bool>();
                        std::string error = fixed(e["worst_error_pct"].get<double>(), 2) + "%";
                        std::string held_out = left_out ? "left out, " + error : error;
                        auto figure = [&](double value) { return left_out ? std::string("left out") : fixed(value, 3); };
                        bool book_row = std::string(edge) == "mean" && fit == held.front() && found != book.end();
                        out += "| " + cell + " | " + pin + " | " + edge + " | " + fit->corner + " | " +
                               figure(e["g"].get<double>()) + " | " + figure(e["p"].get<double>()) + " | " +
                               figure(e["p"].get<double>() / p_inv) + " | " + (book_row ? found->second.first : "") +
                               " | " + (book_row ? found->second.second : "") + " | " + held_out + " |\n";
                    }
        }
    }
    std::string report = request.paths.reports() + "/logical_effort.md";
    write_file(report, out);
    std::printf("report: wrote %s\n", report.c_str());
}

}  // namespace pifan::fit
