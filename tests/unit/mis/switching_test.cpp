// Input sets: held states, the reference input and the end arcs
#include "common/error.hpp"
#include "mis/switching.hpp"

#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdio>

using namespace pifan;
using namespace pifan::mis;
using measure::Edge;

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

TEST_CASE("The sweep takes the later or the earlier crossing, whichever input comes first", "[mis][reference]") {
    std::printf("mis reference: unequal crossings in both orders\n");
    CHECK(reference_input({10e-12, 25e-12}, Reference::later) == 1);
    CHECK(reference_input({25e-12, 10e-12}, Reference::later) == 0);
    CHECK(reference_input({10e-12, 25e-12}, Reference::earlier) == 0);
    CHECK(reference_input({25e-12, 10e-12}, Reference::earlier) == 1);
    CHECK(reference_input({30e-12, 10e-12, 20e-12}, Reference::later) == 0);
    CHECK(reference_input({30e-12, 10e-12, 20e-12}, Reference::earlier) == 1);
    CHECK(reference_input({10e-12, 10e-12}, Reference::later) == 0);
    CHECK_THROWS(reference_input({}, Reference::later));
    CHECK_THROWS(reference_input({1e-12, std::nan("")}, Reference::earlier));
}

TEST_CASE("NAND2: a series stack on rising inputs, parallel devices on falling ones", "[mis][sets]") {
    auto info = cell("NAND2", {"A", "B"}, "!(A*B)");
    auto rising = describe_set(info, {"A", "B"}, Edge::rise);
    CHECK(rising.reference == Reference::later);
    CHECK(rising.output_edge == Edge::fall);
    CHECK(rising.held.empty());
    // B last at the plus end, with A already high; A last at the minus end
    CHECK(rising.plus_arc.input == "B");
    CHECK(rising.plus_arc.when() == "A");
    CHECK(rising.minus_arc.input == "A");
    CHECK(rising.minus_arc.when() == "B");
    CHECK(rising.key() == "A_B/rise");
    CHECK(rising.label() == "A and B rising");

    auto falling = describe_set(info, {"A", "B"}, Edge::fall);
    CHECK(falling.reference == Reference::earlier);
    CHECK(falling.output_edge == Edge::rise);
    // A first at the plus end with B still high
    CHECK(falling.plus_arc.input == "A");
    CHECK(falling.plus_arc.when() == "B");
    CHECK(falling.minus_arc.input == "B");
    CHECK(falling.minus_arc.when() == "A");
}

TEST_CASE("NOR3 sets hold the third input low, and all three need no held input", "[mis][sets]") {
    auto info = cell("NOR3", {"A", "B", "C"}, "!(A+B+C)");
    auto pair = describe_set(info, {"A", "C"}, Edge::fall);
    CHECK(pair.held == characterize::State{{"B", false}});
    CHECK(pair.reference == Reference::later);
    CHECK(pair.plus_arc.input == "C");
    CHECK(pair.plus_arc.when() == "!A * !B");

    auto all = describe_set(info, {"A", "B", "C"}, Edge::rise);
    CHECK(all.held.empty());
    CHECK(all.reference == Reference::earlier);
    CHECK(all.plus_arc.input == "A");
    CHECK(all.plus_arc.when() == "!B * !C");
    CHECK(all.minus_arc.input == "C");
    CHECK(all.label() == "A, B and C rising");
    CHECK(crossing_offsets(3, -5e-12) == std::vector<double>{0, -5e-12, -10e-12});
}

TEST_CASE("AOI22 holds the other pair so that the set controls the output", "[mis][sets]") {
    auto info = cell("AOI22", {"A1", "A2", "B1", "B2"}, "!((A1*A2)+(B1*B2))");
    auto pull_down = describe_set(info, {"A1", "A2"}, Edge::rise);
    CHECK(pull_down.held == characterize::State{{"B1", false}, {"B2", false}});
    CHECK(pull_down.reference == Reference::later);

    auto pull_up = describe_set(info, {"A1", "B1"}, Edge::fall);
    CHECK(pull_up.held == characterize::State{{"A2", true}, {"B2", true}});
    CHECK(pull_up.reference == Reference::later);
    CHECK(pull_up.output_edge == Edge::rise);
    CHECK(describe_set(info, {"A1", "B1"}, Edge::rise).reference == Reference::earlier);

    CHECK_THROWS(describe_set(info, {"A1", "A1"}, Edge::rise));
    CHECK_THROWS(describe_set(info, {"A1", "C"}, Edge::rise));
    CHECK_THROWS(describe_set(info, {"A1"}, Edge::rise));
}

TEST_CASE("A set that no held state lets control the output fails", "[mis][sets]") {
    // XOR's output follows each input alone but needs neither both nor one
    auto info = cell("XOR2", {"A", "B"}, "A^B");
    CHECK_THROWS(describe_set(info, {"A", "B"}, Edge::rise));
}
