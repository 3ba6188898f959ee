// NLDM Liberty writer
#pragma once

#include "characterize/model.hpp"

#include <string>

namespace pifan::liberty {

// Library text: the kit's units and thresholds, one operating condition at the
// library's supply and temperature, and every cell of the model
std::string write_library(const characterize::LibraryModel& library);

// Library name and file name of a flavour and supply, as pifan_tt_0p70v_25c_R
std::string library_name(const std::string& corner, double vdd, double temperature, const std::string& flavour);

}  // namespace pifan::liberty
