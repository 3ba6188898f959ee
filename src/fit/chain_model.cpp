// Chain model: a stage's delay from its own fanout and its driver's
#include "fit/chain_model.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <Eigen/Dense>

#include <cmath>
#include <limits>
#include <algorithm>
#include <set>

namespace pifan::fit {

namespace {

// Range ends are compared with a little slack, so that a fanout computed as 12 from
// sizes is not refused for its last bit
constexpr double kSlack = 1e-9;

}  // namespace

void ChainModel::check_range(double driver, double fanout, double vdd) const {
    auto outside = [&](double value, double low, double high) {
        return !(value >= low * (1 - kSlack)) || !(value <= high * (1 + kSlack));
    };
    if (outside(driver, lowest_fanout, highest_fanout))
        throw Error("chain model: a driver fanout of " + format_number(driver) + " is outside its range " +
                    format_number(lowest_fanout) + " to " + format_number(highest_fanout));
    if (outside(fanout, lowest_fanout, highest_fanout))
        throw Error("chain model: a fanout of " + format_number(fanout) + " is outside its range " +
                    format_number(lowest_fanout) + " to " + format_number(highest_fanout));
    double ratio = std::max(driver / fanout, fanout / driver);
    if (!(ratio <= highest_ratio * (1 + kSlack)))
        throw Error("chain model: a fanout of " + format_number(fanout) + " after a driver fanout of " +
                    format_number(driver) + " has a neighbour ratio of " + format_number(ratio) +
                    ", outside its range of " + format_number(highest_ratio));
    if (outside(vdd, lowest_vdd, highest_vdd))
        throw Error("chain model: a supply of " + format_number(vdd) + " V is outside its range " +
                    format_number(lowest_vdd) + " V to " + format_number(highest_vdd) + " V");
}

double ChainModel::supply_factor(double vdd) const { return supply.predict(vdd) / supply.predict(nominal_vdd); }

double ChainModel::supply_factor_slope(double vdd) const {
    // d/dV of V (V - Von)^-alpha, over the same at the nominal supply
    double headroom = vdd - supply.von;
    return supply_factor(vdd) * (1 / vdd - supply.alpha / headroom);
}

Coefficients ChainModel::basis(double driver, double fanout) {
    return {1.0, fanout, driver, std::sqrt(driver * fanout)};
}

Coefficients ChainModel::basis_by_driver(double driver, double fanout) {
    return {0.0, 0.0, 1.0, 0.5 * std::sqrt(fanout / driver)};
}

Coefficients ChainModel::basis_by_fanout(double driver, double fanout) {
    return {0.0, 1.0, 0.0, 0.5 * std::sqrt(driver / fanout)};
}

namespace {

double dot(const Coefficients& left, const Coefficients& right) {
    double sum = 0;
    for (size_t k = 0; k < left.size(); ++k) sum += left[k] * right[k];
    return sum;
}

}  // namespace

namespace {

// The coefficients over the law's ratio, linear between the swept supplies and held
// beyond the ends, with their slope in V
Coefficients shape_at(const ChainModel& model, double vdd, Coefficients& slope) {
    if (model.fits.empty()) throw Error("chain model: no coefficients");
    auto scaled = [&](const SupplyCoefficients& fit) {
        Coefficients out = fit.fitted;
        double factor = model.supply_factor(fit.vdd);
        for (auto& value : out) value /= factor;
        return out;
    };
    slope.fill(0.0);
    const auto& fits = model.fits;
    if (fits.size() == 1 || vdd <= fits.front().vdd) return scaled(fits.front());
    if (vdd >= fits.back().vdd) return scaled(fits.back());
    size_t k = 1;
    while (fits[k].vdd < vdd) ++k;
    auto low = scaled(fits[k - 1]), high = scaled(fits[k]);
    double width = fits[k].vdd - fits[k - 1].vdd;
    double share = (vdd - fits[k - 1].vdd) / width;
    Coefficients shape;
    for (size_t j = 0; j < shape.size(); ++j) {
        shape[j] = low[j] + share * (high[j] - low[j]);
        slope[j] = (high[j] - low[j]) / width;
    }
    return shape;
}

}  // namespace

Coefficients ChainModel::coefficients(double vdd) const {
    Coefficients slope;
    auto out = shape_at(*this, vdd, slope);
    double factor = supply_factor(vdd);
    for (auto& value : out) value *= factor;
    return out;
}

Coefficients ChainModel::coefficient_slopes(double vdd) const {
    Coefficients slope;
    auto shape = shape_at(*this, vdd, slope);
    double factor = supply_factor(vdd), factor_slope = supply_factor_slope(vdd);
    Coefficients out;
    for (size_t j = 0; j < out.size(); ++j) out[j] = factor_slope * shape[j] + factor * slope[j];
    return out;
}

double ChainModel::stage(double driver, double fanout, double vdd) const {
    check_range(driver, fanout, vdd);
    return dot(coefficients(vdd), basis(driver, fanout));
}

double ChainModel::stage_by_driver(double driver, double fanout, double vdd) const {
    check_range(driver, fanout, vdd);
    return dot(coefficients(vdd), basis_by_driver(driver, fanout));
}

double ChainModel::stage_by_fanout(double driver, double fanout, double vdd) const {
    check_range(driver, fanout, vdd);
    return dot(coefficients(vdd), basis_by_fanout(driver, fanout));
}

std::vector<double> ChainModel::stage_delays(const Chain& chain, double vdd) const {
    auto fanouts = stage_fanouts(chain);
    std::vector<double> delays;
    double driver = chain.driver_fanout;
    for (double fanout : fanouts) {
        delays.push_back(stage(driver, fanout, vdd));
        driver = fanout;
    }
    return delays;
}

double ChainModel::delay(const Chain& chain, double vdd) const {
    double total = 0;
    for (double stage_delay : stage_delays(chain, vdd)) total += stage_delay;
    return total;
}

Coefficients fit_stage(const std::vector<StageSample>& samples, std::vector<double>* residuals) {
    std::set<double> drivers, fanouts;
    for (auto& sample : samples) {
        if (!(sample.driver > 0) || !(sample.fanout > 0) || !(sample.delay > 0) || !std::isfinite(sample.delay))
            throw Error("chain fit: a sample has a fanout or delay that is not positive");
        drivers.insert(sample.driver);
        fanouts.insert(sample.fanout);
    }
    if (drivers.size() < 3 || fanouts.size() < 3)
        throw Error("chain fit: it needs three distinct driver fanouts and three distinct own fanouts");

    // Rows divided by the delay, so that the fit weighs every stage's relative error alike
    Eigen::MatrixXd design(samples.size(), 4);
    Eigen::VectorXd target(samples.size());
    for (size_t k = 0; k < samples.size(); ++k) {
        const auto& s = samples[k];
        auto row = ChainModel::basis(s.driver, s.fanout);
        for (size_t j = 0; j < row.size(); ++j) design(k, j) = row[j] / s.delay;
        target[k] = 1;
    }
    auto qr = design.colPivHouseholderQr();
    if (qr.rank() < 4) throw Error("chain fit: the samples do not fix all four coefficients");
    Eigen::Vector4d solution = qr.solve(target);
    Coefficients out{solution[0], solution[1], solution[2], solution[3]};
    if (residuals) {
        residuals->clear();
        for (auto& s : samples) residuals->push_back(dot(out, ChainModel::basis(s.driver, s.fanout)) - s.delay);
    }
    return out;
}

ChainModel fit_chain_model(const std::vector<SupplySamples>& sweeps, double nominal_vdd, const SupplyFit& supply) {
    if (sweeps.empty()) throw Error("chain fit: no sweep");
    ChainModel model;
    model.nominal_vdd = nominal_vdd;
    model.supply = supply;
    model.lowest_fanout = 0;
    model.highest_fanout = std::numeric_limits<double>::infinity();
    model.highest_ratio = std::numeric_limits<double>::infinity();
    bool nominal = false;
    for (auto& sweep : sweeps) {
        if (!(sweep.vdd > supply.von)) throw Error("chain fit: a sweep at " + format_number(sweep.vdd) + " V lies below Von");
        std::vector<double> residuals;
        model.fits.push_back({sweep.vdd, fit_stage(sweep.samples, &residuals)});
        double low = sweep.samples.front().fanout, high = low, ratio = 1;
        for (auto& s : sweep.samples) {
            low = std::min({low, s.fanout, s.driver});
            high = std::max({high, s.fanout, s.driver});
            ratio = std::max({ratio, s.fanout / s.driver, s.driver / s.fanout});
        }
        model.lowest_fanout = std::max(model.lowest_fanout, low);
        model.highest_fanout = std::min(model.highest_fanout, high);
        model.highest_ratio = std::min(model.highest_ratio, ratio);
        if (std::abs(sweep.vdd - nominal_vdd) < 1e-9) {
            nominal = true;
            model.residuals = residuals;
        }
    }
    if (!nominal) throw Error("chain fit: no sweep at the nominal supply of " + format_number(nominal_vdd) + " V");
    std::sort(model.fits.begin(), model.fits.end(),
              [](const SupplyCoefficients& left, const SupplyCoefficients& right) { return left.vdd < right.vdd; });
    for (size_t k = 1; k < model.fits.size(); ++k)
        if (model.fits[k].vdd - model.fits[k - 1].vdd < 1e-9) throw Error("chain fit: two sweeps at one supply");
    model.lowest_vdd = model.fits.front().vdd;
    model.highest_vdd = model.fits.back().vdd;
    return model;
}

double document_delay(const FanoutFit& fanout, const SupplyFit& supply, double nominal_vdd, const Chain& chain,
                      double vdd) {
    double total = 0;
    for (double f : stage_fanouts(chain)) total += fanout.predict(f);
    return total * supply.predict(vdd) / supply.predict(nominal_vdd);
}

double ChainCheck::error_percent() const { return 100 * (predicted - simulated) / simulated; }

double ChainCheck::ratio() const {
    if (!(simulated > 0) || !(predicted > 0) || !std::isfinite(predicted) || !std::isfinite(simulated))
        return std::numeric_limits<double>::infinity();
    return std::abs(predicted - simulated) / (kChainPercent / 100 * simulated);
}

double EnergyCheck::error_percent() const { return 100 * (model - simulated) / simulated; }

bool EnergyCheck::passed() const {
    if (!(simulated > 0) || !(model > 0) || !std::isfinite(model) || !std::isfinite(simulated)) return false;
    return std::abs(model - simulated) <= kEnergyPercent / 100 * simulated;
}

double chain_supply_capacitance(const Chain& chain, double self_load) {
    return chain_capacitance(chain, self_load) - chain.sizes.front();
}

const ChainCheck* worst(const std::vector<ChainCheck>& checks) {
    const ChainCheck* found = nullptr;
    for (auto& check : checks)
        if (!found || check.ratio() > found->ratio()) found = &check;
    return found;
}

}  // namespace pifan::fit
