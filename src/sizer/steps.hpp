// Sizer step: the configured chain sized in every mode for every flavour
#pragma once

#include "fit/model_flow.hpp"
#include "sizer/sizer.hpp"

#include <string>

namespace pifan::sizer {

// Reads configs/sizer.toml into a problem without its self-load; an unknown key or a
// garbled chain stops
Problem read_problem(const std::string& path);

// The least-delay design and the three energy-limited designs of every flavour, with
// the chain model of build/fit/chain_model.json and the self-load ratio C_out / C_in of
// build/fit/first_order.json, written to build/sizer/designs.json. Throws after writing
// when a mode of a flavour has no design, which the configured problem must have.
void size_chains(const fit::ModelRequest& request, const std::string& problem_path);

}  // namespace pifan::sizer
