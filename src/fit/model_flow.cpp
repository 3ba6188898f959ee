// First-order model flow: configuration and figures
#include "fit/model_flow.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "common/toml_file.hpp"
#include "device/sweep.hpp"
#include "kit/kit.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

namespace pifan::fit {

ModelConfig read_model_config(const std::string& path) {
    auto table = read_toml(path);
    only_keys(table,
              {"reference", "flavours", "nominal_vdd", "fanouts", "held_out_fanouts", "supply_fanout",
               "supplies", "held_out_supplies", "chain_driver_fanouts", "chain_fanouts", "chain_load_fanouts",
               "chain_supplies", "chain_supply_fanouts", "chain_neighbour_ratio"},
              path);

    ModelConfig config;
    config.path = path;
    auto text = [&](const char* key) {
        auto value = table[key].value<std::string>();
        if (!value) throw Error(path + ": " + key + " is missing");
        return *value;
    };
    config.reference = text("reference");
    auto flavours = table["flavours"].as_array();
    if (!flavours || flavours->empty()) throw Error(path + ": flavours must be a list that is not empty");
    for (auto& item : *flavours) config.flavours.push_back(item.value<std::string>().value_or(""));
    auto nominal = table["nominal_vdd"].value<double>();
    auto fanout = table["supply_fanout"].value<int64_t>();
    if (!nominal || !fanout) throw Error(path + ": nominal_vdd and supply_fanout are needed");
    config.nominal_vdd = *nominal;
    config.supply_fanout = static_cast<int>(*fanout);
    config.fanouts = positive_numbers(table, "fanouts", path);
    config.held_out_fanouts = positive_numbers(table, "held_out_fanouts", path);
    config.supplies = positive_numbers(table, "supplies", path);
    config.held_out_supplies = positive_numbers(table, "held_out_supplies", path);
    config.chain_driver_fanouts = positive_numbers(table, "chain_driver_fanouts", path);
    config.chain_fanouts = positive_numbers(table, "chain_fanouts", path);
    config.chain_load_fanouts = positive_numbers(table, "chain_load_fanouts", path);
    config.chain_supplies = positive_numbers(table, "chain_supplies", path);
    config.chain_supply_fanouts = positive_numbers(table, "chain_supply_fanouts", path);
    auto ratio = table["chain_neighbour_ratio"].value<double>();
    if (!ratio || !(*ratio >= 1)) throw Error(path + ": chain_neighbour_ratio must be a number of at least 1");
    config.chain_neighbour_ratio = *ratio;
    for (double v : config.chain_supplies)
        if (std::abs(v - config.nominal_vdd) < 1e-9)
            throw Error(path + ": chain_supplies repeats the nominal supply, whose sweep is the full one");
    for (auto* list : {&config.chain_driver_fanouts, &config.chain_fanouts, &config.chain_load_fanouts,
                       &config.chain_supply_fanouts})
        for (double f : *list)
            if (!(f > 0)) throw Error(path + ": a chain fanout of " + format_number(f) + " is not positive");

    // Held-out points must be points that no fit uses
    for (double f : config.held_out_fanouts)
        if (std::find(config.fanouts.begin(), config.fanouts.end(), f) != config.fanouts.end())
            throw Error(path + ": fanout " + format_number(f) + " is both trained on and held out");
    for (double v : config.held_out_supplies)
        for (double w : config.supplies)
            if (std::abs(v - w) < 1e-9) throw Error(path + ": supply " + format_number(v) + " is both trained on and held out");
    for (double f : config.fanouts)
        if (f != std::floor(f)) throw Error(path + ": fanout " + format_number(f) + " is not a whole number");
    for (double f : config.held_out_fanouts)
        if (f != std::floor(f)) throw Error(path + ": fanout " + format_number(f) + " is not a whole number");
    return config;
}

std::vector<std::string> flavours_at_corner(const std::vector<std::string>& held, const std::string& corner,
                                            const std::vector<std::string>& wanted, const std::string& path) {
    kit::corner(corner);
    if (wanted.empty()) throw Error(path + ": no flavour to run at " + corner);
    for (auto& flavour : wanted)
        if (std::find(held.begin(), held.end(), flavour) == held.end())
            throw Error(path + " holds no flavour " + flavour + " to run at " + corner);
    return wanted;
}

ModelConfig at_corner(ModelConfig config, const std::string& corner, const std::vector<std::string>& flavours) {
    config.flavours = flavours_at_corner(config.flavours, corner, flavours, config.path);
    config.corner = corner;
    return config;
}

std::string gamma_text(double gamma, const InverterCapacitance& capacitance) {
    if (!(capacitance.input > 0)) throw Error("gamma: no input capacitance");
    std::ostringstream out;
    out.precision(4);
    out << "gamma " << gamma << " beside C_out/C_in " << capacitance.output / capacitance.input << " ("
        << capacitance.output * 1e15 << " fF over " << capacitance.input * 1e15 << " fF)";
    return out.str();
}

void record_tables(Provenance& record, const std::string& corner, const std::vector<std::string>& flavours,
                   const std::string& tables_folder) {
    auto kit_corner = kit::corner(corner);
    for (auto& name : flavours) {
        auto& flavour = kit::flavour(name);
        for (auto& device : {flavour.nmos, flavour.pmos})
            record.add_upstream("table " + device,
                                Provenance::record_path(device::table_path(tables_folder, kit_corner, device)));
    }
}

}  // namespace pifan::fit
