// Chain model steps: the stage sweep and its fit, and the chain proof
#pragma once

#include "common/paths.hpp"
#include "fit/chain.hpp"
#include "fit/chain_model.hpp"
#include "fit/model_flow.hpp"

#include <string>
#include <vector>

namespace pifan::fit {

// A chain to prove and the supplies it runs at
struct ChainCase {
    Chain chain;
    std::vector<double> supplies;
};

// Reads configs/chains.toml; an unknown key, a missing list or a garbled chain stops
std::vector<ChainCase> read_chain_cases(const std::string& path);

// One-stage chains over the driver, own and load fanouts of the configuration on the
// solver at its corner, and the chain model of every flavour fitted to them, written to
// build/fit/chain_model.json (chain_model.ss.json at ss). Needs the FO4 supply law of the
// same corner's first-order fit.
void fit_chain_model(const ModelRequest& request);

// The fitted models of a flavour at a corner as build/fit holds them; each throws, naming
// the file, when the file or the flavour is missing or the file is of another corner
struct FittedFlavour {
    ChainModel chain;
    FanoutFit document;
    double self_load = 0;              // C_out / C_in of the reference inverter
    double input_capacitance = 0;      // farads, C_in of the reference inverter
};
FittedFlavour read_fitted(const Paths& paths, const std::string& corner, const std::string& flavour);

// A sized design's energy at a corner: E of the design with that corner's self-load and
// reference input capacitance, less stage 1's input, against V times the charge that the
// chain's own stages drew in the simulation
EnergyCheck design_energy(const FittedFlavour& fitted, const Chain& chain, double vdd, double chain_charge);

// The pending row of a chain or a sized design that misses its delay bound or, for a
// design, its energy bound, with the measured errors; empty when it passes. A chain is
// keyed plan:fit:chain_model/CORNER/FLAVOUR/CHAIN/SUPPLY and a design
// plan:sizer:design/CORNER/FLAVOUR/CHAIN.
std::string chain_miss_row(const std::string& corner, const std::string& flavour, const std::string& chain,
                           bool design, double vdd, const ChainCheck& delay, const EnergyCheck* energy,
                           const std::string& run);

// Every chain of the list in every flavour, and every design of the sizer's file in its
// own flavour and at its own supply, on the solver and in ngspice from one rendered deck at
// the configuration's corner, against that corner's chain model and the document's model.
// The designs may have been sized at another corner, as the tt designs timed at ss are. A
// sized design's energy is compared with the simulated supply charge too. False when the
// chain model misses ngspice by more than 10% on any chain, or a design's energy misses by
// more than 10%; each miss is written to build/reports/chain_misses.txt
// (chain_misses.ss.txt at ss).
bool prove_chain(const ModelRequest& request, const std::string& chains_path, const std::string& designs_path);

}  // namespace pifan::fit
