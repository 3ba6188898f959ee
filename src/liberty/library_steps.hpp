// Characterisation and grid refinement steps
#pragma once

#include "characterize/config.hpp"
#include "common/paths.hpp"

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

// Liberty of every flavour and supply of the configuration, with the midpoint check.
// Cells that miss are left out and written to build/reports/misses.txt. Returns the
// number of cells left out.
int characterize_libraries(const CharacterizeRequest& request);

// Refines the grid of every cell at every supply and writes configs/grids
void refine_grids(const CharacterizeRequest& request);

}  // namespace pifan::liberty
