// First-order delay model fits
#include "fit/first_order.hpp"

#include "common/error.hpp"

#include <Eigen/Dense>
#include <unsupported/Eigen/NonLinearOptimization>

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>

namespace pifan::fit {

namespace {

void check_points(const std::vector<double>& x, const std::vector<double>& y, size_t least, const char* what) {
    if (x.size() != y.size()) throw Error(std::string(what) + " fit: points and delays differ in number");
    if (x.size() < least)
        throw Error(std::string(what) + " fit: " + std::to_string(x.size()) + " points, it needs " + std::to_string(least));
    std::set<double> distinct;
    for (size_t k = 0; k < x.size(); ++k) {
        if (!std::isfinite(x[k]) || !std::isfinite(y[k])) throw Error(std::string(what) + " fit: a value is not a number");
        if (!(y[k] > 0)) throw Error(std::string(what) + " fit: a delay is not positive");
        distinct.insert(x[k]);
    }
    if (distinct.size() < least - 1) throw Error(std::string(what) + " fit: too few distinct points");
}

// Relative residuals of tp = Kd V / (V - Von)^alpha and their Jacobian
struct SupplyFunctor {
    using Scalar = double;
    enum { InputsAtCompileTime = Eigen::Dynamic, ValuesAtCompileTime = Eigen::Dynamic };
    using InputType = Eigen::VectorXd;
    using ValueType = Eigen::VectorXd;
    using JacobianType = Eigen::MatrixXd;

    const std::vector<double>& supplies;
    const std::vector<double>& delays;
    int inputs() const { return 3; }
    int values() const { return static_cast<int>(supplies.size()); }

    // x = (ln Kd, Von, alpha); Kd is fitted in logs to keep it positive
    int operator()(const Eigen::VectorXd& x, Eigen::VectorXd& residual) const {
        for (int k = 0; k < values(); ++k) {
            double headroom = supplies[k] - x[1];
            if (!(headroom > 0)) {
                residual[k] = 1e3 * (1 - headroom);
                continue;
            }
            double model = std::exp(x[0]) * supplies[k] / std::pow(headroom, x[2]);
            residual[k] = model / delays[k] - 1;
        }
        return 0;
    }
    int df(const Eigen::VectorXd& x, Eigen::MatrixXd& jacobian) const {
        for (int k = 0; k < values(); ++k) {
            double headroom = supplies[k] - x[1];
            if (!(headroom > 0)) {
                jacobian.row(k) << 0, 1e3, 0;
                continue;
            }
            double ratio = std::exp(x[0]) * supplies[k] / std::pow(headroom, x[2]) / delays[k];
            jacobian(k, 0) = ratio;
            jacobian(k, 1) = ratio * x[2] / headroom;
            jacobian(k, 2) = -ratio * std::log(headroom);
        }
        return 0;
    }
};

}  // namespace

FanoutFit fit_fanout(const std::vector<double>& fanouts, const std::vector<double>& delays) {
    check_points(fanouts, delays, 3, "fanout");
    Eigen::MatrixXd design(fanouts.size(), 2);
    Eigen::VectorXd target(fanouts.size());
    for (size_t k = 0; k < fanouts.size(); ++k) {
        design(k, 0) = 1;
        design(k, 1) = fanouts[k];
        target[k] = delays[k];
    }
    Eigen::Vector2d solution = design.colPivHouseholderQr().solve(target);
    FanoutFit fit;
    fit.tp0 = solution[0];
    fit.slope = solution[1];
    if (!(fit.tp0 > 0) || !(fit.slope > 0)) throw Error("fanout fit: tp0 and the slope must be positive");
    fit.gamma = fit.tp0 / fit.slope;
    for (size_t k = 0; k < fanouts.size(); ++k) fit.residuals.push_back(fit.predict(fanouts[k]) - delays[k]);
    return fit;
}

double SupplyFit::predict(double vdd) const {
    if (!(vdd > von)) throw Error("supply model: " + std::to_string(vdd) + " V is not above Von");
    return kd * vdd / std::pow(vdd - von, alpha);
}

SupplyFit fit_supply(const std::vector<double>& supplies, const std::vector<double>& delays) {
    check_points(supplies, delays, 4, "supply");
    double lowest = *std::min_element(supplies.begin(), supplies.end());

    // Start from alpha 1.3 and Von at a third of the lowest supply, with Kd through the first point
    Eigen::VectorXd x(3);
    x[1] = lowest / 3;
    x[2] = 1.3;
    x[0] = std::log(delays[0] * std::pow(supplies[0] - x[1], x[2]) / supplies[0]);
    SupplyFunctor functor{supplies, delays};
    Eigen::LevenbergMarquardt<SupplyFunctor> solver(functor);
    solver.parameters.maxfev = 2000;
    solver.parameters.xtol = 1e-12;
    solver.parameters.ftol = 1e-12;
    auto status = solver.minimize(x);
    if (status == Eigen::LevenbergMarquardtSpace::ImproperInputParameters ||
        status == Eigen::LevenbergMarquardtSpace::TooManyFunctionEvaluation)
        throw Error("supply fit: Levenberg-Marquardt did not converge (status " + std::to_string(int(status)) + ")");

    SupplyFit fit;
    fit.kd = std::exp(x[0]);
    fit.von = x[1];
    fit.alpha = x[2];
    fit.iterations = static_cast<int>(solver.iter);
    if (!(fit.von < lowest)) throw Error("supply fit: Von reached the lowest supply");
    for (size_t k = 0; k < supplies.size(); ++k) fit.residuals.push_back(fit.predict(supplies[k]) - delays[k]);
    return fit;
}

double HeldOut::bound() const { return std::max(0.05 * std::abs(simulated), 2e-12); }

double HeldOut::ratio() const { return std::abs(predicted - simulated) / bound(); }

double solver_share_ratio(double solver, double ngspice) {
    if (!(ngspice > 0) || !std::isfinite(solver)) return std::numeric_limits<double>::infinity();
    return std::abs(solver - ngspice) / std::max(0.03 * ngspice, 1.2e-12);
}

const HeldOut* worst(const std::vector<HeldOut>& points) {
    const HeldOut* found = nullptr;
    for (auto& point : points)
        if (!found || point.ratio() > found->ratio()) found = &point;
    return found;
}

}  // namespace pifan::fit
