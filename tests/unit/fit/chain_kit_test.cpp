// Scaled inverters and chains on the kit netlist and the swept tables
#include "characterize/deck.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "device/library.hpp"
#include "fit/chain.hpp"
#include "kit/kit.hpp"
#include "measure/measure.hpp"
#include "netlist/netlist.hpp"
#include "spice/ngspice.hpp"

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <unistd.h>

using namespace pifan;
using Catch::Approx;

namespace {

namespace fs = std::filesystem;

struct Setup {
    kit::Kit kit = kit::Kit::open("asap7");
    const kit::Flavour& flavour = kit::flavour("R");
    const kit::Corner& corner = kit::corner("tt");
    netlist::Library netlist = netlist::read_spice_file(kit.netlist(flavour));
    device::DeviceSet tables = device::load_flavour(std::getenv("PIFAN_TABLES") ? std::getenv("PIFAN_TABLES") : "build/tables",
                                                    corner, flavour);
    solver::Models models() const { return {{flavour.nmos, &tables.n}, {flavour.pmos, &tables.p}}; }
};

Setup& setup() {
    static Setup instance;
    return instance;
}

std::string run_folder(const std::string& name) {
    return (fs::temp_directory_path() / ("pifan-test-chain-" + std::to_string(getpid())) / name).string();
}

// One inverter of three copies' size, or three copies side by side, into the same load
std::string write_deck(const std::string& folder, bool scaled) {
    auto& s = setup();
    fs::create_directories(folder);
    std::string cell = "invx1_asap7_75t_r";
    std::string cells = netlist::ngspice_text(s.netlist, {cell}, solver::Options{}.small_resistor);
    if (scaled)
        cells = netlist::ngspice_text(s.netlist, {cell}, solver::Options{}.small_resistor, netlist::Scale{3.0}, "_x3");
    write_file(folder + "/cells.sp", cells);
    std::string instances = scaled ? "x1 vss vdd in out " + cell + "_x3\n"
                                   : "x1 vss vdd in out " + cell + "\nx2 vss vdd in out " + cell + "\nx3 vss vdd in out " +
                                         cell + "\n";
    std::string deck = "* Pifan test: INVx1 at size 3, " + std::string(scaled ? "scaled" : "three copies") + "\n" +
                       ".include \"" + s.kit.model_card(s.corner) + "\"\n.include \"" +
                       fs::absolute(folder + "/cells.sp").string() + "\"\n.temp 25\n.options reltol=1e-5\n" +
                       "vvdd vdd 0 0.7\nvvss vss 0 0\nvin in 0 pwl(0 0 10p 0 35p 0.7)\n" + instances +
                       "cload out 0 6f\n.tran 1p 400p 0 1p\n"
                       ".meas tran t_fall trig v(in) val=0.35 rise=1 targ v(out) val=0.35 fall=1\n.end\n";
    write_file(folder + "/deck.sp", deck);
    return folder + "/deck.sp";
}

struct Result {
    double leakage = 0, output = 0;      // amps out of VDD, volts, at the DC point
    double delay = 0, input_charge = 0;  // seconds, coulombs out of the input source
};

Result solve(const std::string& path) {
    auto deck = characterize::read_deck(path);
    solver::Simulator simulator(deck.circuit, setup().models(), deck.held);
    int out = deck.circuit.node("out"), in = deck.circuit.node("in");
    auto start = simulator.dc(0);
    Result result;
    result.leakage = simulator.held_static(start)[simulator.held_index("vdd")];
    result.output = simulator.voltage(start, out);
    auto trace = simulator.transient(start, [](const solver::StepView& view) { return view.time >= 400e-12; });
    std::vector<double> vin, vout;
    for (size_t step = 0; step < trace.points(); ++step) {
        vin.push_back(simulator.voltage(trace, step, in));
        vout.push_back(simulator.voltage(trace, step, out));
    }
    auto t_in = measure::crossing(trace.time, vin, 0.35, measure::Edge::rise);
    auto t_out = measure::crossing(trace.time, vout, 0.35, measure::Edge::fall);
    REQUIRE(t_in);
    REQUIRE(t_out);
    result.delay = *t_out - *t_in;
    result.input_charge = trace.delivered_charge(simulator.held_index("in"));
    return result;
}

}  // namespace

TEST_CASE("An inverter at size 3 matches three parallel copies", "[fit][chain][tables]") {
    std::string folder = run_folder("scaled");
    auto scaled = solve(write_deck(folder + "/scaled", true));
    auto copies = solve(write_deck(folder + "/copies", false));
    std::printf("size 3: leakage %.6g A against %.6g A, delay %.6g ps against %.6g ps\n", scaled.leakage,
                copies.leakage, scaled.delay * 1e12, copies.delay * 1e12);
    CHECK(scaled.leakage == Approx(copies.leakage).epsilon(1e-6));
    CHECK(scaled.output == Approx(copies.output).epsilon(1e-9));
    CHECK(scaled.delay == Approx(copies.delay).epsilon(1e-4));

    // Input capacitance by charge over swing is three times one copy's
    CHECK(scaled.input_charge == Approx(copies.input_charge).epsilon(1e-4));
    auto& s = setup();
    auto one = netlist::flatten_cell(s.netlist, "invx1_asap7_75t_r");
    auto three = netlist::flatten_cell(s.netlist, "invx1_asap7_75t_r", netlist::Scale{3.0});
    double one_farads = 0, three_farads = 0;
    for (auto& capacitor : one.capacitors) one_farads += capacitor.farads;
    for (auto& capacitor : three.capacitors) three_farads += capacitor.farads;
    CHECK(three_farads == Approx(3 * one_farads).epsilon(1e-12));

    // ngspice reads the scaled text as it reads the copies
    std::printf("size 3: the same decks in ngspice\n");
    auto delay_of = [&](const std::string& path) {
        auto run = spice::run_ngspice(fs::path(path).parent_path().string(), "deck.sp", read_file(path), s.kit.osdi());
        return spice::read_printed(run.log_text, {"t_fall"})["t_fall"];
    };
    double spice_scaled = delay_of(folder + "/scaled/deck.sp"), spice_copies = delay_of(folder + "/copies/deck.sp");
    CHECK(spice_scaled == Approx(spice_copies).epsilon(1e-4));
    CHECK(spice_scaled == Approx(scaled.delay).epsilon(0.02));
}

TEST_CASE("ngspice scales the bsimcmg currents with a non-integer nfin", "[fit][chain][kit]") {
    auto& s = setup();
    std::string folder = run_folder("nfin");
    fs::create_directories(folder);
    std::string deck = "* Pifan test: nmos_rvt at nfin 1 and 2.5\n.include \"" + s.kit.model_card(s.corner) +
                       "\"\n.temp 25\nvd1 d1 0 0.7\nvd2 d2 0 0.7\nvg g 0 0.7\n"
                       "n1 d1 g 0 0 nmos_rvt l=20n nfin=1\nn2 d2 g 0 0 nmos_rvt l=20n nfin=2.5\n"
                       ".control\nop\nprint i(vd1) i(vd2)\n.endc\n.end\n";
    auto run = spice::run_ngspice(folder, "nfin.sp", deck, s.kit.osdi());
    auto printed = spice::read_printed(run.log_text, {"i(vd1)", "i(vd2)"});
    std::printf("nfin: %.6g A at 1 fin, %.6g A at 2.5 fins\n", printed["i(vd1)"], printed["i(vd2)"]);
    CHECK(printed["i(vd1)"] < -1e-5);
    CHECK(printed["i(vd2)"] == Approx(2.5 * printed["i(vd1)"]).epsilon(1e-5));
}

TEST_CASE("A chain deck runs the same on the solver and in ngspice", "[fit][chain][tables]") {
    auto& s = setup();
    fit::FanoutSetup fanout;
    fanout.kit = &s.kit;
    fanout.corner = s.corner;
    fanout.netlist = &s.netlist;
    fanout.cell = "INVx1_ASAP7_75t_R";
    fanout.models = s.models();
    fanout.decks = std::string(PIFAN_SOURCE_DIR) + "/decks";
    fit::Chain chain{"test_branch", 2.5, {1, 2.5}, {2}, 9, 1};
    std::string deck = fit::render_chain(fanout, chain, 0.7, run_folder("chain"));
    auto solver = fit::solve_chain(fanout, chain, deck, 0.7);
    auto ngspice = fit::spice_chain(fanout, chain, deck);
    std::printf("chain: solver %.4g ps, ngspice %.4g ps; chain charge %.4g fC against %.4g fC\n", solver.mean() * 1e12,
                ngspice.mean() * 1e12, solver.chain_charge * 1e15, ngspice.chain_charge * 1e15);
    CHECK(solver.stage_rise.size() == 2);
    CHECK(solver.rise == Approx(solver.stage_rise[0] + solver.stage_rise[1]).epsilon(1e-9));
    CHECK(solver.mean() == Approx(ngspice.mean()).epsilon(0.02));
    CHECK(solver.chain_charge == Approx(ngspice.chain_charge).epsilon(0.02));
    CHECK(solver.chain_charge > 0);
}
