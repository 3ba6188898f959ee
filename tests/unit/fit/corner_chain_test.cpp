// Sized designs at a corner: their energy bound and the rows of the chains that miss
#include "fit/chain_steps.hpp"
#include "prove/pending.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdio>

using namespace pifan;
using namespace pifan::fit;
using Catch::Matchers::ContainsSubstring;

namespace {

// The sizing document's chain at its sizes-alone shape, in reference inverters
Chain design_chain() {
    Chain chain;
    chain.name = "sized_sizes";
    chain.driver_fanout = 4;
    chain.sizes = {1, 2, 6, 8, 40};
    chain.branching = {1, 5, 1, 3};
    chain.load = 128;
    return chain;
}

// Self-loads and reference input capacitances of two corners, made up for the test
FittedFlavour corner_fit(double self_load, double input_capacitance) {
    FittedFlavour fitted;
    fitted.self_load = self_load;
    fitted.input_capacitance = input_capacitance;
    return fitted;
}

}  // namespace

TEST_CASE("A design's energy at a corner is held to 10% with that corner's figures", "[fit][corner]") {
    std::puts("corner energy: just inside and just past 10% either way, with ss's and ff's figures");
    auto ss = corner_fit(0.80, 0.50e-15), ff = corner_fit(0.74, 0.62e-15);
    auto chain = design_chain();
    const double vdd = 0.7;
    double ss_model = chain_supply_capacitance(chain, ss.self_load) * ss.input_capacitance * vdd * vdd;

    // The simulated charge that puts the model at a given error against it
    auto charge_at = [&](double error) { return ss_model / (1 + error) / vdd; };
    for (double error : {0.0999, -0.0999}) {
        auto check = design_energy(ss, chain, vdd, charge_at(error));
        INFO("error " << check.error_percent() << "%");
        CHECK(check.model == ss_model);
        CHECK(check.passed());
    }
    for (double error : {0.1001, -0.1001}) {
        auto check = design_energy(ss, chain, vdd, charge_at(error));
        INFO("error " << check.error_percent() << "%");
        CHECK_FALSE(check.passed());
    }

    // The same simulation judged with the other corner's figures gives another verdict
    CHECK(design_energy(ss, chain, vdd, charge_at(0.05)).passed());
    CHECK_FALSE(design_energy(ff, chain, vdd, charge_at(0.05)).passed());

    // A failed or missing simulation never passes
    CHECK_FALSE(design_energy(ss, chain, vdd, 0.0).passed());
    CHECK_FALSE(design_energy(ss, chain, vdd, -charge_at(0.0)).passed());
}

TEST_CASE("A chain or design that misses at a corner gets a pending row with its error", "[fit][corner]") {
    std::puts("corner misses: rows of a chain and a design just past their bounds");
    ChainCheck inside{"swing_5_24", 109.99e-12, 100e-12}, past{"swing_5_24", 110.01e-12, 100e-12};
    ChainCheck below{"swing_5_24", 89.99e-12, 100e-12};
    CHECK(chain_miss_row("ss", "R", "swing_5_24", false, 0.45, inside, nullptr, "run") == "");

    std::string row = chain_miss_row("ss", "R", "swing_5_24", false, 0.45, past, nullptr, "prove-chain-case");
    CHECK_THAT(row, ContainsSubstring("plan:fit:chain_model/ss/R/swing_5_24/0p45v  "));
    CHECK_THAT(row, ContainsSubstring("110.01 ps against ngspice 100.00 ps, 10.01%"));
    CHECK_THAT(row, ContainsSubstring("(prove chain run prove-chain-case)"));
    CHECK_THAT(chain_miss_row("ss", "R", "swing_5_24", false, 0.45, below, nullptr, "run"),
               ContainsSubstring("-10.01%"));

    // A design's row is keyed by its flavour and mode, and carries both misses
    EnergyCheck energy_inside{1.0999e-15, 1e-15}, energy_past{1.1001e-15, 1e-15};
    CHECK(chain_miss_row("ff", "R", "sized_sizes", true, 0.7, inside, &energy_inside, "run") == "");
    row = chain_miss_row("ff", "R", "sized_sizes", true, 0.7, inside, &energy_past, "run");
    CHECK_THAT(row, ContainsSubstring("plan:sizer:design/ff/R/sized_sizes  "));
    CHECK_THAT(row, ContainsSubstring("energy 1.10 fJ against ngspice 1.00 fJ, 10.01%"));
    row = chain_miss_row("ff", "R", "sized_sizes", true, 0.7, past, &energy_past, "run");
    CHECK_THAT(row, ContainsSubstring("delay 110.01 ps"));
    CHECK_THAT(row, ContainsSubstring(", and the model's energy"));

    // A missing figure is a miss, and the rows parse as pending rows that hold no gate
    ChainCheck missing{"fanout_1", 30e-12, 0};
    row = chain_miss_row("ss", "R", "fanout_1", false, 0.7, missing, nullptr, "run") +
          chain_miss_row("ff", "R", "sized_both", true, 0.69, past, &energy_past, "run");
    auto rows = prove::parse_pending(row, "chain_misses.txt");
    REQUIRE(rows.size() == 2);
    for (auto& parsed : rows) CHECK(prove::gate_of(parsed.key) == "");
}
