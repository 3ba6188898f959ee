// Device tables: terminal currents and charges of one fin, and their interpolation
#pragma once

#include <nlohmann/json.hpp>

#include <array>
#include <string>
#include <vector>

namespace pifan::device {

// Currents into each terminal (A) and terminal charges (C), for one fin
enum Quantity { kId = 0, kIg, kIs, kIb, kQg, kQd, kQs, kQb };
constexpr int kQuantities = 8;
const char* quantity_name(int quantity);

struct Axis {
    double start = 0;
    double step = 0;
    int count = 0;
    double value(int i) const { return start + step * i; }
    double end() const { return value(count - 1); }
};

struct Grid {
    Axis vgs, vds, vbs;
    size_t points() const { return size_t(vgs.count) * vds.count * vbs.count; }
};

// Table grid: vgs and vds -1.15..1.25 V in 10 mV, vbs -1.15..0.40 V in 50 mV
Grid standard_grid();

struct Sample {
    std::array<double, kQuantities> value{};
    std::array<double, kQuantities> d_vgs{}, d_vds{}, d_vbs{};
};

class OutsideTable : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A p device is stored with its voltages, currents and charges negated, so both
// types share one layout. `polarity` is +1 for n and -1 for p; values are always
// in the stored (n-like) frame.
class Table {
public:
    Table() = default;
    Table(Grid grid, std::string device, int polarity);

    const Grid& grid() const { return grid_; }
    const std::string& device() const { return device_; }
    int polarity() const { return polarity_; }

    double& at(int ivgs, int ivds, int ivbs, int quantity);
    double at(int ivgs, int ivds, int ivbs, int quantity) const;

    bool inside(double vgs, double vds, double vbs) const;

    // Separable Catmull-Rom cubic in all three axes, with partial derivatives.
    // Throws OutsideTable outside the grid.
    Sample eval(double vgs, double vds, double vbs) const;
    // The same, locating the bias once and returning false outside the grid
    bool eval(double vgs, double vds, double vbs, Sample& sample) const;
    // The values alone, equal to those of eval(), at about a third of its work
    bool eval_values(double vgs, double vds, double vbs, std::array<double, kQuantities>& values) const;
    // The same with the bias first clamped onto the grid (a Newton trial point)
    Sample eval_clamped(double vgs, double vds, double vbs) const;

    nlohmann::json provenance;           // the sweep's record, saved with the table

    void save(const std::string& path) const;
    static Table load(const std::string& path);

private:
    Grid grid_;
    std::string device_;
    int polarity_ = 1;
    std::vector<double> data_;           // [ivbs][ivgs][ivds][quantity]
};

}  // namespace pifan::device
