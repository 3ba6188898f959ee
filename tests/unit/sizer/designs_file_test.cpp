// The sizer's output file, named by its problem
#include "common/error.hpp"
#include "sizer/steps.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <string>

using namespace pifan;
using namespace pifan::sizer;
using Catch::Matchers::ContainsSubstring;

namespace {

std::string source(const std::string& path) { return std::string(PIFAN_SOURCE_DIR) + "/" + path; }

}  // namespace

TEST_CASE("The designs file is named by the problem", "[sizer]") {
    auto named = designs_file("build", source("tests/cases/sizer/named.toml"));
    std::printf("designs file: named.toml writes %s\n", named.c_str());
    CHECK(named == "build/sizer/small_chain.json");
    CHECK(designs_file("build", source("tests/cases/sizer/designs_key.toml")) == "build/sizer/small_designs.json");
    CHECK(designs_file("out", source("tests/cases/sizer/named.toml")) == "out/sizer/small_chain.json");
}

TEST_CASE("The document's chain keeps designs.json and the 1024 chain has a file of its own", "[sizer]") {
    auto document = designs_file("build", source("configs/sizer.toml"));
    auto large = designs_file("build", source("configs/sizer_1024.toml"));
    std::printf("designs file: configs/sizer.toml writes %s, configs/sizer_1024.toml writes %s\n", document.c_str(),
                large.c_str());
    CHECK(document == "build/sizer/designs.json");
    CHECK(large == "build/sizer/chain_1024.json");
    CHECK(read_problem(source("configs/sizer_1024.toml")).load == 1024);
}

TEST_CASE("A designs file outside build/sizer or with no name stops the sizer", "[sizer]") {
    CHECK_THROWS_WITH(designs_file("build", source("tests/cases/sizer/designs_outside.toml")),
                      ContainsSubstring("can't name a designs file"));
    CHECK_THROWS_WITH(designs_file("build", source("tests/cases/sizer/name_outside.toml")),
                      ContainsSubstring("can't name a designs file"));
    CHECK_THROWS_WITH(designs_file("build", source("tests/cases/sizer/designs_number.toml")),
                      ContainsSubstring("designs must be a file name"));
    CHECK_THROWS_AS(designs_file("build", source("tests/cases/sizer/missing.toml")), Error);
}
