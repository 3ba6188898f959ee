// Error histograms from signoff reports
#include "common/error.hpp"
#include "common/text.hpp"
#include "report/histogram.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <unistd.h>

using namespace pifan;
using namespace pifan::report;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) {
    // The signoff excerpts were written by signoff, so they are fixtures; the garbled copies are cases
    std::string folder = name == "report.json" || name == "reference.tt.csv" ? "/tests/fixtures/report/"
                                                                            : "/tests/cases/report/";
    return std::string(PIFAN_SOURCE_DIR) + folder + name;
}

// Own scratch folder, removed when the test ends
struct Scratch {
    fs::path path = fs::temp_directory_path() / ("pifan_report_test_" + std::to_string(getpid()));
    Scratch() { fs::create_directories(path); }
    ~Scratch() { fs::remove_all(path); }
};

// Section of the sample run, written into the scratch folder
SectionRequest sample_request(const Scratch& scratch, const std::string& reference) {
    SectionRequest request;
    request.report_path = case_path("report.json");
    request.reference_path = case_path(reference);
    request.output_folder = scratch.path.string();
    return request;
}

// Message of the Error that a call throws, or a failed check when it throws none
template <typename Call>
std::string failure_of(Call call) {
    try {
        call();
    } catch (const Error& error) {
        std::cout << "  stopped as expected: " << error.what() << "\n";
        return error.what();
    }
    FAIL("no Error was thrown");
    return "";
}

}  // namespace

TEST_CASE("A value on a bin edge counts in the bin above, and values past both ends in under- and overflow",
          "[report]") {
    std::cout << "report: binning on edges and past the ends\n";
    Binning binning{-1, 0.5, 4};
    auto histogram = make_histogram({{"on zero", 0.0},
                                     {"on -0.5", -0.5},
                                     {"on the lowest edge", -1.0},
                                     {"on the highest edge", 1.0},
                                     {"far below", -3.0},
                                     {"far above", 7.0},
                                     {"inside", 0.7}},
                                    binning);
    REQUIRE(histogram.edges.size() == 5);
    REQUIRE(histogram.counts.size() == 4);
    CHECK(histogram.counts[0] == 1);
    CHECK(histogram.counts[1] == 1);
    CHECK(histogram.counts[2] == 1);
    CHECK(histogram.counts[3] == 1);
    CHECK(histogram.underflow == 1);
    CHECK(histogram.overflow == 2);
    CHECK(histogram.count == 7);
    CHECK(histogram.mean_absolute_pct == Approx((0 + 0.5 + 1 + 1 + 3 + 7 + 0.7) / 7));

    auto table = format_table(histogram);
    std::cout << format_summary(histogram) << "\n" << table;
    CHECK_THAT(table, ContainsSubstring("-inf"));
    CHECK_THAT(table, ContainsSubstring("+inf"));
    CHECK(split(table, '\n').size() == 1 + 6 + 1);
}

TEST_CASE("Median of an odd and an even count", "[report]") {
    std::cout << "report: medians\n";
    CHECK(median({3, -1, 2}) == Approx(2));
    CHECK(median({4, -2, 1, 3}) == Approx(2));
    CHECK(median({-5}) == Approx(-5));

    Binning binning;
    auto odd = make_histogram({{"a", 3}, {"b", -1}, {"c", 2}}, binning);
    CHECK(odd.median_pct == Approx(2));
    CHECK(odd.median_absolute_pct == Approx(2));
    auto even = make_histogram({{"a", 4}, {"b", -2}, {"c", 1}, {"d", 3}}, binning);
    CHECK(even.median_pct == Approx(2));
    CHECK(even.median_absolute_pct == Approx(2.5));

    failure_of([] { median({}); });
    failure_of([&] { make_histogram({}, binning); });
}

TEST_CASE("Worst is the largest absolute error in either order", "[report]") {
    std::cout << "report: worst of two errors\n";
    Binning binning;
    Sample small{"small", 3.0};
    Sample large{"large", -4.0};
    for (const auto& samples : {std::vector<Sample>{small, large}, std::vector<Sample>{large, small}}) {
        auto histogram = make_histogram(samples, binning);
        CHECK(histogram.worst.label == "large");
        CHECK(histogram.worst.error_pct == Approx(-4.0));
    }
}

TEST_CASE("Arcs items of a real report.json", "[report]") {
    std::cout << "report: arcs items of " << case_path("report.json") << "\n";
    auto errors = read_arc_errors(case_path("report.json"), "tt");
    REQUIRE(errors.samples.size() == 4);
    CHECK(errors.samples[0].label == "INVx1_ASAP7_75t_R/tt/delay/A-Y/fall");
    CHECK(errors.samples[0].error_pct == Approx(100 * (44.568 - 44.66252527531154) / 44.66252527531154));
    for (const auto& sample : errors.samples) std::cout << "  " << sample.label << " " << sample.error_pct << "%\n";
    CHECK(read_arc_errors(case_path("report.json")).samples.size() == 4);

    auto message = failure_of([] { read_arc_errors(case_path("report.json"), "ss"); });
    CHECK_THAT(message, ContainsSubstring("corner ss"));
}

TEST_CASE("A report.json without its arcs check or with an unread item fails", "[report]") {
    std::cout << "report: garbled report.json cases\n";
    auto missing = failure_of([] { read_arc_errors(case_path("report_no_arcs.json")); });
    CHECK_THAT(missing, ContainsSubstring("report_no_arcs.json"));
    CHECK_THAT(missing, ContainsSubstring("no arcs check"));

    auto text = failure_of([] { read_arc_errors(case_path("report_table_text.json")); });
    CHECK_THAT(text, ContainsSubstring("report_table_text.json"));
    CHECK_THAT(text, ContainsSubstring("slew/A-Y/fall"));
    CHECK_THAT(text, ContainsSubstring("table_ps is not a number"));

    auto empty = failure_of([] { read_arc_errors(case_path("report_no_ngspice.json")); });
    CHECK_THAT(empty, ContainsSubstring("ngspice_ps"));

    auto absent = failure_of([] { read_arc_errors(case_path("no_such_report.json")); });
    CHECK_THAT(absent, ContainsSubstring("no_such_report.json"));
}

TEST_CASE("Kit rows of a real reference CSV, and a CSV with a missing column", "[report]") {
    std::cout << "report: kit rows of " << case_path("reference.tt.csv") << "\n";
    auto errors = read_kit_errors(case_path("reference.tt.csv"));
    REQUIRE(errors.samples.size() == 13);
    CHECK(errors.constraints == 0);
    auto histogram = make_histogram(errors.samples, Binning{-25, 2.5, 20});
    std::cout << format_summary(histogram) << "\n";
    CHECK(histogram.worst.label == "INVx1_ASAP7_75t_R A-Y cell_fall (9 0)");
    CHECK(histogram.worst.error_pct == Approx(100 * (35.2715 - 28.6074) / 28.6074));

    auto constrained = read_kit_errors(case_path("reference_constraint_row.csv"));
    CHECK(constrained.samples.size() == 12);
    CHECK(constrained.constraints == 1);

    auto message = failure_of([] { read_kit_errors(case_path("reference_no_kit_ps.csv")); });
    CHECK_THAT(message, ContainsSubstring("reference_no_kit_ps.csv"));
    CHECK_THAT(message, ContainsSubstring("kit_ps"));
}

TEST_CASE("gnuplot draws a PNG of a tiny histogram", "[report]") {
    Scratch scratch;
    std::cout << "report: drawing a PNG in " << scratch.path << "\n";
    auto histogram = make_histogram({{"a", -0.3}, {"b", 0.2}, {"c", 0.4}, {"d", 9}}, Binning{-1, 0.5, 4});
    auto png = draw_png(histogram, "tiny histogram, test run", scratch.path.string(), "tiny");
    auto written = read_file(png);
    REQUIRE(written.size() > 8);
    CHECK(written.compare(0, 8, std::string("\x89PNG\r\n\x1a\n", 8)) == 0);
    std::cout << "  " << png << " holds " << written.size() << " bytes\n";

    // Hide gnuplot from the search
    std::string path = std::getenv("PATH") ? std::getenv("PATH") : "";
    setenv("PATH", scratch.path.string().c_str(), 1);
    std::string message;
    try {
        draw_png(histogram, "no gnuplot", scratch.path.string(), "hidden");
    } catch (const Error& error) {
        message = error.what();
    }
    setenv("PATH", path.c_str(), 1);
    std::cout << "  stopped as expected: " << message << "\n";
    CHECK_THAT(message, ContainsSubstring("gnuplot"));
}

TEST_CASE("Markdown section of the sample run", "[report]") {
    Scratch scratch;
    std::cout << "report: markdown section in " << scratch.path << "\n";
    auto request = sample_request(scratch, "reference.tt.csv");
    auto path = write_library_report(request);
    auto text = read_file(path);
    std::cout << text;
    CHECK(fs::path(path).filename() == "pifan_tt_0p70v_25c_R.md");
    CHECK_THAT(text, ContainsSubstring("## pifan_tt_0p70v_25c_R"));
    CHECK_THAT(text, ContainsSubstring("signoff run `pifan_ci`"));
    CHECK_THAT(text, ContainsSubstring("| 2.79% | 25% |"));
    CHECK_THAT(text, ContainsSubstring("(pifan_tt_0p70v_25c_R_ngspice.png)"));
    CHECK_THAT(text, ContainsSubstring("(pifan_tt_0p70v_25c_R_kit.png)"));
    CHECK(fs::exists(scratch.path / "pifan_tt_0p70v_25c_R_kit.png"));

    request.library = "pifan_ss_0p63v_100c_R";
    auto message = failure_of([&] { library_section(request); });
    CHECK_THAT(message, ContainsSubstring("pifan_ss_0p63v_100c_R"));
}

TEST_CASE("A section at a corner with no kit table reads no kit figure or CSV and says why", "[report]") {
    Scratch scratch;
    std::cout << "report: section with unlike_kit in " << scratch.path << "\n";
    auto request = sample_request(scratch, "no_such_reference.csv");
    request.unlike_kit = "no kit table at this supply";
    auto text = library_section(request);
    CHECK_THAT(text, ContainsSubstring("| Kit median error | not compared: no kit table at this supply | |"));
    CHECK_THAT(text, ContainsSubstring("Not compared: signoff corner tt has no kit table"));
    CHECK_THAT(text, ContainsSubstring("(pifan_tt_0p70v_25c_R_ngspice.png)"));
    CHECK_FALSE(fs::exists(scratch.path / "pifan_tt_0p70v_25c_R_kit.png"));

    // The same section with kit tables needs the CSV, and a corner with no arcs item fails
    request.unlike_kit.clear();
    CHECK_THAT(failure_of([&] { library_section(request); }), ContainsSubstring("no_such_reference.csv"));
    request.unlike_kit = "no kit table at this supply";
    request.corner = "tt_0p80v";
    CHECK_THAT(failure_of([&] { library_section(request); }), ContainsSubstring("corner tt_0p80v"));
}

TEST_CASE("Each Liberty file of a run is matched to the one corner that names it", "[report]") {
    std::cout << "report: corners of the libraries of a run\n";
    auto found = corners_of_run(case_path("report_two_supplies.json"), case_path("corners.toml"));
    REQUIRE(found.size() == 2);
    CHECK(found[0].library == "pifan_tt_0p70v_25c_R");
    CHECK(found[0].corner == "tt");
    CHECK(found[0].unlike_kit.empty());
    CHECK(found[1].library == "pifan_tt_0p80v_25c_SL");
    CHECK(found[1].corner == "tt_0p80v");
    CHECK(found[1].unlike_kit == "the kit ships tt Liberty at 0.70 V only");

    // Libraries of ss and ff take those corners, with kit tables, in the order of the corners and flavours
    auto corners = corners_of_run(case_path("report_three_corners.json"), case_path("corners.toml"));
    REQUIRE(corners.size() == 4);
    CHECK(corners[0].library == "pifan_tt_0p70v_25c_R");
    CHECK(corners[0].corner == "tt");
    CHECK(corners[1].library == "pifan_ss_0p63v_100c_R");
    CHECK(corners[1].corner == "ss");
    CHECK(corners[2].library == "pifan_ss_0p63v_100c_SL");
    CHECK(corners[2].corner == "ss");
    CHECK(corners[3].library == "pifan_ff_0p77v_0c_R");
    CHECK(corners[3].corner == "ff");
    for (auto& entry : corners) CHECK(entry.unlike_kit.empty());
    auto kit_only = failure_of([] { corners_of_run(case_path("report_three_corners.json"), case_path("corners_kit_only.toml")); });
    CHECK_THAT(kit_only, ContainsSubstring("named by 0 corners"));

    // A committed sample that the rebuilt check read is no library of a corner
    auto sampled = corners_of_run(case_path("report_with_sample.json"), case_path("corners_rebuilt.toml"));
    REQUIRE(sampled.size() == 2);
    CHECK(sampled[0].library == "pifan_tt_0p70v_25c_R");
    CHECK(sampled[1].library == "pifan_ss_0p63v_100c_R");
    CHECK(sampled[1].corner == "ss");
    auto unsampled = failure_of([] { corners_of_run(case_path("report_with_sample.json"), case_path("corners.toml")); });
    CHECK_THAT(unsampled, ContainsSubstring("doc/samples/pifan_ss_0p63v_100c_R.lib is named by 0 corners"));

    auto twice = failure_of([] { corners_of_run(case_path("report.json"), case_path("corners_twice.toml")); });
    CHECK_THAT(twice, ContainsSubstring("pifan_tt_0p70v_25c_R.lib is named by 2 corners"));
    auto none = failure_of([] { corners_of_run(case_path("report_two_supplies.json"), case_path("corners_kit_only.toml")); });
    CHECK_THAT(none, ContainsSubstring("pifan_tt_0p80v_25c_SL.lib is named by 0 corners"));
    auto garbled = failure_of([] { corners_of_run(case_path("report.json"), case_path("corners_garbled.toml")); });
    CHECK_THAT(garbled, ContainsSubstring("corners_garbled.toml"));
    auto missing = failure_of([] { corners_of_run(case_path("report.json"), case_path("no_such_corners.toml")); });
    CHECK_THAT(missing, ContainsSubstring("no_such_corners.toml"));
    auto no_lib = failure_of([] { corners_of_run(case_path("prove_no_run.json"), case_path("corners.toml")); });
    CHECK_THAT(no_lib, ContainsSubstring("prove_no_run.json"));
}
