// Errors of the prove steps as shares of their bounds
#pragma once

#include "report/histogram.hpp"

#include <string>
#include <vector>

namespace pifan::report {

// Every error-over-bound figure of a prove step's JSON report, in percent of its bound:
// each number under a key "ratio" (one point), or under "worst_ratio" (the worst of a
// group) where the report keeps no point, labelled by the library, path, cell, chain and
// input edge beside it and its place in the file. The points of an object marked "gate": false go to
// `outside` instead, where it is given. A missing or garbled file, a gate that is not true
// or false, or a file with no such figure in a gate, fails.
Errors read_prove_ratios(const std::string& json_path, std::vector<Sample>* outside = nullptr);

// The run identifier of a prove step's JSON report; throws when it names none
std::string prove_run(const std::string& json_path);

struct ProveStep {
    std::string name;          // prove solver
    std::string json_path;
};

// Markdown section with a histogram of each step's errors in percent of the bound (bins
// of 10% from 0 to 100%, with everything at or past the bound in the overflow), and a
// PNG of each in the folder
std::string prove_section(const std::vector<ProveStep>& steps, const std::string& folder);

}  // namespace pifan::report

namespace pifan::report {

struct ErrorReportRequest {
    std::string run_folder;                   // a signoff run's folder, with report.json and models/
    std::vector<LibraryCorner> libraries;     // Liberty files that the run read, with their corners
    std::vector<ProveStep> steps;
    std::string output_folder;
};

// Cell-name suffix of a library's flavour, as "_75t_R" for pifan_tt_0p70v_25c_R; a name
// with no flavour after its last underscore fails
std::string cell_suffix_of(const std::string& library);

// Kit corner of a library, as ss for pifan_ss_0p63v_100c_R; a name that is not
// pifan_CORNER_... fails
std::string kit_corner_of(const std::string& library);

// prove devices, prove power and prove paths at each kit corner of the libraries, in the
// order in which the corners first appear, from their reports under reports_folder
// (prove_devices/devices.ss.json)
std::vector<ProveStep> corner_steps(const std::vector<LibraryCorner>& libraries, const std::string& reports_folder);

// OUTPUT/errors.md: every library against ngspice and, where its corner has kit tables, the
// kit, then the prove steps,
// with their PNGs beside it; returns its path
std::string write_error_report(const ErrorReportRequest& request);

}  // namespace pifan::report
