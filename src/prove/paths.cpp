// Timed paths: OpenSTA on the Liberty against ngspice and the solver on the kit netlists
#include "prove/paths.hpp"

#include "characterize/deck.hpp"
#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"
#include "common/toml_file.hpp"
#include "liberty/library_steps.hpp"
#include "measure/measure.hpp"
#include "prove/cells.hpp"
#include "spice/deck.hpp"
#include "spice/ngspice.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <limits>
#include <map>
#include <set>
#include <sstream>
#include <sys/wait.h>

namespace pifan::prove {

namespace fs = std::filesystem;

namespace {

// Input ramp: rises at 10 ps, falls once the whole path has settled
constexpr double kStart = 10e-12;
constexpr double kSettle = 3e-9;

std::string net(size_t stage) { return "n" + std::to_string(stage); }
std::string side_net(size_t stage, size_t load) { return "s" + std::to_string(stage) + "_" + std::to_string(load); }

// Output net of the gate-th copy in a row behind a side load; gate 0 is the side load's own
std::string behind_net(size_t stage, size_t load, int gate) {
    return gate == 0 ? side_net(stage, load) : side_net(stage, load) + "_" + std::to_string(gate);
}
std::string instance(size_t stage, int copy) {
    return "u" + std::to_string(stage) + (copy == 0 ? "" : "_" + std::to_string(copy));
}

// Net at the input of stage k, or at the output when k is the stage count
std::string stage_net(const Path& path, size_t k) {
    if (k == 0) return "in";
    return k == path.stages.size() ? "out" : net(k);
}

// True when the net at the input of stage k rises for a rising path input
bool rises_with_input(const Path& path, size_t k) {
    bool inverts = false;
    for (size_t j = 0; j < k; ++j) inverts = inverts != !path.stages[j].arc.positive;
    return !inverts;
}

void check_arc(const characterize::CellInfo& info, const characterize::Arc& arc, const std::string& role) {
    if (std::find(info.inputs.begin(), info.inputs.end(), arc.input) == info.inputs.end())
        throw Error(role + " " + info.name + " has no input " + arc.input);
    for (auto& pin : info.inputs)
        if (pin != arc.input && !arc.side.count(pin))
            throw Error(role + " " + info.name + " leaves input " + pin + " untied");
}

void check_stage(const PathStage& stage) {
    if (stage.copies < 1) throw Error("a path stage of " + stage.info.name + " has no cell");
    check_arc(stage.info, stage.arc, "path stage");
    for (auto& load : stage.side_loads) {
        if (load.info.outputs.size() != 1) throw Error("side load " + load.info.name + " of a path must have one output");
        if (!(load.load >= 0) || !std::isfinite(load.load))
            throw Error("side load " + load.info.name + " of a path has a load of " + format_number(load.load) + " F");
        if (load.gates_behind < 0)
            throw Error("side load " + load.info.name + " of a path has " + std::to_string(load.gates_behind) +
                        " gates behind it");
        if (load.gates_behind > 0 && load.load > 0)
            throw Error("side load " + load.info.name + " of a path drives both a capacitor and gates");
        check_arc(load.info, load.arc, "side load");
    }
}

// Same inputs count and the same truth table, input by position
bool same_function(const characterize::CellInfo& a, const characterize::CellInfo& b) {
    if (a.inputs.size() != b.inputs.size() || a.outputs.size() != b.outputs.size()) return false;
    auto states = characterize::all_states(a.inputs);
    for (auto& state : states) {
        characterize::State mapped;
        for (size_t k = 0; k < a.inputs.size(); ++k) mapped[b.inputs[k]] = state.at(a.inputs[k]);
        for (size_t k = 0; k < a.outputs.size(); ++k)
            if (a.outputs[k].function.eval(state) != b.outputs[k].function.eval(mapped)) return false;
    }
    return true;
}

bool is_inverter(const characterize::CellInfo& info) {
    return info.inputs.size() == 1 && info.outputs.size() == 1 && info.arcs.size() == 1 && !info.arcs.front().positive;
}

PathStage stage_of(const characterize::CellInfo& info) {
    if (info.arcs.empty()) throw Error(info.name + " has no arc to time");
    PathStage stage;
    stage.info = info;
    stage.arc = info.arcs.front();
    return stage;
}

std::string tie_level(bool level) { return level ? "1'b1" : "1'b0"; }

// Arrival at one pin of OpenSTA's JSON path, which must be a finite number
double arrival_of(const nlohmann::json& point, const std::string& source) {
    const auto& value = point.at("arrival");
    if (!value.is_number() || !std::isfinite(value.get<double>()))
        throw Error(source + ": OpenSTA gives no arrival as a number at " + point.value("pin", std::string("?")));
    return value.get<double>();
}

// Delay and stage shares of one input edge from OpenSTA's JSON path
void read_sta_edge(const nlohmann::json& report, const Path& path, const std::string& edge, const std::string& source,
                   double& delay, std::vector<double>& stages) {
    const auto& checks = report.at("checks");
    if (!checks.is_array() || checks.size() != 1)
        throw Error(source + ": OpenSTA reports " + std::to_string(checks.size()) + " paths for the input " + edge);
    const auto& points = checks[0].at("source_path");
    size_t wanted = 2 * path.stages.size() + 2;
    if (!points.is_array() || points.size() != wanted)
        throw Error(source + ": OpenSTA's path for the input " + edge + " has " + std::to_string(points.size()) +
                    " pins where the path has " + std::to_string(wanted));
    if (points.front().at("pin") != "in" || points.back().at("pin") != "out")
        throw Error(source + ": OpenSTA's path for the input " + edge + " does not run from in to out");

    // Each stage as its input pin and its output pin on one of its copies
    std::vector<double> arrivals;
    for (auto& point : points) arrivals.push_back(arrival_of(point, source));
    stages.clear();
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const auto& stage = path.stages[k];
        const auto& from = points[1 + 2 * k];
        const auto& to = points[2 + 2 * k];
        std::string name = from.at("instance").get<std::string>();
        bool known = false;
        for (int copy = 0; copy < stage.copies; ++copy) known = known || name == instance(k, copy);
        if (!known || to.at("instance") != name || from.at("cell") != stage.info.name ||
            from.at("pin") != name + "/" + stage.arc.input || to.at("pin") != name + "/" + stage.arc.output)
            throw Error(source + ": OpenSTA's pins " + from.at("pin").get<std::string>() + " and " +
                        to.at("pin").get<std::string>() + " for the input " + edge + " are not stage " +
                        std::to_string(k + 1) + " (" + stage.info.name + ")");
        stages.push_back(arrivals[2 + 2 * k] - arrivals[1 + 2 * k]);
    }
    for (size_t k = 1; k < arrivals.size(); ++k)
        if (arrivals[k] < arrivals[k - 1])
            throw Error(source + ": OpenSTA's arrivals for the input " + edge + " fall back at " +
                        points[k].at("pin").get<std::string>());
    delay = arrivals.back() - arrivals.front();
    if (!(delay > 0)) throw Error(source + ": OpenSTA gives no delay for the input " + edge);
}

}  // namespace

SideLoad side_load(const characterize::CellInfo& info) {
    if (info.arcs.empty()) throw Error(info.name + " has no arc to load a path with");
    return {info, info.arcs.front(), 0};
}

// Load each side load's output, because a gate with its output open switches during its
// input's ramp and draws its whole Miller charge before the driver's 50% point, which no
// single pin capacitance stands for. A gate in a design always drives something.
SideLoad working_side_load(const kit::LibGroup& library, const characterize::CellInfo& info, double fanout) {
    if (!(fanout > 0) || !std::isfinite(fanout))
        throw Error("a side load of " + info.name + " at a fanout of " + format_number(fanout) + " drives nothing");
    auto load = side_load(info);
    load.load = fanout * written_capacitance(library, info) * 1e-15;
    return load;
}

Path make_path(const std::string& name, const std::vector<characterize::CellInfo>& cells, size_t least) {
    if (cells.empty()) throw Error(name + ": a path needs at least one cell");
    Path path;
    path.name = name;
    size_t count = std::max(least, cells.size());
    while (path.stages.size() < count)
        for (auto& info : cells) {
            if (path.stages.size() >= count) break;
            path.stages.push_back(stage_of(info));
        }
    return path;
}

Path fanout_path(const Path& path, const std::string& name) {
    if (path.stages.empty()) throw Error(name + ": a path needs at least one stage");
    Path loaded = path;
    loaded.name = name;
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const auto& next = k + 1 < path.stages.size() ? path.stages[k + 1] : path.stages[k];
        for (int copy = 0; copy < 3; ++copy) loaded.stages[k].side_loads.push_back({next.info, next.arc, 0});
    }
    return loaded;
}

Path branch_path(const Path& path, const std::vector<characterize::CellInfo>& cells, const std::string& name) {
    if (path.stages.size() < 2) throw Error(name + ": a branch needs a path of at least two stages");
    size_t middle = (path.stages.size() - 1) / 2;
    const auto& next = path.stages[middle + 1].info;
    const characterize::CellInfo* other = nullptr;
    for (auto& info : cells)
        if (!other && !same_function(info, next)) other = &info;
    if (!other) throw Error(name + ": no cell of another kind than " + next.name + " to branch to");
    Path branched = path;
    branched.name = name;
    branched.stages[middle].side_loads.push_back(side_load(*other));
    return branched;
}

Path gate_side_loads(const Path& path, const std::string& name, int behind) {
    if (behind < 1) throw Error(name + ": a side load that drives a gate needs at least one gate behind it");
    Path driving = path;
    driving.name = name;
    for (auto& stage : driving.stages)
        for (auto& load : stage.side_loads) {
            load.load = 0;
            load.gates_behind = behind;
        }
    return driving;
}

Path working_side_loads(const Path& path, const kit::LibGroup& library, const std::string& name, double fanout) {
    Path working = path;
    working.name = name;
    for (auto& stage : working.stages)
        for (auto& load : stage.side_loads) load.load = working_side_load(library, load.info, fanout).load;
    return working;
}

double driven_capacitance(const Path& path, size_t k, const kit::LibGroup& library) {
    if (k >= path.stages.size())
        throw Error(path.name + ": no stage " + std::to_string(k + 1) + " of " + std::to_string(path.stages.size()));
    if (k + 1 == path.stages.size()) {
        if (!(path.load > 0) || !std::isfinite(path.load)) throw Error(path.name + ": the path drives no load");
        return path.load;
    }
    const auto& next = path.stages[k + 1];
    double total = next.copies * written_capacitance(library, next.info);
    for (auto& load : path.stages[k].side_loads) total += written_capacitance(library, load.info);
    return total * 1e-15;
}

Path mirrored_side_loads(const Path& path, const kit::LibGroup& library, size_t first) {
    Path mirrored = path;
    for (size_t k = first; k < path.stages.size(); ++k) {
        auto& loads = mirrored.stages[k].side_loads;
        if (loads.empty()) continue;
        if (k + 1 == path.stages.size())
            throw Error(path.name + ": the last stage has side loads but no next stage for them to copy");
        const auto& next = path.stages[k + 1];
        if (next.copies < 1) throw Error(path.name + ": stage " + std::to_string(k + 2) + " has no cell");

        // One cell of the next stage drives its share of that stage's load
        double share = driven_capacitance(path, k + 1, library) / next.copies;
        for (auto& load : loads) {
            if (load.info.name != next.info.name || load.arc.input != next.arc.input ||
                load.arc.output != next.arc.output)
                throw Error(path.name + ": side load " + load.info.name + " of stage " + std::to_string(k + 1) +
                            " is not a copy of the next stage's " + next.info.name);
            load.load = share;
        }
    }
    return mirrored;
}

Path small_to_large_path(const std::string& name, const std::vector<SizedCell>& cells, const std::string& reference,
                         size_t least) {
    const SizedCell* small = nullptr;
    for (auto& cell : cells)
        if (cell.info.name == reference) small = &cell;
    if (!small) throw Error(name + ": " + reference + " is not in the library, so no small-to-large path is built");
    if (!(small->capacitance > 0)) throw Error(name + ": " + reference + " has no input capacitance");

    // Larger inverters, else any larger cell, by input capacitance
    std::vector<const SizedCell*> larger;
    for (auto& cell : cells)
        if (cell.info.name != reference && is_inverter(cell.info) && cell.capacitance > small->capacitance)
            larger.push_back(&cell);
    if (larger.empty())
        for (auto& cell : cells)
            if (cell.info.name != reference && cell.capacitance > small->capacitance) larger.push_back(&cell);
    if (larger.empty())
        throw Error(name + ": no inverter is larger than " + reference + " and no cell's input capacitance exceeds its " +
                    significant(small->capacitance, 4) + " fF, so no small-to-large path can be built");
    std::stable_sort(larger.begin(), larger.end(),
                     [](const SizedCell* a, const SizedCell* b) { return a->capacitance < b->capacitance; });

    Path path;
    path.name = name;
    while (path.stages.size() < std::max<size_t>(least, 2))
        for (auto* cell : larger) {
            path.stages.push_back(stage_of(small->info));
            path.stages.push_back(stage_of(cell->info));
        }
    return path;
}

PathStage stage_on(const characterize::CellInfo& info, const std::string& input) {
    for (auto& arc : info.arcs)
        if (arc.input == input) {
            PathStage stage;
            stage.info = info;
            stage.arc = arc;
            return stage;
        }
    throw Error(info.name + " has no arc from " + input + " to time");
}

const SizedCell& largest_inverter(const std::vector<SizedCell>& cells, const std::string& path) {
    const SizedCell* largest = nullptr;
    for (auto& cell : cells)
        if (is_inverter(cell.info) && (!largest || cell.capacitance > largest->capacitance)) largest = &cell;
    if (!largest) throw Error(path + ": the library has no inverter to drive the path");
    return *largest;
}

Path end_net_path(const Path& path, const kit::LibGroup& library, const characterize::CellInfo& receiver, int count,
                  double fanout, double slew, const std::string& name) {
    if (path.stages.empty()) throw Error(name + ": a path needs at least one stage");
    if (count < 1) throw Error(name + ": the end net needs at least one receiver");
    if (!(slew > 0) || !std::isfinite(slew)) throw Error(name + ": the input slew must be positive");
    Path ended = path;
    ended.name = name;
    ended.slew = slew;
    ended.load = 0;
    SideLoad load = fanout > 0 ? working_side_load(library, receiver, fanout) : side_load(receiver);
    for (int copy = 0; copy < count; ++copy) ended.stages.back().side_loads.push_back(load);
    return ended;
}

double written_capacitance(const kit::LibGroup& library, const characterize::CellInfo& info) {
    if (info.arcs.empty()) throw Error(info.name + " has no arc");
    const auto* cell = library.child("cell", info.name);
    const auto* pin = cell ? cell->child("pin", info.arcs.front().input) : nullptr;
    auto text = pin ? pin->attribute("capacitance") : std::nullopt;
    auto value = text ? parse_number(*text) : std::nullopt;
    if (!value || !(*value > 0))
        throw Error("the written library gives no input capacitance of " + info.name + " pin " +
                    info.arcs.front().input);
    return *value;
}

bool path_inverts(const Path& path) { return !rises_with_input(path, path.stages.size()); }

std::string path_verilog(const Path& path) {
    for (auto& stage : path.stages) check_stage(stage);
    std::ostringstream out;
    out << "// Generated by pifan prove paths: " << path.name << "\n";
    out << "module path (input in, output out);\n";
    for (size_t k = 1; k < path.stages.size(); ++k) out << "  wire " << net(k) << ";\n";
    for (size_t k = 0; k < path.stages.size(); ++k)
        for (size_t j = 0; j < path.stages[k].side_loads.size(); ++j) {
            out << "  wire " << side_net(k, j) << ";\n";
            for (int gate = 1; gate <= path.stages[k].side_loads[j].gates_behind; ++gate)
                out << "  wire " << behind_net(k, j, gate) << ";\n";
        }
    auto place = [&](const std::string& cell, const std::string& name, const characterize::Arc& arc,
                     const std::string& from, const std::string& to) {
        out << "  " << cell << " " << name << " (." << arc.input << "(" << from << "), ";
        for (auto& [pin, level] : arc.side) out << "." << pin << "(" << tie_level(level) << "), ";
        out << "." << arc.output << "(" << to << "));\n";
    };
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const auto& stage = path.stages[k];
        std::string from = stage_net(path, k);
        std::string to = stage_net(path, k + 1);
        for (int copy = 0; copy < stage.copies; ++copy) place(stage.info.name, instance(k, copy), stage.arc, from, to);
        for (size_t j = 0; j < stage.side_loads.size(); ++j) {
            const auto& load = stage.side_loads[j];
            for (int gate = 0; gate <= load.gates_behind; ++gate)
                place(load.info.name, behind_net(k, j, gate) + "_cell", load.arc,
                      gate == 0 ? to : behind_net(k, j, gate - 1), behind_net(k, j, gate));
        }
    }
    out << "endmodule\n";
    return out.str();
}

PathDelay parse_sta_log(const std::string& text, const Path& path, const std::string& source,
                        const std::vector<std::string>& kit_files) {
    // Each edge's JSON path and full report between its markers
    struct Section {
        std::string json, report;
        bool ended = false;
    };
    std::map<std::string, Section> sections;
    std::string edge, part;
    bool done = false;
    for (auto& line : split(text, '\n')) {
        std::string lowered = lower(line);
        bool kit_warning = starts_with(line, "Warning") &&
                           std::any_of(kit_files.begin(), kit_files.end(), [&](const std::string& file) {
                               return line.find(file + " line ") != std::string::npos;
                           });
        if (kit_warning) continue;
        if (lowered.find("warning") != std::string::npos || lowered.find("error") != std::string::npos)
            throw Error(source + ": OpenSTA reports " + trim(line));
        if (starts_with(line, "path: input ")) {
            if (!edge.empty()) throw Error(source + ": OpenSTA's report for the input " + edge + " has no end");
            edge = trim(line.substr(12));
            if (edge != "rise" && edge != "fall") throw Error(source + ": no input edge " + edge);
            if (sections.count(edge)) throw Error(source + ": OpenSTA reports the input " + edge + " twice");
            sections[edge];
            part = "json";
        } else if (starts_with(line, "path: report ")) {
            if (edge.empty() || part != "json" || trim(line.substr(13)) != edge)
                throw Error(source + ": " + trim(line) + " is out of order");
            part = "report";
        } else if (starts_with(line, "path: end ")) {
            if (edge.empty() || part != "report" || trim(line.substr(10)) != edge)
                throw Error(source + ": " + trim(line) + " ends no report");
            sections[edge].ended = true;
            edge.clear();
            part.clear();
        } else if (trim(line) == "path: done") {
            done = true;
        } else if (part == "json") {
            sections[edge].json += line + "\n";
        } else if (part == "report") {
            sections[edge].report += line + "\n";
        }
    }
    if (!edge.empty() || !done || sections.size() != 2 || !sections["rise"].ended || !sections["fall"].ended)
        throw Error(source + ": OpenSTA did not report both input edges to the end");

    PathDelay delay;
    for (auto& [name, section] : sections) {
        double json_delay = 0;
        std::vector<double> stages;
        try {
            read_sta_edge(nlohmann::json::parse(section.json), path, name, source, json_delay, stages);
        } catch (const nlohmann::json::exception& error) {
            throw Error(source + ": OpenSTA's report for the input " + name + " is not its JSON path (" +
                        error.what() + ")");
        }

        // The arrival at out from the full report, which must agree with the JSON's to its rounding
        std::optional<double> arrival;
        for (auto& line : split(section.report, '\n')) {
            if (line.find("data arrival time") == std::string::npos) continue;
            auto words = split_whitespace(line);
            auto value = words.empty() ? std::nullopt : parse_number(words[0]);
            if (!value || arrival) throw Error(source + ": OpenSTA's arrival line is not one number: " + trim(line));
            arrival = *value * 1e-12;
        }
        if (!arrival) throw Error(source + ": OpenSTA's full report for the input " + name + " has no arrival");
        if (std::abs(*arrival - json_delay) > 1e-3 * *arrival)
            throw Error(source + ": OpenSTA's arrival for the input " + name + " is " +
                        format_number(*arrival * 1e12) + " ps in its full report and " +
                        format_number(json_delay * 1e12) + " ps in its JSON path");
        (name == "rise" ? delay.rise : delay.fall) = *arrival;
        (name == "rise" ? delay.rise_stages : delay.fall_stages) = stages;
    }
    return delay;
}

std::string side_load_text(const PathStage& stage) {
    struct Group {
        std::string name;
        double load;
        int behind;
        int count;
    };
    std::vector<Group> groups;
    for (auto& load : stage.side_loads) {
        auto found = std::find_if(groups.begin(), groups.end(), [&](auto& group) {
            return group.name == load.info.name && group.load == load.load && group.behind == load.gates_behind;
        });
        if (found == groups.end())
            groups.push_back({load.info.name, load.load, load.gates_behind, 1});
        else
            ++found->count;
    }
    std::string text;
    char load[32];
    for (auto& group : groups) {
        std::snprintf(load, sizeof load, " (%.2f fF each)", group.load * 1e15);
        std::string what = group.behind > 0 ? " (" + std::to_string(group.behind) + " gates behind)"
                           : group.load > 0 ? std::string(load)
                                            : std::string(" (open)");
        text += (text.empty() ? "" : ", ") + std::to_string(group.count) + " x " + group.name + what;
    }
    return text.empty() ? "none" : text;
}

std::string side_load_file(const Path& path) {
    std::string text;
    for (size_t k = 0; k < path.stages.size(); ++k) {
        check_stage(path.stages[k]);
        for (size_t j = 0; j < path.stages[k].side_loads.size(); ++j) {
            double load = path.stages[k].side_loads[j].load;
            if (load > 0) text += side_net(k, j) + " " + significant(load * 1e15, 12) + "\n";
        }
    }
    return text;
}

PathDelay sta_path(const Path& path, const std::vector<std::string>& libraries, const std::string& script,
                   const std::string& folder, bool kit_libraries) {
    if (libraries.empty()) throw Error("OpenSTA on " + path.name + " needs a Liberty file");
    std::string liberty;
    for (auto& library : libraries) {
        if (library.find_first_of(" \t") != std::string::npos) throw Error("a Liberty path holds a space: " + library);
        liberty += (liberty.empty() ? "" : " ") + fs::absolute(library).string();
    }
    fs::create_directories(folder);
    std::string netlist = fs::absolute(folder + "/path.v").string();
    write_file(netlist, path_verilog(path));
    std::string side_loads = fs::absolute(folder + "/side_loads.txt").string();
    write_file(side_loads, side_load_file(path));
    std::string log = fs::absolute(folder + "/sta.log").string();
    setenv("PIFAN_LIB", liberty.c_str(), 1);
    setenv("PIFAN_NETLIST", netlist.c_str(), 1);
    setenv("PIFAN_TOP", "path", 1);
    setenv("PIFAN_SLEW", format_number(path.slew * 1e12).c_str(), 1);
    setenv("PIFAN_LOAD", format_number(path.load * 1e15).c_str(), 1);
    setenv("PIFAN_SIDE_LOADS", side_loads.c_str(), 1);
    int status = run_program({find_program("sta"), "-no_init", "-exit", fs::absolute(script).string()}, folder, log);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error("OpenSTA failed on " + netlist + " (" + describe_status(status) + "), log " + log);
    std::vector<std::string> kit_files;
    if (kit_libraries)
        for (auto& library : libraries) kit_files.push_back(fs::absolute(library).string());
    return parse_sta_log(read_file(log), path, log, kit_files);
}

PathInstances path_instances(const netlist::Library& netlist, const Path& path, double vdd) {
    PathInstances text;
    auto place = [&](const std::string& name, const characterize::CellInfo& info, const characterize::Arc& arc,
                     const std::string& from, const std::string& to) {
        const auto& subckt = netlist.subckt(lower(info.name));
        text.instances += "x" + name;
        for (auto& pin : subckt.pins) {
            if (pin == "vdd" || pin == "vss") {
                text.instances += " " + pin;
            } else if (pin == lower(arc.input)) {
                text.instances += " " + from;
            } else if (pin == lower(arc.output)) {
                text.instances += " " + to;
            } else {
                bool tied = false;
                for (auto& [side, level] : arc.side)
                    if (lower(side) == pin) {
                        std::string node = name + "_" + pin;
                        text.instances += " " + node;
                        text.ties += "vtie" + name + pin + " " + node + " 0 " + format_number(level ? vdd : 0.0) + "\n";
                        tied = true;
                    }
                if (!tied) throw Error(info.name + ": pin " + pin + " of " + name + " in the path is not connected");
            }
        }
        text.instances += " " + lower(info.name) + "\n";
    };

    // Side loads on each stage's output, then the stage's copies
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const auto& stage = path.stages[k];
        check_stage(stage);
        std::string from = stage_net(path, k);
        std::string to = stage_net(path, k + 1);
        for (size_t j = 0; j < stage.side_loads.size(); ++j) {
            const auto& load = stage.side_loads[j];
            for (int gate = 0; gate <= load.gates_behind; ++gate)
                place(behind_net(k, j, gate), load.info, load.arc, gate == 0 ? to : behind_net(k, j, gate - 1),
                      behind_net(k, j, gate));
            if (load.load > 0)
                text.instances += "c" + side_net(k, j) + " " + side_net(k, j) + " 0 " + significant(load.load, 12) + "\n";
        }
        for (int copy = 0; copy < stage.copies; ++copy) place(instance(k, copy), stage.info, stage.arc, from, to);
    }
    return text;
}

std::string render_path(const PathDeckSetup& setup, const Path& path, const std::string& folder) {
    fs::create_directories(folder);
    std::vector<std::string> cells;
    std::set<std::string> seen;
    for (auto& stage : path.stages) {
        if (seen.insert(lower(stage.info.name)).second) cells.push_back(lower(stage.info.name));
        for (auto& load : stage.side_loads)
            if (seen.insert(lower(load.info.name)).second) cells.push_back(lower(load.info.name));
    }
    auto instances = path_instances(*setup.netlist, path, setup.vdd);
    std::string netlist_path = fs::absolute(folder + "/cells.sp").string();
    write_file(netlist_path, "* Cells of the path from the kit netlist, written for ngspice\n" +
                                 netlist::ngspice_text(*setup.netlist, cells, solver::Options{}.small_resistor));

    if (!(path.load >= 0) || !std::isfinite(path.load))
        throw Error(path.name + ": the output load must not be negative");
    double ramp = setup.thresholds.ramp(path.slew, measure::Edge::rise);
    double fall = kStart + ramp + kSettle;
    std::string wave = "0 0 " + format_number(kStart) + " 0 " + format_number(kStart + ramp) + " " +
                       format_number(setup.vdd) + " " + format_number(fall) + " " + format_number(setup.vdd) + " " +
                       format_number(fall + ramp) + " 0";
    bool inverts = path_inverts(path);
    std::string half = format_number(setup.thresholds.input_rise * setup.vdd);

    // The 50% crossing of every stage net on each input edge, the falling one after its ramp starts
    std::string crossings;
    for (size_t k = 0; k <= path.stages.size(); ++k) {
        bool rises = rises_with_input(path, k);
        std::string node = "v(" + stage_net(path, k) + ")=" + half;
        crossings += ".meas tran c_rise_" + std::to_string(k) + " when " + node + " " + (rises ? "rise" : "fall") + "=1\n";
        crossings += ".meas tran c_fall_" + std::to_string(k) + " when " + node + " " + (rises ? "fall" : "rise") +
                     "=1 td=" + format_number(fall) + "\n";
    }
    std::map<std::string, std::string> values{
        {"name", path.name},
        {"vdd", format_number(setup.vdd)},
        {"model_card", setup.kit->model_card(setup.corner)},
        {"cell_netlist", netlist_path},
        {"temp", format_number(setup.corner.temp_c)},
        {"options", "reltol=" + format_number(kPathReltol)},
        {"input_wave", wave},
        {"ties", instances.ties},
        {"stages", instances.instances},
        {"load", path.load > 0 ? "cload out 0 " + format_number(path.load)
                               : "* the output port carries no load: the path ends on input pins"},
        {"step", format_number(ramp / 25)},
        {"tran_stop", format_number(fall + ramp + kSettle)},
        {"half", half},
        {"rise_cross", inverts ? "fall" : "rise"},
        {"fall_cross", inverts ? "rise" : "fall"},
        {"crossings", crossings},
    };
    std::string deck = spice::render_file(setup.decks + "/path.sp", values);
    std::string deck_path = folder + "/path.sp";
    write_file(deck_path, deck);
    return deck_path;
}

PathDelay spice_path(const PathDeckSetup& setup, const Path& path, const std::string& deck) {
    auto folder = fs::path(deck).parent_path().string();
    std::string text = read_file(deck);
    // Some paths with many side loads never meet reltol 1e-5 at DC, and on paths that converge
    // at both the delays differ by about 1e-6 of themselves
    double reltol = 0;
    auto run = spice::run_ngspice_retrying_op(folder, fs::path(deck).filename().string(), text, setup.kit->osdi(),
                                              kPathRetryReltol, reltol);
    std::vector<std::string> names{"t_rise", "t_fall"};
    for (size_t k = 0; k <= path.stages.size(); ++k) {
        names.push_back("c_rise_" + std::to_string(k));
        names.push_back("c_fall_" + std::to_string(k));
    }
    auto printed = spice::read_printed(run.log_text, names);
    PathDelay delay{printed["t_rise"], printed["t_fall"], {}, {}, reltol};
    for (size_t k = 0; k < path.stages.size(); ++k) {
        std::string at = std::to_string(k), next = std::to_string(k + 1);
        delay.rise_stages.push_back(printed["c_rise_" + next] - printed["c_rise_" + at]);
        delay.fall_stages.push_back(printed["c_fall_" + next] - printed["c_fall_" + at]);
    }
    return delay;
}

PathDelay solve_path(const PathDeckSetup& setup, const solver::Models& models, const Path& path,
                     const std::string& deck_path) {
    auto deck = characterize::read_deck(deck_path);
    solver::Simulator simulator(deck.circuit, models, deck.held);
    std::vector<int> nodes;
    for (size_t k = 0; k <= path.stages.size(); ++k) nodes.push_back(deck.circuit.node(stage_net(path, k)));
    int out = nodes.back();

    // The waveform ends low, so the output ends at its rail for a low input
    auto start = simulator.dc(0.0);
    double final_out = simulator.voltage(start, out);
    auto trace = simulator.transient(start, [&](const solver::StepView& view) {
        return std::abs(view.voltage(out) - final_out) <= 1e-3 * setup.vdd;
    });
    double half = setup.thresholds.input_rise * setup.vdd;

    // Each net's crossing on the rising input, then on the falling input after the input's own
    std::vector<double> up, down;
    for (size_t k = 0; k < nodes.size(); ++k) {
        std::vector<double> voltage;
        for (size_t step = 0; step < trace.points(); ++step) voltage.push_back(simulator.voltage(trace, step, nodes[k]));
        bool rises = rises_with_input(path, k);
        auto first = measure::crossing(trace.time, voltage, half, rises ? measure::Edge::rise : measure::Edge::fall,
                                       k == 0 ? -std::numeric_limits<double>::infinity() : up.front());
        if (!first) throw Error(deck_path + ": " + stage_net(path, k) + " misses its threshold on the rising input");
        auto second = measure::crossing(trace.time, voltage, half, rises ? measure::Edge::fall : measure::Edge::rise,
                                        k == 0 ? *first : down.front());
        if (!second) throw Error(deck_path + ": " + stage_net(path, k) + " misses its threshold on the falling input");
        up.push_back(*first);
        down.push_back(*second);
    }

    PathDelay delay{up.back() - up.front(), down.back() - down.front(), {}, {}, 0};
    for (size_t k = 0; k + 1 < nodes.size(); ++k) {
        delay.rise_stages.push_back(up[k + 1] - up[k]);
        delay.fall_stages.push_back(down[k + 1] - down[k]);
    }
    return delay;
}

double path_ratio(double delay, double ngspice, double bound) {
    if (!(ngspice > 0) || !std::isfinite(delay)) return std::numeric_limits<double>::infinity();
    return std::abs(delay - ngspice) / (bound / 100 * ngspice);
}

double path_bound(double opensta, double kit_opensta, double ngspice) {
    if (!(ngspice > 0)) throw Error("a path bound needs a positive ngspice delay");
    if (!std::isfinite(kit_opensta) || !std::isfinite(opensta)) return kPathPercent;
    double kit_error = (kit_opensta - ngspice) / ngspice, error = (opensta - ngspice) / ngspice;
    bool kit_misses = std::abs(kit_error) > kPathPercent / 100;
    return kit_misses && error * kit_error > 0 ? kClassPercent : kPathPercent;
}

std::vector<std::string> kit_liberty_files(const kit::Kit& kit, const Path& path, const kit::Flavour& flavour,
                                           const kit::Corner& corner) {
    std::set<std::string> files;
    for (auto& stage : path.stages) {
        files.insert(kit::liberty_file_of(kit, stage.info.name, flavour, corner));
        for (auto& load : stage.side_loads) files.insert(kit::liberty_file_of(kit, load.info.name, flavour, corner));
    }
    if (files.empty()) throw Error(path.name + " has no stage, so no kit Liberty times it");
    return {files.begin(), files.end()};
}

namespace {

// Worst of the edges, a NaN first, and how many lie past the bound
const PathEdge* worst_edge(const std::vector<const PathEdge*>& edges, int& missed) {
    const PathEdge* worst = nullptr;
    missed = 0;
    for (auto* edge : edges) {
        if (!(edge->ratio <= 1.0)) ++missed;
        if (!worst || edge->ratio > worst->ratio || std::isnan(edge->ratio)) worst = edge;
    }
    return worst;
}

std::string edge_figures(const PathEdge& edge) {
    char figures[160];
    std::snprintf(figures, sizeof figures, "OpenSTA %.2f ps against ngspice %.2f ps, %+.2f%%", edge.opensta * 1e12,
                  edge.ngspice * 1e12, 100 * (edge.opensta - edge.ngspice) / edge.ngspice);
    return figures;
}

// The kit Liberty's error on the same edge, where it was timed
std::string kit_figure(const PathEdge& edge) {
    if (!std::isfinite(edge.kit_opensta)) return "";
    char figure[96];
    std::snprintf(figure, sizeof figure, ", where the kit's Liberty gives %.2f ps, %+.2f%%", edge.kit_opensta * 1e12,
                  100 * (edge.kit_opensta - edge.ngspice) / edge.ngspice);
    return figure;
}

std::vector<const PathEdge*> edges_of(const std::vector<PathEdge>& edges, bool gate) {
    std::vector<const PathEdge*> chosen;
    for (auto& edge : edges)
        if (edge.gate == gate) chosen.push_back(&edge);
    return chosen;
}

}  // namespace

std::string path_miss_line(const std::string& signoff, const kit::Corner& corner, double vdd,
                           const kit::Flavour& flavour, const std::string& library, const std::vector<PathEdge>& edges,
                           const std::string& run_id) {
    if (signoff.empty()) throw Error("a path miss needs the name of a signoff configuration for its key");
    if (edges.empty()) throw Error(library + ": no path edge to judge");
    auto gates = edges_of(edges, true);
    int missed = 0;
    const PathEdge* worst = worst_edge(gates, missed);
    if (missed == 0) return "";
    return signoff + ":liberty:*" + flavour.suffix + "/" + liberty::signoff_corner_name(corner, vdd) + "/present  " +
           library + " misses the path bound on " + std::to_string(missed) + " of " + std::to_string(gates.size()) +
           " path edges; worst " + worst->path + " with the input " + (worst->edge == "rise" ? "rising" : "falling") +
           ", " + edge_figures(*worst) + " against the bound of " + format_number(worst->bound) + "%" +
           kit_figure(*worst) + " (prove paths run " +
           run_id + ")\n";
}

PathVerdict judge_paths(const std::string& signoff, const kit::Corner& corner, const std::vector<LibraryEdges>& libraries,
                        const std::string& run_id, size_t written) {
    if (written < 1) throw Error("judging paths needs the number of libraries written at each corner");
    PathVerdict verdict;

    // Each missing library's line, kept by signoff corner in the order the corners first appear
    std::vector<std::string> order;
    std::map<std::string, std::vector<std::string>> lines;
    for (auto& library : libraries) {
        if (library.edges.empty()) continue;
        for (auto& edge : library.edges) {
            if (edge.ratio <= 1.0) continue;
            (edge.gate ? verdict.missed : verdict.probe_missed) += 1;
        }
        auto line = path_miss_line(signoff, corner, library.vdd, library.flavour, library.library, library.edges, run_id);
        if (line.empty()) continue;
        std::string name = liberty::signoff_corner_name(corner, library.vdd);
        if (!lines.count(name)) order.push_back(name);
        lines[name].push_back(line);
    }

    // A corner whose every library misses is left with none, which signoff keys by the corner alone
    for (auto& name : order) {
        const auto& missed = lines[name];
        if (missed.size() < written) {
            for (auto& line : missed) verdict.misses += line;
            continue;
        }
        std::string reasons;
        for (auto& line : missed) {
            std::string reason = line.substr(line.find("  ") + 2);
            reasons += (reasons.empty() ? "" : "; ") + reason.substr(0, reason.size() - 1);
        }
        verdict.misses += signoff + ":liberty:" + name + "/present  the corner names no library: " + reasons + "\n";
    }
    verdict.passed = verdict.missed == 0;
    return verdict;
}

std::set<std::string> judged_libraries(const std::string& signoff_config) {
    auto table = read_toml(signoff_config);
    std::set<std::string> judged;
    auto* corners = table["corner"].as_array();
    if (!corners) throw Error(signoff_config + ": no [[corner]] table");
    for (auto& node : *corners) {
        auto* corner = node.as_table();
        if (!corner) throw Error(signoff_config + ": a corner is not a table");
        auto* libs = (*corner)["lib"].node();
        if (!libs) continue;
        auto* list = libs->as_array();
        if (!list) throw Error(signoff_config + ": a corner's lib is not a list");
        for (auto& entry : *list) {
            auto text = entry.value<std::string>();
            if (!text) throw Error(signoff_config + ": a corner's lib holds something other than a path");
            judged.insert(fs::path(*text).filename().string());
        }
    }
    return judged;
}

std::vector<std::string> delivered_misses(const std::vector<LibraryEdges>& libraries,
                                          const std::set<std::string>& judged) {
    std::vector<std::string> delivered;
    for (auto& library : libraries) {
        bool missed = false;
        for (auto& edge : library.edges) missed = missed || (edge.gate && !(edge.ratio <= 1.0));
        if (missed && judged.count(library.library + ".lib")) delivered.push_back(library.library);
    }
    return delivered;
}

void write_path_misses(const PathVerdict& verdict, const std::string& reports, const std::string& corner) {
    fs::create_directories(reports);
    write_file(reports + "/path_misses." + corner + ".txt", verdict.misses);
}

}  // namespace pifan::prove
