// Configuration files in TOML
#pragma once

#include <toml++/toml.hpp>

#include <set>
#include <string>
#include <vector>

namespace pifan {

// Parses the file; a missing file or a syntax error stops with the path and line
toml::table read_toml(const std::string& path);

// Stops on a top-level key outside the allowed set
void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& path);

// A list that is not empty, of positive numbers or of names; anything else stops
std::vector<double> positive_numbers(const toml::table& table, const std::string& key, const std::string& path);
std::vector<std::string> names(const toml::table& table, const std::string& key, const std::string& path);

}  // namespace pifan
