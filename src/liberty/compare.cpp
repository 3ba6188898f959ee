// Two sets of libraries compared table by table
#include "liberty/compare.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/liberty_reader.hpp"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <map>
#include <regex>
#include <sstream>

namespace pifan::liberty {

namespace {

namespace fs = std::filesystem;

const std::vector<std::string> kTimingTables{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
const std::vector<std::string> kPowerTables{"rise_power", "fall_power"};

struct Table {
    std::vector<double> index_1, index_2, values;
};

struct Group {
    bool power = false;
    std::map<std::string, Table> tables;
};

// Library files of each side, paired by name
std::vector<std::pair<std::string, std::string>> pair_files(const std::string& before, const std::string& after) {
    for (const auto& path : {before, after})
        if (!fs::exists(path)) throw Error("compare: " + path + " does not exist");
    if (fs::is_regular_file(before) && fs::is_regular_file(after)) return {{before, after}};
    if (!fs::is_directory(before) || !fs::is_directory(after))
        throw Error("compare: " + before + " and " + after + " must be two .lib files or two folders");

    auto list = [](const std::string& folder) {
        std::map<std::string, std::string> files;
        for (const auto& entry : fs::directory_iterator(folder))
            if (entry.is_regular_file() && entry.path().extension() == ".lib")
                files[entry.path().filename().string()] = entry.path().string();
        if (files.empty()) throw Error("compare: " + folder + " holds no .lib file");
        return files;
    };
    auto before_files = list(before), after_files = list(after);
    std::vector<std::pair<std::string, std::string>> pairs;
    for (const auto& [name, path] : before_files) {
        auto found = after_files.find(name);
        if (found == after_files.end()) throw Error("compare: " + name + " is in " + before + " but not in " + after);
        pairs.emplace_back(path, found->second);
    }
    for (const auto& [name, path] : after_files)
        if (!before_files.count(name)) throw Error("compare: " + name + " is in " + after + " but not in " + before);
    return pairs;
}

// The run named in the header comment that the writer puts first
std::string run_of(const std::string& path) {
    std::string text = kit::read_maybe_gzip(path).substr(0, 2000);
    std::smatch match;
    if (!std::regex_search(text, match, std::regex(R"(, run ([A-Za-z0-9_-]+)\.)")))
        throw Error("compare: " + path + " names no run in its header");
    return match[1];
}

std::vector<double> numbers(const kit::LibGroup& group, const std::string& name, const std::string& where) {
    auto items = group.complex_attribute(name);
    if (!items) throw Error("compare: " + where + " has no " + name);
    std::vector<double> values;
    try {
        values = kit::parse_number_list(*items);
    } catch (const Error& error) {
        throw Error("compare: " + where + " " + name + ": " + error.what());
    }
    for (double value : values)
        if (!std::isfinite(value)) throw Error("compare: " + where + " " + name + " holds a value that is not finite");
    return values;
}

std::string attribute_or(const kit::LibGroup& group, const std::string& name, const std::string& fallback) {
    auto value = group.attribute(name);
    return value ? *value : fallback;
}

// Every timing and internal_power group of every cell, by cell and then by group name
std::map<std::string, std::map<std::string, Group>> read_groups(const std::string& path, std::string& library_name) {
    kit::LibGroup library = kit::read_liberty(path);
    if (library.type != "library" || library.args.empty()) throw Error("compare: " + path + " holds no library group");
    library_name = library.args[0];

    std::map<std::string, std::map<std::string, Group>> cells;
    for (const kit::LibGroup* cell : library.children("cell")) {
        if (cell->args.empty())
            throw Error("compare: " + path + " line " + std::to_string(cell->line) + ": cell without a name");
        auto& groups = cells[cell->args[0]];
        for (const kit::LibGroup* pin : cell->children("pin")) {
            std::string pin_name = pin->args.empty() ? "?" : pin->args[0];
            auto add = [&](const kit::LibGroup& group, bool power) {
                std::string name = "pin " + pin_name + (power ? " power" : " timing") + " from " +
                                   attribute_or(group, "related_pin", "-") + " when " +
                                   attribute_or(group, "when", "-");
                if (!power)
                    name += " " + attribute_or(group, "timing_sense", "-") + " " +
                            attribute_or(group, "timing_type", "-");
                if (groups.count(name))
                    throw Error("compare: " + path + " line " + std::to_string(group.line) + ": " + cell->args[0] +
                                " " + name + " appears twice");
                Group& entry = groups[name];
                entry.power = power;
                for (const kit::LibGroup& table : group.groups) {
                    bool known = false;
                    for (const auto& kind : power ? kPowerTables : kTimingTables) known = known || table.type == kind;
                    if (!known) continue;
                    std::string where = path + " line " + std::to_string(table.line) + " " + table.type;
                    Table values{numbers(table, "index_1", where), numbers(table, "index_2", where),
                                 numbers(table, "values", where)};
                    if (values.values.size() != values.index_1.size() * values.index_2.size())
                        throw Error("compare: " + where + " has " + std::to_string(values.values.size()) +
                                    " values for a " + std::to_string(values.index_1.size()) + " x " +
                                    std::to_string(values.index_2.size()) + " index");
                    if (!entry.tables.emplace(table.type, values).second)
                        throw Error("compare: " + where + " appears twice in its group");
                }
            };
            for (const kit::LibGroup* timing : pin->children("timing")) add(*timing, false);
            for (const kit::LibGroup* power : pin->children("internal_power")) add(*power, true);
        }
    }
    if (cells.empty()) throw Error("compare: " + path + " holds no cell");
    return cells;
}

template <typename Map>
void same_keys(const Map& before, const Map& after, const std::string& what, const std::string& where) {
    for (const auto& entry : before)
        if (!after.count(entry.first)) throw Error("compare: " + where + ": " + what + " " + entry.first + " is gone");
    for (const auto& entry : after)
        if (!before.count(entry.first)) throw Error("compare: " + where + ": " + what + " " + entry.first + " is new");
}

std::string percent(double share) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f%%", share * 100);
    return text;
}

}  // namespace

bool Comparison::passed() const {
    if (libraries.empty()) return false;
    for (const auto& library : libraries)
        if (!library.misses.empty() || library.points == 0) return false;
    return true;
}

Comparison compare_libraries(const std::string& before, const std::string& after, double limit) {
    if (!(limit > 0)) throw Error("compare: the limit must be positive");
    Comparison comparison;
    comparison.limit = limit;
    for (const auto& [before_path, after_path] : pair_files(before, after)) {
        LibraryComparison result;
        std::string after_name;
        auto before_cells = read_groups(before_path, result.name);
        auto after_cells = read_groups(after_path, after_name);
        if (after_name != result.name)
            throw Error("compare: " + before_path + " holds " + result.name + " but " + after_path + " holds " +
                        after_name);
        result.before_run = run_of(before_path);
        result.after_run = run_of(after_path);
        same_keys(before_cells, after_cells, "cell", result.name);

        std::map<std::string, PointChange> worst;
        for (const auto& [cell, before_groups] : before_cells) {
            const auto& after_groups = after_cells.at(cell);
            same_keys(before_groups, after_groups, "group", result.name + " " + cell);
            for (const auto& [group_name, group] : before_groups) {
                const Group& other = after_groups.at(group_name);
                std::string where = result.name + " " + cell + " " + group_name;
                same_keys(group.tables, other.tables, "table", where);
                for (const auto& [kind, table] : group.tables) {
                    const Table& changed = other.tables.at(kind);
                    if (changed.index_1 != table.index_1 || changed.index_2 != table.index_2)
                        throw Error("compare: " + where + " " + kind + " has another index");

                    // Energies against the largest magnitude of their table
                    double largest = 0;
                    for (double value : table.values) largest = std::max(largest, std::abs(value));
                    ++result.tables;
                    size_t loads = table.index_2.size();
                    for (size_t k = 0; k < table.values.size(); ++k) {
                        PointChange point{result.name, cell, group_name, kind,
                                          table.index_1[k / loads], table.index_2[k % loads],
                                          table.values[k], changed.values[k],
                                          group.power ? largest : std::abs(table.values[k])};
                        ++result.points;
                        if (point.change() > limit) result.misses.push_back(point);
                        auto found = worst.find(kind);
                        if (found == worst.end() || point.change() > found->second.change()) worst[kind] = point;
                    }
                }
            }
        }
        for (const auto* kinds : {&kTimingTables, &kPowerTables})
            for (const auto& kind : *kinds)
                if (worst.count(kind)) result.worst.push_back(worst[kind]);
        comparison.libraries.push_back(result);
    }
    return comparison;
}

std::string comparison_text(const Comparison& comparison) {
    std::ostringstream out;
    auto describe = [](const PointChange& point) {
        return point.cell + " " + point.group + " at " + format_number(point.index_1) + ", " +
               format_number(point.index_2) + ": " + format_number(point.before) + " before, " +
               format_number(point.after) + " after";
    };
    int misses = 0;
    for (const auto& library : comparison.libraries) {
        out << "compare: " << library.name << ": run " << library.before_run << " before, run " << library.after_run
            << " after\n";
        out << "compare: " << library.name << ": " << library.tables << " tables, " << library.points << " points, "
            << library.misses.size() << " past " << percent(comparison.limit) << "\n";
        for (const auto& point : library.worst)
            out << "compare:   largest " << point.table << " change " << percent(point.change()) << ", "
                << describe(point) << "\n";
        for (const auto& point : library.misses)
            out << "compare:   MISS " << point.table << " " << percent(point.change()) << ", " << describe(point)
                << "\n";
        misses += static_cast<int>(library.misses.size());
    }
    out << "compare: delays and transitions are judged against their own values, energies against the largest "
           "magnitude of their table\n";
    if (comparison.passed())
        out << "compare: every point within " << percent(comparison.limit) << " in " << comparison.libraries.size()
            << (comparison.libraries.size() == 1 ? " library" : " libraries") << "\n";
    else
        out << "compare: " << misses << " point(s) past " << percent(comparison.limit) << "\n";
    return out.str();
}

}  // namespace pifan::liberty
