// First-order delay model: tp0 and gamma over fanout, Kd, Von and alpha_d over supply
#pragma once

#include <vector>

namespace pifan::fit {

// tp = tp0 (1 + f / gamma), by linear least squares on tp = a + b f
struct FanoutFit {
    double tp0 = 0;                  // seconds, a
    double gamma = 0;                // a / b
    double slope = 0;                // seconds a fanout, b
    std::vector<double> residuals;   // fitted minus simulated, seconds
    double predict(double fanout) const { return tp0 * (1 + fanout / gamma); }
};

// Needs three points or more at two distinct fanouts or more; throws on a bad input
FanoutFit fit_fanout(const std::vector<double>& fanouts, const std::vector<double>& delays);

// tp = Kd Vdd / (Vdd - Von)^alpha_d, by Levenberg-Marquardt on the relative residuals
struct SupplyFit {
    double kd = 0;                   // seconds V^(alpha_d - 1)
    double von = 0;                  // volts
    double alpha = 0;
    std::vector<double> residuals;   // fitted minus simulated, seconds
    int iterations = 0;
    double predict(double vdd) const;
};

// Needs four points or more at distinct supplies, all above the fitted Von; throws on a
// bad input or when the fit does not converge within its iteration count
SupplyFit fit_supply(const std::vector<double>& supplies, const std::vector<double>& delays);

// Error of a prediction against a simulation, judged against 5% or 2 ps
struct HeldOut {
    double point = 0;                // fanout or supply
    double predicted = 0, simulated = 0;    // seconds
    double bound() const;            // the larger of 5% of the simulated value and 2 ps
    double ratio() const;            // error over bound
};

// The point with the largest error over bound; null when empty
const HeldOut* worst(const std::vector<HeldOut>& points);

// The solver's share of the error budget against ngspice at the same point, 3% or
// 1.2 ps, whichever is larger; returns the error over that share
double solver_share_ratio(double solver, double ngspice);

}  // namespace pifan::fit
