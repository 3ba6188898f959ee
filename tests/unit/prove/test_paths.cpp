// Timed paths: construction, Verilog, deck text, OpenSTA's report and the bound
#include "common/error.hpp"
#include "common/text.hpp"
#include "prove/paths.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using namespace pifan::prove;
using Catch::Matchers::ContainsSubstring;
using Catch::Approx;

namespace {

characterize::CellInfo cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& function) {
    characterize::CellInfo info;
    info.name = name;
    info.inputs = inputs;
    info.outputs = {{"Y", kit::Function::parse(function)}};
    info.arcs = characterize::enumerate_arcs(info.inputs, info.outputs);
    return info;
}

std::vector<std::string> names(const Path& path) {
    std::vector<std::string> list;
    for (auto& stage : path.stages) list.push_back(stage.info.name);
    return list;
}

std::string fixture(const std::string& name) {
    return read_file(std::string(PIFAN_SOURCE_DIR) + "/tests/fixtures/prove/" + name);
}

// The cells of the R library of the CI sample, as its paths name them
const auto kInverter = cell("INVx1_ASAP7_75t_R", {"A"}, "!A");
const auto kInverter2 = cell("INVx2_ASAP7_75t_R", {"A"}, "!A");
const auto kInverter5 = cell("INVx5_ASAP7_75t_R", {"A"}, "!A");
const auto kInverter8 = cell("INVx8_ASAP7_75t_R", {"A"}, "!A");
const auto kNand = cell("NAND2xp33_ASAP7_75t_R", {"A", "B"}, "!(A * B)");
const auto kAoi = cell("AOI22xp5_ASAP7_75t_R", {"A1", "A2", "B1", "B2"}, "!((A1 * A2) + (B1 * B2))");

// A written library with the input capacitance of INV and of NAND2's pin A, and none of NAND2's pin B
kit::LibGroup written_library() {
    return kit::read_liberty_text("library (written) {\n"
                                  "  cell (INV) {\n"
                                  "    pin (A) { direction : input; capacitance : 0.455; }\n"
                                  "    pin (Y) { direction : output; }\n"
                                  "  }\n"
                                  "  cell (NAND2) {\n"
                                  "    pin (A) { direction : input; capacitance : 0.61; }\n"
                                  "    pin (B) { direction : input; }\n"
                                  "    pin (Y) { direction : output; }\n"
                                  "  }\n"
                                  "}\n",
                                  "written.lib");
}

netlist::Library small_netlist() {
    return netlist::read_spice_text(".subckt INV VSS VDD A Y\n"
                                    "M0 Y A VSS VSS nmos_rvt nfin=1\n"
                                    "M1 Y A VDD VDD pmos_rvt nfin=1\n"
                                    ".ends\n"
                                    ".subckt NAND2 VSS VDD A B Y\n"
                                    "M0 Y A VSS VSS nmos_rvt nfin=1\n"
                                    ".ends\n",
                                    "cells.sp");
}

}  // namespace

TEST_CASE("a path repeats its cells and follows their senses", "[prove][paths]") {
    auto path = make_path("p", {kInverter}, 4);
    CHECK(path.stages.size() == 4);
    CHECK_FALSE(path_inverts(path));
    auto mixed = make_path("q", {kInverter, kNand, kInverter}, 2);
    CHECK(mixed.stages.size() == 3);
    CHECK(path_inverts(mixed));
    CHECK_THROWS_AS(make_path("none", {}, 4), Error);
}

TEST_CASE("every stage of the fanout path drives four cells", "[prove][paths]") {
    auto base = make_path("lib", {kInverter, kNand}, 4);
    auto path = fanout_path(base, "lib fanout_4");
    REQUIRE(path.stages.size() == 4);
    CHECK(names(path) == names(base));
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const auto& stage = path.stages[k];
        const auto& next = k + 1 < path.stages.size() ? path.stages[k + 1] : path.stages[k];
        REQUIRE(stage.side_loads.size() == 3);
        for (auto& load : stage.side_loads) {
            CHECK(load.info.name == next.info.name);
            CHECK(load.arc.input == next.arc.input);
            CHECK(load.arc.side == next.arc.side);
        }
    }

    // The last stage, a NAND2, drives three more NAND2 with B tied as its own
    CHECK(path.stages[3].side_loads[0].arc.side.at("B"));
    CHECK(base.stages[0].side_loads.empty());
}

TEST_CASE("the branch path drives another kind of cell from its middle", "[prove][paths]") {
    auto base = make_path("lib", {kInverter, kInverter2, kInverter5, kInverter8, kNand}, 4);
    auto path = branch_path(base, {kInverter, kInverter2, kInverter5, kInverter8, kNand}, "lib branch");
    REQUIRE(path.stages.size() == 5);
    CHECK(names(path) == names(base));
    for (size_t k = 0; k < path.stages.size(); ++k) CHECK(path.stages[k].side_loads.size() == (k == 2 ? 1u : 0u));
    CHECK(path.stages[3].info.name == "INVx8_ASAP7_75t_R");
    CHECK(path.stages[2].side_loads[0].info.name == "NAND2xp33_ASAP7_75t_R");

    // Four stages branch after the second, past an inverter of another size, into a NAND2 tied as its first arc
    auto short_path = branch_path(make_path("lib", {kInverter, kNand}, 4), {kInverter2, kNand}, "lib branch");
    REQUIRE(short_path.stages[1].side_loads.size() == 1);
    CHECK(short_path.stages[2].info.name == "INVx1_ASAP7_75t_R");
    CHECK(short_path.stages[1].side_loads[0].info.name == "NAND2xp33_ASAP7_75t_R");
    CHECK(short_path.stages[1].side_loads[0].arc.side == characterize::State{{"B", true}});

    // A library of one kind has nothing to branch to
    CHECK_THROWS_WITH(branch_path(make_path("lib", {kInverter, kInverter2}, 4), {kInverter, kInverter2}, "lib branch"),
                      ContainsSubstring("lib branch"));
}

TEST_CASE("small cells drive larger ones in order of input capacitance", "[prove][paths]") {
    auto check = [](const std::vector<SizedCell>& cells) {
        auto path = small_to_large_path("lib small_to_large", cells, "INVx1_ASAP7_75t_R", 4);
        CHECK(names(path) == std::vector<std::string>{"INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
                                                      "INVx5_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx8_ASAP7_75t_R"});
    };
    check({{kInverter, 0.62}, {kInverter2, 1.1}, {kInverter5, 2.3}, {kInverter8, 3.4}, {kNand, 0.35}});
    check({{kInverter8, 3.4}, {kNand, 0.35}, {kInverter5, 2.3}, {kInverter2, 1.1}, {kInverter, 0.62}});

    // Sizes decide the order, not names
    auto swapped = small_to_large_path("lib", {{kInverter, 0.62}, {kInverter2, 2.0}, {kInverter5, 1.5}},
                                       "INVx1_ASAP7_75t_R", 4);
    CHECK(names(swapped)[1] == "INVx5_ASAP7_75t_R");
    CHECK(names(swapped)[3] == "INVx2_ASAP7_75t_R");

    // With no larger inverter, larger cells of any kind, repeated to four stages
    auto fallback = small_to_large_path("lib", {{kInverter, 0.62}, {kNand, 0.35}, {kAoi, 0.70}}, "INVx1_ASAP7_75t_R", 4);
    CHECK(names(fallback) == std::vector<std::string>{"INVx1_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R",
                                                      "AOI22xp5_ASAP7_75t_R"});
    auto unequal = small_to_large_path("lib", {{kInverter, 0.62}, {kAoi, 0.71}, {kNand, 0.70}}, "INVx1_ASAP7_75t_R", 4);
    CHECK(names(unequal)[1] == "NAND2xp33_ASAP7_75t_R");
    CHECK(names(unequal)[3] == "AOI22xp5_ASAP7_75t_R");

    // Nothing larger, or no INVx1, stops naming the library
    CHECK_THROWS_WITH(small_to_large_path("pifan_tt_0p70v_25c_L small_to_large", {{kInverter, 0.62}, {kNand, 0.35}},
                                          "INVx1_ASAP7_75t_R", 4),
                      ContainsSubstring("pifan_tt_0p70v_25c_L") && ContainsSubstring("no inverter is larger"));
    CHECK_THROWS_WITH(small_to_large_path("pifan_tt_0p70v_25c_L small_to_large", {{kInverter, 0.62}, {kNand, 0.62}},
                                          "INVx1_ASAP7_75t_R", 4),
                      ContainsSubstring("pifan_tt_0p70v_25c_L"));
    CHECK_THROWS_WITH(small_to_large_path("pifan_tt_0p70v_25c_L small_to_large", {{kInverter2, 1.1}},
                                          "INVx1_ASAP7_75t_R", 4),
                      ContainsSubstring("pifan_tt_0p70v_25c_L"));
}

TEST_CASE("path Verilog ties the side inputs", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto text = path_verilog(make_path("p", {inverter, nand}, 2));
    CHECK_THAT(text, ContainsSubstring("INV u0 (.A(in), .Y(n1));"));
    CHECK_THAT(text, ContainsSubstring("NAND2 u1 (.A(n1), .B(1'b1), .Y(out));"));
}

TEST_CASE("path Verilog places parallel copies and side loads", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto path = make_path("p", {inverter}, 2);
    path.stages[0].copies = 2;
    path.stages[0].side_loads = {side_load(inverter), side_load(inverter)};
    auto text = path_verilog(path);
    CHECK_THAT(text, ContainsSubstring("INV u0 (.A(in), .Y(n1));"));
    CHECK_THAT(text, ContainsSubstring("INV u0_1 (.A(in), .Y(n1));"));
    CHECK_THAT(text, ContainsSubstring("INV s0_0_cell (.A(n1), .Y(s0_0));"));
    CHECK_THAT(text, ContainsSubstring("INV s0_1_cell (.A(n1), .Y(s0_1));"));
    CHECK_THAT(text, ContainsSubstring("wire s0_1;"));

    // A stage of no cell, or a side load with an input left untied, stops
    auto empty = make_path("p", {inverter}, 2);
    empty.stages[0].copies = 0;
    CHECK_THROWS_AS(path_verilog(empty), Error);
    auto untied = make_path("p", {inverter}, 2);
    auto load = side_load(cell("NAND2", {"A", "B"}, "!(A * B)"));
    load.arc.side.clear();
    untied.stages[0].side_loads = {load};
    CHECK_THROWS_WITH(path_verilog(untied), ContainsSubstring("untied"));
}

TEST_CASE("a multi-input side load is tied as its first arc in Verilog and in the deck", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto aoi = cell("AOI22", {"A1", "A2", "B1", "B2"}, "!((A1 * A2) + (B1 * B2))");
    auto path = make_path("p", {inverter}, 2);
    path.stages[0].side_loads = {side_load(aoi)};
    const auto& arc = path.stages[0].side_loads[0].arc;
    REQUIRE(arc.input == "A1");
    REQUIRE(arc.side == characterize::State{{"A2", true}, {"B1", false}, {"B2", false}});

    CHECK_THAT(path_verilog(path),
               ContainsSubstring("AOI22 s0_0_cell (.A1(n1), .A2(1'b1), .B1(1'b0), .B2(1'b0), .Y(s0_0));"));

    auto netlist = netlist::read_spice_text(".subckt INV VSS VDD A Y\n"
                                            "M0 Y A VSS VSS nmos_rvt nfin=1\n"
                                            "M1 Y A VDD VDD pmos_rvt nfin=1\n"
                                            ".ends\n"
                                            ".subckt AOI22 VSS VDD A1 A2 B1 B2 Y\n"
                                            "M0 Y A1 VSS VSS nmos_rvt nfin=1\n"
                                            ".ends\n",
                                            "cells.sp");
    auto text = path_instances(netlist, path, 0.7);
    CHECK_THAT(text.instances, ContainsSubstring("xs0_0 vss vdd n1 s0_0_a2 s0_0_b1 s0_0_b2 s0_0 aoi22\n"));
    CHECK_THAT(text.instances, ContainsSubstring("xu0 vss vdd in n1 inv\n"));
    CHECK_THAT(text.instances, ContainsSubstring("xu1 vss vdd n1 out inv\n"));
    CHECK_THAT(text.ties, ContainsSubstring("vties0_0a2 s0_0_a2 0 0.7\n"));
    CHECK_THAT(text.ties, ContainsSubstring("vties0_0b1 s0_0_b1 0 0\n"));
    CHECK_THAT(text.ties, ContainsSubstring("vties0_0b2 s0_0_b2 0 0\n"));

    // A pin that the arc does not name stops
    auto missing = path;
    missing.stages[0].side_loads[0].info.inputs.pop_back();
    missing.stages[0].side_loads[0].arc.side.erase("B2");
    CHECK_THROWS_WITH(path_instances(netlist, missing, 0.7), ContainsSubstring("not connected"));
}

TEST_CASE("OpenSTA's report of a real path gives each stage's share", "[prove][paths]") {
    std::vector<characterize::CellInfo> cells{kInverter, kInverter2, kInverter5, kInverter8, kNand};
    auto path = branch_path(make_path("lib", cells, 4), cells, "lib branch");
    auto text = fixture("sta_branch_R.log");
    auto delay = parse_sta_log(text, path, "sta_branch_R.log");
    CHECK(delay.rise == Catch::Approx(69.1699e-12).epsilon(1e-9));
    CHECK(delay.fall == Catch::Approx(81.2302e-12).epsilon(1e-9));
    REQUIRE(delay.rise_stages.size() == 5);
    REQUIRE(delay.fall_stages.size() == 5);
    CHECK(delay.rise_stages[0] == Catch::Approx(12.15e-12).epsilon(1e-9));
    CHECK(delay.rise_stages[2] == Catch::Approx(9.65e-12).epsilon(1e-9));
    CHECK(delay.rise_stages[4] == Catch::Approx(30.67e-12).epsilon(1e-9));
    double sum = 0;
    for (double stage : delay.fall_stages) sum += stage;
    CHECK(sum == Catch::Approx(delay.fall).epsilon(1e-3));

    // A garbled arrival, a report cut short, or no report, fails
    CHECK_THROWS_WITH(parse_sta_log(fixture("sta_branch_R_garbled.log"), path, "garbled"), ContainsSubstring("JSON"));
    CHECK_THROWS_AS(parse_sta_log(fixture("sta_branch_R_truncated.log"), path, "truncated"), Error);
    CHECK_THROWS_AS(parse_sta_log("", path, "empty"), Error);

    // A warning on a kit file's line is passed over where that file is the kit's, and fails
    // where it is not, or where the warning names another file
    std::string kit_file = "/kit/asap7sc7p5t_SIMPLE_RVT_TT.lib.gz";
    auto warned = "Warning 1212: " + kit_file + " line 13178, timing group from output port.\n" + text;
    CHECK(parse_sta_log(warned, path, "warned", {kit_file}).rise == Catch::Approx(69.1699e-12).epsilon(1e-9));
    CHECK_THROWS_WITH(parse_sta_log(warned, path, "warned"), ContainsSubstring("Warning 1212"));
    CHECK_THROWS_AS(parse_sta_log(warned, path, "warned", {"/kit/asap7sc7p5t_AO_RVT_TT.lib.gz"}), Error);
    CHECK_THROWS_AS(parse_sta_log("Error: " + kit_file + " line 3, no cell.\n" + text, path, "erred", {kit_file}), Error);

    // A path whose stages are not the report's fails
    auto shorter = make_path("lib", {kInverter, kInverter2, kInverter5, kInverter8}, 4);
    CHECK_THROWS_WITH(parse_sta_log(text, shorter, "shorter"), ContainsSubstring("pins"));
    auto other = path;
    other.stages[2].info.name = "INVx4_ASAP7_75t_R";
    CHECK_THROWS_WITH(parse_sta_log(text, other, "other"), ContainsSubstring("stage 3"));

    // The full report's arrival must agree with the JSON path's, and must be there
    auto moved = text;
    moved.replace(moved.find("69.1699   data arrival time"), 7, "69.4699");
    CHECK_THROWS_WITH(parse_sta_log(moved, path, "moved"), ContainsSubstring("full report"));
    auto missing = text;
    missing.replace(missing.find("data arrival time"), 17, "data arrival");
    CHECK_THROWS_WITH(parse_sta_log(missing, path, "missing"), ContainsSubstring("no arrival"));

    // A warning anywhere fails
    CHECK_THROWS_WITH(parse_sta_log("Warning: pin A has no arrival\n" + text, path, "warned"),
                      ContainsSubstring("Warning"));
}

TEST_CASE("a working side load drives four of its own written inputs in the deck and in OpenSTA", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto library = written_library();
    auto load = working_side_load(library, inverter);
    CHECK(load.load == Catch::Approx(4 * 0.455e-15).epsilon(1e-12));
    CHECK(side_load(inverter).load == 0);

    // One loaded and one open side load on the first stage, a NAND2 loaded on the second
    auto path = make_path("p", {inverter}, 2);
    path.stages[0].side_loads = {load, side_load(inverter)};
    path.stages[1].side_loads = {working_side_load(library, nand)};
    auto text = path_instances(small_netlist(), path, 0.7);
    CHECK_THAT(text.instances, ContainsSubstring("xs0_0 vss vdd n1 s0_0 inv\ncs0_0 s0_0 0 1.82e-15\n"));
    CHECK_THAT(text.instances, ContainsSubstring("xs0_1 vss vdd n1 s0_1 inv\n"));
    CHECK_THAT(text.instances, !ContainsSubstring("cs0_1 "));
    CHECK_THAT(text.instances, ContainsSubstring("xs1_0 vss vdd out s1_0_b s1_0 nand2\ncs1_0 s1_0 0 2.44e-15\n"));

    // The Verilog names the loaded nets, and the load file lists them in fF, the open one left out
    auto verilog = path_verilog(path);
    CHECK_THAT(verilog, ContainsSubstring("INV s0_0_cell (.A(n1), .Y(s0_0));"));
    CHECK_THAT(verilog, ContainsSubstring("wire s0_0;"));
    CHECK_THAT(verilog, ContainsSubstring("NAND2 s1_0_cell (.A(out), .B(1'b1), .Y(s1_0));"));
    CHECK(side_load_file(path) == "s0_0 1.82\ns1_0 2.44\n");
    CHECK(side_load_file(make_path("p", {inverter}, 2)).empty());

    // The report names each side load with its load
    CHECK(side_load_text(path.stages[0]) == "1 x INV (1.82 fF each), 1 x INV (open)");
    CHECK(side_load_text(path.stages[1]) == "1 x NAND2 (2.44 fF each)");
    CHECK(side_load_text(make_path("p", {inverter}, 2).stages[0]) == "none");

    // A load that is not a finite number of farads, zero or more, stops
    auto negative = path;
    negative.stages[0].side_loads[0].load = -1e-15;
    CHECK_THROWS_WITH(path_verilog(negative), ContainsSubstring("load"));
    CHECK_THROWS_AS(side_load_file(negative), Error);
    negative.stages[0].side_loads[0].load = std::nan("");
    CHECK_THROWS_AS(path_instances(small_netlist(), negative, 0.7), Error);
}

TEST_CASE("the working paths load every side load and keep the open path as it was", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto open = fanout_path(make_path("lib", {inverter, nand}, 4), "lib fanout_4_open");
    auto library = written_library();

    // The NAND2's pin A has a written capacitance, so INV, NAND2, INV, NAND2 loads
    auto inverters = fanout_path(make_path("lib", {inverter}, 4), "lib fanout_4_open");
    auto working = working_side_loads(inverters, library, "lib fanout_4");
    CHECK(working.name == "lib fanout_4");
    for (auto& stage : working.stages)
        for (auto& load : stage.side_loads) CHECK(load.load == Catch::Approx(1.82e-15).epsilon(1e-12));
    for (auto& stage : inverters.stages)
        for (auto& load : stage.side_loads) CHECK(load.load == 0);
    auto mixed = working_side_loads(open, library, "lib fanout_4");
    CHECK(mixed.stages[0].side_loads[0].load == Catch::Approx(2.44e-15).epsilon(1e-12));
    CHECK(mixed.stages[1].side_loads[0].load == Catch::Approx(1.82e-15).epsilon(1e-12));

    // A side load of a cell with no written capacitance on its first input, or of a cell not in the library, fails
    auto without = kit::read_liberty_text("library (written) {\n"
                                          "  cell (INV) { pin (A) { direction : input; } }\n"
                                          "  cell (NAND2) { pin (A) { direction : input; capacitance : 0.61; } }\n"
                                          "}\n",
                                          "without.lib");
    CHECK_THROWS_WITH(working_side_load(without, inverter), ContainsSubstring("INV pin A"));
    CHECK_THROWS_WITH(working_side_loads(open, without, "lib fanout_4"), ContainsSubstring("INV pin A"));
    CHECK_THROWS_AS(working_side_load(library, cell("NOR2", {"A", "B"}, "!(A + B)")), Error);
}

TEST_CASE("a path that ends on input pins loads its end net with receivers alone", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto library = written_library();

    // INV into four INV that each drive four of their own written inputs, from a 10 ps ramp
    auto fanout = end_net_path(make_path("lib", {inverter}, 1), library, inverter, 4, 4, 10e-12, "lib end_fanout_4_10ps");
    CHECK(fanout.name == "lib end_fanout_4_10ps");
    CHECK(fanout.slew == 10e-12);
    CHECK(fanout.load == 0);
    REQUIRE(fanout.stages.size() == 1);
    REQUIRE(fanout.stages[0].side_loads.size() == 4);
    for (auto& load : fanout.stages[0].side_loads) CHECK(load.load == Catch::Approx(4 * 0.455e-15).epsilon(1e-12));
    CHECK(side_load_file(fanout) == "s0_0 1.82\ns0_1 1.82\ns0_2 1.82\ns0_3 1.82\n");
    auto text = path_instances(small_netlist(), fanout, 0.7);
    CHECK_THAT(text.instances, ContainsSubstring("xs0_3 vss vdd out s0_3 inv\ncs0_3 s0_3 0 1.82e-15\n"));

    // An INV into NAND2 pin B with A high, into five INV with open outputs
    auto driven = make_path("lib", {inverter}, 1);
    driven.stages.push_back(stage_on(nand, "B"));
    auto ended = end_net_path(driven, library, inverter, 5, 0, 20e-12, "lib end_nand2_b_20ps");
    CHECK(ended.stages[1].arc.input == "B");
    CHECK(ended.stages[1].arc.side.at("A") == true);
    CHECK(ended.stages[0].side_loads.empty());
    REQUIRE(ended.stages[1].side_loads.size() == 5);
    for (auto& load : ended.stages[1].side_loads) CHECK(load.load == 0);
    CHECK(side_load_file(ended).empty());
    CHECK_THAT(path_verilog(ended), ContainsSubstring("NAND2 u1 (.B(n1), .A(1'b1), .Y(out));"));
    CHECK_THAT(path_verilog(ended), ContainsSubstring("INV s1_4_cell (.A(out), .Y(s1_4));"));

    // No receiver, no stage or a slew that is not positive stops it, and so does a cell with no arc from the pin
    CHECK_THROWS_WITH(end_net_path(driven, library, inverter, 0, 4, 10e-12, "p"), ContainsSubstring("receiver"));
    CHECK_THROWS_AS(end_net_path(Path{}, library, inverter, 4, 4, 10e-12, "p"), Error);
    CHECK_THROWS_WITH(end_net_path(driven, library, inverter, 4, 4, 0, "p"), ContainsSubstring("slew"));
    CHECK_THROWS_WITH(stage_on(nand, "C"), ContainsSubstring("no arc from C"));
}

TEST_CASE("the largest inverter is picked by written input capacitance in either order", "[prove][paths]") {
    std::vector<SizedCell> cells{{kInverter, 0.6}, {kNand, 2.0}, {kInverter8, 4.8}, {kInverter2, 1.1}};
    CHECK(largest_inverter(cells, "p").info.name == "INVx8_ASAP7_75t_R");
    std::reverse(cells.begin(), cells.end());
    CHECK(largest_inverter(cells, "p").info.name == "INVx8_ASAP7_75t_R");
    CHECK_THROWS_WITH(largest_inverter({{kNand, 2.0}}, "lib end_nand2_b_10ps"),
                      ContainsSubstring("lib end_nand2_b_10ps: the library has no inverter"));
}

TEST_CASE("the light path loads each side load with one of its own written inputs", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto library = written_library();
    auto open = fanout_path(make_path("lib", {inverter, nand}, 4), "lib fanout_4_open");
    auto light = working_side_loads(open, library, "lib fanout_4_light", kLightSideLoadFanout);
    auto heavy = working_side_loads(open, library, "lib fanout_4");
    CHECK(light.name == "lib fanout_4_light");

    // INV, NAND2, INV, NAND2: three side loads of the next stage's cell, the last of its own
    std::vector<double> expected{0.61e-15, 0.455e-15, 0.61e-15, 0.61e-15};
    REQUIRE(light.stages.size() == expected.size());
    for (size_t k = 0; k < expected.size(); ++k) {
        REQUIRE(light.stages[k].side_loads.size() == 3);
        for (size_t j = 0; j < 3; ++j) {
            CHECK(light.stages[k].side_loads[j].load == Catch::Approx(expected[k]).epsilon(1e-12));
            CHECK(heavy.stages[k].side_loads[j].load == Catch::Approx(4 * expected[k]).epsilon(1e-12));
        }
    }
    std::printf("light path: %s on stage 1, %s on stage 2\n", side_load_text(light.stages[0]).c_str(),
                side_load_text(light.stages[1]).c_str());
    CHECK(side_load_text(light.stages[0]) == "3 x NAND2 (0.61 fF each)");
    CHECK(side_load_file(light) == "s0_0 0.61\ns0_1 0.61\ns0_2 0.61\ns1_0 0.455\ns1_1 0.455\ns1_2 0.455\n"
                                   "s2_0 0.61\ns2_1 0.61\ns2_2 0.61\ns3_0 0.61\ns3_1 0.61\ns3_2 0.61\n");

    // A fanout that is not a positive number stops
    CHECK_THROWS_AS(working_side_load(library, inverter, 0), Error);
    CHECK_THROWS_AS(working_side_load(library, inverter, -1), Error);
    CHECK_THROWS_AS(working_side_loads(open, library, "lib", std::nan("")), Error);
}

TEST_CASE("side loads that drive a gate carry a row of their own cell in both netlists", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto library = written_library();

    // Two INV stages at a fanout of four, each side INV driving one INV that drives one more
    auto chain = fanout_path(make_path("lib", {inverter}, 2), "lib");
    chain.slew = 10e-12;
    auto light = gate_side_loads(chain, "lib chain_light_10ps");
    CHECK(light.name == "lib chain_light_10ps");
    CHECK(light.slew == 10e-12);
    CHECK(light.load == Catch::Approx(2.88e-15));
    for (auto& stage : light.stages) {
        REQUIRE(stage.side_loads.size() == 3);
        for (auto& load : stage.side_loads) {
            CHECK(load.gates_behind == kGatesBehind);
            CHECK(load.load == 0);
        }
    }
    CHECK(side_load_text(light.stages[0]) == "3 x INV (2 gates behind)");
    CHECK(side_load_file(light).empty());
    std::string verilog = path_verilog(light);
    CHECK_THAT(verilog, ContainsSubstring("INV s0_2_cell (.A(n1), .Y(s0_2));"));
    CHECK_THAT(verilog, ContainsSubstring("INV s0_2_1_cell (.A(s0_2), .Y(s0_2_1));"));
    CHECK_THAT(verilog, ContainsSubstring("INV s1_0_2_cell (.A(s1_0_1), .Y(s1_0_2));"));
    CHECK_THAT(verilog, !ContainsSubstring("s1_0_3"));
    auto text = path_instances(small_netlist(), light, 0.7);
    CHECK_THAT(text.instances, ContainsSubstring("xs1_0 vss vdd out s1_0 inv\nxs1_0_1 vss vdd s1_0 s1_0_1 inv\n"
                                                 "xs1_0_2 vss vdd s1_0_1 s1_0_2 inv\n"));
    CHECK_THAT(text.instances, !ContainsSubstring("cs1_0"));

    // NAND2 pin A into eight INV, each with its row, and a tied side input on every copy
    Path into_nand;
    into_nand.name = "lib";
    into_nand.stages.push_back(stage_on(nand, "A"));
    auto ended = gate_side_loads(end_net_path(into_nand, library, inverter, 8, 0, 20e-12, "lib"),
                                 "lib end_nand2_a_light_20ps");
    REQUIRE(ended.stages[0].side_loads.size() == 8);
    CHECK(ended.load == 0);
    CHECK(side_load_text(ended.stages[0]) == "8 x INV (2 gates behind)");
    CHECK_THAT(path_verilog(ended), ContainsSubstring("INV s0_7_2_cell (.A(s0_7_1), .Y(s0_7_2));"));
    auto tied = gate_side_loads(fanout_path(make_path("lib", {nand}, 1), "lib"), "lib tied");
    auto tied_text = path_instances(small_netlist(), tied, 0.7);
    CHECK_THAT(tied_text.ties, ContainsSubstring("vties0_0_2b s0_0_2_b 0 0.7\n"));

    // No gate behind, a negative count, or a capacitor beside the gates stops it
    CHECK_THROWS_WITH(gate_side_loads(chain, "lib", 0), ContainsSubstring("at least one gate"));
    auto negative = light;
    negative.stages[0].side_loads[0].gates_behind = -1;
    CHECK_THROWS_WITH(path_verilog(negative), ContainsSubstring("-1 gates behind"));
    auto both = light;
    both.stages[0].side_loads[0].load = 1e-15;
    CHECK_THROWS_WITH(path_instances(small_netlist(), both, 0.7), ContainsSubstring("both a capacitor and gates"));
}

TEST_CASE("mirrored side loads carry their next stage's load over its copies", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto library = written_library();

    // INV drives 2 INV and one side INV; the second stage is 2 INV into 5 fF
    auto path = make_path("p", {inverter}, 2);
    path.load = 5e-15;
    path.stages[1].copies = 2;
    path.stages[0].side_loads = {side_load(inverter)};
    CHECK(driven_capacitance(path, 0, library) == Catch::Approx(3 * 0.455e-15).epsilon(1e-12));
    CHECK(driven_capacitance(path, 1, library) == Catch::Approx(5e-15).epsilon(1e-12));
    auto mirrored = mirrored_side_loads(path, library, 0);
    CHECK(mirrored.stages[0].side_loads[0].load == Catch::Approx(2.5e-15).epsilon(1e-12));
    CHECK(path.stages[0].side_loads[0].load == 0);

    // Stages before `first` keep their loads
    path.stages[0].side_loads[0].load = 1e-15;
    CHECK(mirrored_side_loads(path, library, 1).stages[0].side_loads[0].load == 1e-15);

    // A side load of another cell, one on the last stage, a stage past the end and no load stop
    auto other = path;
    other.stages[0].side_loads = {side_load(nand)};
    CHECK_THROWS_WITH(mirrored_side_loads(other, library, 0), ContainsSubstring("not a copy"));
    auto last = path;
    last.stages[1].side_loads = {side_load(inverter)};
    CHECK_THROWS_WITH(mirrored_side_loads(last, library, 0), ContainsSubstring("last stage"));
    CHECK_THROWS_AS(driven_capacitance(path, 2, library), Error);
    auto unloaded = path;
    unloaded.load = 0;
    CHECK_THROWS_AS(mirrored_side_loads(unloaded, library, 0), Error);
}

TEST_CASE("the path bound is 10%, just past it both ways", "[prove][paths]") {
    CHECK(path_ratio(110e-12 * 0.9999, 100e-12) < 1.0);
    CHECK(path_ratio(110e-12 * 1.0001, 100e-12) > 1.0);
    CHECK(path_ratio(90e-12 * 0.9999, 100e-12) > 1.0);
    CHECK(path_ratio(1e-12, 0.0) > 1.0);
}

TEST_CASE("the class bound holds where the kit's library misses 10% on the same side", "[prove][paths]") {
    const double nan = std::numeric_limits<double>::quiet_NaN();
    // The kit just past 10% slow and just inside it, Pifan slow
    CHECK(path_bound(115e-12, 110.01e-12, 100e-12) == kClassPercent);
    CHECK(path_bound(115e-12, 109.99e-12, 100e-12) == kPathPercent);
    // Both fast, and the two on opposite sides in both orders
    CHECK(path_bound(85e-12, 89.99e-12, 100e-12) == kClassPercent);
    CHECK(path_bound(85e-12, 115e-12, 100e-12) == kPathPercent);
    CHECK(path_bound(115e-12, 85e-12, 100e-12) == kPathPercent);
    // No kit Liberty at the supply, and no ngspice delay
    CHECK(path_bound(115e-12, nan, 100e-12) == kPathPercent);
    CHECK_THROWS_AS(path_bound(115e-12, 115e-12, 0.0), Error);
    // The bound scales the ratio: 19.99% and 20.01% against 20%
    CHECK(path_ratio(119.99e-12, 100e-12, kClassPercent) < 1.0);
    CHECK(path_ratio(120.01e-12, 100e-12, kClassPercent) > 1.0);
    CHECK(path_ratio(115e-12, 100e-12, kClassPercent) == Approx(0.75));
}

TEST_CASE("a miss under the class bound names that bound", "[prove][paths]") {
    const auto& corner = kit::corner("tt");
    const auto& flavour = kit::flavour("R");
    PathEdge wide{"end_fanout_4_10ps", "fall", 121e-12, 100e-12, path_ratio(121e-12, 100e-12, kClassPercent), true,
                  125e-12, kClassPercent};
    auto line = path_miss_line("pifan_ci", corner, 0.7, flavour, "pifan_tt_0p70v_25c_R", {wide}, "run-1");
    CHECK_THAT(line, ContainsSubstring("+21.00% against the bound of 20%, where the kit's Liberty gives 125.00 ps, +25.00%"));
    wide.opensta = 119e-12;
    wide.ratio = path_ratio(119e-12, 100e-12, kClassPercent);
    CHECK(path_miss_line("pifan_ci", corner, 0.7, flavour, "pifan_tt_0p70v_25c_R", {wide}, "run-1").empty());
}

TEST_CASE("a library whose path misses gets one line of the worst path edge", "[prove][paths]") {
    const auto& corner = kit::corner("tt");
    const auto& flavour = kit::flavour("SL");
    auto edge = [](const std::string& path, const std::string& input, double opensta) {
        return PathEdge{path, input, opensta, 100e-12, path_ratio(opensta, 100e-12)};
    };

    // Just inside the bound, no line
    std::vector<PathEdge> inside{edge("every_cell", "rise", 109.99e-12), edge("branch", "fall", 90.01e-12)};
    CHECK(path_miss_line("pifan_ci", corner, 0.7, flavour, "pifan_tt_0p70v_25c_SL", inside, "run-1").empty());

    // Just past it, the library's key and the worst edge, whichever comes first
    std::vector<PathEdge> past{edge("every_cell", "rise", 109.99e-12), edge("fanout_4", "fall", 110.02e-12),
                               edge("branch", "rise", 110.01e-12)};
    for (int order = 0; order < 2; ++order) {
        auto line = path_miss_line("pifan_ci", corner, 0.7, flavour, "pifan_tt_0p70v_25c_SL", past, "run-1");
        CHECK(starts_with(line, "pifan_ci:liberty:*_ASAP7_75t_SL/tt/present  pifan_tt_0p70v_25c_SL "));
        CHECK_THAT(line, ContainsSubstring("2 of 3 path edges"));
        CHECK_THAT(line, ContainsSubstring("fanout_4 with the input falling, OpenSTA 110.02 ps against ngspice "
                                           "100.00 ps, +10.02%"));
        CHECK_THAT(line, ContainsSubstring("run-1"));
        CHECK(line.back() == '\n');
        std::reverse(past.begin(), past.end());
    }

    // Another supply takes its corner's tag, and no signoff name or no edge stops
    auto other = path_miss_line("pifan", corner, 0.8, flavour, "pifan_tt_0p80v_25c_SL", past, "run-1");
    CHECK(starts_with(other, "pifan:liberty:*_ASAP7_75t_SL/tt_0p80v/present  "));
    CHECK_THROWS_AS(path_miss_line("", corner, 0.7, flavour, "lib", past, "run-1"), Error);
    CHECK_THROWS_AS(path_miss_line("pifan_ci", corner, 0.7, flavour, "lib", {}, "run-1"), Error);
}

TEST_CASE("a light path miss fails and an open probe miss alone decides nothing", "[prove][paths]") {
    const auto& corner = kit::corner("tt");
    auto edge = [](const std::string& path, const std::string& input, double opensta, bool gate) {
        return PathEdge{path, input, opensta, 100e-12, path_ratio(opensta, 100e-12), gate};
    };
    auto library = [&](std::vector<PathEdge> edges) {
        return LibraryEdges{"pifan_tt_0p70v_25c_R", 0.7, kit::flavour("R"), std::move(edges)};
    };
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-path-verdict-" + std::to_string(getpid()));
    std::filesystem::remove_all(folder);
    std::vector<PathEdge> inside{edge("every_cell", "rise", 95e-12, true), edge("fanout_4", "fall", 90.01e-12, true),
                                 edge("fanout_4_light", "rise", 109.99e-12, true),
                                 edge("fanout_4_light", "fall", 90.01e-12, true)};
    LibraryEdges passing{"pifan_tt_0p70v_25c_L", 0.7, kit::flavour("L"), inside};

    // Every gate just inside the bound and the open probe far past it passes with an empty list
    auto open = inside;
    open.push_back(edge("fanout_4_open", "rise", 89.99e-12, false));
    open.push_back(edge("fanout_4_open", "fall", 85.0e-12, false));
    auto verdict = judge_paths("pifan_ci", corner, {library(open)}, "run-1", 3);
    CHECK(verdict.passed);
    CHECK(verdict.misses.empty());
    CHECK(verdict.missed == 0);
    CHECK(verdict.probe_missed == 2);
    write_path_misses(verdict, folder.string(), "tt");
    size_t files = 0;
    for (auto& entry : std::filesystem::directory_iterator(folder)) {
        std::printf("path verdict: the probe's miss alone leaves %s\n", entry.path().filename().c_str());
        ++files;
    }
    CHECK(files == 1);
    CHECK(read_file((folder / "path_misses.tt.txt").string()).empty());

    // An open edge with no ngspice delay decides nothing either
    auto broken = inside;
    broken.push_back({"fanout_4_open", "rise", 95e-12, 0.0, path_ratio(95e-12, 0.0), false});
    verdict = judge_paths("pifan_ci", corner, {library(broken)}, "run-1", 3);
    CHECK(verdict.passed);
    CHECK(verdict.probe_missed == 1);
    CHECK(verdict.misses.empty());

    // A fanout_4_light edge just past the bound either way fails and names the light path
    for (double opensta : {110.01e-12, 89.99e-12}) {
        auto light = open;
        light[2] = edge("fanout_4_light", "rise", opensta, true);
        verdict = judge_paths("pifan_ci", corner, {library(light), passing}, "run-1", 2);
        CHECK_FALSE(verdict.passed);
        CHECK(verdict.missed == 1);
        CHECK(starts_with(verdict.misses, "pifan_ci:liberty:*_ASAP7_75t_R/tt/present  pifan_tt_0p70v_25c_R misses "
                                          "the path bound on 1 of 4 path edges; worst fanout_4_light with the input "
                                          "rising"));
    }

    // An open edge worse than the gate's miss does not take the gate's line, in either order
    auto gate = inside;
    gate[3] = edge("fanout_4_light", "fall", 89.0e-12, true);
    gate.push_back(edge("fanout_4_open", "fall", 70.0e-12, false));
    for (int order = 0; order < 2; ++order) {
        verdict = judge_paths("pifan_ci", corner, {passing, library(gate)}, "run-1", 2);
        CHECK_THAT(verdict.misses, ContainsSubstring("worst fanout_4_light with the input falling, OpenSTA 89.00 ps"));
        CHECK(std::count(verdict.misses.begin(), verdict.misses.end(), '\n') == 1);
        std::reverse(gate.begin(), gate.end());
    }
    write_path_misses(verdict, folder.string(), "tt");
    CHECK(read_file((folder / "path_misses.tt.txt").string()) == verdict.misses);

    // Where every library of the corner misses, one line keyed by the corner names each, in either order
    auto other = passing;
    other.edges[0] = edge("every_cell", "rise", 111e-12, true);
    for (int order = 0; order < 2; ++order) {
        std::vector<LibraryEdges> both{library(gate), other};
        if (order) std::reverse(both.begin(), both.end());
        verdict = judge_paths("pifan_ci", corner, both, "run-1", 2);
        CHECK_FALSE(verdict.passed);
        CHECK(verdict.missed == 2);
        CHECK(starts_with(verdict.misses, "pifan_ci:liberty:tt/present  the corner names no library: "));
        CHECK_THAT(verdict.misses, ContainsSubstring("pifan_tt_0p70v_25c_R misses the path bound on 1 of 4 path edges"));
        CHECK_THAT(verdict.misses, ContainsSubstring("); pifan_tt_0p70v_25c_"));
        CHECK(std::count(verdict.misses.begin(), verdict.misses.end(), '\n') == 1);
    }
    verdict = judge_paths("pifan_ci", corner, {library(gate)}, "run-1", 1);
    CHECK(starts_with(verdict.misses, "pifan_ci:liberty:tt/present  the corner names no library: pifan_tt_0p70v_25c_R "
                                      "misses"));

    // A run of one flavour of a configuration that writes three leaves the other two named
    verdict = judge_paths("pifan_ci", corner, {library(gate)}, "run-1", 3);
    CHECK(starts_with(verdict.misses, "pifan_ci:liberty:*_ASAP7_75t_R/tt/present  pifan_tt_0p70v_25c_R misses"));
    CHECK_THROWS_AS(judge_paths("pifan_ci", corner, {library(gate)}, "run-1", 0), Error);

    // A supply of its own is a corner of its own, so its miss leaves the kit supply's libraries alone
    LibraryEdges high{"pifan_tt_0p80v_25c_L", 0.8, kit::flavour("L"), other.edges};
    verdict = judge_paths("pifan", corner, {passing, high}, "run-1", 1);
    CHECK(starts_with(verdict.misses, "pifan:liberty:tt_0p80v/present  the corner names no library: "
                                      "pifan_tt_0p80v_25c_L misses"));
    verdict = judge_paths("pifan", corner, {high, library(inside), passing}, "run-1", 2);
    CHECK(starts_with(verdict.misses, "pifan:liberty:*_ASAP7_75t_L/tt_0p80v/present  "));
    std::filesystem::remove_all(folder);
}

TEST_CASE("OpenSTA loads each side load's net from the load file, and a bad file stops it", "[prove][paths][kit]") {
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-side-loads-" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    std::string liberty = std::string(PIFAN_SOURCE_DIR) + "/tests/cases/sta/time_path.lib";
    std::string script = std::string(PIFAN_SOURCE_DIR) + "/sta/time_path.tcl";
    auto inverter = cell("INV", {"A"}, "!A");
    auto path = make_path("p", {inverter}, 2);
    path.stages[0].side_loads = {working_side_load(kit::read_liberty(liberty), inverter)};
    auto open = path;
    open.stages[0].side_loads[0].load = 0;

    // Run the script as the step does, then report the side load's net
    auto wrapper = [&](const std::string& name, const std::string& before, const std::string& after) {
        std::string file = (folder / name).string();
        write_file(file, before + "source " + script + "\n" + after);
        return file;
    };
    auto loaded = sta_path(path, {liberty}, wrapper("report.tcl", "", "report_net s0_0\n"), (folder / "loaded").string());
    auto log = read_file((folder / "loaded" / "sta.log").string());
    std::printf("side loads: %s", read_file((folder / "loaded" / "side_loads.txt").string()).c_str());
    CHECK_THAT(log, ContainsSubstring("Wire capacitance: 1.82"));
    CHECK(read_file((folder / "loaded" / "side_loads.txt").string()) == "s0_0 1.82\n");

    // NLDM sees the side load's input alone, so the open path times the same
    auto unloaded = sta_path(open, {liberty}, wrapper("open.tcl", "", "report_net s0_0\n"), (folder / "open").string());
    CHECK_THAT(read_file((folder / "open" / "sta.log").string()), ContainsSubstring("Wire capacitance: 0.00"));
    CHECK(loaded.rise > 0);
    CHECK(loaded.rise == unloaded.rise);
    CHECK(loaded.fall == unloaded.fall);

    // A missing, unnamed or garbled load file stops OpenSTA
    write_file((folder / "garbled.txt").string(), "s0_0 1.82 fF\n");
    write_file((folder / "twice.txt").string(), "s0_0 1.82\ns0_0 1.82\n");
    write_file((folder / "other.txt").string(), "s9_0 1.82\n");
    write_file((folder / "zero.txt").string(), "s0_0 0\n");
    for (auto [name, before] : std::vector<std::pair<std::string, std::string>>{
             {"missing", "set ::env(PIFAN_SIDE_LOADS) " + (folder / "none.txt").string() + "\n"},
             {"unnamed", "unset ::env(PIFAN_SIDE_LOADS)\n"},
             {"garbled", "set ::env(PIFAN_SIDE_LOADS) " + (folder / "garbled.txt").string() + "\n"},
             {"twice", "set ::env(PIFAN_SIDE_LOADS) " + (folder / "twice.txt").string() + "\n"},
             {"other", "set ::env(PIFAN_SIDE_LOADS) " + (folder / "other.txt").string() + "\n"},
             {"zero", "set ::env(PIFAN_SIDE_LOADS) " + (folder / "zero.txt").string() + "\n"}}) {
        INFO(name);
        std::string message;
        try {
            sta_path(path, {liberty}, wrapper(name + ".tcl", before, ""), (folder / name).string());
        } catch (const Error& error) {
            message = error.what();
        }
        CHECK_THAT(message, ContainsSubstring("OpenSTA failed"));
        CHECK_THAT(read_file((folder / name / "sta.log").string()), ContainsSubstring("path: error:"));
    }
    std::filesystem::remove_all(folder);
}

TEST_CASE("OpenSTA times a path on the kit's Liberty files that hold its cells", "[prove][paths][kit]") {
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-kit-paths-" + std::to_string(getpid()));
    auto kit = kit::Kit::open("asap7");
    const auto& flavour = kit::flavour("R");
    const auto& corner = kit::corner("tt");
    auto inverter = cell("INVx1_ASAP7_75t_R", {"A"}, "!A");
    auto nand = cell("NAND2xp33_ASAP7_75t_R", {"A", "B"}, "!(A * B)");
    auto path = make_path("kit", {inverter, nand}, 2);
    auto files = kit_liberty_files(kit, path, flavour, corner);
    REQUIRE(files.size() == 2);
    CHECK_THAT(files[0], ContainsSubstring("INVBUF_RVT_TT"));
    CHECK_THAT(files[1], ContainsSubstring("SIMPLE_RVT_TT"));

    // The kit's own warnings stop the run unless the files are named as the kit's
    CHECK_THROWS_WITH(sta_path(path, files, std::string(PIFAN_SOURCE_DIR) + "/sta/time_path.tcl", folder.string()),
                      ContainsSubstring("Warning"));

    // Two files read, both edges timed, and each a positive delay
    auto delay = sta_path(path, files, std::string(PIFAN_SOURCE_DIR) + "/sta/time_path.tcl", folder.string(), true);
    CHECK(delay.rise > 1e-12);
    CHECK(delay.fall > 1e-12);
    CHECK(delay.rise_stages.size() == 2);
    // With one of the two files the second cell is missing, which stops OpenSTA
    CHECK_THROWS_AS(
        sta_path(path, {files[0]}, std::string(PIFAN_SOURCE_DIR) + "/sta/time_path.tcl", folder.string(), true), Error);
    CHECK_THROWS_AS(sta_path(path, {}, std::string(PIFAN_SOURCE_DIR) + "/sta/time_path.tcl", folder.string(), true),
                    Error);
    std::filesystem::remove_all(folder);
}

TEST_CASE("OpenSTA on a missing Liberty stops the path", "[prove][paths][kit]") {
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-paths-" + std::to_string(getpid()));
    auto path = make_path("p", {kInverter}, 2);
    CHECK_THROWS_AS(sta_path(path, {folder.string() + "/none.lib"}, std::string(PIFAN_SOURCE_DIR) + "/sta/time_path.tcl",
                             folder.string()),
                    Error);
    std::filesystem::remove_all(folder);
}

TEST_CASE("a library that misses fails the step while its signoff configuration still judges it", "[prove][paths]") {
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-judged-" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    auto write = [&](const std::string& name, const std::string& text) {
        std::string path = (folder / name).string();
        write_file(path, text);
        return path;
    };

    // One corner names the tt library and one names none
    auto config = write("judged.toml", "[[corner]]\nname = \"tt\"\nlib = [\"build/liberty/pifan_tt_0p70v_25c_R.lib\"]\n"
                                       "[[corner]]\nname = \"ss\"\n");
    auto judged = judged_libraries(config);
    CHECK(judged == std::set<std::string>{"pifan_tt_0p70v_25c_R.lib"});

    // A miss of the judged library fails, a miss of the other does not, and a probe's miss never does
    LibraryEdges tt{"pifan_tt_0p70v_25c_R", 0.7, {}, {{"fanout_4_light", "rise", 90e-12, 100e-12, 1.001, true}}};
    LibraryEdges ss{"pifan_ss_0p63v_100c_R", 0.63, {}, {{"fanout_4_light", "rise", 87e-12, 100e-12, 1.3, true}}};
    LibraryEdges probe{"pifan_tt_0p70v_25c_R", 0.7, {}, {{"fanout_4_open", "rise", 80e-12, 100e-12, 2.0, false}}};
    CHECK(delivered_misses({tt, ss}, judged) == std::vector<std::string>{"pifan_tt_0p70v_25c_R"});
    CHECK(delivered_misses({ss, tt}, judged) == std::vector<std::string>{"pifan_tt_0p70v_25c_R"});
    CHECK(delivered_misses({ss, probe}, judged).empty());
    tt.edges[0].ratio = 0.999;
    CHECK(delivered_misses({tt}, judged).empty());
    tt.edges[0].ratio = std::nan("");
    CHECK(delivered_misses({tt}, judged).size() == 1);

    // A missing file, a corner that is not a table and a lib that is not a list of paths fail
    CHECK_THROWS_AS(judged_libraries((folder / "none.toml").string()), Error);
    CHECK_THROWS_AS(judged_libraries(write("no_corner.toml", "kind = \"models\"\n")), Error);
    CHECK_THROWS_AS(judged_libraries(write("flat.toml", "corner = [1]\n")), Error);
    CHECK_THROWS_AS(judged_libraries(write("text.toml", "[[corner]]\nlib = \"a.lib\"\n")), Error);
    CHECK_THROWS_AS(judged_libraries(write("number.toml", "[[corner]]\nlib = [1]\n")), Error);
    CHECK_THROWS_AS(judged_libraries(write("garbled.toml", "[[corner]\nlib = [\n")), Error);
    std::filesystem::remove_all(folder);
}
