// FO4 points and pin capacitance
#pragma once

#include "characterize/bench.hpp"
#include "characterize/model.hpp"
#include "characterize/pin_capacitance.hpp"

#include <nlohmann/json.hpp>

#include <string>

namespace pifan::characterize {

// INVx1 of the library's own flavour sets the input slew of every FO4 point
constexpr const char* kFo4Reference = "INVx1";
// A fixed point must settle within 1% in at most this many rounds
constexpr int kFo4Rounds = 20;
constexpr double kFo4Settle = 0.01;

// The reference inverter at FO4, by input edge
struct Fo4Point {
    std::string reference;                   // INVx1_ASAP7_75t_R
    double rise_slew = 0, fall_slew = 0;     // seconds
    double rise_load = 0, fall_load = 0;     // farads
    int rounds = 0;
    double slew(measure::Edge input_edge) const;
    double load(measure::Edge input_edge) const;
    nlohmann::json json() const;
};

// Reads a point back from its JSON; throws on a missing or garbled field
Fo4Point read_fo4_point(const nlohmann::json& json);

// The reference drives four times its own full charge over swing, and the slew of each
// input edge is the reference's output slew of the same edge (a rising input takes the
// rising output). Both slews and both loads are iterated together until every one moves by
// 1% or less; throws if they have not settled after `rounds` rounds.
Fo4Point fo4_point(const CellBench& reference, int rounds = kFo4Rounds);

// One arc and input edge at a slew, with a load of four times its own full charge over
// swing, iterated from no load until that charge moves by 1% or less. It gives the load,
// the charge by the input threshold and the full charge, and no written capacitance yet.
StateCapacitance fo4_state(const CellBench& bench, const Arc& arc, measure::Edge input_edge, double slew,
                           int rounds = kFo4Rounds);

// Every pin and edge of the cell at its FO4 point. The reference inverter drives each side
// state, and its capacitance is solved between the charge by the threshold and the full
// charge. Each pin takes its largest side state. The two-cell decks go to `folder`.
void measure_fo4_capacitance(const CellBench& bench, const Fo4Point& fo4, const DriverSetup& driver, int workers,
                             const std::string& folder, CellModel& model);

}  // namespace pifan::characterize
