// Crossings, slews and integrals of solver traces
#include "measure/measure.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <algorithm>
#include <cmath>

namespace pifan::measure {

namespace {

void check_series(const std::vector<double>& time, const std::vector<double>& value) {
    if (time.size() != value.size()) throw Error("series of unequal length");
    if (time.size() < 2) throw Error("series with fewer than two points");
    for (size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(value[i])) throw Error("series value is not a number");
        if (i > 0 && !(time[i] > time[i - 1])) throw Error("series times must rise");
    }
}

// Root of the quadratic through (t0,y0) (t1,y1) (t2,y2) in [t1, t2], else the line's
double root_in_step(double t0, double y0, double t1, double y1, double t2, double y2) {
    double linear = t1 + (t2 - t1) * y1 / (y1 - y2);
    double h = t2 - t1, g = t1 - t0;
    if (!(g > 0)) return linear;
    double c = ((y2 - y1) / h + (y0 - y1) / g) / (h + g);
    double b = (y2 - y1) / h - c * h;
    if (std::abs(c) * h < 1e-12 * std::abs(b)) return linear;
    double discriminant = b * b - 4 * c * y1;
    if (discriminant < 0) return linear;
    double root_term = std::sqrt(discriminant);
    // Pick the root inside the step, computed without cancellation
    double q = -0.5 * (b + std::copysign(root_term, b));
    double candidates[2] = {q / c, q != 0 ? y1 / q : -1.0};
    for (double offset : candidates)
        if (offset >= 0 && offset <= h) return t1 + offset;
    return linear;
}

// Time at which step n crosses `level` in the edge's direction, if it does
std::optional<double> step_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                    Edge edge, size_t n) {
    double y1 = value[n] - level, y2 = value[n + 1] - level;
    bool crosses = edge == Edge::rise ? (y1 < 0 && y2 >= 0) : (y1 > 0 && y2 <= 0);
    if (!crosses) return std::nullopt;
    if (n == 0) return time[0] + (time[1] - time[0]) * y1 / (y1 - y2);
    return root_in_step(time[n - 1], value[n - 1] - level, time[n], y1, time[n + 1], y2);
}

}  // namespace

std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                               Edge edge, double after) {
    check_series(time, value);
    for (size_t n = 0; n + 1 < time.size(); ++n) {
        if (time[n + 1] <= after) continue;
        auto at = step_crossing(time, value, level, edge, n);
        if (at && *at > after) return at;
    }
    return std::nullopt;
}

std::optional<double> last_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                    Edge edge, double before) {
    check_series(time, value);
    for (size_t n = time.size() - 1; n-- > 0;) {
        if (time[n] > before) continue;
        auto at = step_crossing(time, value, level, edge, n);
        if (at && *at <= before) return at;
    }
    return std::nullopt;
}

std::optional<double> transition(const std::vector<double>& time, const std::vector<double>& value, double low,
                                 double high, double lower_fraction, double upper_fraction, Edge edge,
                                 double delay_crossing) {
    if (!(lower_fraction < upper_fraction)) throw Error("slew thresholds out of order");
    double lower = low + lower_fraction * (high - low);
    double upper = low + upper_fraction * (high - low);
    double starting = edge == Edge::rise ? lower : upper;
    double far = edge == Edge::rise ? upper : lower;

    // Check that the anchor lies between the thresholds
    double at_delay = value_at(time, value, delay_crossing);
    if (!(at_delay >= std::min(lower, upper) && at_delay <= std::max(lower, upper)))
        throw Error("the delay crossing at " + format_number(delay_crossing) + " s lies outside the slew thresholds");

    // Start on the final transition, end at its first far crossing
    auto start = last_crossing(time, value, starting, edge, delay_crossing);
    if (!start) return std::nullopt;
    auto end = crossing(time, value, far, edge, delay_crossing);
    if (!end) return std::nullopt;
    return *end - *start;
}

double integral(const std::vector<double>& time, const std::vector<double>& value) {
    check_series(time, value);
    double sum = 0.5 * (value[0] + value[1]) * (time[1] - time[0]);
    for (size_t n = 1; n + 1 < time.size(); ++n) {
        double g = time[n] - time[n - 1], h = time[n + 1] - time[n];
        double y0 = value[n - 1], y1 = value[n], y2 = value[n + 1];
        double c = ((y2 - y1) / h + (y0 - y1) / g) / (h + g);
        double b = (y2 - y1) / h - c * h;
        sum += y1 * h + b * h * h / 2 + c * h * h * h / 3;
    }
    return sum;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at) {
    check_series(time, value);
    if (!(at >= time.front() && at <= time.back())) throw Error("reading outside the series");
    size_t next = static_cast<size_t>(std::upper_bound(time.begin(), time.end(), at) - time.begin());
    if (next >= time.size()) return value.back();
    size_t n = next - 1;
    double h = time[next] - time[n];
    double slope = (value[next] - value[n]) / h;
    double linear = value[n] + (at - time[n]) * slope;
    if (n == 0) return linear;
    double g = time[n] - time[n - 1];
    double curvature = (slope - (value[n] - value[n - 1]) / g) / (h + g);
    return linear + (at - time[n]) * (at - time[next]) * curvature;
}

double threshold_capacitance(const std::vector<double>& time, const std::vector<double>& input,
                             const std::vector<double>& charge, double level, Edge edge) {
    check_series(time, charge);
    double swing = level - input.front();
    if (edge == Edge::rise ? !(swing > 0) : !(swing < 0))
        throw Error("input starts on the far side of its threshold");
    auto at = crossing(time, input, level, edge);
    if (!at) throw Error("input never crosses its threshold");
    double capacitance = value_at(time, charge, *at) / swing;
    if (!(capacitance > 0)) throw Error("charge to the input threshold is not positive");
    return capacitance;
}

}  // namespace pifan::measure
