// Multiple-input switching configuration
#include "mis/config.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "common/toml_file.hpp"
#include "mis/range.hpp"

#include <algorithm>
#include <cmath>

namespace pifan::mis {

namespace {

measure::Edge edge_of(const std::string& text, const std::string& where) {
    if (text == "rise") return measure::Edge::rise;
    if (text == "fall") return measure::Edge::fall;
    throw Error(where + ": edge '" + text + "' is neither rise nor fall");
}

std::vector<std::string> name_list(const toml::node* node, const std::string& where) {
    auto array = node ? node->as_array() : nullptr;
    if (!array || array->empty()) throw Error(where + " must be a list of names that is not empty");
    std::vector<std::string> out;
    for (auto& item : *array) {
        auto text = item.value<std::string>();
        if (!text || text->empty()) throw Error(where + " holds something that is not a name");
        out.push_back(*text);
    }
    return out;
}

double positive(const toml::node* node, const std::string& where) {
    auto value = node ? node->value<double>() : std::nullopt;
    if (!value || !(*value > 0)) throw Error(where + " is not a positive number");
    return *value;
}

}  // namespace

void MisConfig::keep(const std::vector<std::string>& only_cells, const std::vector<std::string>& only_flavours) {
    if (!only_cells.empty()) {
        std::vector<CellSets> kept;
        for (auto& name : only_cells) {
            auto found = std::find_if(cells.begin(), cells.end(), [&](const CellSets& c) { return c.cell == name; });
            if (found == cells.end()) throw Error(path + " has no cell " + name);
            kept.push_back(*found);
        }
        cells = kept;
    }
    if (!only_flavours.empty()) {
        for (auto& name : only_flavours)
            if (std::find(flavours.begin(), flavours.end(), name) == flavours.end())
                throw Error(path + " has no flavour " + name);
        std::vector<std::string> kept;
        for (auto& flavour : flavours)
            if (std::find(only_flavours.begin(), only_flavours.end(), flavour) != only_flavours.end())
                kept.push_back(flavour);
        flavours = kept;
    }
    std::vector<ProofCase> kept_cases;
    for (auto& proof : cases) {
        bool cell = std::any_of(cells.begin(), cells.end(), [&](const CellSets& c) { return c.cell == proof.cell; });
        bool flavour = std::find(flavours.begin(), flavours.end(), proof.flavour) != flavours.end();
        if (cell && flavour) kept_cases.push_back(proof);
    }
    cases = kept_cases;
}

MisConfig read_mis_config(const std::string& path) {
    auto table = read_toml(path);
    only_keys(table, {"corner", "vdd", "flavours", "skew_samples", "held_out_points", "held_out_fractions", "cell", "case"},
              path);
    MisConfig config;
    config.path = path;
    auto corner = table["corner"].value<std::string>();
    auto vdd = table["vdd"].value<double>();
    auto samples = table["skew_samples"].value<int64_t>();
    if (!corner || !vdd || !samples) throw Error(path + ": corner, vdd and skew_samples are needed");
    config.corner = *corner;
    config.vdd = *vdd;
    config.skew_samples = static_cast<int>(*samples);
    auto u = skew_samples(config.skew_samples);
    config.flavours = names(table, "flavours", path);

    // Cells and their sets
    auto cells = table["cell"].as_array();
    if (!cells || cells->empty()) throw Error(path + ": no [[cell]] is given");
    for (auto& node : *cells) {
        auto entry = node.as_table();
        if (!entry) throw Error(path + ": [[cell]] is not a table");
        only_keys(*entry, {"name", "sets", "edges"}, path + " [[cell]]");
        CellSets cell;
        auto name = (*entry)["name"].value<std::string>();
        if (!name) throw Error(path + ": a [[cell]] has no name");
        cell.cell = *name;
        std::string where = path + " " + cell.cell;
        auto sets = (*entry)["sets"].as_array();
        if (!sets || sets->empty()) throw Error(where + ": sets must be a list of input lists");
        for (auto& set : *sets) {
            auto inputs = name_list(&set, where + " sets");
            if (inputs.size() < 2 || inputs.size() > 3) throw Error(where + ": a set has two or three inputs");
            cell.sets.push_back(inputs);
        }
        for (auto& edge : name_list((*entry)["edges"].node(), where + " edges")) cell.edges.push_back(edge_of(edge, where));
        config.cells.push_back(cell);
    }

    // Proof points, which no fit takes
    auto points = table["held_out_points"].as_array();
    if (!points || points->empty()) throw Error(path + ": held_out_points must be a list of [slew_ps, load_ff]");
    for (auto& node : *points) {
        auto pair = node.as_array();
        if (!pair || pair->size() != 2) throw Error(path + ": a held-out point is not [slew_ps, load_ff]");
        auto slew = (*pair)[0].value<double>(), load = (*pair)[1].value<double>();
        if (!slew || !load || !(*slew > 0) || !(*load > 0))
            throw Error(path + ": a held-out point holds something that is not a positive number");
        config.held_out_points.push_back({*slew * 1e-12, *load * 1e-15});
    }
    auto fractions = table["held_out_fractions"].as_array();
    if (!fractions || fractions->empty()) throw Error(path + ": held_out_fractions must be a list");
    for (auto& node : *fractions) {
        auto value = node.value<double>();
        if (!value || !(*value > -1 && *value < 1))
            throw Error(path + ": a held-out fraction lies outside -1 to 1");
        for (double sample : u)
            if (std::abs(sample - *value) < 1e-9)
                throw Error(path + ": held-out fraction " + format_number(*value) + " is a skew sample of the fit");
        config.held_out_fractions.push_back(*value);
    }

    // Named cases
    if (auto cases = table["case"].as_array()) {
        for (auto& node : *cases) {
            auto entry = node.as_table();
            if (!entry) throw Error(path + ": [[case]] is not a table");
            only_keys(*entry, {"cell", "flavour", "inputs", "edge", "slew_ps", "load_ff", "skew_ps", "skew_fraction"},
                      path + " [[case]]");
            ProofCase proof;
            auto cell = (*entry)["cell"].value<std::string>();
            auto flavour = (*entry)["flavour"].value<std::string>();
            auto edge = (*entry)["edge"].value<std::string>();
            auto skew = (*entry)["skew_ps"].value<double>();
            auto fraction = (*entry)["skew_fraction"].value<double>();
            if (!cell || !flavour || !edge || (!skew && !fraction))
                throw Error(path + ": a [[case]] needs cell, flavour, edge and skew_ps or skew_fraction");
            if (skew && fraction) throw Error(path + ": a [[case]] gives skew_ps and skew_fraction both");
            if (fraction && !(*fraction >= -1 && *fraction <= 1))
                throw Error(path + ": a [[case]]'s skew_fraction lies outside -1 to 1");
            proof.cell = *cell;
            proof.flavour = *flavour;
            std::string where = path + " case " + proof.cell;
            proof.inputs = name_list((*entry)["inputs"].node(), where + " inputs");
            proof.edge = edge_of(*edge, where);
            proof.slew = positive((*entry)["slew_ps"].node(), where + " slew_ps") * 1e-12;
            proof.load = positive((*entry)["load_ff"].node(), where + " load_ff") * 1e-15;
            proof.skew_in_range = fraction.has_value();
            proof.skew = fraction ? *fraction : *skew * 1e-12;
            auto owner = std::find_if(config.cells.begin(), config.cells.end(),
                                      [&](const CellSets& c) { return c.cell == proof.cell; });
            if (owner == config.cells.end() ||
                std::find(owner->sets.begin(), owner->sets.end(), proof.inputs) == owner->sets.end() ||
                std::find(owner->edges.begin(), owner->edges.end(), proof.edge) == owner->edges.end() ||
                std::find(config.flavours.begin(), config.flavours.end(), proof.flavour) == config.flavours.end())
                throw Error(where + ": the case's cell, set, edge or flavour is not in the configuration");
            config.cases.push_back(proof);
        }
    }
    return config;
}

std::vector<double> fit_points(const std::vector<double>& axis) {
    if (axis.size() < 3) throw Error("a grid axis of fewer than three points gives no three fit points");
    double middle = std::sqrt(axis.front() * axis.back());
    size_t best = 1;
    for (size_t k = 1; k + 1 < axis.size(); ++k)
        if (std::abs(std::log(axis[k] / middle)) < std::abs(std::log(axis[best] / middle))) best = k;
    return {axis.front(), axis[best], axis.back()};
}

}  // namespace pifan::mis
