// Energy-constrained chain sizer
#pragma once

#include "fit/chain.hpp"
#include "fit/chain_model.hpp"

#include <string>
#include <vector>

namespace pifan::sizer {

enum class Mode { sizes, supply, both };
const char* mode_name(Mode mode);

// N stages in reference inverters, stage 1 of size 1 driven by a stage of the given
// fanout, branching b_i after stage i, and a load of C_L reference inputs
struct Problem {
    std::string name;
    int stages = 0;
    std::vector<double> branching;      // b_1 .. b_(N-1); empty for none
    double driver_fanout = 4;
    double load = 0;                    // C_L
    double self_load = 0;               // c, C_out / C_in of the reference inverter
    bool branch_energy = true;          // count the off-path branch inputs in E
    double reference_vdd = 0;
    double energy_cut = 0;              // r, with E <= (1 - r) E_ref
};

// Throws, naming the problem, on fewer than one stage, a branching below 1 or of the
// wrong count, a missing load or driver, a negative self-load, or r outside 0 to 1
void check_problem(const Problem& problem);

struct Design {
    bool feasible = false;
    std::string note;                   // why no design meets the limit
    std::vector<double> sizes;          // x_1 .. x_N; empty when not feasible
    double vdd = 0;
    double delay = 0;                   // seconds
    double energy = 0;                  // reference input capacitances times V^2
    double penalty = 0;                 // D / D_min - 1
    int evaluations = 0;                // optimiser evaluations

    fit::Chain chain(const Problem& problem) const;
};

// E = V^2 ((1 + c) sum x_i + sum (b_i - 1) x_(i+1) + C_L), the middle term only when the
// problem counts it
double energy(const Problem& problem, const std::vector<double>& sizes, double vdd);

// The least delay at the reference supply with no energy limit, inside the model's range
Design least_delay(const fit::ChainModel& model, const Problem& problem);

// The least delay with E <= (1 - r) E_ref, where E_ref is the energy of the least-delay
// design: sizes alone at the reference supply, the supply alone with the least-delay
// sizes, or both. Every stage stays inside the model's fanout range and the supply
// inside its supply range. A limit that no design inside the ranges meets gives a
// design that is not feasible and has no sizes.
Design size_chain(const fit::ChainModel& model, const Problem& problem, Mode mode);

// The feasible design of least delay, the least energy between equal delays; null when
// none is feasible
const Design* best_design(const std::vector<Design>& candidates);

}  // namespace pifan::sizer
