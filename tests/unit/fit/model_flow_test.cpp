// Model configuration and the gamma text
#include "common/error.hpp"
#include "fit/model_flow.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <filesystem>

using namespace pifan;
using namespace pifan::fit;

namespace {
std::string case_path(const std::string& name) { return std::string(PIFAN_SOURCE_DIR) + "/tests/cases/fit/" + name; }
}  // namespace

TEST_CASE("the project's model configuration reads", "[fit]") {
    auto config = read_model_config(std::string(PIFAN_SOURCE_DIR) + "/configs/first_order.toml");
    CHECK(config.flavours == std::vector<std::string>{"R", "L", "SL"});
    CHECK(config.fanouts.size() == 6);
    CHECK(config.supplies.size() == 10);
    CHECK(config.held_out_supplies.size() == 4);
}

TEST_CASE("garbled model configurations stop", "[fit]") {
    CHECK_THROWS_WITH(read_model_config(case_path("unknown_key.toml")),
                      Catch::Matchers::ContainsSubstring("unknown key tolerance_percent"));
    CHECK_THROWS_WITH(read_model_config(case_path("held_out_trained.toml")),
                      Catch::Matchers::ContainsSubstring("both trained on and held out"));
    CHECK_THROWS_AS(read_model_config(case_path("missing.toml")), Error);
}

TEST_CASE("gamma is written beside the capacitance ratio", "[fit]") {
    auto text = gamma_text(0.45, InverterCapacitance{0.6e-15, 0.45e-15});
    CHECK(text.find("gamma 0.45 beside C_out/C_in 0.75") != std::string::npos);
    CHECK_THROWS_AS(gamma_text(0.45, InverterCapacitance{0.0, 0.45e-15}), Error);
}

TEST_CASE("A run takes the corner and flavours of its flow configuration", "[fit][corner]") {
    std::puts("model configuration: ss with R, a made-up corner and flavours that it does not hold");
    auto config = read_model_config(std::string(PIFAN_SOURCE_DIR) + "/configs/first_order.toml");
    auto ss = at_corner(config, "ss", {"R"});
    CHECK(ss.corner == "ss");
    CHECK(ss.flavours == std::vector<std::string>{"R"});
    CHECK(ss.supplies == config.supplies);
    CHECK(ss.held_out_fanouts == config.held_out_fanouts);
    CHECK(ss.held_out_supplies == config.held_out_supplies);
    CHECK(at_corner(config, "ff", {"SL", "R"}).flavours == std::vector<std::string>{"SL", "R"});

    CHECK_THROWS_WITH(at_corner(config, "nokit", {"R"}), Catch::Matchers::ContainsSubstring("nokit"));
    CHECK_THROWS_WITH(at_corner(config, "ss", {"R", "nokit"}),
                      Catch::Matchers::ContainsSubstring("holds no flavour nokit to run at ss"));
    CHECK_THROWS_WITH(at_corner(config, "ss", {}), Catch::Matchers::ContainsSubstring("no flavour to run at ss"));
    auto only_r = config;
    only_r.flavours = {"R"};
    CHECK_THROWS_WITH(at_corner(only_r, "tt", {"L"}), Catch::Matchers::ContainsSubstring("holds no flavour L"));
}
