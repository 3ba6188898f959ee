// Liberty writer read back by the Liberty reader
#include "kit/liberty_reader.hpp"
#include "liberty/thresholds.hpp"
#include "liberty/writer.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <set>

using namespace pifan;
using namespace pifan::characterize;
using Catch::Approx;

namespace {

// A kit header with the slew thresholds and derate given
kit::LibGroup header(const std::string& lower = "10", const std::string& upper = "90", const std::string& derate = "1") {
    std::string text = R"(library (kitlike) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
)";
    text += "  slew_derate_from_library : " + derate + ";\n";
    for (auto* edge : {"fall", "rise"}) {
        text += std::string("  slew_lower_threshold_pct_") + edge + " : " + lower + ";\n";
        text += std::string("  slew_upper_threshold_pct_") + edge + " : " + upper + ";\n";
    }
    return kit::read_liberty_text(text + "}\n", "kitlike.lib");
}

CellModel cell_model(const std::string& name, const std::vector<std::string>& inputs, const std::string& function) {
    CellModel cell;
    cell.info.name = name;
    cell.info.inputs = inputs;
    cell.info.outputs = {{"Y", kit::Function::parse(function)}};
    cell.info.max_capacitance_ff = 23.04;
    cell.info.arcs = enumerate_arcs(cell.info.inputs, cell.info.outputs);
    cell.area = 0.08748;
    double serial = 1;
    for (auto& arc : cell.info.arcs) {
        ArcModel model;
        model.arc = arc;
        for (Table2* table : {&model.cell_rise, &model.cell_fall, &model.rise_transition, &model.fall_transition,
                              &model.rise_power, &model.fall_power}) {
            *table = Table2({5, 10, 20}, {0.72, 1.44});
            for (auto& value : table->values) value = serial++;
        }
        cell.arcs.push_back(model);
    }
    // Unequal edges, the larger one rising on A and falling on B
    double capacitance = 0.46;
    bool rise_larger = true;
    for (auto& pin : cell.info.inputs) {
        auto& figures = cell.capacitance[pin];
        figures.rise.written.capacitance_ff = rise_larger ? capacitance : capacitance - 0.03;
        figures.fall.written.capacitance_ff = rise_larger ? capacitance - 0.03 : capacitance;
        for (auto* edge : {&figures.rise, &figures.fall}) {
            edge->written.full_ff = 0.62;
            edge->grid_c50.add(edge->written.capacitance_ff - 0.05);
            edge->grid_c50.add(edge->written.capacitance_ff + 0.1);
        }
        capacitance -= 0.1;
        rise_larger = !rise_larger;
    }
    for (auto& state : all_states(cell.info.inputs)) {
        StateResult result;
        result.inputs = state;
        result.leakage_power = 50e-12 + (state.at(cell.info.inputs.front()) ? 1e-12 : 0);
        cell.states.push_back(result);
    }
    cell.mean_leakage = 50.5;
    return cell;
}

CellModel xor_cell() { return cell_model("XORTEST", {"A", "B"}, "(A * !B) + (!A * B)"); }

LibraryModel library_of(const kit::LibGroup& kit, const CellModel& cell) {
    LibraryModel library;
    library.name = liberty::library_name("tt", 0.7, 25, "R");
    library.corner = "tt";
    library.vdd = 0.7;
    library.temperature = 25;
    library.kit_header = &kit;
    library.generator = "test";
    library.run_id = "test-run";
    library.cells.push_back(cell);
    return library;
}

}  // namespace

TEST_CASE("Written library reads back with its arcs, whens and tables", "[liberty]") {
    auto kit = header();
    auto library = library_of(kit, xor_cell());
    CHECK(library.name == "pifan_tt_0p70v_25c_R");

    auto text = liberty::write_library(library);
    auto read = kit::read_liberty_text(text, "written.lib");
    CHECK(read.args.at(0) == "pifan_tt_0p70v_25c_R");
    CHECK(read.attribute("time_unit") == std::optional<std::string>("1ps"));
    CHECK(read.attribute("nom_voltage") == std::optional<std::string>("0.7"));
    CHECK(read.children("normalized_driver_waveform").empty());
    // The kit header's thresholds and derate as they are, also where they aren't 10%, 90% and 1
    CHECK(liberty::threshold_differences(read, kit).empty());
    CHECK(read.attribute("slew_lower_threshold_pct_rise") == std::optional<std::string>("10"));
    auto derated_kit = header("20", "80", "0.75");
    auto derated = kit::read_liberty_text(liberty::write_library(library_of(derated_kit, xor_cell())), "derated_written.lib");
    CHECK(liberty::threshold_differences(derated, derated_kit).empty());
    CHECK(liberty::threshold_differences(derated, kit).size() == 5);

    auto* cell = read.child("cell", "XORTEST");
    REQUIRE(cell);
    CHECK(cell->attribute("area") == std::optional<std::string>("0.08748"));
    CHECK(cell->children("leakage_power").size() == 4);
    auto* y = cell->child("pin", "Y");
    REQUIRE(y);
    auto timings = y->children("timing");
    REQUIRE(timings.size() == 4);
    int positive = 0;
    for (auto* timing : timings) {
        positive += timing->attribute("timing_sense") == std::optional<std::string>("positive_unate");
        REQUIRE(timing->attribute("when"));
    }
    CHECK(positive == 2);

    // First arc's cell_rise holds 1..6 row by row
    auto* rise = timings[0]->children("cell_rise").at(0);
    auto values = kit::parse_number_list(*rise->complex_attribute("values"));
    CHECK(values == std::vector<double>{1, 2, 3, 4, 5, 6});
    auto* a = cell->child("pin", "A");
    REQUIRE(a);
    CHECK(a->attribute("rise_capacitance") == std::optional<std::string>("0.46"));
    CHECK(a->attribute("fall_capacitance") == std::optional<std::string>("0.43"));
    CHECK(a->attribute("capacitance") == std::optional<std::string>("0.46"));
    auto* b = cell->child("pin", "B");
    REQUIRE(b);
    CHECK(b->attribute("rise_capacitance") == std::optional<std::string>("0.33"));
    CHECK(b->attribute("fall_capacitance") == std::optional<std::string>("0.36"));
    CHECK(b->attribute("capacitance") == std::optional<std::string>("0.36"));

    // OpenSTA would time a max path with the upper end of a range, so none is written
    for (auto* pin : {a, b}) {
        CHECK_FALSE(pin->complex_attribute("rise_capacitance_range"));
        CHECK_FALSE(pin->complex_attribute("fall_capacitance_range"));
    }
    CHECK(text.find("capacitance_range") == std::string::npos);
}

TEST_CASE("Writer refuses a library it cannot write whole", "[liberty]") {
    auto kit = header();
    LibraryModel library;
    library.name = "empty";
    library.kit_header = &kit;
    CHECK_THROWS(liberty::write_library(library));

    library.cells.push_back(xor_cell());
    library.cells[0].capacitance.erase("B");
    CHECK_THROWS(liberty::write_library(library));

    library.cells[0] = xor_cell();
    library.cells[0].arcs[0].cell_rise.values[2] = std::nan("");
    CHECK_THROWS(liberty::write_library(library));

    // A pin edge with no FO4 capacitance, in either edge
    for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
        library.cells[0] = xor_cell();
        library.cells[0].capacitance["A"].edge(edge).written.capacitance_ff = 0;
        CHECK_THROWS(liberty::write_library(library));
        library.cells[0].capacitance["A"].edge(edge).written.capacitance_ff = std::nan("");
        CHECK_THROWS(liberty::write_library(library));
    }

    LibraryModel headless;
    headless.cells.push_back(xor_cell());
    CHECK_THROWS(liberty::write_library(headless));
}

TEST_CASE("Every timing group's when allows exactly one side state, counted from the functions", "[liberty]") {
    // AOI22: each input switches Y under 3 side states, so 3 groups a pin; XOR2 has one positive
    // and one negative group a pin. A when that names every other input allows one state only,
    // so each group's tables are those of the slowest (the only) state it allows.
    auto kit = header();
    struct Expected {
        std::string name, function;
        std::vector<std::string> inputs;
        int groups_a_pin;
    };
    for (const auto& expected :
         {Expected{"AOITEST", "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)", {"A1", "A2", "B1", "B2"}, 3},
          Expected{"XORTEST", "(A * !B) + (!A * B)", {"A", "B"}, 2}}) {
        std::printf("when groups: %s\n", expected.name.c_str());
        auto text = liberty::write_library(library_of(kit, cell_model(expected.name, expected.inputs, expected.function)));
        auto read = kit::read_liberty_text(text, "written.lib");
        auto* y = read.child("cell", expected.name)->child("pin", "Y");
        REQUIRE(y);
        for (auto& pin : expected.inputs) {
            int groups = 0;
            std::set<std::string> whens;
            for (auto* timing : y->children("timing")) {
                if (timing->attribute("related_pin") != std::optional<std::string>(pin)) continue;
                ++groups;
                auto when = timing->attribute("when");
                REQUIRE(when);
                whens.insert(*when);
                for (auto& other : expected.inputs)
                    if (other != pin) CHECK(when->find(other) != std::string::npos);
            }
            CHECK(groups == expected.groups_a_pin);
            CHECK(static_cast<int>(whens.size()) == groups);
        }
    }
}
