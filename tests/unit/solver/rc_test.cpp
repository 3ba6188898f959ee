// Solver on resistor and capacitor circuits
#include "measure/measure.hpp"
#include "solver/solver.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cmath>
#include <cstdio>

using namespace pifan;
using Catch::Approx;

namespace {

// in -R- out -C- ground
netlist::Circuit rc_circuit(double ohms, double farads) {
    netlist::Circuit circuit;
    int in = circuit.add_node("in"), out = circuit.add_node("out");
    circuit.resistors.push_back({"r1", in, out, ohms});
    circuit.capacitors.push_back({"c1", out, 0, farads});
    return circuit;
}

// Output of an RC driven by a ramp of duration T from 0 to 1 V
double rc_ramp_response(double t, double tau, double T) {
    if (t <= T) return (t - tau * (1 - std::exp(-t / tau))) / T;
    return 1 - (tau / T) * (std::exp(T / tau) - 1) * std::exp(-t / tau);
}

solver::StopRule stop_after(double end) {
    return [end](const solver::StepView& view) { return view.time >= end; };
}

}  // namespace

TEST_CASE("RC ramp response against its analytic answer", "[solver]") {
    std::puts("solver: RC ramp against the analytic answer");
    double ohms = 1e3, farads = 1e-12, tau = ohms * farads, T = 1e-9;
    auto circuit = rc_circuit(ohms, farads);
    solver::Simulator simulator(circuit, {}, {{"in", solver::Waveform::ramp(0, 1, 0, T)}});
    auto start = simulator.dc(0);
    REQUIRE(simulator.voltage(start, circuit.node("out")) == Approx(0).margin(1e-12));
    auto trace = simulator.transient(start, stop_after(8e-9));

    int out = circuit.node("out");
    double worst = 0;
    for (size_t step = 0; step < trace.points(); ++step) {
        double exact = rc_ramp_response(trace.time[step], tau, T);
        worst = std::max(worst, std::abs(simulator.voltage(trace, step, out) - exact));
    }
    std::printf("solver: worst error %.3g V over %d steps\n", worst, trace.steps);
    // Each step holds 1e-4 of the node voltage; the global error over some 90 steps stays within 1e-3 V
    CHECK(worst < 1e-3);

    // 50% crossing: solve the analytic answer by bisection
    std::vector<double> output;
    for (size_t step = 0; step < trace.points(); ++step) output.push_back(simulator.voltage(trace, step, out));
    auto crossing = measure::crossing(trace.time, output, 0.5, measure::Edge::rise);
    REQUIRE(crossing);
    double low = 0, high = 8e-9;
    for (int k = 0; k < 200; ++k) {
        double mid = 0.5 * (low + high);
        (rc_ramp_response(mid, tau, T) < 0.5 ? low : high) = mid;
    }
    CHECK(*crossing == Approx(low).epsilon(1e-4));
}

TEST_CASE("Supply energy of an ideal capacitor load by hand calculation", "[solver][energy]") {
    std::puts("solver: energy into a capacitor through a resistor");
    // A 1 V supply switched on in 1 fs charges 10 fF through 10 kohm. The supply
    // gives C V^2 = 10 fJ; half is left on the capacitor and half is lost in the
    // resistor, so the energy that is neither leakage nor C_L V (v_end - v_start) is zero.
    double ohms = 1e4, farads = 10e-15, volts = 1.0;
    auto circuit = rc_circuit(ohms, farads);
    solver::Simulator simulator(circuit, {}, {{"in", solver::Waveform::ramp(0, volts, 0, 1e-15)}});
    auto start = simulator.dc(0);
    auto trace = simulator.transient(start, stop_after(30 * ohms * farads));
    double delivered = trace.delivered_charge(simulator.held_index("in"));
    double v_end = simulator.voltage(trace, trace.points() - 1, circuit.node("out"));
    double supply_energy = volts * delivered;
    double internal = supply_energy - farads * volts * (v_end - 0.0);
    std::printf("solver: supply %.6g fJ, internal %.3g fJ\n", supply_energy * 1e15, internal * 1e15);
    CHECK(supply_energy == Approx(farads * volts * volts).epsilon(1e-6));
    CHECK(std::abs(internal) < 1e-6 * farads * volts * volts);
}

TEST_CASE("Delivered charge at every step follows C times the load's voltage", "[solver][energy]") {
    std::puts("solver: delivered charge step by step");
    // The ramp's source charges 1 pF through 1 kohm, so at each step it has delivered
    // C v_out, and its last entry is the whole-run figure
    double ohms = 1e3, farads = 1e-12;
    auto circuit = rc_circuit(ohms, farads);
    solver::Simulator simulator(circuit, {}, {{"in", solver::Waveform::ramp(0, 1, 0, 1e-9)}});
    auto trace = simulator.transient(simulator.dc(0), stop_after(4e-9));
    int in = simulator.held_index("in");
    auto charges = trace.delivered_charges(in);
    REQUIRE(charges.size() == trace.points());
    CHECK(charges.front() == 0.0);
    CHECK(charges.back() == trace.delivered_charge(in));
    double worst = 0;
    for (size_t step = 0; step < trace.points(); ++step)
        worst = std::max(worst, std::abs(charges[step] - farads * simulator.voltage(trace, step, circuit.node("out"))));
    std::printf("solver: worst charge error %.3g C over %zu points\n", worst, trace.points());
    CHECK(worst < 1e-9 * farads);
    CHECK_THROWS_AS(trace.delivered_charges(trace.held), Error);
    CHECK_THROWS_AS(trace.delivered_charges(-1), Error);
}

TEST_CASE("A 1e-5 ohm resistor gets its own current", "[solver]") {
    std::puts("solver: small resistor in series");
    // in -10k- mid -1e-5- out -1f- ground, and a 1 Mohm leak from out to ground
    netlist::Circuit circuit;
    int in = circuit.add_node("in"), mid = circuit.add_node("mid"), out = circuit.add_node("out");
    circuit.resistors.push_back({"r1", in, mid, 1e4});
    circuit.resistors.push_back({"r2", mid, out, 1e-5});
    circuit.resistors.push_back({"r3", out, 0, 1e6});
    circuit.capacitors.push_back({"c1", out, 0, 1e-15});
    solver::Simulator simulator(circuit, {}, {{"in", solver::Waveform::constant(0.7)}});
    REQUIRE(simulator.unknowns() == 3);
    auto solution = simulator.dc(0);
    double current = 0.7 / (1e4 + 1e-5 + 1e6);
    CHECK(solution.x[2] == Approx(current).epsilon(1e-9));
    CHECK(simulator.voltage(solution, out) == Approx(current * 1e6).epsilon(1e-9));
    CHECK(simulator.voltage(solution, mid) - simulator.voltage(solution, out) == Approx(current * 1e-5).epsilon(1e-3));
}

TEST_CASE("Newton judgements just past each tolerance", "[solver][limits]") {
    solver::Options options;
    // residual: 1e-4 of the largest current plus 1 pA
    double largest = 1e-6, limit = 1e-4 * largest + 1e-12;
    CHECK(solver::residual_converged(limit * 0.999, largest, options));
    CHECK_FALSE(solver::residual_converged(limit * 1.001, largest, options));
    CHECK_FALSE(solver::residual_converged(-limit * 1.001, largest, options));
    // voltage update: 1e-4 of the node voltage plus 1 uV
    double volts = 0.7, step = 1e-4 * volts + 1e-6;
    CHECK(solver::voltage_update_converged(step * 0.999, volts, options));
    CHECK_FALSE(solver::voltage_update_converged(step * 1.001, volts, options));
    // current update: 1e-4 of the current plus 1 pA
    double amps = 17.7e-12, current_step = 1e-4 * amps + 1e-12;
    CHECK(solver::current_update_converged(current_step * 0.999, amps, options));
    CHECK_FALSE(solver::current_update_converged(current_step * 1.001, amps, options));
}

TEST_CASE("Step and Newton limits just past the count", "[solver][limits]") {
    std::puts("solver: limits by count");
    auto circuit = rc_circuit(1e3, 1e-12);
    auto run = [&](solver::Options options) {
        solver::Simulator simulator(circuit, {}, {{"in", solver::Waveform::ramp(0, 1, 0, 1e-9)}}, options);
        return simulator.transient(simulator.dc(0), stop_after(5e-9));
    };
    auto reference = run({});
    int needed = reference.steps;

    solver::Options exact;
    exact.max_steps = needed;
    CHECK(run(exact).steps == needed);
    solver::Options short_by_one;
    short_by_one.max_steps = needed - 1;
    CHECK_THROWS_AS(run(short_by_one), solver::SolverError);

    // A linear circuit converges on the second iteration, never on the first
    solver::Options two;
    two.max_newton = 2;
    CHECK_NOTHROW(run(two));
    solver::Options one;
    one.max_newton = 1;
    CHECK_THROWS_AS(run(one), solver::SolverError);
}

TEST_CASE("Step cuts at a time point just past the count", "[solver][limits]") {
    // in -1 ohm- out -1 fF- ground, the input ramping by 1 V in 1 ns and the first step
    // set to the whole ramp. Out follows the input within 1 fs. With three Newton
    // iterations a step converges only when out moves by at most one 0.1 V trial step,
    // so the step from t = 0 is cut four times, to 1/16 of the ramp (1/8 V > 0.1 V >= 1/16 V).
    auto circuit = rc_circuit(1.0, 1e-15);
    auto run = [&](int halvings) {
        solver::Options options;
        options.first_step = 1e-9;
        options.max_newton = 3;
        options.max_halvings = halvings;
        solver::Simulator simulator(circuit, {}, {{"in", solver::Waveform::ramp(0, 1, 0, 1e-9)}}, options);
        return simulator.transient(simulator.dc(0), stop_after(2e-9));
    };

    auto trace = run(4);
    std::printf("solver: with 4 step cuts allowed the first step is %.4g ps\n", trace.time[1] * 1e12);
    CHECK(trace.time[1] == Approx(1e-9 / 16).epsilon(1e-12));
    std::puts("solver: the same run with 3 step cuts allowed");
    CHECK_THROWS_WITH(run(3), Catch::Matchers::ContainsSubstring("3 step cuts at t=0"));
}

TEST_CASE("DC point by gmin stepping and by source stepping", "[solver][limits]") {
    // in (1 V) -R1- out -R2- ground, Newton starting at mid-rail, 0.5 V. Four Newton
    // iterations move a node by at most two 0.1 V trial steps, so plain Newton fails
    // wherever the answer lies more than 0.2 V from the start.
    auto name = [](solver::DcPath path) {
        return path == solver::DcPath::newton ? "plain Newton"
               : path == solver::DcPath::gmin_stepping ? "gmin stepping" : "source stepping";
    };
    auto solve = [](double r1, double r2, int max_newton) {
        netlist::Circuit circuit;
        int in = circuit.add_node("in"), out = circuit.add_node("out");
        circuit.resistors.push_back({"r1", in, out, r1});
        circuit.resistors.push_back({"r2", out, 0, r2});
        solver::Options options;
        options.max_newton = max_newton;
        solver::Simulator simulator(circuit, {}, {{"in", solver::Waveform::constant(1.0)}}, options);
        auto solution = simulator.dc(0);
        return std::make_pair(solution.path, simulator.voltage(solution, out));
    };

    // 300 ohm over 1 kohm: out = 0.769 V. The first gmin of 1 mS holds out at 0.625 V and
    // 0.1 mS at 0.752 V, each within 0.2 V of the one before.
    auto [gmin_path, gmin_volts] = solve(300, 1e3, 4);
    std::printf("solver: 300 ohm over 1 kohm solved by %s at %.6f V\n", name(gmin_path), gmin_volts);
    CHECK(gmin_path == solver::DcPath::gmin_stepping);
    CHECK(gmin_volts == Approx(1e3 / 1.3e3).epsilon(1e-9));
    CHECK(solve(300, 1e3, 40).first == solver::DcPath::newton);

    // 10 kohm over 100 kohm: out = 0.909 V. The first gmin holds out at 0.090 V, 0.41 V from
    // the start, so gmin stepping fails too; source steps of at most 0.2 of the supply move
    // out by at most 0.18 V.
    auto [source_path, source_volts] = solve(1e4, 1e5, 4);
    std::printf("solver: 10 kohm over 100 kohm solved by %s at %.6f V\n", name(source_path), source_volts);
    CHECK(source_path == solver::DcPath::source_stepping);
    CHECK(source_volts == Approx(1e5 / 1.1e5).epsilon(1e-9));
    CHECK(solve(1e4, 1e5, 40).first == solver::DcPath::newton);
}

TEST_CASE("Garbled circuits stop", "[solver]") {
    netlist::Circuit circuit;
    int a = circuit.add_node("a");
    circuit.add_node("lonely");
    circuit.resistors.push_back({"r1", a, 0, 1e3});
    CHECK_THROWS(solver::Simulator(circuit, {}, {{"a", solver::Waveform::constant(1)}}));

    netlist::Circuit negative;
    int b = negative.add_node("b");
    negative.resistors.push_back({"r0", b, 0, -1.0});
    CHECK_THROWS(solver::Simulator(negative, {}, {{"b", solver::Waveform::constant(1)}}));

    netlist::Circuit twice = rc_circuit(1e3, 1e-12);
    CHECK_THROWS(solver::Simulator(twice, {}, {{"in", solver::Waveform::constant(1)}, {"in", solver::Waveform::constant(0)}}));
    CHECK_THROWS(solver::Simulator(twice, {}, {{"nowhere", solver::Waveform::constant(1)}}));
}

TEST_CASE("A quiet node behind 1e-5 ohm keeps its leakage exact", "[solver][limits]") {
    std::puts("solver: 17.7 pA through 1e-5 ohm");
    // VDD -1e-5- x -R- ground, where R draws 17.7 pA at 0.7 V like an off device. As
    // a plain conductance the resistor's current moves in steps of about 11 pA at
    // 0.7 V, so Newton cannot meet a 1 pA floor; with its own current unknown it can.
    netlist::Circuit circuit;
    int vdd = circuit.add_node("vdd"), x = circuit.add_node("x");
    double leak = 17.7e-12, load = 0.7 / leak;
    circuit.resistors.push_back({"r29", vdd, x, 1e-5});
    circuit.resistors.push_back({"roff", x, 0, load});
    solver::Held held{"vdd", solver::Waveform::constant(0.7)};

    solver::Simulator branch(circuit, {}, {held});
    auto solution = branch.dc(0);
    double current = branch.held_static(solution)[branch.held_index("vdd")];
    std::printf("solver: own current unknown gives %.6g pA\n", current * 1e12);
    CHECK(current == Approx(0.7 / (load + 1e-5)).epsilon(1e-9));

    solver::Options plain;
    plain.small_resistor = 0;
    solver::Simulator conductance(circuit, {}, {held}, plain);
    bool converged = true;
    double plain_current = 0;
    try {
        auto plain_solution = conductance.dc(0);
        plain_current = conductance.held_static(plain_solution)[conductance.held_index("vdd")];
    } catch (const solver::SolverError&) {
        converged = false;
    }
    std::printf("solver: as a conductance %s\n",
                converged ? ("gives " + std::to_string(plain_current * 1e12) + " pA").c_str() : "does not converge");
    CHECK((!converged || std::abs(plain_current - leak) > 1e-2 * leak));
}
