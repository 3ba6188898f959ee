// A sized chain on kit inverters, timed by OpenSTA and ngspice
#include "prove/snapped.hpp"

#include "characterize/bench.hpp"
#include "characterize/context.hpp"
#include "common/error.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "common/toml_file.hpp"
#include "kit/kit.hpp"
#include "liberty/writer.hpp"
#include "prove/paths.hpp"

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>

namespace pifan::prove {

namespace fs = std::filesystem;

namespace {

std::string fixed(double value, int decimals) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    return buffer;
}

std::string listed(const std::vector<std::string>& names) {
    std::string text;
    for (size_t k = 0; k < names.size(); ++k)
        text += (k == 0 ? "" : k + 1 == names.size() ? " and " : ", ") + names[k];
    return text;
}

}  // namespace

SnappedStage snap_size(double size, const std::vector<FamilyCell>& family) {
    if (family.empty()) throw Error("snap: the inverter family is empty");
    if (!(size > 0) || !std::isfinite(size)) throw Error("snap: a size of " + format_number(size) + " is not positive");
    const FamilyCell* largest = &family.front();
    for (auto& cell : family) {
        if (!(cell.size > 0)) throw Error("snap: " + cell.base + " has no size");
        if (cell.size > largest->size) largest = &cell;
    }

    // Every cell at every count of copies up to what the largest cell needs
    int most = std::max(1, static_cast<int>(std::ceil(size / largest->size)));
    SnappedStage best;
    double best_error = 0;
    for (int copies = 1; copies <= most; ++copies)
        for (auto& cell : family) {
            double error = std::abs(std::log(copies * cell.size / size));
            if (best.base.empty() || error < best_error) {
                best = {cell.base, copies, copies * cell.size};
                best_error = error;
            }
        }
    return best;
}

std::vector<FamilyCell> family_sizes(characterize::FlavourContext& context, const std::vector<std::string>& bases,
                                     const std::string& reference, double vdd) {
    // Charge over swing of the input, both edges, into about four of the cell's own inputs
    auto capacitance = [&](const std::string& base) {
        std::string cell = kit::cell_name(base, context.flavour);
        const auto& library = context.liberty_of(cell);
        auto info = characterize::describe_cell(library, cell);
        characterize::CellBench bench(context.netlist, info, context.models(), vdd, characterize::read_thresholds(library));
        double fins = 0;
        for (auto& mosfet : netlist::flatten_cell(context.netlist, lower(cell)).mosfets) fins += mosfet.nfin;
        double load = 4 * fins / 6 * 0.6e-15;
        const auto& arc = info.arcs.at(0);
        double total = 0;
        for (auto edge : {measure::Edge::rise, measure::Edge::fall})
            total += bench.edge(arc, edge, 20e-12, load, true).input_capacitance;
        if (!(total > 0)) throw Error("snap: " + cell + " draws no input charge");
        return total / 2;
    };
    double unit = capacitance(reference);
    std::vector<FamilyCell> family;
    for (auto& base : bases) family.push_back({base, capacitance(base) / unit});
    return family;
}

std::vector<std::string> read_family(const std::string& path) {
    auto table = read_toml(path);
    auto list = table["family"].as_array();
    if (!list || list->empty()) throw Error(path + ": family must be a list of kit inverters");
    std::vector<std::string> family;
    for (auto& item : *list) {
        auto name = item.value<std::string>();
        if (!name || !starts_with(*name, "INV")) throw Error(path + ": family holds something that is not an inverter");
        family.push_back(*name);
    }
    return family;
}

bool read_needs_copies(const std::string& path) {
    auto table = read_toml(path);
    if (!table.contains("needs_copies")) return false;
    auto value = table["needs_copies"].value<bool>();
    if (!value) throw Error(path + ": needs_copies must be true or false");
    return *value;
}

LibraryFamily family_in_library(const std::vector<std::string>& family, const kit::LibGroup& library,
                                const kit::Flavour& flavour) {
    LibraryFamily split;
    for (auto& base : family)
        (library.child("cell", kit::cell_name(base, flavour)) ? split.kept : split.left_out).push_back(base);
    if (split.kept.empty())
        throw Error("snap: the library " + (library.args.empty() ? std::string("?") : library.args.front()) +
                    " holds no cell of the inverter family");
    return split;
}

void check_parallel_copies(const std::vector<SnappedStage>& stages, const std::string& design) {
    for (auto& stage : stages)
        if (stage.copies > 1) return;
    throw Error("prove snapped: " + design +
                " splits no stage into parallel copies, and this problem exists to time them");
}

std::string copies_sentence(const std::vector<SnappedStage>& stages) {
    std::vector<std::string> split;
    for (size_t k = 0; k < stages.size(); ++k)
        if (stages[k].copies > 1)
            split.push_back("stage " + std::to_string(k + 1) + " into " + std::to_string(stages[k].copies) + " " +
                            stages[k].base);
    if (split.empty()) return "No stage is split into parallel copies.";
    return "A stage above the largest cell is split into parallel copies with their inputs and outputs joined: " +
           listed(split) + ".";
}

Path snapped_path(const std::string& name, const std::string& reference, const SnappedStage& driver_side,
                  const std::vector<SnappedStage>& stages, const std::vector<double>& branching, double load,
                  const kit::LibGroup& written,
                  const std::function<characterize::CellInfo(const std::string&)>& info_of) {
    if (stages.empty()) throw Error("prove snapped: " + name + " has no stage");
    if (branching.size() + 1 != stages.size())
        throw Error("prove snapped: " + name + " has " + std::to_string(branching.size()) + " branchings for " +
                    std::to_string(stages.size()) + " stages");
    if (!(load > 0) || !std::isfinite(load)) throw Error("prove snapped: " + name + " drives no load");
    auto stage_of = [&](const std::string& base, int copies) {
        PathStage stage;
        stage.info = info_of(base);
        if (stage.info.arcs.empty()) throw Error("prove snapped: " + stage.info.name + " has no arc");
        stage.arc = stage.info.arcs.front();
        stage.copies = copies;
        return stage;
    };

    // Place the driver, its side cells at four of their own inputs
    Path path;
    path.name = name;
    path.load = load;
    auto driver = stage_of(reference, 1);
    for (int k = 0; k < driver_side.copies; ++k)
        driver.side_loads.push_back(working_side_load(written, info_of(driver_side.base)));
    path.stages.push_back(driver);

    // Place the stages, each branch as copies of the next stage's cell
    for (size_t k = 0; k < stages.size(); ++k) {
        auto stage = stage_of(stages[k].base, stages[k].copies);
        if (k + 1 < stages.size()) {
            double branches = branching[k];
            if (!(branches >= 1) || branches != std::floor(branches))
                throw Error("prove snapped: a branching of " + format_number(branches) +
                            " is not a whole number from 1");
            auto copy = side_load(info_of(stages[k + 1].base));
            int count = (static_cast<int>(branches) - 1) * stages[k + 1].copies;
            stage.side_loads.assign(count, copy);
        }
        path.stages.push_back(stage);
    }

    // Load each branch cell as a cell of the stage it copies
    return mirrored_side_loads(path, written, 1);
}

bool prove_snapped_design(const SnappedRequest& request) {
    const auto& config = request.config;
    if (!fs::exists(request.designs)) throw Error("prove snapped: " + request.designs + " is missing");
    auto designs = nlohmann::json::parse(read_file(request.designs));
    characterize::FlavourContext context(config.kit, config.corner, request.paths, request.flavour);
    auto corner = kit::corner(config.corner);

    // The design and its chain
    std::vector<double> sizes, branching;
    double driver_fanout = 0, load = 0, vdd = 0;
    try {
        const auto& problem = designs.at("problem");
        const auto& modes = designs.at("flavours").at(request.flavour);
        if (!modes.contains(request.mode))
            throw Error("prove snapped: " + request.designs + " has no " + request.mode + " design of " +
                        request.flavour);
        const auto& design = modes.at(request.mode);
        if (!design.at("feasible").get<bool>())
            throw Error("prove snapped: the " + request.mode + " design of " + request.flavour + " is not feasible");
        if (!request.problem.empty() && problem.at("name").get<std::string>() != request.problem)
            throw Error("prove snapped: " + request.designs + " holds the designs of " +
                        problem.at("name").get<std::string>() + ", not of " + request.problem);
        sizes = design.at("sizes").get<std::vector<double>>();
        vdd = design.at("vdd").get<double>();
        branching = problem.at("branching").get<std::vector<double>>();
        driver_fanout = problem.at("driver_fanout").get<double>();
        load = problem.at("load").get<double>();
    } catch (const nlohmann::json::exception& error) {
        throw Error("prove snapped: " + request.designs + " is not a sizer's file (" + error.what() + ")");
    }
    for (double b : branching)
        if (b != std::floor(b)) throw Error("prove snapped: a branching of " + format_number(b) + " is not whole");

    // The written Liberty at the design's supply
    std::string name = liberty::library_name(corner.name, vdd, corner.temp_c, context.flavour.name);
    std::string lib_path = request.paths.liberty() + "/" + name + ".lib";
    if (!fs::exists(lib_path))
        throw Error("prove snapped: " + lib_path + " is missing; the design's supply needs a library");
    auto written = kit::read_liberty(lib_path);

    // Snap only to cells that the written library holds
    std::string reference = "INVx1";
    auto in_library = family_in_library(request.family, written, context.flavour);
    auto family = family_sizes(context, in_library.kept, reference, vdd);
    auto info_of = [&](const std::string& base) {
        std::string cell = kit::cell_name(base, context.flavour);
        if (!written.child("cell", cell))
            throw Error("prove snapped: " + lib_path + " has no " + cell + ", which the snapped design uses");
        return characterize::describe_cell(context.liberty_of(cell), cell);
    };

    // The driver's other inputs are reference inverters when they come to a whole number
    SnappedStage driver_side{reference, 0, 0};
    double side = (driver_fanout - 1) * sizes.front();
    if (side > 1e-9) {
        driver_side = {reference, static_cast<int>(std::lround(side)), std::round(side)};
        if (std::abs(side - std::round(side)) > 1e-9) driver_side = snap_size(side, family);
    }
    std::vector<SnappedStage> snapped;
    for (double size : sizes) snapped.push_back(snap_size(size, family));

    // Stop before the timing runs when a problem that needs copies has none
    std::string path_name = request.report + "_" + request.flavour + "_" + request.mode;
    if (request.needs_copies) check_parallel_copies(snapped, path_name);

    // The load is C_L reference inputs at the written pin capacitance of the reference
    auto reference_info = info_of(reference);
    const auto* reference_cell = written.child("cell", reference_info.name);
    const auto* pin = reference_cell ? reference_cell->child("pin", reference_info.inputs.front()) : nullptr;
    auto capacitance = pin ? pin->attribute("capacitance") : std::nullopt;
    auto unit = capacitance ? parse_number(*capacitance) : std::nullopt;
    if (!unit || !(*unit > 0)) throw Error("prove snapped: " + lib_path + " gives no input capacitance of " + reference);
    auto path = snapped_path(path_name, reference, driver_side, snapped, branching, load * *unit * 1e-15, written,
                             info_of);

    // OpenSTA, ngspice and the solver on the same path
    std::string run = request.paths.runs() + "/prove_snapped/" + path.name;
    auto sta = sta_path(path, {lib_path}, "sta/time_path.tcl", run);
    auto thresholds = characterize::read_thresholds(context.liberty_of(reference_info.name));
    PathDeckSetup setup{&context.kit, context.corner, &context.netlist, vdd, thresholds, request.paths.decks};
    std::string deck = render_path(setup, path, run);
    auto spice = spice_path(setup, path, deck);
    auto solver = solve_path(setup, context.models(), path, deck);

    Provenance record("prove-snapped");
    record.add_input("designs", request.designs);
    record.add_input("liberty", lib_path);
    record.add_input("deck", deck);
    std::string text = "The " + request.mode + " design of the " + request.flavour +
                       " flavour snapped to kit inverters (size = input capacitance over INVx1's), with INVx1 as "
                       "its driver at "
                       "fanout " + format_number(driver_fanout) + " and its side inverters each driving four times "
                       "their own written input capacitance, the off-path branches as copies of the next stage that "
                       "each carry what that stage drives (each cell its share over the stage's copies), and " +
                       format_number(load) + " INVx1 inputs (" + fixed(path.load * 1e15, 2) +
                       " fF) as its load, at " + format_number(vdd) + " V. OpenSTA on " + name +
                       " against ngspice on the kit netlists, bound 10%.\n\n";
    text += "Snapped to " + listed(in_library.kept) + ", the cells of the family that " + name + " holds.";
    if (!in_library.left_out.empty())
        text += " Left out because the library lacks them: " + listed(in_library.left_out) + ".";
    text += "\n";
    text += copies_sentence(snapped) + "\n\n";
    text += "stage  wanted  copies  cell      size  side loads\n";
    char line[512];
    std::snprintf(line, sizeof line, "%-5s %7s  %6d  %-8s %6.2f  %s\n", "drive", "", 1, reference.c_str(), 1.0,
                  side_load_text(path.stages[0]).c_str());
    text += line;
    for (size_t k = 0; k < sizes.size(); ++k) {
        std::snprintf(line, sizeof line, "%5zu %7.3f  %6d  %-8s %6.2f  %s\n", k + 1, sizes[k], snapped[k].copies,
                      snapped[k].base.c_str(), snapped[k].size, side_load_text(path.stages[k + 1]).c_str());
        text += line;
    }
    text += "\ninput  OpenSTA    ngspice    solver     error\n";
    nlohmann::json rows = nlohmann::json::array();
    bool passed = true;
    for (auto [edge, sta_delay, spice_delay, solver_delay] :
         {std::tuple<const char*, double, double, double>{"rise", sta.rise, spice.rise, solver.rise},
          {"fall", sta.fall, spice.fall, solver.fall}}) {
        double ratio = path_ratio(sta_delay, spice_delay);
        passed = passed && ratio <= 1.0;
        std::snprintf(line, sizeof line, "%-5s %7.2f ps %7.2f ps %7.2f ps %+6.2f%%  %s\n", edge, sta_delay * 1e12,
                      spice_delay * 1e12, solver_delay * 1e12, 100 * (sta_delay - spice_delay) / spice_delay,
                      ratio <= 1.0 ? "pass" : "MISS");
        text += line;
        rows.push_back({{"input_edge", edge}, {"opensta_ps", sta_delay * 1e12}, {"ngspice_ps", spice_delay * 1e12},
                        {"solver_ps", solver_delay * 1e12}, {"ratio", ratio}});
    }

    // Each stage's share, the driver first
    text += "\nstage  input  OpenSTA    ngspice    solver\n";
    for (auto [edge, sta_stages, spice_stages, solver_stages] :
         {std::tuple<const char*, const std::vector<double>*, const std::vector<double>*, const std::vector<double>*>{
              "rise", &sta.rise_stages, &spice.rise_stages, &solver.rise_stages},
          {"fall", &sta.fall_stages, &spice.fall_stages, &solver.fall_stages}}) {
        if (sta_stages->size() != path.stages.size() || spice_stages->size() != path.stages.size() ||
            solver_stages->size() != path.stages.size())
            throw Error("prove snapped: " + path.name + " lacks a stage delay for the input " + edge);
        for (size_t k = 0; k < path.stages.size(); ++k) {
            std::snprintf(line, sizeof line, "%5s  %-5s %7.2f ps %7.2f ps %7.2f ps\n",
                          k == 0 ? "drive" : std::to_string(k).c_str(), edge, (*sta_stages)[k] * 1e12,
                          (*spice_stages)[k] * 1e12, (*solver_stages)[k] * 1e12);
            text += line;
        }
    }
    text += std::string("\nResult: ") + (passed ? "pass" : "FAIL") + "\n";
    auto loads_of = [](const PathStage& stage) {
        nlohmann::json loads = nlohmann::json::array();
        for (auto& load : stage.side_loads) loads.push_back({{"cell", load.info.name}, {"load_ff", load.load * 1e15}});
        return loads;
    };
    nlohmann::json stages = nlohmann::json::array();
    for (size_t k = 0; k < sizes.size(); ++k)
        stages.push_back({{"wanted", sizes[k]}, {"cell", snapped[k].base}, {"copies", snapped[k].copies},
                          {"size", snapped[k].size}, {"side_loads", loads_of(path.stages[k + 1])}});
    std::string folder = request.paths.reports() + "/prove_snapped";
    std::string json_path = folder + "/" + request.report + ".json";
    write_file(folder + "/" + request.report + ".txt", text);
    write_file(json_path,
               nlohmann::json({{"run_id", record.run_id()}, {"flavour", request.flavour}, {"mode", request.mode},
                               {"vdd", vdd}, {"load_ff", path.load * 1e15}, {"family", in_library.kept},
                               {"left_out_of_family", in_library.left_out},
                               {"driver_side_loads", loads_of(path.stages[0])}, {"stages", stages}, {"edges", rows},
                               {"deck", portable_path(deck)}, {"passed", passed}})
                       .dump(1) + "\n");
    record.set("passed", passed);
    record.write_beside(json_path);
    std::fputs(text.c_str(), stdout);
    return passed;
}

}  // namespace pifan::prove
