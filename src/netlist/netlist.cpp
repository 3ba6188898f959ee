// SPICE netlist reader and flattener
#include "netlist/netlist.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <filesystem>
#include <functional>
#include <optional>
#include <set>
#include <sstream>
#include <string_view>

namespace pifan::netlist {

namespace {

struct Token {
    std::string_view text;
    int line = 0;
};

// One element or dot-command after joining its + lines
struct Statement {
    std::vector<Token> tokens;
    int line = 0;
};

bool is_space(char c) {
    return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v';
}

std::string_view trim_view(std::string_view text) {
    size_t begin = 0, end = text.size();
    while (begin < end && is_space(text[begin])) ++begin;
    while (end > begin && is_space(text[end - 1])) --end;
    return text.substr(begin, end - begin);
}

// Cut a $ comment, which runs from a $ that starts a token to the end of the line
std::string_view strip_dollar(std::string_view line) {
    for (size_t i = 0; i < line.size(); ++i)
        if (line[i] == '$' && (i == 0 || is_space(line[i - 1]))) return line.substr(0, i);
    return line;
}

void append_tokens(std::string_view text, int line, std::vector<Token>& tokens) {
    size_t i = 0;
    while (i < text.size()) {
        while (i < text.size() && is_space(text[i])) ++i;
        size_t start = i;
        while (i < text.size() && !is_space(text[i])) ++i;
        if (i > start) tokens.push_back({text.substr(start, i - start), line});
    }
}

std::string first_word(std::string_view text) {
    size_t end = 0;
    while (end < text.size() && !is_space(text[end])) ++end;
    return lower(text.substr(0, end));
}

bool is_ground(const std::string& node) {
    return node == "0" || node == "gnd";
}

const std::set<std::string>& passed_in_deck() {
    static const std::set<std::string> commands{
        ".tran", ".dc", ".op", ".temp", ".option", ".options", ".save", ".meas", ".measure",
        ".print", ".param", ".global", ".ic", ".nodeset"};
    return commands;
}

class Reader {
public:
    Reader(Library& library, std::string file, bool deck)
        : library_(library), file_(std::move(file)), deck_(deck) {}

    void read(std::string_view text) {
        Statement pending;
        bool has_pending = false;
        bool in_control = false;
        int control_line = 0;
        int number = 0;
        size_t at = 0;

        auto flush = [&] {
            if (has_pending) statement(pending);
            has_pending = false;
        };

        while (at < text.size()) {
            size_t end = text.find('\n', at);
            if (end == std::string_view::npos) end = text.size();
            std::string_view raw = text.substr(at, end - at);
            at = end + 1;
            ++number;

            // Skip the title line of a deck
            if (deck_ && number == 1) continue;

            std::string_view line = trim_view(raw);

            // Pass over control blocks line by line, since their lines are not SPICE
            if (in_control) {
                if (first_word(line) == ".endc") in_control = false;
                continue;
            }

            line = trim_view(strip_dollar(line));
            if (line.empty() || line[0] == '*') continue;

            if (line[0] == '+') {
                if (!has_pending) throw ParseError(file_, number, "continuation line with nothing to continue");
                append_tokens(line.substr(1), number, pending.tokens);
                continue;
            }

            flush();
            std::string word = first_word(line);
            if (deck_ && word == ".control") {
                in_control = true;
                control_line = number;
                continue;
            }
            if (deck_ && word == ".end") break;
            if (deck_ && word == ".endc") throw ParseError(file_, number, ".endc with no .control");

            pending.tokens.clear();
            pending.line = number;
            append_tokens(line, number, pending.tokens);
            has_pending = true;
        }
        flush();

        if (in_control) throw ParseError(file_, control_line, ".control block is never closed by .endc");
        if (current_) {
            throw ParseError(file_, current_->where.line,
                             "subcircuit " + current_->name + " is never closed by .ends");
        }
    }

private:
    Library& library_;
    std::string file_;
    bool deck_;
    std::optional<Subckt> current_;

    [[noreturn]] void fail(int line, const std::string& what) const {
        throw ParseError(file_, line, what);
    }

    double number(const Token& token, const std::string& what) const {
        auto value = parse_spice_number(token.text);
        if (!value) fail(token.line, "bad number '" + std::string(token.text) + "' for " + what);
        return *value;
    }

    void statement(const Statement& s) {
        const auto& first = s.tokens.front();
        if (first.text[0] == '.') {
            command(s);
            return;
        }

        Element element;
        element.name = lower(first.text);
        element.where = {file_, s.line};
        char letter = element.name[0];
        switch (letter) {
            case 'x': read_instance(s, element); break;
            case 'm':
            case 'n': read_mosfet(s, element); break;
            case 'r':
            case 'c': read_passive(s, element); break;
            case 'v':
                read_source(s, element);
                // Outside a deck only a 0 V source inside a subcircuit may stand, as a short
                if (!deck_ && (!current_ || element.value != 0 || !element.pwl.empty()))
                    fail(s.line, "voltage source " + element.name + " outside a deck");
                break;
            default:
                fail(s.line, "unknown element '" + std::string(first.text) + "'");
        }

        if (current_)
            current_->elements.push_back(std::move(element));
        else
            library_.top.push_back(std::move(element));
    }

    void command(const Statement& s) {
        std::string word = lower(s.tokens.front().text);
        if (word == ".subckt") {
            open_subckt(s);
        } else if (word == ".ends") {
            close_subckt(s);
        } else if (word == ".model") {
            return;
        } else if (deck_ && word == ".include") {
            include(s);
        } else if (deck_ && passed_in_deck().count(word)) {
            return;
        } else {
            fail(s.line, "unknown command " + word);
        }
    }

    void open_subckt(const Statement& s) {
        if (current_) fail(s.line, ".subckt inside subcircuit " + current_->name);
        if (s.tokens.size() < 2) fail(s.line, ".subckt with no name");

        Subckt subckt;
        subckt.name = lower(s.tokens[1].text);
        subckt.where = {file_, s.line};
        std::set<std::string> seen;
        for (size_t i = 2; i < s.tokens.size(); ++i) {
            std::string pin = lower(s.tokens[i].text);
            if (pin.find('=') != std::string::npos || pin == "params:")
                fail(s.tokens[i].line, "subcircuit parameters are not read (" + pin + ")");
            if (!seen.insert(pin).second) fail(s.tokens[i].line, "pin " + pin + " given twice");
            subckt.pins.push_back(std::move(pin));
        }
        current_ = std::move(subckt);
    }

    void close_subckt(const Statement& s) {
        if (!current_) fail(s.line, ".ends with no .subckt");
        if (s.tokens.size() > 1 && lower(s.tokens[1].text) != current_->name)
            fail(s.line, ".ends " + lower(s.tokens[1].text) + " closes subcircuit " + current_->name);
        if (s.tokens.size() > 2) fail(s.line, "extra text after .ends");
        if (library_.subckts.count(current_->name)) {
            const auto& earlier = library_.subckts.at(current_->name).where;
            fail(current_->where.line, "subcircuit " + current_->name + " is also defined at " +
                                           earlier.file + ":" + std::to_string(earlier.line));
        }
        std::string name = current_->name;
        library_.subckts.emplace(name, std::move(*current_));
        current_.reset();
    }

    void include(const Statement& s) {
        if (current_) fail(s.line, ".include inside subcircuit " + current_->name);
        if (s.tokens.size() < 2) fail(s.line, ".include with no file");
        std::string path;
        for (size_t i = 1; i < s.tokens.size(); ++i) {
            if (i > 1) path += ' ';
            path += s.tokens[i].text;
        }
        if (path.size() >= 2 && (path.front() == '"' || path.front() == '\'')) {
            if (path.back() != path.front()) fail(s.line, "unbalanced quotes in .include");
            path = path.substr(1, path.size() - 2);
        }
        if (path.empty()) fail(s.line, ".include with no file");

        std::filesystem::path target(path);
        if (target.is_relative()) target = std::filesystem::path(file_).parent_path() / target;
        std::string text;
        try {
            text = read_file(target.string());
        } catch (const Error&) {
            fail(s.line, "cannot read included file " + target.string());
        }
        Reader(library_, target.string(), false).read(text);
    }

    void read_instance(const Statement& s, Element& element) {
        element.kind = 'x';
        if (s.tokens.size() < 2) fail(s.line, "instance " + element.name + " names no subcircuit");
        for (size_t i = 1; i < s.tokens.size(); ++i)
            if (s.tokens[i].text.find('=') != std::string_view::npos)
                fail(s.tokens[i].line, "instance parameters are not read (" + lower(s.tokens[i].text) + ")");
        for (size_t i = 1; i + 1 < s.tokens.size(); ++i) element.nodes.push_back(lower(s.tokens[i].text));
        element.reference = lower(s.tokens.back().text);
    }

    void read_mosfet(const Statement& s, Element& element) {
        element.kind = 'm';
        if (s.tokens.size() < 6) fail(s.line, "device " + element.name + " needs four nodes and a model");
        for (size_t i = 1; i <= 4; ++i) element.nodes.push_back(lower(s.tokens[i].text));
        element.reference = lower(s.tokens[5].text);
        if (element.reference.find('=') != std::string::npos)
            fail(s.line, "device " + element.name + " needs four nodes and a model");

        // Pair name=value, also written with spaces around the =
        const auto& tokens = s.tokens;
        size_t i = 6;
        while (i < tokens.size()) {
            std::string_view text = tokens[i].text;
            int line = tokens[i].line;
            std::string key;
            std::optional<Token> value;
            size_t equal = text.find('=');
            if (equal == std::string_view::npos) {
                if (i + 1 < tokens.size() && tokens[i + 1].text[0] == '=') {
                    key = lower(text);
                    std::string_view after = tokens[i + 1].text.substr(1);
                    if (!after.empty()) {
                        value = Token{after, tokens[i + 1].line};
                        i += 2;
                    } else if (i + 2 < tokens.size()) {
                        value = tokens[i + 2];
                        i += 3;
                    } else {
                        fail(line, "value missing for " + key);
                    }
                } else {
                    fail(line, "expected name=value, found '" + std::string(text) + "'");
                }
            } else {
                key = lower(text.substr(0, equal));
                std::string_view after = text.substr(equal + 1);
                if (!after.empty()) {
                    value = Token{after, line};
                    i += 1;
                } else if (i + 1 < tokens.size()) {
                    value = tokens[i + 1];
                    i += 2;
                } else {
                    fail(line, "value missing for " + key);
                }
            }
            if (key.empty()) fail(line, "parameter with no name");
            if (key != "l" && key != "w" && key != "nfin")
                fail(line, "device parameter " + key + " is not read");
            if (element.parameters.count(key)) fail(line, "parameter " + key + " given twice");
            element.parameters[key] = number(*value, key);
        }
    }

    void read_passive(const Statement& s, Element& element) {
        element.kind = element.name[0];
        if (s.tokens.size() < 4) fail(s.line, "value missing for " + element.name);
        if (s.tokens.size() > 4)
            fail(s.tokens[4].line, "unexpected '" + std::string(s.tokens[4].text) + "' after the value of " +
                                       element.name);
        element.nodes = {lower(s.tokens[1].text), lower(s.tokens[2].text)};
        element.value = number(s.tokens[3], element.name);
        if (element.kind == 'r' && !(element.value > 0))
            fail(s.tokens[3].line, "resistance of " + element.name + " is not positive");
        if (element.kind == 'c' && element.value < 0)
            fail(s.tokens[3].line, "capacitance of " + element.name + " is negative");
    }

    void read_source(const Statement& s, Element& element) {
        element.kind = 'v';
        if (s.tokens.size() < 4) fail(s.line, "value missing for " + element.name);
        element.nodes = {lower(s.tokens[1].text), lower(s.tokens[2].text)};

        // Split the rest at spaces, parentheses and commas
        std::string rest;
        int opened = 0;
        for (size_t i = 3; i < s.tokens.size(); ++i) {
            rest += ' ';
            for (char c : s.tokens[i].text) {
                if (c == '(') ++opened;
                if (c == ')') --opened;
                if (opened < 0 || opened > 1) fail(s.tokens[i].line, "unbalanced parentheses in " + element.name);
                rest += (c == '(' || c == ')' || c == ',') ? ' ' : c;
            }
        }
        if (opened != 0) fail(s.line, "unbalanced parentheses in " + element.name);
        auto words = split_whitespace(rest);

        bool has_dc = false;
        bool has_pwl = false;
        size_t i = 0;
        auto value_of = [&](const std::string& word) {
            auto value = parse_spice_number(word);
            if (!value) fail(s.line, "bad number '" + word + "' in " + element.name);
            return *value;
        };
        while (i < words.size()) {
            std::string word = lower(words[i]);
            if (word == "dc") {
                if (has_dc) fail(s.line, "DC value given twice in " + element.name);
                if (i + 1 >= words.size()) fail(s.line, "value missing after DC in " + element.name);
                element.value = value_of(words[i + 1]);
                has_dc = true;
                i += 2;
            } else if (word == "pwl") {
                if (has_pwl) fail(s.line, "PWL given twice in " + element.name);
                has_pwl = true;
                ++i;
                std::vector<double> values;
                while (i < words.size() && lower(words[i]) != "dc") values.push_back(value_of(words[i++]));
                if (values.empty() || values.size() % 2 != 0)
                    fail(s.line, "PWL of " + element.name + " needs time and value pairs");
                for (size_t k = 0; k < values.size(); k += 2) {
                    if (k > 0 && values[k] < values[k - 2])
                        fail(s.line, "PWL times of " + element.name + " go backwards");
                    element.pwl.emplace_back(values[k], values[k + 1]);
                }
            } else if (i == 0) {
                element.value = value_of(words[i]);
                has_dc = true;
                ++i;
            } else {
                fail(s.line, "unexpected '" + words[i] + "' in " + element.name);
            }
        }
        if (!has_dc && !has_pwl) fail(s.line, "value missing for " + element.name);

        // Take the value at time zero as the DC value of a PWL source with none given
        if (!has_dc) element.value = element.pwl.front().second;
    }
};

// Subcircuits are looked up in each library in turn
class Flattener {
public:
    Flattener(std::vector<const Library*> libraries, Circuit& into) : libraries_(std::move(libraries)), into_(into) {}

    const Subckt* find(const std::string& name) const {
        for (const auto* library : libraries_) {
            auto found = library->subckts.find(name);
            if (found != library->subckts.end()) return &found->second;
        }
        return nullptr;
    }

    // Check that every pin reaches an element, once a subcircuit
    void check_pins(const Subckt& subckt) {
        if (!checked_.insert(&subckt).second) return;
        std::set<std::string> used;
        for (const auto& element : subckt.elements) used.insert(element.nodes.begin(), element.nodes.end());
        for (const auto& pin : subckt.pins)
            if (!used.count(pin))
                throw ParseError(subckt.where.file, subckt.where.line,
                                 "pin " + pin + " of subcircuit " + subckt.name + " is connected to nothing inside it");
    }

    void expand(const Subckt& subckt, const std::vector<int>& pins, const std::string& prefix, double copies,
                int depth) {
        // Stop runaway recursion, as a subcircuit that places itself
        if (depth > 64)
            throw ParseError(subckt.where.file, subckt.where.line,
                             "subcircuit " + subckt.name + " is nested more than 64 deep");
        check_pins(subckt);

        std::unordered_map<std::string, int> local;
        for (size_t i = 0; i < subckt.pins.size(); ++i) local.emplace(subckt.pins[i], pins[i]);
        auto node = [&](const std::string& net) {
            auto found = local.find(net);
            if (found != local.end()) return found->second;
            int index = is_ground(net) ? 0 : into_.add_node(prefix.empty() ? net : prefix + "/" + net);
            local.emplace(net, index);
            return index;
        };
        place(subckt.elements, node, prefix, copies, depth);
    }

    template <typename NodeOf>
    void place(const std::vector<Element>& elements, NodeOf& node, const std::string& prefix, double copies,
               int depth, bool in_subckt = true) {
        auto full = [&](const std::string& name) { return prefix.empty() ? name : prefix + "/" + name; };
        for (const auto& element : elements) {
            switch (element.kind) {
                case 'x': {
                    const Subckt* child = find(element.reference);
                    if (!child)
                        throw ParseError(element.where.file, element.where.line,
                                         "no subcircuit named " + element.reference);
                    if (child->pins.size() != element.nodes.size())
                        throw ParseError(element.where.file, element.where.line,
                                         "instance " + element.name + " gives " +
                                             std::to_string(element.nodes.size()) + " nodes, subcircuit " +
                                             child->name + " has " + std::to_string(child->pins.size()) + " pins");
                    std::vector<int> connections;
                    for (const auto& net : element.nodes) connections.push_back(node(net));
                    expand(*child, connections, full(element.name), copies, depth + 1);
                    break;
                }
                case 'm': {
                    auto length = element.parameters.find("l");
                    auto nfin = element.parameters.find("nfin");
                    if (length == element.parameters.end())
                        throw ParseError(element.where.file, element.where.line, "device " + element.name + " has no L");
                    if (nfin == element.parameters.end())
                        throw ParseError(element.where.file, element.where.line,
                                         "device " + element.name + " has no nfin");
                    Mosfet mosfet;
                    mosfet.name = full(element.name);
                    mosfet.drain = node(element.nodes[0]);
                    mosfet.gate = node(element.nodes[1]);
                    mosfet.source = node(element.nodes[2]);
                    mosfet.bulk = node(element.nodes[3]);
                    mosfet.model = element.reference;
                    mosfet.nfin = nfin->second * copies;
                    mosfet.length = length->second;
                    mosfet.where = element.where;
                    into_.mosfets.push_back(std::move(mosfet));
                    break;
                }
                case 'r':
                    into_.resistors.push_back(
                        {full(element.name), node(element.nodes[0]), node(element.nodes[1]), element.value / copies});
                    break;
                case 'c':
                    into_.capacitors.push_back(
                        {full(element.name), node(element.nodes[0]), node(element.nodes[1]), element.value * copies});
                    break;
                case 'v':
                    // A 0 V source inside a subcircuit is a short, kept as a resistor of no ohms
                    if (in_subckt && element.value == 0 && element.pwl.empty())
                        into_.resistors.push_back({full(element.name), node(element.nodes[0]), node(element.nodes[1]), 0.0});
                    else
                        into_.sources.push_back(
                            {full(element.name), node(element.nodes[0]), node(element.nodes[1]), element.value, element.pwl});
                    break;
                default:
                    throw ParseError(element.where.file, element.where.line, "unknown element " + element.name);
            }
        }
    }

private:
    std::vector<const Library*> libraries_;
    Circuit& into_;
    std::set<const Subckt*> checked_;
};

void check_copies(const Scale& scale) {
    if (!(scale.copies > 0)) throw Error("size " + format_number(scale.copies) + " is not positive");
}

}  // namespace

const Subckt& Library::subckt(const std::string& name) const {
    auto found = subckts.find(lower(name));
    if (found == subckts.end()) throw Error("no subcircuit " + lower(name) + " in " + path);
    return found->second;
}

bool Library::has(const std::string& name) const {
    return subckts.count(lower(name)) > 0;
}

Library read_spice_text(const std::string& text, const std::string& name, bool deck) {
    Library library;
    library.path = name;
    Reader(library, name, deck).read(text);
    return library;
}

Library read_spice_file(const std::string& path, bool deck) {
    return read_spice_text(read_file(path), path, deck);
}

int Circuit::add_node(const std::string& name) {
    auto [found, added] = index.emplace(name, static_cast<int>(nodes.size()));
    if (added) nodes.push_back(name);
    return found->second;
}

int Circuit::node(const std::string& name) const {
    auto found = index.find(name);
    if (found == index.end()) throw Error("no node " + name + " in the circuit");
    return found->second;
}

bool Circuit::has_node(const std::string& name) const {
    return index.count(name) > 0;
}

void instantiate(const Library& library, const std::string& name, const std::vector<std::string>& connections,
                 const std::string& prefix, Circuit& into, Scale scale) {
    check_copies(scale);
    const Subckt& subckt = library.subckt(name);
    if (connections.size() != subckt.pins.size())
        throw Error("subcircuit " + subckt.name + " has " + std::to_string(subckt.pins.size()) + " pins, " +
                    std::to_string(connections.size()) + " connections given");
    std::vector<int> pins;
    for (const auto& connection : connections) {
        std::string net = lower(connection);
        pins.push_back(is_ground(net) ? 0 : into.add_node(net));
    }
    Flattener(std::vector<const Library*>{&library}, into).expand(subckt, pins, lower(prefix), scale.copies, 0);
}

Circuit flatten_cell(const Library& library, const std::string& cell, Scale scale) {
    Circuit circuit;
    circuit.name = cell;
    const Subckt& subckt = library.subckt(cell);
    instantiate(library, cell, subckt.pins, "", circuit, scale);
    return circuit;
}

Circuit flatten_deck(const Library& deck, const std::vector<const Library*>& extra) {
    Circuit circuit;
    circuit.name = deck.path;
    std::vector<const Library*> libraries{&deck};
    libraries.insert(libraries.end(), extra.begin(), extra.end());
    Flattener flattener(libraries, circuit);
    auto node = [&](const std::string& net) { return is_ground(net) ? 0 : circuit.add_node(net); };
    flattener.place(deck.top, node, "", 1.0, 0, false);
    return circuit;
}

std::string ngspice_text(const Library& library, const std::vector<std::string>& cells, double short_below,
                         Scale scale, const std::string& suffix) {
    check_copies(scale);
    if (scale.copies != 1.0 && suffix.empty()) throw Error("a scaled subcircuit needs a name suffix");
    double copies = scale.copies;
    // Order the subcircuits so that each follows the ones it places
    std::vector<const Subckt*> order;
    std::set<std::string> visited;
    std::function<void(const Subckt&)> visit = [&](const Subckt& subckt) {
        if (!visited.insert(subckt.name).second) return;
        for (const auto& element : subckt.elements) {
            if (element.kind != 'x') continue;
            auto found = library.subckts.find(element.reference);
            if (found == library.subckts.end())
                throw ParseError(element.where.file, element.where.line, "no subcircuit named " + element.reference);
            visit(found->second);
        }
        order.push_back(&subckt);
    };
    for (const auto& cell : cells) visit(library.subckt(cell));

    std::ostringstream out;
    for (const auto* subckt : order) {
        out << ".subckt " << subckt->name << suffix;
        for (const auto& pin : subckt->pins) out << ' ' << pin;
        out << '\n';
        for (const auto& element : subckt->elements) {
            switch (element.kind) {
                case 'x':
                    out << element.name;
                    for (const auto& node : element.nodes) out << ' ' << node;
                    out << ' ' << element.reference << suffix << '\n';
                    break;
                case 'm': {
                    out << (element.name[0] == 'n' ? element.name : "n" + element.name);
                    for (const auto& node : element.nodes) out << ' ' << node;
                    out << ' ' << element.reference;
                    for (const auto& [key, value] : element.parameters)
                        if (key != "w") out << ' ' << key << '=' << format_number(key == "nfin" ? value * copies : value);
                    out << '\n';
                    break;
                }
                case 'r':
                    if (element.value < short_below) {
                        out << "* " << element.name << " of " << format_number(element.value) << " ohm, as a short\n";
                        out << 'v' << element.name << ' ' << element.nodes[0] << ' ' << element.nodes[1] << " 0\n";
                        break;
                    }
                    out << element.name << ' ' << element.nodes[0] << ' ' << element.nodes[1] << ' '
                        << format_number(element.value / copies) << '\n';
                    break;
                case 'c':
                    out << element.name << ' ' << element.nodes[0] << ' ' << element.nodes[1] << ' '
                        << format_number(element.value * copies) << '\n';
                    break;
                case 'v':
                    out << element.name << ' ' << element.nodes[0] << ' ' << element.nodes[1] << " dc "
                        << format_number(element.value);
                    if (!element.pwl.empty()) {
                        out << " pwl(";
                        for (size_t i = 0; i < element.pwl.size(); ++i)
                            out << (i ? " " : "") << format_number(element.pwl[i].first) << ' '
                                << format_number(element.pwl[i].second);
                        out << ')';
                    }
                    out << '\n';
                    break;
                default:
                    throw ParseError(element.where.file, element.where.line, "unknown element " + element.name);
            }
        }
        out << ".ends " << subckt->name << suffix << '\n';
    }
    return out.str();
}

}  // namespace pifan::netlist
