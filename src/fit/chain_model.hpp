// Chain model: a stage's delay from its own fanout and its driver's
#pragma once

#include "fit/chain.hpp"
#include "fit/first_order.hpp"

#include <array>
#include <limits>
#include <string>
#include <vector>

namespace pifan::fit {

// One stage of the sweep: the driver's fanout p, the stage's own fanout f and its
// delay, the mean of both edges
struct StageSample {
    double driver = 0, fanout = 0;
    double delay = 0;                    // seconds
};

// d = a + b f + c p + e sqrt(p f). The input ramp's share of a stage's delay grows with
// its driver's transition (p) while that is short against the stage's own output
// transition (f), and toward their geometric mean once it is longer, so the square-root
// term carries what a plane in p and f leaves out.
//
// Over supply the delay follows the FO4 law's ratio t(V) / t(V_nominal), with each
// coefficient corrected by its own fit at the supplies of the sweep. The slope term grows
// faster than the FO4 law as the supply falls, so the law alone would miss stages whose
// driver's fanout differs from their own. Between the swept supplies each coefficient,
// divided by the law's ratio, is interpolated linearly.
using Coefficients = std::array<double, 4>;     // a, b, c, e

struct SupplyCoefficients {
    double vdd = 0;
    Coefficients fitted{};               // seconds, as fitted at this supply
};

struct ChainModel {
    std::vector<SupplyCoefficients> fits;          // sorted by supply, the nominal one among them
    double nominal_vdd = 0.7;
    SupplyFit supply;                    // FO4 law
    double lowest_fanout = 1, highest_fanout = 1;  // range of both fanouts
    // Of a stage's fanout to its driver's, either way; unbounded unless a fit sets it
    double highest_ratio = std::numeric_limits<double>::infinity();
    double lowest_vdd = 0.7, highest_vdd = 0.7;    // range of supplies
    std::vector<double> residuals;       // fitted minus simulated at the nominal supply, seconds

    static Coefficients basis(double driver, double fanout);
    static Coefficients basis_by_driver(double driver, double fanout);
    static Coefficients basis_by_fanout(double driver, double fanout);

    // The range test that every use passes through; throws naming the figure outside
    void check_range(double driver, double fanout, double vdd) const;

    double supply_factor(double vdd) const;              // t(V) / t(V_nominal) of the FO4 law
    double supply_factor_slope(double vdd) const;        // its derivative in V

    // Coefficients at a supply and their derivatives in V, with no range test, for an
    // optimiser whose trial points may stray outside the range
    Coefficients coefficients(double vdd) const;
    Coefficients coefficient_slopes(double vdd) const;
    Coefficients nominal_coefficients() const { return coefficients(nominal_vdd); }

    double stage(double driver, double fanout, double vdd) const;
    // Partial derivatives of stage() in the driver's and the own fanout
    double stage_by_driver(double driver, double fanout, double vdd) const;
    double stage_by_fanout(double driver, double fanout, double vdd) const;

    // Sum of the stage delays of the chain, each stage driven by the one before it
    // and stage 1 by the chain's driver
    double delay(const Chain& chain, double vdd) const;
    std::vector<double> stage_delays(const Chain& chain, double vdd) const;
};

// Least squares of the relative errors at one supply, over samples that hold three
// distinct values of each fanout and fix all four coefficients. Throws on a bad input.
Coefficients fit_stage(const std::vector<StageSample>& samples, std::vector<double>* residuals = nullptr);

// The model from a fit at each supply; the nominal supply must be among them. The range
// of fanouts and of neighbour ratios is the one that every supply's samples cover.
struct SupplySamples {
    double vdd = 0;
    std::vector<StageSample> samples;
};
ChainModel fit_chain_model(const std::vector<SupplySamples>& sweeps, double nominal_vdd, const SupplyFit& supply);

// The document's model over a chain: tp0 (1 + f_i / gamma) for each stage, times the
// FO4 law's ratio
double document_delay(const FanoutFit& fanout, const SupplyFit& supply, double nominal_vdd, const Chain& chain,
                      double vdd);

// A chain's delay against ngspice, judged against the 10% bound of a timed path
constexpr double kChainPercent = 10;

struct ChainCheck {
    std::string name;
    double predicted = 0, simulated = 0;     // seconds
    double error_percent() const;            // signed, against the simulation
    double ratio() const;                    // error over bound; infinite for a missing figure
};

// The check with the largest error over bound; null when empty
const ChainCheck* worst(const std::vector<ChainCheck>& checks);

// The energy that a chain's own stages draw for one transition of every node, against
// a simulation of one rising and one falling input. The model's part is E less the
// input of stage 1, which its driver charges. The bound of 10% catches a factor of 2 and
// the off-path branch inputs, which are 10% to 22% of the sized designs' energy, and
// leaves room for the short-circuit charge and the supply dependence of the
// capacitances, which the model leaves out.
constexpr double kEnergyPercent = 10;

struct EnergyCheck {
    double model = 0, simulated = 0;         // joules
    double error_percent() const;            // signed, against the simulation
    bool passed() const;
};

// Reference input capacitances that the chain's own stages charge: chain_capacitance
// less x_1
double chain_supply_capacitance(const Chain& chain, double self_load);

}  // namespace pifan::fit
