// Timed paths: construction, Verilog and the bound
#include "common/error.hpp"
#include "common/text.hpp"
#include "prove/paths.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <filesystem>
#include <unistd.h>

using namespace pifan;
using namespace pifan::prove;
using Catch::Matchers::ContainsSubstring;

namespace {

characterize::CellInfo cell(const std::string& name, const std::vector<std::string>& inputs, const std::string& function) {
    characterize::CellInfo info;
    info.name = name;
    info.inputs = inputs;
    info.outputs = {{"Y", kit::Function::parse(function)}};
    info.arcs = characterize::enumerate_arcs(info.inputs, info.outputs);
    return info;
}

}  // namespace

TEST_CASE("a path repeats its cells and follows their senses", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto path = make_path("p", {inverter}, 4);
    CHECK(path.stages.size() == 4);
    CHECK_FALSE(path_inverts(path));
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto mixed = make_path("q", {inverter, nand, inverter}, 2);
    CHECK(mixed.stages.size() == 3);
    CHECK(path_inverts(mixed));
    CHECK_THROWS_AS(make_path("none", {}, 4), Error);
}

TEST_CASE("path Verilog ties the side inputs", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto text = path_verilog(make_path("p", {inverter, nand}, 2));
    CHECK_THAT(text, ContainsSubstring("INV u0 (.A(in), .Y(n1));"));
    CHECK_THAT(text, ContainsSubstring("NAND2 u1 (.A(n1), .B(1'b1), .Y(out));"));
}

TEST_CASE("the path bound is 10%, just past it both ways", "[prove][paths]") {
    CHECK(path_ratio(110e-12 * 0.9999, 100e-12) < 1.0);
    CHECK(path_ratio(110e-12 * 1.0001, 100e-12) > 1.0);
    CHECK(path_ratio(90e-12 * 0.9999, 100e-12) > 1.0);
    CHECK(path_ratio(1e-12, 0.0) > 1.0);
}

TEST_CASE("OpenSTA on a missing Liberty stops the path", "[prove][paths][kit]") {
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-paths-" + std::to_string(getpid()));
    auto inverter = cell("INVx1_ASAP7_75t_R", {"A"}, "!A");
    auto path = make_path("p", {inverter}, 2);
    CHECK_THROWS_AS(sta_path(path, folder.string() + "/none.lib", std::string(PIFAN_SOURCE_DIR) + "/sta/time_path.tcl",
                             folder.string()),
                    Error);
    std::filesystem::remove_all(folder);
}

TEST_CASE("path Verilog places parallel copies and side loads", "[prove][paths]") {
    auto inverter = cell("INV", {"A"}, "!A");
    auto path = make_path("p", {inverter}, 2);
    path.stages[0].copies = 2;
    path.stages[0].side_loads = {inverter, inverter};
    auto text = path_verilog(path);
    CHECK_THAT(text, ContainsSubstring("INV u0 (.A(in), .Y(n1));"));
    CHECK_THAT(text, ContainsSubstring("INV u0_1 (.A(in), .Y(n1));"));
    CHECK_THAT(text, ContainsSubstring("INV s0_0_cell (.A(n1), .Y(s0_0));"));
    CHECK_THAT(text, ContainsSubstring("INV s0_1_cell (.A(n1), .Y(s0_1));"));
    CHECK_THAT(text, ContainsSubstring("wire s0_1;"));

    // A side load with two inputs, or a stage of no cell, stops
    auto nand = cell("NAND2", {"A", "B"}, "!(A * B)");
    auto bad = make_path("p", {inverter}, 2);
    bad.stages[1].side_loads = {nand};
    CHECK_THROWS_WITH(path_verilog(bad), ContainsSubstring("one input"));
    auto empty = make_path("p", {inverter}, 2);
    empty.stages[0].copies = 0;
    CHECK_THROWS_AS(path_verilog(empty), Error);
}
