// Text helpers
#include "common/text.hpp"

#include "common/error.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

namespace pifan {

std::string lower(std::string_view text) {
    std::string out(text);
    for (auto& c : out) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return out;
}

std::string upper(std::string_view text) {
    std::string out(text);
    for (auto& c : out) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return out;
}

std::string trim(std::string_view text) {
    size_t begin = 0, end = text.size();
    while (begin < end && std::isspace(static_cast<unsigned char>(text[begin]))) ++begin;
    while (end > begin && std::isspace(static_cast<unsigned char>(text[end - 1]))) --end;
    return std::string(text.substr(begin, end - begin));
}

std::vector<std::string> split(std::string_view text, char separator) {
    std::vector<std::string> parts;
    size_t start = 0;
    while (true) {
        size_t at = text.find(separator, start);
        if (at == std::string_view::npos) {
            parts.emplace_back(text.substr(start));
            break;
        }
        parts.emplace_back(text.substr(start, at - start));
        start = at + 1;
    }
    return parts;
}

std::vector<std::string> split_whitespace(std::string_view text) {
    std::vector<std::string> parts;
    size_t i = 0;
    while (i < text.size()) {
        while (i < text.size() && std::isspace(static_cast<unsigned char>(text[i]))) ++i;
        size_t start = i;
        while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))) ++i;
        if (i > start) parts.emplace_back(text.substr(start, i - start));
    }
    return parts;
}

bool starts_with(std::string_view text, std::string_view prefix) {
    return text.size() >= prefix.size() && text.compare(0, prefix.size(), prefix) == 0;
}

bool ends_with(std::string_view text, std::string_view suffix) {
    return text.size() >= suffix.size() &&
           text.compare(text.size() - suffix.size(), suffix.size(), suffix) == 0;
}

bool iequals(std::string_view a, std::string_view b) {
    if (a.size() != b.size()) return false;
    for (size_t i = 0; i < a.size(); ++i)
        if (std::tolower(static_cast<unsigned char>(a[i])) != std::tolower(static_cast<unsigned char>(b[i])))
            return false;
    return true;
}

static std::optional<double> leading_double(std::string_view text, size_t& used) {
    // strtod needs a terminated string and accepts hex and inf, which SPICE does not
    std::string copy(text);
    if (copy.empty()) return std::nullopt;
    char first = copy[0];
    if (!(std::isdigit(static_cast<unsigned char>(first)) || first == '.' || first == '-' || first == '+'))
        return std::nullopt;
    for (char c : copy)
        if (c == 'x' || c == 'X') {
            size_t at = copy.find_first_of("xX");
            copy.resize(at);
            break;
        }
    char* end = nullptr;
    double value = std::strtod(copy.c_str(), &end);
    used = static_cast<size_t>(end - copy.c_str());
    if (used == 0 || !std::isfinite(value)) return std::nullopt;
    return value;
}

std::optional<double> parse_spice_number(std::string_view text) {
    size_t used = 0;
    auto value = leading_double(text, used);
    if (!value) return std::nullopt;
    std::string rest = lower(text.substr(used));
    if (rest.empty()) return value;
    int exponent = 0;
    size_t skip = 1;
    double scale = 1.0;
    if (starts_with(rest, "meg")) {
        exponent = 6;
        skip = 3;
    } else if (starts_with(rest, "mil")) {
        scale = 25.4e-6;
        skip = 3;
    } else {
        switch (rest[0]) {
            case 'f': exponent = -15; break;
            case 'p': exponent = -12; break;
            case 'n': exponent = -9; break;
            case 'u': exponent = -6; break;
            case 'm': exponent = -3; break;
            case 'k': exponent = 3; break;
            case 'g': exponent = 9; break;
            case 't': exponent = 12; break;
            default: skip = 0;
        }
    }
    // What follows the suffix may only be unit letters
    for (size_t i = skip; i < rest.size(); ++i)
        if (!std::isalpha(static_cast<unsigned char>(rest[i]))) return std::nullopt;
    if (exponent == 0) return *value * scale;

    // Fold the suffix into the decimal exponent so that 0.2f reads exactly as 2e-16
    std::string mantissa(text.substr(0, used));
    size_t mark = mantissa.find_first_of("eE");
    if (mark != std::string::npos) {
        exponent += std::atoi(mantissa.c_str() + mark + 1);
        mantissa.resize(mark);
    }
    std::string folded = mantissa + "e" + std::to_string(exponent);
    return std::strtod(folded.c_str(), nullptr);
}

std::optional<double> parse_number(std::string_view text) {
    std::string t = trim(text);
    size_t used = 0;
    auto value = leading_double(t, used);
    if (!value || used != t.size()) return std::nullopt;
    return value;
}

std::string significant(double value, int digits) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

std::string format_number(double value) {
    char buffer[64];
    for (int precision = 6; precision <= 17; ++precision) {
        std::snprintf(buffer, sizeof buffer, "%.*g", precision, value);
        if (std::strtod(buffer, nullptr) == value) break;
    }
    return buffer;
}

std::string supply_tag(double volts) {
    long millivolts = std::lround(volts * 1000.0);
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%ldp%02ldv", millivolts / 1000, (millivolts % 1000) / 10);
    return buffer;
}

std::string read_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

void write_file(const std::string& path, const std::string& text) {
    auto parent = std::filesystem::path(path).parent_path();
    if (!parent.empty()) std::filesystem::create_directories(parent);
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary);
        if (!out) throw Error("cannot write " + path);
        out << text;
        if (!out) throw Error("cannot write " + path);
    }
    std::filesystem::rename(partial, path);
}

}  // namespace pifan
