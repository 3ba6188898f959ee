// Errors of the prove steps as shares of their bounds
#include "report/prove_errors.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <sstream>

namespace pifan::report {

Errors read_prove_ratios(const std::string& json_path, std::vector<Sample>* outside) {
    if (!std::filesystem::exists(json_path)) throw Error(json_path + " is missing");
    nlohmann::json report;
    try {
        report = nlohmann::json::parse(read_file(json_path));
    } catch (const nlohmann::json::exception& error) {
        throw Error(json_path + " is not JSON: " + error.what());
    }

    // Every figure under the key, labelled by the library, path, cell or chain beside it and its place.
    // An object marked "gate": false and everything in it goes to the points outside the gate.
    std::vector<Sample> apart;
    auto collect = [&](const std::string& wanted) {
        Errors errors;
        errors.source = json_path;
        apart.clear();
        std::function<void(const nlohmann::json&, const std::string&, bool)> walk =
            [&](const nlohmann::json& node, const std::string& where, bool gate) {
                if (node.is_object()) {
                    if (node.contains("gate")) {
                        if (!node["gate"].is_boolean())
                            throw Error(json_path + ": " + where + "/gate is not true or false");
                        gate = gate && node["gate"].get<bool>();
                    }
                    std::string name;
                    for (auto key : {"library", "path", "cell", "chain", "device", "table", "input_edge"})
                        if (node.contains(key) && node[key].is_string())
                            name += (name.empty() ? "" : " ") + node[key].get<std::string>();
                    for (auto& [key, value] : node.items()) {
                        if (key == wanted) {
                            if (!value.is_number() || !std::isfinite(value.get<double>()))
                                throw Error(json_path + ": " + where + "/" + key + " is not a number");
                            Sample sample{name.empty() ? where : name + " (" + where + ")", 100 * value.get<double>()};
                            (gate ? errors.samples : apart).push_back(sample);
                            continue;
                        }
                        walk(value, where + "/" + key, gate);
                    }
                } else if (node.is_array()) {
                    for (size_t k = 0; k < node.size(); ++k) walk(node[k], where + "/" + std::to_string(k), gate);
                }
            };
        walk(report, "", true);
        return errors;
    };

    // A step that keeps its points is read by them; the worst of a group stands only where no point is kept
    auto errors = collect("ratio");
    if (errors.samples.empty() && apart.empty()) errors = collect("worst_ratio");
    if (errors.samples.empty()) throw Error(json_path + " holds no ratio of an error to its bound in a gate");
    if (outside) *outside = apart;
    return errors;
}

std::string prove_run(const std::string& json_path) {
    auto report = nlohmann::json::parse(read_file(json_path));
    if (!report.contains("run_id") || !report["run_id"].is_string())
        throw Error(json_path + " names no run (run_id)");
    return report["run_id"].get<std::string>();
}

std::string prove_section(const std::vector<ProveStep>& steps, const std::string& folder) {
    if (steps.empty()) throw Error("prove section: no step");
    std::ostringstream text;
    text << "## Prove steps\n\nEach figure is a point's error as a share of its own bound, from the step's JSON "
            "report (every value under `ratio`, or under `worst_ratio` where a step keeps only the worst of each "
            "group). Each step holds the flavours of the run together, and each entry is labelled by its library, "
            "path, cell or chain and its input edge where the report gives them. A value "
            "exactly on a bin edge is counted in the bin above it, so the overflow holds every point at or past its "
            "bound. Points of a row marked `\"gate\": false` decide nothing, so they are listed below their step's "
            "histogram and not binned.\n\n";
    for (auto& step : steps) {
        std::vector<Sample> outside;
        auto errors = read_prove_ratios(step.json_path, &outside);
        auto histogram = make_histogram(errors.samples, Binning{0, 10, 10});
        std::string stem = "prove_" + lower(step.name);
        for (auto& c : stem)
            if (c == ' ') c = '_';
        draw_png(histogram, step.name + ": error in percent of its bound", folder, stem);
        text << "### " << step.name << "\n\nFrom `" << step.json_path << "`, run " << prove_run(step.json_path)
             << ".\n\n```text\n"
             << format_summary(histogram) << "\n\n" << format_table(histogram) << "```\n\n![" << step.name << "]("
             << stem << ".png)\n\n";
        if (!outside.empty()) {
            text << "Outside the gate:\n\n| Point | Error in percent of its bound |\n|---|---|\n";
            char figure[32];
            for (auto& sample : outside) {
                std::snprintf(figure, sizeof figure, "%.1f%%", sample.error_pct);
                text << "| " << sample.label << " | " << figure << " |\n";
            }
            text << "\n";
        }
    }
    return text.str();
}

}  // namespace pifan::report

namespace pifan::report {

std::string cell_suffix_of(const std::string& library) {
    auto last = library.rfind('_');
    std::string flavour = last == std::string::npos ? "" : library.substr(last + 1);
    if (flavour != "R" && flavour != "L" && flavour != "SL")
        throw Error("library " + library + " names no flavour R, L or SL after its last underscore");
    return "_75t_" + flavour;
}

std::string kit_corner_of(const std::string& library) {
    const std::string prefix = "pifan_";
    auto end = library.find('_', prefix.size());
    if (library.compare(0, prefix.size(), prefix) != 0 || end == std::string::npos || end == prefix.size())
        throw Error("library " + library + " names no corner after pifan_");
    return library.substr(prefix.size(), end - prefix.size());
}

std::vector<ProveStep> corner_steps(const std::vector<LibraryCorner>& libraries, const std::string& reports_folder) {
    std::vector<std::string> corners;
    for (const auto& library : libraries) {
        std::string corner = kit_corner_of(library.library);
        if (std::find(corners.begin(), corners.end(), corner) == corners.end()) corners.push_back(corner);
    }
    std::vector<ProveStep> steps;
    for (const auto& corner : corners)
        for (auto [name, file] : {std::pair<std::string, std::string>{"prove devices", "prove_devices/devices"},
                                  {"prove power", "prove_power/power"},
                                  {"prove paths", "prove_paths/paths"}})
            steps.push_back({name + " at " + corner, reports_folder + "/" + file + "." + corner + ".json"});
    return steps;
}

std::string write_error_report(const ErrorReportRequest& request) {
    if (request.libraries.empty()) throw Error("error report: no library");
    std::filesystem::create_directories(request.output_folder);
    std::string text = "# Errors of the libraries and the prove steps\n\nGenerated by `pifan report histograms` from "
                       "the signoff run in `" + request.run_folder + "` and the prove reports named below. Do not edit: "
                       "rerun the command after the run.\n\n";
    for (const auto& library : request.libraries) {
        SectionRequest section;
        section.report_path = request.run_folder + "/report.json";
        section.reference_path = request.run_folder + "/models/reference." + library.corner + ".csv";
        section.corner = library.corner;
        section.unlike_kit = library.unlike_kit;
        section.library = library.library;
        section.cell_suffix = cell_suffix_of(library.library);
        section.output_folder = request.output_folder;
        text += library_section(section) + "\n";
    }
    text += prove_section(request.steps, request.output_folder);
    std::string path = request.output_folder + "/errors.md";
    write_file(path, text);
    return path;
}

}  // namespace pifan::report
