// Written thresholds against the kit's header
#include "common/error.hpp"
#include "kit/liberty_reader.hpp"
#include "liberty/thresholds.hpp"

#include <catch2/catch_test_macros.hpp>

#include <string>

using namespace pifan;
using namespace pifan::liberty;

namespace {

const std::string root = PIFAN_SOURCE_DIR;

// A header with the kit's delay thresholds and the given slew keys; an empty derate leaves it out
kit::LibGroup header(const std::string& lower, const std::string& upper, const std::string& derate,
                     const std::string& input_rise = "50") {
    std::string text = "library (header) {\n"
                       "  input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : " + input_rise + ";\n"
                       "  output_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n"
                       "  slew_lower_threshold_pct_rise : " + lower + ";\n  slew_upper_threshold_pct_rise : " + upper + ";\n"
                       "  slew_lower_threshold_pct_fall : " + lower + ";\n  slew_upper_threshold_pct_fall : " + upper + ";\n";
    if (!derate.empty()) text += "  slew_derate_from_library : " + derate + ";\n";
    return kit::read_liberty_text(text + "}\n", "header.lib");
}

}  // namespace

TEST_CASE("Written thresholds equal to the kit's pass", "[liberty][thresholds]") {
    CHECK(threshold_differences(header("10", "90", "1"), header("10", "90", "1")).empty());
    // Liberty's default derate is 1, on either side
    CHECK(threshold_differences(header("10", "90", ""), header("10", "90", "1")).empty());
    CHECK(threshold_differences(header("10", "90", "1"), header("10", "90", "")).empty());
    CHECK(threshold_differences(header("10.0", "90", "1.0"), header("10", "90", "1")).empty());
}

TEST_CASE("Written thresholds that differ from the kit's are each named", "[liberty][thresholds]") {
    // The trip points of commit 4bb3cc0: four slew keys and the derate
    CHECK(threshold_differences(header("5", "95", "1.125"), header("10", "90", "1")).size() == 5);
    // Unequal values in both orders
    CHECK(threshold_differences(header("10", "90", "1"), header("5", "95", "1.125")).size() == 5);
    CHECK(threshold_differences(header("20", "80", "0.75"), header("10", "90", "1")).size() == 5);
    // Just past equal
    auto past = threshold_differences(header("10", "90.000001", "1"), header("10", "90", "1"));
    REQUIRE(past.size() == 2);
    CHECK(past.front().find("slew_upper_threshold_pct_rise") == 0);
    CHECK(threshold_differences(header("10", "90", "1.000001"), header("10", "90", "1")).size() == 1);
    // A delay threshold too
    CHECK(threshold_differences(header("10", "90", "1", "40"), header("10", "90", "1")).size() == 1);
}

TEST_CASE("A missing or garbled threshold fails", "[liberty][thresholds]") {
    auto bare = kit::read_liberty_text("library (bare) {\n  slew_derate_from_library : 1;\n}\n", "bare.lib");
    CHECK(threshold_differences(bare, header("10", "90", "1")).size() == 8);
    CHECK_THROWS_AS(threshold_differences(header("10", "90", "1"), bare), Error);
    CHECK_THROWS_AS(threshold_differences(header("ten", "90", "1"), header("10", "90", "1")), Error);
    CHECK_THROWS_AS(threshold_differences(header("10", "90", "1"), header("10", "90", "one")), Error);
}

TEST_CASE("A written library's corner and flavour come from its file name", "[liberty][thresholds]") {
    auto name = parse_library_name("pifan_ss_0p63v_100c_SL.lib");
    CHECK(name.corner == "ss");
    CHECK(name.flavour == "SL");
    CHECK_THROWS_AS(parse_library_name("asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib"), Error);
    CHECK_THROWS_AS(parse_library_name("pifan_tt_0p70v_25c_R.mis.json"), Error);
}

TEST_CASE("The CI sample's header with slews from 5% to 95% differs from the kit's", "[liberty][thresholds][kit]") {
    CHECK(check_written_thresholds("asap7", root + "/tests/cases/liberty/thresholds_5_95") == 1);
    CHECK(check_written_thresholds("asap7", root + "/tests/cases/liberty/thresholds_kit") == 0);
    CHECK_THROWS_AS(check_written_thresholds("asap7", root + "/tests/cases/liberty/missing_folder"), Error);
    CHECK_THROWS_AS(check_written_thresholds("nokit", root + "/tests/cases/liberty/thresholds_kit"), Error);
}
