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

std::vector<double> positive_numbers(const toml::table& table, const std::string& key, const std::string& path) {
    auto array = table[key].as_array();
    if (!array || array->empty()) throw Error(path + ": " + key + " must be a list that is not empty");
    std::vector<double> out;
    for (auto& item : *array) {
        auto value = item.value<double>();
        if (!value || !(*value > 0)) throw Error(path + ": " + key + " holds something that is not a positive number");
        out.push_back(*value);
    }
    return out;
}

std::vector<std::string> names(const toml::table& table, const std::string& key, const std::string& path) {
    auto array = table[key].as_array();
    if (!array || array->empty()) throw Error(path + ": " + key + " must be a list that is not empty");
    std::vector<std::string> out;
    for (auto& item : *array) {
        auto text = item.value<std::string>();
        if (!text || text->empty()) throw Error(path + ": " + key + " holds something that is not a name");
        out.push_back(*text);
    }
    return out;
}

}  // namespace pifan
