// Worked inverter-chain example
#include "example/worked_example.hpp"

#include "common/error.hpp"

#include <algorithm>
#include <bitset>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <set>

namespace pifan::example {

namespace {

// The document's inputs
constexpr double kGamma = 1.11;
constexpr double kLoad = 128;
constexpr double kEffort = 1920;          // C_L times the branchings 5 and 3
constexpr double kVdd = 2.5;
constexpr double kVon = 0.5;
constexpr double kCut = 0.3;
constexpr double kTp0 = 1e-12;

const char* const kSolution = "Solution";
const char* const kSizes = "Gate size (W) optimization";
const char* const kSupply = "Supply voltage (Vdd) optimization";
const char* const kCombined = "Combined size and supply voltage (W-Vdd) optimization";
const char* const kConclusion = "Conclusion";
const char* const kResults = "Results for energy E(-30%)";

// Ways in which the document departs from its own equations
enum class Departure { first_term, last_fanout, fifteenth, unit_design };

// What a figure falls back on when no set of departures gives it
enum class Fallback { unidentified, slip, graph };

// Inputs of one evaluation, each exact or as printed, and the departures repeated
struct Reading {
    std::set<Departure> departures;
    std::map<std::string, double> inputs;
    bool has(Departure departure) const { return departures.count(departure) > 0; }
    double in(const std::string& id) const { return inputs.at(id); }
};

struct Definition {
    std::string id, section, name, meaning, printed;
    std::vector<std::string> inputs;
    std::vector<Departure> departures;
    std::function<double(const Reading&)> value;
    Fallback fallback = Fallback::unidentified;
};

std::string fixed(double value, int decimals) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    return buffer;
}

// Chain sized from one fanout f: x2 = f, x3 = f^2 / 5, x4 = f^3 / 5, x5 = f^4 / 15
double size_sum(double f, bool fifteenth) {
    double coefficient = fifteenth ? 0.07 : 1.0 / 15;
    return 1 + f + f * f / 5 + std::pow(f, 3) / 5 + coefficient * std::pow(f, 4);
}

// E / V^2 as the document writes it, (1 + gamma) sum x_i + C_L
double energy_bracket(double f, bool fifteenth) { return (1 + kGamma) * size_sum(f, fifteenth) + kLoad; }

double stage(double fanout) { return 1 + fanout / kGamma; }

// D / tp0 of the chain sized from f, whose last stage sees C_L / x5 = 1920 / f^4
double chain_bracket(double f, const Reading& reading) {
    double first = reading.has(Departure::first_term) ? stage(1) : stage(f);
    double last = reading.has(Departure::last_fanout) ? stage(f) : stage(kEffort / std::pow(f, 4));
    return first + 3 * stage(f) + last;
}

// D / tp0 of the least-delay design, every stage at f
double equal_bracket(double f, const Reading& reading) {
    return (reading.has(Departure::first_term) ? stage(1) : stage(f)) + 4 * stage(f);
}

double supply_factor(double vdd) { return vdd / (vdd - kVon); }

// Root of an increasing function between two bounds
double bisect(const std::function<double(double)>& function, double low, double high) {
    if (!(function(low) < 0) || !(function(high) > 0)) throw Error("worked example: a root is not bracketed");
    for (int step = 0; step < 200; ++step) {
        double middle = 0.5 * (low + high);
        (function(middle) < 0 ? low : high) = middle;
    }
    return 0.5 * (low + high);
}

// The fanout whose chain uses the given energy at 2.5 V
double fanout_for_energy(double energy, bool fifteenth) {
    return bisect([&](double f) { return kVdd * kVdd * energy_bracket(f, fifteenth) - energy; }, 0.1, 100);
}

// Rabaey's optimum fanout with self-loading, f ln f - f = gamma
double optimum_fanout(double gamma) {
    return bisect([&](double f) { return f * std::log(f) - f - gamma; }, std::exp(1.0), 100);
}

// Every figure of the document in its order, with the equation it comes from
std::vector<Definition> definitions() {
    std::vector<Definition> list;
    auto add = [&](const std::string& id, const std::string& section, const std::string& name,
                   const std::string& meaning, const std::string& printed, std::vector<std::string> inputs,
                   std::vector<Departure> departures, std::function<double(const Reading&)> value,
                   Fallback fallback = Fallback::unidentified) {
        list.push_back({id, section, name, meaning, printed, std::move(inputs), std::move(departures),
                        std::move(value), fallback});
    };
    using D = Departure;

    // Add the least delay and its energy
    add("f", kSolution, "f", "stage fanout of the least-delay design, (128 x 5 x 3)^(1/5)", "4.53", {}, {},
        [](const Reading&) { return std::pow(kEffort, 0.2); });
    add("cg5", kSolution, "C_g5", "size of stage 5, x4 f / 3", "28.04", {"cg4", "f"}, {},
        [](const Reading& r) { return r.in("cg4") * r.in("f") / 3; });
    add("cg4", kSolution, "C_g4", "size of stage 4, x3 f", "18.57", {"cg3", "f"}, {},
        [](const Reading& r) { return r.in("cg3") * r.in("f"); });
    add("cg3", kSolution, "C_g3", "size of stage 3, x2 f / 5", "4.1", {"cg2", "f"}, {},
        [](const Reading& r) { return r.in("cg2") * r.in("f") / 5; });
    add("cg2", kSolution, "C_g2", "size of stage 2, f", "4.53", {"f"}, {}, [](const Reading& r) { return r.in("f"); });
    add("dmin", kSolution, "D_min", "least delay over tp0, equation (3) with every stage at f", "22.23", {"f"},
        {D::first_term}, [](const Reading& r) { return equal_bracket(r.in("f"), r); });
    add("esum", kSolution, "energy sum", "E / V^2 = (1 + gamma) sum x_i + C_L of the least-delay design", "249.75",
        {"f"}, {D::fifteenth}, [](const Reading& r) { return energy_bracket(r.in("f"), r.has(D::fifteenth)); });
    add("e", kSolution, "E", "energy of the least-delay design at 2.5 V", "1561", {"esum"}, {},
        [](const Reading& r) { return kVdd * kVdd * r.in("esum"); });
    add("eref_sum", kSolution, "E_ref size sum", "sum x_i of the reference design, the least-delay design",
        "2.47", {}, {D::unit_design, D::fifteenth}, [](const Reading& r) {
            return size_sum(r.has(D::unit_design) ? 1.0 : std::pow(kEffort, 0.2), r.has(D::fifteenth));
        });
    add("eref", kSolution, "E_ref", "energy of the least-delay design at 2.5 V", "833.37", {},
        {D::unit_design, D::fifteenth},
        [](const Reading& r) {
            bool unit = r.has(D::unit_design);
            double self_load = unit ? 1.0 : kGamma, f = unit ? 1.0 : std::pow(kEffort, 0.2);
            return kVdd * kVdd * ((1 + self_load) * size_sum(f, r.has(D::fifteenth)) + kLoad);
        },
        Fallback::slip);
    add("e_cut", kSolution, "E'", "energy limit, 0.7 times the least-delay energy", "1092.7", {"e"}, {},
        [](const Reading& r) { return (1 - kCut) * r.in("e"); });

    // Add the sizes-only design
    add("f_w", kSizes, "f", "fanout whose chain meets E' at 2.5 V", "3.3", {"e_cut"}, {D::fifteenth},
        [](const Reading& r) { return fanout_for_energy(r.in("e_cut"), r.has(D::fifteenth)); });
    add("d_w", kSizes, "D_w", "delay over tp0 of the chain sized from that f", "17.79", {"f_w"},
        {D::first_term, D::last_fanout}, [](const Reading& r) { return chain_bracket(r.in("f_w"), r); });
    add("dp_w", kSizes, "DP_w", "delay penalty, 100 (D_w / D_min - 1)", "-20%", {"d_w", "dmin"}, {},
        [](const Reading& r) { return 100 * (r.in("d_w") / r.in("dmin") - 1); });

    // Add the supply-only design
    add("v_vdd", kSupply, "V_dd", "supply that meets E' with the least-delay sizes", "2.1V", {"e_cut", "esum"}, {},
        [](const Reading& r) { return std::sqrt(r.in("e_cut") / r.in("esum")); });
    add("d_vdd", kSupply, "D'_Vdd", "delay at that supply, V / (V - V_TE) times D_min", "29.17", {"v_vdd", "f"},
        {D::first_term},
        [](const Reading& r) { return supply_factor(r.in("v_vdd")) * equal_bracket(r.in("f"), r); });
    add("dp_vdd", kSupply, "DP_Vdd", "delay penalty, 100 (D'_Vdd / D'_min - 1)", "+5%", {"d_vdd", "dmin_v"}, {},
        [](const Reading& r) { return 100 * (r.in("d_vdd") / r.in("dmin_v") - 1); });
    add("dmin_v", kSupply, "D'_min", "least delay at 2.5 V on the same scale, 2.5 / 2 times D_min", "27.78", {"f"},
        {D::first_term}, [](const Reading& r) { return supply_factor(kVdd) * equal_bracket(r.in("f"), r); });

    // Add the combined design
    add("f_opt", kCombined, "f_opt", "optimum effective fanout at gamma = 1.11, f ln f - f = gamma", "3.55", {}, {},
        [](const Reading&) { return optimum_fanout(kGamma); }, Fallback::graph);
    add("v_both", kCombined, "V_dd", "supply that meets E' with the chain sized from f_opt", "2.43",
        {"e_cut", "f_opt"}, {D::fifteenth}, [](const Reading& r) {
            return std::sqrt(r.in("e_cut") / energy_bracket(r.in("f_opt"), r.has(D::fifteenth)));
        });
    add("k_both", kCombined, "V/(V - V_TE)", "supply factor of D_W-Vdd", "1.26", {"v_both"}, {},
        [](const Reading& r) { return supply_factor(r.in("v_both")); });
    add("b_both", kCombined, "stage sum", "D / tp0 at 2.5 V over V / (V - V_TE), chain sized from f_opt", "18.7",
        {"f_opt"}, {D::first_term, D::last_fanout}, [](const Reading& r) { return chain_bracket(r.in("f_opt"), r); });
    add("d_both", kCombined, "D_W-Vdd", "delay, the supply factor times the stage sum", "23.56",
        {"k_both", "b_both"}, {}, [](const Reading& r) { return r.in("k_both") * r.in("b_both"); });
    add("dp_both", kCombined, "DP_W-Vdd", "delay penalty, 100 (D_W-Vdd / D'_min - 1)", "-15.2%",
        {"d_both", "dmin_v"}, {}, [](const Reading& r) { return 100 * (r.in("d_both") / r.in("dmin_v") - 1); });

    // Add the note's design at f = 4
    add("f_note", kConclusion, "f", "fanout chosen in the note, an input", "4", {}, {},
        [](const Reading&) { return 4.0; });
    add("v_note", kConclusion, "V_dd", "supply that meets E' with the chain sized from f = 4", "2.28V",
        {"e_cut", "f_note"}, {D::fifteenth}, [](const Reading& r) {
            return std::sqrt(r.in("e_cut") / energy_bracket(r.in("f_note"), r.has(D::fifteenth)));
        });
    add("dp_note", kConclusion, "DP_W-Vdd", "delay penalty of that design against D'_min", "-7.74%",
        {"v_note", "f_note", "dmin_v"}, {D::first_term, D::last_fanout}, [](const Reading& r) {
            double delay = supply_factor(r.in("v_note")) * chain_bracket(r.in("f_note"), r);
            return 100 * (delay / r.in("dmin_v") - 1);
        });

    // Add the results table, its header and then one row a design
    add("results.dmin", kResults, "Dmin (tp0)", "least delay over tp0", "22,23", {"dmin"}, {},
        [](const Reading& r) { return r.in("dmin"); });
    add("results.eref", kResults, "Eref", "energy of the least-delay design", "833,37", {"eref"}, {},
        [](const Reading& r) { return r.in("eref"); });
    struct Row {
        std::string name, dp, vdd, f, x2, x3, x4, x5;
        std::string dp_id, vdd_id, f_id;
        bool least_sizes;
    };
    std::vector<Row> rows = {
        {"Reference", "0%", "2.5V", "4,53", "4,53", "4,1", "18,6", "28,04", "", "", "f", true},
        {"W", "-20", "2.5V", "3,3", "3,3", "2,2", "7,2", "8,3", "dp_w", "", "f_w", false},
        {"Vdd", "5", "2.1V", "4,53", "4,53", "4,1", "18,6", "28,04", "dp_vdd", "v_vdd", "f", true},
        {"W-Vdd1", "-15,2", "2,43", "3.55", "3.55", "2.52", "8.95", "11.12", "dp_both", "v_both", "f_opt", false},
        {"W-Vdd2", "-7,74", "2,28", "4", "4", "3,2", "12,8", "17,92", "dp_note", "v_note", "f_note", false},
    };
    for (const auto& row : rows) {
        std::string prefix = "results." + row.name + ".";
        auto copy = [&](const std::string& column, const std::string& printed, const std::string& from,
                        const std::string& meaning) {
            add(prefix + column, kResults, row.name + " / " + column, meaning, printed, {from}, {},
                [from](const Reading& r) { return r.in(from); });
        };
        auto constant = [&](const std::string& column, const std::string& printed, double value,
                            const std::string& meaning) {
            add(prefix + column, kResults, row.name + " / " + column, meaning, printed, {}, {},
                [value](const Reading&) { return value; });
        };
        if (row.dp_id.empty())
            constant("DP(%)", row.dp, 0, "delay penalty of the reference, zero by definition");
        else
            copy("DP(%)", row.dp, row.dp_id, "delay penalty");
        if (row.vdd_id.empty())
            constant("Vdd opt", row.vdd, kVdd, "supply, the nominal 2.5 V");
        else
            copy("Vdd opt", row.vdd, row.vdd_id, "supply");
        copy("f", row.f, row.f_id, "fanout");
        if (row.least_sizes) {
            copy("X2", row.x2, "cg2", "size of stage 2");
            copy("X3", row.x3, "cg3", "size of stage 3");
            copy("X4", row.x4, "cg4", "size of stage 4");
            copy("X5", row.x5, "cg5", "size of stage 5");
            continue;
        }
        std::string from = row.f_id;
        add(prefix + "X2", kResults, row.name + " / X2", "size of stage 2, f", row.x2, {from}, {},
            [from](const Reading& r) { return r.in(from); });
        add(prefix + "X3", kResults, row.name + " / X3", "size of stage 3, f^2 / 5", row.x3, {from}, {},
            [from](const Reading& r) { return std::pow(r.in(from), 2) / 5; });
        add(prefix + "X4", kResults, row.name + " / X4", "size of stage 4, f^3 / 5", row.x4, {from}, {},
            [from](const Reading& r) { return std::pow(r.in(from), 3) / 5; });
        add(prefix + "X5", kResults, row.name + " / X5", "size of stage 5, f^4 / 15", row.x5, {from}, {D::fifteenth},
            [from](const Reading& r) { return (r.has(D::fifteenth) ? 0.07 : 1.0 / 15) * std::pow(r.in(from), 4); });
    }
    return list;
}

std::string label_of(const Definition& definition) {
    const auto& section = definition.section;
    if (section == kSizes) return definition.name + " (a)";
    if (section == kSupply) return definition.name + " (b)";
    if (section == kCombined) return definition.name + " (c)";
    if (section == kConclusion) return definition.name + " (note)";
    if (section == kResults) return definition.name + " (results)";
    return definition.name + " (solution)";
}

Cause departure_cause(Departure departure) {
    switch (departure) {
        case Departure::first_term:
            return {CauseKind::slip, "stage 1 written as 1 + 1/gamma in place of 1 + f/gamma"};
        case Departure::last_fanout:
            return {CauseKind::omission,
                    "the last stage's fanout C_L / x5 = 1920 / f^4 left out, the stage written as 1 + f/gamma"};
        case Departure::fifteenth:
            return {CauseKind::rounding, "0.07 in place of 1/15 as the coefficient of f^4 in x5"};
        case Departure::unit_design:
            return {CauseKind::design, "computed for gamma = 1 and f = 1 in place of the least-delay design"};
    }
    return {};
}

const char* departure_phrase(Departure departure) {
    switch (departure) {
        case Departure::first_term:
            return "stage 1 as 1 + 1/gamma";
        case Departure::last_fanout:
            return "the last stage at f";
        case Departure::fifteenth:
            return "0.07 for 1/15";
        case Departure::unit_design:
            return "the design at gamma = 1, f = 1";
    }
    return "";
}

class Worksheet {
public:
    Worksheet() : definitions_(definitions()) {
        for (size_t k = 0; k < definitions_.size(); ++k) {
            if (!index_.emplace(definitions_[k].id, k).second)
                throw Error("worked example: figure " + definitions_[k].id + " is defined twice");
        }
        for (const auto& definition : definitions_)
            for (const auto& input : definition.inputs)
                if (!index_.count(input))
                    throw Error("worked example: figure " + definition.id + " reads an unknown figure " + input);
    }

    const std::vector<Definition>& all() const { return definitions_; }
    const Definition& at(const std::string& id) const { return definitions_[index_.at(id)]; }

    double printed(const std::string& id) const {
        int digits = 0;
        return parse_printed(at(id).printed, &digits);
    }

    bool reproduces(const std::string& id) {
        int digits = 0;
        double printed_value = parse_printed(at(id).printed, &digits);
        return rounds_to(exact(id), printed_value, digits);
    }

    double exact(const std::string& id) {
        auto found = exact_.find(id);
        if (found != exact_.end()) return found->second;
        if (!visiting_.insert(id).second) throw Error("worked example: figure " + id + " depends on itself");
        double value = evaluate(at(id), 0);
        visiting_.erase(id);
        exact_[id] = value;
        return value;
    }

    // Bits of the mask: the definition's departures, its inputs taken as printed, and
    // last the figure cut to its printed decimals in place of rounded
    double evaluate(const Definition& definition, unsigned mask) {
        Reading reading;
        size_t count = definition.departures.size();
        for (size_t k = 0; k < count; ++k)
            if (mask & (1u << k)) reading.departures.insert(definition.departures[k]);
        for (size_t k = 0; k < definition.inputs.size(); ++k) {
            const auto& input = definition.inputs[k];
            reading.inputs[input] = (mask & (1u << (count + k))) ? printed(input) : exact(input);
        }
        double value = definition.value(reading);
        if (!(mask & cut_bit(definition))) return value;
        int digits = 0;
        parse_printed(definition.printed, &digits);
        double scale = std::pow(10.0, digits);
        return std::trunc(value * scale) / scale;
    }

    static unsigned cut_bit(const Definition& definition) {
        return 1u << (definition.departures.size() + definition.inputs.size());
    }

private:
    std::vector<Definition> definitions_;
    std::map<std::string, size_t> index_;
    std::map<std::string, double> exact_;
    std::set<std::string> visiting_;
};

// The causes that a set of departures and printed inputs names
std::vector<Cause> causes_of(Worksheet& sheet, const Definition& definition, unsigned mask) {
    std::vector<Cause> causes;
    int printed_digits = 0;
    parse_printed(definition.printed, &printed_digits);
    if (mask & Worksheet::cut_bit(definition))
        causes.push_back({CauseKind::rounding, "cut to " + std::to_string(printed_digits) +
                                                   " decimals in place of rounded, " +
                                                   fixed(sheet.exact(definition.id), printed_digits + 3) +
                                                   " rounds to " +
                                                   fixed(sheet.exact(definition.id), printed_digits)});
    size_t count = definition.departures.size();
    for (size_t k = 0; k < count; ++k)
        if (mask & (1u << k)) causes.push_back(departure_cause(definition.departures[k]));
    for (size_t k = 0; k < definition.inputs.size(); ++k) {
        if (!(mask & (1u << (count + k)))) continue;
        const auto& input = sheet.at(definition.inputs[k]);
        if (sheet.reproduces(input.id)) {
            int digits = 0;
            parse_printed(input.printed, &digits);
            causes.push_back({CauseKind::rounding, label_of(input) + " taken as printed, " + input.printed +
                                                       " (exact " + fixed(sheet.exact(input.id), digits + 3) + ")"});
        } else {
            causes.push_back({CauseKind::follows, label_of(input) + " = " + input.printed + ", which does not reproduce"});
        }
    }
    return causes;
}

// The document's own chain in words: its departures and the inputs it takes as printed
std::string chain_phrase(const Worksheet& sheet, const Definition& definition) {
    std::vector<std::string> parts;
    for (auto departure : definition.departures) parts.push_back(departure_phrase(departure));
    for (const auto& input : definition.inputs) {
        const auto& source = sheet.at(input);
        int digits = 0;
        double value = parse_printed(source.printed, &digits);
        parts.push_back(source.name + " = " + fixed(value, digits));
    }
    std::string text;
    for (size_t k = 0; k < parts.size(); ++k)
        text += (k == 0 ? "" : k + 1 == parts.size() ? " and " : ", ") + parts[k];
    return text;
}

Figure make_figure(Worksheet& sheet, const Definition& definition) {
    Figure figure;
    figure.id = definition.id;
    figure.section = definition.section;
    figure.name = definition.name;
    figure.label = label_of(definition);
    figure.meaning = definition.meaning;
    figure.printed = definition.printed;
    figure.printed_value = parse_printed(definition.printed, &figure.digits);
    figure.recomputed = sheet.exact(definition.id);
    figure.reproduces = rounds_to(figure.recomputed, figure.printed_value, figure.digits);
    if (figure.reproduces) return figure;

    // Search the smallest set of departures, printed inputs and the cut that gives the figure
    unsigned count = static_cast<unsigned>(definition.departures.size() + definition.inputs.size() + 1);
    for (unsigned size = 1; size <= count; ++size)
        for (unsigned mask = 1; mask < (1u << count); ++mask) {
            if (std::bitset<32>(mask).count() != size) continue;
            double value = sheet.evaluate(definition, mask);
            if (!rounds_to(value, figure.printed_value, figure.digits)) continue;
            figure.causes = causes_of(sheet, definition, mask);
            figure.alternative = value;
            figure.alternative_meaning = "with these causes repeated";
            figure.alternative_reproduces = true;
            return figure;
        }

    // Fall back on the document's own chain when no set gives the figure
    double chain = sheet.evaluate(definition, Worksheet::cut_bit(definition) - 1);
    switch (definition.fallback) {
        case Fallback::graph: {
            double gamma = figure.printed_value * (std::log(figure.printed_value) - 1);
            figure.causes.push_back(
                {CauseKind::design, "read off a graph, whose curve f ln f - f = gamma gives " +
                                        fixed(figure.recomputed, 3) + " at gamma = 1.11 and passes " +
                                        figure.printed + " at gamma = " + fixed(gamma, 3)});
            figure.alternative = gamma;
            figure.alternative_meaning = "gamma at which the curve gives the printed fanout";
            break;
        }
        case Fallback::slip:
            for (auto departure : definition.departures) {
                auto cause = departure_cause(departure);
                if (cause.kind != CauseKind::rounding) figure.causes.push_back(cause);
            }
            figure.causes.push_back({CauseKind::slip, "the document's own product gives " +
                                                          fixed(chain, figure.digits + 3) + " (with " +
                                                          chain_phrase(sheet, definition) + "), printed as " +
                                                          figure.printed});
            figure.alternative = chain;
            figure.alternative_meaning = "the document's own chain";
            break;
        case Fallback::unidentified:
            figure.causes.push_back({CauseKind::unidentified,
                                     "no reading tried gives " + figure.printed + ", and the document's own chain, with " +
                                         chain_phrase(sheet, definition) + ", gives " +
                                         fixed(chain, figure.digits + 3)});
            figure.alternative = chain;
            figure.alternative_meaning = "the document's own chain";
            break;
    }
    return figure;
}

sizer::Design sized(const fit::ChainModel& model, const sizer::Problem& problem, sizer::Mode mode) {
    auto design = sizer::size_chain(model, problem, mode);
    if (!design.feasible)
        throw Error("worked example: the sizer found no " + std::string(sizer::mode_name(mode)) + " design: " +
                    design.note);
    return design;
}

std::string capitalised(std::string text) {
    if (!text.empty()) text[0] = static_cast<char>(std::toupper(static_cast<unsigned char>(text[0])));
    return text;
}

const char* cause_lead(CauseKind kind) {
    switch (kind) {
        case CauseKind::rounding:
            return "Rounding: ";
        case CauseKind::slip:
            return "Slip: ";
        case CauseKind::omission:
            return "Left out: ";
        case CauseKind::design:
            return "Different design: ";
        case CauseKind::follows:
            return "Follows from ";
        case CauseKind::unidentified:
            return "Not identified: ";
    }
    return "";
}

// Each cause as a sentence led by its kind, then the value with the causes repeated
std::string joined_causes(const Figure& figure) {
    std::string text;
    for (const auto& cause : figure.causes)
        text += std::string(text.empty() ? "" : " ") + cause_lead(cause.kind) + cause.text + ".";
    if (figure.alternative_reproduces)
        text += " Reproduces only with these repeated (" + fixed(figure.alternative, figure.digits + 3) + ").";
    return text;
}

}  // namespace

const char* cause_name(CauseKind kind) {
    switch (kind) {
        case CauseKind::rounding:
            return "rounding of an intermediate";
        case CauseKind::slip:
            return "arithmetic slip";
        case CauseKind::omission:
            return "term left out";
        case CauseKind::design:
            return "different design";
        case CauseKind::follows:
            return "follows from an earlier figure that does not reproduce";
        case CauseKind::unidentified:
            return "not identified";
    }
    return "?";
}

bool rounds_to(double value, double printed, int digits) {
    if (!std::isfinite(value) || !std::isfinite(printed) || digits < 0) return false;
    double half = 0.5 * std::pow(10.0, -digits);
    // A few ulps of slack, so that a value exactly on the half unit is not lost to the
    // binary form of the printed decimal
    double slack = 8 * std::numeric_limits<double>::epsilon() * std::max(std::abs(value), std::abs(printed));
    return std::abs(value - printed) <= half + slack;
}

double parse_printed(const std::string& text, int* digits) {
    std::string number;
    int decimals = -1;
    for (char c : text) {
        if (c == ',' || c == '.') {
            if (decimals >= 0) break;
            number += '.';
            decimals = 0;
        } else if (c >= '0' && c <= '9') {
            number += c;
            if (decimals >= 0) ++decimals;
        } else if ((c == '-' || c == '+') && number.empty()) {
            number += c;
        } else if (c != ' ') {
            break;
        }
    }
    bool has_digit = number.find_first_of("0123456789") != std::string::npos;
    if (!has_digit || decimals == 0) throw Error("worked example: no number in the printed text '" + text + "'");
    if (digits) *digits = decimals < 0 ? 0 : decimals;
    return std::stod(number);
}

std::vector<Figure> document_figures() {
    Worksheet sheet;
    std::vector<Figure> figures;
    for (const auto& definition : sheet.all()) figures.push_back(make_figure(sheet, definition));
    return figures;
}

fit::ChainModel document_model(double tp0) {
    fit::ChainModel model;
    model.fits = {{kVdd, {tp0, tp0 / kGamma, 0, 0}}};
    model.nominal_vdd = kVdd;
    model.supply.kd = 1e-12;
    model.supply.von = kVon;
    model.supply.alpha = 1;
    model.lowest_fanout = 1e-3;
    model.highest_fanout = 1e6;
    model.highest_ratio = 1e6;
    model.lowest_vdd = 0.6;
    model.highest_vdd = kVdd;
    return model;
}

sizer::Problem document_problem(bool branch_energy) {
    sizer::Problem problem;
    problem.name = branch_energy ? "worked_example_branches" : "worked_example";
    problem.stages = 5;
    problem.branching = {1, 5, 1, 3};
    // Stage 1 has no driver term in this model, so any driver fanout gives the same delay
    problem.driver_fanout = 1;
    problem.load = kLoad;
    problem.self_load = kGamma;
    problem.branch_energy = branch_energy;
    problem.reference_vdd = kVdd;
    problem.energy_cut = kCut;
    return problem;
}

Solved solve_document(bool branch_energy) {
    Solved solved;
    solved.branch_energy = branch_energy;
    solved.tp0 = kTp0;
    solved.problem = document_problem(branch_energy);
    auto model = document_model(kTp0);
    solved.least = sizer::least_delay(model, solved.problem);
    solved.sizes = sized(model, solved.problem, sizer::Mode::sizes);
    solved.supply = sized(model, solved.problem, sizer::Mode::supply);
    solved.both = sized(model, solved.problem, sizer::Mode::both);
    return solved;
}

std::string worked_example_markdown(const std::vector<Figure>& figures, const Solved& document_formula,
                                    const Solved& branch_counted) {
    std::string out;

    // Write every printed figure
    out += "### Printed figures against their recomputed values\n\n";
    out += "The Printed column holds the document's figures as it prints them, decimal commas included. The "
           "Recomputed column was computed here from the document's own equations and inputs with no rounded "
           "intermediate (f = 1920^(1/5), x5 = f^4 / 15, E' = 0.7 times the least-delay energy). A figure "
           "reproduces when its recomputed value rounds to the printed one at the printed number of decimals. "
           "For a figure that does not, the document's departures were evaluated in code, alone and then "
           "together, and the smallest set that gives the printed figure is named. The delays are in units of "
           "tp0.\n\n";
    out += "| Section | Figure | Printed | Recomputed | Reproduces | Cause |\n|---|---|---|---|---|---|\n";
    for (const auto& figure : figures) {
        out += "| " + figure.section + " | " + figure.name + ": " + figure.meaning + " | " + figure.printed + " | " +
               fixed(figure.recomputed, figure.digits + 2) + " | " + (figure.reproduces ? "yes" : "no") + " | " +
               joined_causes(figure) + " |\n";
    }

    // List the figures that do not reproduce, by cause
    out += "\n### Figures that do not reproduce\n\n";
    size_t failed = 0;
    for (const auto& figure : figures) failed += figure.reproduces ? 0 : 1;
    out += std::to_string(failed) + " of the " + std::to_string(figures.size()) +
           " printed figures do not reproduce. A figure with more than one cause is listed under each.\n\n";
    for (auto kind : {CauseKind::slip, CauseKind::omission, CauseKind::rounding, CauseKind::design,
                      CauseKind::follows, CauseKind::unidentified}) {
        std::vector<std::string> labels;
        for (const auto& figure : figures) {
            bool named = false;
            for (const auto& cause : figure.causes) named = named || cause.kind == kind;
            if (named) labels.push_back(figure.label + " " + figure.printed);
        }
        if (labels.empty()) continue;
        out += "- " + capitalised(cause_name(kind)) + " (" + std::to_string(labels.size()) + "): ";
        for (size_t k = 0; k < labels.size(); ++k) out += (k == 0 ? "" : ", ") + labels[k];
        out += "\n";
    }

    // Tabulate the sizer's designs
    out += "\n### The sizer's designs for the same problem\n\n";
    out += "These designs were computed here by the project's sizer with the document's model, tp0 (1 + f / "
           "gamma) a stage with gamma = 1.11, the supply law V / (V - 0.5), C_L = 128, branching 5 after stage 2 "
           "and 3 after stage 4, and E at most 0.7 times the energy of the least-delay design at 2.5 V. The "
           "document's energy formula leaves out the inputs of the off-path branch gates, sum (b_i - 1) "
           "x_(i+1), and the last four columns count them. D / tp0 is scaled by the supply law's ratio to its "
           "value at 2.5 V, while the document's primed delays carry V / (V - V_TE) itself, so a primed "
           "figure of the document is 1.25 times the figure here. E is in units of the first gate's input "
           "capacitance times V^2.\n\n";
    const char* columns[] = {"least delay", "sizes", "supply", "both"};
    out += "| |";
    for (const auto* solved : {&document_formula, &branch_counted})
        for (const char* column : columns)
            out += std::string(" ") + column + (solved->branch_energy ? ", branches counted" : ", document's E") + " |";
    out += "\n|---|";
    for (int k = 0; k < 8; ++k) out += "---|";
    out += "\n";
    auto line = [&](const std::string& name, const std::function<std::string(const sizer::Design&, double)>& cell) {
        out += "| " + name + " |";
        for (const auto* solved : {&document_formula, &branch_counted})
            for (const auto* design : {&solved->least, &solved->sizes, &solved->supply, &solved->both})
                out += " " + cell(*design, solved->tp0) + " |";
        out += "\n";
    };
    for (int stage_index = 1; stage_index < 5; ++stage_index)
        line("x" + std::to_string(stage_index + 1), [stage_index](const sizer::Design& design, double) {
            return stage_index < static_cast<int>(design.sizes.size()) ? fixed(design.sizes[stage_index], 3) : "";
        });
    line("V_dd (V)", [](const sizer::Design& design, double) { return fixed(design.vdd, 4); });
    line("D / tp0", [](const sizer::Design& design, double tp0) { return fixed(design.delay / tp0, 3); });
    line("E", [](const sizer::Design& design, double) { return fixed(design.energy, 2); });
    line("Delay penalty (%)", [](const sizer::Design& design, double) { return fixed(100 * design.penalty, 2); });
    return out;
}

}  // namespace pifan::example
