// Transient and DC solver on device tables
#include "solver/solver.hpp"

#include "common/text.hpp"
#include "solver/sparse_lu.hpp"

#include <algorithm>
#include <cmath>
#include <optional>
#include <set>
#include <sstream>

namespace pifan::solver {

namespace {

std::string describe_bias(double vgs, double vds, double vbs) {
    std::ostringstream text;
    text << "vgs=" << vgs << " vds=" << vds << " vbs=" << vbs;
    return text.str();
}

}  // namespace

bool residual_converged(double residual, double largest_current, const Options& options) {
    return std::abs(residual) <= options.reltol * std::abs(largest_current) + options.abstol;
}

bool voltage_update_converged(double update, double volts, const Options& options) {
    return std::abs(update) <= options.reltol * std::abs(volts) + options.vntol;
}

bool current_update_converged(double update, double amps, const Options& options) {
    return std::abs(update) <= options.reltol * std::abs(amps) + options.abstol;
}

double Trace::delivered_charge(int held_node) const {
    if (time.empty() || held_node < 0 || held_node >= held) throw Error("trace has no such held node");
    size_t last = time.size() - 1;
    return held_integral[last * held + held_node] + held_charge[last * held + held_node] - held_charge[held_node];
}

std::vector<double> Trace::delivered_charges(int held_node) const {
    if (time.empty() || held_node < 0 || held_node >= held) throw Error("trace has no such held node");
    std::vector<double> charges(time.size());
    for (size_t step = 0; step < time.size(); ++step)
        charges[step] = held_integral[step * held + held_node] + held_charge[step * held + held_node] -
                        held_charge[held_node];
    return charges;
}

struct Simulator::Evaluation {
    Eigen::VectorXd f;                 // static residual of each row
    Eigen::VectorXd q;                 // charge of each node row
    Eigen::VectorXd scale;             // largest static current into each node row
    std::vector<double> g, c;          // Jacobian values by slot
    std::vector<double> held_static, held_charge;
    std::vector<double> held_now;      // held node voltages at the evaluated time
    bool jacobian = false;             // g and c belong to this evaluation
    bool outside = false;
    std::string outside_what;
};

// Every buffer of a Newton iteration, sized once so that the iterations allocate nothing
struct Simulator::Workspace {
    explicit Workspace(const Simulator& simulator)
        : jacobian(simulator.pattern_), residual(simulator.unknowns_), update(simulator.unknowns_) {
        if (simulator.ordering_) lu.emplace(simulator.ordering_);
    }
    Evaluation eval;
    Eigen::SparseMatrix<double> jacobian;
    std::optional<SparseLu> lu;
    Eigen::VectorXd residual, update;
};

Simulator::Simulator(const netlist::Circuit& circuit, const Models& models, const std::vector<Held>& held,
                     Options options)
    : circuit_(circuit), options_(options) {
    int nodes = static_cast<int>(circuit.nodes.size());
    unknown_of_node_.assign(nodes, -1);
    held_of_node_.assign(nodes, -1);

    // Hold ground and the source nodes
    held_of_node_[0] = 0;
    held_nodes_.push_back(0);
    held_waveforms_.push_back(Waveform::constant(0.0));
    for (auto& entry : held) {
        int node = circuit.node(lower(entry.node));
        if (node == 0) throw Error("ground cannot be driven (" + entry.node + ")");
        if (held_of_node_[node] >= 0) throw Error("node " + entry.node + " is driven twice");
        held_of_node_[node] = static_cast<int>(held_nodes_.size());
        held_nodes_.push_back(node);
        held_waveforms_.push_back(entry.waveform);
    }

    // Number the free nodes, then the small-resistor currents
    for (int node = 0; node < nodes; ++node)
        if (held_of_node_[node] < 0) unknown_of_node_[node] = free_nodes_++;
    unknowns_ = free_nodes_;
    // A resistor of no ohms is a short, solved like the small ones through its own current
    for (auto& resistor : circuit.resistors)
        if (!(resistor.ohms >= 0) || !std::isfinite(resistor.ohms))
            throw Error("resistor " + resistor.name + " has a negative value or none");
    for (auto& resistor : circuit.resistors)
        if (resistor.ohms < options_.small_resistor) ++unknowns_;

    // Collect the Jacobian pattern
    std::vector<Eigen::Triplet<double>> entries;
    std::vector<std::pair<int, int>> slots;
    auto slot = [&](int row, int column) -> int {
        if (row < 0 || column < 0) return -1;
        slots.emplace_back(row, column);
        entries.emplace_back(row, column, 1.0);
        return static_cast<int>(slots.size()) - 1;
    };
    auto unknown = [&](int node) { return unknown_of_node_[node]; };

    for (auto& mosfet : circuit.mosfets) {
        auto found = models.find(mosfet.model);
        if (found == models.end() || found->second == nullptr)
            throw Error(mosfet.where.file + ":" + std::to_string(mosfet.where.line) + ": model " + mosfet.model +
                        " of " + mosfet.name + " has no device table");
        MosfetStamp stamp{};
        stamp.table = found->second;
        stamp.polarity = found->second->polarity();
        stamp.nfin = mosfet.nfin;
        stamp.node[0] = mosfet.drain;
        stamp.node[1] = mosfet.gate;
        stamp.node[2] = mosfet.source;
        stamp.node[3] = mosfet.bulk;
        stamp.source = &mosfet;
        for (int row = 0; row < 4; ++row)
            for (int column = 0; column < 4; ++column)
                stamp.slot[row][column] = slot(unknown(stamp.node[row]), unknown(stamp.node[column]));
        mosfets_.push_back(stamp);
    }
    int next_branch = free_nodes_;
    for (size_t index = 0; index < circuit.resistors.size(); ++index) {
        auto& resistor = circuit.resistors[index];
        if (resistor.ohms < options_.small_resistor) {
            Branch branch{};
            branch.a = resistor.a;
            branch.b = resistor.b;
            branch.ohms = resistor.ohms;
            branch.row = next_branch++;
            branch.resistor = static_cast<int>(index);
            branch.slot[0] = slot(unknown(branch.a), branch.row);
            branch.slot[1] = slot(unknown(branch.b), branch.row);
            branch.slot[2] = slot(branch.row, unknown(branch.a));
            branch.slot[3] = slot(branch.row, unknown(branch.b));
            branch.slot[4] = slot(branch.row, branch.row);
            branches_.push_back(branch);
        } else {
            TwoTerminal conductor{resistor.a, resistor.b, 1.0 / resistor.ohms, {}};
            conductor.slot[0] = slot(unknown(conductor.a), unknown(conductor.a));
            conductor.slot[1] = slot(unknown(conductor.a), unknown(conductor.b));
            conductor.slot[2] = slot(unknown(conductor.b), unknown(conductor.a));
            conductor.slot[3] = slot(unknown(conductor.b), unknown(conductor.b));
            conductors_.push_back(conductor);
        }
    }
    for (auto& capacitor : circuit.capacitors) {
        TwoTerminal stamp{capacitor.a, capacitor.b, capacitor.farads, {}};
        stamp.slot[0] = slot(unknown(stamp.a), unknown(stamp.a));
        stamp.slot[1] = slot(unknown(stamp.a), unknown(stamp.b));
        stamp.slot[2] = slot(unknown(stamp.b), unknown(stamp.a));
        stamp.slot[3] = slot(unknown(stamp.b), unknown(stamp.b));
        capacitors_.push_back(stamp);
    }
    for (int row = 0; row < free_nodes_; ++row) diagonal_slot_.push_back(slot(row, row));

    // Map each slot onto the compressed matrix
    pattern_.resize(unknowns_, unknowns_);
    pattern_.setFromTriplets(entries.begin(), entries.end());
    pattern_.makeCompressed();
    std::vector<int> position(slots.size());
    for (size_t k = 0; k < slots.size(); ++k)
        position[k] = static_cast<int>(&pattern_.coeffRef(slots[k].first, slots[k].second) - pattern_.valuePtr());
    auto remap = [&](int& value) {
        if (value >= 0) value = position[value];
    };
    for (auto& stamp : mosfets_)
        for (auto& row : stamp.slot)
            for (auto& value : row) remap(value);
    for (auto& branch : branches_)
        for (auto& value : branch.slot) remap(value);
    for (auto& conductor : conductors_)
        for (auto& value : conductor.slot) remap(value);
    for (auto& capacitor : capacitors_)
        for (auto& value : capacitor.slot) remap(value);
    for (auto& value : diagonal_slot_) remap(value);

    // Stamp the resistors and capacitors once, since their Jacobian entries never change
    linear_g_.assign(static_cast<size_t>(pattern_.nonZeros()), 0.0);
    linear_c_.assign(static_cast<size_t>(pattern_.nonZeros()), 0.0);
    for (auto& conductor : conductors_) {
        const double stamp[4] = {conductor.value, -conductor.value, -conductor.value, conductor.value};
        for (int k = 0; k < 4; ++k)
            if (conductor.slot[k] >= 0) linear_g_[conductor.slot[k]] += stamp[k];
    }
    for (auto& branch : branches_) {
        const double stamp[5] = {1.0, -1.0, 1.0, -1.0, -branch.ohms};
        for (int k = 0; k < 5; ++k)
            if (branch.slot[k] >= 0) linear_g_[branch.slot[k]] += stamp[k];
    }
    for (auto& capacitor : capacitors_) {
        const double stamp[4] = {capacitor.value, -capacitor.value, -capacitor.value, capacitor.value};
        for (int k = 0; k < 4; ++k)
            if (capacitor.slot[k] >= 0) linear_c_[capacitor.slot[k]] += stamp[k];
    }

    // Order the pattern once for every factorisation of this circuit
    if (unknowns_ > 0) ordering_ = std::make_shared<LuOrdering>(pattern_);

    // Every free node needs a path to a held node, else the matrix is singular at DC
    std::vector<int> touched(nodes, 0);
    for (auto& mosfet : circuit.mosfets)
        for (int node : {mosfet.drain, mosfet.gate, mosfet.source, mosfet.bulk}) touched[node] = 1;
    for (auto& resistor : circuit.resistors) touched[resistor.a] = touched[resistor.b] = 1;
    for (auto& capacitor : circuit.capacitors) touched[capacitor.a] = touched[capacitor.b] = 1;
    for (int node = 1; node < nodes; ++node)
        if (!touched[node] && held_of_node_[node] < 0)
            throw Error("node " + circuit.nodes[node] + " connects to nothing");
}

Simulator::~Simulator() = default;

std::string Simulator::circuit_name() const { return circuit_.name.empty() ? "the circuit" : circuit_.name; }

std::string Simulator::unknown_name(int row) const {
    for (size_t node = 0; node < unknown_of_node_.size(); ++node)
        if (unknown_of_node_[node] == row) return "node " + circuit_.nodes[node];
    for (auto& branch : branches_)
        if (branch.row == row) return "the current of " + circuit_.resistors[branch.resistor].name;
    return "unknown " + std::to_string(row);
}

int Simulator::held_index(const std::string& node) const {
    int index = circuit_.node(lower(node));
    if (held_of_node_[index] < 0) throw Error("node " + node + " is not driven by a source");
    return held_of_node_[index];
}

double Simulator::held_voltage(int held, double time) const { return held_waveforms_.at(held).at(time); }

double Simulator::voltage(const Solution& solution, int node) const {
    if (held_of_node_.at(node) >= 0) return held_waveforms_[held_of_node_[node]].at(solution.time);
    return solution.x[unknown_of_node_[node]];
}

double Simulator::voltage(const Trace& trace, size_t step, int node) const {
    if (held_of_node_.at(node) >= 0) return held_waveforms_[held_of_node_[node]].at(trace.time.at(step));
    return trace.states[step * trace.unknowns + unknown_of_node_[node]];
}

void Simulator::evaluate(const Eigen::VectorXd& x, double time, double source_scale, Evaluation& out, bool clamp,
                         bool jacobian) const {
    out.f.setZero(unknowns_);
    out.q.setZero(unknowns_);
    out.scale.setZero(unknowns_);
    out.jacobian = jacobian;
    if (jacobian) {
        out.g = linear_g_;
        out.c = linear_c_;
    }
    out.held_static.assign(held_nodes_.size(), 0.0);
    out.held_charge.assign(held_nodes_.size(), 0.0);
    out.outside = false;

    std::vector<double>& held_now = out.held_now;
    held_now.resize(held_nodes_.size());
    for (size_t k = 0; k < held_nodes_.size(); ++k) held_now[k] = source_scale * held_waveforms_[k].at(time);
    auto volts = [&](int node) {
        int row = unknown_of_node_[node];
        return row >= 0 ? x[row] : held_now[held_of_node_[node]];
    };
    auto add_static = [&](int node, double current) {
        int row = unknown_of_node_[node];
        if (row >= 0) {
            out.f[row] += current;
            out.scale[row] = std::max(out.scale[row], std::abs(current));
        } else {
            out.held_static[held_of_node_[node]] += current;
        }
    };
    auto add_charge = [&](int node, double charge) {
        int row = unknown_of_node_[node];
        if (row >= 0)
            out.q[row] += charge;
        else
            out.held_charge[held_of_node_[node]] += charge;
    };

    // Resistors
    for (auto& conductor : conductors_) {
        double current = conductor.value * (volts(conductor.a) - volts(conductor.b));
        add_static(conductor.a, current);
        add_static(conductor.b, -current);
    }

    // Resistors with their own current
    for (auto& branch : branches_) {
        double current = x[branch.row];
        add_static(branch.a, current);
        add_static(branch.b, -current);
        out.f[branch.row] = volts(branch.a) - volts(branch.b) - branch.ohms * current;
    }

    // Capacitors
    for (auto& capacitor : capacitors_) {
        double charge = capacitor.value * (volts(capacitor.a) - volts(capacitor.b));
        add_charge(capacitor.a, charge);
        add_charge(capacitor.b, -charge);
    }

    // Devices
    static const int current_of[4] = {device::kId, device::kIg, device::kIs, device::kIb};
    static const int charge_of[4] = {device::kQd, device::kQg, device::kQs, device::kQb};
    for (auto& stamp : mosfets_) {
        double vd = volts(stamp.node[0]), vg = volts(stamp.node[1]), vs = volts(stamp.node[2]),
               vb = volts(stamp.node[3]);
        double p = stamp.polarity;
        double vgs = p * (vg - vs), vds = p * (vd - vs), vbs = p * (vb - vs);
        device::Sample sample;
        bool inside = jacobian ? stamp.table->eval(vgs, vds, vbs, sample)
                               : stamp.table->eval_values(vgs, vds, vbs, sample.value);
        if (!inside) {
            if (!out.outside)
                out.outside_what = stamp.source->name + " (" + stamp.source->model + ") at " +
                                   describe_bias(vgs, vds, vbs);
            out.outside = true;
            if (!clamp) throw SolverError("bias outside the device table: " + out.outside_what);
            sample = stamp.table->eval_clamped(vgs, vds, vbs);
        }
        double m = stamp.nfin;
        for (int terminal = 0; terminal < 4; ++terminal) {
            int iq = current_of[terminal], qq = charge_of[terminal];
            add_static(stamp.node[terminal], p * m * sample.value[iq]);
            add_charge(stamp.node[terminal], p * m * sample.value[qq]);
            if (!jacobian) continue;

            // Derivatives by node: d/dvd, d/dvg, d/dvs, d/dvb (the polarity cancels)
            double di[4] = {m * sample.d_vds[iq], m * sample.d_vgs[iq], 0.0, m * sample.d_vbs[iq]};
            di[2] = -(di[0] + di[1] + di[3]);
            double dq[4] = {m * sample.d_vds[qq], m * sample.d_vgs[qq], 0.0, m * sample.d_vbs[qq]};
            dq[2] = -(dq[0] + dq[1] + dq[3]);
            for (int column = 0; column < 4; ++column) {
                int position = stamp.slot[terminal][column];
                if (position < 0) continue;
                out.g[position] += di[column];
                out.c[position] += dq[column];
            }
        }
    }
}

bool Simulator::newton(Eigen::VectorXd& x, double time, double a0, const Eigen::VectorXd& history_rate,
                       double gmin, double source_scale, bool transient, Workspace& work, int& iterations,
                       std::string& reason) const {
    Evaluation& eval = work.eval;
    Eigen::VectorXd& residual = work.residual;
    Eigen::VectorXd& update = work.update;
    bool update_small = false;

    for (int iteration = 0; iteration < options_.max_newton; ++iteration) {
        // An iteration that can converge evaluates without the Jacobian, which it then needs only on a miss
        bool can_converge = iteration > 0 && update_small;
        evaluate(x, time, source_scale, eval, true, !can_converge);
        ++iterations;

        // Residual of each row: static plus charging current, or the branch equation
        residual = eval.f;
        bool residual_small = true;
        for (int row = 0; row < free_nodes_; ++row) {
            double charging = 0;
            if (transient) charging = a0 * eval.q[row] + history_rate[row];
            double gmin_current = gmin * x[row];
            residual[row] += charging + gmin_current;
            double largest = std::max({eval.scale[row], std::abs(charging), std::abs(gmin_current)});
            if (!residual_converged(residual[row], largest, options_)) residual_small = false;
        }
        for (auto& branch : branches_) {
            double drop = std::abs(branch.ohms * x[branch.row]);
            // Rounding of the node voltages sets the floor here, far below any real drop
            if (std::abs(residual[branch.row]) > options_.reltol * drop + 1e-6 * options_.vntol)
                residual_small = false;
        }

        if (iteration > 0 && update_small && residual_small) {
            if (eval.outside)
                throw SolverError("converged bias lies outside the device table: " + eval.outside_what);
            return true;
        }

        // Jacobian: static conductance plus a0 times the charge derivatives
        if (!eval.jacobian) evaluate(x, time, source_scale, eval, true, true);
        double* values = work.jacobian.valuePtr();
        for (Eigen::Index k = 0; k < work.jacobian.nonZeros(); ++k)
            values[k] = eval.g[k] + (transient ? a0 * eval.c[k] : 0.0);
        if (gmin > 0)
            for (int row = 0; row < free_nodes_; ++row) values[diagonal_slot_[row]] += gmin;

        // Factorise and solve for the update
        if (work.lu) {
            if (!work.lu->factorise(work.jacobian)) {
                reason = work.lu->failure() + " of " + circuit_name() + " at t=" + format_number(time);
                int column = work.lu->singular_column();
                if (column >= 0) reason += " in the column of " + unknown_name(column);
                return false;
            }
            update = -residual;
            work.lu->solve(update);
        }
        if (!update.allFinite()) {
            reason = "update is not a number";
            return false;
        }

        // Limit each node's trial step, and judge the update against the node
        update_small = true;
        for (int row = 0; row < unknowns_; ++row) {
            double step = update[row];
            if (row < free_nodes_) {
                step = std::clamp(step, -options_.step_limit, options_.step_limit);
                if (!voltage_update_converged(step, x[row], options_)) update_small = false;
            } else if (!current_update_converged(step, x[row], options_)) {
                update_small = false;
            }
            x[row] += step;
        }
    }
    reason = "no convergence in " + std::to_string(options_.max_newton) + " Newton iterations";
    return false;
}

Solution Simulator::dc(double time, const std::map<int, double>& guess) const {
    Workspace work(*this);
    Eigen::VectorXd zero = Eigen::VectorXd::Zero(unknowns_);

    // Start from the guess, mid-rail elsewhere
    double lowest = 0, highest = 0;
    for (auto& waveform : held_waveforms_) {
        lowest = std::min(lowest, waveform.at(time));
        highest = std::max(highest, waveform.at(time));
    }
    Eigen::VectorXd start = Eigen::VectorXd::Zero(unknowns_);
    for (size_t node = 0; node < unknown_of_node_.size(); ++node) {
        int row = unknown_of_node_[node];
        if (row < 0) continue;
        auto found = guess.find(static_cast<int>(node));
        start[row] = found != guess.end() ? found->second : 0.5 * (lowest + highest);
    }

    Solution solution;
    solution.time = time;
    std::string reason;

    // Plain Newton
    Eigen::VectorXd x = start;
    if (newton(x, time, 0, zero, 0, 1, false, work, solution.newton_iterations, reason)) {
        solution.x = x;
        return solution;
    }

    // Gmin stepping
    x = start;
    bool stepped = true;
    for (double gmin = 1e-3; gmin >= 1e-12 * 0.999; gmin /= 10) {
        if (!newton(x, time, 0, zero, gmin, 1, false, work, solution.newton_iterations, reason)) {
            stepped = false;
            break;
        }
    }
    if (stepped && newton(x, time, 0, zero, 0, 1, false, work, solution.newton_iterations, reason)) {
        solution.x = x;
        solution.path = DcPath::gmin_stepping;
        return solution;
    }

    // Source stepping
    x = Eigen::VectorXd::Zero(unknowns_);
    double scale = 0, increment = 0.1;
    int cuts = 0;
    if (!newton(x, time, 0, zero, 0, 0, false, work, solution.newton_iterations, reason))
        throw SolverError("DC point: no solution with the sources at zero (" + reason + ")");
    while (scale < 1.0) {
        double next = std::min(1.0, scale + increment);
        Eigen::VectorXd trial = x;
        if (newton(trial, time, 0, zero, 0, next, false, work, solution.newton_iterations, reason)) {
            x = trial;
            scale = next;
            increment = std::min(0.2, increment * 1.5);
        } else {
            increment *= 0.5;
            if (++cuts > options_.max_halvings)
                throw SolverError("DC point: source stepping stalled at " + format_number(scale) + " of the supply (" +
                                  reason + ")");
        }
    }
    solution.x = x;
    solution.path = DcPath::source_stepping;
    return solution;
}

std::vector<double> Simulator::held_static(const Solution& solution) const {
    Evaluation eval;
    evaluate(solution.x, solution.time, 1.0, eval, false, false);
    return eval.held_static;
}

Trace Simulator::transient(const Solution& start, const StopRule& stop) const {
    Workspace work(*this);
    Trace trace;
    trace.unknowns = unknowns_;
    trace.held = static_cast<int>(held_nodes_.size());

    // Breakpoints: every corner of every source after the start
    std::set<double> corners;
    for (auto& waveform : held_waveforms_)
        for (double corner : waveform.corners())
            if (corner > start.time) corners.insert(corner);
    std::vector<double> breakpoints(corners.begin(), corners.end());
    size_t next_break = 0;

    struct Point {
        double time;
        Eigen::VectorXd x, q;
        std::vector<double> held_charge;
        std::vector<double> delivered;     // charge out of each held node since the start
    };
    std::vector<Point> segment, spare;
    segment.reserve(4);
    spare.reserve(4);

    // Add a point to the segment, in the buffers of one that has left it
    auto add_point = [&](double point_time, const Eigen::VectorXd& state, const Evaluation& eval,
                         const std::vector<double>& charge_out) {
        if (segment.size() == 4) {
            std::rotate(segment.begin(), segment.begin() + 1, segment.end());
        } else if (!spare.empty()) {
            segment.push_back(std::move(spare.back()));
            spare.pop_back();
        } else {
            segment.emplace_back();
        }
        Point& point = segment.back();
        point.time = point_time;
        point.x = state;
        point.q = eval.q;
        point.held_charge = eval.held_charge;
        point.delivered = charge_out;
    };

    std::vector<double> integral(held_nodes_.size(), 0.0), increment(held_nodes_.size(), 0.0);
    auto record = [&](const Point& point, const Evaluation& eval, const std::vector<double>& held_current) {
        trace.time.push_back(point.time);
        trace.held_integral.insert(trace.held_integral.end(), integral.begin(), integral.end());
        trace.states.insert(trace.states.end(), point.x.data(), point.x.data() + unknowns_);
        trace.held_static.insert(trace.held_static.end(), eval.held_static.begin(), eval.held_static.end());
        trace.held_charge.insert(trace.held_charge.end(), eval.held_charge.begin(), eval.held_charge.end());
        trace.held_current.insert(trace.held_current.end(), held_current.begin(), held_current.end());
    };

    // First point: the DC solution
    {
        Evaluation& eval = work.eval;
        evaluate(start.x, start.time, 1.0, eval, false, false);
        add_point(start.time, start.x, eval, std::vector<double>(held_nodes_.size(), 0.0));
        record(segment.back(), eval, eval.held_static);
    }
    const std::vector<double> start_charge = segment.back().held_charge;
    std::vector<double> charge_scale(held_nodes_.size(), 0.0);
    for (size_t k = 0; k < held_nodes_.size(); ++k) charge_scale[k] = std::abs(start_charge[k]);

    double time = start.time;
    double step = options_.first_step;
    int cuts = 0;
    Eigen::VectorXd history(unknowns_), x(unknowns_);
    std::vector<double> candidate_increment(held_nodes_.size()), delivered(held_nodes_.size()),
        held_current(held_nodes_.size());

    while (true) {
        if (trace.steps >= options_.max_steps)
            throw SolverError("transient reached " + std::to_string(options_.max_steps) + " accepted steps at t=" +
                              format_number(time));

        // Land on the next breakpoint
        bool landing = false;
        if (next_break < breakpoints.size() && time + step >= breakpoints[next_break]) {
            step = breakpoints[next_break] - time;
            landing = true;
        }

        // BDF coefficients: backward Euler for two steps after a breakpoint, then BDF2
        int after = static_cast<int>(segment.size()) - 1;
        int order = after >= 2 ? 2 : 1;
        const Point& last = segment.back();
        double a0, a1, a2 = 0;
        if (order == 1) {
            a0 = 1.0 / step;
            a1 = -1.0 / step;
            history = a1 * last.q;
        } else {
            const Point& before = segment[segment.size() - 2];
            double h1 = step, h2 = last.time - before.time;
            a0 = (2 * h1 + h2) / (h1 * (h1 + h2));
            a1 = -(h1 + h2) / (h1 * h2);
            a2 = h1 / (h2 * (h1 + h2));
            history = a1 * last.q + a2 * before.q;
        }

        // Predict, then correct
        double next_time = landing ? breakpoints[next_break] : time + step;
        x = last.x;
        if (after >= 1) {
            const Point& before = segment[segment.size() - 2];
            x = last.x + (last.x - before.x) * (step / (last.time - before.time));
            for (int row = 0; row < free_nodes_; ++row)
                x[row] = last.x[row] + std::clamp(x[row] - last.x[row], -options_.step_limit, options_.step_limit);
        }
        std::string reason;
        if (!newton(x, next_time, a0, history, 0, 1, true, work, trace.newton_iterations, reason)) {
            ++trace.rejected;
            if (++cuts > options_.max_halvings)
                throw SolverError("transient: " + std::to_string(options_.max_halvings) + " step cuts at t=" +
                                  format_number(time) + " (" + reason + ")");
            step *= 0.5;
            continue;
        }

        // Charge out of each held node at the new point, by the integrator's own rule
        {
            const Evaluation& eval = work.eval;
            for (size_t k = 0; k < held_nodes_.size(); ++k) {
                double source = step * eval.held_static[k];
                if (order == 1) {
                    candidate_increment[k] = source;
                } else {
                    double h1 = step, h2 = last.time - segment[segment.size() - 2].time;
                    double b = h1 / (h1 + h2);
                    candidate_increment[k] = (source + b * (h1 / h2) * increment[k]) / (1 + b);
                }
                delivered[k] = integral[k] + candidate_increment[k] + eval.held_charge[k] - start_charge[k];
            }
        }

        // Truncation error from divided differences over the segment
        double error = 0;
        if (after >= 1) {
            auto divided2 = [](double t0, double x0, double t1, double x1, double t2, double x2) {
                return ((x2 - x1) / (t2 - t1) - (x1 - x0) / (t1 - t0)) / (t2 - t0);
            };
            const Point& p1 = segment[segment.size() - 1];
            const Point& p0 = segment[segment.size() - 2];
            const Point* pm = order == 2 ? &segment[segment.size() - 3] : nullptr;
            auto estimate = [&](double older_value, double before_value, double last_value, double value) {
                double newest = divided2(p0.time, before_value, p1.time, last_value, next_time, value);
                if (order == 1) return step * step * std::abs(newest);
                double older = divided2(pm->time, older_value, p0.time, before_value, p1.time, last_value);
                double third = (newest - older) / (next_time - pm->time);
                double h1 = step, h2 = p1.time - p0.time;
                return h1 * h1 * (h1 + h2) * (h1 + h2) / (2 * h1 + h2) * std::abs(third);
            };
            for (int row = 0; row < free_nodes_; ++row) {
                double tolerance =
                    options_.reltol * std::max(std::abs(x[row]), std::abs(p1.x[row])) + options_.vntol;
                error = std::max(error, estimate(pm ? pm->x[row] : 0.0, p0.x[row], p1.x[row], x[row]) / tolerance);
            }

            // Judge the charge out of each held node too, against the largest charge it has held.
            // A rail's charge swings far more than it finally delivers (321 aC against 15 aC for
            // INVx5_SL falling at 0.80 V), so node voltages alone let the supply charge drift by 5 aC.
            for (size_t k = 0; k < held_nodes_.size(); ++k) {
                double tolerance = options_.reltol * charge_scale[k] + options_.chgtol;
                double older = pm ? pm->delivered[k] : 0.0;
                error = std::max(error, estimate(older, p0.delivered[k], p1.delivered[k], delivered[k]) / tolerance);
            }
            if (error > 1.0) {
                ++trace.rejected;
                if (++cuts > options_.max_halvings)
                    throw SolverError("transient: " + std::to_string(options_.max_halvings) +
                                      " step cuts at t=" + format_number(time) + " (truncation error)");
                step *= std::clamp(0.9 * std::pow(error, -1.0 / (order + 1)), 0.1, 0.9);
                continue;
            }
        }

        // Accept
        Evaluation& eval = work.eval;
        for (size_t k = 0; k < held_nodes_.size(); ++k) {
            double rate = a0 * eval.held_charge[k] + a1 * last.held_charge[k];
            if (order == 2) rate += a2 * segment[segment.size() - 2].held_charge[k];
            held_current[k] = eval.held_static[k] + rate;
        }
        // Integrate each held node's static current by the same rule as the charges:
        // h S(n+1) = (1 + b) D(n) - b (h1 / h2) D(n-1) with b = h1 / (h1 + h2)
        for (size_t k = 0; k < held_nodes_.size(); ++k) {
            increment[k] = candidate_increment[k];
            integral[k] += increment[k];
            charge_scale[k] = std::max({charge_scale[k], std::abs(eval.held_charge[k]), std::abs(delivered[k])});
        }

        time = next_time;
        add_point(time, x, eval, delivered);
        ++trace.steps;
        cuts = 0;
        record(segment.back(), eval, held_current);

        if (landing) {
            for (auto point = segment.begin(); point + 1 != segment.end(); ++point) spare.push_back(std::move(*point));
            segment.erase(segment.begin(), segment.end() - 1);
            ++next_break;
            step = options_.first_step;
        } else {
            double growth = error > 0 ? 0.9 * std::pow(error, -1.0 / (order + 1)) : 2.0;
            step *= std::clamp(growth, 0.25, 2.0);
        }

        // Stop once every breakpoint is behind
        if (next_break >= breakpoints.size()) {
            StepView view{time,
                          [&](int node) {
                              int row = unknown_of_node_.at(node);
                              return row >= 0 ? x[row] : held_waveforms_[held_of_node_[node]].at(time);
                          },
                          [&](int held) { return held_current.at(held); }};
            if (stop(view)) break;
        }
    }
    return trace;
}

}  // namespace pifan::solver
