// Device tables
#include "device/table.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <zlib.h>

#include <algorithm>
#include <cmath>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <limits>
#include <sys/mman.h>

namespace pifan::device {

namespace {

constexpr const char* kMagic = "pifan-device-table";
constexpr int kFormat = 1;

// Slack on the axis ends, in steps, so that an end value computed in a
// different order still counts as inside
constexpr double kEdge = 1e-9;

// Four interpolation weights on the stencil base..base+3, and their derivatives
struct Weights {
    int base = 0;
    double value[4];
    double slope[4];
};

bool locate(const Axis& axis, double x, Weights& weights) {
    double u = (x - axis.start) / axis.step;
    if (!(u >= -kEdge && u <= axis.count - 1 + kEdge)) return false;

    int last = axis.count - 2;
    int i = std::min(std::max(static_cast<int>(std::floor(u)), 0), last);
    double t = std::min(std::max(u - i, 0.0), 1.0);
    double t2 = t * t, t3 = t2 * t;

    // Hermite basis and its slope in t
    double h00 = 2 * t3 - 3 * t2 + 1, h10 = t3 - 2 * t2 + t, h01 = -2 * t3 + 3 * t2, h11 = t3 - t2;
    double g00 = 6 * t2 - 6 * t, g10 = 3 * t2 - 4 * t + 1, g01 = -6 * t2 + 6 * t, g11 = 3 * t2 - 2 * t;

    // End intervals take the end slope of the quadratic through the three end points
    auto fill = [&](double* w, double a00, double a10, double a01, double a11) {
        if (i == 0) {
            w[0] = a00 - 1.5 * a10 - 0.5 * a11;
            w[1] = a01 + 2 * a10;
            w[2] = 0.5 * (a11 - a10);
            w[3] = 0;
        } else if (i == last) {
            w[0] = 0;
            w[1] = 0.5 * (a11 - a10);
            w[2] = a00 - 2 * a11;
            w[3] = a01 + 0.5 * a10 + 1.5 * a11;
        } else {
            w[0] = -0.5 * a10;
            w[1] = a00 - 0.5 * a11;
            w[2] = a01 + 0.5 * a10;
            w[3] = 0.5 * a11;
        }
    };
    fill(weights.value, h00, h10, h01, h11);
    fill(weights.slope, g00, g10, g01, g11);
    for (double& w : weights.slope) w /= axis.step;
    weights.base = i == 0 ? 0 : (i == last ? axis.count - 4 : i - 1);
    return true;
}

typedef double Pair __attribute__((vector_size(16)));

inline Pair load_pair(const double* p) {
    Pair pair;
    std::memcpy(&pair, p, sizeof pair);
    return pair;
}

inline void store_pair(double* p, Pair pair) { std::memcpy(p, &pair, sizeof pair); }

void check_axis(const Axis& axis, const char* name) {
    if (axis.count < 4 || !(axis.step > 0) || !std::isfinite(axis.start) || !std::isfinite(axis.step))
        throw Error(std::string("table axis ") + name + " needs at least 4 points and a positive step");
}

nlohmann::json axis_json(const Axis& axis) {
    return {{"start", axis.start}, {"step", axis.step}, {"count", axis.count}};
}

Axis axis_from(const nlohmann::json& json) {
    Axis axis;
    axis.start = json.at("start").get<double>();
    axis.step = json.at("step").get<double>();
    axis.count = json.at("count").get<int>();
    return axis;
}

std::string bias_text(double vgs, double vds, double vbs) {
    return "vgs=" + format_number(vgs) + " vds=" + format_number(vds) + " vbs=" + format_number(vbs);
}

uLong checksum(const std::vector<double>& data) {
    return crc32_z(crc32_z(0, Z_NULL, 0), reinterpret_cast<const Bytef*>(data.data()), data.size() * sizeof(double));
}

bool little_endian() {
    const uint16_t probe = 1;
    unsigned char first;
    std::memcpy(&first, &probe, 1);
    return first == 1;
}

}  // namespace

const char* quantity_name(int quantity) {
    static const char* const names[kQuantities] = {"id", "ig", "is", "ib", "qg", "qd", "qs", "qb"};
    if (quantity < 0 || quantity >= kQuantities) throw Error("no quantity " + std::to_string(quantity));
    return names[quantity];
}

Grid standard_grid() {
    Grid grid;
    grid.vgs = {-1.15, 0.01, 241};
    grid.vds = {-1.15, 0.01, 241};
    // vbs reaches 0.40 V because an internal node of MAJx2 rises about 0.1 V above
    // VDD when its stack is cut off and an input couples into it
    grid.vbs = {-1.15, 0.05, 32};
    return grid;
}

Table::Table(Grid grid, std::string device, int polarity)
    : grid_(grid), device_(std::move(device)), polarity_(polarity) {
    check_axis(grid_.vgs, "vgs");
    check_axis(grid_.vds, "vds");
    check_axis(grid_.vbs, "vbs");
    if (polarity_ != 1 && polarity_ != -1) throw Error("table polarity must be +1 or -1");
    if (device_.empty()) throw Error("table needs a device name");

    // Ask for huge pages before the first touch: evaluations jump about a table of
    // about 100 MB, and with small pages most of their time goes to TLB misses
    size_t count = grid_.points() * kQuantities;
    data_.reserve(count);
    size_t huge = size_t(2) << 20;
    uintptr_t begin = reinterpret_cast<uintptr_t>(data_.data());
    uintptr_t first = (begin + huge - 1) / huge * huge;
    uintptr_t last = (begin + count * sizeof(double)) / huge * huge;
    if (last > first) madvise(reinterpret_cast<void*>(first), last - first, MADV_HUGEPAGE);
    data_.assign(count, std::numeric_limits<double>::quiet_NaN());
}

// Offset of one entry, checked
static size_t entry(const Grid& grid, const std::string& device, int ivgs, int ivds, int ivbs, int quantity) {
    if (ivgs < 0 || ivgs >= grid.vgs.count || ivds < 0 || ivds >= grid.vds.count || ivbs < 0 ||
        ivbs >= grid.vbs.count || quantity < 0 || quantity >= kQuantities)
        throw Error("index outside the table of " + device);
    return ((size_t(ivbs) * grid.vgs.count + ivgs) * grid.vds.count + ivds) * kQuantities + quantity;
}

double& Table::at(int ivgs, int ivds, int ivbs, int quantity) {
    return data_[entry(grid_, device_, ivgs, ivds, ivbs, quantity)];
}

double Table::at(int ivgs, int ivds, int ivbs, int quantity) const {
    return data_[entry(grid_, device_, ivgs, ivds, ivbs, quantity)];
}

bool Table::inside(double vgs, double vds, double vbs) const {
    Weights unused;
    return locate(grid_.vgs, vgs, unused) && locate(grid_.vds, vds, unused) && locate(grid_.vbs, vbs, unused);
}

Sample Table::eval(double vgs, double vds, double vbs) const {
    Sample sample;
    if (!eval(vgs, vds, vbs, sample))
        throw OutsideTable("bias " + bias_text(vgs, vds, vbs) + " is outside the table of " + device_);
    return sample;
}

bool Table::eval(double vgs, double vds, double vbs, Sample& sample) const {
    Weights wg, wd, wb;
    if (!locate(grid_.vgs, vgs, wg) || !locate(grid_.vds, vds, wd) || !locate(grid_.vbs, vbs, wb)) return false;

    constexpr int Q = kQuantities;
    constexpr int L = Q / 2;
    const size_t row = size_t(grid_.vds.count) * Q;
    const size_t plane = size_t(grid_.vgs.count) * row;
    const double* origin = data_.data() + size_t(wb.base) * plane + size_t(wg.base) * row + size_t(wd.base) * Q;

    // Work on pairs of quantities, which the baseline x86-64 target does in one instruction
    Pair dv[4], ds[4];
    for (int c = 0; c < 4; ++c) {
        dv[c] = Pair{wd.value[c], wd.value[c]};
        ds[c] = Pair{wd.slope[c], wd.slope[c]};
    }
    Pair value[L] = {}, d_vbs[L] = {}, d_vgs[L] = {}, d_vds[L] = {};
    for (int b = 0; b < 4; ++b) {
        Pair value_b[L] = {}, d_vgs_b[L] = {}, d_vds_b[L] = {};
        for (int g = 0; g < 4; ++g) {
            // Reduce vds along contiguous memory, then vgs
            const double* p = origin + b * plane + g * row;
            Pair gv = Pair{wg.value[g], wg.value[g]}, gs = Pair{wg.slope[g], wg.slope[g]};
            for (int l = 0; l < L; ++l) {
                Pair p0 = load_pair(p + 2 * l), p1 = load_pair(p + Q + 2 * l), p2 = load_pair(p + 2 * Q + 2 * l),
                     p3 = load_pair(p + 3 * Q + 2 * l);
                Pair v = dv[0] * p0 + dv[1] * p1 + dv[2] * p2 + dv[3] * p3;
                Pair s = ds[0] * p0 + ds[1] * p1 + ds[2] * p2 + ds[3] * p3;
                value_b[l] += gv * v;
                d_vgs_b[l] += gs * v;
                d_vds_b[l] += gv * s;
            }
        }

        // Then vbs
        Pair bv = Pair{wb.value[b], wb.value[b]}, bs = Pair{wb.slope[b], wb.slope[b]};
        for (int l = 0; l < L; ++l) {
            value[l] += bv * value_b[l];
            d_vbs[l] += bs * value_b[l];
            d_vgs[l] += bv * d_vgs_b[l];
            d_vds[l] += bv * d_vds_b[l];
        }
    }

    for (int l = 0; l < L; ++l) {
        store_pair(sample.value.data() + 2 * l, value[l]);
        store_pair(sample.d_vgs.data() + 2 * l, d_vgs[l]);
        store_pair(sample.d_vds.data() + 2 * l, d_vds[l]);
        store_pair(sample.d_vbs.data() + 2 * l, d_vbs[l]);
    }
    return true;
}

bool Table::eval_values(double vgs, double vds, double vbs, std::array<double, kQuantities>& values) const {
    Weights wg, wd, wb;
    if (!locate(grid_.vgs, vgs, wg) || !locate(grid_.vds, vds, wd) || !locate(grid_.vbs, vbs, wb)) return false;

    // The value sums of eval() in the same order, so that both give the same bits
    constexpr int Q = kQuantities;
    constexpr int L = Q / 2;
    const size_t row = size_t(grid_.vds.count) * Q;
    const size_t plane = size_t(grid_.vgs.count) * row;
    const double* origin = data_.data() + size_t(wb.base) * plane + size_t(wg.base) * row + size_t(wd.base) * Q;
    Pair dv[4];
    for (int c = 0; c < 4; ++c) dv[c] = Pair{wd.value[c], wd.value[c]};
    Pair value[L] = {};
    for (int b = 0; b < 4; ++b) {
        Pair value_b[L] = {};
        for (int g = 0; g < 4; ++g) {
            const double* p = origin + b * plane + g * row;
            Pair gv = Pair{wg.value[g], wg.value[g]};
            for (int l = 0; l < L; ++l) {
                Pair p0 = load_pair(p + 2 * l), p1 = load_pair(p + Q + 2 * l), p2 = load_pair(p + 2 * Q + 2 * l),
                     p3 = load_pair(p + 3 * Q + 2 * l);
                Pair v = dv[0] * p0 + dv[1] * p1 + dv[2] * p2 + dv[3] * p3;
                value_b[l] += gv * v;
            }
        }
        Pair bv = Pair{wb.value[b], wb.value[b]};
        for (int l = 0; l < L; ++l) value[l] += bv * value_b[l];
    }
    for (int l = 0; l < L; ++l) store_pair(values.data() + 2 * l, value[l]);
    return true;
}

Sample Table::eval_clamped(double vgs, double vds, double vbs) const {
    auto clamp = [](const Axis& axis, double x) {
        if (std::isnan(x)) throw OutsideTable("bias is not a number");
        return std::min(std::max(x, axis.start), axis.end());
    };
    return eval(clamp(grid_.vgs, vgs), clamp(grid_.vds, vds), clamp(grid_.vbs, vbs));
}

// File layout: a magic line, one line of JSON, then the doubles in table order
void Table::save(const std::string& path) const {
    if (data_.empty()) throw Error("cannot save an empty table to " + path);
    if (!little_endian()) throw Error("tables are written little-endian only");
    for (size_t i = 0; i < data_.size(); ++i)
        if (!std::isfinite(data_[i]))
            throw Error("table of " + device_ + " has a value that is not finite at entry " + std::to_string(i));

    nlohmann::json header = {
        {"format", kFormat},
        {"device", device_},
        {"polarity", polarity_},
        {"grid", {{"vgs", axis_json(grid_.vgs)}, {"vds", axis_json(grid_.vds)}, {"vbs", axis_json(grid_.vbs)}}},
        {"layout", "vbs,vgs,vds,quantity"},
        {"quantities", nlohmann::json::array()},
        {"units", "A,C, one fin; p devices negated"},
        {"byte_order", "little"},
        {"payload_bytes", data_.size() * sizeof(double)},
        {"crc32", checksum(data_)},
        {"provenance", provenance},
    };
    for (int q = 0; q < kQuantities; ++q) header["quantities"].push_back(quantity_name(q));

    auto parent = std::filesystem::path(path).parent_path();
    if (!parent.empty()) std::filesystem::create_directories(parent);
    std::string partial = path + ".partial";
    {
        std::ofstream out(partial, std::ios::binary);
        if (!out) throw Error("cannot write " + path);
        out << kMagic << "\n" << header.dump() << "\n";
        out.write(reinterpret_cast<const char*>(data_.data()), std::streamsize(data_.size() * sizeof(double)));
        if (!out) throw Error("cannot write " + path);
    }
    std::filesystem::rename(partial, path);
}

Table Table::load(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read device table " + path);

    std::string magic, header_text;
    if (!std::getline(in, magic) || magic != kMagic) throw ParseError(path, 1, "not a device table");
    if (!std::getline(in, header_text)) throw ParseError(path, 2, "device table has no header");

    // Check the header
    Grid grid;
    std::string device;
    int polarity = 0;
    nlohmann::json provenance;
    size_t payload_bytes = 0;
    unsigned long crc = 0;
    try {
        auto header = nlohmann::json::parse(header_text);
        if (header.at("format").get<int>() != kFormat) throw ParseError(path, 2, "unknown table format");
        if (header.at("byte_order").get<std::string>() != "little" || !little_endian())
            throw ParseError(path, 2, "table byte order does not match this machine");
        auto quantities = header.at("quantities");
        if (!quantities.is_array() || quantities.size() != size_t(kQuantities))
            throw ParseError(path, 2, "table quantities are not the eight expected");
        for (int q = 0; q < kQuantities; ++q)
            if (quantities[q].get<std::string>() != quantity_name(q))
                throw ParseError(path, 2, "table quantity order differs");
        if (header.at("layout").get<std::string>() != "vbs,vgs,vds,quantity")
            throw ParseError(path, 2, "table layout differs");
        grid.vgs = axis_from(header.at("grid").at("vgs"));
        grid.vds = axis_from(header.at("grid").at("vds"));
        grid.vbs = axis_from(header.at("grid").at("vbs"));
        device = header.at("device").get<std::string>();
        polarity = header.at("polarity").get<int>();
        provenance = header.value("provenance", nlohmann::json());
        payload_bytes = header.at("payload_bytes").get<size_t>();
        crc = header.at("crc32").get<unsigned long>();
    } catch (const nlohmann::json::exception& error) {
        throw ParseError(path, 2, std::string("bad table header: ") + error.what());
    }
    for (const Axis* axis : {&grid.vgs, &grid.vds, &grid.vbs})
        if (axis->count < 4 || axis->count > 100000) throw ParseError(path, 2, "table axis count out of range");
    if (payload_bytes != grid.points() * kQuantities * sizeof(double))
        throw ParseError(path, 2, "payload size does not match the grid");

    // Check the size before allocating, so a damaged header cannot ask for any amount of memory
    size_t remaining = size_t(std::filesystem::file_size(path)) - size_t(in.tellg());
    if (remaining < payload_bytes)
        throw Error("device table " + path + " is truncated: " + std::to_string(remaining) + " of " +
                    std::to_string(payload_bytes) + " data bytes");
    if (remaining > payload_bytes) throw Error("device table " + path + " has bytes after its data");

    Table table;
    try {
        table = Table(grid, device, polarity);
    } catch (const Error& error) {
        throw ParseError(path, 2, error.what());
    }
    table.provenance = std::move(provenance);

    // Read the payload
    in.read(reinterpret_cast<char*>(table.data_.data()), std::streamsize(payload_bytes));
    if (size_t(in.gcount()) != payload_bytes) throw Error("device table " + path + " could not be read in full");
    if (checksum(table.data_) != crc) throw Error("device table " + path + " fails its CRC check");
    for (double value : table.data_)
        if (!std::isfinite(value)) throw Error("device table " + path + " holds a value that is not finite");
    return table;
}

}  // namespace pifan::device
