// Written thresholds against the kit's header
#pragma once

#include "kit/liberty_reader.hpp"

#include <string>
#include <vector>

namespace pifan::liberty {

// Delay and slew thresholds and slew_derate_from_library, the keys that give a table's meaning
extern const std::vector<std::string> kThresholdKeys;

// One line for each threshold key whose value in `written` differs from the kit header's. A key
// missing from the written library is a difference; slew_derate_from_library takes Liberty's
// default of 1 where a header leaves it out. A value that is not a number, or a kit header
// without a threshold, throws.
std::vector<std::string> threshold_differences(const kit::LibGroup& written, const kit::LibGroup& kit_header);

// Corner and flavour of a written library from its file name (pifan_tt_0p70v_25c_R.lib); throws
// on any other name
struct LibraryName {
    std::string corner, flavour;
};
LibraryName parse_library_name(const std::string& file_name);

// Every written library in `folder` against each kit Liberty file of its flavour and corner that
// holds one of its cells, or INVx1's file where it holds none, printed as it goes. Returns the number of libraries that differ; a folder with no library, a
// name that isn't a written library's or a file that does not parse throws.
int check_written_thresholds(const std::string& kit_name, const std::string& folder);

}  // namespace pifan::liberty
