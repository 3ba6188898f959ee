// Error histograms of a signed-off library
#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace pifan::report {

// One compared entry: its label and its signed error in percent, (value - reference) / |reference|
struct Sample {
    std::string label;
    double error_pct = 0;
};

// Entries read from one file of a signoff run
struct Errors {
    std::string source;
    std::vector<Sample> samples;
    std::size_t constraints = 0;  // constraint rows of the kit CSV, which are not binned
};

// Delay and slew items of the arcs check in report.json, labelled by item name. ngspice_ps holds the
// lowest and highest value over the side states and ways there, so the table is compared with the
// nearer end of that span, and an entry inside the span has no error. An empty corner takes every corner.
Errors read_arc_errors(const std::string& report_path, const std::string& corner = "");

// Delay and slew rows of models/reference.CORNER.csv, own_ps against kit_ps
Errors read_kit_errors(const std::string& csv_path);

// Bins of equal width from low_pct upwards
struct Binning {
    double low_pct = -5;
    double width_pct = 0.5;
    int bins = 20;
};

// Bin k holds edges[k] <= error < edges[k + 1], so a value exactly on an edge is counted in the
// bin above it. Errors below edges.front() are underflow, and errors at or above edges.back() overflow.
struct Histogram {
    std::vector<double> edges;
    std::vector<std::size_t> counts;
    std::size_t underflow = 0;
    std::size_t overflow = 0;
    std::size_t count = 0;
    double median_pct = 0;
    double median_absolute_pct = 0;
    double mean_absolute_pct = 0;
    Sample worst;  // largest absolute error; of equal ones, the first offered
};

Histogram make_histogram(const std::vector<Sample>& samples, const Binning& binning);

// Middle value, or the mean of the two middle values of an even count
double median(std::vector<double> values);

// Rows of bin range, count and a bar of # marks
std::string format_table(const Histogram& histogram);

// "13 entries: median ..., worst ... at LABEL"
std::string format_summary(const Histogram& histogram);

// Draws the histogram as a bar chart into folder/stem.png, beside its stem.dat, stem.gp and
// stem.log, and returns the PNG's path
std::string draw_png(const Histogram& histogram, const std::string& title, const std::string& folder,
                     const std::string& stem);

struct SectionRequest {
    std::string report_path = "build/signoff/pifan_ci/report.json";
    std::string reference_path = "build/signoff/pifan_ci/models/reference.tt.csv";
    std::string corner = "tt";
    std::string library;        // stem of a Liberty file that the run read; empty when it read one only
    std::string cell_suffix;    // keep only the entries of cells whose names end so ("_75t_R"); empty keeps all
    std::string unlike_kit;     // the signoff corner's unlike_kit reason: when set, the kit has no table to
                                // compare, so the section reads no kit figure or CSV and says why
    std::string output_folder;  // PNGs and their scripts, linked by file name
    double plain_bound_pct = 25;
    Binning ngspice_bins{-5, 0.5, 20};
    Binning kit_bins{-25, 2.5, 20};
};

// Markdown section of one library: the run, the figures, both histograms and links to their PNGs
std::string library_section(const SectionRequest& request);

// Writes output_folder/LIBRARY.md beside its PNGs and returns its path
std::string write_library_report(const SectionRequest& request);

// A Liberty file that a signoff run read, with the corner of the signoff configuration whose lib
// patterns match it
struct LibraryCorner {
    std::string library;      // stem, as pifan_tt_0p80v_25c_R
    std::string corner;       // signoff corner name, as tt_0p80v
    std::string unlike_kit;   // that corner's unlike_kit reason, empty where the kit has tables
};

// Every Liberty input of the run's report.json, matched to the one [[corner]] of the signoff
// configuration whose lib patterns name it, in the order of the corners and, within one, of
// `flavours` (the flavour follows the library's last underscore). The committed copies of
// [[rebuilt]] are left aside. A run that read no Liberty file, a file that no corner or two
// corners name, and an unreadable configuration fail.
std::vector<LibraryCorner> corners_of_run(const std::string& report_path, const std::string& signoff_config_path,
                                          const std::vector<std::string>& flavours = {"R", "L", "SL"});

}  // namespace pifan::report
