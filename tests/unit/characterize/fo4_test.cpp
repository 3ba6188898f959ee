// FO4 points and the pin capacitance taken at them
#include "characterize/fo4.hpp"
#include "common/error.hpp"
#include "device/library.hpp"
#include "kit/kit.hpp"
#include "netlist/netlist.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>
#include <cstdlib>

using namespace pifan;
using namespace pifan::characterize;
using Catch::Approx;
using measure::Edge;

namespace {

CellBench rc_buffer() {
    static netlist::Library library =
        netlist::read_spice_file(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/characterize/rc_cells.sp");
    CellInfo info;
    info.name = "RCBUF";
    info.inputs = {"A"};
    info.outputs = {{"Y", kit::Function::parse("A")}};
    info.arcs = enumerate_arcs(info.inputs, info.outputs);
    return CellBench(library, info, {}, 0.7, Thresholds{});
}

StateCapacitance state(const std::string& when, double capacitance) {
    StateCapacitance result;
    result.when = when;
    result.capacitance_ff = capacitance;
    result.full_ff = capacitance * 1.3;
    return result;
}

}  // namespace

TEST_CASE("A pin takes its largest side state, in either order", "[characterize][fo4]") {
    auto small = state("!B", 0.41), large = state("B", 0.43);
    CHECK(largest_state({small, large}).when == "B");
    CHECK(largest_state({large, small}).when == "B");
    CHECK(largest_state({small}).capacitance_ff == Approx(0.41));
    CHECK_THROWS_AS(largest_state({}), Error);
    CHECK_THROWS_AS(largest_state({small, state("B", std::nan(""))}), Error);
    CHECK_THROWS_AS(largest_state({state("B", std::nan("")), small}), Error);
    CHECK_THROWS_AS(largest_state({small, state("B", 0)}), Error);
}

TEST_CASE("The grid's smallest and largest values, in either order", "[characterize][fo4]") {
    Span rising, falling;
    for (double value : {0.44, 0.39, 0.52}) rising.add(value);
    for (double value : {0.52, 0.39, 0.44}) falling.add(value);
    for (auto* span : {&rising, &falling}) {
        CHECK(span->low == Approx(0.39));
        CHECK(span->high == Approx(0.52));
        CHECK(span->count == 3);
    }
    CHECK_THROWS_AS(rising.add(std::nan("")), Error);
}

TEST_CASE("An FO4 point reads back from its record, and a garbled record fails", "[characterize][fo4]") {
    Fo4Point point;
    point.reference = "INVx1_ASAP7_75t_R";
    point.rise_slew = 11.5e-12;
    point.fall_slew = 9.25e-12;
    point.rise_load = 2.46e-15;
    point.fall_load = 2.38e-15;
    point.rounds = 5;
    auto read = read_fo4_point(point.json());
    CHECK(read.reference == point.reference);
    CHECK(read.slew(Edge::rise) == Approx(11.5e-12));
    CHECK(read.slew(Edge::fall) == Approx(9.25e-12));
    CHECK(read.load(Edge::rise) == Approx(2.46e-15));
    CHECK(read.load(Edge::fall) == Approx(2.38e-15));

    auto missing = point.json();
    missing["input_fall"].erase("slew_ps");
    CHECK_THROWS_AS(read_fo4_point(missing), Error);
    auto garbled = point.json();
    garbled["input_rise"]["load_ff"] = "2.46x";
    CHECK_THROWS_AS(read_fo4_point(garbled), Error);
    auto negative = point.json();
    negative["input_rise"]["slew_ps"] = -11.5;
    CHECK_THROWS_AS(read_fo4_point(negative), Error);
    CHECK_THROWS_AS(read_fo4_point(nlohmann::json::object()), Error);
}

TEST_CASE("A load that grows with itself never settles and stops at the round limit", "[characterize][fo4]") {
    // RCBUF's input charges its own load through R1, so four times its full charge over
    // swing is a larger load every round
    auto bench = rc_buffer();
    CHECK_THROWS_WITH(fo4_state(bench, bench.info().arcs[0], Edge::rise, 20e-12, 6),
                      Catch::Matchers::ContainsSubstring("does not settle"));
    CHECK_THROWS_WITH(fo4_point(bench, 6), Catch::Matchers::ContainsSubstring("does not settle"));
}

TEST_CASE("INVx1_R's FO4 point settles, and one round fewer fails", "[characterize][fo4][tables]") {
    const char* folder = std::getenv("PIFAN_TABLES");
    auto kit = kit::Kit::open("asap7");
    const auto& flavour = kit::flavour("R");
    const auto& corner = kit::corner("tt");
    auto set = device::load_flavour(folder ? folder : "build/tables", corner, flavour);
    auto netlist = netlist::read_spice_file(kit.netlist(flavour));
    std::string cell = kit::cell_name("INVx1", flavour);
    auto liberty = kit::read_liberty(kit::liberty_file_of(kit, cell, flavour, corner));
    CellBench bench(netlist, describe_cell(liberty, cell), {{flavour.nmos, &set.n}, {flavour.pmos, &set.p}}, 0.7,
                    read_thresholds(liberty));

    auto point = fo4_point(bench);
    std::printf("fo4: %s settles in %d rounds: input rise %.4g ps with %.4g fF, input fall %.4g ps with %.4g fF\n",
                cell.c_str(), point.rounds, point.rise_slew * 1e12, point.rise_load * 1e15, point.fall_slew * 1e12,
                point.fall_load * 1e15);
    REQUIRE(point.rounds >= 2);
    CHECK_THROWS_WITH(fo4_point(bench, point.rounds - 1), Catch::Matchers::ContainsSubstring("does not settle"));
    CHECK(fo4_point(bench, point.rounds).rise_slew == point.rise_slew);

    // At the point each input edge gives the other edge's slew within 1%, and its own
    // load is four times its full charge over swing within 1%
    const auto& arc = bench.info().arcs[0];
    for (auto edge : {Edge::rise, Edge::fall}) {
        auto result = bench.edge(arc, edge, point.slew(edge), point.load(edge));
        CHECK(result.transition == Approx(point.slew(measure::opposite(edge))).epsilon(0.01));
        CHECK(4 * result.input_capacitance == Approx(point.load(edge)).epsilon(0.01));

        // Pin A at its own FO4 point is the same run
        auto own = fo4_state(bench, arc, edge, point.slew(edge));
        std::printf("fo4: %s A %s: %.4g fF by the threshold, %.4g fF full, load %.4g fF in %d rounds\n", cell.c_str(),
                    measure::edge_name(edge), own.c50_ff, own.full_ff, own.load_ff, own.rounds);
        CHECK(own.load_ff == Approx(point.load(edge) * 1e15).epsilon(0.01));
        CHECK(own.c50_ff < own.full_ff);
    }
}
