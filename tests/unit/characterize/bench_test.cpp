// Cells on the solver: DC states, function checks and edges
#include "characterize/bench.hpp"
#include "common/error.hpp"
#include "device/library.hpp"
#include "kit/kit.hpp"
#include "kit/liberty_reader.hpp"

#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <cstdlib>
#include <map>
#include <memory>

using namespace pifan;
using namespace pifan::characterize;

namespace {

// Kit netlist and Liberty of the R flavour, read once
struct KitR {
    kit::Kit kit = kit::Kit::open("asap7");
    const kit::Flavour& flavour = kit::flavour("R");
    const kit::Corner& corner = kit::corner("tt");
    netlist::Library netlist = netlist::read_spice_file(kit.netlist(flavour));
    std::map<std::string, kit::LibGroup> liberty;

    const kit::LibGroup& liberty_of(const std::string& cell) {
        std::string path = kit::liberty_file_of(kit, cell, flavour, corner);
        auto found = liberty.find(path);
        if (found == liberty.end()) found = liberty.emplace(path, kit::read_liberty(path)).first;
        return found->second;
    }
};

KitR& kit_r() {
    static KitR instance;
    return instance;
}

// The small tables that pifan writes into tests/cases, or the swept ones
const device::DeviceSet& tables(bool full) {
    static std::unique_ptr<device::DeviceSet> coarse, swept;
    auto& slot = full ? swept : coarse;
    if (!slot) {
        const char* folder = std::getenv("PIFAN_TABLES");
        std::string path = full ? (folder ? folder : "build/tables") : std::string(PIFAN_SOURCE_DIR) + "/tests/cases/device";
        slot = std::make_unique<device::DeviceSet>(device::load_flavour(path, kit_r().corner, kit_r().flavour));
    }
    return *slot;
}

CellBench bench_of(const std::string& base, double vdd, bool full, const std::string& function = "") {
    auto& k = kit_r();
    std::string cell = kit::cell_name(base, k.flavour);
    auto info = describe_cell(k.liberty_of(cell), cell);
    if (!function.empty()) info.outputs[0].function = kit::Function::parse(function);
    const auto& set = tables(full);
    return CellBench(k.netlist, info, {{k.flavour.nmos, &set.n}, {k.flavour.pmos, &set.p}}, vdd,
                     read_thresholds(k.liberty_of(cell)));
}

}  // namespace

TEST_CASE("Truth tables on the small tables agree with the kit Liberty", "[characterize][kit]") {
    for (auto base : {"INVx1", "NAND2xp33", "NOR3xp33", "MAJx2"}) {
        std::printf("function on the small tables: %s\n", base);
        auto bench = bench_of(base, 0.7, false);
        auto states = check_function(bench);
        CHECK(states.size() == (size_t(1) << bench.info().inputs.size()));
    }
}

TEST_CASE("A cell whose function disagrees with its Liberty stops the run", "[characterize][kit]") {
    // INVx1's transistors read as a buffer must fail at the first state, A=0
    auto bench = bench_of("INVx1", 0.7, false, "A");
    try {
        check_function(bench);
        FAIL("check_function accepted an inverter described as a buffer");
    } catch (const Error& error) {
        std::string text = error.what();
        CHECK(text.find("INVx1_ASAP7_75t_R") != std::string::npos);
        CHECK(text.find("A=0") != std::string::npos);
    }
}

TEST_CASE("NOR3xp33 and MAJx2 converge in DC and transient on the swept tables", "[characterize][tables]") {
    // NOR3xp33 holds a 1e-5 ohm resistor on Y and MAJx2 two of them
    for (auto base : {"NOR3xp33", "MAJx2"}) {
        auto bench = bench_of(base, 0.7, true);
        auto states = check_function(bench);
        std::printf("%s: %zu DC states converge\n", base, states.size());
        for (auto& arc : bench.info().arcs)
            for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
                auto result = bench.edge(arc, edge, 20e-12, 2.88e-15);
                std::printf("%s %s->%s [%s] %s: delay %.3f ps in %d steps\n", base, arc.input.c_str(),
                            arc.output.c_str(), arc.when().c_str(), measure::edge_name(edge), result.delay * 1e12,
                            result.steps);
                CHECK(result.delay > 0);
                CHECK(result.transition > 0);
            }
    }
}

TEST_CASE("The slowest INVx1 run at 0.45 V settles within the step count", "[characterize][tables]") {
    // Largest load and slowest input of the kit grid, at the lowest supply of the fits
    auto bench = bench_of("INVx1", 0.45, true);
    for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
        auto result = bench.edge(bench.info().arcs[0], edge, 320e-12, 46.08e-15);
        std::printf("INVx1 at 0.45 V, 320 ps, 46.08 fF, input %s: delay %.1f ps, end %.2f ns, %d steps\n",
                    measure::edge_name(edge), result.delay * 1e12, result.end_time * 1e9, result.steps);
        CHECK(result.steps < solver::Options{}.max_steps);
        CHECK(std::abs(result.output_end - (edge == measure::Edge::rise ? 0.0 : 0.45)) <= 1e-3 * 0.45);
    }
}

TEST_CASE("Truth tables of NAND2xp33 and NOR3xp33 in every flavour", "[characterize][tables]") {
    // Both cells hold a device with its drain on a rail and its source on Y, which sits at
    // vgs = vds = vbs = minus the supply when the output is at the other rail
    const char* folder = std::getenv("PIFAN_TABLES");
    auto kit = kit::Kit::open("asap7");
    const auto& corner = kit::corner("tt");
    for (auto flavour_name : {"R", "L", "SL"}) {
        const auto& flavour = kit::flavour(flavour_name);
        auto set = device::load_flavour(folder ? folder : "build/tables", corner, flavour);
        auto netlist = netlist::read_spice_file(kit.netlist(flavour));
        for (auto base : {"NAND2xp33", "NOR3xp33"}) {
            std::string cell = kit::cell_name(base, flavour);
            auto liberty = kit::read_liberty(kit::liberty_file_of(kit, cell, flavour, corner));
            CellBench bench(netlist, describe_cell(liberty, cell), {{flavour.nmos, &set.n}, {flavour.pmos, &set.p}},
                            0.7, read_thresholds(liberty));
            auto states = check_function(bench);
            std::printf("%s: %zu states agree with the kit Liberty\n", cell.c_str(), states.size());
            CHECK(states.size() == (size_t(1) << bench.info().inputs.size()));
        }
    }
}

TEST_CASE("Every arc of the release cells stays inside the tables at 0.80 V", "[characterize][tables]") {
    // The fastest input and the smallest load give the largest overshoot of internal
    // nodes (MAJx2 R rises about 0.25 V above VDD); a bias outside a table stops the run
    const char* folder = std::getenv("PIFAN_TABLES");
    auto kit = kit::Kit::open("asap7");
    const auto& corner = kit::corner("tt");
    const std::vector<std::string> cells{"INVxp33", "INVxp67", "INVx1", "INVx2", "INVx3", "INVx4", "INVx5", "INVx6",
                                         "INVx8", "INVx11", "INVx13", "NAND2xp33", "NOR3xp33", "AOI22xp5",
                                         "XOR2xp5", "MAJx2", "BUFx8"};
    for (auto flavour_name : {"R", "L", "SL"}) {
        const auto& flavour = kit::flavour(flavour_name);
        auto set = device::load_flavour(folder ? folder : "build/tables", corner, flavour);
        auto netlist = netlist::read_spice_file(kit.netlist(flavour));
        std::map<std::string, kit::LibGroup> liberty;
        int edges = 0;
        for (auto& base : cells) {
            std::string cell = kit::cell_name(base, flavour);
            std::string path = kit::liberty_file_of(kit, cell, flavour, corner);
            if (!liberty.count(path)) liberty.emplace(path, kit::read_liberty(path));
            auto info = describe_cell(liberty.at(path), cell);
            CellBench bench(netlist, info, {{flavour.nmos, &set.n}, {flavour.pmos, &set.p}}, 0.8,
                            read_thresholds(liberty.at(path)));
            for (auto& arc : info.arcs)
                for (auto edge : {measure::Edge::rise, measure::Edge::fall}) {
                    INFO(cell << " " << arc.input << " [" << arc.when() << "] " << measure::edge_name(edge));
                    CHECK_NOTHROW(bench.edge(arc, edge, 5e-12, info.loads_ff.front() * 1e-15));
                    ++edges;
                }
        }
        std::printf("%s: %d edges of the release cells at 0.80 V, 5 ps and the smallest load\n", flavour_name, edges);
    }
}

TEST_CASE("A made-up cell whose Liberty function disagrees with its netlist stops the check", "[characterize][tables]") {
    // MADEUPx1 is a NAND on nmos_rvt and pmos_rvt that its Liberty calls a NOR. Its
    // netlist and Liberty are read as the flow reads the kit's, and the check must stop
    // at the first state where the two differ.
    std::string cases = std::string(PIFAN_SOURCE_DIR) + "/tests/cases/characterize/";
    const char* folder = std::getenv("PIFAN_TABLES");
    const auto& flavour = kit::flavour("R");
    auto set = device::load_flavour(folder ? folder : "build/tables", kit::corner("tt"), flavour);
    auto netlist = netlist::read_spice_file(cases + "made_up.sp");
    auto liberty = kit::read_liberty(cases + "made_up.lib");
    solver::Models models{{flavour.nmos, &set.n}, {flavour.pmos, &set.p}};

    auto info = describe_cell(liberty, "MADEUPx1");
    CellBench bench(netlist, info, models, 0.7, read_thresholds(liberty));
    std::printf("function: MADEUPx1 against \"%s\"\n", info.outputs[0].function.text().c_str());
    try {
        check_function(bench);
        FAIL("check_function accepted a NAND described as a NOR");
    } catch (const Error& error) {
        std::printf("function: stopped with: %s\n", error.what());
        std::string text = error.what();
        CHECK(text.find("MADEUPx1") != std::string::npos);
        CHECK(text.find("A=0 B=1") != std::string::npos);
    }

    // Read as the NAND it is, every state agrees, so the stop came from the function
    info.outputs[0].function = kit::Function::parse("(!A) + (!B)");
    CellBench nand(netlist, info, models, 0.7, read_thresholds(liberty));
    CHECK(check_function(nand).size() == 4);
}

TEST_CASE("Fall energy of a Miller edge converges at the solver's own tolerance", "[characterize][tables]") {
    // INVx5_SL at 0.80 V, A rising in 20 ps into 5.76 fF: the supply gives back 321 aC of
    // gate charge and finally delivers about 15 aC, so a small error in the output's overshoot
    // moves the fall energy by several times the proof's floor of 0.001 fJ
    auto kit = kit::Kit::open("asap7");
    const auto& flavour = kit::flavour("SL");
    const auto& corner = kit::corner("tt");
    auto netlist = netlist::read_spice_file(kit.netlist(flavour));
    const char* folder = std::getenv("PIFAN_TABLES");
    auto set = device::load_flavour(folder ? folder : "build/tables", corner, flavour);
    std::string cell = kit::cell_name("INVx5", flavour);
    auto liberty = kit::read_liberty(kit::liberty_file_of(kit, cell, flavour, corner));
    auto info = describe_cell(liberty, cell);
    solver::Models models{{flavour.nmos, &set.n}, {flavour.pmos, &set.p}};
    solver::Options tight;
    tight.reltol = 1e-7;

    CellBench bench(netlist, info, models, 0.80, read_thresholds(liberty));
    CellBench reference(netlist, info, models, 0.80, read_thresholds(liberty), tight);
    auto edge = bench.edge(info.arcs.at(0), measure::Edge::rise, 20e-12, 5.76e-15);
    auto converged = reference.edge(info.arcs.at(0), measure::Edge::rise, 20e-12, 5.76e-15);
    std::printf("INVx5_SL fall energy at 0.80 V: %.4f aJ in %d steps, %.4f aJ in %d steps at reltol 1e-7\n",
                edge.energy * 1e18, edge.steps, converged.energy * 1e18, converged.steps);
    // Within the floor of pifan prove power's energy bound, 0.001 fJ
    CHECK(std::abs(edge.energy - converged.energy) < 1e-18);
    CHECK(std::abs(edge.delay - converged.delay) < 0.01e-12);
}
