// Sizer step: the configured chain sized in every mode for every flavour
#pragma once

#include "fit/model_flow.hpp"
#include "sizer/sizer.hpp"

#include <string>

namespace pifan::sizer {

// Reads configs/sizer.toml into a problem without its self-load; an unknown key or a
// garbled chain stops
Problem read_problem(const std::string& path);

// The file that the sizer writes for a problem, BUILD/sizer/STEM.json. STEM is the
// problem's `designs` key where it has one and its name otherwise, and must be a plain
// file name of letters, digits, '_' and '-'.
std::string designs_file(const std::string& build, const std::string& problem_path);

// The least-delay design and the three energy-limited designs of every flavour, with
// the chain model and the self-load ratio C_out / C_in of the configuration's corner,
// written to the problem's designs file (named by corner past tt, as designs.ss.json).
// Throws after writing when a mode of a flavour has no design, which the configured
// problem must have.
void size_chains(const fit::ModelRequest& request, const std::string& problem_path);

}  // namespace pifan::sizer
