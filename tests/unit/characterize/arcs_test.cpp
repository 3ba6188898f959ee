// Arcs, side states and the midpoint bound
#include "characterize/cell.hpp"
#include "common/error.hpp"
#include "characterize/config.hpp"
#include "characterize/midpoints.hpp"
#include "characterize/model.hpp"
#include "characterize/refine.hpp"

#include <cmath>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <filesystem>

using namespace pifan;
using namespace pifan::characterize;
using Catch::Approx;

namespace {

std::vector<Arc> arcs_of(const std::vector<std::string>& inputs, const std::string& function) {
    return enumerate_arcs(inputs, {{"Y", kit::Function::parse(function)}});
}

int count(const std::vector<Arc>& arcs, const std::string& input, bool positive) {
    int n = 0;
    for (auto& arc : arcs) n += arc.input == input && arc.positive == positive;
    return n;
}

}  // namespace

TEST_CASE("Inverter has one negative arc and no side state", "[characterize]") {
    auto arcs = arcs_of({"A"}, "!A");
    REQUIRE(arcs.size() == 1);
    CHECK_FALSE(arcs[0].positive);
    CHECK(arcs[0].side.empty());
    CHECK(arcs[0].when().empty());
    CHECK(arcs[0].output_edge(measure::Edge::rise) == measure::Edge::fall);
}

TEST_CASE("Side states of AOI22 and MAJ against a hand count", "[characterize]") {
    // AOI22: A1 switches Y when A2 = 1 and (B1 B2) != 11, so 3 side states a pin, 12 in all
    auto aoi = arcs_of({"A1", "A2", "B1", "B2"}, "(!A1 * !B1) + (!A1 * !B2) + (!A2 * !B1) + (!A2 * !B2)");
    CHECK(aoi.size() == 12);
    for (auto pin : {"A1", "A2", "B1", "B2"}) CHECK(count(aoi, pin, false) == 3);
    // MAJ: A switches Y when B != C, so 2 side states a pin, 6 in all, every one positive
    auto maj = arcs_of({"A", "B", "C"}, "(A * B) + (A * C) + (B * C)");
    CHECK(maj.size() == 6);
    for (auto pin : {"A", "B", "C"}) CHECK(count(maj, pin, true) == 2);
    // XOR2: one positive and one negative arc a pin
    auto xor2 = arcs_of({"A", "B"}, "(A * !B) + (!A * B)");
    CHECK(xor2.size() == 4);
    CHECK(count(xor2, "A", true) == 1);
    CHECK(count(xor2, "A", false) == 1);
    for (auto& arc : xor2)
        if (arc.input == "A") CHECK(arc.positive == !arc.side.at("B"));
}

TEST_CASE("When text lists every side input", "[characterize]") {
    State state{{"B", false}, {"C", true}};
    CHECK(when_text(state) == "!B * C");
    CHECK(all_states({"A", "B"}).size() == 4);
    CHECK(all_states({"A", "B"})[1] == State{{"A", false}, {"B", true}});
}

TEST_CASE("Interpolation bound just past each limit", "[characterize]") {
    // 1.5% of 100 ps is 1.5 ps; below 33.3 ps the 0.5 ps floor holds
    CHECK(interpolation_bound(100.0) == Approx(1.5));
    CHECK(interpolation_bound(20.0) == Approx(0.5));
    MidpointResult inside{"cell_rise", "A->Y", 10, 1, 101.499, 100.0, interpolation_bound(100.0)};
    MidpointResult outside{"cell_rise", "A->Y", 10, 1, 101.501, 100.0, interpolation_bound(100.0)};
    CHECK(inside.ratio() < 1.0);
    CHECK(outside.ratio() > 1.0);
    MidpointResult floor_in{"cell_fall", "A->Y", 10, 1, 20.499, 20.0, interpolation_bound(20.0)};
    MidpointResult floor_out{"cell_fall", "A->Y", 10, 1, 19.499, 20.0, interpolation_bound(20.0)};
    CHECK(floor_in.ratio() < 1.0);
    CHECK(floor_out.ratio() > 1.0);

    MidpointReport first_worse{{outside, inside}}, last_worse{{inside, outside}};
    CHECK(first_worse.worst()->table_ps == Approx(101.501));
    CHECK(last_worse.worst()->table_ps == Approx(101.501));
    CHECK_FALSE(first_worse.passed());
    CHECK_FALSE(last_worse.passed());
    CHECK(MidpointReport{{inside, floor_in}}.passed());
    CHECK_FALSE(MidpointReport{}.passed());
}

TEST_CASE("Midpoint cells of a grid", "[characterize]") {
    auto cells = midpoint_cells(7, 9);
    CHECK(cells.size() == 48);   // every cell of the grid
    CHECK(cells.back() == std::pair<size_t, size_t>{5, 7});
    CHECK_THROWS(midpoint_cells(1, 7));
}

TEST_CASE("Bilinear interpolation off the grid and in the last interval", "[characterize]") {
    // Corners all differ: v = 1 + 2 s + 3 l + 0.5 s l is bilinear, so it is exact
    Table2 table({5, 10, 20}, {1, 2, 4, 8});
    for (size_t i = 0; i < 3; ++i)
        for (size_t j = 0; j < 4; ++j) {
            double s = table.index_1[i], l = table.index_2[j];
            table.at(i, j) = 1 + 2 * s + 3 * l + 0.5 * s * l;
        }
    auto exact = [](double s, double l) { return 1 + 2 * s + 3 * l + 0.5 * s * l; };
    CHECK(table.interpolate(7.5, 1.5) == Approx(exact(7.5, 1.5)));
    CHECK(table.interpolate(17, 6.5) == Approx(exact(17, 6.5)));    // last interval of both axes
    CHECK(table.interpolate(20, 8) == Approx(exact(20, 8)));
    CHECK_THROWS(table.interpolate(20.01, 2));
    CHECK_THROWS(table.interpolate(10, 0.99));
}

TEST_CASE("Configuration and grid files", "[characterize]") {
    std::string folder = std::string(PIFAN_SOURCE_DIR) + "/tests/cases/config/";
    auto config = read_config(folder + "good.toml");
    CHECK(config.cells == std::vector<std::string>{"INVx1"});
    CHECK(config.supplies == std::vector<double>{0.7});
    CHECK_THROWS(read_config(folder + "unknown_key.toml"));
    CHECK_THROWS(read_config(folder + "no_cells.toml"));
    CHECK_THROWS(read_config(folder + "garbled.toml"));
    CHECK_THROWS(read_config(folder + "missing.toml"));
    CHECK_THROWS(read_config(folder + "signoff_garbled.toml"));
    CHECK(read_config(folder + "signoff.toml").signoff == "pifan_ci");

    // Cells of one flavour come after the common ones, once each
    auto sample = read_config(folder + "flavour_cells.toml");
    CHECK(sample.cells_of("R") == std::vector<std::string>{"INVx1", "INVx2"});
    CHECK(sample.cells_of("L") == std::vector<std::string>{"INVx1"});
    CHECK_THROWS(read_config(folder + "flavour_cells_unknown.toml"));

    // Some flavours alone, in the configuration's order; a flavour it does not hold fails
    auto three = read_config(std::string(PIFAN_SOURCE_DIR) + "/configs/release.toml");
    three.keep_flavours({"SL", "R"});
    CHECK(three.flavours == std::vector<std::string>{"R", "SL"});
    CHECK_THROWS_AS(three.keep_flavours({"L"}), Error);

    auto path = (std::filesystem::temp_directory_path() / "pifan_grid_test/g.toml").string();
    write_grid(path, {{5, 10, 20}, {0.72, 1.44}}, "test grid");
    auto grid = read_grid(path);
    REQUIRE(grid);
    CHECK(grid->slews_ps == std::vector<double>{5, 10, 20});
    CHECK_FALSE(read_grid(path + ".none"));
    CHECK_THROWS(read_grid(folder + "grid_falling.toml"));
    std::filesystem::remove_all(std::filesystem::path(path).parent_path());
}

TEST_CASE("Grid refinement splits only the axis that bends", "[characterize]") {
    Grid start{{5, 10, 20, 40}, {1, 2, 4}};
    Grid dense = dense_grid(start);
    CHECK(dense.slews_ps.size() == 13);
    CHECK(dense.loads_ff.size() == 9);
    CHECK(dense.slews_ps[1] == Approx(6.25));

    // Linear in load, curved in slew: 100 ln(s) misses 1.5% in every slew interval
    Table2 curved(dense.slews_ps, dense.loads_ff), flat(dense.slews_ps, dense.loads_ff);
    for (size_t i = 0; i < dense.slews_ps.size(); ++i)
        for (size_t j = 0; j < dense.loads_ff.size(); ++j) {
            curved.at(i, j) = 100 * std::log(dense.slews_ps[i]) + 10 * dense.loads_ff[j];
            flat.at(i, j) = 3 * dense.slews_ps[i] + 10 * dense.loads_ff[j] + 0.1 * dense.slews_ps[i] * dense.loads_ff[j];
        }
    std::vector<std::string> log;
    auto refined = refine_grid({&curved, &flat}, start, &log);
    CHECK(refined.loads_ff == start.loads_ff);
    CHECK(refined.slews_ps.size() > start.slews_ps.size());
    CHECK_FALSE(log.empty());

    // The refined grid meets the bound at every dense point
    Table2 coarse(refined.slews_ps, refined.loads_ff);
    for (size_t i = 0; i < refined.slews_ps.size(); ++i)
        for (size_t j = 0; j < refined.loads_ff.size(); ++j)
            coarse.at(i, j) = 100 * std::log(refined.slews_ps[i]) + 10 * refined.loads_ff[j];
    for (size_t i = 0; i < dense.slews_ps.size(); ++i)
        for (size_t j = 0; j < dense.loads_ff.size(); ++j) {
            double exact = curved.at(i, j);
            CHECK(std::abs(coarse.interpolate(dense.slews_ps[i], dense.loads_ff[j]) - exact) <= interpolation_bound(exact));
        }

    // A bilinear table needs nothing, and the table order does not matter
    CHECK(refine_grid({&flat}, start).slews_ps == start.slews_ps);
    CHECK(refine_grid({&flat, &curved}, start).slews_ps == refined.slews_ps);

    // A start grid off the dense grid stops
    CHECK_THROWS(refine_grid({&flat}, Grid{{5, 11, 40}, {1, 4}}));
}

TEST_CASE("A missed centre splits its slew and load interval at that centre", "[characterize]") {
    Grid grid{{5, 10, 20}, {0.36, 0.72, 1.44}};
    auto centre = [](double slew, double load, double table, double simulated) {
        MidpointResult point;
        point.table = "rise_transition";
        point.arc = "A->Y";
        point.slew_ps = slew;
        point.load_ff = load;
        point.table_ps = table;
        point.simulated_ps = simulated;
        point.bound_ps = interpolation_bound(simulated);
        return point;
    };
    // Just past the bound (0.5 ps at 20 ps) splits; just inside it does not
    auto missed = centre(15, 0.54, 20.51, 20.0);
    auto within = centre(7.5, 1.08, 20.49, 20.0);
    REQUIRE(missed.ratio() > 1);
    REQUIRE(within.ratio() <= 1);
    for (const auto& centres : {std::vector<MidpointResult>{missed, within}, std::vector<MidpointResult>{within, missed}}) {
        std::vector<std::string> log;
        auto split = split_missed_centres(grid, centres, &log);
        CHECK(split.slews_ps == std::vector<double>{5, 10, 15, 20});
        CHECK(split.loads_ff == std::vector<double>{0.36, 0.54, 0.72, 1.44});
        REQUIRE(log.size() == 1);
        CHECK(log[0].find("misses by 0.51 ps over 0.5 ps: split slew 10..20 and load 0.36..0.72") != std::string::npos);
    }
    CHECK(split_missed_centres(grid, {within}).slews_ps == grid.slews_ps);

    // Two misses in one interval split it once; a centre on a grid point or outside the grid fails
    auto split = split_missed_centres(grid, {missed, centre(15, 1.08, 30, 20)});
    CHECK(split.slews_ps == std::vector<double>{5, 10, 15, 20});
    CHECK(split.loads_ff == std::vector<double>{0.36, 0.54, 0.72, 1.08, 1.44});
    CHECK_THROWS_AS(split_missed_centres(grid, {centre(10, 0.54, 30, 20)}), Error);
    CHECK_THROWS_AS(split_missed_centres(grid, {centre(15, 2.0, 30, 20)}), Error);
}
