// End arcs from a written Liberty, as a timer reads them
#include "common/error.hpp"
#include "common/text.hpp"
#include "mis/library_arcs.hpp"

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

const std::string kCase = std::string(PIFAN_SOURCE_DIR) + "/tests/cases/mis/small.lib";

// A copy of the case with one piece of text replaced
std::string variant(const std::string& from, const std::string& to) {
    std::string text = read_file(kCase);
    size_t at = text.find(from);
    REQUIRE(at != std::string::npos);
    text.replace(at, from.size(), to);
    auto path = std::filesystem::temp_directory_path() / ("pifan-test-mis-lib-" + std::to_string(getpid()) + ".lib");
    write_file(path.string(), text);
    return path.string();
}

}  // namespace

TEST_CASE("The end arcs are read from their own when groups and interpolated", "[mis][library]") {
    LibraryArcs library(kCase);
    CHECK(library.name() == "pifan_case");
    CHECK(library.run() == "characterize-case-00000000");

    SetModel set;
    set.cell = "NAND2_CASE";
    set.output = "Y";
    set.output_edge = measure::Edge::rise;
    set.minus = {"B", "A"};
    set.plus = {"A", "B"};
    std::printf("mis library: A when B and B when A at 20 ps, 2 fF\n");
    auto ends = library.ends(set, 20e-12, 2e-15);
    // Halfway in slew and a quarter in load: A's cell_rise 0.75 (20 + 30)/2 + 0.25 (60 + 90)/2
    CHECK(ends.plus_delay == Approx((0.75 * 25 + 0.25 * 75) * 1e-12));
    CHECK(ends.minus_delay == Approx((0.75 * 29 + 0.25 * 79) * 1e-12));
    CHECK(ends.plus_transition == Approx((0.75 * 20 + 0.25 * 75) * 1e-12));
    CHECK(ends.minus_transition == Approx((0.75 * 21 + 0.25 * 76) * 1e-12));

    set.output_edge = measure::Edge::fall;
    CHECK(library.ends(set, 10e-12, 1e-15).plus_delay == Approx(11e-12));
    // The far corner in seconds and farads, which rounds just past it in ps and fF
    double far_slew = std::nextafter(30e-12, 1.0), far_load = std::nextafter(5e-15, 1.0);
    REQUIRE(far_slew * 1e12 > 30);
    CHECK(library.ends(set, far_slew, far_load).plus_delay == Approx(51e-12));

    set.plus.when = "!B";
    CHECK_THROWS_WITH(library.ends(set, 20e-12, 2e-15), ContainsSubstring("no timing group"));
    set.plus.when = "B";
    CHECK_THROWS_WITH(library.ends(set, 40e-12, 2e-15), ContainsSubstring("40 ps"));
    set.cell = "NOR2_CASE";
    CHECK_THROWS_WITH(library.ends(set, 20e-12, 2e-15), ContainsSubstring("no cell"));
}

TEST_CASE("A library in other units, with no run or missing fails", "[mis][library]") {
    CHECK_THROWS_WITH(LibraryArcs(variant("\"1ps\"", "\"1ns\"")), ContainsSubstring("time unit"));
    CHECK_THROWS_WITH(LibraryArcs(variant("(1,ff)", "(1,pf)")), ContainsSubstring("load unit"));
    CHECK_THROWS_WITH(LibraryArcs(variant(", run characterize", ", by characterize")), ContainsSubstring("names no run"));
    SetModel set;
    set.cell = "NAND2_CASE";
    set.output = "Y";
    set.output_edge = measure::Edge::rise;
    set.minus = {"B", "A"};
    set.plus = {"A", "B"};
    LibraryArcs short_table(variant("values ( \"20, 60\", \"30, 90\" );", "values ( \"20, 60\" );"));
    CHECK_THROWS_WITH(short_table.ends(set, 20e-12, 2e-15), ContainsSubstring("values"));
    CHECK_THROWS_WITH(LibraryArcs("tests/cases/mis/absent.lib"), ContainsSubstring("missing"));
}
