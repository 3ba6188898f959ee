// Change table, model delay and the model file
#include "common/error.hpp"
#include "common/text.hpp"
#include "mis/model.hpp"
#include "mis/steps.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using namespace pifan::mis;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

// Three points on each axis, every value different, in ps: -(1 + i/10 + j*j/50 + k/7 + i*j*k/100)
double odd_value(int i, int j, int k) { return -(1 + i / 10.0 + j * j / 50.0 + k / 7.0 + i * j * k / 100.0); }

ChangeTable odd_table() {
    ChangeTable table;
    table.slews = {5e-12, 40e-12, 320e-12};
    table.loads = {0.36e-15, 2.88e-15, 23.04e-15};
    table.u = {-1, 0, 1};
    for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
            for (int k = 0; k < 3; ++k) table.values.push_back(odd_value(i, j, k) * 1e-12);
    return table;
}

SetModel nand_model() {
    SetModel model;
    model.cell = "NAND2xp33_ASAP7_75t_R";
    model.output = "Y";
    model.inputs = {"A", "B"};
    model.input_edge = measure::Edge::fall;
    model.output_edge = measure::Edge::rise;
    model.reference = Reference::earlier;
    model.minus = {"B", "A"};
    model.plus = {"A", "B"};
    model.ramp_over_slew = 1.25;
    model.widening = 1.5;
    model.widenings = 1;
    model.change = odd_table();
    return model;
}

ModelFile small_file() {
    ModelFile file;
    file.library = "pifan_tt_0p70v_25c_R";
    file.corner = "tt";
    file.flavour = "R";
    file.vdd = 0.7;
    file.run_id = "mis-test";
    file.generator = "test";
    file.library_run = "characterize-test";
    file.sets = {nand_model()};
    return file;
}

fs::path scratch(const std::string& name) {
    fs::path folder = fs::temp_directory_path() / ("pifan-test-mis-" + std::to_string(getpid()));
    fs::create_directories(folder);
    return folder / name;
}

}  // namespace

TEST_CASE("The change table interpolates in the last interval of every axis", "[mis][model]") {
    auto table = odd_table();
    std::printf("mis model: a 3x3x3 table at an off-grid point in the last interval of each axis\n");

    // Hand calculation: linear in slew, load and u
    double slew = 100e-12, load = 10e-15, u = 0.3;
    double x = 60.0 / 280, y = (10 - 2.88) / (23.04 - 2.88), z = 0.3;
    auto value = [](int i, int j, int k) { return odd_value(i, j, k) * 1e-12; };
    double hand = 0;
    for (int a = 0; a < 2; ++a)
        for (int b = 0; b < 2; ++b)
            for (int c = 0; c < 2; ++c)
                hand += (a ? x : 1 - x) * (b ? y : 1 - y) * (c ? z : 1 - z) * value(1 + a, 1 + b, 1 + c);
    CHECK(table.interpolate(slew, load, u) == Approx(hand).epsilon(1e-12));
    CHECK(hand == Approx(-1.369694e-12).epsilon(1e-6));

    // Off the grid in one axis at a time, and on the grid at the far corner
    double slew_only = (1 - x) * value(1, 2, 2) + x * value(2, 2, 2);
    CHECK(table.interpolate(slew, 23.04e-15, 1) == Approx(slew_only).epsilon(1e-12));
    double load_only = (1 - y) * value(2, 1, 0) + y * value(2, 2, 0);
    CHECK(table.interpolate(320e-12, load, -1) == Approx(load_only).epsilon(1e-12));
    CHECK(table.interpolate(320e-12, 23.04e-15, 1) == Approx(value(2, 2, 2)));
    CHECK(table.interpolate(5e-12, 0.36e-15, -1) == Approx(value(0, 0, 0)));

    // Outside the table, or a table that does not fit its axes
    CHECK_THROWS_WITH(table.interpolate(321e-12, load, 0), ContainsSubstring("slew"));
    CHECK_THROWS_WITH(table.interpolate(slew, 0.3e-15, 0), ContainsSubstring("load"));
    CHECK_THROWS_WITH(table.interpolate(slew, load, 1.01), ContainsSubstring("skew"));
    table.values.pop_back();
    CHECK_THROWS(table.interpolate(slew, load, u));
}

TEST_CASE("The model adds the change to the blend of the end arcs, and gives the arc beyond the range", "[mis][model]") {
    auto model = nand_model();
    EndArcs arcs{100e-12, 150e-12, 120e-12, 160e-12};
    double slew = 5e-12, load = 0.36e-15;
    // S = 1.5 (6.25 ps + 2 * 160 ps)
    double range = 1.5 * (6.25e-12 + 320e-12);
    CHECK(model.range(slew, arcs) == Approx(range));
    // At u = 0 on the grid: the mean of the arcs and the change there, -(1 + 1/7) ps
    CHECK(model.delay(slew, load, 0, arcs) == Approx(110e-12 - (1 + 1 / 7.0) * 1e-12));
    // At u = -0.5: three quarters of the minus arc and a quarter of the plus arc
    double change = -(0.5 * 1 + 0.5 * (1 + 1 / 7.0)) * 1e-12;
    CHECK(model.delay(slew, load, -0.5 * range, arcs) == Approx(0.75 * 100e-12 + 0.25 * 120e-12 + change));
    CHECK(model.delay(slew, load, -1.2 * range, arcs) == Approx(100e-12));
    CHECK(model.delay(slew, load, 1.2 * range, arcs) == Approx(120e-12));
    CHECK_THROWS(model.delay(400e-12, load, 0, arcs));
}

TEST_CASE("The model file reads back as written, and a missing or garbled one fails", "[mis][model][json]") {
    auto path = scratch("model.mis.json").string();
    write_model_file(path, small_file());
    auto read = read_model_file(path);
    REQUIRE(read.sets.size() == 1);
    CHECK(read.sets[0].key() == "A_B/fall");
    REQUIRE(read.sets[0].change.values.size() == 27);
    for (size_t k = 0; k < 27; ++k) CHECK(read.sets[0].change.values[k] == Approx(odd_table().values[k]));
    CHECK(read.sets[0].change.slews[2] == Approx(320e-12));
    CHECK(read.sets[0].minus.when == "A");
    CHECK(read.prove_run_id.empty());

    std::printf("mis model: a missing file, text that is not JSON and files with a field wrong\n");
    CHECK_THROWS_WITH(read_model_file(scratch("absent.mis.json").string()), ContainsSubstring("missing"));
    write_file(scratch("garbled.mis.json").string(), "{\"format\": \"pifan-mis-1\", \"sets\": [");
    CHECK_THROWS_WITH(read_model_file(scratch("garbled.mis.json").string()), ContainsSubstring("not JSON"));

    auto json = to_json(small_file());
    auto broken = [&](auto change) {
        auto copy = json;
        change(copy);
        return copy;
    };
    CHECK_THROWS_WITH(model_from_json(broken([](auto& j) { j.erase("library_run"); }), "m"), ContainsSubstring("library_run"));
    CHECK_THROWS_WITH(model_from_json(broken([](auto& j) { j["format"] = "pifan-mis-0"; }), "m"), ContainsSubstring("format"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"][0]["change_ps"][2][2].erase(0); }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"][0]["change_ps"][1][0][1] = "1.0"; }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"][0]["change_ps"][1].erase(2); }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j.erase("unfitted"); }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) {
                     j["unfitted"] = {{{"cell", "NAND2xp33_ASAP7_75t_R"}, {"key", "A_B/fall"}, {"reason", "range"}}};
                 }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"][0]["u"] = {-1, 0, 0.9}; }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"][0]["slews_ps"] = {5, 320, 40}; }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"][0]["input_edge"] = "up"; }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"][0]["held"] = {{"C", 2}}; }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"][0].erase("widening"); }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["sets"].push_back(j["sets"][0]); }), "m"));
    CHECK_THROWS(model_from_json(broken([](auto& j) { j["prove_mis_run_id"] = "prove-mis-test"; }), "m"));
    fs::remove_all(scratch("").parent_path());
}

TEST_CASE("A proof leaves out the sets that missed and names its run", "[mis][model][json]") {
    auto json = to_json(small_file());
    auto other = json["sets"][0];
    other["input_edge"] = "rise";
    json["sets"].push_back(other);
    nlohmann::json verdicts = {{{"cell", "NAND2xp33_ASAP7_75t_R"}, {"key", "A_B/fall"}, {"passed", false}},
                               {{"cell", "NAND2xp33_ASAP7_75t_R"}, {"key", "A_B/rise"}, {"passed", true}}};
    apply_verdicts(json, verdicts, "prove-mis-test");
    auto file = model_from_json(json, "m");
    REQUIRE(file.sets.size() == 1);
    CHECK(file.sets[0].key() == "A_B/rise");
    CHECK(file.left_out == std::vector<std::string>{"NAND2xp33_ASAP7_75t_R/A_B/fall"});
    CHECK(file.prove_run_id == "prove-mis-test");
    CHECK_THROWS_WITH(file.find("NAND2xp33_ASAP7_75t_R", "A_B/fall"), ContainsSubstring("no NAND2xp33"));

    nlohmann::json unknown = {{{"cell", "NOR3xp33_ASAP7_75t_R"}, {"key", "A_B/fall"}, {"passed", true}}};
    CHECK_THROWS(apply_verdicts(json, unknown, "prove-mis-test"));
}

TEST_CASE("The library must hold the solver's arc within 0.5%", "[mis][library]") {
    CHECK(library_agrees(100e-12, 100.49e-12));
    CHECK(library_agrees(100e-12, 99.51e-12));
    CHECK_FALSE(library_agrees(100e-12, 100.51e-12));
    CHECK_FALSE(library_agrees(100e-12, 99.49e-12));
    // A slow input on a fast cell gives a negative delay
    CHECK(library_agrees(-11.58e-12, -11.63e-12));
    CHECK(library_agrees(-11.58e-12, -11.53e-12));
    CHECK_FALSE(library_agrees(-11.58e-12, -11.64e-12));
    CHECK_FALSE(library_agrees(-11.58e-12, -11.52e-12));
    CHECK_FALSE(library_agrees(100e-12, std::nan("")));
}
