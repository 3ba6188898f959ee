// The sized designs' proofs at every corner, as the sizer report reads them
#include "common/error.hpp"
#include "common/text.hpp"
#include "example/report.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

nlohmann::json proof(const std::string& corner, const std::string& designs_run) {
    return {{"run_id", "prove-chain-" + corner}, {"corner", corner}, {"designs_run_id", designs_run},
            {"designs_corner", "tt"}, {"chains", nlohmann::json::array()}, {"passed", true}};
}

}  // namespace

TEST_CASE("The sizer report reads each corner's timing of the same designs", "[example][corner]") {
    std::puts("report sizer: proofs at tt, ss and ff, then of the wrong corner and of other designs");
    fs::path build = fs::temp_directory_path() / ("pifan-test-corner-chains-" + std::to_string(getpid()));
    fs::remove_all(build);
    Paths paths;
    paths.build = build.string();
    nlohmann::json designs = {{"run_id", "size-case"}, {"corner", "tt"}};
    auto place = [&](const std::string& name, const nlohmann::json& json) {
        write_file((build / "reports/prove_chain" / name).string(), json.dump(1));
    };
    place("chain.json", proof("tt", "size-case"));
    place("chain.ss.json", proof("ss", "size-case"));
    place("chain.ff.json", proof("ff", "size-case"));

    auto proofs = example::read_corner_chains(paths, designs, {"tt", "ss", "ff"});
    REQUIRE(proofs.size() == 3);
    CHECK(proofs[1]["run_id"] == "prove-chain-ss");
    CHECK(proofs[2]["run_id"] == "prove-chain-ff");

    // A proof of another corner, of none, of another size run, and corners that can't be read
    place("chain.ss.json", proof("ff", "size-case"));
    CHECK_THROWS_WITH(example::read_corner_chains(paths, designs, {"tt", "ss"}),
                      ContainsSubstring("holds the ff corner, not ss"));
    auto no_corner = proof("ss", "size-case");
    no_corner.erase("corner");
    place("chain.ss.json", no_corner);
    CHECK_THROWS_WITH(example::read_corner_chains(paths, designs, {"tt", "ss"}), ContainsSubstring("names no corner"));
    place("chain.ss.json", proof("ss", "size-earlier"));
    CHECK_THROWS_WITH(example::read_corner_chains(paths, designs, {"tt", "ss"}),
                      ContainsSubstring("did not time the designs of size run size-case"));
    CHECK_THROWS_WITH(example::read_corner_chains(paths, designs, {"tt", "nokit"}), ContainsSubstring("nokit"));
    CHECK_THROWS_WITH(example::read_corner_chains(paths, designs, {"tt", "ff", "tt"}), ContainsSubstring("named twice"));
    fs::remove(build / "reports/prove_chain/chain.ff.json");
    CHECK_THROWS_WITH(example::read_corner_chains(paths, designs, {"tt", "ff"}), ContainsSubstring("is missing"));
    fs::remove_all(build);
}
