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

// reltol of the deck's `.options` line, and the deck with that value replaced; both throw
// naming `where` when no options line sets reltol
double deck_reltol(const std::string& deck_text, const std::string& where);
std::string with_reltol(std::string deck_text, double reltol, const std::string& where);

// run_ngspice, and once more at `retry_reltol` when ngspice finds no operating point at the
// deck's own reltol, which must be tighter. Any other failure throws as run_ngspice does, and
// a deck whose options set no reltol is not run. `used` takes the reltol of the run kept.
RunResult run_ngspice_retrying_op(const std::string& folder, const std::string& deck_name, const std::string& deck_text,
                                  const std::string& osdi_path, double retry_reltol, double& used);

// The deck must set .temp and every analysis in the log must report that temperature
void check_temperature(const std::string& deck_text, const std::string& log_text, const std::string& deck);

// Lines of a log that mark a failed run (errors, failed measures, aborted analyses)
std::vector<std::string> failure_lines(const std::string& log_text);

// Values that an ngspice log prints as "name = number"; throws on a listed name that is missing
std::map<std::string, double> read_printed(const std::string& log_text, const std::vector<std::string>& names);

}  // namespace pifan::spice
