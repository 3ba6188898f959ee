// Multiple-input switching model
#pragma once

#include "mis/switching.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace pifan::mis {

// Delay under multiple-input switching less the blend of the end arcs, at each slew, load
// and u = skew / S. It is read bilinearly in slew and load, as a timer reads NLDM, and
// linearly in u.
struct ChangeTable {
    std::vector<double> slews, loads, u;     // seconds, farads, -1 to 1
    std::vector<double> values;              // seconds; slew-major, then load, then u

    double at(size_t slew, size_t load, size_t skew) const;
    double& at(size_t slew, size_t load, size_t skew);
    // Throws outside the table; a table of fewer than two points on an axis, unsorted axes or
    // a count of values that does not fit also throw
    double interpolate(double slew, double load, double skew_u) const;
    void check(const std::string& where) const;
};

// The library's arcs at one slew and load, seconds
struct EndArcs {
    double minus_delay = 0, minus_transition = 0;
    double plus_delay = 0, plus_transition = 0;
};

// An end arc as the library names it
struct ArcName {
    std::string input, when;
};

struct SetModel {
    std::string cell, output;
    std::vector<std::string> inputs;
    measure::Edge input_edge = measure::Edge::rise, output_edge = measure::Edge::fall;
    characterize::State held;
    Reference reference = Reference::later;
    ArcName minus, plus;
    double ramp_over_slew = 1.25;            // full ramp over the 10-90% slew of the input edge
    double widening = 1;                     // on the base range
    int widenings = 0;
    ChangeTable change;

    std::string key() const;                 // A_B/fall
    // S at a slew from the library's arcs, the base range times the widening
    double range(double slew, const EndArcs& arcs) const;
    // Delay from the reference input's crossing at a skew between neighbouring inputs'
    // crossings (second minus first). Outside -S to S the effect has ended and the delay is
    // the arc of that end.
    double delay(double slew, double load, double skew, const EndArcs& arcs) const;
};

// The set's figures that a model keeps
SetModel model_of(const SwitchSet& set, double ramp_over_slew);

// A set that the sweep could not fit, with the reason
struct Unfitted {
    std::string cell, key, reason;
};

struct ModelFile {
    std::string library, corner, flavour;
    double vdd = 0;
    std::string run_id, generator, library_run;
    std::string prove_run_id;                // empty until pifan prove mis has judged it
    std::vector<std::string> left_out;       // set keys that the proof left out
    std::vector<SetModel> sets;
    std::vector<Unfitted> unfitted;

    bool is_unfitted(const std::string& cell, const std::string& key) const;
    const SetModel& find(const std::string& cell, const std::string& key) const;   // throws when absent
};

constexpr const char* kModelFormat = "pifan-mis-1";

nlohmann::json to_json(const ModelFile& file);
// Every field is checked; a missing, mistyped or inconsistent one throws naming `name`
ModelFile model_from_json(const nlohmann::json& json, const std::string& name);
// A missing file or text that is not JSON throws too
ModelFile read_model_file(const std::string& path);
void write_model_file(const std::string& path, const ModelFile& file);

// Model file of a library, beside it: build/liberty/pifan_tt_0p70v_25c_R.mis.json
std::string model_path(const std::string& liberty_folder, const std::string& library);

}  // namespace pifan::mis
