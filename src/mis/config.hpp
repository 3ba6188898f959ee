// Multiple-input switching configuration
#pragma once

#include "measure/measure.hpp"

#include <string>
#include <vector>

namespace pifan::mis {

struct CellSets {
    std::string cell;                                  // base name, as NAND2xp33
    std::vector<std::vector<std::string>> sets;
    std::vector<measure::Edge> edges;                  // input edges
};

// A point of the proof named on its own, in the flavour and set given
struct ProofCase {
    std::string cell, flavour;
    std::vector<std::string> inputs;
    measure::Edge edge = measure::Edge::rise;
    double slew = 0, load = 0, skew = 0;               // seconds, farads, seconds
    bool skew_in_range = false;                        // skew is a share of the set's S there, not seconds
};

struct MisConfig {
    std::string path;
    std::string corner = "tt";
    double vdd = 0.7;
    std::vector<std::string> flavours;
    int skew_samples = 21;
    std::vector<CellSets> cells;
    std::vector<std::pair<double, double>> held_out_points;   // slew, load in seconds and farads
    std::vector<double> held_out_fractions;                    // skew over S, each within -1 to 1
    std::vector<ProofCase> cases;

    // Keeps the named cells and flavours alone; a name that the configuration lacks fails
    void keep(const std::vector<std::string>& cells, const std::vector<std::string>& flavours);
};

// Reads the configuration; an unknown key, a missing list, an edge other than rise or fall,
// a held-out fraction that the skew samples hold or a case of a cell, flavour or set that
// the configuration lacks stops. A case gives its skew in ps (skew_ps) or as a share of S at its
// slew and load (skew_fraction, within -1 to 1), and not both.
MisConfig read_mis_config(const std::string& path);

// Three points of a grid axis for the fit: both ends and the point nearest their geometric mean
std::vector<double> fit_points(const std::vector<double>& axis);

}  // namespace pifan::mis
