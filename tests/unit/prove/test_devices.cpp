// Device table proof: bound rule, worst point and missing inputs
#include "common/error.hpp"
#include "common/text.hpp"
#include "device/sweep.hpp"
#include "kit/kit.hpp"
#include "prove/devices.hpp"

#include <nlohmann/json.hpp>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

using Catch::Approx;
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <filesystem>
#include <limits>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace pifan;
using namespace pifan::prove;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string scratch(const std::string& name) {
    auto folder = fs::temp_directory_path() / ("pifan-test-prove-" + std::to_string(getpid())) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder.string();
}

DevicePoint point(double error, double bound, double vgs) {
    DevicePoint p;
    p.error = error;
    p.bound = bound;
    p.vgs = vgs;
    p.vds = 2 * vgs;
    p.vbs = -vgs;
    return p;
}

}  // namespace

TEST_CASE("the bound switches at 1% of the scale", "[prove][devices]") {
    const double scale = 40e-6;
    const double knee = 0.01 * scale;

    // Just above 1%: 0.5% of the scale
    CHECK(device_bound(knee * 1.001, scale, false) == 0.005 * scale);
    CHECK(device_bound(-knee * 1.001, scale, false) == 0.005 * scale);
    CHECK(device_bound(knee * 1.001, -scale, false) == 0.005 * scale);

    // Just below: 5% of the value itself
    CHECK(device_bound(knee * 0.999, scale, false) == 0.05 * knee * 0.999);
    CHECK(device_bound(-knee * 0.999, scale, false) == 0.05 * knee * 0.999);

    // Down at the reference's resolution the bound stops falling
    const double resolution_knee = kCurrentResolution / 0.05;
    CHECK(device_bound(resolution_knee * 1.001, scale, false) == Approx(0.05 * resolution_knee * 1.001));
    CHECK(device_bound(resolution_knee * 1.001, scale, false) > kCurrentResolution);
    CHECK(device_bound(resolution_knee * 0.999, scale, false) == kCurrentResolution);
    CHECK(device_bound(0.0, scale, false) == kCurrentResolution);
}

TEST_CASE("charges are held to 0.5% of the gate charge everywhere", "[prove][devices]") {
    const double scale = 1.7e-17;
    CHECK(device_bound(scale, scale, true) == 0.005 * scale);
    CHECK(device_bound(1e-22, scale, true) == 0.005 * scale);
    CHECK(device_bound(0.0, scale, true) == 0.005 * scale);
}

TEST_CASE("an error just past its bound misses, and one just inside passes", "[prove][devices]") {
    const double bound = 2e-7;

    DeviceReport inside;
    inside.checks.push_back(worst_point("nmos_rvt", "id", {point(bound * (1 - 1e-9), bound, 0.3)}));
    CHECK(inside.checks[0].worst_ratio <= 1.0);
    CHECK(inside.passed());

    DeviceReport past;
    past.checks.push_back(worst_point("nmos_rvt", "id", {point(bound * (1 + 1e-9), bound, 0.3)}));
    CHECK(past.checks[0].worst_ratio > 1.0);
    CHECK_FALSE(past.passed());

    // One miss among passing checks fails the report
    inside.checks.push_back(past.checks[0]);
    CHECK_FALSE(inside.passed());
}

TEST_CASE("the worst point is the greatest error over bound, in either order", "[prove][devices]") {
    // The larger error has the smaller ratio
    DevicePoint large = point(4e-8, 1e-7, 0.1);    // ratio 0.4
    DevicePoint tight = point(3e-9, 5e-9, -0.2);   // ratio 0.6

    for (const auto& points : {std::vector<DevicePoint>{large, tight}, std::vector<DevicePoint>{tight, large}}) {
        DeviceCheck check = worst_point("pmos_lvt", "qg", points);
        CHECK(check.device == "pmos_lvt");
        CHECK(check.quantity == "qg");
        CHECK(check.points == 2);
        CHECK(check.worst_error == 3e-9);
        CHECK(check.worst_bound == 5e-9);
        CHECK(std::abs(check.worst_ratio - 0.6) < 1e-12);
        CHECK(check.vgs == -0.2);
        CHECK(check.vds == -0.4);
        CHECK(check.vbs == 0.2);
    }
}

TEST_CASE("a zero bound, a bad error or no points never pass", "[prove][devices]") {
    CHECK(std::isinf(worst_point("nmos_rvt", "ib", {point(1e-20, 0.0, 0.1)}).worst_ratio));
    CHECK(worst_point("nmos_rvt", "ib", {point(0.0, 0.0, 0.1)}).worst_ratio == 0.0);
    CHECK(std::isinf(worst_point("nmos_rvt", "ib", {point(std::nan(""), 1e-9, 0.1)}).worst_ratio));

    DeviceReport empty_check;
    empty_check.checks.push_back(worst_point("nmos_rvt", "id", {}));
    CHECK_FALSE(empty_check.passed());
    CHECK_FALSE(DeviceReport{}.passed());
}

TEST_CASE("a missing table file stops the proof", "[prove][devices][kit]") {
    kit::Kit kit = kit::Kit::open("asap7");
    std::string folder = scratch("missing");
    std::string deck = std::string(PIFAN_SOURCE_DIR) + "/decks/device_points.sp";
    CHECK_THROWS_WITH(prove_devices(kit, folder + "/tables", {"R"}, "tt", deck, folder + "/run", folder + "/report"),
                      ContainsSubstring("tt_25c_nmos_rvt.tbl"));
    CHECK_FALSE(fs::exists(folder + "/report/devices.tt.json"));

    // Each corner reads its own tables, at its own temperature
    CHECK_THROWS_WITH(prove_devices(kit, folder + "/tables", {"R"}, "ss", deck, folder + "/run", folder + "/report"),
                      ContainsSubstring("ss_100c_nmos_rvt.tbl"));
    CHECK_THROWS_WITH(prove_devices(kit, folder + "/tables", {"R"}, "ff", deck, folder + "/run", folder + "/report"),
                      ContainsSubstring("ff_0c_nmos_rvt.tbl"));
    CHECK_FALSE(fs::exists(folder + "/report/devices.ss.json"));
}

TEST_CASE("an unknown flavour or corner stops the proof", "[prove][devices][kit]") {
    kit::Kit kit = kit::Kit::open("asap7");
    std::string folder = scratch("unknown");
    std::string deck = std::string(PIFAN_SOURCE_DIR) + "/decks/device_points.sp";
    CHECK_THROWS_AS(prove_devices(kit, folder, {"nokit"}, "tt", deck, folder, folder), Error);
    CHECK_THROWS_AS(prove_devices(kit, folder, {"R"}, "nokit", deck, folder, folder), Error);
    CHECK_THROWS_AS(prove_devices(kit, folder, {}, "tt", deck, folder, folder), Error);
}

TEST_CASE("a proof on coarse tables runs every check and writes both reports", "[prove][devices][kit]") {
    kit::Kit kit = kit::Kit::open("asap7");
    std::string folder = scratch("coarse");
    const kit::Corner& tt = kit::corner("tt");
    const kit::Flavour& flavour = kit::flavour("R");

    // Tables on a 100 mV grid, which the bounds are not meant for
    device::Grid grid;
    grid.vgs = {-1.15, 0.1, 25};
    grid.vds = {-1.15, 0.1, 25};
    grid.vbs = {-1.15, 0.25, 6};
    for (auto [model, polarity] : {std::pair<std::string, int>{flavour.nmos, 1}, {flavour.pmos, -1}}) {
        device::SweepRequest request;
        request.device = model;
        request.polarity = polarity;
        request.corner = tt;
        request.grid = grid;
        auto table = device::sweep_device(kit, request, std::string(PIFAN_SOURCE_DIR) + "/decks/device_sweep.sp",
                                          folder + "/sweep-" + model);
        table.save(device::table_path(folder + "/tables", tt, model));
    }

    std::string deck = std::string(PIFAN_SOURCE_DIR) + "/decks/device_points.sp";
    DeviceReport report = prove_devices(kit, folder + "/tables", {"R"}, "tt", deck, folder + "/run",
                                        folder + "/report", 20, 5);
    REQUIRE(report.checks.size() == 16);
    for (const auto& check : report.checks) {
        CHECK(check.points == 21);
        CHECK(std::isfinite(check.worst_error));
    }
    CHECK(report.checks[0].device == "nmos_rvt");
    CHECK(report.checks[8].device == "pmos_rvt");
    CHECK(report.checks[15].quantity == "qb");

    auto json = nlohmann::json::parse(read_file(folder + "/report/devices.tt.json"));
    CHECK(json["passed"] == report.passed());
    REQUIRE(json["tables"].size() == 2);
    // On-current of one fin at 0.7 V, as ngspice gives it (3.5865e-5 A for nmos_rvt)
    CHECK(std::abs(json["tables"][0]["on_current_a"].get<double>() - 3.5865e-5) < 1e-8);
    CHECK(json["tables"][0]["quantities"].size() == 8);
    CHECK(json["corner"] == "tt");
    CHECK_THAT(read_file(folder + "/report/devices.tt.txt"), ContainsSubstring("Result: "));
    CHECK(fs::exists(folder + "/report/devices.tt.json.prov.json"));
}
