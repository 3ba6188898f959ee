// Device table interpolation, files and flavour sets
#include "common/error.hpp"
#include "common/text.hpp"
#include "device/library.hpp"
#include "device/sweep.hpp"
#include "device/table.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <random>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace pifan;
using namespace pifan::device;
using Catch::Matchers::ContainsSubstring;

namespace {

using Function = std::function<double(int quantity, double vgs, double vds, double vbs)>;

// Unequal steps and counts on the three axes, so a mixed-up axis shows
Grid small_grid() {
    Grid grid;
    grid.vgs = {-0.2, 0.1, 7};
    grid.vds = {0.05, 0.05, 5};
    grid.vbs = {-0.3, 0.15, 4};
    return grid;
}

Table make_table(const Grid& grid, const Function& f, const std::string& device = "nmos_rvt", int polarity = 1) {
    Table table(grid, device, polarity);
    for (int b = 0; b < grid.vbs.count; ++b)
        for (int g = 0; g < grid.vgs.count; ++g)
            for (int d = 0; d < grid.vds.count; ++d)
                for (int q = 0; q < kQuantities; ++q)
                    table.at(g, d, b, q) = f(q, grid.vgs.value(g), grid.vds.value(d), grid.vbs.value(b));
    return table;
}

// Quadratic in each axis, a different one per quantity; q = 7 is the product of all three
double quadratic(int q, double x, double y, double z) {
    double a = 1 + 0.3 * q;
    double gx = a + 2 * x - 3 * x * x, gy = 0.5 - y + 4 * a * y * y, gz = 2 + 0.7 * z + a * z * z;
    switch (q) {
        case 0: return gx;
        case 1: return gy;
        case 2: return gz;
        case 3: return gx * gy;
        case 4: return gy * gz;
        case 5: return gx * gz;
        case 6: return gx + gy + gz;
        default: return gx * gy * gz;
    }
}

// Partials of the quadratic by central differences, exact for a quadratic up to rounding
std::array<double, 3> quadratic_partials(int q, double x, double y, double z) {
    const double h = 1e-3;
    return {(quadratic(q, x + h, y, z) - quadratic(q, x - h, y, z)) / (2 * h),
            (quadratic(q, x, y + h, z) - quadratic(q, x, y - h, z)) / (2 * h),
            (quadratic(q, x, y, z + h) - quadratic(q, x, y, z - h)) / (2 * h)};
}

double smooth(int q, double x, double y, double z) {
    return std::sin(3 * x + 0.2 * q) * std::exp(0.8 * y) + std::cos(2 * z - y * x) + 0.1 * q;
}

std::string scratch(const std::string& name) {
    auto folder = fs::temp_directory_path() / ("pifan-test-device-" + std::to_string(getpid())) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder.string();
}

}  // namespace

TEST_CASE("grid points come back exactly, with every corner distinct", "[device][table]") {
    Grid grid = small_grid();
    auto f = [](int q, double x, double y, double z) { return 1000 * q + 100 * x + 10 * y + z; };
    Table table = make_table(grid, f);
    for (int b : {0, grid.vbs.count - 1})
        for (int g : {0, grid.vgs.count - 1})
            for (int d : {0, grid.vds.count - 1}) {
                double x = grid.vgs.value(g), y = grid.vds.value(d), z = grid.vbs.value(b);
                Sample sample = table.eval(x, y, z);
                for (int q = 0; q < kQuantities; ++q) CHECK(std::abs(sample.value[q] - f(q, x, y, z)) < 1e-9);
            }
}

TEST_CASE("a quadratic in each axis is exact everywhere, partials too", "[device][table]") {
    Grid grid = small_grid();
    Table table = make_table(grid, quadratic);

    // Off the grid in every axis: first, inner and last intervals, and the far ends
    std::vector<double> xs = {-0.2, -0.17, 0.01, 0.23, 0.37, 0.4};
    std::vector<double> ys = {0.05, 0.07, 0.16, 0.22, 0.246, 0.25};
    std::vector<double> zs = {-0.3, -0.26, -0.1, 0.06, 0.15};
    double worst = 0;
    for (double x : xs)
        for (double y : ys)
            for (double z : zs) {
                Sample sample = table.eval(x, y, z);
                for (int q = 0; q < kQuantities; ++q) {
                    auto partials = quadratic_partials(q, x, y, z);
                    INFO("q=" << q << " vgs=" << x << " vds=" << y << " vbs=" << z);
                    CHECK(std::abs(sample.value[q] - quadratic(q, x, y, z)) < 1e-11);
                    CHECK(std::abs(sample.d_vgs[q] - partials[0]) < 1e-8);
                    CHECK(std::abs(sample.d_vds[q] - partials[1]) < 1e-8);
                    CHECK(std::abs(sample.d_vbs[q] - partials[2]) < 1e-8);
                    worst = std::max(worst, std::abs(sample.value[q] - quadratic(q, x, y, z)));
                }
            }
    std::printf("quadratic: worst value error %.3g\n", worst);
}

TEST_CASE("partials match finite differences of a smooth function", "[device][table]") {
    Grid grid = small_grid();
    Table table = make_table(grid, smooth);
    const double h = 1e-6;
    std::mt19937_64 random(7);
    std::uniform_real_distribution<double> ux(grid.vgs.start + h, grid.vgs.end() - h);
    std::uniform_real_distribution<double> uy(grid.vds.start + h, grid.vds.end() - h);
    std::uniform_real_distribution<double> uz(grid.vbs.start + h, grid.vbs.end() - h);
    for (int n = 0; n < 200; ++n) {
        double x = ux(random), y = uy(random), z = uz(random);
        Sample sample = table.eval(x, y, z);
        for (int q = 0; q < kQuantities; ++q) {
            double dx = (table.eval(x + h, y, z).value[q] - table.eval(x - h, y, z).value[q]) / (2 * h);
            double dy = (table.eval(x, y + h, z).value[q] - table.eval(x, y - h, z).value[q]) / (2 * h);
            double dz = (table.eval(x, y, z + h).value[q] - table.eval(x, y, z - h).value[q]) / (2 * h);
            INFO("q=" << q << " vgs=" << x << " vds=" << y << " vbs=" << z);
            CHECK(std::abs(sample.d_vgs[q] - dx) < 1e-5);
            CHECK(std::abs(sample.d_vds[q] - dy) < 1e-5);
            CHECK(std::abs(sample.d_vbs[q] - dz) < 1e-5);
        }
    }
}

TEST_CASE("a bias just outside the table throws, and the clamped form stays on it", "[device][table]") {
    Grid grid = small_grid();
    Table table = make_table(grid, quadratic);
    const double past = 1e-6;
    double x = 0.03, y = 0.12, z = -0.05;

    CHECK_NOTHROW(table.eval(grid.vgs.start, grid.vds.end(), grid.vbs.end()));
    CHECK_THROWS_AS(table.eval(grid.vgs.start - past, y, z), OutsideTable);
    CHECK_THROWS_AS(table.eval(grid.vgs.end() + past, y, z), OutsideTable);
    CHECK_THROWS_AS(table.eval(x, grid.vds.start - past, z), OutsideTable);
    CHECK_THROWS_AS(table.eval(x, grid.vds.end() + past, z), OutsideTable);
    CHECK_THROWS_AS(table.eval(x, y, grid.vbs.start - past), OutsideTable);
    CHECK_THROWS_AS(table.eval(x, y, grid.vbs.end() + past), OutsideTable);
    CHECK_THROWS_AS(table.eval(std::nan(""), y, z), OutsideTable);
    CHECK_FALSE(table.inside(x, y, grid.vbs.end() + past));
    CHECK(table.inside(x, y, z));

    Sample clamped = table.eval_clamped(grid.vgs.end() + 0.5, y, grid.vbs.start - 0.5);
    Sample edge = table.eval(grid.vgs.end(), y, grid.vbs.start);
    for (int q = 0; q < kQuantities; ++q) CHECK(clamped.value[q] == edge.value[q]);
}

TEST_CASE("values alone give the same bits as the full evaluation", "[device][table]") {
    std::puts("table: eval_values against eval at 200 biases and just outside each axis");
    Grid grid = small_grid();
    Table table = make_table(grid, smooth);
    std::mt19937_64 random(11);
    std::uniform_real_distribution<double> ux(grid.vgs.start, grid.vgs.end());
    std::uniform_real_distribution<double> uy(grid.vds.start, grid.vds.end());
    std::uniform_real_distribution<double> uz(grid.vbs.start, grid.vbs.end());
    for (int n = 0; n < 200; ++n) {
        double x = ux(random), y = uy(random), z = uz(random);
        Sample full;
        std::array<double, kQuantities> values{};
        REQUIRE(table.eval(x, y, z, full));
        REQUIRE(table.eval_values(x, y, z, values));
        for (int q = 0; q < kQuantities; ++q) CHECK(values[q] == full.value[q]);
    }

    const double past = 1e-6;
    std::array<double, kQuantities> values{};
    Sample sample;
    CHECK_FALSE(table.eval_values(grid.vgs.end() + past, 0.1, -0.1, values));
    CHECK_FALSE(table.eval_values(0.1, grid.vds.start - past, -0.1, values));
    CHECK_FALSE(table.eval_values(0.1, 0.1, grid.vbs.end() + past, values));
    CHECK_FALSE(table.eval_values(std::nan(""), 0.1, -0.1, values));
    CHECK_FALSE(table.eval(0.1, 0.1, grid.vbs.start - past, sample));
}

TEST_CASE("a table needs four points an axis and a sign", "[device][table]") {
    Grid grid = small_grid();
    grid.vbs.count = 3;
    CHECK_THROWS_AS(Table(grid, "nmos_rvt", 1), Error);
    CHECK_THROWS_AS(Table(small_grid(), "nmos_rvt", 0), Error);
    CHECK_THROWS_AS(Table(small_grid(), "nmos_rvt", 1).at(7, 0, 0, 0), Error);
    CHECK(standard_grid().points() == 241u * 241u * 32u);
    CHECK(std::abs(standard_grid().vgs.end() - 1.25) < 1e-12);
    CHECK(std::abs(standard_grid().vbs.end() - 0.40) < 1e-12);
}

TEST_CASE("a table file round-trips, and a damaged one does not load", "[device][table]") {
    std::string folder = scratch("files");
    Table table = make_table(small_grid(), smooth, "pmos_lvt", -1);
    table.provenance = {{"step", "sweep"}, {"corner", "tt"}, {"temp_c", 25}};
    std::string path = folder + "/t.tbl";
    table.save(path);

    Table back = Table::load(path);
    CHECK(back.device() == "pmos_lvt");
    CHECK(back.polarity() == -1);
    CHECK(back.provenance == table.provenance);
    CHECK(back.grid().vds.count == 5);
    CHECK(back.grid().vbs.step == 0.15);
    for (int q = 0; q < kQuantities; ++q) CHECK(back.at(6, 4, 3, q) == table.at(6, 4, 3, q));
    CHECK(back.eval(0.11, 0.13, -0.2).value[5] == table.eval(0.11, 0.13, -0.2).value[5]);

    std::string data = read_file(path);
    auto damaged = [&](const std::string& name, const std::string& text) {
        write_file(folder + "/" + name, text);
        return folder + "/" + name;
    };
    CHECK_THROWS_WITH(Table::load(damaged("short.tbl", data.substr(0, data.size() - 8))), ContainsSubstring("truncated"));
    CHECK_THROWS_AS(Table::load(damaged("header.tbl", data.substr(0, 60))), Error);
    CHECK_THROWS_AS(Table::load(damaged("long.tbl", data + "x")), Error);
    std::string flipped = data;
    flipped[flipped.size() - 3] ^= 0x10;
    CHECK_THROWS_WITH(Table::load(damaged("flipped.tbl", flipped)), ContainsSubstring("CRC"));
    std::string garbled = data;
    garbled[data.find("\"grid\"") + 2] = '#';
    CHECK_THROWS_AS(Table::load(damaged("garbled.tbl", garbled)), ParseError);
    CHECK_THROWS_AS(Table::load(damaged("magic.tbl", "x" + data)), ParseError);
    CHECK_THROWS_AS(Table::load(folder + "/none.tbl"), Error);

    // A table with a hole is never written
    Table holed(small_grid(), "nmos_rvt", 1);
    CHECK_THROWS_AS(holed.save(folder + "/holed.tbl"), Error);
}

TEST_CASE("a flavour loads its own two tables and nothing else", "[device][library]") {
    std::string folder = scratch("library");
    const kit::Corner& tt = kit::corner("tt");
    const kit::Flavour& flavour = kit::flavour("L");
    CHECK(table_path("build/tables", tt, "nmos_rvt") == "build/tables/tt_25c_nmos_rvt.tbl");
    kit::Corner cold = tt;
    cold.temp_c = -40;
    CHECK(table_path("x", cold, "pmos_lvt") == "x/tt_m40c_pmos_lvt.tbl");

    auto write = [&](const std::string& file_name, const std::string& device, int polarity, double temp) {
        Table table = make_table(small_grid(), smooth, device, polarity);
        table.provenance = {{"corner", "tt"}, {"temp_c", temp}};
        table.save(folder + "/" + file_name);
    };
    std::string n_file = fs::path(table_path(folder, tt, "nmos_lvt")).filename();
    std::string p_file = fs::path(table_path(folder, tt, "pmos_lvt")).filename();

    SECTION("both present") {
        write(n_file, "nmos_lvt", 1, 25);
        write(p_file, "pmos_lvt", -1, 25);
        DeviceSet set = load_flavour(folder, tt, flavour);
        CHECK(&set.of("nmos_lvt") == &set.n);
        CHECK(&set.of("pmos_lvt") == &set.p);
        CHECK_THROWS_AS(set.of("nmos_rvt"), Error);
    }
    SECTION("files swapped") {
        write(n_file, "pmos_lvt", -1, 25);
        write(p_file, "nmos_lvt", 1, 25);
        CHECK_THROWS_WITH(load_flavour(folder, tt, flavour), ContainsSubstring("holds pmos_lvt, not nmos_lvt"));
    }
    SECTION("another temperature") {
        write(n_file, "nmos_lvt", 1, 100);
        write(p_file, "pmos_lvt", -1, 25);
        CHECK_THROWS_AS(load_flavour(folder, tt, flavour), Error);
    }
    SECTION("one missing") {
        write(n_file, "nmos_lvt", 1, 25);
        CHECK_THROWS_WITH(load_flavour(folder, tt, flavour), ContainsSubstring(p_file));
    }
}

TEST_CASE("evaluations a second on a full-size table", "[device][table][.speed]") {
    Grid grid = standard_grid();
    auto started = std::chrono::steady_clock::now();
    Table table = make_table(grid, smooth);
    double fill = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();

    std::mt19937_64 random(11);
    std::uniform_real_distribution<double> ux(grid.vgs.start, grid.vgs.end());
    std::uniform_real_distribution<double> uz(grid.vbs.start, grid.vbs.end());
    const int count = 2000000;
    std::vector<std::array<double, 3>> biases(count);
    for (auto& bias : biases) bias = {ux(random), ux(random), uz(random)};

    // Random biases miss the cache; a walk along nearby biases is closer to a solver
    double sum = 0;
    started = std::chrono::steady_clock::now();
    for (const auto& bias : biases) sum += table.eval(bias[0], bias[1], bias[2]).value[0];
    double random_time = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    started = std::chrono::steady_clock::now();
    for (int i = 0; i < count; ++i) sum += table.eval(0.3 + 1e-7 * (i % 1000), 0.4, -0.2).d_vgs[0];
    double near_time = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("fill %.2f s; random biases %.3g evaluations/s; nearby biases %.3g evaluations/s (sum %g)\n", fill,
                count / random_time, count / near_time, sum);
    CHECK(std::isfinite(sum));
}
