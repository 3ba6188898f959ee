// ngspice runs: one batch process with one thread, in its own run folder
#pragma once

#include <map>
#include <string>
#include <vector>

namespace pifan::spice {

struct RunResult {
    std::string folder;
    std::string deck;          // path of the deck that ran
    std::string log;           // path of its log
    std::string log_text;
};

// Version line of the ngspice on PATH, as "ngspice-45"; throws when it is missing
std::string ngspice_version();

// Writes .spiceinit (one thread, the kit's OSDI model) and the deck into the folder,
// runs `ngspice -b`, and throws, naming the deck and the log, when ngspice exits
// non-zero, prints an error, or a measure fails.
RunResult run_ngspice(const std::string& folder, const std::string& deck_name,
                      const std::string& deck_text, const std::string& osdi_path);

// run_ngspice, and once more at `retry_reltol` when ngspice finds no operating point at the
// deck's own `.options reltol=` line. Any other failure, or a deck without that line, throws
// as run_ngspice does. `used` takes the reltol of the run that was kept.
RunResult run_ngspice_retrying_op(const std::string& folder, const std::string& deck_name, std::string deck_text,
                                  const std::string& osdi_path, double reltol, double retry_reltol, double& used);

// The deck must set .temp and every analysis in the log must report that temperature
void check_temperature(const std::string& deck_text, const std::string& log_text, const std::string& deck);

// Lines of a log that mark a failed run (errors, failed measures, aborted analyses)
std::vector<std::string> failure_lines(const std::string& log_text);

// Values that an ngspice log prints as "name = number"; throws on a listed name that is missing
std::map<std::string, double> read_printed(const std::string& log_text, const std::vector<std::string>& names);

}  // namespace pifan::spice
