// Slew thresholds: the kit's header read, and Liberty's derate
#include "characterize/bench.hpp"
#include "common/error.hpp"
#include "kit/liberty_reader.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <string>

using namespace pifan;
using namespace pifan::characterize;
using Catch::Approx;

namespace {

kit::LibGroup kit_header(const std::string& rise_lower, const std::string& rise_upper, const std::string& fall_lower,
                         const std::string& fall_upper, const std::string& derate) {
    std::string text = "library (kitlike) {\n"
                       "  input_threshold_pct_fall : 50;\n  input_threshold_pct_rise : 50;\n"
                       "  output_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n"
                       "  slew_lower_threshold_pct_rise : " + rise_lower + ";\n"
                       "  slew_upper_threshold_pct_rise : " + rise_upper + ";\n"
                       "  slew_lower_threshold_pct_fall : " + fall_lower + ";\n"
                       "  slew_upper_threshold_pct_fall : " + fall_upper + ";\n";
    if (!derate.empty()) text += "  slew_derate_from_library : " + derate + ";\n";
    return kit::read_liberty_text(text + "}\n", "kitlike.lib");
}

Thresholds trip_points(double lower, double upper, double derate) {
    Thresholds t;
    t.slew_lower_rise = t.slew_lower_fall = lower;
    t.slew_upper_rise = t.slew_upper_fall = upper;
    t.slew_derate = derate;
    return t;
}

}  // namespace

TEST_CASE("A Liberty slew is the time between the trip points divided by the derate", "[characterize][thresholds]") {
    // Hand calculation: a ramp of 12.5 ps from 0 to 100% spends 10 ps between 10% and 90%,
    // 11.25 ps between 5% and 95% and 5 ps between 30% and 70%
    Thresholds kit;
    CHECK(kit.ramp(10e-12, measure::Edge::rise) == Approx(12.5e-12));
    CHECK(kit.table_slew(10e-12) == Approx(10e-12));

    auto wide = trip_points(0.05, 0.95, 1.125);
    CHECK(wide.ramp(10e-12, measure::Edge::rise) == Approx(12.5e-12));
    CHECK(wide.ramp(10e-12, measure::Edge::fall) == Approx(12.5e-12));
    CHECK(wide.table_slew(11.25e-12) == Approx(10e-12));

    // Liberty's own example: 30% to 70% with a derate of 0.5 holds the 10% to 90% time
    auto inner = trip_points(0.3, 0.7, 0.5);
    CHECK(inner.table_slew(5e-12) == Approx(10e-12));
    CHECK(inner.ramp(10e-12, measure::Edge::rise) == Approx(12.5e-12));

    // A span that is not positive is refused
    Thresholds flat = kit;
    flat.slew_upper_rise = flat.slew_lower_rise;
    CHECK_THROWS_AS(flat.ramp(10e-12, measure::Edge::rise), Error);
    CHECK(flat.ramp(10e-12, measure::Edge::fall) == Approx(12.5e-12));
}

TEST_CASE("The kit's thresholds are read as they stand", "[characterize][thresholds]") {
    // The kit's 10% to 90% with a derate of 1 or none, and a kit of 20% to 80% derated by 0.75,
    // mean the same ramp
    for (auto* derate : {"1", ""}) {
        auto t = read_thresholds(kit_header("10", "90", "10", "90", derate));
        CHECK(t.slew_lower_rise == Approx(0.1));
        CHECK(t.slew_upper_fall == Approx(0.9));
        CHECK(t.slew_derate == Approx(1));
        CHECK(t.ramp(20e-12, measure::Edge::rise) == Approx(25e-12));
        CHECK(t.input_rise == Approx(0.5));
    }
    auto derated = read_thresholds(kit_header("20", "80", "20", "80", "0.75"));
    CHECK(derated.slew_lower_fall == Approx(0.2));
    CHECK(derated.slew_derate == Approx(0.75));
    CHECK(derated.ramp(20e-12, measure::Edge::fall) == Approx(25e-12));
    CHECK(derated.table_slew(15e-12) == Approx(20e-12));

    // Unequal edges in both orders keep each edge's own ramp
    auto unequal = read_thresholds(kit_header("10", "90", "20", "80", "1"));
    CHECK(unequal.ramp(20e-12, measure::Edge::rise) == Approx(25e-12));
    CHECK(unequal.ramp(20e-12, measure::Edge::fall) == Approx(20e-12 / 0.6));
    auto swapped = read_thresholds(kit_header("20", "80", "10", "90", "1"));
    CHECK(swapped.ramp(20e-12, measure::Edge::rise) == Approx(20e-12 / 0.6));
    CHECK(swapped.ramp(20e-12, measure::Edge::fall) == Approx(25e-12));
}

TEST_CASE("Kit thresholds that are missing, garbled or give no span fail", "[characterize][thresholds]") {
    // Just past no span: an upper threshold equal to its lower one
    CHECK_THROWS_AS(read_thresholds(kit_header("10", "10", "10", "90", "1")), Error);
    // An upper threshold under its lower one, a word for a number, a derate that is not positive
    CHECK_THROWS_AS(read_thresholds(kit_header("90", "10", "90", "10", "1")), Error);
    CHECK_THROWS_AS(read_thresholds(kit_header("ten", "90", "10", "90", "1")), Error);
    CHECK_THROWS_AS(read_thresholds(kit_header("10", "90", "10", "90", "0")), Error);
    CHECK_THROWS_AS(read_thresholds(kit::read_liberty_text("library (bare) {\n}\n", "bare.lib")), Error);
}
