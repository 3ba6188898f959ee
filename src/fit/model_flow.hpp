// First-order model flow: configuration and figures
#pragma once

#include "common/paths.hpp"
#include "common/provenance.hpp"
#include "fit/fanout.hpp"
#include "fit/first_order.hpp"

#include <nlohmann/json.hpp>

#include <string>
#include <vector>

namespace pifan::fit {

struct ModelConfig {
    std::string path;
    std::string reference = "INVx1";
    std::string corner = "tt";          // set from the flow configuration by at_corner
    std::vector<std::string> flavours;
    double nominal_vdd = 0.7;
    std::vector<double> fanouts, held_out_fanouts;
    int supply_fanout = 4;
    std::vector<double> supplies, held_out_supplies;
    // Chain model sweep: the driver's, the stage's own and its load's fanouts
    std::vector<double> chain_driver_fanouts, chain_fanouts, chain_load_fanouts;
    // The same sweep at other supplies, on one list for both fanouts and a load fanout of 1
    std::vector<double> chain_supplies, chain_supply_fanouts;
    double chain_neighbour_ratio = 8;    // largest ratio of a stage's fanout to its driver's, either way
};

struct ModelRequest {
    ModelConfig config;
    Paths paths;
    int jobs = 0;
    std::string generator;
};

// Reads configs/first_order.toml; an unknown key, a missing list or a held-out point
// that is also a training point stops
ModelConfig read_model_config(const std::string& path);

// The flavours that a run takes at a corner: those of the flow configuration, each of which
// the model configuration must hold. A corner that the kit does not have, a flavour that
// the model configuration does not hold and an empty list stop.
std::vector<std::string> flavours_at_corner(const std::vector<std::string>& held, const std::string& corner,
                                            const std::vector<std::string>& wanted, const std::string& path);

// The configuration at the corner and with the flavours of a flow configuration
ModelConfig at_corner(ModelConfig config, const std::string& corner, const std::vector<std::string>& flavours);

// Gamma beside C_out / C_in. Gamma is an effective figure that also holds the driver's
// slope, so it is reported beside the capacitance ratio and not held to it.
std::string gamma_text(double gamma, const InverterCapacitance& capacitance);

// Records the device table of every flavour's NMOS and PMOS at the corner as an upstream run
void record_tables(Provenance& record, const std::string& corner, const std::vector<std::string>& flavours,
                   const std::string& tables_folder);

}  // namespace pifan::fit
