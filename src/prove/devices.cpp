// Device tables against ngspice DC
#include "prove/devices.hpp"

#include "common/error.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "device/library.hpp"
#include "device/sweep.hpp"
#include "spice/deck.hpp"
#include "spice/ngspice.hpp"
#include "spice/raw.hpp"

#include <nlohmann/json.hpp>

#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <random>

namespace pifan::prove {

namespace {

struct Bias {
    double vgs, vds, vbs;   // stored frame
};

// Draw one coordinate at least 1 mV from every grid line of the axis
double draw_off_grid(const device::Axis& axis, std::mt19937_64& random) {
    if (!(axis.step > 2e-3)) throw Error("prove devices: grid step of " + format_number(axis.step) + " V leaves no off-grid room");
    std::uniform_real_distribution<double> uniform(axis.start, axis.end());
    while (true) {
        double x = uniform(random);
        double u = (x - axis.start) / axis.step;
        if (std::abs(u - std::round(u)) * axis.step >= 1e-3) return x;
    }
}

std::vector<Bias> draw_biases(const device::Grid& grid, int count, unsigned seed) {
    std::mt19937_64 random(seed);
    std::vector<Bias> biases;
    for (int i = 0; i < count; ++i) {
        double vgs = draw_off_grid(grid.vgs, random);
        double vds = draw_off_grid(grid.vds, random);
        double vbs = draw_off_grid(grid.vbs, random);
        biases.push_back({vgs, vds, vbs});
    }
    return biases;
}

std::string number_or_text(double value) { return std::isfinite(value) ? format_number(value) : "inf"; }

nlohmann::json json_number(double value) {
    if (std::isfinite(value)) return value;
    return "inf";
}

struct Reference {
    std::array<double, device::kQuantities> value;   // stored frame
};

// Run every bias as its own instance in one operating point
std::vector<Reference> run_points(const std::string& model, int polarity, const kit::Corner& corner,
                                  const std::string& model_card, const std::string& osdi,
                                  const std::vector<Bias>& biases, const std::string& deck_template,
                                  const std::string& run_folder) {
    std::string instances, saves;
    for (size_t k = 0; k < biases.size(); ++k) {
        std::string n = std::to_string(k);
        const Bias& b = biases[k];
        instances += "vd" + n + " d" + n + " 0 " + format_number(polarity * b.vds) + "\n";
        instances += "vg" + n + " g" + n + " 0 " + format_number(polarity * b.vgs) + "\n";
        instances += "vs" + n + " s" + n + " 0 0\n";
        instances += "vb" + n + " b" + n + " 0 " + format_number(polarity * b.vbs) + "\n";
        instances += "nx" + n + " d" + n + " g" + n + " s" + n + " b" + n + " " + model +
                     " l=20n nfin=" + std::to_string(device::kReferenceFins) + "\n";
        saves += ".save @nx" + n + "[qg] @nx" + n + "[qd] @nx" + n + "[qs] @nx" + n + "[qb] vd" + n + "#branch vg" +
                 n + "#branch vs" + n + "#branch vb" + n + "#branch\n";
    }
    const std::string raw_name = "points.raw";
    std::string deck = spice::render_file(deck_template, {{"device", model},
                                                          {"temp", format_number(corner.temp_c)},
                                                          {"model_card", model_card},
                                                          {"instances", instances},
                                                          {"saves", saves},
                                                          {"raw_file", raw_name}});
    std::filesystem::remove(run_folder + "/" + raw_name);
    auto run = spice::run_ngspice(run_folder, "device_points.sp", deck, osdi);
    auto plots = spice::read_raw(run.folder + "/" + raw_name);
    if (plots.size() != 1 || plots[0].points() != 1)
        throw Error("device points of " + model + ": expected one operating point in " + run.folder + "/" + raw_name);

    std::vector<Reference> references(biases.size());
    const auto& plot = plots[0];
    const char* sources[4] = {"vd", "vg", "vs", "vb"};
    const char* charges[4] = {"qg", "qd", "qs", "qb"};
    for (size_t k = 0; k < biases.size(); ++k) {
        std::string n = std::to_string(k);
        for (int t = 0; t < 4; ++t) {
            // A branch current flows into the source's + node, so the terminal current is its negative
            references[k].value[device::kId + t] =
                -polarity * plot.column(sources[t] + n + "#branch")[0] / device::kReferenceFins;
            references[k].value[device::kQg + t] =
                polarity * plot.column("@nx" + n + "[" + charges[t] + "]")[0] / device::kReferenceFins;
        }
    }
    return references;
}

}  // namespace

double device_bound(double reference, double scale, bool charge) {
    double magnitude = std::abs(reference);
    if (charge || magnitude > 0.01 * std::abs(scale)) return 0.005 * std::abs(scale);
    return std::max(0.05 * magnitude, kCurrentResolution);
}

DeviceCheck worst_point(const std::string& device, const std::string& quantity,
                        const std::vector<DevicePoint>& points) {
    DeviceCheck check;
    check.device = device;
    check.quantity = quantity;
    check.points = static_cast<int>(points.size());
    check.worst_ratio = -1;
    for (const auto& point : points) {
        double ratio;
        if (point.bound > 0)
            ratio = point.error / point.bound;
        else
            ratio = point.error > 0 || std::isnan(point.error) ? std::numeric_limits<double>::infinity() : 0.0;
        if (std::isnan(ratio)) ratio = std::numeric_limits<double>::infinity();
        if (ratio > check.worst_ratio) {
            check.worst_ratio = ratio;
            check.worst_error = point.error;
            check.worst_bound = point.bound;
            check.vgs = point.vgs;
            check.vds = point.vds;
            check.vbs = point.vbs;
        }
    }
    if (points.empty()) check.worst_ratio = std::numeric_limits<double>::infinity();
    return check;
}

bool DeviceReport::passed() const {
    if (checks.empty()) return false;
    for (const auto& check : checks)
        if (check.points <= 0 || !(check.worst_ratio <= 1.0)) return false;
    return true;
}

DeviceReport prove_devices(const kit::Kit& kit, const std::string& table_folder,
                           const std::vector<std::string>& flavour_names, const std::string& corner_name,
                           const std::string& deck_template, const std::string& run_folder,
                           const std::string& report_folder, int points, unsigned seed) {
    if (flavour_names.empty()) throw Error("prove devices: no flavours given");
    if (points < 1) throw Error("prove devices: needs at least one drawn point");
    const kit::Corner& corner = kit::corner(corner_name);
    std::string model_card = kit.model_card(corner);
    std::string osdi = kit.osdi();

    DeviceReport report;
    nlohmann::json tables = nlohmann::json::array();
    Provenance record("prove-devices");
    record.add_input("model_card", model_card);
    record.add_input("osdi", osdi);
    record.add_input("deck_template", deck_template);

    for (const auto& flavour_name : flavour_names) {
        const kit::Flavour& flavour = kit::flavour(flavour_name);
        device::DeviceSet set = device::load_flavour(table_folder, corner, flavour);

        // The model comes from the flavour's slot, never from the file, so swapped tables show
        struct Slot {
            std::string model;
            int polarity;
            const device::Table* table;
        };
        for (const Slot& slot : {Slot{flavour.nmos, 1, &set.n}, Slot{flavour.pmos, -1, &set.p}}) {
            const device::Table& table = *slot.table;
            record.add_input("table", device::table_path(table_folder, corner, slot.model));

            // Drawn biases, then the stacked bias, then the on-bias for the scales
            std::vector<Bias> biases = draw_biases(table.grid(), points, seed);
            double vdd = corner.kit_vdd;
            biases.push_back({-vdd, -vdd, -vdd});
            biases.push_back({vdd, vdd, 0.0});
            const size_t checked = biases.size() - 1;

            std::printf("prove devices: %s, %zu biases in ngspice\n", slot.model.c_str(), checked);
            std::fflush(stdout);
            auto references = run_points(slot.model, slot.polarity, corner, model_card, osdi, biases, deck_template,
                                         run_folder + "/" + slot.model);
            double on_current = std::abs(references.back().value[device::kId]);
            double on_charge = std::abs(references.back().value[device::kQg]);
            if (!(on_current > 0) || !(on_charge > 0))
                throw Error("prove devices: " + slot.model + " has no on-current or on-charge at vgs=vds=" +
                            format_number(vdd) + " V");

            nlohmann::json table_json = {{"device", slot.model},
                                         {"on_current_a", on_current},
                                         {"on_charge_c", on_charge},
                                         {"quantities", nlohmann::json::array()}};
            for (int q = 0; q < device::kQuantities; ++q) {
                double scale = q < device::kQg ? on_current : on_charge;
                std::vector<DevicePoint> checks, scale_rule, value_rule;
                nlohmann::json misses = nlohmann::json::array();
                double floor_needed = 0;
                for (size_t k = 0; k < checked; ++k) {
                    const Bias& b = biases[k];
                    double value = table.eval(b.vgs, b.vds, b.vbs).value[q];
                    double reference = references[k].value[q];
                    DevicePoint point;
                    point.error = std::abs(value - reference);
                    bool charge = q >= device::kQg;
                    point.bound = device_bound(reference, scale, charge);
                    point.vgs = slot.polarity * b.vgs;
                    point.vds = slot.polarity * b.vds;
                    point.vbs = slot.polarity * b.vbs;
                    checks.push_back(point);
                    bool relative = !charge && std::abs(reference) <= 0.01 * scale;
                    (relative ? value_rule : scale_rule).push_back(point);
                    if (!(point.error <= point.bound)) {
                        if (relative) floor_needed = std::max(floor_needed, point.error);
                        misses.push_back({{"vgs", point.vgs}, {"vds", point.vds}, {"vbs", point.vbs},
                                          {"ngspice", slot.polarity * reference}, {"table", slot.polarity * value},
                                          {"error", point.error}, {"bound", point.bound},
                                          {"rule", relative ? "5% of the value" : "0.5% of the scale"}});
                    }
                }
                DeviceCheck check = worst_point(slot.model, device::quantity_name(q), checks);
                report.checks.push_back(check);
                nlohmann::json entry = {{"quantity", check.quantity},
                                        {"points", check.points},
                                        {"scale", scale},
                                        {"worst_error", check.worst_error},
                                        {"worst_bound", check.worst_bound},
                                        {"worst_ratio", json_number(check.worst_ratio)},
                                        {"worst_bias", {{"vgs", check.vgs}, {"vds", check.vds}, {"vbs", check.vbs}}},
                                        {"passed", check.worst_ratio <= 1.0},
                                        {"misses", misses}};
                // The worst of each side of the knee, so a miss below it cannot hide the margin above
                for (const auto& [key, side] : {std::pair<const char*, const std::vector<DevicePoint>*>{
                                                    "scale_rule", &scale_rule},
                                                {"value_rule", &value_rule}}) {
                    if (side->empty()) continue;
                    DeviceCheck worst = worst_point(slot.model, check.quantity, *side);
                    entry[key] = {{"points", worst.points},
                                  {"worst_error", worst.worst_error},
                                  {"worst_bound", worst.worst_bound},
                                  {"worst_ratio", json_number(worst.worst_ratio)},
                                  {"worst_bias", {{"vgs", worst.vgs}, {"vds", worst.vds}, {"vbs", worst.vbs}}}};
                }
                if (!misses.empty()) entry["floor_needed"] = floor_needed;
                table_json["quantities"].push_back(entry);
            }
            tables.push_back(table_json);
        }
    }

    // Text table, one row per table and quantity
    std::string text = "Device tables against ngspice DC at " + corner.name + " (" + format_number(corner.temp_c) +
                       " C), " + std::to_string(points) + " drawn biases and the stacked bias, seed " +
                       std::to_string(seed) + "\nBias columns are in the device frame.\n\n";
    char line[256];
    std::snprintf(line, sizeof line, "%-10s %-3s %6s %12s %12s %8s %8s %8s %8s  %s\n", "table", "qty", "points",
                  "worst error", "bound", "ratio", "vgs", "vds", "vbs", "result");
    text += line;
    for (const auto& check : report.checks) {
        std::snprintf(line, sizeof line, "%-10s %-3s %6d %12.4g %12.4g %8s %8.4f %8.4f %8.4f  %s\n",
                      check.device.c_str(), check.quantity.c_str(), check.points, check.worst_error,
                      check.worst_bound, number_or_text(std::round(check.worst_ratio * 1e4) / 1e4).c_str(),
                      check.vgs, check.vds, check.vbs, check.worst_ratio <= 1.0 ? "pass" : "MISS");
        text += line;
    }
    // Misses below the knee, with the absolute floor that would have covered them
    std::string below;
    for (const auto& table_json : tables)
        for (const auto& entry : table_json["quantities"]) {
            if (!entry.contains("floor_needed")) continue;
            double largest = 0;
            for (const auto& miss : entry["misses"])
                if (miss["rule"] == "5% of the value") largest = std::max(largest, std::abs(miss["ngspice"].get<double>()));
            std::snprintf(line, sizeof line, "%-10s %-3s %6zu %14.4g %14.4g\n",
                          table_json["device"].get<std::string>().c_str(), entry["quantity"].get<std::string>().c_str(),
                          entry["misses"].size(), largest, entry["floor_needed"].get<double>());
            below += line;
        }
    if (!below.empty()) {
        std::snprintf(line, sizeof line, "%-10s %-3s %6s %14s %14s\n", "table", "qty", "misses", "largest value",
                      "floor needed");
        text += "\nMisses under the 5% rule, the largest |ngspice| value among them, and the absolute\n"
                "floor on the bound that would have covered them (every miss is listed in the JSON report)\n\n" +
                std::string(line) + below;
    }
    text += std::string("\nResult: ") + (report.passed() ? "pass" : "FAIL") + "\n";

    nlohmann::json json = {{"run_id", record.run_id()},
                           {"corner", corner.name},
                           {"temp_c", corner.temp_c},
                           {"seed", seed},
                           {"drawn_points", points},
                           {"bound_rule",
                            "currents: 0.5% of |id| at vgs=vds=supply, vbs=0 where |ngspice| exceeds 1% of it, else "
                            "5% of |ngspice| and never below 1e-14 A (the reference's resolution); charges: 0.5% of "
                            "|qg| at that bias"},
                           {"tables", tables},
                           {"passed", report.passed()}};
    std::string json_path = report_folder + "/devices." + corner.name + ".json";
    write_file(report_folder + "/devices." + corner.name + ".txt", text);
    write_file(json_path, json.dump(2) + "\n");
    record.set("corner", corner.name);
    record.set("seed", seed);
    record.set("passed", report.passed());
    record.write_beside(json_path);
    std::fputs(text.c_str(), stdout);
    std::fflush(stdout);
    return report;
}

}  // namespace pifan::prove
