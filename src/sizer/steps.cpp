// Sizer step: the configured chain sized in every mode for every flavour
#include "sizer/steps.hpp"

#include "common/corner_files.hpp"
#include "common/error.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "common/toml_file.hpp"
#include "fit/chain_steps.hpp"

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include <cctype>
#include <cstdio>
#include <filesystem>
#include <set>
#include <sstream>

namespace pifan::sizer {

Problem read_problem(const std::string& path) {
    auto table = read_toml(path);
    only_keys(table,
              {"name", "designs", "stages", "branching", "driver_fanout", "load", "reference_vdd", "energy_cut",
               "family", "needs_copies"},
              path);
    Problem problem;
    auto name = table["name"].value<std::string>();
    auto stages = table["stages"].value<int64_t>();
    auto driver = table["driver_fanout"].value<double>();
    auto load = table["load"].value<double>();
    auto vdd = table["reference_vdd"].value<double>();
    auto cut = table["energy_cut"].value<double>();
    if (!name || !stages || !driver || !load || !vdd || !cut)
        throw Error(path + ": name, stages, driver_fanout, load, reference_vdd and energy_cut are needed");
    problem.name = *name;
    problem.stages = static_cast<int>(*stages);
    problem.driver_fanout = *driver;
    problem.load = *load;
    problem.reference_vdd = *vdd;
    problem.energy_cut = *cut;
    if (auto branching = table["branching"].as_array())
        for (auto& item : *branching) {
            auto value = item.value<double>();
            if (!value) throw Error(path + ": branching holds something that is not a number");
            problem.branching.push_back(*value);
        }
    check_problem(problem);
    return problem;
}

std::string designs_file(const std::string& build, const std::string& problem_path) {
    auto problem = read_problem(problem_path);
    auto table = read_toml(problem_path);
    std::string stem = problem.name;
    if (table.contains("designs")) {
        auto designs = table["designs"].value<std::string>();
        if (!designs) throw Error(problem_path + ": designs must be a file name");
        stem = *designs;
    }

    // Keep the file inside build/sizer
    bool plain = !stem.empty();
    for (char c : stem) plain = plain && (std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-');
    if (!plain) throw Error(problem_path + ": '" + stem + "' can't name a designs file");
    return build + "/sizer/" + stem + ".json";
}

void size_chains(const fit::ModelRequest& request, const std::string& problem_path) {
    auto base = read_problem(problem_path);
    Provenance record("size");
    record.set("generator", request.generator);
    record.add_input("problem", problem_path);
    const std::string& corner = request.config.corner;
    record.add_upstream("chain_model",
                        Provenance::record_path(corner_path(request.paths.fits() + "/chain_model.json", corner)));
    record.add_upstream("first_order",
                        Provenance::record_path(corner_path(request.paths.fits() + "/first_order.json", corner)));

    nlohmann::json flavours = nlohmann::json::object();
    std::string refused;
    for (auto& flavour : request.config.flavours) {
        auto fitted = fit::read_fitted(request.paths, corner, flavour);
        auto problem = base;
        problem.name = base.name + "_" + flavour;
        problem.self_load = fitted.self_load;
        double unit = fitted.input_capacitance;

        auto design_json = [&](const Design& design) {
            nlohmann::json json = {{"feasible", design.feasible}, {"note", design.note}};
            if (!design.feasible) return json;
            json["sizes"] = design.sizes;
            json["fanouts"] = fit::stage_fanouts(design.chain(problem));
            json["vdd"] = design.vdd;
            json["delay_ps"] = design.delay * 1e12;
            json["energy_units"] = design.energy;
            json["energy_fj"] = design.energy * unit * 1e15;
            json["penalty_pct"] = 100 * design.penalty;
            json["evaluations"] = design.evaluations;
            return json;
        };
        auto least = least_delay(fitted.chain, problem);
        nlohmann::json entry = {{"self_load", problem.self_load},
                                {"input_capacitance_ff", unit * 1e15},
                                {"least_delay", design_json(least)},
                                {"energy_limit_units", (1 - problem.energy_cut) * least.energy}};
        std::printf("size %s: least delay %.4g ps at E %.4g fJ\n", flavour.c_str(), least.delay * 1e12,
                    least.energy * unit * 1e15);
        for (auto mode : {Mode::sizes, Mode::supply, Mode::both}) {
            auto design = size_chain(fitted.chain, problem, mode);
            entry[mode_name(mode)] = design_json(design);
            if (!design.feasible) refused += " " + flavour + "/" + mode_name(mode);
            if (design.feasible)
                std::printf("size %s, %s: %.4g ps (%+.2f%%) at %.4g V, E %.4g fJ\n", flavour.c_str(), mode_name(mode),
                            design.delay * 1e12, 100 * design.penalty, design.vdd, design.energy * unit * 1e15);
            else
                std::printf("size %s, %s: no design, %s\n", flavour.c_str(), mode_name(mode), design.note.c_str());
        }
        flavours[flavour] = entry;
    }
    nlohmann::json problem_json = {{"name", base.name},         {"stages", base.stages},
                                   {"branching", base.branching}, {"driver_fanout", base.driver_fanout},
                                   {"load", base.load},           {"reference_vdd", base.reference_vdd},
                                   {"energy_cut", base.energy_cut}};
    std::string path = corner_path(designs_file(request.paths.build, problem_path), corner);
    record.set("corner", corner);
    write_file(path, nlohmann::json({{"run_id", record.run_id()}, {"corner", corner}, {"problem", problem_json},
                                     {"flavours", flavours}})
                             .dump(1) + "\n");
    record.write_beside(path);
    std::printf("size: wrote %s\n", path.c_str());

    // The configured problem asks for a design in every mode, so a refusal fails the step
    if (!refused.empty()) throw Error("size: no design meets the energy limit for" + refused);
}

}  // namespace pifan::sizer
