// Flow configuration and committed grids
#include "characterize/config.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "common/toml_file.hpp"

#include <toml++/toml.hpp>

#include <algorithm>
#include <filesystem>
#include <set>
#include <sstream>

namespace pifan::characterize {

FlowConfig read_config(const std::string& path) {
    auto table = read_toml(path);
    only_keys(table, {"kit", "corner", "flavours", "supplies", "cells", "flavour_cells", "signoff"}, path);
    FlowConfig config;
    config.path = path;
    if (auto kit = table["kit"].value<std::string>()) config.kit = *kit;
    else throw Error(path + ": kit is missing");
    if (auto corner = table["corner"].value<std::string>()) config.corner = *corner;
    else throw Error(path + ": corner is missing");
    config.flavours = names(table, "flavours", path);
    config.supplies = positive_numbers(table, "supplies", path);
    config.cells = names(table, "cells", path);
    if (table.contains("signoff")) {
        auto signoff = table["signoff"].value<std::string>();
        if (!signoff || signoff->empty() ||
            signoff->find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_-") != std::string::npos)
            throw Error(path + ": signoff must name a signoff configuration, as \"pifan_ci\"");
        config.signoff = *signoff;
    }
    if (table.contains("flavour_cells")) {
        auto* more = table["flavour_cells"].as_table();
        if (!more) throw Error(path + ": flavour_cells must be a table of lists by flavour");
        for (auto& [key, value] : *more) {
            std::string flavour(key.str());
            if (std::find(config.flavours.begin(), config.flavours.end(), flavour) == config.flavours.end())
                throw Error(path + ": flavour_cells names " + flavour + ", which is not in flavours");
            config.flavour_cells[flavour] = names(*more, flavour, path);
        }
    }
    return config;
}

std::vector<std::string> FlowConfig::cells_of(const std::string& flavour) const {
    std::vector<std::string> out = cells;
    auto more = flavour_cells.find(flavour);
    if (more != flavour_cells.end())
        for (auto& cell : more->second)
            if (std::find(out.begin(), out.end(), cell) == out.end()) out.push_back(cell);
    return out;
}

void FlowConfig::keep_flavours(const std::vector<std::string>& names) {
    for (auto& name : names)
        if (std::find(flavours.begin(), flavours.end(), name) == flavours.end())
            throw Error(path + ": holds no flavour " + name);
    std::vector<std::string> kept;
    for (auto& flavour : flavours)
        if (std::find(names.begin(), names.end(), flavour) != names.end()) kept.push_back(flavour);
    flavours = kept;
}

std::string grid_path(const std::string& grid_folder, const std::string& corner, double vdd, const std::string& cell) {
    return grid_folder + "/" + corner + "_" + supply_tag(vdd) + "/" + cell + ".toml";
}

std::optional<Grid> read_grid(const std::string& path) {
    if (!std::filesystem::exists(path)) return std::nullopt;
    auto table = read_toml(path);
    only_keys(table, {"slews_ps", "loads_ff"}, path);
    Grid grid{positive_numbers(table, "slews_ps", path), positive_numbers(table, "loads_ff", path)};
    for (auto* axis : {&grid.slews_ps, &grid.loads_ff}) {
        if (axis->size() < 2) throw Error(path + ": a grid axis needs two points or more");
        if (!std::is_sorted(axis->begin(), axis->end()) ||
            std::adjacent_find(axis->begin(), axis->end()) != axis->end())
            throw Error(path + ": grid indices must rise");
    }
    return grid;
}

void write_grid(const std::string& path, const Grid& grid, const std::string& note) {
    auto row = [](const std::vector<double>& values) {
        std::string text;
        for (double value : values) text += (text.empty() ? "" : ", ") + format_number(value);
        return "[" + text + "]";
    };
    std::string text;
    for (auto& line : split(note, '\n')) text += "# " + line + "\n";
    text += "slews_ps = " + row(grid.slews_ps) + "\n";
    text += "loads_ff = " + row(grid.loads_ff) + "\n";
    write_file(path, text);
}

}  // namespace pifan::characterize
