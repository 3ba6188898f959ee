// The multiple-input switching configuration
#include "mis/config.hpp"

#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using namespace pifan::mis;

TEST_CASE("The committed configuration reads, and a held-out fraction on a sample fails", "[mis][config]") {
    auto config = read_mis_config(std::string(PIFAN_SOURCE_DIR) + "/configs/mis.toml");
    CHECK(config.cells.size() == 3);
    REQUIRE(config.cases.size() == 4);
    CHECK_FALSE(config.cases[0].skew_in_range);
    CHECK(config.cases[0].skew == 60e-12);
    CHECK(config.cases[2].skew_in_range);
    CHECK(config.cases[2].skew == -0.03);
    CHECK(config.cases[2].slew == 250e-12);
    config.keep({"NAND2xp33"}, {"R"});
    CHECK(config.cells.size() == 1);
    CHECK(config.flavours == std::vector<std::string>{"R"});
    CHECK(config.cases.size() == 4);
    CHECK_THROWS(config.keep({"INVx1"}, {}));

    auto folder = std::filesystem::temp_directory_path() / ("pifan-test-mis-config-" + std::to_string(getpid()));
    std::filesystem::create_directories(folder);
    std::string path = (folder / "mis.toml").string();
    auto write = [&](const std::string& fractions) {
        FILE* file = std::fopen(path.c_str(), "w");
        std::fprintf(file,
                     "corner = \"tt\"\nvdd = 0.7\nflavours = [\"R\"]\nskew_samples = 21\n"
                     "held_out_points = [[12, 1.1]]\nheld_out_fractions = %s\n"
                     "[[cell]]\nname = \"NAND2xp33\"\nsets = [[\"A\", \"B\"]]\nedges = [\"fall\"]\n",
                     fractions.c_str());
        std::fclose(file);
    };
    write("[0.03]");
    CHECK(read_mis_config(path).held_out_fractions == std::vector<double>{0.03});
    write("[0.04]");
    CHECK_THROWS(read_mis_config(path));
    write("[1.0]");
    CHECK_THROWS(read_mis_config(path));

    // A case gives its skew in ps or as a share of S, not both, and a share within -1 to 1
    auto with_case = [&](const std::string& skew) {
        write("[0.03]");
        FILE* file = std::fopen(path.c_str(), "a");
        std::fprintf(file, "[[case]]\ncell = \"NAND2xp33\"\nflavour = \"R\"\ninputs = [\"A\", \"B\"]\nedge = \"fall\"\n"
                           "slew_ps = 250\nload_ff = 9.0\n%s\n", skew.c_str());
        std::fclose(file);
    };
    with_case("skew_fraction = -1.0");
    CHECK(read_mis_config(path).cases.at(0).skew == -1.0);
    with_case("skew_fraction = 1.01");
    CHECK_THROWS(read_mis_config(path));
    with_case("skew_fraction = 0.1\nskew_ps = 5");
    CHECK_THROWS(read_mis_config(path));
    with_case("");
    CHECK_THROWS(read_mis_config(path));
    with_case("skew_fraction = \"zero\"");
    CHECK_THROWS(read_mis_config(path));
    std::filesystem::remove_all(folder);

    CHECK(fit_points({5, 10, 20, 40, 60, 80, 120, 160, 240, 320}) == std::vector<double>{5, 40, 320});
    CHECK(fit_points({0.36, 0.72, 1.44, 2.16, 2.88, 4.32, 23.04}) == std::vector<double>{0.36, 2.88, 23.04});
    CHECK_THROWS(fit_points({1, 2}));
}
