// Crossings, slews and integrals of solver traces
#pragma once

#include <limits>
#include <optional>
#include <vector>

namespace pifan::measure {

enum class Edge { rise, fall };

inline Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }
inline const char* edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

// First time after `after` at which the samples cross `level` in the given
// direction. Within the step, the crossing is read from the quadratic through the
// step's two ends and the point before it, as the BDF2 interpolant of the step.
std::optional<double> crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                               Edge edge, double after = -std::numeric_limits<double>::infinity());

// Last time up to `before` at which the samples cross `level` in the given direction,
// read within the step as `crossing` reads it
std::optional<double> last_crossing(const std::vector<double>& time, const std::vector<double>& value, double level,
                                    Edge edge, double before);

// Time between the slew thresholds (fractions of the swing from `low` to `high`) on an
// output's final transition. It runs from the last crossing of the starting-side threshold
// up to `delay_crossing`, the output's own crossing of its delay threshold, to the first
// crossing of the far threshold after it, so a dip at the start of the edge that reaches
// the starting-side threshold does not move it. Empty when either crossing is missing;
// throws when the output at `delay_crossing` lies outside the thresholds or the run.
std::optional<double> transition(const std::vector<double>& time, const std::vector<double>& value, double low,
                                 double high, double lower_fraction, double upper_fraction, Edge edge,
                                 double delay_crossing);

// Integral over the whole series, each step by the quadratic through the step and
// the point before it (the first step by the trapezoid rule)
double integral(const std::vector<double>& time, const std::vector<double>& value);

// The series at `at`, which must lie within it, read from the quadratic through the
// samples around it and the one before, as the crossings are (the first step linearly)
double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

// Charge that an input source has delivered by the input's first crossing of `level`, over
// the input's swing from its first sample to that level. This is the capacitance that gives
// an ideal driver the same charge at the same threshold. Throws when the input never crosses
// the level or the result is not a positive number.
double threshold_capacitance(const std::vector<double>& time, const std::vector<double>& input,
                             const std::vector<double>& charge, double level, Edge edge);

}  // namespace pifan::measure
