// Skew range of a set
#include "mis/range.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace pifan::mis {

double base_range(double ramp, double minus_delay, double minus_transition, double plus_delay,
                  double plus_transition) {
    double largest = std::max({minus_delay, minus_transition, plus_delay, plus_transition});
    if (!(ramp > 0) || !(largest > 0) || !std::isfinite(largest))
        throw Error("skew range: the ramp and the arcs' delays and transitions must be positive numbers");
    return ramp + 2 * largest;
}

double end_error(double delay, double arc) {
    if (!(arc != 0) || !std::isfinite(arc) || !std::isfinite(delay)) return std::numeric_limits<double>::infinity();
    return std::abs(delay - arc) / std::abs(arc);
}

double EndDelays::worst() const { return std::max(end_error(minus_delay, minus_arc), end_error(plus_delay, plus_arc)); }

std::string EndDelays::text() const {
    auto side = [](double delay, double arc) {
        return significant(delay * 1e12, 5) + " ps against " + significant(arc * 1e12, 5) + " ps";
    };
    return (point.empty() ? "" : point + ": ") + "minus end " + side(minus_delay, minus_arc) + ", plus end " +
           side(plus_delay, plus_arc);
}

Widening widen_range(const std::function<std::vector<EndDelays>(double factor)>& ends, const std::string& where,
                     int limit) {
    Widening widening;
    for (;;) {
        auto points = ends(widening.factor);
        if (points.empty()) throw Error(where + ": no point to judge the skew range on");
        widening.worst_error = 0;
        const EndDelays* worst = nullptr;
        for (auto& point : points)
            if (!worst || point.worst() > widening.worst_error) {
                widening.worst_error = point.worst();
                worst = &point;
            }
        if (widening.worst_error <= kEndTolerance) return widening;
        if (widening.widenings >= limit)
            throw RangeError(where + ": an end of the skew range lies " +
                        format_number(std::round(widening.worst_error * 1e4) / 100) + "% from its arc after " +
                        std::to_string(widening.widenings) + " widenings by " + format_number(kWidenFactor) +
                        ", over the bound of " + format_number(kEndTolerance * 100) + "% (" + worst->text() + ")");
        ++widening.widenings;
        widening.factor *= kWidenFactor;
    }
}

EffectEnd effect_end(const std::vector<double>& u, const std::vector<double>& delays, double minus_arc,
                     double plus_arc) {
    if (u.size() != delays.size() || u.size() < 3) throw Error("effect end: the samples and delays differ in count");
    for (size_t k = 1; k < u.size(); ++k)
        if (!(u[k] > u[k - 1])) throw Error("effect end: the skews are not in rising order");
    if (u.front() != -1 || u.back() != 1) throw Error("effect end: the skews must run from -1 to 1");
    EffectEnd end;

    // Walk in from each end while the samples stay within the tolerance
    end.plus_u = 1;
    for (size_t k = u.size(); k-- > 0 && u[k] >= 0;) {
        if (end_error(delays[k], plus_arc) > kEndTolerance) break;
        end.plus_u = u[k];
    }
    end.minus_u = 1;
    for (size_t k = 0; k < u.size() && u[k] <= 0; ++k) {
        if (end_error(delays[k], minus_arc) > kEndTolerance) break;
        end.minus_u = -u[k];
    }
    return end;
}

size_t largest_of(const std::vector<double>& values) {
    if (values.empty()) throw Error("largest of an empty list");
    size_t pick = 0;
    for (size_t k = 0; k < values.size(); ++k) {
        if (!std::isfinite(values[k])) throw Error("largest of a list that holds a value that is not a number");
        if (std::abs(values[k]) > std::abs(values[pick])) pick = k;
    }
    return pick;
}

std::vector<double> skew_samples(int count) {
    if (count < 5 || count % 2 == 0) throw Error("skew samples: the count must be odd and at least 5");
    std::vector<double> u;
    for (int k = 0; k < count; ++k) {
        double t = static_cast<double>(k - count / 2) / (count / 2);
        u.push_back(t * std::abs(t));
    }
    return u;
}

}  // namespace pifan::mis
