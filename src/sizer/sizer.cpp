// Energy-constrained chain sizer
#include "sizer/sizer.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <nlopt.h>

#include <algorithm>
#include <cmath>
#include <limits>

namespace pifan::sizer {

namespace {

// Optimiser limits: evaluations a run, and the slack with which a constraint counts as met
constexpr int kEvaluations = 4000;
constexpr double kSlack = 1e-9;

// Sizes are free in logs and the supply in volts; stage 1 is always of size 1
struct Context {
    const fit::ChainModel* model = nullptr;
    const Problem* problem = nullptr;
    bool sizes_free = true, vdd_free = false;
    std::vector<double> fixed_sizes;
    double fixed_vdd = 0;
    bool minimise_energy = false;
    double energy_limit = 0;             // the constraint, when one is set
    double scale = 1;                    // of the objective
    int evaluations = 0;
};

int variable_count(const Context& context) {
    return (context.sizes_free ? context.problem->stages - 1 : 0) + (context.vdd_free ? 1 : 0);
}

void unpack(const Context& context, const double* z, std::vector<double>& sizes, double& vdd) {
    int count = context.problem->stages;
    if (context.sizes_free) {
        sizes.assign(count, 1.0);
        for (int k = 1; k < count; ++k) sizes[k] = std::exp(z[k - 1]);
    } else {
        sizes = context.fixed_sizes;
    }
    vdd = context.vdd_free ? z[variable_count(context) - 1] : context.fixed_vdd;
}

// f_0 .. f_N, with f_0 the driver's fanout
std::vector<double> fanouts_of(const Problem& problem, const std::vector<double>& sizes) {
    int count = problem.stages;
    std::vector<double> fanouts(count + 1);
    fanouts[0] = problem.driver_fanout;
    for (int i = 1; i < count; ++i) {
        double branching = problem.branching.empty() ? 1.0 : problem.branching[i - 1];
        fanouts[i] = branching * sizes[i] / sizes[i - 1];
    }
    fanouts[count] = problem.load / sizes[count - 1];
    return fanouts;
}

double dot(const fit::Coefficients& left, const fit::Coefficients& right) {
    double sum = 0;
    for (size_t k = 0; k < left.size(); ++k) sum += left[k] * right[k];
    return sum;
}

// The chain's delay at a supply, its gradient in ln x_2 .. ln x_N and its slope in V
double delay_sum(const fit::ChainModel& model, const Problem& problem, const std::vector<double>& sizes, double vdd,
                 std::vector<double>* gradient, double* by_vdd) {
    auto f = fanouts_of(problem, sizes);
    int count = problem.stages;
    auto coefficients = model.coefficients(vdd);
    double sum = 0;
    fit::Coefficients bases{};
    // slope[i]: d(sum) / d f_i for i = 1..N
    std::vector<double> slope(count + 2, 0.0);
    for (int i = 1; i <= count; ++i) {
        auto basis = fit::ChainModel::basis(f[i - 1], f[i]);
        for (size_t k = 0; k < basis.size(); ++k) bases[k] += basis[k];
        slope[i] += dot(coefficients, fit::ChainModel::basis_by_fanout(f[i - 1], f[i]));
        if (i >= 2) slope[i - 1] += dot(coefficients, fit::ChainModel::basis_by_driver(f[i - 1], f[i]));
    }
    sum = dot(coefficients, bases);
    if (gradient) {
        gradient->assign(count - 1, 0.0);
        // ln f_i rises with ln x_(i+1) and falls with ln x_i; f_N falls with ln x_N
        for (int j = 2; j <= count; ++j) (*gradient)[j - 2] = slope[j - 1] * f[j - 1] - slope[j] * f[j];
    }
    if (by_vdd) *by_vdd = dot(model.coefficient_slopes(vdd), bases);
    return sum;
}

double capacitance_sum(const Problem& problem, const std::vector<double>& sizes, std::vector<double>* gradient) {
    int count = problem.stages;
    double total = problem.load;
    if (gradient) gradient->assign(count - 1, 0.0);
    for (int i = 0; i < count; ++i) {
        double per_size = 1 + problem.self_load;
        if (i >= 1 && problem.branch_energy && !problem.branching.empty()) per_size += problem.branching[i - 1] - 1;
        total += per_size * sizes[i];
        if (gradient && i >= 1) (*gradient)[i - 1] = per_size * sizes[i];
    }
    return total;
}

double objective(unsigned n, const double* z, double* grad, void* data) {
    auto& context = *static_cast<Context*>(data);
    ++context.evaluations;
    std::vector<double> sizes, size_gradient;
    double vdd;
    unpack(context, z, sizes, vdd);
    const auto& model = *context.model;
    const auto& problem = *context.problem;
    if (context.minimise_energy) {
        double capacitance = capacitance_sum(problem, sizes, grad ? &size_gradient : nullptr);
        if (grad) {
            if (context.sizes_free)
                for (size_t k = 0; k < size_gradient.size(); ++k) grad[k] = vdd * vdd * size_gradient[k] / context.scale;
            if (context.vdd_free) grad[n - 1] = 2 * vdd * capacitance / context.scale;
        }
        return vdd * vdd * capacitance / context.scale;
    }
    double by_vdd = 0;
    double sum = delay_sum(model, problem, sizes, vdd, grad ? &size_gradient : nullptr, grad ? &by_vdd : nullptr);
    if (grad) {
        if (context.sizes_free)
            for (size_t k = 0; k < size_gradient.size(); ++k) grad[k] = size_gradient[k] / context.scale;
        if (context.vdd_free) grad[n - 1] = by_vdd / context.scale;
    }
    return sum / context.scale;
}

double energy_constraint(unsigned n, const double* z, double* grad, void* data) {
    auto& context = *static_cast<Context*>(data);
    std::vector<double> sizes, size_gradient;
    double vdd;
    unpack(context, z, sizes, vdd);
    double capacitance = capacitance_sum(*context.problem, sizes, grad ? &size_gradient : nullptr);
    if (grad) {
        if (context.sizes_free)
            for (size_t k = 0; k < size_gradient.size(); ++k)
                grad[k] = vdd * vdd * size_gradient[k] / context.energy_limit;
        if (context.vdd_free) grad[n - 1] = 2 * vdd * capacitance / context.energy_limit;
    }
    return vdd * vdd * capacitance / context.energy_limit - 1;
}

// d ln f_i / d ln x_j into a row of n, for i = 1..N; f_0, the driver's, is fixed
void add_log_fanout_slope(double* row, int i, int count, double sign) {
    if (i < 1) return;
    if (i < count) row[i - 1] += sign;
    if (i >= 2) row[i - 2] -= sign;
}

// For every stage: ln f_i - ln f_max <= 0, ln f_min - ln f_i <= 0, and its ratio to its
// driver's within the neighbour ratio, ln f_i - ln f_(i-1) - ln R <= 0 both ways
void range_constraints(unsigned m, double* result, unsigned n, const double* z, double* grad, void* data) {
    auto& context = *static_cast<Context*>(data);
    std::vector<double> sizes;
    double vdd;
    unpack(context, z, sizes, vdd);
    auto f = fanouts_of(*context.problem, sizes);
    int count = context.problem->stages;
    const auto& model = *context.model;
    // The optimiser meets a constraint to within its tolerance, so the ranges it sees are
    // drawn in a little, and its design then lies inside the true ones
    constexpr double margin = 1e-8;
    double high = std::log(model.highest_fanout) - margin, low = std::log(model.lowest_fanout) + margin;
    double ratio = std::log(model.highest_ratio) - margin;
    if (grad) std::fill(grad, grad + m * n, 0.0);
    for (int i = 1; i <= count; ++i) {
        double value = std::log(f[i]), step = value - std::log(f[i - 1]);
        double* rows[4] = {nullptr, nullptr, nullptr, nullptr};
        for (int r = 0; r < 4; ++r) {
            result[4 * (i - 1) + r] = 0;
            if (grad) rows[r] = grad + (4 * (i - 1) + r) * n;
        }
        result[4 * (i - 1)] = value - high;
        result[4 * (i - 1) + 1] = low - value;
        result[4 * (i - 1) + 2] = step - ratio;
        result[4 * (i - 1) + 3] = -step - ratio;
        if (!grad) continue;
        add_log_fanout_slope(rows[0], i, count, 1);
        add_log_fanout_slope(rows[1], i, count, -1);
        add_log_fanout_slope(rows[2], i, count, 1);
        add_log_fanout_slope(rows[2], i - 1, count, -1);
        add_log_fanout_slope(rows[3], i, count, -1);
        add_log_fanout_slope(rows[3], i - 1, count, 1);
    }
}

// Fanouts inside the model's range and the supply inside its own
bool inside_ranges(const fit::ChainModel& model, const Problem& problem, const std::vector<double>& sizes, double vdd) {
    auto f = fanouts_of(problem, sizes);
    for (int i = 1; i <= problem.stages; ++i) {
        if (f[i] > model.highest_fanout * (1 + kSlack) || f[i] < model.lowest_fanout * (1 - kSlack)) return false;
        if (std::max(f[i] / f[i - 1], f[i - 1] / f[i]) > model.highest_ratio * (1 + kSlack)) return false;
    }
    return vdd >= model.lowest_vdd * (1 - kSlack) && vdd <= model.highest_vdd * (1 + kSlack);
}

struct Outcome {
    std::vector<double> sizes;
    double vdd = 0;
    int evaluations = 0;
};

// One SLSQP run from a start; throws when it fails or runs out of evaluations
Outcome optimise(Context context, const std::vector<double>& start_sizes, double start_vdd) {
    const auto& model = *context.model;
    unsigned n = static_cast<unsigned>(variable_count(context));
    std::vector<double> z(n), lower(n), upper(n);
    if (context.sizes_free)
        for (int k = 1; k < context.problem->stages; ++k) {
            z[k - 1] = std::log(start_sizes[k]);
            lower[k - 1] = std::log(1e-6);
            upper[k - 1] = std::log(1e12);
        }
    if (context.vdd_free) {
        z[n - 1] = std::clamp(start_vdd, model.lowest_vdd, model.highest_vdd);
        lower[n - 1] = model.lowest_vdd;
        upper[n - 1] = model.highest_vdd;
    }

    // Scale the objective to about 1 at the start
    context.scale = 1;
    context.scale = objective(n, z.data(), nullptr, &context);
    context.evaluations = 0;

    nlopt_opt optimiser = nlopt_create(NLOPT_LD_SLSQP, n);
    nlopt_set_lower_bounds(optimiser, lower.data());
    nlopt_set_upper_bounds(optimiser, upper.data());
    nlopt_set_min_objective(optimiser, objective, &context);
    unsigned ranges = 4 * static_cast<unsigned>(context.problem->stages);
    std::vector<double> range_slack(ranges, 1e-12);
    if (context.sizes_free)
        nlopt_add_inequality_mconstraint(optimiser, ranges, range_constraints, &context, range_slack.data());
    if (context.energy_limit > 0) nlopt_add_inequality_constraint(optimiser, energy_constraint, &context, 1e-12);
    nlopt_set_xtol_rel(optimiser, 1e-12);
    nlopt_set_ftol_rel(optimiser, 1e-14);
    nlopt_set_maxeval(optimiser, kEvaluations);
    double value = 0;
    nlopt_result result = nlopt_optimize(optimiser, z.data(), &value);
    nlopt_destroy(optimiser);

    // A run stopped by roundoff is kept only where it meets every constraint below
    if (result == NLOPT_MAXEVAL_REACHED)
        throw Error("sizer: " + context.problem->name + " did not converge within " + std::to_string(kEvaluations) +
                    " evaluations");
    if (result < 0 && result != NLOPT_ROUNDOFF_LIMITED)
        throw Error("sizer: " + context.problem->name + ": SLSQP failed (" + nlopt_result_to_string(result) + ")");
    Outcome outcome;
    unpack(context, z.data(), outcome.sizes, outcome.vdd);
    outcome.evaluations = context.evaluations;
    return outcome;
}

Design make_design(const fit::ChainModel& model, const Problem& problem, const std::vector<double>& sizes, double vdd,
                   double least) {
    Design design;
    design.feasible = true;
    design.sizes = sizes;
    design.vdd = vdd;
    design.delay = model.delay(design.chain(problem), vdd);
    design.energy = energy(problem, sizes, vdd);
    design.penalty = least > 0 ? design.delay / least - 1 : 0;
    return design;
}

// Equal fanouts through the chain, F^(1/N) a stage
std::vector<double> equal_fanout_sizes(const Problem& problem) {
    double total = problem.load;
    for (double b : problem.branching) total *= b;
    double fanout = std::pow(total, 1.0 / problem.stages);
    std::vector<double> sizes{1.0};
    for (int i = 1; i < problem.stages; ++i) {
        double branching = problem.branching.empty() ? 1.0 : problem.branching[i - 1];
        sizes.push_back(sizes.back() * fanout / branching);
    }
    return sizes;
}

// The least energy inside the ranges, with the sizes, the supply or both free
Outcome least_energy(const fit::ChainModel& model, const Problem& problem, Mode mode, const std::vector<double>& start) {
    Context context;
    context.model = &model;
    context.problem = &problem;
    context.sizes_free = mode != Mode::supply;
    context.vdd_free = mode != Mode::sizes;
    context.fixed_sizes = start;
    context.fixed_vdd = problem.reference_vdd;
    context.minimise_energy = true;
    if (!context.sizes_free) return {start, model.lowest_vdd, 0};
    return optimise(context, start, model.lowest_vdd);
}

}  // namespace

const char* mode_name(Mode mode) {
    switch (mode) {
        case Mode::sizes:
            return "sizes";
        case Mode::supply:
            return "supply";
        case Mode::both:
            return "both";
    }
    return "?";
}

void check_problem(const Problem& problem) {
    auto fail = [&](const std::string& what) { throw Error("sizer: " + problem.name + ": " + what); };
    if (problem.stages < 1) fail("a chain needs at least one stage");
    if (!problem.branching.empty() && static_cast<int>(problem.branching.size()) != problem.stages - 1)
        fail(std::to_string(problem.branching.size()) + " branchings for " + std::to_string(problem.stages) +
             " stages, it needs one between each pair");
    for (double b : problem.branching)
        if (!(b >= 1) || !std::isfinite(b)) fail("a branching of " + format_number(b) + " is below 1");
    if (!(problem.load > 0) || !std::isfinite(problem.load)) fail("the load is missing or not positive");
    if (!(problem.driver_fanout > 0) || !std::isfinite(problem.driver_fanout)) fail("the driver fanout is not positive");
    if (!(problem.self_load >= 0) || !std::isfinite(problem.self_load)) fail("the self-load ratio is negative");
    if (!(problem.reference_vdd > 0)) fail("the reference supply is not positive");
    if (!(problem.energy_cut >= 0) || !(problem.energy_cut < 1)) fail("the energy cut must lie in 0 to 1");
}

fit::Chain Design::chain(const Problem& problem) const {
    fit::Chain chain;
    chain.name = problem.name;
    chain.driver_fanout = problem.driver_fanout;
    chain.sizes = sizes;
    chain.branching = problem.branching;
    chain.load = problem.load;
    return chain;
}

double energy(const Problem& problem, const std::vector<double>& sizes, double vdd) {
    check_problem(problem);
    if (static_cast<int>(sizes.size()) != problem.stages)
        throw Error("sizer: " + problem.name + ": " + std::to_string(sizes.size()) + " sizes for " +
                    std::to_string(problem.stages) + " stages");
    return vdd * vdd * capacitance_sum(problem, sizes, nullptr);
}

void check_model(const fit::ChainModel& model, const Problem& problem) {
    for (double bound : {model.lowest_fanout, model.highest_fanout, model.highest_ratio, model.lowest_vdd, model.highest_vdd})
        if (!std::isfinite(bound) || !(bound > 0))
            throw Error("sizer: " + problem.name + ": the delay model states no finite range to keep to");
}

Design least_delay(const fit::ChainModel& model, const Problem& problem) {
    check_problem(problem);
    check_model(model, problem);
    Context context;
    context.model = &model;
    context.problem = &problem;
    context.fixed_vdd = problem.reference_vdd;
    auto start = equal_fanout_sizes(problem);
    Outcome outcome{start, problem.reference_vdd, 0};
    if (problem.stages > 1) outcome = optimise(context, start, problem.reference_vdd);
    if (!inside_ranges(model, problem, outcome.sizes, outcome.vdd))
        throw Error("sizer: " + problem.name + ": the least-delay design lies outside the model's range");
    auto design = make_design(model, problem, outcome.sizes, outcome.vdd, 0);
    design.evaluations = outcome.evaluations;
    return design;
}

Design size_chain(const fit::ChainModel& model, const Problem& problem, Mode mode) {
    check_problem(problem);
    auto least = least_delay(model, problem);
    double limit = (1 - problem.energy_cut) * least.energy;
    auto refuse = [&](const std::string& why) {
        Design design;
        design.note = why;
        return design;
    };

    // The supply alone: E grows as V^2 with the sizes fixed. A single stage has no size
    // to trade, so it is sized by its supply alone.
    if (mode == Mode::supply || problem.stages == 1) {
        if (mode == Mode::sizes && problem.energy_cut > 0)
            return refuse("a single stage of size 1 has no size to trade for energy");
        double vdd = problem.reference_vdd * std::sqrt(1 - problem.energy_cut);
        if (vdd < model.lowest_vdd * (1 - kSlack))
            return refuse("the supply for this energy, " + format_number(vdd) + " V, lies below the model's range (" +
                          format_number(model.lowest_vdd) + " V)");
        return make_design(model, problem, least.sizes, vdd, least.delay);
    }

    // No design inside the ranges meets a limit below the least energy
    auto lowest = least_energy(model, problem, mode, least.sizes);
    double lowest_energy = energy(problem, lowest.sizes, lowest.vdd);
    if (lowest_energy > limit * (1 + kSlack))
        return refuse("no design inside the model's range meets E <= " + format_number(limit) + ": the least is " +
                      format_number(lowest_energy));

    // SLSQP from the least-delay design, the least-energy design and between them
    Context context;
    context.model = &model;
    context.problem = &problem;
    context.sizes_free = true;
    context.vdd_free = mode == Mode::both;
    context.fixed_vdd = problem.reference_vdd;
    // The optimiser meets its constraint to within its tolerance, so it is given a limit a
    // little below the true one, which the design then meets exactly
    context.energy_limit = limit * (1 - 1e-9);
    std::vector<double> between;
    for (size_t k = 0; k < least.sizes.size(); ++k) between.push_back(std::sqrt(least.sizes[k] * lowest.sizes[k]));
    double start_vdd = mode == Mode::both ? 0.5 * (problem.reference_vdd + lowest.vdd) : problem.reference_vdd;
    std::vector<Design> candidates;
    for (auto* start : {&least.sizes, &lowest.sizes, &between}) {
        auto outcome = optimise(context, *start, start_vdd);
        double used = energy(problem, outcome.sizes, outcome.vdd);
        if (used > limit || !inside_ranges(model, problem, outcome.sizes, outcome.vdd)) continue;
        auto design = make_design(model, problem, outcome.sizes, outcome.vdd, least.delay);
        design.evaluations = outcome.evaluations;
        candidates.push_back(design);
    }
    const Design* best = best_design(candidates);
    if (!best) throw Error("sizer: " + problem.name + ": no SLSQP run ended inside the energy limit and the ranges");
    return *best;
}

const Design* best_design(const std::vector<Design>& candidates) {
    const Design* best = nullptr;
    for (auto& design : candidates) {
        if (!design.feasible) continue;
        if (!best || design.delay < best->delay || (design.delay == best->delay && design.energy < best->energy))
            best = &design;
    }
    return best;
}

}  // namespace pifan::sizer
