// Written thresholds against the kit's header
#include "liberty/thresholds.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include "kit/kit.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <optional>
#include <regex>

namespace pifan::liberty {

const std::vector<std::string> kThresholdKeys{
    "input_threshold_pct_rise",      "input_threshold_pct_fall",      "output_threshold_pct_rise",
    "output_threshold_pct_fall",     "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library"};

namespace {

const std::string kDerate = "slew_derate_from_library";

std::string name_of(const kit::LibGroup& library) { return library.args.empty() ? "library" : library.args.front(); }

// The key's number, Liberty's default derate where it is left out, or nothing
std::optional<double> value_of(const kit::LibGroup& library, const std::string& key, const std::string& source) {
    auto text = library.attribute(key);
    if (!text) {
        if (key == kDerate) return 1.0;
        return std::nullopt;
    }
    auto number = parse_number(*text);
    if (!number || !std::isfinite(*number)) throw Error(source + ": " + key + " is not a number (" + *text + ")");
    return *number;
}

}  // namespace

std::vector<std::string> threshold_differences(const kit::LibGroup& written, const kit::LibGroup& kit_header) {
    std::vector<std::string> differences;
    for (const auto& key : kThresholdKeys) {
        auto kit_value = value_of(kit_header, key, "kit header " + name_of(kit_header));
        if (!kit_value) throw Error("kit header " + name_of(kit_header) + " has no " + key);
        auto value = value_of(written, key, name_of(written));

        // Equal to the written digits
        if (!value)
            differences.push_back(key + " is missing, the kit's is " + format_number(*kit_value));
        else if (std::abs(*value - *kit_value) > 1e-9 * std::max(1.0, std::abs(*kit_value)))
            differences.push_back(key + " is " + format_number(*value) + ", the kit's is " + format_number(*kit_value));
    }
    return differences;
}

LibraryName parse_library_name(const std::string& file_name) {
    static const std::regex pattern(R"(pifan_([a-z]+)_[0-9]+p[0-9]+v_[0-9]+c_([A-Z]+)\.lib)");
    std::smatch match;
    if (!std::regex_match(file_name, match, pattern))
        throw Error(file_name + " is not the name of a written library (pifan_CORNER_SUPPLY_TEMP_FLAVOUR.lib)");
    return {match[1], match[2]};
}

int check_written_thresholds(const std::string& kit_name, const std::string& folder) {
    namespace fs = std::filesystem;
    if (!fs::is_directory(folder)) throw Error("check-thresholds: " + folder + " is not a folder");
    std::map<std::string, std::string> libraries;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == ".lib")
            libraries[entry.path().filename().string()] = entry.path().string();
    if (libraries.empty()) throw Error("check-thresholds: " + folder + " holds no .lib file");

    auto kit = kit::Kit::open(kit_name);
    int differing = 0;
    for (const auto& [file_name, path] : libraries) {
        auto name = parse_library_name(file_name);
        auto corner = kit::corner(name.corner);
        auto flavour = kit::flavour(name.flavour);
        auto written = kit::read_liberty(path);

        // Each kit file that holds one of the library's cells
        std::set<std::string> kit_files;
        for (const auto* cell : written.children("cell"))
            if (!cell->args.empty()) kit_files.insert(kit::liberty_file_of(kit, cell->args.front(), flavour, corner));
        if (kit_files.empty()) kit_files.insert(kit::liberty_file_of(kit, "INVx1" + flavour.suffix, flavour, corner));
        std::vector<std::string> differences;
        for (const auto& kit_file : kit_files)
            for (auto& line : threshold_differences(written, kit::read_liberty(kit_file)))
                differences.push_back(line + " (" + fs::path(kit_file).filename().string() + ")");

        if (differences.empty()) {
            std::printf("check-thresholds: %s: thresholds and derate equal the kit's in %zu file(s) at %s\n",
                        file_name.c_str(), kit_files.size(), name.corner.c_str());
            continue;
        }
        ++differing;
        for (auto& line : differences) std::fprintf(stderr, "check-thresholds: %s: %s\n", file_name.c_str(), line.c_str());
    }
    std::printf("check-thresholds: %zu librar%s, %d differ from the kit's header\n", libraries.size(),
                libraries.size() == 1 ? "y" : "ies", differing);
    return differing;
}

}  // namespace pifan::liberty
