// Pin capacitance from the composition of driver and cell
#pragma once

#include "characterize/bench.hpp"
#include "kit/kit.hpp"
#include "netlist/netlist.hpp"
#include "solver/solver.hpp"

#include <array>
#include <functional>
#include <string>

namespace pifan::characterize {

// Root search limits, all counts
constexpr double kBracketFactor = 1.5;       // a bracket end moves by this much a widening
constexpr int kBracketWidenings = 3;
constexpr int kRootSteps = 30;               // Illinois steps after the bracket
constexpr double kRootDelay = 0.01e-12;      // seconds from T_true
constexpr double kRootBracket = 1e-3;        // bracket width over C

// What an NLDM timer adds up for one capacitance on each of the driver's receivers: the
// driver's delay and output slew into an ideal capacitor of all of them, then the cell's
// delay with a ramp of that slew
struct Composition {
    double capacitance = 0;                  // farads
    double driver_delay = 0, driver_slew = 0, cell_delay = 0;   // seconds
    double delay() const { return driver_delay + cell_delay; }
};

struct CapacitanceRoot {
    Composition root;
    int evaluations = 0, widenings = 0, steps = 0;
};

// What a search seeks: a function of the composition that grows with C, whose zero is the
// root, the largest size of it that counts as the root, and how messages name the aim and
// the function's value at a capacitance
struct RootAim {
    std::function<double(const Composition&)> error;
    double tolerance = 0;
    std::string target;                                         // "T_true of 35.4 ps"
    std::function<std::string(const Composition&)> show;       // "T(C) is 36.1 ps"
};

// The capacitance at which the aim's error is zero, searched as solve_capacitance below
CapacitanceRoot find_capacitance(const std::function<Composition(double)>& compose, const RootAim& aim, double low,
                                 double high, const std::string& where, int widenings = kBracketWidenings,
                                 int steps = kRootSteps);

// The capacitance whose composed delay is `target`. The bracket starts at [low, high]
// and an end that holds no root moves out by kBracketFactor, at most `widenings` times in
// all. Illinois steps follow until the delay lies within kRootDelay of the target or the
// bracket within kRootBracket of C. Throws naming `where` when no root is bracketed or
// the steps run out.
CapacitanceRoot solve_capacitance(const std::function<Composition(double)>& compose, double target, double low,
                                  double high, const std::string& where, int widenings = kBracketWidenings,
                                  int steps = kRootSteps);

// The reference inverter driving one input of the cell, as decks/pin_capacitance.sp
struct PinDeckSetup {
    const kit::Kit* kit = nullptr;
    kit::Corner corner;
    const netlist::Library* netlist = nullptr;
    CellInfo driver;                         // INVx1 of the cell's flavour
    Thresholds thresholds;                   // read_thresholds of the kit header, which driver and cell share
    double vdd = 0.7;
    std::string decks = "decks";
    std::string options = "reltol=1e-5";
};

// One pin, edge and side state of the cell in the two-cell deck. Side copies of the cell
// share the pin, each with its output on a capacitor of its own.
struct PinDeckPoint {
    const CellInfo* cell = nullptr;
    Arc arc;
    measure::Edge input_edge = measure::Edge::rise;   // of the cell's pin
    double driver_slew = 0;                  // seconds, 10-90% of the driver's input ramp
    double load = 0;                         // farads on the cell's output
    int side_copies = 0;
    double side_load = 0;                    // farads on each side copy's output
    int receivers() const { return 1 + side_copies; }
};

// The two uses that the written value times, as simulated in the two-cell deck: the
// driver's arrival at the pin and the delay through driver and cell (T_true)
struct PinTruth {
    double arrival = 0, through = 0;         // seconds
};


// The written value's point: the cell at its FO4 load and three side copies that each drive
// a quarter of it, one of their own inputs by full charge, as the lightly loaded side gates
// of a mapped netlist do. A side copy that drives more switches later and draws less of its
// Miller charge before the driver's 50% point, so the timed paths whose receivers drive
// four inputs read slow by about as much as those whose receivers drive one read fast.
constexpr int kSideCopies = 3;
constexpr double kSideLoadShare = 0.25;
PinDeckPoint fo4_pin_point(const CellInfo& cell, const Arc& arc, measure::Edge input_edge, double driver_slew,
                           double load);

// The driver's input edge that gives the pin its edge
measure::Edge driver_input_edge(const CellInfo& driver, measure::Edge pin_edge);

// Renders decks/pin_capacitance.sp with its cells' netlist into the folder, run to `stop`
// with steps no longer than `max_step`; returns its path
std::string render_pin_deck(const PinDeckSetup& setup, const PinDeckPoint& point, double stop, double max_step,
                            const std::string& folder);

// Window of the two-cell run: the driver's and the cell's own runs end to end, with steps
// of a twentieth of the shortest ramp or transition among them
struct DeckWindow {
    double stop = 0, max_step = 0;
};
DeckWindow pin_deck_window(const PinDeckSetup& setup, const PinDeckPoint& point, const EdgeResult& driver,
                           const EdgeResult& cell);

// Delays of the two-cell run: driver input to the pin and to the cell's output (T_true)
struct DeckDelay {
    double driver = 0, total = 0;            // seconds
    double end_time = 0;
    int steps = 0;
};

// The rendered deck on the solver, run until the cell's output is within 0.1% of its rail
DeckDelay solve_pin_deck(const PinDeckSetup& setup, const PinDeckPoint& point, const solver::Models& models,
                         const std::string& deck);

// The composed delay at capacitance C on the solver
Composition compose(const CellBench& driver, const CellBench& cell, const PinDeckPoint& point, double capacitance);

// Everything the composition needs besides the cell
struct DriverSetup {
    const CellBench* driver = nullptr;
    PinDeckSetup deck;
    solver::Models models;
};

// One side state and edge of a pin at its FO4 point, with the capacitance solved for
struct PinSolution {
    double c50 = 0, full = 0;                // farads, the bracket's start
    PinTruth truth;                          // the two-cell deck on the solver
    std::string deck;
    CapacitanceRoot root;                    // the written value, the larger of the two below
    CapacitanceRoot through, arrival;        // where each use alone is met
};

// The uses on the two-cell deck, then the root of each use alone, searched from c50 and full.
// The written C is the larger root, so that neither use reads fast at the cell's FO4 point.
PinSolution solve_pin(const DriverSetup& setup, const CellBench& cell, const PinDeckPoint& point, double c50,
                      double full, const std::string& folder);

}  // namespace pifan::characterize
