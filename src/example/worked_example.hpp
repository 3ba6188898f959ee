// Worked inverter-chain example
#pragma once

#include "fit/chain_model.hpp"
#include "sizer/sizer.hpp"

#include <limits>
#include <string>
#include <vector>

namespace pifan::example {

// Why a printed figure differs from its exact value
enum class CauseKind { rounding, slip, omission, design, follows, unidentified };
const char* cause_name(CauseKind kind);

struct Cause {
    CauseKind kind = CauseKind::unidentified;
    std::string text;
};

struct Figure {
    std::string id;                    // unique, as "cg5" or "results.W.X4"
    std::string section;               // English heading of the document's section
    std::string name;                  // the document's label, as "C_g5"
    std::string label;                 // name and short section, unique
    std::string meaning;
    std::string printed;               // the document's text, decimal commas kept
    double printed_value = 0;
    int digits = 0;                    // decimals printed
    double recomputed = 0;             // the document's equations and inputs, evaluated exactly
    bool reproduces = false;
    std::vector<Cause> causes;         // empty when the figure reproduces

    // The value with the causes repeated (the document's own chain where no set of
    // them gives the printed figure), and what it is
    double alternative = std::numeric_limits<double>::quiet_NaN();
    std::string alternative_meaning;
    bool alternative_reproduces = false;
};

// True when value rounds to printed at the given decimals; a value exactly half a unit
// away counts, because either direction of rounding is then correct
bool rounds_to(double value, double printed, int digits);

// Reads "22,23", "2.1V", "+5%" or "-15.2%"; throws on text with no number
double parse_printed(const std::string& text, int* digits);

// Every figure that the document prints, in its order
std::vector<Figure> document_figures();

// The document's model and problem for the sizer, tp0 seconds a stage
fit::ChainModel document_model(double tp0);
sizer::Problem document_problem(bool branch_energy);

struct Solved {
    bool branch_energy = false;
    double tp0 = 1e-12;
    sizer::Problem problem;
    sizer::Design least;                // D_min and E_ref at 2.5 V
    sizer::Design sizes, supply, both;  // at the 30% energy cut
};

// The document's problem solved by the sizer with the document's model
Solved solve_document(bool branch_energy);

// Markdown sections at heading level 3: the printed figures against their recomputed
// values, the figures that do not reproduce by cause, and the sizer's designs
std::string worked_example_markdown(const std::vector<Figure>& figures, const Solved& document_formula,
                                    const Solved& branch_counted);

}  // namespace pifan::example
