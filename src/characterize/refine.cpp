// Grid refinement for the interpolation bound
#include "characterize/refine.hpp"

#include "characterize/midpoints.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

#include <algorithm>
#include <cmath>
#include <set>

namespace pifan::characterize {

namespace {

std::vector<double> dense_axis(const std::vector<double>& axis, int inserted) {
    std::vector<double> out;
    for (size_t i = 0; i + 1 < axis.size(); ++i)
        for (int k = 0; k <= inserted; ++k) out.push_back(axis[i] + (axis[i + 1] - axis[i]) * k / (inserted + 1));
    out.push_back(axis.back());
    return out;
}

// Positions of the picked values in the dense axis
std::vector<size_t> positions(const std::vector<double>& dense, const std::vector<double>& picked) {
    std::vector<size_t> out;
    for (double value : picked) {
        auto at = std::find_if(dense.begin(), dense.end(),
                               [&](double d) { return std::abs(d - value) <= 1e-9 * std::max(1.0, std::abs(value)); });
        if (at == dense.end()) throw Error("grid value " + format_number(value) + " is not on the dense grid");
        out.push_back(static_cast<size_t>(at - dense.begin()));
    }
    return out;
}

// Interval of the picked positions that holds dense position k (k strictly inside it)
int interval_of(const std::vector<size_t>& picked, size_t k) {
    for (size_t i = 0; i + 1 < picked.size(); ++i)
        if (picked[i] < k && k < picked[i + 1]) return static_cast<int>(i);
    return -1;
}

}  // namespace

Grid dense_grid(const Grid& start, int inserted) {
    if (inserted < 1) throw Error("a dense grid needs at least one point in each interval");
    return {dense_axis(start.slews_ps, inserted), dense_axis(start.loads_ff, inserted)};
}

Grid refine_grid(const std::vector<const Table2*>& dense, const Grid& start, std::vector<std::string>* log) {
    if (dense.empty()) throw Error("grid refinement needs at least one table");
    const auto& slews = dense[0]->index_1;
    const auto& loads = dense[0]->index_2;
    for (auto* table : dense)
        if (table->index_1 != slews || table->index_2 != loads) throw Error("dense tables on different grids");
    std::vector<size_t> rows = positions(slews, start.slews_ps), columns = positions(loads, start.loads_ff);
    if (rows.front() != 0 || rows.back() + 1 != slews.size() || columns.front() != 0 ||
        columns.back() + 1 != loads.size())
        throw Error("the start grid must span the dense grid");

    // Bilinear value on the picked points at dense point (k, l)
    auto interpolate = [&](const Table2& table, size_t k, size_t l) {
        size_t i = 0, j = 0;
        while (i + 2 < rows.size() && rows[i + 1] <= k) ++i;
        while (j + 2 < columns.size() && columns[j + 1] <= l) ++j;
        size_t r0 = rows[i], r1 = rows[i + 1], c0 = columns[j], c1 = columns[j + 1];
        double u = (slews[k] - slews[r0]) / (slews[r1] - slews[r0]);
        double v = (loads[l] - loads[c0]) / (loads[c1] - loads[c0]);
        return (1 - u) * (1 - v) * table.at(r0, c0) + u * (1 - v) * table.at(r1, c0) +
               (1 - u) * v * table.at(r0, c1) + u * v * table.at(r1, c1);
    };

    for (int round = 0; round < 1000; ++round) {
        std::set<int> slew_needs, load_needs;
        for (auto* table : dense)
            for (size_t k = 0; k < slews.size(); ++k)
                for (size_t l = 0; l < loads.size(); ++l) {
                    double exact = table->at(k, l);
                    if (std::abs(interpolate(*table, k, l) - exact) <= interpolation_bound(exact)) continue;
                    int row = interval_of(rows, k), column = interval_of(columns, l);
                    if (row >= 0 && column >= 0) {
                        // Inside a cell: split the axis whose own straight line misses more
                        size_t r0 = rows[row], r1 = rows[row + 1], c0 = columns[column], c1 = columns[column + 1];
                        double u = (slews[k] - slews[r0]) / (slews[r1] - slews[r0]);
                        double v = (loads[l] - loads[c0]) / (loads[c1] - loads[c0]);
                        double along_slew = std::abs((1 - u) * table->at(r0, l) + u * table->at(r1, l) - exact);
                        double along_load = std::abs((1 - v) * table->at(k, c0) + v * table->at(k, c1) - exact);
                        if (along_slew >= along_load)
                            slew_needs.insert(row);
                        else
                            load_needs.insert(column);
                    } else if (row >= 0) {
                        slew_needs.insert(row);
                    } else if (column >= 0) {
                        load_needs.insert(column);
                    }
                }
        if (slew_needs.empty() && load_needs.empty()) break;
        if (log) {
            std::string line = "round " + std::to_string(round + 1) + ": split";
            for (int i : slew_needs)
                line += " slew " + format_number(slews[rows[i]]) + ".." + format_number(slews[rows[i + 1]]);
            for (int j : load_needs)
                line += " load " + format_number(loads[columns[j]]) + ".." + format_number(loads[columns[j + 1]]);
            log->push_back(line);
        }

        // Insert the dense point nearest the middle of each interval that missed
        auto insert = [](std::vector<size_t>& picked, const std::set<int>& needs) {
            std::vector<size_t> added;
            for (int i : needs) {
                size_t low = picked[i], high = picked[i + 1];
                if (high - low >= 2) added.push_back((low + high) / 2);
            }
            picked.insert(picked.end(), added.begin(), added.end());
            std::sort(picked.begin(), picked.end());
            return !added.empty();
        };
        bool grew = insert(rows, slew_needs);
        grew = insert(columns, load_needs) || grew;
        if (!grew) break;
    }

    Grid grid;
    for (size_t k : rows) grid.slews_ps.push_back(slews[k]);
    for (size_t l : columns) grid.loads_ff.push_back(loads[l]);
    return grid;
}

Grid split_missed_centres(const Grid& grid, const std::vector<MidpointResult>& centres, std::vector<std::string>* log) {
    // The interval of an axis that holds a value strictly inside it
    auto interval = [](const std::vector<double>& axis, double value, const char* name) {
        for (size_t i = 0; i + 1 < axis.size(); ++i)
            if (axis[i] < value && value < axis[i + 1]) return i;
        throw Error(std::string("centre check: ") + name + " " + format_number(value) +
                    " lies inside no interval of the grid");
    };
    std::set<size_t> slew_splits, load_splits;
    for (const auto& centre : centres) {
        size_t i = interval(grid.slews_ps, centre.slew_ps, "slew");
        size_t j = interval(grid.loads_ff, centre.load_ff, "load");
        if (!(centre.ratio() > 1)) continue;
        bool new_slew = slew_splits.insert(i).second;
        bool new_load = load_splits.insert(j).second;
        if (log && (new_slew || new_load))
            log->push_back("centre " + centre.table + " " + centre.arc + " at " + format_number(centre.slew_ps) +
                           " ps, " + format_number(centre.load_ff) + " fF misses by " +
                           significant(std::abs(centre.table_ps - centre.simulated_ps), 3) + " ps over " +
                           significant(centre.bound_ps, 3) + " ps: split slew " + format_number(grid.slews_ps[i]) +
                           ".." + format_number(grid.slews_ps[i + 1]) + " and load " +
                           format_number(grid.loads_ff[j]) + ".." + format_number(grid.loads_ff[j + 1]));
    }
    auto split = [](const std::vector<double>& axis, const std::set<size_t>& at) {
        std::vector<double> out;
        for (size_t i = 0; i < axis.size(); ++i) {
            out.push_back(axis[i]);
            if (at.count(i)) out.push_back(0.5 * (axis[i] + axis[i + 1]));
        }
        return out;
    };
    return {split(grid.slews_ps, slew_splits), split(grid.loads_ff, load_splits)};
}

}  // namespace pifan::characterize
