// Single-input arcs from a written Liberty
#include "mis/library_arcs.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <cmath>
#include <filesystem>
#include <regex>

namespace pifan::mis {

namespace {

characterize::Table2 table_of(const kit::LibGroup& timing, const std::string& kind, const std::string& where) {
    auto tables = timing.children(kind);
    if (tables.size() != 1) throw Error(where + " has no single " + kind + " table");
    const kit::LibGroup& table = *tables[0];
    auto index_1 = table.complex_attribute("index_1");
    auto index_2 = table.complex_attribute("index_2");
    auto values = table.complex_attribute("values");
    if (!index_1 || !index_2 || !values) throw Error(where + " " + kind + " lacks its indices or values");
    characterize::Table2 out(kit::parse_number_list(*index_1), kit::parse_number_list(*index_2));
    auto numbers = kit::parse_number_list(*values);
    if (numbers.size() != out.values.size())
        throw Error(where + " " + kind + " holds " + std::to_string(numbers.size()) + " values, not " +
                    std::to_string(out.values.size()));
    out.values = numbers;
    return out;
}

// A point given in seconds and farads lands on the table's own end when it is that end
// within rounding, as 23.04e-15 F gives 23.040000000000003 fF
double snapped(double value, const std::vector<double>& axis) {
    for (double end : {axis.front(), axis.back()})
        if (std::abs(value - end) <= 1e-9 * std::abs(end)) return end;
    return value;
}

std::string unquoted(std::string text) {
    text = trim(text);
    if (text.size() >= 2 && text.front() == '"' && text.back() == '"') text = text.substr(1, text.size() - 2);
    return text;
}

}  // namespace

LibraryArcs::LibraryArcs(const std::string& path) : path_(path) {
    if (!std::filesystem::exists(path)) throw Error("library " + path + " is missing");
    library_ = kit::read_liberty(path);
    if (library_.type != "library" || library_.args.empty()) throw Error(path + " holds no library group");
    name_ = library_.args[0];

    // Units: the model is in seconds and farads
    auto time_unit = library_.attribute("time_unit");
    if (!time_unit || unquoted(*time_unit) != "1ps") throw Error(path + ": the time unit is not 1ps");
    auto load_unit = library_.complex_attribute("capacitive_load_unit");
    if (!load_unit || load_unit->size() != 2 || parse_number(trim((*load_unit)[0])) != 1.0 ||
        lower(trim((*load_unit)[1])) != "ff")
        throw Error(path + ": the load unit is not 1 fF");

    std::string head = kit::read_maybe_gzip(path).substr(0, 2000);
    std::smatch match;
    if (!std::regex_search(head, match, std::regex(R"(, run ([A-Za-z0-9_-]+)\.)")))
        throw Error(path + " names no run in its header");
    run_ = match[1];
}

LibraryArcs::Point LibraryArcs::arc(const std::string& cell, const std::string& output, const ArcName& arc,
                                    measure::Edge output_edge, double slew, double load) const {
    std::string where = name_ + " " + cell + " " + arc.input + " to " + output +
                        (arc.when.empty() ? "" : " when " + arc.when);
    const kit::LibGroup* cell_group = library_.child("cell", cell);
    if (!cell_group) throw Error(name_ + " has no cell " + cell);
    const kit::LibGroup* pin = cell_group->child("pin", output);
    if (!pin) throw Error(name_ + " " + cell + " has no pin " + output);
    const kit::LibGroup* found = nullptr;
    for (const kit::LibGroup* timing : pin->children("timing")) {
        auto related = timing->attribute("related_pin");
        auto when = timing->attribute("when");
        if (!related || unquoted(*related) != arc.input) continue;
        if ((when ? unquoted(*when) : std::string()) != arc.when) continue;
        if (found) throw Error(where + " has two timing groups");
        found = timing;
    }
    if (!found) throw Error(where + " has no timing group");
    bool rising = output_edge == measure::Edge::rise;
    auto delay = table_of(*found, rising ? "cell_rise" : "cell_fall", where);
    auto transition = table_of(*found, rising ? "rise_transition" : "fall_transition", where);
    Point point;
    try {
        double slew_ps = snapped(slew * 1e12, delay.index_1), load_ff = snapped(load * 1e15, delay.index_2);
        point.delay = delay.interpolate(slew_ps, load_ff) * 1e-12;
        point.transition = transition.interpolate(snapped(slew * 1e12, transition.index_1),
                                                  snapped(load * 1e15, transition.index_2)) * 1e-12;
    } catch (const Error& error) {
        throw Error(where + " at " + format_number(slew * 1e12) + " ps, " + format_number(load * 1e15) +
                    " fF: " + error.what());
    }
    return point;
}

EndArcs LibraryArcs::ends(const SetModel& set, double slew, double load) const {
    auto minus = arc(set.cell, set.output, set.minus, set.output_edge, slew, load);
    auto plus = arc(set.cell, set.output, set.plus, set.output_edge, slew, load);
    return {minus.delay, minus.transition, plus.delay, plus.transition};
}

}  // namespace pifan::mis
