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
// solver, and the chain model of every flavour fitted to them, written to
// build/fit/chain_model.json. Needs the FO4 supply law of build/fit/first_order.json.
void fit_chain_model(const ModelRequest& request);

// The fitted models of a flavour as build/fit holds them; each throws, naming the file,
// when the file or the flavour is missing
struct FittedFlavour {
    ChainModel chain;
    FanoutFit document;
    double self_load = 0;              // C_out / C_in of the reference inverter
    double input_capacitance = 0;      // farads, C_in of the reference inverter
};
FittedFlavour read_fitted(const Paths& paths, const std::string& flavour);

// Every chain of the list in every flavour, and every design of the sizer's file in its
// own flavour and at its own supply, on the solver and in ngspice from one rendered deck,
// against the chain model and the document's model. A sized design's energy is compared
// with the simulated supply charge too. False when the chain model misses ngspice by
// more than 10% on any chain, or a design's energy misses by more than 10%.
bool prove_chain(const ModelRequest& request, const std::string& chains_path, const std::string& designs_path);

}  // namespace pifan::fit
