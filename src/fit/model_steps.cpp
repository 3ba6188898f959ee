// First-order model steps: fit, prove solver, prove fit and the report
#include "fit/model_steps.hpp"

#include "characterize/context.hpp"
#include "common/corner_files.hpp"
#include "common/error.hpp"
#include "common/hash.hpp"
#include "common/pool.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "device/sweep.hpp"
#include "fit/chain.hpp"
#include "prove/paths.hpp"
#include "kit/kit.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <memory>
#include <mutex>

namespace pifan::fit {

namespace fs = std::filesystem;

namespace {

std::string fit_path(const Paths& paths, const std::string& corner) {
    return corner_path(paths.build + "/fit/first_order.json", corner);
}

// Every flavour of the model configuration, loaded once
struct Flavours : fit::ReferenceInverters {
    Flavours(const fit::ModelConfig& config, const Paths& paths)
        : fit::ReferenceInverters(config.reference, config.corner, config.flavours, paths) {}
};

// One run of the fanout deck
struct Point {
    size_t flavour;
    std::string kind;          // fanout or supply
    int fanout;
    double vdd;
    std::string label() const {
        return kind == "fanout" ? "f" + std::to_string(fanout) : "FO" + std::to_string(fanout) + " " + format_number(vdd) + " V";
    }
};

struct PointResult {
    fit::FanoutPair pair;
    std::string deck, deck_sum;
};

std::vector<PointResult> run_points(const std::vector<Point>& points, const Flavours& flavours, const Paths& paths,
                                    int jobs, bool with_ngspice, const std::string& label) {
    std::vector<PointResult> results(points.size());
    run_pool(static_cast<int>(points.size()), worker_count(jobs), label, [&](int job, int worker) {
        const Point& point = points[job];
        const auto& setup = flavours.setups[point.flavour];
        std::string folder = paths.runs() + "/worker" + std::to_string(worker) + "/" + label + "/" +
                             setup.cell + "_f" + std::to_string(point.fanout) + "_" + supply_tag(point.vdd);
        results[job].pair = fit::run_fanout(setup, point.fanout, point.vdd, folder, with_ngspice);
        results[job].deck = folder + "/fanout_f" + std::to_string(point.fanout) + ".sp";
        results[job].deck_sum = sha256_file(results[job].deck);
    });
    return results;
}

nlohmann::json point_json(const Point& point, const PointResult& result, bool with_ngspice) {
    nlohmann::json json = {{"fanout", point.fanout},
                           {"vdd", point.vdd},
                           {"deck", portable_path(result.deck)},
                           {"deck_sha256", result.deck_sum},
                           {"solver", {{"tphl_ps", result.pair.solver.tphl * 1e12},
                                       {"tplh_ps", result.pair.solver.tplh * 1e12},
                                       {"tp_ps", result.pair.solver.tp() * 1e12},
                                       {"steps", result.pair.solver.steps}}}};
    if (with_ngspice)
        json["ngspice"] = {{"tphl_ps", result.pair.ngspice.tphl * 1e12},
                           {"tplh_ps", result.pair.ngspice.tplh * 1e12},
                           {"tp_ps", result.pair.ngspice.tp() * 1e12},
                           {"reltol", result.pair.ngspice.reltol}};
    return json;
}

// Held-out points of every flavour
std::vector<Point> held_out_points(const fit::ModelConfig& config) {
    std::vector<Point> points;
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        for (double f : config.held_out_fanouts) points.push_back({k, "fanout", int(f), config.nominal_vdd});
        for (double v : config.held_out_supplies) points.push_back({k, "supply", config.supply_fanout, v});
    }
    return points;
}

// A report line, marked where ngspice ran the deck again at the looser reltol
std::string retry_note(const std::string& line, double reltol) {
    if (reltol != prove::kPathRetryReltol) return line;
    return line.substr(0, line.size() - 1) + ", ngspice at reltol " + format_number(reltol) + "\n";
}

std::string ps(double seconds, int digits = 4) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, seconds * 1e12);
    return buffer;
}

nlohmann::json read_json(const std::string& path, const std::string& what) {
    if (!fs::exists(path)) throw Error(what + ": " + path + " is missing");
    try {
        return nlohmann::json::parse(read_file(path));
    } catch (const nlohmann::json::exception& error) {
        throw Error(what + ": " + path + " is not JSON: " + error.what());
    }
}

// A figure of the fit file: a JSON number, finite, and positive unless it may take any sign
double figure(const nlohmann::json& group, const std::string& key, bool any_sign, const std::string& where) {
    if (!group.is_object() || !group.contains(key)) throw Error(where + ": " + key + " is missing");
    const auto& value = group.at(key);
    if (!value.is_number()) throw Error(where + ": " + key + " is not a number");
    double number = value.get<double>();
    if (!std::isfinite(number) || !(any_sign || number > 0))
        throw Error(where + ": " + key + " is " + format_number(number) + ", which is out of range");
    return number;
}

std::string fit_run_of(const nlohmann::json& fitted, const std::string& path) {
    if (!fitted.is_object() || !fitted.contains("run_id") || !fitted.at("run_id").is_string() ||
        fitted.at("run_id").get<std::string>().empty())
        throw Error(path + ": no run id");
    return fitted.at("run_id").get<std::string>();
}

DocumentModel document_model(const nlohmann::json& fitted, const std::string& flavour, const std::string& path) {
    std::string run = fit_run_of(fitted, path);
    if (!fitted.contains("model") || !fitted.at("model").is_object() || !fitted.at("model").contains(flavour))
        throw Error(path + ": no model of flavour " + flavour);
    const auto& entry = fitted.at("model").at(flavour);
    if (!entry.is_object()) throw Error(path + ": the model of flavour " + flavour + " is not an object");
    std::string fanout = path + ": fanout fit of " + flavour, supply = path + ": supply fit of " + flavour;
    const nlohmann::json none;

    DocumentModel model;
    model.flavour = flavour;
    model.run = run;
    const auto& fanout_group = entry.contains("fanout") ? entry.at("fanout") : none;
    const auto& supply_group = entry.contains("supply") ? entry.at("supply") : none;
    model.fanout.tp0 = figure(fanout_group, "tp0_ps", false, fanout) * 1e-12;
    model.fanout.gamma = figure(fanout_group, "gamma", false, fanout);
    model.supply.kd = figure(supply_group, "kd", false, supply);
    model.supply.von = figure(supply_group, "von_v", true, supply);
    model.supply.alpha = figure(supply_group, "alpha_d", false, supply);
    return model;
}

}  // namespace

void fit_first_order(const ModelRequest& request) {
    const auto& config = request.config;
    Flavours flavours(config, request.paths);

    // Training runs on the solver
    std::vector<Point> points;
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        for (double f : config.fanouts) points.push_back({k, "fanout", int(f), config.nominal_vdd});
        for (double v : config.supplies) points.push_back({k, "supply", config.supply_fanout, v});
        points.push_back({k, "no_load", 0, config.nominal_vdd});
    }
    auto results = run_points(points, flavours, request.paths, request.jobs, false, corner_label("fit", config.corner));

    Provenance record("fit");
    record.set("generator", request.generator);
    record.add_input("configuration", config.path);
    record.add_input("deck_template", request.paths.decks + "/fanout.sp");
    record_tables(record, config.corner, config.flavours, request.paths.tables());
    record.set("solver", {{"reltol", solver::Options{}.reltol}, {"vntol", solver::Options{}.vntol},
                          {"abstol", solver::Options{}.abstol}, {"max_steps", solver::Options{}.max_steps}});

    nlohmann::json model = nlohmann::json::object();
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        std::vector<double> fanouts, fanout_tp, supplies, supply_tp;
        nlohmann::json fanout_points = nlohmann::json::array(), supply_points = nlohmann::json::array();
        size_t unloaded = points.size();
        for (size_t p = 0; p < points.size(); ++p) {
            if (points[p].flavour != k) continue;
            double tp = results[p].pair.solver.tp();
            if (points[p].kind == "fanout") {
                fanouts.push_back(points[p].fanout);
                fanout_tp.push_back(tp);
                fanout_points.push_back(point_json(points[p], results[p], false));
            } else if (points[p].kind == "supply") {
                supplies.push_back(points[p].vdd);
                supply_tp.push_back(tp);
                supply_points.push_back(point_json(points[p], results[p], false));
            } else {
                unloaded = p;
            }
        }
        if (unloaded == points.size()) throw Error("fit: no run of the unloaded inverter of flavour " + config.flavours[k]);
        auto fanout = fit::fit_fanout(fanouts, fanout_tp);
        auto supply = fit::fit_supply(supplies, supply_tp);
        auto capacitance = fit::inverter_capacitance(flavours.setups[k], config.nominal_vdd);

        std::vector<double> fanout_residual_ps, supply_residual_ps;
        for (double r : fanout.residuals) fanout_residual_ps.push_back(r * 1e12);
        for (double r : supply.residuals) supply_residual_ps.push_back(r * 1e12);
        const std::string& flavour = config.flavours[k];
        model[flavour] = {
            {"cell", flavours.setups[k].cell},
            {"fanout", {{"vdd", config.nominal_vdd}, {"tp0_ps", fanout.tp0 * 1e12}, {"gamma", fanout.gamma},
                        {"slope_ps", fanout.slope * 1e12}, {"residuals_ps", fanout_residual_ps},
                        {"points", fanout_points}}},
            {"supply", {{"fanout", config.supply_fanout}, {"kd", supply.kd},
                        {"von_v", supply.von}, {"alpha_d", supply.alpha}, {"iterations", supply.iterations},
                        {"residuals_ps", supply_residual_ps}, {"points", supply_points}}},
            {"cross_checks",
             {{"gamma", {{"fitted", fanout.gamma}, {"c_out_ff", capacitance.output * 1e15},
                         {"c_in_ff", capacitance.input * 1e15}, {"ratio", capacitance.output / capacitance.input},
                         {"text", fit::gamma_text(fanout.gamma, capacitance)}}}}},
            {"unloaded", point_json(points[unloaded], results[unloaded], false)}};
        std::printf("fit %s: tp0 %s ps, gamma %.4g; Kd %.4g, Von %.4g V, alpha_d %.4g\n", flavour.c_str(),
                    ps(fanout.tp0).c_str(), fanout.gamma, supply.kd, supply.von, supply.alpha);
        std::printf("fit %s: %s; %s unloaded %s ps\n", flavour.c_str(), fit::gamma_text(fanout.gamma, capacitance).c_str(),
                    flavours.setups[k].cell.c_str(), ps(results[unloaded].pair.solver.tp()).c_str());
    }

    std::string path = fit_path(request.paths, config.corner);
    record.set("corner", config.corner);
    nlohmann::json out = {{"run_id", record.run_id()}, {"corner", config.corner},
                          {"units", "tp0_ps and residuals in ps, Kd in s V^(alpha_d-1)"}, {"model", model}};
    write_file(path, out.dump(1) + "\n");
    record.write_beside(path);
    std::printf("fit: wrote %s\n", path.c_str());
}

bool prove_solver_fanout(const ModelRequest& request) {
    const auto& config = request.config;
    Flavours flavours(config, request.paths);
    auto points = held_out_points(config);
    // The lowest supply of the fits, where the runs are slowest, is proved too
    for (size_t k = 0; k < config.flavours.size(); ++k)
        points.push_back({k, "supply", config.supply_fanout, *std::min_element(config.supplies.begin(), config.supplies.end())});
    auto results =
        run_points(points, flavours, request.paths, request.jobs, true, corner_label("prove_solver", config.corner));

    Provenance record("prove-solver");
    record.add_input("deck_template", request.paths.decks + "/fanout.sp");
    record_tables(record, config.corner, config.flavours, request.paths.tables());
    std::string text = "The solver against ngspice on the same fanout and chain decks, at points no table or fit used.\n"
                       "Bound: 5% or 2 ps, whichever is larger, on tpHL and tpLH, and the solver's share of the\n"
                       "error budget, 3% or 1.2 ps. The ratio is the error over the first.\n\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-20s %-14s %10s %10s %10s %10s %7s  %s\n", "cell", "point", "tpHL", "ngspice",
                  "tpLH", "ngspice", "ratio", "result");
    text += line;
    nlohmann::json rows = nlohmann::json::array();
    bool passed = true;
    double worst_ratio = 0, worst_share = 0;
    for (size_t p = 0; p < points.size(); ++p) {
        const auto& pair = results[p].pair;
        fit::HeldOut fall{0, pair.solver.tphl, pair.ngspice.tphl}, rise{0, pair.solver.tplh, pair.ngspice.tplh};
        double ratio = std::max(fall.ratio(), rise.ratio());
        double share = std::max(fit::solver_share_ratio(pair.solver.tphl, pair.ngspice.tphl),
                                fit::solver_share_ratio(pair.solver.tplh, pair.ngspice.tplh));
        worst_ratio = std::max(worst_ratio, ratio);
        worst_share = std::max(worst_share, share);
        bool ok = ratio <= 1.0 && share <= 1.0;
        passed = passed && ok;
        std::snprintf(line, sizeof line, "%-20s %-14s %7s ps %7s ps %7s ps %7s ps %7.3f  %s\n",
                      flavours.setups[points[p].flavour].cell.c_str(), points[p].label().c_str(),
                      ps(pair.solver.tphl).c_str(), ps(pair.ngspice.tphl).c_str(), ps(pair.solver.tplh).c_str(),
                      ps(pair.ngspice.tplh).c_str(), ratio, ok ? "pass" : "MISS");
        text += retry_note(line, pair.ngspice.reltol);
        auto json = point_json(points[p], results[p], true);
        json["cell"] = flavours.setups[points[p].flavour].cell;
        json["ratio"] = ratio;
        json["share_ratio"] = share;
        rows.push_back(json);
    }

    // One stage of the chain deck per flavour, at fanouts that the chain sweep does not use
    record.add_input("chain_deck_template", request.paths.decks + "/chain.sp");
    Chain stage{"stage_d3_f5_l2", 3, {1}, {}, 5, 2};
    std::vector<ChainDelay> solver(config.flavours.size()), ngspice(config.flavours.size());
    std::vector<std::string> decks(config.flavours.size());
    run_pool(static_cast<int>(config.flavours.size()), worker_count(request.jobs), "prove_solver chain",
             [&](int job, int worker) {
                 const auto& setup = flavours.setups[job];
                 std::string folder = request.paths.runs() + "/worker" + std::to_string(worker) + "/" +
                                      corner_label("prove_solver", config.corner) + "/" + setup.cell + "_" + stage.name;
                 decks[job] = render_chain(setup, stage, config.nominal_vdd, folder);
                 solver[job] = solve_chain(setup, stage, decks[job], config.nominal_vdd);
                 ngspice[job] = spice_chain(setup, stage, decks[job]);
             });
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        // The stage's input rises with the chain input, so its first edge is tpHL
        fit::HeldOut fall{0, solver[k].stage_rise[0], ngspice[k].stage_rise[0]};
        fit::HeldOut rise{0, solver[k].stage_fall[0], ngspice[k].stage_fall[0]};
        double ratio = std::max(fall.ratio(), rise.ratio());
        double share = std::max(fit::solver_share_ratio(fall.predicted, fall.simulated),
                                fit::solver_share_ratio(rise.predicted, rise.simulated));
        worst_ratio = std::max(worst_ratio, ratio);
        worst_share = std::max(worst_share, share);
        bool ok = ratio <= 1.0 && share <= 1.0;
        passed = passed && ok;
        std::snprintf(line, sizeof line, "%-20s %-14s %7s ps %7s ps %7s ps %7s ps %7.3f  %s\n",
                      flavours.setups[k].cell.c_str(), "chain p3 f5 l2", ps(fall.predicted).c_str(),
                      ps(fall.simulated).c_str(), ps(rise.predicted).c_str(), ps(rise.simulated).c_str(), ratio,
                      ok ? "pass" : "MISS");
        text += retry_note(line, ngspice[k].reltol);
        rows.push_back({{"cell", flavours.setups[k].cell},
                        {"chain", stage.name},
                        {"vdd", config.nominal_vdd},
                        {"deck", portable_path(decks[k])},
                        {"deck_sha256", sha256_file(decks[k])},
                        {"solver", {{"tphl_ps", fall.predicted * 1e12}, {"tplh_ps", rise.predicted * 1e12}}},
                        {"ngspice", {{"tphl_ps", fall.simulated * 1e12}, {"tplh_ps", rise.simulated * 1e12},
                                     {"reltol", ngspice[k].reltol}}},
                        {"ratio", ratio},
                        {"share_ratio", share}});
    }

    text += std::string("\nWorst ratio ") + format_number(std::round(worst_ratio * 1000) / 1000) +
            "; against the solver's share of the budget (3% or 1.2 ps) " +
            format_number(std::round(worst_share * 1000) / 1000) + ". Result: " + (passed ? "pass" : "FAIL") + "\n";
    std::string folder = request.paths.reports() + "/prove_solver";
    std::string json_path = corner_path(folder + "/solver.json", config.corner);
    write_file(corner_path(folder + "/solver.txt", config.corner), text);
    write_file(json_path, nlohmann::json({{"run_id", record.run_id()}, {"corner", config.corner}, {"points", rows},
                                          {"passed", passed}})
                              .dump(1) + "\n");
    record.set("corner", config.corner);
    record.set("passed", passed);
    record.write_beside(json_path);
    std::fputs(text.c_str(), stdout);
    return passed;
}

std::vector<DocumentModel> read_document_models(const std::string& path, const std::string& corner,
                                                const std::vector<std::string>& flavours) {
    auto fitted = read_json(path, "first-order model");
    require_corner(fitted, corner, path);
    std::vector<DocumentModel> models;
    for (auto& flavour : flavours) models.push_back(document_model(fitted, flavour, path));
    return models;
}

double FitVerdict::error_percent() const { return 100 * std::abs(worst.predicted - worst.simulated) / worst.simulated; }

std::vector<FitVerdict> judge_fits(const std::vector<DocumentModel>& models, const std::vector<HeldOutRun>& runs) {
    // Refuse runs that no fit takes
    for (auto& run : runs) {
        bool known = std::any_of(models.begin(), models.end(),
                                 [&](const DocumentModel& model) { return model.flavour == run.flavour; });
        if (!known || (run.fit != "fanout" && run.fit != "supply"))
            throw Error("prove fit: a held-out run of flavour " + run.flavour + " and fit " + run.fit + " has no model");
        if (!std::isfinite(run.point) || !std::isfinite(run.ngspice) || !(run.ngspice > 0))
            throw Error("prove fit: ngspice's delay of " + run.flavour + " at " + run.fit + " point " +
                        format_number(run.point) + " is not a positive number");
    }

    std::vector<FitVerdict> verdicts;
    for (auto& model : models)
        for (const char* name : {"fanout", "supply"}) {
            FitVerdict verdict{model.flavour, name, {}, {}, {}};
            for (size_t k = 0; k < runs.size(); ++k) {
                if (runs[k].flavour != model.flavour || runs[k].fit != name) continue;
                double predicted = verdict.fit == "fanout" ? model.fanout.predict(runs[k].point)
                                                           : model.supply.predict(runs[k].point);
                verdict.points.push_back({runs[k].point, predicted, runs[k].ngspice});
                verdict.runs.push_back(k);
            }
            const HeldOut* worst = fit::worst(verdict.points);
            if (!worst) throw Error("prove fit: no held-out point of the " + verdict.fit + " fit of " + model.flavour);
            verdict.worst = *worst;
            verdicts.push_back(verdict);
        }
    return verdicts;
}

int prove_fit(const ModelRequest& request) {
    const auto& config = request.config;
    std::string path = fit_path(request.paths, config.corner);

    // Read every figure before the first run
    auto models = read_document_models(path, config.corner, config.flavours);
    if (models.empty()) throw Error("prove fit: no flavour to prove");
    const std::string& fit_run = models.front().run;
    Flavours flavours(config, request.paths);
    auto points = held_out_points(config);
    auto results = run_points(points, flavours, request.paths, request.jobs, true, corner_label("prove_fit", config.corner));

    // Judge the file's figures against ngspice
    std::vector<HeldOutRun> runs;
    for (size_t p = 0; p < points.size(); ++p) {
        bool is_fanout = points[p].kind == "fanout";
        runs.push_back({config.flavours[points[p].flavour], points[p].kind,
                        is_fanout ? double(points[p].fanout) : points[p].vdd, results[p].pair.ngspice.tp()});
    }
    auto verdicts = judge_fits(models, runs);

    Provenance record("prove-fit");
    record.add_upstream("fit", Provenance::record_path(path));
    std::string text = "The document's model from the figures of " + portable_path(path) +
                       " predicting held-out points,\nagainst ngspice on the kit netlist at the " + config.corner + " corner (fit run " + fit_run +
                       ").\nBound: 5% or 2 ps, whichever is larger, on tp (the mean of tpHL and tpLH).\n\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-20s %-14s %12s %12s %7s  %s\n", "cell", "point", "model", "ngspice", "ratio",
                  "result");
    text += line;
    nlohmann::json rows = nlohmann::json::array(), verdict_json = nlohmann::json::object();
    std::string misses;
    int left_out = 0;
    for (auto& verdict : verdicts) {
        for (size_t k = 0; k < verdict.points.size(); ++k) {
            size_t p = verdict.runs[k];
            const auto& check = verdict.points[k];
            const auto& cell = flavours.setups[points[p].flavour].cell;
            std::snprintf(line, sizeof line, "%-20s %-14s %9s ps %9s ps %7.3f  %s\n", cell.c_str(),
                          points[p].label().c_str(), ps(check.predicted).c_str(), ps(check.simulated).c_str(),
                          check.ratio(), check.ratio() <= 1.0 ? "pass" : "MISS");
            text += retry_note(line, results[p].pair.ngspice.reltol);
            auto json = point_json(points[p], results[p], true);
            json["cell"] = cell;
            json["model_tp_ps"] = check.predicted * 1e12;
            json["ratio"] = check.ratio();
            rows.push_back(json);
        }

        // Record the figures as read beside the verdict
        auto model = std::find_if(models.begin(), models.end(),
                                  [&](const DocumentModel& entry) { return entry.flavour == verdict.flavour; });
        nlohmann::json figures = verdict.fit == "fanout"
                                     ? nlohmann::json{{"tp0_ps", model->fanout.tp0 * 1e12}, {"gamma", model->fanout.gamma}}
                                     : nlohmann::json{{"kd", model->supply.kd}, {"von_v", model->supply.von},
                                                      {"alpha_d", model->supply.alpha}};
        verdict_json[verdict.flavour][verdict.fit] = {{"passed", verdict.passed()},
                                                      {"worst_ratio", verdict.worst.ratio()},
                                                      {"worst_error_pct", verdict.error_percent()},
                                                      {"worst_point", verdict.worst.point},
                                                      {"figures", figures}};
        if (!verdict.passed()) {
            ++left_out;
            misses += "plan:fit:first_order/" + config.corner + "/" + verdict.flavour + "/" + verdict.fit +
                      "  left out of the reported model: " +
                      format_number(std::round(verdict.error_percent() * 100) / 100) + "% at " +
                      format_number(verdict.worst.point) + (verdict.fit == "fanout" ? "" : " V") +
                      ", over the bound of 5% or 2 ps (fit run " + fit_run + ")\n";
        }
    }
    std::string folder = request.paths.reports() + "/prove_fit";
    std::string json_path = corner_path(folder + "/fit.json", config.corner);
    write_file(corner_path(folder + "/fit.txt", config.corner), text + "\nFits left out: " + std::to_string(left_out) + "\n");
    write_file(json_path, nlohmann::json({{"run_id", record.run_id()}, {"corner", config.corner}, {"fit_run_id", fit_run},
                                          {"points", rows}, {"verdicts", verdict_json}, {"left_out", left_out}})
                              .dump(1) + "\n");
    record.set("corner", config.corner);
    record.write_beside(json_path);
    write_file(corner_path(request.paths.reports() + "/fit_misses.txt", config.corner), misses);
    std::fputs(text.c_str(), stdout);
    return left_out;
}

namespace {

// The files of one corner that the report prints, each checked to be of that corner, and
// each proof checked to be of the fit that it follows
struct CornerFiles {
    std::string corner;
    std::string fit_file, fit_proof;
    nlohmann::json fitted, chained, proof, solver, chains;
    std::string fit_run;
};

CornerFiles read_corner_files(const Paths& paths, const std::string& corner) {
    CornerFiles files;
    files.corner = corner;
    files.fit_file = fit_path(paths, corner);
    files.fit_proof = corner_path(paths.reports() + "/prove_fit/fit.json", corner);
    std::string chain_file = corner_path(paths.fits() + "/chain_model.json", corner);
    std::string solver_proof = corner_path(paths.reports() + "/prove_solver/solver.json", corner);
    std::string chain_proof = corner_path(paths.reports() + "/prove_chain/chain.json", corner);
    files.fitted = read_json(files.fit_file, "report");
    files.chained = read_json(chain_file, "report");
    files.proof = read_json(files.fit_proof, "report");
    files.solver = read_json(solver_proof, "report");
    files.chains = read_json(chain_proof, "report");
    require_corner(files.fitted, corner, files.fit_file);
    require_corner(files.chained, corner, chain_file);
    require_corner(files.proof, corner, files.fit_proof);
    require_corner(files.solver, corner, solver_proof);
    require_corner(files.chains, corner, chain_proof);

    // The proofs must be of the figures printed here
    files.fit_run = fit_run_of(files.fitted, files.fit_file);
    if (!files.fitted.contains("model") || !files.fitted.at("model").is_object() || files.fitted.at("model").empty())
        throw Error("report: " + files.fit_file + " holds no model");
    if (!files.proof.is_object() || !files.proof.contains("fit_run_id") || files.proof.at("fit_run_id") != files.fit_run)
        throw Error("report: " + files.fit_proof + " is not a proof of fit run " + files.fit_run + "; rerun pifan prove fit");
    std::string chain_run = fit_run_of(files.chained, chain_file);
    if (!files.chains.contains("chain_model_run_id") || files.chains.at("chain_model_run_id") != chain_run)
        throw Error("report: " + chain_proof + " is not a proof of chain fit run " + chain_run +
                    "; rerun pifan prove chain");
    return files;
}

}  // namespace

void report_first_order(const ModelRequest& request, const std::vector<std::string>& corners) {
    if (corners.empty()) throw Error("report: no corner to report");
    std::vector<CornerFiles> files;
    for (auto& corner : corners) {
        kit::corner(corner);
        for (auto& done : files)
            if (done.corner == corner) throw Error("report: the corner " + corner + " is named twice");
        files.push_back(read_corner_files(request.paths, corner));
    }

    auto fixed = [](double value, int decimals) {
        char buffer[32];
        std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
        return std::string(buffer);
    };
    auto worst_abs = [](const nlohmann::json& values) {
        double worst = 0;
        for (auto& value : values) worst = std::max(worst, std::abs(value.get<double>()));
        return worst;
    };
    auto list = [](const std::vector<double>& values, const std::string& unit) {
        std::string text;
        for (size_t k = 0; k < values.size(); ++k)
            text += (k == 0 ? "" : k + 1 == values.size() ? " and " : ", ") + format_number(values[k]);
        return text + unit;
    };
    const auto& config = request.config;

    std::string out = "# First-order delay model\n\nGenerated by `pifan report first-order` from the runs below. Do not "
                      "edit: rerun `make first-order`.\n\n"
                      "| Corner | Model card | Temperature | Fit run | Chain fit run | Prove fit run | Prove solver run | "
                      "Prove chain run |\n|---|---|---|---|---|---|---|---|\n";
    for (auto& corner : files) {
        const auto& kit_corner = kit::corner(corner.corner);
        out += "| " + corner.corner + " | 7nm_" + kit_corner.process + ".pm | " + format_number(kit_corner.temp_c) +
               " C | " + corner.fit_run + " | " + corner.chained["run_id"].get<std::string>() + " | " +
               corner.proof.at("run_id").get<std::string>() + " | " + corner.solver["run_id"].get<std::string>() +
               " | " + corner.chains["run_id"].get<std::string>() + " |\n";
    }
    out += "\nThe reference is INVx1 of each flavour, and every delay is the mean of tpHL and tpLH at the 50% points. "
           "Two models are fitted on the pifan solver and proved against ngspice on the same rendered decks. Each "
           "corner is fitted on its own device tables at its own temperature, with the same benches, training points "
           "and held-out points, and ngspice runs with that corner's model card at the same temperature.\n\n"
           "| Bench | Deck | Use |\n|---|---|---|\n"
           "| Uniform chain: two shaping stages each drive f inputs (one of them the next stage), and the inverter "
           "under test drives f copies, each with a load of its own | `decks/fanout.sp` | the document's model, "
           "tp = tp0 (1 + f / gamma) over f = " + list(config.fanouts, "") + " at " + format_number(config.nominal_vdd) +
           " V, and tp = Kd Vdd / (Vdd - Von)^alpha_d over FO" + std::to_string(config.supply_fanout) + " from " +
           format_number(config.supplies.front()) + " V to " + format_number(config.supplies.back()) + " V |\n"
           "| One stage of size 1 driven by two shaping stages that fan out p and driving a load of f inputs that "
           "fans out n | `decks/chain.sp` | the chain model over p = " + list(config.chain_driver_fanouts, "") +
           ", f = " + list(config.chain_fanouts, "") + " and n = " + list(config.chain_load_fanouts, "") + " |\n"
           "| Chains of scaled INVx1 stages that no fit saw | `decks/chain.sp` | `pifan prove chain` |\n\n"
           "A stage of size x is x parallel copies of INVx1: nfin and every capacitor times x, every resistor over "
           "x. ngspice takes a non-integer nfin and scales the bsimcmg currents with it.\n\n";

    // Document's model, with the unloaded inverter beside tp0
    out += "## The document's model, for chains of equal fanout\n\n| Corner | Flavour | tp0 (ps) | Unloaded INVx1 (ps) | "
           "gamma | C_out/C_in | Kd (ps V^(alpha_d-1)) | Von (V) | alpha_d | Fanout residual (ps) | Supply residual "
           "(ps) |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    const nlohmann::json none;
    for (auto& corner : files)
        for (auto& [flavour, entry] : corner.fitted.at("model").items()) {
            auto model = document_model(corner.fitted, flavour, corner.fit_file);
            bool fanout_kept = false, supply_kept = false;
            try {
                fanout_kept = corner.proof.at("verdicts").at(flavour).at("fanout").at("passed").get<bool>();
                supply_kept = corner.proof.at("verdicts").at(flavour).at("supply").at("passed").get<bool>();
            } catch (const nlohmann::json::exception& error) {
                throw Error("report: " + corner.fit_proof + " has no verdict of flavour " + flavour + " (" +
                            error.what() + ")");
            }
            const auto& unloaded = entry.contains("unloaded") && entry.at("unloaded").contains("solver")
                                       ? entry.at("unloaded").at("solver")
                                       : none;
            double unloaded_ps = figure(unloaded, "tp_ps", false, corner.fit_file + ": unloaded inverter of " + flavour);
            out += "| " + corner.corner + " | " + flavour + " | " +
                   (fanout_kept ? fixed(model.fanout.tp0 * 1e12, 3) : "left out") + " | " + fixed(unloaded_ps, 3) +
                   " | " + (fanout_kept ? fixed(model.fanout.gamma, 3) : "left out") + " | " +
                   fixed(entry.at("cross_checks").at("gamma").at("ratio").get<double>(), 3) + " | " +
                   (supply_kept ? fixed(model.supply.kd * 1e12, 3) : "left out") + " | " +
                   (supply_kept ? fixed(model.supply.von, 4) : "left out") + " | " +
                   (supply_kept ? fixed(model.supply.alpha, 4) : "left out") + " | " +
                   fixed(worst_abs(entry.at("fanout").at("residuals_ps")), 3) + " | " +
                   fixed(worst_abs(entry.at("supply").at("residuals_ps")), 3) + " |\n";
        }
    out += "\nThe figures are those of `build/fit/first_order.json` (tt) and `build/fit/first_order.CORNER.json` at "
           "the digits shown, and a fit that misses its held-out points is left out. The residual columns give the "
           "largest difference between a fit and its training points. The model holds for chains whose every stage "
           "has the same fanout.\n\n"
           "tp0 and gamma are effective figures of this bench. The unloaded INVx1 is the inverter alone at " +
           format_number(config.nominal_vdd) +
           " V, driven by a 1 ps ramp and driving nothing. It is given beside tp0 and not held to it, because tp0 is "
           "the intercept of a line through f = " + format_number(config.fanouts.front()) + " to " +
           format_number(config.fanouts.back()) +
           " and the delay bends away from that line toward f = 0. Gamma counts the slope of the driver, which grows "
           "with f on this bench, so it is given beside C_out/C_in (charge over swing with the input and output pins "
           "driven by opposite 20 ps ramps, less the conduction charge found from a second pair of 40 ps ramps) and "
           "not held to it. What holds tp0, gamma, Kd, Von and alpha_d is the comparison with ngspice at the held-out "
           "points below.\n\n";

    // Chain model
    out += "## The chain model\n\nA stage's delay is d = a + b f + c p + e sqrt(p f), where f is the stage's own "
           "fanout and p its driver's. The input ramp's share of a stage's delay grows with the driver's transition "
           "while that is short against the stage's own output transition, and toward their geometric mean once it "
           "is longer, which the square-root term carries. The coefficients are fitted to the relative errors of the "
           "stage sweep at " + format_number(config.nominal_vdd) + " V (p = " + list(config.chain_driver_fanouts, "") +
           ", f = " + list(config.chain_fanouts, "") + ", load fanouts n = " + list(config.chain_load_fanouts, "") +
           ") and again at " + list(config.chain_supplies, " V") + " (p and f = " +
           list(config.chain_supply_fanouts, "") +
           ", n = 1). Between those supplies the delay follows the FO4 law's ratio t(V) / t(" +
           format_number(config.nominal_vdd) +
           " V), with each coefficient over that ratio interpolated linearly. The law alone would miss stages whose "
           "driver's fanout differs from their own, because the slope term grows faster than the law as the supply "
           "falls. The load's own fanout n is left out, because over the nominal sweep it moves a stage by no more "
           "than the spread given below.\n\n"
           "| Corner | Flavour | Supply (V) | a (ps) | b (ps) | c (ps) | e (ps) | Worst residual |\n"
           "|---|---|---|---|---|---|---|---|\n";
    for (auto& corner : files)
        for (auto& [flavour, model] : corner.chained["model"].items())
            for (auto& fit : model["fits"])
                out += "| " + corner.corner + " | " + flavour + " | " + fixed(fit["vdd"].get<double>(), 2) + " | " +
                       fixed(fit["a_ps"].get<double>(), 3) + " | " + fixed(fit["b_ps"].get<double>(), 3) + " | " +
                       fixed(fit["c_ps"].get<double>(), 3) + " | " + fixed(fit["e_ps"].get<double>(), 3) + " | " +
                       fixed(fit["worst_residual_pct"].get<double>(), 1) + "% |\n";
    out += "\n| Corner | Flavour | Spread over n | Range of p and f | Neighbour ratio | Supply range |\n"
           "|---|---|---|---|---|---|\n";
    for (auto& corner : files)
        for (auto& [flavour, model] : corner.chained["model"].items())
            out += "| " + corner.corner + " | " + flavour + " | " +
                   fixed(model["load_fanout_spread_pct"].get<double>(), 1) + "% | " +
                   format_number(model["fanout_range"][0].get<double>()) + " to " +
                   format_number(model["fanout_range"][1].get<double>()) + " | up to " +
                   format_number(model["neighbour_ratio"].get<double>()) + " either way | " +
                   format_number(model["supply_range_v"][0].get<double>()) + " V to " +
                   format_number(model["supply_range_v"][1].get<double>()) + " V |\n";
    out += "\nThe worst residual is the largest relative difference between the model and a stage of the sweep at "
           "that supply. The sweep holds only the pairs of p and f within the neighbour ratio, because past it a "
           "stage also remembers the slope of the stage before its driver, which the model does not carry, and "
           "chains that swing further miss ngspice by more than 10% (design review D3). A chain with a fanout, a "
           "neighbour ratio or a supply outside the range is refused, and the sizer keeps its designs inside it.\n\n";

    // Held-out points
    out += "## Held-out points\n\n`pifan prove fit` evaluates the document's model from the figures of each corner's "
           "fit file as written, at points that no fit used, against ngspice on the same deck at that corner. "
           "The bound is 5% or 2 ps, whichever is larger.\n\n| Corner | Flavour | Fit | Worst error | At | Result |\n"
           "|---|---|---|---|---|---|\n";
    for (auto& corner : files)
        for (auto& [flavour, verdict] : corner.proof.at("verdicts").items())
            for (auto name : {"fanout", "supply"}) {
                const auto& v = verdict.at(name);
                std::string at =
                    format_number(v.at("worst_point").get<double>()) + (std::string(name) == "supply" ? " V" : "");
                out += "| " + corner.corner + " | " + flavour + " | " + name + " | " +
                       fixed(v.at("worst_error_pct").get<double>(), 2) + "% | " + at + " | " +
                       (v.at("passed").get<bool>() ? "kept" : "left out") + " |\n";
            }
    out += "\nThe solver itself was compared with ngspice at the same held-out points, at FO4 at 0.45 V and at one "
           "stage of the chain deck (p = 3, f = 5, n = 2), on tpHL and tpLH separately. Its worst error over the "
           "bound was ";
    for (size_t k = 0; k < files.size(); ++k) {
        double worst_solver = 0;
        for (auto& point : files[k].solver["points"]) worst_solver = std::max(worst_solver, point["ratio"].get<double>());
        out += std::string(k == 0 ? "" : k + 1 == files.size() ? " and " : ", ") + fixed(worst_solver, 3) + " at " +
               files[k].corner;
    }
    out += ".\n\n";

    // Chains
    out += "## Chains\n\nEach chain runs as scaled INVx1 stages on one rendered deck in ngspice and in the solver, at "
           "each corner on that corner's tables and model card. The chain model of the same corner must lie within "
           "10% of ngspice. The document's model is shown beside it without a bound. Delays are in ps and errors are "
           "against ngspice.\n\n"
           "| Corner | Cell | Chain | Fanouts (driver; stages) | Vdd | ngspice | Solver | Chain model | Error | "
           "Document's model | Error |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
    std::string worst_text;
    for (size_t k = 0; k < files.size(); ++k) {
        double worst_chain = 0;
        std::string worst_name;
        for (auto& row : files[k].chains["chains"]) {
            std::string fanouts = fixed(row["driver_fanout"].get<double>(), 2) + ";";
            for (auto& f : row["fanouts"]) fanouts += " " + fixed(f.get<double>(), 2);
            double error = row["chain_model_error_pct"].get<double>();
            if (std::abs(error) >= std::abs(worst_chain)) {
                worst_chain = error;
                worst_name = row["cell"].get<std::string>() + " " + row["chain"].get<std::string>() + " at " +
                             fixed(row["vdd"].get<double>(), 2) + " V";
            }
            out += "| " + files[k].corner + " | " + row["cell"].get<std::string>() + " | " +
                   row["chain"].get<std::string>() + " | " + fanouts + " | " + fixed(row["vdd"].get<double>(), 2) +
                   " | " + fixed(row["ngspice"]["mean_ps"].get<double>(), 2) + " | " +
                   fixed(row["solver"]["mean_ps"].get<double>(), 2) + " | " +
                   fixed(row["chain_model_ps"].get<double>(), 2) + " | " + fixed(error, 2) + "%" +
                   (row.at("passed").get<bool>() ? "" : ", left out") + " | " +
                   fixed(row["document_model_ps"].get<double>(), 2) + " | " +
                   fixed(row["document_model_error_pct"].get<double>(), 2) + "% |\n";
        }
        worst_text += "At " + files[k].corner + " the worst chain-model error is " + fixed(worst_chain, 2) + "% (" +
                      worst_name + "), and the result is " + (files[k].chains["passed"].get<bool>() ? "pass" : "FAIL") +
                      ". ";
    }
    worst_text.pop_back();
    out += "\n" + worst_text + "\n";

    std::string path = request.paths.reports() + "/first_order_model.md";
    write_file(path, out);
    std::printf("report: wrote %s\n", path.c_str());
}

}  // namespace pifan::fit
