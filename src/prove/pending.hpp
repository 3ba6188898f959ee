// The list of unmet figures, signoff/pending
#pragma once

#include <string>
#include <vector>

namespace pifan::prove {

struct PendingRow {
    std::string key;       // NAME:CHECK[:ITEM], as pifan_ci:liberty:INVx1_ASAP7_75t_R/tt/present
    std::string reason;
    int line = 0;
};

// Rows of a pending file: "KEY  reason", a row a line; # starts a comment line.
// A key with spaces, a row with no reason, or a key given twice stops with the line.
std::vector<PendingRow> read_pending(const std::string& path);
std::vector<PendingRow> parse_pending(const std::string& text, const std::string& name);

// Every row of `misses` (cells left out, with their errors) must stand in `pending`
// under the same key; returns the keys that do not
std::vector<std::string> unlisted_misses(const std::vector<PendingRow>& misses, const std::vector<PendingRow>& pending);

// What a key names when it holds a gate itself ("a prove step", "the kit median" or "a timed
// path"), or "" for a key that may stand in the list. Words of CHECK and ITEM are compared
// whole, so improved_grid or datapaths holds no gate.
std::string gate_of(const std::string& key);

// The text of a pending list with the reason of each row whose key stands in `misses` taken
// from the miss; every other line is kept as it is. `rewritten` counts the rows replaced.
std::string rewrite_reasons(const std::string& text, const std::string& name, const std::vector<PendingRow>& misses,
                            int& rewritten);

}  // namespace pifan::prove
