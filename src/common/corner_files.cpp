// Outputs of the model steps at each corner
#include "common/corner_files.hpp"

#include "common/error.hpp"

#include <filesystem>

namespace pifan {

namespace {

// The corner whose outputs carry no corner in their names
const std::string kFirstCorner = "tt";

}  // namespace

std::string corner_path(const std::string& path, const std::string& corner) {
    if (corner.empty()) throw Error(path + ": no corner to name it by");
    if (corner == kFirstCorner) return path;
    std::filesystem::path file(path);
    if (!file.has_extension()) return path + "." + corner;
    return (file.parent_path() / (file.stem().string() + "." + corner + file.extension().string())).string();
}

std::string corner_label(const std::string& label, const std::string& corner) {
    if (corner.empty()) throw Error(label + ": no corner to name it by");
    return corner == kFirstCorner ? label : label + "_" + corner;
}

void require_corner(const nlohmann::json& file, const std::string& corner, const std::string& path) {
    if (!file.is_object() || !file.contains("corner") || !file.at("corner").is_string())
        throw Error(path + " names no corner; rerun the step that writes it");
    std::string named = file.at("corner").get<std::string>();
    if (named != corner) throw Error(path + " holds the " + named + " corner, not " + corner);
}

}  // namespace pifan
