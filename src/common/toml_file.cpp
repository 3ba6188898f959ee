// Configuration files in TOML
#include "common/toml_file.hpp"

#include "common/error.hpp"

#include <filesystem>
#include <sstream>

namespace pifan {

toml::table read_toml(const std::string& path) {
    if (!std::filesystem::exists(path)) throw Error("configuration " + path + " is missing");
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        std::ostringstream where;
        where << error.source().begin.line;
        throw Error(path + ":" + where.str() + ": " + std::string(error.description()));
    }
}

void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& path) {
    for (auto& [key, value] : table)
        if (!allowed.count(std::string(key.str()))) throw Error(path + ": unknown key " + std::string(key.str()));
}

}  // namespace pifan
