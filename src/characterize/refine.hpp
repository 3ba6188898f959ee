// Grid refinement for the interpolation bound
#pragma once

#include "characterize/midpoints.hpp"
#include "characterize/model.hpp"

#include <string>
#include <vector>

namespace pifan::characterize {

// Start grid with `inserted` points evenly spaced inside every interval
Grid dense_grid(const Grid& start, int inserted = 3);

// Picks points of the dense grid until bilinear interpolation of every table on the
// picked points meets the interpolation bound at every dense point. An interval
// that misses gets the dense point nearest its middle. Each table lies on the dense
// grid; `start` must be a subset of it. Lines of `log` say what was inserted and why.
Grid refine_grid(const std::vector<const Table2*>& dense, const Grid& start, std::vector<std::string>* log = nullptr);

// The refined grid meets the bound at the dense points, but the centre of an interval that
// refinement split, as 65 ps between 60 and 70 ps, is no dense point. Characterisation
// checks every such centre, so the grid step checks them too: each missed centre (error
// over bound above 1) splits its slew and its load interval at that centre. A centre that
// lies inside no interval of the grid fails. Lines of `log` name the splits.
Grid split_missed_centres(const Grid& grid, const std::vector<MidpointResult>& centres,
                          std::vector<std::string>* log = nullptr);

// Rounds of centre checks in the grid step before a cell's grid is written as it stands
// (characterisation then leaves out a cell that still misses)
constexpr int kCentreRounds = 3;

}  // namespace pifan::characterize
