// Outputs named by corner, and the corner a file must hold
#include "common/corner_files.hpp"
#include "common/error.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>

using namespace pifan;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("A corner's outputs are named by it, and tt keeps the names it had", "[common][corner]") {
    std::puts("corner files: names at tt, ss and ff");
    CHECK(corner_path("build/fit/first_order.json", "tt") == "build/fit/first_order.json");
    CHECK(corner_path("build/fit/first_order.json", "ss") == "build/fit/first_order.ss.json");
    CHECK(corner_path("build/reports/fit_misses.txt", "ff") == "build/reports/fit_misses.ff.txt");
    CHECK(corner_path("chain.json", "ss") == "chain.ss.json");
    CHECK(corner_label("prove_fit", "tt") == "prove_fit");
    CHECK(corner_label("prove_fit", "ff") == "prove_fit_ff");
    CHECK_THROWS_AS(corner_path("build/fit/first_order.json", ""), Error);
    CHECK_THROWS_AS(corner_label("fit", ""), Error);
}

TEST_CASE("A file of another corner, or of none, is refused", "[common][corner]") {
    std::puts("corner files: a file of the right corner, another, none and a garbled one");
    nlohmann::json file = {{"run_id", "fit-case"}, {"corner", "ss"}};
    CHECK_NOTHROW(require_corner(file, "ss", "first_order.ss.json"));
    CHECK_THROWS_WITH(require_corner(file, "ff", "first_order.ff.json"),
                      ContainsSubstring("first_order.ff.json holds the ss corner, not ff"));
    CHECK_THROWS_WITH(require_corner(file, "tt", "first_order.json"), ContainsSubstring("not tt"));
    file.erase("corner");
    CHECK_THROWS_WITH(require_corner(file, "ss", "first_order.ss.json"), ContainsSubstring("names no corner"));
    file["corner"] = 3;
    CHECK_THROWS_WITH(require_corner(file, "ss", "first_order.ss.json"), ContainsSubstring("names no corner"));
    CHECK_THROWS_AS(require_corner(nlohmann::json::array(), "ss", "first_order.ss.json"), Error);
}
