// Input sets that switch together
#pragma once

#include "characterize/cell.hpp"
#include "measure/measure.hpp"

#include <string>
#include <vector>

namespace pifan::mis {

// Which input's crossing a delay is taken from: the later one where the output needs every
// input of the set, the earlier one where any input of the set moves it
enum class Reference { later, earlier };
const char* reference_name(Reference reference);
Reference parse_reference(const std::string& text);

// One set of inputs of one cell switching on one edge, the other inputs held
struct SwitchSet {
    std::string cell;                        // full name, as NAND2xp33_ASAP7_75t_R
    std::string output;
    std::vector<std::string> inputs;         // in the configuration's order
    measure::Edge input_edge = measure::Edge::rise;
    measure::Edge output_edge = measure::Edge::fall;
    characterize::State held;                // every input outside the set
    Reference reference = Reference::later;

    // The reference input's single-input arc at each end of the skew range: the minus end has
    // the last input of the set first, the plus end the first input first
    characterize::Arc minus_arc, plus_arc;

    std::string key() const;                 // A_B/fall
    std::string label() const;               // A and B falling
};

// The set on an input edge. The held state is the first of the other inputs' states, in
// the order of characterize::all_states, under which the set moves the output and the
// output either needs every input of the set or follows any one of them. Throws when no
// state does, or when an input is not the cell's or is named twice.
SwitchSet describe_set(const characterize::CellInfo& info, const std::vector<std::string>& inputs,
                       measure::Edge input_edge);

// Times of the set's 50% crossings after the first one's at a skew: input k crosses k times
// the skew after the first
std::vector<double> crossing_offsets(size_t count, double skew);

// Index of the reference among the inputs' crossing times: the latest for `later`, the
// earliest for `earlier`; of equal times the first. Throws on an empty list or a time that is
// not a number.
size_t reference_input(const std::vector<double>& crossings, Reference reference);

}  // namespace pifan::mis
