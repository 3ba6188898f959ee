// Text helpers
#pragma once

#include <optional>
#include <string>
#include <string_view>
#include <vector>

namespace pifan {

std::string lower(std::string_view text);
std::string upper(std::string_view text);
std::string trim(std::string_view text);
std::vector<std::string> split(std::string_view text, char separator);
std::vector<std::string> split_whitespace(std::string_view text);
bool starts_with(std::string_view text, std::string_view prefix);
bool ends_with(std::string_view text, std::string_view suffix);
bool iequals(std::string_view a, std::string_view b);

// SPICE number with an optional engineering suffix (f p n u m k meg g t, any case)
// and trailing unit letters, as "0.00868151f", "2e-08", "1.5kohm" or "3MEG"
std::optional<double> parse_spice_number(std::string_view text);

// Plain decimal number, with nothing after it
std::optional<double> parse_number(std::string_view text);

// Shortest text that reads back as the same double
std::string format_number(double value);

// Value to a number of significant digits, as 0.53 for 0.530119 at 2 or 3 digits
std::string significant(double value, int digits);

// Fixed text for a supply, as 0p70v
std::string supply_tag(double volts);

std::string read_file(const std::string& path);
void write_file(const std::string& path, const std::string& text);

}  // namespace pifan
