// Logical effort steps: the function check, left-out arcs and the g check
#include "common/error.hpp"
#include "common/text.hpp"
#include "fit/effort_steps.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using namespace pifan::fit;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

// A fit of one pin of one cell, as pifan effort writes it
nlohmann::json small_fit() {
    nlohmann::json edges = {{"rise", {{"g", 1.234}, {"p", 2.345}}},
                            {"fall", {{"g", 1.111}, {"p", 2.222}}},
                            {"mean", {{"g", 1.172}, {"p", 2.283}}}};
    nlohmann::json cells = {{"NAND2xp33_ASAP7_75t_R", {{"pins", {{"A", {{"c_in_ff", 0.5}, {"edges", edges}}}}}}}};
    return {{"run_id", "logical-effort-test"}, {"corner", "tt"}, {"vdd", 0.7}, {"efforts", {1, 2, 4, 6, 8}},
            {"flavours", {{"R", {{"tau_ps", 3.0}, {"p_inv", 1.5}, {"fo4_slew_rise_ps", 20.0},
                                 {"fo4_slew_fall_ps", 18.0}, {"cells", cells}}}}}};
}

nlohmann::json verdict(const std::string& edge, bool passed, double error_pct) {
    return {{"flavour", "R"}, {"cell", "NAND2xp33_ASAP7_75t_R"}, {"pin", "A"}, {"edge", edge}, {"passed", passed},
            {"worst_ratio", error_pct / 5}, {"worst_error_pct", error_pct}, {"worst_effort", 10}, {"g", 1.0}};
}

// The row of the report's table for an edge at a corner
std::string row_of(const std::string& report, const std::string& edge, const std::string& corner = "tt") {
    std::string key = "| NAND2xp33_ASAP7_75t_R | A | " + edge + " | " + corner + " |";
    size_t at = report.find(key);
    if (at == std::string::npos) return "";
    return report.substr(at, report.find('\n', at) - at);
}

}  // namespace

TEST_CASE("Every cell of the logical-effort configuration passes the function check", "[fit][effort][tables]") {
    // The effort steps run this check before their first transient
    const char* tables = std::getenv("PIFAN_TABLES");
    fs::path folder = tables ? tables : "build/tables";
    REQUIRE(folder.filename() == "tables");
    EffortRequest request{read_effort_config(std::string(PIFAN_SOURCE_DIR) + "/configs/logical_effort.toml"), {}, 3,
                          "test"};
    request.paths.build = folder.parent_path().string();
    int cells = check_effort_functions(request);
    std::printf("effort: %d cells agree with their kit Liberty function\n", cells);
    CHECK(cells == static_cast<int>((request.config.cells.size() + 1) * request.config.flavours.size()));
}

TEST_CASE("An arc left out by prove effort shows its error, not its g and p", "[fit][effort]") {
    std::puts("effort: report of a fit whose falling edge misses");
    fs::path build = fs::temp_directory_path() / ("pifan-test-effort-" + std::to_string(getpid()));
    fs::remove_all(build);
    EffortRequest request;
    request.paths.build = build.string();
    nlohmann::json proof = {{"run_id", "prove-effort-test"}, {"corner", "tt"},
                            {"verdicts", {verdict("rise", true, 1.5), verdict("fall", false, 7.25),
                                          verdict("mean", true, 3.0)}}};

    // The fit is marked as prove effort marks it
    auto fitted = small_fit();
    mark_verdicts(fitted, proof);
    const auto& edges = fitted["flavours"]["R"]["cells"]["NAND2xp33_ASAP7_75t_R"]["pins"]["A"]["edges"];
    CHECK(edges["fall"]["left_out"] == true);
    CHECK(edges["fall"]["worst_error_pct"] == 7.25);
    CHECK(edges["rise"]["left_out"] == false);
    CHECK(fitted["prove_effort_run_id"] == "prove-effort-test");

    // The report gives the error in place of the left-out edge's g and p
    write_file((build / "fit/logical_effort.json").string(), fitted.dump(1));
    write_file((build / "reports/prove_effort/effort.json").string(), proof.dump(1));
    report_logical_effort(request, {"tt"});
    std::string report = read_file((build / "reports/logical_effort.md").string());
    std::string fall = row_of(report, "fall"), rise = row_of(report, "rise");
    std::printf("effort: %s\neffort: %s\n", rise.c_str(), fall.c_str());
    CHECK(fall == "| NAND2xp33_ASAP7_75t_R | A | fall | tt | left out | left out | left out |  |  | left out, 7.25% |");
    CHECK(rise.find("| 1.234 | 2.345 |") != std::string::npos);
    CHECK(rise.find("| 1.50% |") != std::string::npos);

    // A fit without the proof's marks, or marked by another proof, is not reported
    write_file((build / "fit/logical_effort.json").string(), small_fit().dump(1));
    CHECK_THROWS_WITH(report_logical_effort(request, {"tt"}), ContainsSubstring("no verdicts of prove effort run"));
    proof["run_id"] = "prove-effort-later";
    write_file((build / "reports/prove_effort/effort.json").string(), proof.dump(1));
    write_file((build / "fit/logical_effort.json").string(), fitted.dump(1));
    CHECK_THROWS_WITH(report_logical_effort(request, {"tt"}), ContainsSubstring("prove-effort-later"));
    fs::remove_all(build);
}

TEST_CASE("The report gives each corner's row beside tt's and refuses a file of another corner", "[fit][effort][corner]") {
    std::puts("effort: report of tt and ss, and of files that hold the wrong corner");
    fs::path build = fs::temp_directory_path() / ("pifan-test-effort-corners-" + std::to_string(getpid()));
    fs::remove_all(build);
    EffortRequest request;
    request.paths.build = build.string();
    nlohmann::json proof = {{"run_id", "prove-effort-test"}, {"corner", "tt"},
                            {"verdicts", {verdict("rise", true, 1.5), verdict("fall", true, 2.0),
                                          verdict("mean", true, 3.0)}}};
    auto fitted = small_fit();
    mark_verdicts(fitted, proof);
    write_file((build / "fit/logical_effort.json").string(), fitted.dump(1));
    write_file((build / "reports/prove_effort/effort.json").string(), proof.dump(1));

    // The ss fit, slower, with its own proof
    auto ss_proof = proof;
    ss_proof["run_id"] = "prove-effort-ss";
    ss_proof["corner"] = "ss";
    auto ss_fit = small_fit();
    ss_fit["run_id"] = "logical-effort-ss";
    ss_fit["corner"] = "ss";
    ss_fit["flavours"]["R"]["tau_ps"] = 4.5;
    ss_fit["flavours"]["R"]["cells"]["NAND2xp33_ASAP7_75t_R"]["pins"]["A"]["edges"]["rise"]["g"] = 1.301;
    mark_verdicts(ss_fit, ss_proof);
    write_file((build / "fit/logical_effort.ss.json").string(), ss_fit.dump(1));
    write_file((build / "reports/prove_effort/effort.ss.json").string(), ss_proof.dump(1));

    report_logical_effort(request, {"tt", "ss"});
    std::string report = read_file((build / "reports/logical_effort.md").string());
    CHECK(report.find("| ss | 7nm_SS.pm | 100 C | logical-effort-ss | prove-effort-ss |") != std::string::npos);
    CHECK(report.find("| ss | 4.500 |") != std::string::npos);
    std::string tt_rise = row_of(report, "rise"), ss_rise = row_of(report, "rise", "ss");
    std::printf("effort: %s\neffort: %s\n", tt_rise.c_str(), ss_rise.c_str());
    CHECK(tt_rise.find("| 1.234 |") != std::string::npos);
    CHECK(ss_rise.find("| 1.301 |") != std::string::npos);
    CHECK(report.find(tt_rise) < report.find(ss_rise));

    // A file of another corner, a corner the kit does not have, one named twice, one not run
    auto wrong = ss_fit;
    wrong["corner"] = "ff";
    write_file((build / "fit/logical_effort.ss.json").string(), wrong.dump(1));
    CHECK_THROWS_WITH(report_logical_effort(request, {"tt", "ss"}), ContainsSubstring("holds the ff corner, not ss"));
    write_file((build / "fit/logical_effort.ss.json").string(), ss_fit.dump(1));
    ss_proof.erase("corner");
    write_file((build / "reports/prove_effort/effort.ss.json").string(), ss_proof.dump(1));
    CHECK_THROWS_WITH(report_logical_effort(request, {"tt", "ss"}), ContainsSubstring("names no corner"));
    CHECK_THROWS_WITH(report_logical_effort(request, {"tt", "nokit"}), ContainsSubstring("nokit"));
    CHECK_THROWS_WITH(report_logical_effort(request, {"tt", "tt"}), ContainsSubstring("named twice"));
    CHECK_THROWS_WITH(report_logical_effort(request, {"tt", "ff"}), ContainsSubstring("logical_effort.ff.json is missing"));
    CHECK_THROWS_AS(report_logical_effort(request, {}), Error);
    fs::remove_all(build);
}

TEST_CASE("A verdict for an edge the fit lacks stops the marking", "[fit][effort]") {
    auto fitted = small_fit();
    nlohmann::json proof = {{"run_id", "prove-effort-test"}, {"verdicts", {verdict("rise", true, 1.0)}}};
    proof["verdicts"][0]["pin"] = "B";
    CHECK_THROWS_WITH(mark_verdicts(fitted, proof), ContainsSubstring("NAND2xp33_ASAP7_75t_R B rise"));
    CHECK_THROWS_AS(mark_verdicts(fitted, nlohmann::json::object()), Error);
}

TEST_CASE("A g that misses ngspice's stops prove effort", "[fit][effort]") {
    std::puts("effort: g checks just inside and just past 5%");
    auto check = [](const std::string& edge, double g, double g_ngspice) {
        return nlohmann::json{{"cell", "NAND2xp33_ASAP7_75t_R"}, {"pin", "A"}, {"edge", edge}, {"g", g},
                              {"g_ngspice", g_ngspice}};
    };
    using nlohmann::json;
    CHECK_NOTHROW(require_g_agreement(json::array({check("rise", 1.0499, 1.0), check("fall", 0.9501, 1.0)})));
    CHECK_THROWS_WITH(require_g_agreement(json::array({check("rise", 1.0499, 1.0), check("fall", 1.0501, 1.0)})),
                      ContainsSubstring("NAND2xp33_ASAP7_75t_R A fall g 1.050 against 1.000"));
    // A swapped edge of NAND2xp33 A, and no checks at all
    CHECK_THROWS_AS(require_g_agreement(json::array({check("rise", 1.266, 1.688)})), Error);
    CHECK_THROWS_AS(require_g_agreement(json::array()), Error);
}
