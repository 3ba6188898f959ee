// Skew range of a set
#pragma once

#include "common/error.hpp"

#include <functional>
#include <string>
#include <vector>

namespace pifan::mis {

// Both ends of the range must lie within 1% of the arc. The range widens by a factor of
// 1.5 at most four times; a set that still misses then fails.
constexpr double kEndTolerance = 0.01;
constexpr double kWidenFactor = 1.5;
constexpr int kWidenings = 4;

// S before widening: the input ramp plus twice the largest delay or transition of the two end arcs
double base_range(double ramp, double minus_delay, double minus_transition, double plus_delay,
                  double plus_transition);

// Distance of a delay from its arc over the arc's size, since a slow input on a fast cell
// gives a negative delay; infinite for an arc of 0 or one that is not a number
double end_error(double delay, double arc);

// Delays at both ends of one point's range, with the arcs they must meet
struct EndDelays {
    double minus_delay = 0, minus_arc = 0;
    double plus_delay = 0, plus_arc = 0;
    std::string point;                       // slew and load, for messages
    double worst() const;                    // the larger end error
    std::string text() const;                // both ends against their arcs
};

// A set whose range still misses after the last widening
class RangeError : public Error {
public:
    using Error::Error;
};

struct Widening {
    double factor = 1;                       // on the base range
    int widenings = 0;
    double worst_error = 0;                  // of the ends at that factor
};

// The factor, 1 widened by kWidenFactor up to `limit` times, at which every point's ends lie
// within kEndTolerance; `ends(factor)` runs the ends of every point at that factor. Throws a
// RangeError, naming `where` and the worst end, when the last factor still misses.
Widening widen_range(const std::function<std::vector<EndDelays>(double factor)>& ends, const std::string& where,
                     int limit = kWidenings);

// Where the effect ends on each side of one point: the smallest |u| from which every sample
// of that side lies within kEndTolerance of its arc. `u` runs from -1 to 1 in rising order.
struct EffectEnd {
    double minus_u = 0, plus_u = 0;          // both as positive fractions of S
};
EffectEnd effect_end(const std::vector<double>& u, const std::vector<double>& delays, double minus_arc,
                     double plus_arc);

// Index of the value of largest magnitude, the first of equal ones; throws on an empty list or a
// value that is not a number
size_t largest_of(const std::vector<double>& values);

// Samples of the normalised skew from -1 to 1, an odd count of five or more so that 0 is one.
// They are spaced as the square of an even spacing, because S holds twice the output
// transition and the effect mostly ends within the arc's delay, well inside the range.
std::vector<double> skew_samples(int count);

}  // namespace pifan::mis
