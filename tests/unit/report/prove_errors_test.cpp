// Errors of the prove steps as shares of their bounds
#include "common/error.hpp"
#include "report/prove_errors.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using namespace pifan::report;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace {
std::string case_path(const std::string& name) { return std::string(PIFAN_SOURCE_DIR) + "/tests/cases/report/" + name; }
}  // namespace

TEST_CASE("Every ratio of a prove report is read, nested or not", "[report]") {
    // The points are read, and the worst of a group is left out where points are kept
    auto errors = read_prove_ratios(case_path("prove_nested.json"));
    REQUIRE(errors.samples.size() == 2);
    std::printf("prove ratios: %s %g, %s %g\n", errors.samples[0].label.c_str(), errors.samples[0].error_pct,
                errors.samples[1].label.c_str(), errors.samples[1].error_pct);
    CHECK(errors.samples[0].error_pct == Approx(25));
    CHECK(errors.samples[1].error_pct == Approx(120));
    CHECK(errors.samples[1].label == "B (/points/1)");

    // A point past its bound lands in the overflow of the 0% to 100% bins
    auto histogram = make_histogram(errors.samples, Binning{0, 10, 10});
    CHECK(histogram.overflow == 1);
    CHECK(histogram.worst.label == "B (/points/1)");

    // A report that keeps only the worst of each group is read by them
    auto worst = read_prove_ratios(case_path("prove_worst_only.json"));
    REQUIRE(worst.samples.size() == 2);
    CHECK(worst.samples[1].error_pct == Approx(40));
    CHECK(prove_run(case_path("prove_worst_only.json")) == "test");
}

TEST_CASE("A row that is no gate is kept out of the histogram", "[report]") {
    // The gate row and the unmarked row are binned, the open-side-load row is listed apart
    std::vector<Sample> outside;
    auto errors = read_prove_ratios(case_path("prove_gates.json"), &outside);
    REQUIRE(errors.samples.size() == 2);
    CHECK(errors.samples[0].label == "lib_R fanout_4 fall (/paths/0)");
    CHECK(errors.samples[0].error_pct == Approx(91));
    CHECK(errors.samples[1].error_pct == Approx(10));
    REQUIRE(outside.size() == 1);
    CHECK(outside[0].label == "lib_R fanout_4_open fall (/paths/1)");
    CHECK(outside[0].error_pct == Approx(152));
    std::printf("prove ratios outside the gate: %s %g\n", outside[0].label.c_str(), outside[0].error_pct);
    CHECK(make_histogram(errors.samples, Binning{0, 10, 10}).overflow == 0);
    CHECK(read_prove_ratios(case_path("prove_gates.json")).samples.size() == 2);

    // A gate mark that is not true or false, or a report whose only ratio is no gate, fails
    CHECK_THROWS_WITH(read_prove_ratios(case_path("prove_gate_text.json"), &outside),
                      ContainsSubstring("/paths/1/gate"));
    CHECK_THROWS_WITH(read_prove_ratios(case_path("prove_gate_only_outside.json"), &outside),
                      ContainsSubstring("in a gate"));
}

TEST_CASE("The prove section lists the points outside the gate below the histogram", "[report]") {
    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-prove-section-" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    auto text = prove_section({{"prove paths", case_path("prove_gates.json")}}, folder.string());
    auto plain = prove_section({{"prove fit", case_path("prove_nested.json")}}, folder.string());
    std::filesystem::remove_all(folder);
    CHECK_THAT(text, ContainsSubstring("2 entries"));
    CHECK_THAT(text, ContainsSubstring("0 above the bins"));
    CHECK_THAT(text, ContainsSubstring("Outside the gate:"));
    CHECK_THAT(text, ContainsSubstring("| lib_R fanout_4_open fall (/paths/1) | 152.0% |"));
    CHECK_THAT(plain, !ContainsSubstring("Outside the gate"));
}

TEST_CASE("A prove report with no ratio, a garbled ratio or no file fails", "[report]") {
    CHECK_THROWS_AS(read_prove_ratios(case_path("prove_no_ratio.json")), Error);
    CHECK_THROWS_AS(read_prove_ratios(case_path("prove_text_ratio.json")), Error);
    CHECK_THROWS_AS(read_prove_ratios(case_path("missing.json")), Error);
    CHECK_THROWS_AS(prove_run(case_path("prove_no_run.json")), Error);
    CHECK_THROWS_AS(read_prove_ratios(std::string(PIFAN_SOURCE_DIR) + "/tests/fixtures/report/reference.tt.csv"), Error);
}

TEST_CASE("The cell suffix of a library follows its flavour", "[report]") {
    CHECK(cell_suffix_of("pifan_tt_0p70v_25c_R") == "_75t_R");
    CHECK(cell_suffix_of("pifan_tt_0p80v_25c_SL") == "_75t_SL");
    CHECK(cell_suffix_of("pifan_tt_0p50v_25c_L") == "_75t_L");
    for (auto name : {"pifan_tt_0p70v_25c", "pifan_tt_0p70v_25c_X", "pifan"}) {
        INFO(name);
        CHECK_THROWS_AS(cell_suffix_of(name), Error);
    }
}

TEST_CASE("The kit corner of a library follows pifan_", "[report]") {
    CHECK(kit_corner_of("pifan_tt_0p80v_25c_SL") == "tt");
    CHECK(kit_corner_of("pifan_ss_0p63v_100c_R") == "ss");
    CHECK(kit_corner_of("pifan_ff_0p77v_0c_L") == "ff");
    for (auto name : {"pifan", "pifan_", "pifan__0p70v", "pifan_tt", "kit_tt_0p70v_25c_R"}) {
        INFO(name);
        CHECK_THROWS_AS(kit_corner_of(name), Error);
    }
}

TEST_CASE("Each kit corner of a run has its own prove devices, power and paths reports", "[report]") {
    std::printf("report: prove steps of the corners of a run\n");
    std::vector<LibraryCorner> libraries{{"pifan_tt_0p70v_25c_R", "tt", ""},
                                         {"pifan_tt_0p80v_25c_R", "tt_0p80v", "no kit table"},
                                         {"pifan_ff_0p77v_0c_R", "ff", ""},
                                         {"pifan_ss_0p63v_100c_R", "ss", ""},
                                         {"pifan_ss_0p63v_100c_SL", "ss", ""}};
    auto steps = corner_steps(libraries, "build/reports");
    REQUIRE(steps.size() == 9);
    CHECK(steps[0].name == "prove devices at tt");
    CHECK(steps[0].json_path == "build/reports/prove_devices/devices.tt.json");
    CHECK(steps[2].name == "prove paths at tt");
    CHECK(steps[3].name == "prove devices at ff");
    CHECK(steps[4].json_path == "build/reports/prove_power/power.ff.json");
    CHECK(steps[8].name == "prove paths at ss");
    CHECK(steps[8].json_path == "build/reports/prove_paths/paths.ss.json");
    CHECK(corner_steps({}, "build/reports").empty());
    CHECK_THROWS_AS(corner_steps({{"kit_tt_0p70v_25c_R", "tt", ""}}, "build/reports"), Error);
}
