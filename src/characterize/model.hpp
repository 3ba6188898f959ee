// Characterised cell and library models
#pragma once

#include "characterize/bench.hpp"
#include "characterize/cell.hpp"

#include <nlohmann/json.hpp>

#include <map>
#include <string>
#include <vector>

namespace pifan::characterize {

// Table over input slew (index_1, ps) and output load (index_2, fF), row-major
struct Table2 {
    std::vector<double> index_1, index_2;
    std::vector<double> values;
    Table2() = default;
    Table2(std::vector<double> slews, std::vector<double> loads)
        : index_1(std::move(slews)), index_2(std::move(loads)), values(index_1.size() * index_2.size(), 0.0) {}
    double& at(size_t i, size_t j) { return values.at(i * index_2.size() + j); }
    double at(size_t i, size_t j) const { return values.at(i * index_2.size() + j); }
    // Bilinear interpolation as an STA tool reads the table; throws outside it
    double interpolate(double slew, double load) const;
};

struct ArcModel {
    Arc arc;
    Table2 cell_rise, cell_fall, rise_transition, fall_transition;   // ps
    Table2 rise_power, fall_power;                                   // fJ
};

// Smallest and largest of a set of values
struct Span {
    double low = 0, high = 0;
    int count = 0;
    void add(double value);
};

// One side state of an input edge at the cell's FO4 point. The written capacitance is the
// one at which OpenSTA's arrival at the pin (the driver's delay into four such capacitances)
// lies as far over or under the two-cell run's arrival, relatively, as OpenSTA's delay through
// both (the driver's delay and slew composed with the cell's own delay) lies under or over T_true.
struct StateCapacitance {
    std::string when;
    double load_ff = 0;                          // four times its own full charge over swing
    double capacitance_ff = 0;                   // written: the larger of through_ff and arrival_ff
    double through_ff = 0;                       // where the composition alone meets T_true
    double arrival_ff = 0;                       // where the driver's delay alone meets its arrival
    double c50_ff = 0;                           // charge by the input threshold over that share of the swing
    double full_ff = 0;                          // charge over the whole swing
    int rounds = 0;                              // of the load's fixed point
    double true_delay_ps = 0;                    // driver input to cell output in the two-cell run
    double true_driver_delay_ps = 0;             // driver input to the pin in the same run
    double driver_delay_ps = 0, driver_slew_ps = 0, cell_delay_ps = 0;   // the composition at the written value
    int evaluations = 0;                         // of the composed delay
};

// One input edge of a pin. The written value is its largest side state at the FO4 point.
struct EdgeCapacitance {
    double slew_ps = 0;                          // the reference inverter's FO4 slew of this edge
    std::string driver;                          // the reference inverter, as the pin's driver
    double driver_input_slew_ps = 0;             // its FO4 slew of the edge that gives this one
    std::vector<StateCapacitance> states;
    StateCapacitance written;                    // the largest of the states
    Span grid_c50, grid_full;                    // fF, both charges over the characterisation grid
};

struct PinCapacitance {
    EdgeCapacitance rise, fall;
    EdgeCapacitance& edge(measure::Edge input_edge) { return input_edge == measure::Edge::rise ? rise : fall; }
    const EdgeCapacitance& edge(measure::Edge input_edge) const {
        return input_edge == measure::Edge::rise ? rise : fall;
    }
};

// The state with the largest capacitance; throws on an empty list or one that is not a number
StateCapacitance largest_state(const std::vector<StateCapacitance>& states);

struct CellModel {
    CellInfo info;
    double area = 0;                             // square microns
    std::vector<ArcModel> arcs;
    std::map<std::string, PinCapacitance> capacitance;
    std::vector<StateResult> states;             // leakage per input state
    double mean_leakage = 0;                     // pW
    nlohmann::json record;                       // run figures for the provenance record
};

struct Grid {
    std::vector<double> slews_ps, loads_ff;
};

// Every arc and edge at every grid point, and the DC states, on `workers` threads. With
// `timing_only` the runs end once the output settles and the power tables hold no number.
CellModel characterize_cell(const CellBench& bench, const Grid& grid, double area, int workers,
                            bool timing_only = false);

struct LibraryModel {
    std::string name;                            // pifan_tt_0p70v_25c_R
    std::string corner;
    double vdd = 0, temperature = 25;
    const kit::LibGroup* kit_header = nullptr;   // units and delay thresholds come from here
    std::string generator;                       // command line that made it
    std::string run_id;
    std::vector<CellModel> cells;
};

}  // namespace pifan::characterize
