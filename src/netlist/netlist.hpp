// SPICE netlist reading and flattening
#pragma once

#include <map>
#include <string>
#include <unordered_map>
#include <utility>
#include <vector>

namespace pifan::netlist {

struct Where {
    std::string file;
    int line = 0;
};

// One element line as read, names in lower case
struct Element {
    char kind = 0;                       // x m r c v (n elements are read as m)
    std::string name;                    // as in the file, lower case ("m0", "r29")
    std::vector<std::string> nodes;      // terminals in order
    std::string reference;               // subcircuit (x) or model (m)
    double value = 0;                    // ohms (r), farads (c), dc volts (v)
    std::map<std::string, double> parameters;          // l, nfin, ... (w is read and kept)
    std::vector<std::pair<double, double>> pwl;         // v elements with PWL(...)
    Where where;
};

struct Subckt {
    std::string name;                    // lower case
    std::vector<std::string> pins;       // lower case, in order
    std::vector<Element> elements;
    Where where;
};

// A file of subcircuits (a kit netlist) or a deck with top-level elements
struct Library {
    std::string path;
    std::map<std::string, Subckt> subckts;    // by lower-case name
    std::vector<Element> top;                 // elements outside any .subckt
    const Subckt& subckt(const std::string& name) const;   // throws naming the file
    bool has(const std::string& name) const;
};

// Reads the subset of SPICE that the kit netlists use: .subckt/.ends, X M R C
// elements, + continuation, * and $ comments, engineering suffixes, any case.
// In deck mode the first line is the title, V elements (DC or PWL) and .include
// are read too, and dot-commands of analyses and control blocks are passed over.
// Anything else stops with file and line.
Library read_spice_file(const std::string& path, bool deck = false);
Library read_spice_text(const std::string& text, const std::string& name, bool deck = false);

struct Mosfet {
    std::string name;                    // hierarchical, as "x1/m0"
    int drain = 0, gate = 0, source = 0, bulk = 0;
    std::string model;                   // lower case, as "nmos_rvt"
    double nfin = 1;
    double length = 0;
    Where where;                         // element line, for errors such as an unknown model
};

struct Resistor {
    std::string name;
    int a = 0, b = 0;
    double ohms = 0;
};

struct Capacitor {
    std::string name;
    int a = 0, b = 0;
    double farads = 0;
};

struct VoltageSource {
    std::string name;
    int plus = 0, minus = 0;
    double dc = 0;
    std::vector<std::pair<double, double>> pwl;   // empty for a DC source
};

// Flat circuit. Node 0 is ground ("0", also reached as "gnd").
struct Circuit {
    std::string name;                            // the cell or deck, for messages
    std::vector<std::string> nodes{"0"};
    std::unordered_map<std::string, int> index{{"0", 0}, {"gnd", 0}};
    std::vector<Mosfet> mosfets;
    std::vector<Resistor> resistors;
    std::vector<Capacitor> capacitors;
    std::vector<VoltageSource> sources;

    int add_node(const std::string& name);       // existing index if present
    int node(const std::string& name) const;     // throws if missing
    bool has_node(const std::string& name) const;
};

// A size x is x parallel copies: nfin times x, capacitors times x, resistors over x
struct Scale {
    double copies = 1.0;
};

// Flattens subcircuit `name` into `into`. Its pins connect to the given nodes of
// `into` (by name, created when missing); its own nets become "prefix/net", or
// keep their names when the prefix is empty.
// Every resistor and capacitor is kept, whatever its value.
void instantiate(const Library& library, const std::string& name,
                 const std::vector<std::string>& connections, const std::string& prefix,
                 Circuit& into, Scale scale = {});

// A cell alone, its pins as top-level nodes named as the pins (lower case). The
// cell's own nets keep their names and the nets of its instances are "x1/net".
Circuit flatten_cell(const Library& library, const std::string& cell, Scale scale = {});

// A deck's top-level elements, subcircuits from the deck and from `extra`
Circuit flatten_deck(const Library& deck, const std::vector<const Library*>& extra = {});

// The cell and the subcircuits it uses, written for ngspice: M elements become N
// instances (OSDI names start with N), W is dropped, values keep every digit. A
// resistor below `short_below` ohms is written as a 0 V source, which gives it a
// current unknown of its own in ngspice as in the solver; read back, such a source
// inside a subcircuit is a resistor of no ohms. With a scale, every subcircuit is
// written as x parallel copies under its name plus the suffix, and the short is
// decided on the resistor's own value, before it is divided by x.
std::string ngspice_text(const Library& library, const std::vector<std::string>& cells, double short_below = 0,
                         Scale scale = {}, const std::string& suffix = "");

}  // namespace pifan::netlist
