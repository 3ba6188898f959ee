// Transient and DC solver on device tables
#pragma once

#include "common/error.hpp"
#include "device/table.hpp"
#include "netlist/netlist.hpp"
#include "solver/waveform.hpp"

#include <Eigen/Sparse>

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace pifan::solver {

class LuOrdering;

struct Options {
    double reltol = 1e-4;              // truncation error and Newton, relative
    double vntol = 1e-6;               // volts, absolute
    double abstol = 1e-12;             // amps, absolute
    double chgtol = 1e-21;             // coulombs, absolute, on a held node's delivered charge
    double step_limit = 0.1;           // volts a node a Newton trial step
    double small_resistor = 0.1;       // ohms; below this a resistor gets its own current unknown
    double first_step = 1e-14;         // seconds, after each breakpoint
    int max_steps = 200000;            // accepted steps a transient
    int max_newton = 40;               // iterations a step
    int max_halvings = 20;             // step cuts a time point
};

// Newton judgements: a node residual against the largest current into the node, and
// an update against the unknown's value
bool residual_converged(double residual, double largest_current, const Options& options);
bool voltage_update_converged(double update, double volts, const Options& options);
bool current_update_converged(double update, double amps, const Options& options);

// A run that reached one of the limits or cannot go on
class SolverError : public Error {
public:
    using Error::Error;
};

// A node held by an ideal source (rails, inputs); ground is always held at 0
struct Held {
    std::string node;
    Waveform waveform;
};

// Device table of each kit model name used by the circuit
using Models = std::map<std::string, const device::Table*>;

// The way dc() reached its solution
enum class DcPath { newton, gmin_stepping, source_stepping };

struct Solution {
    double time = 0;
    Eigen::VectorXd x;                 // free node voltages, then small-resistor currents
    int newton_iterations = 0;
    DcPath path = DcPath::newton;
};

// Accepted steps of a transient. Held-node figures are kept for every step so that
// supply and input charge can be integrated afterwards.
struct Trace {
    std::vector<double> time;
    std::vector<double> states;        // step-major, unknowns() values a step
    std::vector<double> held_static;   // step-major, static current out of each held node
    // Step-major, static current out of each held node integrated from the start by the
    // integrator's own rule, so that with the change of held_charge it gives the
    // charge the node delivered exactly as the discrete circuit conserves it
    std::vector<double> held_integral;
    std::vector<double> held_charge;   // step-major, charge on the elements at each held node
    std::vector<double> held_current;  // step-major, static plus charging current out of each held node
    int unknowns = 0;
    int held = 0;
    int steps = 0;
    int newton_iterations = 0;
    int rejected = 0;
    size_t points() const { return time.size(); }
    // Charge delivered by a held node from the start to the last step
    double delivered_charge(int held_node) const;
    // Charge delivered by a held node from the start to each step
    std::vector<double> delivered_charges(int held_node) const;
};

// What a stop rule sees after each accepted step past the last breakpoint
struct StepView {
    double time;
    std::function<double(int node)> voltage;         // any node, held or free
    std::function<double(int held)> held_current;    // static plus charging, out of the held node
};
using StopRule = std::function<bool(const StepView&)>;

class Simulator {
public:
    Simulator(const netlist::Circuit& circuit, const Models& models, const std::vector<Held>& held,
              Options options = {});
    ~Simulator();

    int unknowns() const { return unknowns_; }
    int held_count() const { return static_cast<int>(held_nodes_.size()); }
    int held_index(const std::string& node) const;          // throws if the node is not held
    const std::vector<int>& held_nodes() const { return held_nodes_; }
    double held_voltage(int held, double time) const;

    // Voltage of any node in a solution or in a trace step
    double voltage(const Solution& solution, int node) const;
    double voltage(const Trace& trace, size_t step, int node) const;

    // DC point with the held nodes at their values at `time`. Newton starts from the
    // guess (node -> volts, mid-rail elsewhere), then gmin stepping, then source stepping.
    Solution dc(double time, const std::map<int, double>& guess = {}) const;

    // Static current out of each held node at a DC solution (leakage)
    std::vector<double> held_static(const Solution& solution) const;

    // Variable-step BDF2 from a DC solution until every breakpoint is passed and the
    // stop rule holds. Throws SolverError at a limit.
    Trace transient(const Solution& start, const StopRule& stop) const;

    const Options& options() const { return options_; }

private:
    struct Workspace;
    struct Evaluation;

    void evaluate(const Eigen::VectorXd& x, double time, double source_scale, Evaluation& out, bool clamp,
                  bool jacobian) const;
    std::string unknown_name(int row) const;
    std::string circuit_name() const;
    bool newton(Eigen::VectorXd& x, double time, double a0, const Eigen::VectorXd& history_rate,
                double gmin, double source_scale, bool transient, Workspace& work, int& iterations,
                std::string& reason) const;

    const netlist::Circuit& circuit_;
    Options options_;
    int unknowns_ = 0;
    int free_nodes_ = 0;
    std::vector<int> unknown_of_node_;     // -1 for a held node
    std::vector<int> held_of_node_;        // -1 for a free node
    std::vector<int> held_nodes_;
    std::vector<Waveform> held_waveforms_;

    struct MosfetStamp {
        const device::Table* table;
        double polarity;
        double nfin;
        int node[4];                       // d g s b
        int slot[4][4];                    // Jacobian value index, -1 where row or column is held
        const netlist::Mosfet* source;
    };
    struct TwoTerminal {
        int a, b;
        double value;                      // conductance or capacitance
        int slot[4];                       // aa ab ba bb
    };
    struct Branch {
        int a, b;
        double ohms;
        int row;                           // unknown index of the current
        int resistor;                      // index in the circuit
        int slot[5];                       // (a,k) (b,k) (k,a) (k,b) (k,k)
    };
    std::vector<MosfetStamp> mosfets_;
    std::vector<TwoTerminal> conductors_;
    std::vector<TwoTerminal> capacitors_;
    std::vector<Branch> branches_;
    std::vector<int> diagonal_slot_;
    std::vector<double> linear_g_, linear_c_;    // resistor and capacitor Jacobian values by slot
    Eigen::SparseMatrix<double> pattern_;
    std::shared_ptr<const LuOrdering> ordering_;
};

}  // namespace pifan::solver
