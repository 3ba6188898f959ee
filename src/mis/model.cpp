// Multiple-input switching model
#include "mis/model.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "mis/range.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>

namespace pifan::mis {

using measure::Edge;

namespace {

// Lower index of the interval that holds `value`; the last interval holds its upper end
size_t interval(const std::vector<double>& axis, double value, const char* name) {
    if (!(value >= axis.front() && value <= axis.back()))
        throw Error(std::string("multiple-input switching model: ") + name + " " + format_number(value) +
                    " lies outside the table (" + format_number(axis.front()) + " to " + format_number(axis.back()) +
                    ")");
    size_t upper = static_cast<size_t>(std::upper_bound(axis.begin(), axis.end(), value) - axis.begin());
    return std::min(std::max<size_t>(upper, 1), axis.size() - 1) - 1;
}

void check_axis(const std::vector<double>& axis, const std::string& where, const char* name, bool positive) {
    if (axis.size() < 2) throw Error(where + ": the " + name + " axis needs two points or more");
    for (size_t k = 0; k < axis.size(); ++k) {
        if (!std::isfinite(axis[k]) || (positive && !(axis[k] > 0)))
            throw Error(where + ": the " + name + " axis holds a value that is not a positive number");
        if (k > 0 && !(axis[k] > axis[k - 1])) throw Error(where + ": the " + name + " axis is not in rising order");
    }
}

// Checked readers of one JSON field
const nlohmann::json& field(const nlohmann::json& json, const std::string& key, const std::string& where) {
    if (!json.is_object() || !json.contains(key)) throw Error(where + " has no " + key);
    return json.at(key);
}

std::string text_of(const nlohmann::json& json, const std::string& key, const std::string& where) {
    const auto& value = field(json, key, where);
    if (!value.is_string() || value.get<std::string>().empty()) throw Error(where + ": " + key + " is not a name");
    return value.get<std::string>();
}

double number_of(const nlohmann::json& json, const std::string& key, const std::string& where) {
    const auto& value = field(json, key, where);
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw Error(where + ": " + key + " is not a number");
    return value.get<double>();
}

std::vector<double> numbers_of(const nlohmann::json& json, const std::string& key, const std::string& where,
                               double scale) {
    const auto& value = field(json, key, where);
    if (!value.is_array()) throw Error(where + ": " + key + " is not a list");
    std::vector<double> out;
    for (auto& item : value) {
        if (!item.is_number() || !std::isfinite(item.get<double>()))
            throw Error(where + ": " + key + " holds something that is not a number");
        out.push_back(item.get<double>() * scale);
    }
    return out;
}

std::vector<std::string> names_of(const nlohmann::json& json, const std::string& key, const std::string& where) {
    const auto& value = field(json, key, where);
    if (!value.is_array()) throw Error(where + ": " + key + " is not a list");
    std::vector<std::string> out;
    for (auto& item : value) {
        if (!item.is_string() || item.get<std::string>().empty())
            throw Error(where + ": " + key + " holds something that is not a name");
        out.push_back(item.get<std::string>());
    }
    return out;
}

Edge edge_of(const nlohmann::json& json, const std::string& key, const std::string& where) {
    std::string text = text_of(json, key, where);
    if (text == "rise") return Edge::rise;
    if (text == "fall") return Edge::fall;
    throw Error(where + ": " + key + " is neither rise nor fall");
}

ArcName arc_of(const nlohmann::json& json, const std::string& key, const std::string& where) {
    const auto& arc = field(json, key, where);
    ArcName name;
    name.input = text_of(arc, "input", where + " " + key);
    const auto& when = field(arc, "when", where + " " + key);
    if (!when.is_string()) throw Error(where + " " + key + ": when is not text");
    name.when = when.get<std::string>();
    return name;
}

}  // namespace

double ChangeTable::at(size_t slew, size_t load, size_t skew) const {
    return values.at((slew * loads.size() + load) * u.size() + skew);
}

double& ChangeTable::at(size_t slew, size_t load, size_t skew) {
    return values.at((slew * loads.size() + load) * u.size() + skew);
}

void ChangeTable::check(const std::string& where) const {
    check_axis(slews, where, "slew", true);
    check_axis(loads, where, "load", true);
    check_axis(u, where, "skew", false);
    if (u.front() != -1 || u.back() != 1) throw Error(where + ": the skew axis must run from -1 to 1");
    if (values.size() != slews.size() * loads.size() * u.size())
        throw Error(where + ": the change table holds " + std::to_string(values.size()) + " values, not " +
                    std::to_string(slews.size() * loads.size() * u.size()));
    for (double value : values)
        if (!std::isfinite(value)) throw Error(where + ": a delay change is not a number");
}

double ChangeTable::interpolate(double slew, double load, double skew_u) const {
    check("multiple-input switching model");
    size_t i = interval(slews, slew, "slew"), j = interval(loads, load, "load"), k = interval(u, skew_u, "skew");
    double x = (slew - slews[i]) / (slews[i + 1] - slews[i]);
    double y = (load - loads[j]) / (loads[j + 1] - loads[j]);
    double z = (skew_u - u[k]) / (u[k + 1] - u[k]);
    double sum = 0;
    for (int a = 0; a < 2; ++a)
        for (int b = 0; b < 2; ++b)
            for (int c = 0; c < 2; ++c)
                sum += (a ? x : 1 - x) * (b ? y : 1 - y) * (c ? z : 1 - z) * at(i + a, j + b, k + c);
    return sum;
}

std::string SetModel::key() const {
    std::string text;
    for (auto& input : inputs) text += (text.empty() ? "" : "_") + input;
    return text + "/" + measure::edge_name(input_edge);
}

double SetModel::range(double slew, const EndArcs& arcs) const {
    return widening * base_range(slew * ramp_over_slew, arcs.minus_delay, arcs.minus_transition, arcs.plus_delay,
                                 arcs.plus_transition);
}

double SetModel::delay(double slew, double load, double skew, const EndArcs& arcs) const {
    double u = skew / range(slew, arcs);
    if (!std::isfinite(u)) throw Error(cell + " " + key() + ": the skew is not a number");
    if (u <= -1) return arcs.minus_delay;
    if (u >= 1) return arcs.plus_delay;
    double blend = 0.5 * ((1 - u) * arcs.minus_delay + (1 + u) * arcs.plus_delay);
    return blend + change.interpolate(slew, load, u);
}

SetModel model_of(const SwitchSet& set, double ramp_over_slew) {
    SetModel model;
    model.cell = set.cell;
    model.output = set.output;
    model.inputs = set.inputs;
    model.input_edge = set.input_edge;
    model.output_edge = set.output_edge;
    model.held = set.held;
    model.reference = set.reference;
    model.minus = {set.minus_arc.input, set.minus_arc.when()};
    model.plus = {set.plus_arc.input, set.plus_arc.when()};
    model.ramp_over_slew = ramp_over_slew;
    return model;
}

bool ModelFile::is_unfitted(const std::string& cell, const std::string& key) const {
    for (auto& set : unfitted)
        if (set.cell == cell && set.key == key) return true;
    return false;
}

const SetModel& ModelFile::find(const std::string& cell, const std::string& key) const {
    for (auto& set : sets)
        if (set.cell == cell && set.key() == key) return set;
    throw Error(library + ": the multiple-input switching model has no " + cell + " " + key);
}

nlohmann::json to_json(const ModelFile& file) {
    nlohmann::json sets = nlohmann::json::array();
    for (auto& set : file.sets) {
        nlohmann::json held = nlohmann::json::object();
        for (auto& [pin, level] : set.held) held[pin] = level ? 1 : 0;
        std::vector<double> slews_ps, loads_ff;
        for (double slew : set.change.slews) slews_ps.push_back(slew * 1e12);
        for (double load : set.change.loads) loads_ff.push_back(load * 1e15);
        nlohmann::json change = nlohmann::json::array();
        for (size_t i = 0; i < set.change.slews.size(); ++i) {
            nlohmann::json rows = nlohmann::json::array();
            for (size_t j = 0; j < set.change.loads.size(); ++j) {
                std::vector<double> row;
                for (size_t k = 0; k < set.change.u.size(); ++k) row.push_back(set.change.at(i, j, k) * 1e12);
                rows.push_back(row);
            }
            change.push_back(rows);
        }
        sets.push_back({{"cell", set.cell},
                        {"output", set.output},
                        {"inputs", set.inputs},
                        {"input_edge", measure::edge_name(set.input_edge)},
                        {"output_edge", measure::edge_name(set.output_edge)},
                        {"held", held},
                        {"reference", reference_name(set.reference)},
                        {"minus_arc", {{"input", set.minus.input}, {"when", set.minus.when}}},
                        {"plus_arc", {{"input", set.plus.input}, {"when", set.plus.when}}},
                        {"ramp_over_slew", set.ramp_over_slew},
                        {"widening", set.widening},
                        {"widenings", set.widenings},
                        {"slews_ps", slews_ps},
                        {"loads_ff", loads_ff},
                        {"u", set.change.u},
                        {"change_ps", change}});
    }
    nlohmann::json json = {{"note", "Generated by pifan (" + file.generator + "), run " + file.run_id +
                                        ". Do not edit: rerun the generator."},
                           {"format", kModelFormat},
                           {"library", file.library},
                           {"corner", file.corner},
                           {"flavour", file.flavour},
                           {"vdd", file.vdd},
                           {"run_id", file.run_id},
                           {"generator", file.generator},
                           {"library_run", file.library_run},
                           {"skew", "time from the first input's 50% crossing to the second's; a third input "
                                    "crosses twice the skew after the first"},
                           {"delay", "((1 - u) minus arc + (1 + u) plus arc) / 2 + change(slew, load, u), with "
                                     "u = skew / S and S = widening (ramp + 2 max(delay, transition) of both end "
                                     "arcs); beyond -S and S the end arc"},
                           {"sets", sets}};
    nlohmann::json unfitted = nlohmann::json::array();
    for (auto& set : file.unfitted) unfitted.push_back({{"cell", set.cell}, {"key", set.key}, {"reason", set.reason}});
    json["unfitted"] = unfitted;
    if (!file.prove_run_id.empty()) {
        json["prove_mis_run_id"] = file.prove_run_id;
        json["left_out"] = file.left_out;
    }
    return json;
}

ModelFile model_from_json(const nlohmann::json& json, const std::string& name) {
    if (!json.is_object()) throw Error(name + " holds no multiple-input switching model");
    if (text_of(json, "format", name) != kModelFormat)
        throw Error(name + ": format is not " + std::string(kModelFormat));
    ModelFile file;
    file.library = text_of(json, "library", name);
    file.corner = text_of(json, "corner", name);
    file.flavour = text_of(json, "flavour", name);
    file.vdd = number_of(json, "vdd", name);
    if (!(file.vdd > 0)) throw Error(name + ": vdd is not a positive number");
    file.run_id = text_of(json, "run_id", name);
    file.generator = text_of(json, "generator", name);
    file.library_run = text_of(json, "library_run", name);
    if (json.contains("prove_mis_run_id")) {
        file.prove_run_id = text_of(json, "prove_mis_run_id", name);
        const auto& left_out = field(json, "left_out", name);
        if (!left_out.is_array()) throw Error(name + ": left_out is not a list");
        for (auto& item : left_out) {
            if (!item.is_string()) throw Error(name + ": left_out holds something that is not a set");
            file.left_out.push_back(item.get<std::string>());
        }
    }
    const auto& unfitted = field(json, "unfitted", name);
    if (!unfitted.is_array()) throw Error(name + ": unfitted is not a list");
    for (auto& item : unfitted)
        file.unfitted.push_back({text_of(item, "cell", name + " unfitted"), text_of(item, "key", name + " unfitted"),
                                 text_of(item, "reason", name + " unfitted")});
    const auto& sets = field(json, "sets", name);
    if (!sets.is_array()) throw Error(name + ": sets is not a list");
    for (size_t index = 0; index < sets.size(); ++index) {
        const auto& item = sets[index];
        std::string where = name + " set " + std::to_string(index);
        SetModel set;
        set.cell = text_of(item, "cell", where);
        where = name + " " + set.cell;
        set.output = text_of(item, "output", where);
        set.inputs = names_of(item, "inputs", where);
        if (set.inputs.size() < 2) throw Error(where + ": a set needs two inputs or more");
        set.input_edge = edge_of(item, "input_edge", where);
        set.output_edge = edge_of(item, "output_edge", where);
        where += " " + set.key();
        const auto& held = field(item, "held", where);
        if (!held.is_object()) throw Error(where + ": held is not a table of levels");
        for (auto& [pin, level] : held.items()) {
            if (!level.is_number_integer() || (level.get<int>() != 0 && level.get<int>() != 1))
                throw Error(where + ": the held level of " + pin + " is not 0 or 1");
            set.held[pin] = level.get<int>() == 1;
        }
        set.reference = parse_reference(text_of(item, "reference", where));
        set.minus = arc_of(item, "minus_arc", where);
        set.plus = arc_of(item, "plus_arc", where);
        set.ramp_over_slew = number_of(item, "ramp_over_slew", where);
        set.widening = number_of(item, "widening", where);
        if (!(set.ramp_over_slew >= 1) || !(set.widening >= 1))
            throw Error(where + ": ramp_over_slew and widening must be 1 or more");
        const auto& widenings = field(item, "widenings", where);
        if (!widenings.is_number_integer() || widenings.get<int>() < 0)
            throw Error(where + ": widenings is not a count");
        set.widenings = widenings.get<int>();
        set.change.slews = numbers_of(item, "slews_ps", where, 1e-12);
        set.change.loads = numbers_of(item, "loads_ff", where, 1e-15);
        set.change.u = numbers_of(item, "u", where, 1);
        const auto& change = field(item, "change_ps", where);
        if (!change.is_array() || change.size() != set.change.slews.size())
            throw Error(where + ": the change table has not one block a slew");
        for (auto& block : change) {
            if (!block.is_array() || block.size() != set.change.loads.size())
                throw Error(where + ": the change table has not one row a load");
            for (auto& row : block) {
                if (!row.is_array() || row.size() != set.change.u.size())
                    throw Error(where + ": the change table has not one value a skew");
                for (auto& value : row) {
                    if (!value.is_number()) throw Error(where + ": a delay change is not a number");
                    set.change.values.push_back(value.get<double>() * 1e-12);
                }
            }
        }
        set.change.check(where);
        for (auto& other : file.sets)
            if (other.cell == set.cell && other.key() == set.key()) throw Error(where + " is given twice");
        if (file.is_unfitted(set.cell, set.key())) throw Error(where + " is both fitted and unfitted");
        file.sets.push_back(std::move(set));
    }
    return file;
}

ModelFile read_model_file(const std::string& path) {
    if (!std::filesystem::exists(path)) throw Error("multiple-input switching model " + path + " is missing");
    nlohmann::json json;
    try {
        json = nlohmann::json::parse(read_file(path));
    } catch (const nlohmann::json::exception& error) {
        throw Error(path + " is not JSON: " + error.what());
    }
    return model_from_json(json, path);
}

void write_model_file(const std::string& path, const ModelFile& file) { write_file(path, to_json(file).dump(1) + "\n"); }

std::string model_path(const std::string& liberty_folder, const std::string& library) {
    return liberty_folder + "/" + library + ".mis.json";
}

}  // namespace pifan::mis
