// Characterisation and grid refinement steps
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"
#include "kit/kit.hpp"

#include <string>
#include <vector>

namespace pifan::liberty {

struct CharacterizeRequest {
    characterize::FlowConfig config;
    Paths paths;
    int jobs = 0;
    bool kit_grid = false;                 // the kit's own grid, ignoring configs/grids
    std::vector<std::string> only_cells;   // base names; empty for every cell of the config
    std::string generator;                 // command line, for the record
};

// The signoff corner of a supply: the kit corner's name at its own supply, as tt, and the name
// with the supply's tag at another, as tt_0p80v
std::string signoff_corner_name(const kit::Corner& corner, double vdd);

// The pending key of a cell left out of the library of one supply, as
// pifan:liberty:NOR3xp33_ASAP7_75t_R/tt_0p80v/present
std::string left_out_key(const std::string& signoff, const kit::Corner& corner, double vdd, const std::string& cell);

// Liberty of every flavour and supply of the configuration, with the midpoint check.
// Cells that miss are left out and written to build/reports/misses.CORNER.txt. Returns the
// number of cells left out. A configuration that names no signoff configuration fails
// before any run, since a cell left out would have no pending key.
int characterize_libraries(const CharacterizeRequest& request);

// Refines the grid of every cell at every supply and writes configs/grids
void refine_grids(const CharacterizeRequest& request);

}  // namespace pifan::liberty
