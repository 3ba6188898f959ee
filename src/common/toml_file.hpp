// Configuration files in TOML
#pragma once

#include <toml++/toml.hpp>

#include <set>
#include <string>

namespace pifan {

// Parses the file; a missing file or a syntax error stops with the path and line
toml::table read_toml(const std::string& path);

// Stops on a top-level key outside the allowed set
void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& path);

}  // namespace pifan
