// Input sets that switch together
#include "mis/switching.hpp"

#include "common/error.hpp"

#include <algorithm>
#include <cmath>
#include <set>

namespace pifan::mis {

using characterize::Arc;
using characterize::State;
using measure::Edge;

const char* reference_name(Reference reference) { return reference == Reference::later ? "later" : "earlier"; }

Reference parse_reference(const std::string& text) {
    if (text == "later") return Reference::later;
    if (text == "earlier") return Reference::earlier;
    throw Error("reference input '" + text + "' is neither later nor earlier");
}

std::string SwitchSet::key() const {
    std::string text;
    for (auto& input : inputs) text += (text.empty() ? "" : "_") + input;
    return text + "/" + measure::edge_name(input_edge);
}

std::string SwitchSet::label() const {
    std::string text;
    for (size_t k = 0; k < inputs.size(); ++k)
        text += (k == 0 ? "" : k + 1 == inputs.size() ? " and " : ", ") + inputs[k];
    return text + (input_edge == Edge::rise ? " rising" : " falling");
}

namespace {

// Output level with the inputs of `switched` at their end level and the rest of the set at the start
bool output_with(const characterize::OutputPin& output, const State& held, const std::vector<std::string>& inputs,
                 const std::vector<bool>& switched, bool start_level) {
    State state = held;
    for (size_t k = 0; k < inputs.size(); ++k) state[inputs[k]] = switched[k] ? !start_level : start_level;
    return output.function.eval(state);
}

const Arc& find_arc(const characterize::CellInfo& info, const std::string& input, const std::string& output,
                    const State& side) {
    for (auto& arc : info.arcs)
        if (arc.input == input && arc.output == output && arc.side == side) return arc;
    throw Error(info.name + " has no arc from " + input + " to " + output + " when " + characterize::when_text(side));
}

}  // namespace

SwitchSet describe_set(const characterize::CellInfo& info, const std::vector<std::string>& inputs, Edge input_edge) {
    if (inputs.size() < 2) throw Error(info.name + ": a set needs two inputs or more");
    if (info.outputs.size() != 1) throw Error(info.name + ": multiple-input switching needs a cell with one output");
    std::set<std::string> unique(inputs.begin(), inputs.end());
    if (unique.size() != inputs.size()) throw Error(info.name + ": an input is named twice in a set");
    std::vector<std::string> others;
    for (auto& input : inputs)
        if (std::find(info.inputs.begin(), info.inputs.end(), input) == info.inputs.end())
            throw Error(info.name + " has no input " + input);
    for (auto& input : info.inputs)
        if (!unique.count(input)) others.push_back(input);

    const auto& output = info.outputs[0];
    bool start_level = input_edge == Edge::fall;
    SwitchSet set;
    set.cell = info.name;
    set.output = output.name;
    set.inputs = inputs;
    set.input_edge = input_edge;

    // Held state: the first under which the set moves the output in one of the two ways
    bool found = false;
    for (auto& held : characterize::all_states(others)) {
        bool before = output_with(output, held, inputs, std::vector<bool>(inputs.size(), false), start_level);
        bool after = output_with(output, held, inputs, std::vector<bool>(inputs.size(), true), start_level);
        if (before == after) continue;
        bool needs_every = true, follows_any = true;
        for (size_t code = 1; code + 1 < (size_t(1) << inputs.size()); ++code) {
            std::vector<bool> switched(inputs.size());
            for (size_t k = 0; k < inputs.size(); ++k) switched[k] = (code >> k) & 1;
            bool level = output_with(output, held, inputs, switched, start_level);
            needs_every = needs_every && level == before;
            follows_any = follows_any && level == after;
        }
        if (!needs_every && !follows_any) continue;
        set.held = held;
        set.reference = needs_every ? Reference::later : Reference::earlier;
        set.output_edge = after ? Edge::rise : Edge::fall;
        found = true;
        break;
    }
    if (!found) throw Error(info.name + ": no state of the other inputs lets " + set.label() + " control " + output.name);

    // End arcs: with the later rule the other inputs of the set have switched already, with the
    // earlier rule they have not started
    bool others_level = set.reference == Reference::later ? !start_level : start_level;
    auto end_arc = [&](const std::string& reference) {
        State side = set.held;
        for (auto& input : inputs)
            if (input != reference) side[input] = others_level;
        return find_arc(info, reference, output.name, side);
    };
    bool later = set.reference == Reference::later;
    set.plus_arc = end_arc(later ? inputs.back() : inputs.front());
    set.minus_arc = end_arc(later ? inputs.front() : inputs.back());
    for (auto* arc : {&set.plus_arc, &set.minus_arc})
        if (arc->output_edge(input_edge) != set.output_edge)
            throw Error(info.name + ": the arc from " + arc->input + " when " + arc->when() +
                        " gives the other output edge than " + set.label());
    return set;
}

std::vector<double> crossing_offsets(size_t count, double skew) {
    std::vector<double> offsets;
    for (size_t k = 0; k < count; ++k) offsets.push_back(static_cast<double>(k) * skew);
    return offsets;
}

size_t reference_input(const std::vector<double>& crossings, Reference reference) {
    if (crossings.empty()) throw Error("reference input: no crossing");
    size_t pick = 0;
    for (size_t k = 0; k < crossings.size(); ++k) {
        if (!std::isfinite(crossings[k])) throw Error("reference input: a crossing time is not a number");
        bool better = reference == Reference::later ? crossings[k] > crossings[pick] : crossings[k] < crossings[pick];
        if (better) pick = k;
    }
    return pick;
}

}  // namespace pifan::mis
