// Flow configuration and committed grids
#pragma once

#include "characterize/model.hpp"

#include <optional>
#include <map>
#include <string>
#include <vector>

namespace pifan::characterize {

struct FlowConfig {
    std::string path;
    std::string kit = "asap7";
    std::string corner = "tt";
    std::vector<std::string> flavours;      // R, L, SL
    std::vector<double> supplies;           // volts
    std::vector<std::string> cells;         // base names, as INVx1, in every flavour
    std::map<std::string, std::vector<std::string>> flavour_cells;   // more cells in one flavour
    std::string signoff;                    // the signoff configuration that judges these libraries, as pifan_ci

    // The cells of one flavour: the common ones, then that flavour's own
    std::vector<std::string> cells_of(const std::string& flavour) const;

    // Keeps the named flavours alone, in the configuration's order; a flavour that the
    // configuration does not hold fails
    void keep_flavours(const std::vector<std::string>& names);
};

// Reads configs/*.toml; an unknown key, a missing list or a bad value stops
FlowConfig read_config(const std::string& path);

// configs/grids/<corner>_<supply>/<cell>.toml
std::string grid_path(const std::string& grid_folder, const std::string& corner, double vdd, const std::string& cell);

// The committed grid of a cell, or nothing when there is no file
std::optional<Grid> read_grid(const std::string& path);

// Writes a grid file with a note naming its generator and run
void write_grid(const std::string& path, const Grid& grid, const std::string& note);

}  // namespace pifan::characterize
