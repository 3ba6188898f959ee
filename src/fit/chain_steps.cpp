// Chain model steps: the stage sweep and its fit, and the chain proof
#include "fit/chain_steps.hpp"

#include "common/corner_files.hpp"
#include "common/error.hpp"
#include "common/hash.hpp"
#include "common/pool.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "common/toml_file.hpp"
#include "device/sweep.hpp"
#include "fit/chain.hpp"
#include "fit/chain_model.hpp"
#include "fit/fanout.hpp"
#include "prove/paths.hpp"

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <optional>
#include <set>
#include <sstream>

namespace pifan::fit {

namespace {

struct StagePoint {
    size_t flavour;
    double driver, fanout, load_fanout;
    double vdd;
};

std::string tag(double value) {
    std::string text = format_number(value);
    for (auto& c : text)
        if (c == '.') c = 'p';
    return text;
}

// The stage under test alone, size 1, with its driver and its load
Chain stage_chain(const StagePoint& point) {
    Chain chain;
    chain.name = "stage_d" + tag(point.driver) + "_f" + tag(point.fanout) + "_l" + tag(point.load_fanout);
    chain.driver_fanout = point.driver;
    chain.sizes.assign(1, 1.0);
    chain.load = point.fanout;
    chain.load_fanout = point.load_fanout;
    return chain;
}

double mean_delay(const ChainDelay& delay) { return 0.5 * (delay.stage_rise[0] + delay.stage_fall[0]); }

nlohmann::json read_json(const std::string& path, const std::string& step) {
    if (!std::filesystem::exists(path)) throw Error(step + ": " + path + " is missing");
    try {
        return nlohmann::json::parse(read_file(path));
    } catch (const nlohmann::json::exception& error) {
        throw Error(step + ": " + path + " is not JSON: " + error.what());
    }
}

SupplyFit supply_law(const nlohmann::json& fitted, const std::string& flavour, const std::string& path) {
    try {
        const auto& supply = fitted.at("model").at(flavour).at("supply");
        SupplyFit law;
        law.kd = supply.at("kd").get<double>();
        law.von = supply.at("von_v").get<double>();
        law.alpha = supply.at("alpha_d").get<double>();
        return law;
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + ": no supply law of flavour " + flavour + " (" + error.what() + ")");
    }
}

std::vector<double> chain_numbers(const toml::table& table, const std::string& key, const std::string& where) {
    std::vector<double> values;
    auto array = table[key].as_array();
    if (!array) throw Error(where + ": " + key + " must be a list");
    for (auto& item : *array) {
        auto value = item.value<double>();
        if (!value) throw Error(where + ": " + key + " holds something that is not a number");
        values.push_back(*value);
    }
    return values;
}

ChainModel chain_model_of(const nlohmann::json& fitted, const std::string& flavour, const std::string& path) {
    try {
        const auto& entry = fitted.at("model").at(flavour);
        ChainModel model;
        model.nominal_vdd = entry.at("nominal_vdd").get<double>();
        model.lowest_fanout = entry.at("fanout_range").at(0).get<double>();
        model.highest_fanout = entry.at("fanout_range").at(1).get<double>();
        model.highest_ratio = entry.at("neighbour_ratio").get<double>();
        model.lowest_vdd = entry.at("supply_range_v").at(0).get<double>();
        model.highest_vdd = entry.at("supply_range_v").at(1).get<double>();
        model.supply.kd = entry.at("supply").at("kd").get<double>();
        model.supply.von = entry.at("supply").at("von_v").get<double>();
        model.supply.alpha = entry.at("supply").at("alpha_d").get<double>();
        for (auto& fit : entry.at("fits"))
            model.fits.push_back({fit.at("vdd").get<double>(),
                                  {fit.at("a_ps").get<double>() * 1e-12, fit.at("b_ps").get<double>() * 1e-12,
                                   fit.at("c_ps").get<double>() * 1e-12, fit.at("e_ps").get<double>() * 1e-12}});
        if (model.fits.empty()) throw Error(path + ": the chain model of " + flavour + " has no coefficients");
        std::sort(model.fits.begin(), model.fits.end(),
                  [](const SupplyCoefficients& left, const SupplyCoefficients& right) { return left.vdd < right.vdd; });
        return model;
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + ": no chain model of flavour " + flavour + " (" + error.what() + ")");
    }
}

FanoutFit document_model_of(const nlohmann::json& fitted, const std::string& flavour, const std::string& path) {
    try {
        FanoutFit fit;
        fit.tp0 = fitted.at("model").at(flavour).at("fanout").at("tp0_ps").get<double>() * 1e-12;
        fit.gamma = fitted.at("model").at(flavour).at("fanout").at("gamma").get<double>();
        return fit;
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + ": no fanout fit of flavour " + flavour + " (" + error.what() + ")");
    }
}

std::string fixed(double value, int decimals) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    return buffer;
}

}  // namespace

EnergyCheck design_energy(const FittedFlavour& fitted, const Chain& chain, double vdd, double chain_charge) {
    return {chain_supply_capacitance(chain, fitted.self_load) * fitted.input_capacitance * vdd * vdd,
            chain_charge * vdd};
}

std::string chain_miss_row(const std::string& corner, const std::string& flavour, const std::string& chain,
                           bool design, double vdd, const ChainCheck& delay, const EnergyCheck* energy,
                           const std::string& run) {
    std::vector<std::string> reasons;
    if (!(delay.ratio() <= 1.0))
        reasons.push_back("the chain model's delay " + fixed(delay.predicted * 1e12, 2) + " ps against ngspice " +
                          fixed(delay.simulated * 1e12, 2) + " ps, " + fixed(delay.error_percent(), 2) +
                          "% over the bound of 10%");
    if (energy && !energy->passed())
        reasons.push_back("the model's energy " + fixed(energy->model * 1e15, 2) + " fJ against ngspice " +
                          fixed(energy->simulated * 1e15, 2) + " fJ, " + fixed(energy->error_percent(), 2) +
                          "% over the bound of 10%");
    if (reasons.empty()) return "";
    std::string key = design ? "plan:sizer:design/" + corner + "/" + flavour + "/" + chain
                             : "plan:fit:chain_model/" + corner + "/" + flavour + "/" + chain + "/" + supply_tag(vdd);
    std::string text = key + "  left out at " + corner + " " + format_number(vdd) + " V: " + reasons.front();
    if (reasons.size() > 1) text += ", and " + reasons.back();
    return text + " (prove chain run " + run + ")\n";
}

FittedFlavour read_fitted(const Paths& paths, const std::string& corner, const std::string& flavour) {
    std::string first_order = corner_path(paths.fits() + "/first_order.json", corner);
    std::string chain_path = corner_path(paths.fits() + "/chain_model.json", corner);
    auto fitted = read_json(first_order, "fitted models");
    auto chained = read_json(chain_path, "fitted models");
    require_corner(fitted, corner, first_order);
    require_corner(chained, corner, chain_path);
    FittedFlavour out;
    out.chain = chain_model_of(chained, flavour, chain_path);
    out.document = document_model_of(fitted, flavour, first_order);
    try {
        const auto& gamma = fitted.at("model").at(flavour).at("cross_checks").at("gamma");
        out.self_load = gamma.at("ratio").get<double>();
        out.input_capacitance = gamma.at("c_in_ff").get<double>() * 1e-15;
    } catch (const nlohmann::json::exception& error) {
        throw Error(first_order + ": no capacitance ratio of flavour " + flavour + " (" + error.what() + ")");
    }
    if (!(out.self_load > 0) || !(out.input_capacitance > 0))
        throw Error(first_order + ": the capacitances of flavour " + flavour + " are not positive");
    return out;
}

std::vector<ChainCase> read_chain_cases(const std::string& path) {
    auto table = read_toml(path);
    only_keys(table, {"chain"}, path);
    auto chains = table["chain"].as_array();
    if (!chains || chains->empty()) throw Error(path + ": no [[chain]] entry");

    const std::set<std::string> allowed{"name", "driver_fanout", "sizes", "branching", "load", "load_fanout", "supplies"};
    std::vector<ChainCase> cases;
    std::set<std::string> names;
    for (auto& item : *chains) {
        auto entry = item.as_table();
        if (!entry) throw Error(path + ": a [[chain]] entry is not a table");
        std::string where = path + ": chain " + std::to_string(cases.size() + 1);
        for (auto& [key, value] : *entry)
            if (!allowed.count(std::string(key.str()))) throw Error(where + ": unknown key " + std::string(key.str()));
        ChainCase one;
        auto name = (*entry)["name"].value<std::string>();
        auto driver = (*entry)["driver_fanout"].value<double>();
        auto load = (*entry)["load"].value<double>();
        if (!name || !driver || !load) throw Error(where + ": name, driver_fanout and load are needed");
        if (!names.insert(*name).second) throw Error(where + ": the name " + *name + " is used twice");
        one.chain.name = *name;
        one.chain.driver_fanout = *driver;
        one.chain.load = *load;
        one.chain.load_fanout = (*entry)["load_fanout"].value<double>().value_or(1.0);
        one.chain.sizes = chain_numbers(*entry, "sizes", where);
        if (entry->contains("branching")) one.chain.branching = chain_numbers(*entry, "branching", where);
        one.supplies = chain_numbers(*entry, "supplies", where);
        if (one.supplies.empty()) throw Error(where + ": supplies must not be empty");
        check_chain(one.chain);
        cases.push_back(std::move(one));
    }
    return cases;
}

void fit_chain_model(const ModelRequest& request) {
    const auto& config = request.config;
    ReferenceInverters inverters(config.reference, config.corner, config.flavours, request.paths);

    // Stage sweep on the solver: the full grid at the nominal supply, a coarser one at the others
    auto within = [&](double driver, double fanout) {
        return std::max(driver / fanout, fanout / driver) <= config.chain_neighbour_ratio * (1 + 1e-9);
    };
    std::vector<StagePoint> points;
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        for (double driver : config.chain_driver_fanouts)
            for (double fanout : config.chain_fanouts)
                for (double load_fanout : config.chain_load_fanouts)
                    if (within(driver, fanout)) points.push_back({k, driver, fanout, load_fanout, config.nominal_vdd});
        for (double vdd : config.chain_supplies)
            for (double driver : config.chain_supply_fanouts)
                for (double fanout : config.chain_supply_fanouts)
                    if (within(driver, fanout)) points.push_back({k, driver, fanout, 1.0, vdd});
    }
    std::vector<ChainDelay> delays(points.size());
    std::vector<std::string> decks(points.size());
    run_pool(static_cast<int>(points.size()), worker_count(request.jobs), "chain sweep", [&](int job, int worker) {
        const auto& point = points[job];
        const auto& setup = inverters.setups[point.flavour];
        Chain chain = stage_chain(point);
        std::string folder = request.paths.runs() + "/worker" + std::to_string(worker) + "/" +
                             corner_label("chain_sweep", config.corner) + "/" + setup.cell + "_" + chain.name + "_" +
                             supply_tag(point.vdd);
        decks[job] = render_chain(setup, chain, point.vdd, folder);
        delays[job] = solve_chain(setup, chain, decks[job], point.vdd, true);
    });

    Provenance record("fit-chain");
    record.set("generator", request.generator);
    record.add_input("configuration", config.path);
    record.add_input("deck_template", request.paths.decks + "/chain.sp");
    record_tables(record, config.corner, config.flavours, request.paths.tables());

    // Supply law of each flavour
    std::string first_order = corner_path(request.paths.fits() + "/first_order.json", config.corner);
    auto fitted = read_json(first_order, "fit chain");
    require_corner(fitted, config.corner, first_order);
    record.add_upstream("first_order", Provenance::record_path(first_order));

    std::vector<double> sweep_supplies{config.nominal_vdd};
    sweep_supplies.insert(sweep_supplies.end(), config.chain_supplies.begin(), config.chain_supplies.end());
    nlohmann::json model = nlohmann::json::object();
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        const std::string& flavour = config.flavours[k];
        nlohmann::json rows = nlohmann::json::array();
        std::vector<SupplySamples> sweeps;
        for (double vdd : sweep_supplies) {
            SupplySamples sweep{vdd, {}};
            for (size_t p = 0; p < points.size(); ++p) {
                if (points[p].flavour != k || std::abs(points[p].vdd - vdd) > 1e-9) continue;
                double tp = mean_delay(delays[p]);
                sweep.samples.push_back({points[p].driver, points[p].fanout, tp});
                rows.push_back({{"vdd", vdd},
                                {"driver_fanout", points[p].driver},
                                {"fanout", points[p].fanout},
                                {"load_fanout", points[p].load_fanout},
                                {"rise_ps", delays[p].stage_rise[0] * 1e12},
                                {"fall_ps", delays[p].stage_fall[0] * 1e12},
                                {"tp_ps", tp * 1e12},
                                {"steps", delays[p].steps},
                                {"deck", portable_path(decks[p])},
                                {"deck_sha256", sha256_file(decks[p])}});
            }
            sweeps.push_back(sweep);
        }
        auto supply = supply_law(fitted, flavour, first_order);
        auto chain_model = fit_chain_model(sweeps, config.nominal_vdd, supply);

        // Spread over the load's own fanout at the nominal supply, which the model leaves out
        double load_spread = 0;
        for (size_t p = 0; p < points.size(); ++p)
            for (size_t q = 0; q < points.size(); ++q)
                if (points[p].flavour == k && points[q].flavour == k && points[p].vdd == config.nominal_vdd &&
                    points[q].vdd == config.nominal_vdd && points[p].driver == points[q].driver &&
                    points[p].fanout == points[q].fanout) {
                    double one = mean_delay(delays[p]), two = mean_delay(delays[q]);
                    load_spread = std::max(load_spread, std::abs(one - two) / std::min(one, two));
                }

        // Worst relative residual of each supply's own fit, and of the model between them
        nlohmann::json fits = nlohmann::json::array();
        std::string summary;
        for (auto& sweep : sweeps) {
            double worst = 0;
            for (auto& sample : sweep.samples)
                worst = std::max(worst, std::abs(chain_model.stage(sample.driver, sample.fanout, sweep.vdd) /
                                                     sample.delay - 1));
            auto fitted_here = chain_model.coefficients(sweep.vdd);
            fits.push_back({{"vdd", sweep.vdd},
                            {"a_ps", fitted_here[0] * 1e12},
                            {"b_ps", fitted_here[1] * 1e12},
                            {"c_ps", fitted_here[2] * 1e12},
                            {"e_ps", fitted_here[3] * 1e12},
                            {"samples", sweep.samples.size()},
                            {"worst_residual_pct", 100 * worst}});
            char line[200];
            std::snprintf(line, sizeof line, " %s V: %.4g + %.4g f + %.4g p + %.4g sqrt(p f) ps, worst %.3g%%;",
                          format_number(sweep.vdd).c_str(), fitted_here[0] * 1e12, fitted_here[1] * 1e12,
                          fitted_here[2] * 1e12, fitted_here[3] * 1e12, 100 * worst);
            summary += line;
        }
        model[flavour] = {{"cell", inverters.setups[k].cell},
                          {"nominal_vdd", config.nominal_vdd},
                          {"fits", fits},
                          {"fanout_range", {chain_model.lowest_fanout, chain_model.highest_fanout}},
                          {"neighbour_ratio", chain_model.highest_ratio},
                          {"supply_range_v", {chain_model.lowest_vdd, chain_model.highest_vdd}},
                          {"supply", {{"kd", supply.kd}, {"von_v", supply.von}, {"alpha_d", supply.alpha}}},
                          {"load_fanout_spread_pct", 100 * load_spread},
                          {"points", rows}};
        std::printf("fit chain %s:%s load fanout moves a stage by up to %.3g%%\n", flavour.c_str(), summary.c_str(),
                    100 * load_spread);
    }
    std::string path = corner_path(request.paths.fits() + "/chain_model.json", config.corner);
    record.set("corner", config.corner);
    write_file(path, nlohmann::json({{"run_id", record.run_id()}, {"corner", config.corner}, {"model", model}}).dump(1) +
                         "\n");
    record.write_beside(path);
    std::printf("fit chain: wrote %s\n", path.c_str());
}

bool prove_chain(const ModelRequest& request, const std::string& chains_path, const std::string& designs_path) {
    const auto& config = request.config;
    auto cases = read_chain_cases(chains_path);
    size_t listed = cases.size();

    // The sizer's designs, each in its own flavour, at whatever corner they were sized
    auto designs = read_json(designs_path, "prove chain");
    std::vector<std::string> design_flavour(listed);
    std::string designs_corner, designs_run;
    try {
        designs_corner = designs.at("corner").get<std::string>();
        designs_run = designs.at("run_id").get<std::string>();
        const auto& problem = designs.at("problem");
        for (auto& [flavour, entry] : designs.at("flavours").items())
            for (auto mode : {"least_delay", "sizes", "supply", "both"}) {
                const auto& design = entry.at(mode);
                if (!design.at("feasible").get<bool>()) continue;
                ChainCase one;
                one.chain.name = "sized_" + std::string(mode);
                one.chain.driver_fanout = problem.at("driver_fanout").get<double>();
                one.chain.sizes = design.at("sizes").get<std::vector<double>>();
                one.chain.branching = problem.at("branching").get<std::vector<double>>();
                one.chain.load = problem.at("load").get<double>();
                one.supplies.assign(1, design.at("vdd").get<double>());
                check_chain(one.chain);
                cases.push_back(one);
                design_flavour.push_back(flavour);
            }
    } catch (const nlohmann::json::exception& error) {
        throw Error("prove chain: " + designs_path + " is not a sizer's file (" + error.what() + ")");
    }
    std::string first_order = corner_path(request.paths.fits() + "/first_order.json", config.corner);
    std::string chain_path = corner_path(request.paths.fits() + "/chain_model.json", config.corner);
    std::string chain_run = read_json(chain_path, "prove chain").value("run_id", "");
    if (chain_run.empty()) throw Error("prove chain: " + chain_path + " names no run");
    ReferenceInverters inverters(config.reference, config.corner, config.flavours, request.paths);

    // Models first, so that a chain outside the model's range stops before any run
    struct Run {
        size_t flavour = 0, index = 0;
        double vdd = 0;
        double model = 0, document = 0;
        std::vector<double> model_stages;
        ChainDelay solver, ngspice;
        std::string deck;
    };
    std::vector<Run> runs;
    std::vector<FittedFlavour> models;
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        models.push_back(read_fitted(request.paths, config.corner, config.flavours[k]));
        const auto& model = models.back().chain;
        const auto& document = models.back().document;
        for (size_t c = 0; c < cases.size(); ++c)
            for (double vdd : cases[c].supplies) {
                if (c >= listed && design_flavour[c] != config.flavours[k]) continue;
                Run run;
                run.flavour = k;
                run.index = c;
                run.vdd = vdd;
                run.model = model.delay(cases[c].chain, vdd);
                run.model_stages = model.stage_delays(cases[c].chain, vdd);
                run.document = document_delay(document, model.supply, model.nominal_vdd, cases[c].chain, vdd);
                runs.push_back(run);
            }
    }

    // Solver and ngspice on one rendered deck
    run_pool(static_cast<int>(runs.size()), worker_count(request.jobs), "prove chain", [&](int job, int worker) {
        auto& run = runs[job];
        const auto& setup = inverters.setups[run.flavour];
        const auto& chain = cases[run.index].chain;
        std::string folder = request.paths.runs() + "/worker" + std::to_string(worker) + "/" +
                             corner_label("prove_chain", config.corner) + "/" + setup.cell + "_" + chain.name + "_" +
                             supply_tag(run.vdd);
        run.deck = render_chain(setup, chain, run.vdd, folder);
        run.solver = solve_chain(setup, chain, run.deck, run.vdd);
        run.ngspice = spice_chain(setup, chain, run.deck);
    });

    Provenance record("prove-chain");
    record.add_input("chains", chains_path);
    record.add_input("deck_template", request.paths.decks + "/chain.sp");
    record.add_upstream("chain_model", Provenance::record_path(chain_path));
    record.add_upstream("first_order", Provenance::record_path(first_order));
    record.add_upstream("designs", Provenance::record_path(designs_path));

    std::string text = "Chains that no fit saw, as scaled reference inverters, on one rendered deck in ngspice and\n"
                       "in the solver at the " + config.corner + " corner, with the sizer's designs of " + designs_corner +
                       " (size run " + designs_run + ").\nDelays are the mean of both input edges, in ps. The chain "
                       "model must lie within 10% of ngspice;\nthe document's model is shown beside it without a bound.\n\n";
    char line[320];
    std::snprintf(line, sizeof line, "%-22s %-24s %6s %9s %9s %7s %9s %7s %9s %7s  %s\n", "cell", "chain", "vdd",
                  "ngspice", "solver", "error", "chain", "error", "document", "error", "result");
    text += line;
    // Each stage's mean delay in ngspice, the solver and the model
    auto stage_means = [](const auto& run) {
        nlohmann::json stages = nlohmann::json::array();
        for (size_t k = 0; k < run.model_stages.size(); ++k)
            stages.push_back({{"ngspice", 0.5e12 * (run.ngspice.stage_rise[k] + run.ngspice.stage_fall[k])},
                              {"solver", 0.5e12 * (run.solver.stage_rise[k] + run.solver.stage_fall[k])},
                              {"model", run.model_stages[k] * 1e12}});
        return stages;
    };
    nlohmann::json rows = nlohmann::json::array();
    std::vector<ChainCheck> checks;
    std::string energy_text, misses;
    bool energy_passed = true;
    for (auto& run : runs) {
        const auto& chain = cases[run.index].chain;
        const std::string& cell = inverters.setups[run.flavour].cell;
        double reference = run.ngspice.mean();
        ChainCheck check{cell + " " + chain.name + " " + fixed(run.vdd, 2) + " V", run.model, reference};
        ChainCheck solver{check.name, run.solver.mean(), reference}, document{check.name, run.document, reference};
        bool ok = check.ratio() <= 1.0;
        checks.push_back(check);

        // A sized design's energy: the chain supply's charge over both edges times V
        nlohmann::json energy = nullptr;
        std::optional<EnergyCheck> design_energy_check;
        if (run.index >= listed) {
            EnergyCheck spent = design_energy(models[run.flavour], chain, run.vdd, run.ngspice.chain_charge);
            design_energy_check = spent;
            energy = {{"model_fj", spent.model * 1e15}, {"ngspice_fj", spent.simulated * 1e15},
                      {"solver_fj", run.solver.chain_charge * run.vdd * 1e15},
                      {"error_pct", spent.error_percent()},
                      {"ratio", std::abs(spent.error_percent()) / kEnergyPercent}, {"passed", spent.passed()}};
            energy_text += cell + " " + chain.name + " at " + fixed(run.vdd, 3) + " V: model " +
                           fixed(spent.model * 1e15, 2) + " fJ, ngspice " + fixed(spent.simulated * 1e15, 2) +
                           " fJ, solver " + fixed(run.solver.chain_charge * run.vdd * 1e15, 2) + " fJ, " +
                           fixed(spent.error_percent(), 2) + "% " + (spent.passed() ? "pass" : "MISS") + "\n";
            energy_passed = energy_passed && spent.passed();
        }
        std::snprintf(line, sizeof line, "%-22s %-24s %6s %9s %9s %6s%% %9s %6s%% %9s %6s%%  %s\n", cell.c_str(),
                      chain.name.c_str(), fixed(run.vdd, 2).c_str(), fixed(reference * 1e12, 2).c_str(),
                      fixed(run.solver.mean() * 1e12, 2).c_str(), fixed(solver.error_percent(), 2).c_str(),
                      fixed(run.model * 1e12, 2).c_str(), fixed(check.error_percent(), 2).c_str(),
                      fixed(run.document * 1e12, 2).c_str(), fixed(document.error_percent(), 2).c_str(),
                      ok ? "pass" : "MISS");
        text += line;
        if (run.ngspice.reltol == prove::kPathRetryReltol)
            text.insert(text.size() - 1, ", ngspice at reltol " + format_number(run.ngspice.reltol));
        misses += chain_miss_row(config.corner, config.flavours[run.flavour], chain.name, run.index >= listed, run.vdd,
                                 check, design_energy_check ? &*design_energy_check : nullptr, record.run_id());
        rows.push_back({{"cell", cell},
                        {"flavour", config.flavours[run.flavour]},
                        {"chain", chain.name},
                        {"vdd", run.vdd},
                        {"fanouts", stage_fanouts(chain)},
                        {"driver_fanout", chain.driver_fanout},
                        {"deck", portable_path(run.deck)},
                        {"deck_sha256", sha256_file(run.deck)},
                        {"ngspice", {{"rise_ps", run.ngspice.rise * 1e12}, {"fall_ps", run.ngspice.fall * 1e12},
                                     {"reltol", run.ngspice.reltol},
                                     {"mean_ps", reference * 1e12}, {"chain_charge_fc", run.ngspice.chain_charge * 1e15}}},
                        {"solver", {{"rise_ps", run.solver.rise * 1e12}, {"fall_ps", run.solver.fall * 1e12},
                                    {"mean_ps", run.solver.mean() * 1e12}, {"steps", run.solver.steps},
                                    {"chain_charge_fc", run.solver.chain_charge * 1e15},
                                    {"error_pct", solver.error_percent()}}},
                        {"chain_model_ps", run.model * 1e12},
                        {"stages_ps", stage_means(run)},
                        {"chain_model_error_pct", check.error_percent()},
                        {"document_model_ps", run.document * 1e12},
                        {"document_model_error_pct", document.error_percent()},
                        {"ratio", check.ratio()},
                        {"energy", energy},
                        {"passed", ok}});
    }
    const ChainCheck* worst_check = worst(checks);
    if (!worst_check) throw Error("prove chain: no chain ran");
    bool passed = worst_check->ratio() <= 1.0 && energy_passed;
    text += "\nThe supply energy of the sized designs' own stages for one transition of every node (V times the\n"
            "chain supply's charge over one rising and one falling input), against the model's E less stage 1's\n"
            "input. Bound: 10%.\n\n" + energy_text;
    text += "\nWorst chain-model error " + fixed(worst_check->error_percent(), 2) + "% (" + worst_check->name +
            ") against the bound of 10%. Result: " + (passed ? "pass" : "FAIL") + "\n";
    std::string folder = request.paths.reports() + "/prove_chain";
    std::string json_path = corner_path(folder + "/chain.json", config.corner);
    write_file(corner_path(folder + "/chain.txt", config.corner), text);
    write_file(json_path, nlohmann::json({{"run_id", record.run_id()},
                                          {"corner", config.corner},
                                          {"chain_model_run_id", chain_run},
                                          {"designs_run_id", designs_run},
                                          {"designs_corner", designs_corner},
                                          {"chains", rows},
                                          {"passed", passed}})
                              .dump(1) + "\n");
    record.set("corner", config.corner);
    record.set("passed", passed);
    record.write_beside(json_path);
    write_file(corner_path(request.paths.reports() + "/chain_misses.txt", config.corner), misses);
    std::fputs(text.c_str(), stdout);
    return passed;
}

}  // namespace pifan::fit
