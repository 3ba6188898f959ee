// First-order model steps: prove fit and the report on the fit file
#include "common/error.hpp"
#include "common/text.hpp"
#include "fit/model_steps.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <limits>
#include <map>
#include <unistd.h>

using namespace pifan;
using namespace pifan::fit;
using Catch::Matchers::ContainsSubstring;

namespace {

namespace fs = std::filesystem;

std::string case_path(const std::string& name) {
    return std::string(PIFAN_SOURCE_DIR) + "/tests/cases/fit/first_order/" + name;
}

nlohmann::json case_fit() { return nlohmann::json::parse(read_file(case_path("first_order.json"))); }

// A folder of its own under the system's temporary folder, removed at the end
struct Scratch {
    fs::path folder;
    explicit Scratch(const std::string& name)
        : folder(fs::temp_directory_path() / ("pifan-test-" + name + "-" + std::to_string(getpid()))) {
        fs::remove_all(folder);
    }
    ~Scratch() { fs::remove_all(folder); }
    std::string write(const std::string& name, const nlohmann::json& json) const {
        std::string path = (folder / name).string();
        write_file(path, json.dump(1) + "\n");
        return path;
    }
};

// ngspice's delays at the held-out points of configs/first_order.toml in place of the
// runs, each within 1% of the case's model
std::vector<HeldOutRun> ngspice_runs() {
    return {{"R", "fanout", 5, 23.330e-12},    {"R", "fanout", 7, 31.546e-12},    {"R", "fanout", 10, 44.968e-12},
            {"R", "supply", 0.475, 45.748e-12}, {"R", "supply", 0.625, 23.214e-12}, {"R", "supply", 0.775, 16.378e-12},
            {"R", "supply", 0.875, 14.272e-12}, {"L", "fanout", 5, 18.454e-12},    {"L", "fanout", 7, 24.963e-12},
            {"L", "fanout", 10, 35.594e-12},    {"L", "supply", 0.475, 27.418e-12}, {"L", "supply", 0.625, 17.274e-12},
            {"L", "supply", 0.775, 13.473e-12}, {"L", "supply", 0.875, 12.280e-12}};
}

const FitVerdict& verdict_of(const std::vector<FitVerdict>& verdicts, const std::string& flavour, const std::string& fit) {
    for (auto& verdict : verdicts)
        if (verdict.flavour == flavour && verdict.fit == fit) return verdict;
    throw Error("no verdict of " + flavour + " " + fit);
}

void print(const std::vector<FitVerdict>& verdicts, const std::string& label) {
    for (auto& verdict : verdicts)
        std::printf("prove fit: %s: %s %s worst %.2f%% at %g, %s\n", label.c_str(), verdict.flavour.c_str(),
                    verdict.fit.c_str(), verdict.error_percent(), verdict.worst.point,
                    verdict.passed() ? "pass" : "MISS");
}

// Cells of a markdown table row, trimmed
std::vector<std::string> cells_of(const std::string& row) {
    std::vector<std::string> cells;
    auto parts = split(row, '|');
    for (size_t k = 1; k + 1 < parts.size(); ++k) cells.push_back(trim(parts[k]));
    return cells;
}

}  // namespace

TEST_CASE("prove fit reads the figures of the fit file as written", "[fit][prove_fit]") {
    auto models = read_document_models(case_path("first_order.json"), "tt", {"R", "L"});
    REQUIRE(models.size() == 2);
    const auto& r = models[0];
    CHECK(r.flavour == "R");
    CHECK(r.run == "fit-case");
    CHECK(r.fanout.tp0 == 1.90762 * 1e-12);
    CHECK(r.fanout.gamma == 0.44718);
    CHECK(r.supply.kd == 7.17026e-12);
    CHECK(r.supply.von == 0.333148);
    CHECK(r.supply.alpha == 1.333176);
    CHECK(models[1].flavour == "L");
    CHECK(models[1].fanout.tp0 == 1.48437 * 1e-12);
}

TEST_CASE("The file's figures pass prove fit, and a doubled tp0, gamma or Kd misses", "[fit][prove_fit]") {
    Scratch scratch("prove-fit");
    auto runs = ngspice_runs();

    // The figures as written pass every fit
    auto verdicts = judge_fits(read_document_models(case_path("first_order.json"), "tt", {"R", "L"}), runs);
    print(verdicts, "as written");
    REQUIRE(verdicts.size() == 4);
    for (auto& verdict : verdicts) CHECK(verdict.passed());
    CHECK(verdict_of(verdicts, "R", "fanout").points.size() == 3);
    CHECK(verdict_of(verdicts, "R", "supply").points.size() == 4);

    // One figure of R doubled in the file misses its own fit alone
    struct Fault {
        std::string group, key, fit;
    };
    for (auto& fault : {Fault{"fanout", "tp0_ps", "fanout"}, Fault{"fanout", "gamma", "fanout"},
                        Fault{"supply", "kd", "supply"}}) {
        auto fitted = case_fit();
        auto& value = fitted["model"]["R"][fault.group][fault.key];
        value = 2 * value.get<double>();
        auto doubled =
            judge_fits(read_document_models(scratch.write(fault.key + ".json", fitted), "tt", {"R", "L"}), runs);
        print(doubled, fault.key + " doubled");
        INFO(fault.key << " doubled");
        CHECK_FALSE(verdict_of(doubled, "R", fault.fit).passed());
        CHECK(verdict_of(doubled, "R", fault.fit).error_percent() > 30);
        CHECK(verdict_of(doubled, "R", fault.fit == "fanout" ? "supply" : "fanout").passed());
        CHECK(verdict_of(doubled, "L", "fanout").passed());
        CHECK(verdict_of(doubled, "L", "supply").passed());
    }
}

TEST_CASE("A garbled or missing fit file stops prove fit", "[fit][prove_fit]") {
    Scratch scratch("prove-fit-garbled");
    CHECK_THROWS_WITH(read_document_models(case_path("no_such_file.json"), "tt", {"R"}),
                      ContainsSubstring("is missing"));
    CHECK_THROWS_WITH(read_document_models(case_path("garbled.json"), "tt", {"R"}), ContainsSubstring("is not JSON"));
    CHECK_THROWS_WITH(read_document_models(case_path("first_order.json"), "tt", {"R", "SL"}),
                      ContainsSubstring("no model of flavour SL"));

    // One figure removed, turned to text, or out of range
    auto garble = [&](const std::string& group, const std::string& key, const nlohmann::json& value) {
        auto fitted = case_fit();
        if (value.is_discarded())
            fitted["model"]["L"][group].erase(key);
        else
            fitted["model"]["L"][group][key] = value;
        return scratch.write("garbled_" + key + ".json", fitted);
    };
    auto removed = nlohmann::json::value_t::discarded;
    CHECK_THROWS_WITH(read_document_models(garble("fanout", "gamma", removed), "tt", {"R", "L"}),
                      ContainsSubstring("gamma is missing"));
    CHECK_THROWS_WITH(read_document_models(garble("supply", "alpha_d", removed), "tt", {"R", "L"}),
                      ContainsSubstring("alpha_d is missing"));
    CHECK_THROWS_WITH(read_document_models(garble("fanout", "tp0_ps", "1.48437"), "tt", {"R", "L"}),
                      ContainsSubstring("tp0_ps is not a number"));
    CHECK_THROWS_WITH(read_document_models(garble("supply", "kd", nullptr), "tt", {"R", "L"}),
                      ContainsSubstring("kd is not a number"));
    CHECK_THROWS_WITH(read_document_models(garble("supply", "von_v", true), "tt", {"R", "L"}),
                      ContainsSubstring("von_v is not a number"));
    CHECK_THROWS_WITH(read_document_models(garble("fanout", "tp0_ps", 0.0), "tt", {"R", "L"}),
                      ContainsSubstring("out of range"));
    CHECK_THROWS_WITH(read_document_models(garble("fanout", "gamma", -0.43926), "tt", {"R", "L"}),
                      ContainsSubstring("out of range"));

    // No run id, and no groups at all
    auto fitted = case_fit();
    fitted.erase("run_id");
    CHECK_THROWS_WITH(read_document_models(scratch.write("no_run.json", fitted), "tt", {"R"}),
                      ContainsSubstring("no run id"));
    fitted = case_fit();
    fitted["model"]["R"] = nlohmann::json::object();
    CHECK_THROWS_WITH(read_document_models(scratch.write("empty.json", fitted), "tt", {"R"}),
                      ContainsSubstring("tp0_ps is missing"));
}

TEST_CASE("prove fit judges its worst point in either order, just past 5%", "[fit][prove_fit]") {
    auto models = read_document_models(case_path("first_order.json"), "tt", {"R", "L"});
    auto runs = ngspice_runs();
    double predicted = models[0].fanout.predict(10);

    // R at fanout 10 just inside and just past 5%, the worst of its fit in both orders
    for (double factor : {1.0499, 1.0501}) {
        runs[2].ngspice = predicted / factor;
        for (bool reversed : {false, true}) {
            auto order = runs;
            if (reversed) std::reverse(order.begin(), order.end());
            const auto& verdict = verdict_of(judge_fits(models, order), "R", "fanout");
            INFO("factor " << factor << (reversed ? ", reversed" : ""));
            CHECK(verdict.worst.point == 10);
            CHECK(verdict.passed() == (factor < 1.05));
        }
    }
    std::puts("prove fit: fanout 10 of R at 4.99% passes and at 5.01% misses, in both orders");
}

TEST_CASE("prove fit refuses runs it can't judge", "[fit][prove_fit]") {
    auto models = read_document_models(case_path("first_order.json"), "tt", {"R", "L"});
    auto runs = ngspice_runs();

    auto stranger = runs;
    stranger.push_back({"SL", "fanout", 5, 20e-12});
    CHECK_THROWS_WITH(judge_fits(models, stranger), ContainsSubstring("has no model"));
    auto unknown_fit = runs;
    unknown_fit[0].fit = "fo4";
    CHECK_THROWS_WITH(judge_fits(models, unknown_fit), ContainsSubstring("has no model"));

    // ngspice delays that are no figure
    for (double bad : {0.0, -23e-12, std::numeric_limits<double>::quiet_NaN(), std::numeric_limits<double>::infinity()}) {
        auto broken = runs;
        broken[4].ngspice = bad;
        CHECK_THROWS_WITH(judge_fits(models, broken), ContainsSubstring("is not a positive number"));
    }

    // A fit with no held-out run
    auto no_supply = runs;
    no_supply.erase(std::remove_if(no_supply.begin(), no_supply.end(),
                                   [](const HeldOutRun& run) { return run.flavour == "L" && run.fit == "supply"; }),
                    no_supply.end());
    CHECK_THROWS_WITH(judge_fits(models, no_supply), ContainsSubstring("no held-out point of the supply fit of L"));
    CHECK_THROWS_AS(judge_fits(models, {}), Error);
}

TEST_CASE("The report prints the figures of the fit file at its digits", "[fit][report]") {
    Scratch scratch("first-order-report");
    ModelRequest request;
    request.config = read_model_config(std::string(PIFAN_SOURCE_DIR) + "/configs/first_order.toml");
    request.paths.build = scratch.folder.string();
    auto place = [&](const std::string& name, const std::string& path) {
        write_file(scratch.folder.string() + "/" + path, read_file(case_path(name)));
    };
    place("first_order.json", "fit/first_order.json");
    place("chain_model.json", "fit/chain_model.json");
    place("prove_fit.json", "reports/prove_fit/fit.json");
    place("prove_solver.json", "reports/prove_solver/solver.json");
    place("prove_chain.json", "reports/prove_chain/chain.json");
    report_first_order(request, {"tt"});
    std::string report = read_file(scratch.folder.string() + "/reports/first_order_model.md");

    // Columns of the document's model and where the fit file keeps each figure
    struct Column {
        std::vector<std::string> path;
        double scale;
        std::string fit;    // the fit whose verdict may leave the figure out, or none
    };
    const std::map<std::string, Column> columns{
        {"tp0 (ps)", {{"fanout", "tp0_ps"}, 1, "fanout"}},
        {"Unloaded INVx1 (ps)", {{"unloaded", "solver", "tp_ps"}, 1, ""}},
        {"gamma", {{"fanout", "gamma"}, 1, "fanout"}},
        {"Kd (ps V^(alpha_d-1))", {{"supply", "kd"}, 1e12, "supply"}},
        {"Von (V)", {{"supply", "von_v"}, 1, "supply"}},
        {"alpha_d", {{"supply", "alpha_d"}, 1, "supply"}}};

    // Each printed figure against the file's at the printed digits
    auto fitted = case_fit();
    auto proof = nlohmann::json::parse(read_file(case_path("prove_fit.json")));
    size_t header_at = report.find("| Corner | Flavour | tp0 (ps) |");
    REQUIRE(header_at != std::string::npos);
    auto lines = split(report.substr(header_at), '\n');
    auto header = cells_of(lines[0]);
    int printed = 0, left_out = 0, rows = 0;
    for (size_t k = 2; k < lines.size() && starts_with(lines[k], "|"); ++k) {
        auto cells = cells_of(lines[k]);
        REQUIRE(cells.size() == header.size());
        CHECK(cells[0] == "tt");
        const auto& entry = fitted.at("model").at(cells[1]);
        ++rows;
        for (size_t c = 2; c < cells.size(); ++c) {
            auto column = columns.find(header[c]);
            if (column == columns.end()) continue;
            INFO(cells[1] << " " << header[c] << " printed " << cells[c]);
            const auto& [path, scale, fit] = column->second;
            if (cells[c] == "left out") {
                REQUIRE_FALSE(fit.empty());
                CHECK_FALSE(proof.at("verdicts").at(cells[1]).at(fit).at("passed").get<bool>());
                ++left_out;
                continue;
            }
            const nlohmann::json* value = &entry;
            for (auto& key : path) value = &value->at(key);
            size_t point = cells[c].find('.');
            REQUIRE(point != std::string::npos);
            int decimals = static_cast<int>(cells[c].size() - point - 1);
            CHECK(decimals >= 3);
            char expected[32];
            std::snprintf(expected, sizeof expected, "%.*f", decimals, value->get<double>() * scale);
            CHECK(cells[c] == expected);
            ++printed;
        }
    }
    std::printf("report: %d rows, %d figures equal to the fit file at their digits, %d left out\n", rows, printed,
                left_out);
    CHECK(rows == 2);
    CHECK(printed == 9);
    CHECK(left_out == 3);

    // R's tp0 rounds up at the printed digits, and the unloaded delay is no check
    CHECK(report.find("| tt | R | 1.908 | 2.346 | 0.447 |") != std::string::npos);
    CHECK(report.find("not held to it") != std::string::npos);
    CHECK(report.find("Cross-check") == std::string::npos);
    CHECK(report.find("disagrees") == std::string::npos);
}

TEST_CASE("The report refuses a fit file it can't print and a proof of another fit", "[fit][report]") {
    Scratch scratch("first-order-report-garbled");
    ModelRequest request;
    request.config = read_model_config(std::string(PIFAN_SOURCE_DIR) + "/configs/first_order.toml");
    request.paths.build = scratch.folder.string();
    std::string fit_file = scratch.folder.string() + "/fit/first_order.json";
    std::string proof_file = scratch.folder.string() + "/reports/prove_fit/fit.json";
    write_file(scratch.folder.string() + "/fit/chain_model.json", read_file(case_path("chain_model.json")));
    write_file(scratch.folder.string() + "/reports/prove_solver/solver.json", read_file(case_path("prove_solver.json")));
    write_file(scratch.folder.string() + "/reports/prove_chain/chain.json", read_file(case_path("prove_chain.json")));
    write_file(proof_file, read_file(case_path("prove_fit.json")));

    CHECK_THROWS_WITH(report_first_order(request, {"tt"}), ContainsSubstring("first_order.json is missing"));
    write_file(fit_file, read_file(case_path("garbled.json")));
    CHECK_THROWS_WITH(report_first_order(request, {"tt"}), ContainsSubstring("is not JSON"));

    auto fitted = case_fit();
    fitted["model"]["R"].erase("unloaded");
    write_file(fit_file, fitted.dump(1));
    CHECK_THROWS_WITH(report_first_order(request, {"tt"}), ContainsSubstring("tp_ps is missing"));

    fitted = case_fit();
    fitted["model"]["R"]["fanout"]["gamma"] = "0.44718";
    write_file(fit_file, fitted.dump(1));
    CHECK_THROWS_WITH(report_first_order(request, {"tt"}), ContainsSubstring("gamma is not a number"));

    // A proof of another fit run, and one with no verdict of a flavour
    write_file(fit_file, read_file(case_path("first_order.json")));
    auto proof = nlohmann::json::parse(read_file(case_path("prove_fit.json")));
    proof["fit_run_id"] = "fit-other";
    write_file(proof_file, proof.dump(1));
    CHECK_THROWS_WITH(report_first_order(request, {"tt"}), ContainsSubstring("is not a proof of fit run fit-case"));
    proof = nlohmann::json::parse(read_file(case_path("prove_fit.json")));
    proof["verdicts"].erase("L");
    write_file(proof_file, proof.dump(1));
    CHECK_THROWS_WITH(report_first_order(request, {"tt"}), ContainsSubstring("no verdict of flavour L"));
    std::puts("report: a missing or garbled fit file and a proof of another fit stop the report");
}

TEST_CASE("The report gives each corner beside tt and refuses a file of another corner", "[fit][report][corner]") {
    std::puts("report: tt and ss, then files of the wrong corner and of another chain fit");
    Scratch scratch("first-order-report-corners");
    ModelRequest request;
    request.config = read_model_config(std::string(PIFAN_SOURCE_DIR) + "/configs/first_order.toml");
    request.paths.build = scratch.folder.string();
    const std::vector<std::pair<std::string, std::string>> files{{"first_order.json", "fit/first_order"},
                                                                 {"chain_model.json", "fit/chain_model"},
                                                                 {"prove_fit.json", "reports/prove_fit/fit"},
                                                                 {"prove_solver.json", "reports/prove_solver/solver"},
                                                                 {"prove_chain.json", "reports/prove_chain/chain"}};

    // Each case file at tt, and again at ss with a slower tp0
    for (auto& [name, stem] : files) {
        auto json = nlohmann::json::parse(read_file(case_path(name)));
        write_file(scratch.folder.string() + "/" + stem + ".json", json.dump(1));
        json["corner"] = "ss";
        if (name == "first_order.json") json["model"]["R"]["fanout"]["tp0_ps"] = 2.61234;
        write_file(scratch.folder.string() + "/" + stem + ".ss.json", json.dump(1));
    }
    report_first_order(request, {"tt", "ss"});
    std::string report = read_file(scratch.folder.string() + "/reports/first_order_model.md");
    size_t tt_row = report.find("| tt | R | 1.908 |"), ss_row = report.find("| ss | R | 2.612 |");
    CHECK(tt_row != std::string::npos);
    CHECK(ss_row != std::string::npos);
    CHECK(tt_row < ss_row);
    CHECK(report.find("| ss | 7nm_SS.pm | 100 C | fit-case |") != std::string::npos);
    CHECK(report.find("At ss the worst chain-model error") != std::string::npos);

    // A file that holds another corner or none, and a chain proof of another chain fit
    auto place = [&](const std::string& stem, const nlohmann::json& json) {
        write_file(scratch.folder.string() + "/" + stem, json.dump(1));
    };
    for (auto& [name, stem] : files) {
        INFO(stem);
        auto json = nlohmann::json::parse(read_file(case_path(name)));
        place(stem + ".ss.json", json);
        CHECK_THROWS_WITH(report_first_order(request, {"tt", "ss"}), ContainsSubstring("holds the tt corner, not ss"));
        json.erase("corner");
        place(stem + ".ss.json", json);
        CHECK_THROWS_WITH(report_first_order(request, {"tt", "ss"}), ContainsSubstring("names no corner"));
        json["corner"] = "ss";
        place(stem + ".ss.json", json);
    }
    report_first_order(request, {"tt", "ss"});
    auto chains = nlohmann::json::parse(read_file(case_path("prove_chain.json")));
    chains["chain_model_run_id"] = "fit-chain-earlier";
    chains["corner"] = "ss";
    place("reports/prove_chain/chain.ss.json", chains);
    CHECK_THROWS_WITH(report_first_order(request, {"tt", "ss"}),
                      ContainsSubstring("is not a proof of chain fit run fit-chain-case"));

    // Corners that the kit does not have, named twice, not run, or none
    CHECK_THROWS_WITH(report_first_order(request, {"tt", "nokit"}), ContainsSubstring("nokit"));
    CHECK_THROWS_WITH(report_first_order(request, {"tt", "tt"}), ContainsSubstring("named twice"));
    CHECK_THROWS_WITH(report_first_order(request, {"tt", "ff"}), ContainsSubstring("first_order.ff.json is missing"));
    CHECK_THROWS_AS(report_first_order(request, {}), Error);

    // prove fit reads no fit file of another corner
    CHECK_THROWS_WITH(read_document_models(case_path("first_order.json"), "ss", {"R"}),
                      ContainsSubstring("holds the tt corner, not ss"));
}
