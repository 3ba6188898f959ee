// Outputs of the model steps at each corner
#pragma once

#include <nlohmann/json.hpp>

#include <string>

namespace pifan {

// The tt outputs keep the names they had before the other corners, so a step writes
// build/fit/first_order.json at tt and build/fit/first_order.ss.json at ss
std::string corner_path(const std::string& path, const std::string& corner);

// A run folder's name at a corner, as fit at tt and fit_ss at ss, so that no corner's
// decks overwrite another's
std::string corner_label(const std::string& label, const std::string& corner);

// Stops unless the file's "corner" names the corner; a file that names none stops too
void require_corner(const nlohmann::json& file, const std::string& corner, const std::string& path);

}  // namespace pifan
