// Cell runs in ngspice on the kit netlist
#include "prove/cells.hpp"

#include "common/error.hpp"
#include "common/text.hpp"
#include "prove/paths.hpp"
#include "spice/deck.hpp"
#include "solver/solver.hpp"
#include "spice/ngspice.hpp"
#include "spice/raw.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <optional>
#include <sstream>

namespace pifan::prove {

namespace {

const char* const kRawFile = "cell_edge.raw";

std::string volts(double value) { return format_number(value); }

// Connections of the cell's pins in the subcircuit's order
std::string connections(const SpiceSetup& setup) {
    const auto& subckt = setup.netlist->subckt(lower(setup.info.name));
    std::string text;
    for (auto& pin : subckt.pins) text += (text.empty() ? "" : " ") + pin;
    return text;
}

std::string write_cell_netlist(const SpiceSetup& setup, const std::string& folder) {
    std::filesystem::create_directories(folder);
    std::string path = folder + "/cell.sp";
    write_file(path, "* " + setup.info.name + " from the kit netlist, written for ngspice\n" +
                         netlist::ngspice_text(*setup.netlist, {lower(setup.info.name)}, solver::Options{}.small_resistor));
    return std::filesystem::absolute(path).string();
}

}  // namespace

std::string render_cell_edge(const SpiceSetup& setup, const characterize::Arc& arc, measure::Edge input_edge,
                             double slew, double load, double stop, double max_step, const std::string& folder) {
    bool rising = input_edge == measure::Edge::rise;
    bool output_rising = arc.output_edge(input_edge) == measure::Edge::rise;
    const auto& t = setup.thresholds;
    double ramp = t.ramp(slew, input_edge);
    double input_cross_time = ramp * (rising ? t.input_rise : 1 - t.input_fall);

    std::string sides;
    for (auto& [pin, level] : arc.side)
        sides += "v" + lower(pin) + " " + lower(pin) + " 0 " + volts(level ? setup.vdd : 0.0) + "\n";
    std::map<std::string, std::string> values{
        {"cell", setup.info.name},
        {"input", arc.input},
        {"output", arc.output},
        {"input_edge", measure::edge_name(input_edge)},
        {"slew_ps", format_number(slew * 1e12)},
        {"load_ff", format_number(load * 1e15)},
        {"model_card", setup.kit->model_card(setup.corner)},
        {"cell_netlist", write_cell_netlist(setup, folder)},
        {"temp", format_number(setup.corner.temp_c)},
        {"options", setup.options},
        {"vdd", volts(setup.vdd)},
        {"input_node", lower(arc.input)},
        {"v0", volts(rising ? 0.0 : setup.vdd)},
        {"v1", volts(rising ? setup.vdd : 0.0)},
        {"ramp", format_number(ramp)},
        {"side_sources", sides},
        {"connections", connections(setup)},
        {"output_node", lower(arc.output)},
        {"load", format_number(load)},
        {"step", format_number(max_step)},
        {"stop", format_number(stop)},
        // Run a little past the window so that the measures at its end stay inside the run
        {"tran_stop", format_number(stop * 1.001)},
        {"input_level", volts((rising ? t.input_rise : t.input_fall) * setup.vdd)},
        {"input_cross", rising ? "rise" : "fall"},
        {"input_cross_time", format_number(input_cross_time)},
        {"output_level", volts((output_rising ? t.output_rise : t.output_fall) * setup.vdd)},
        {"output_cross", output_rising ? "rise" : "fall"},
        {"raw_file", kRawFile},
    };
    std::string deck = spice::render_file(setup.decks + "/cell_edge.sp", values);
    std::string path = folder + "/cell_edge.sp";
    write_file(path, deck);
    return path;
}

spice::RunResult run_reference(const std::string& folder, const std::string& name, std::string text,
                               const std::string& options, const std::string& osdi, double& reltol) {
    // At ff (0 C) some decks never meet reltol 1e-5 at DC, and on decks that converge at both
    // the delays differ by about 1e-6 of themselves
    if (options.find("reltol=") == std::string::npos)
        throw Error(folder + "/" + name + ": the options '" + options + "' set no reltol");
    return spice::run_ngspice_retrying_op(folder, name, text, osdi, kPathRetryReltol, reltol);
}

SpiceEdge spice_edge(const SpiceSetup& setup, const characterize::Arc& arc, measure::Edge input_edge, double slew,
                     double load, double stop, double max_step, const std::string& folder) {
    std::string path = render_cell_edge(setup, arc, input_edge, slew, load, stop, max_step, folder);
    std::filesystem::remove(folder + "/" + kRawFile);
    double reltol = 0;
    auto run = run_reference(folder, "cell_edge.sp", read_file(path), setup.options, setup.kit->osdi(), reltol);
    auto printed = spice::read_printed(run.log_text,
                                       {"t_in", "t_out", "q_vdd", "q_in", "q_in_threshold", "v_start", "v_end"});
    const auto& t = setup.thresholds;

    // The threshold charge is integrated to the ramp's own crossing, which t_in must confirm
    bool rising = input_edge == measure::Edge::rise;
    double ramp = t.ramp(slew, input_edge);
    double crossing = ramp * (rising ? t.input_rise : 1 - t.input_fall);
    if (std::abs(printed["t_in"] - crossing) > 1e-4 * ramp)
        throw Error(path + ": the input crosses its threshold at " + format_number(printed["t_in"]) + " s, not at " +
                    format_number(crossing) + " s where the threshold charge is taken");

    // Read the transition from the output waveform by the solver's rule, anchored at t_out.
    // The file is removed once read, because a window of hundreds of ns takes megabytes.
    auto plots = spice::read_raw(run.folder + "/" + kRawFile);
    std::filesystem::remove(run.folder + "/" + kRawFile);
    if (plots.size() != 1) throw Error(path + ": expected one transient in " + kRawFile);
    bool output_rising = arc.output_edge(input_edge) == measure::Edge::rise;
    std::optional<double> transition;
    try {
        transition = measure::transition(plots[0].column("time"), plots[0].column("v(" + lower(arc.output) + ")"), 0.0,
                                         setup.vdd, output_rising ? t.slew_lower_rise : t.slew_lower_fall,
                                         output_rising ? t.slew_upper_rise : t.slew_upper_fall,
                                         arc.output_edge(input_edge), printed["t_out"]);
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
    if (!transition) throw Error(path + ": the output misses a slew threshold around its delay crossing");

    SpiceEdge edge;
    edge.delay = printed["t_out"] - printed["t_in"];
    edge.transition = t.table_slew(*transition);
    edge.supply_charge = -printed["q_vdd"];
    edge.input_charge = -printed["q_in"];
    edge.threshold_charge = -printed["q_in_threshold"];
    edge.output_start = printed["v_start"];
    edge.output_end = printed["v_end"];
    edge.stop = stop;
    edge.reltol = reltol;
    return edge;
}

SpicePinDeck spice_pin_deck(const kit::Kit& kit, const std::string& deck) {
    auto folder = std::filesystem::path(deck).parent_path().string();
    SpicePinDeck delay;
    auto run = spice::run_ngspice_retrying_op(folder, std::filesystem::path(deck).filename().string(), read_file(deck),
                                              kit.osdi(), kPathRetryReltol, delay.reltol);
    auto printed = spice::read_printed(run.log_text, {"t_in", "t_pin", "t_out"});
    delay.driver = printed["t_pin"] - printed["t_in"];
    delay.total = printed["t_out"] - printed["t_in"];
    if (!(delay.driver > 0) || !(delay.total > delay.driver))
        throw Error(deck + ": ngspice gives the pin at " + format_number(delay.driver) + " s and the output at " +
                    format_number(delay.total) + " s after the driver's input");
    return delay;
}

SpiceState spice_state(const SpiceSetup& setup, const characterize::State& state, const std::string& folder) {
    std::string sources, prints;
    std::string name;
    for (auto& [pin, level] : state) {
        sources += "v" + lower(pin) + " " + lower(pin) + " 0 " + volts(level ? setup.vdd : 0.0) + "\n";
        name += (name.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
    }
    // Every source's current, so that the currents must add up to nothing
    std::vector<std::string> names{"i(vvdd)", "i(vvss)"};
    prints = "i(vvss)";
    for (auto& [pin, level] : state) {
        prints += " i(v" + lower(pin) + ")";
        names.push_back("i(v" + lower(pin) + ")");
    }
    for (auto& output : setup.info.outputs) {
        prints += (prints.empty() ? "" : " ") + std::string("v(") + lower(output.name) + ")";
        names.push_back("v(" + lower(output.name) + ")");
    }
    std::string netlist = write_cell_netlist(setup, folder);

    // ngspice's default gmin of 1e-12 S from each node to ground draws tens of pA, more than
    // the leakage itself in NOR3xp33 with its inputs high, so the state runs lower it to
    // 1e-15 S. There MAJx2 with every input high needs more than 500 DC iterations (ngspice
    // gives 100), and in some states of MAJx2_SL the gmin stepping stops short of the
    // operating point, which the sum of the currents shows; such a state runs again at
    // 1e-14 S, and is judged by the same sum.
    std::string failure;
    std::map<std::string, double> printed;
    for (const char* gmin : {"1e-15", "1e-14"}) {
        std::map<std::string, std::string> values{
            {"cell", setup.info.name},
            {"state", name},
            {"vdd", volts(setup.vdd)},
            {"model_card", setup.kit->model_card(setup.corner)},
            {"cell_netlist", netlist},
            {"temp", format_number(setup.corner.temp_c)},
            {"options", setup.options + " gmin=" + gmin + " itl1=2000"},
            {"input_sources", sources},
            {"connections", connections(setup)},
            {"output_prints", prints},
        };
        std::string deck = spice::render_file(setup.decks + "/cell_state.sp", values);
        double reltol = 0;
        auto run = spice::run_ngspice_retrying_op(folder, "cell_state.sp", deck, setup.kit->osdi(), kPathRetryReltol,
                                                  reltol);
        printed = spice::read_printed(run.log_text, names);
        double sum = 0;
        for (auto& item : names)
            if (starts_with(item, "i(")) sum += printed[item];
        // ngspice's own abstol of 1 pA bounds how well its currents close
        if (std::abs(sum) <= 0.01 * std::abs(printed["i(vvdd)"]) + 1e-12) {
            failure.clear();
            break;
        }
        failure = "ngspice leakage of " + setup.info.name + " at " + name + " does not resolve at gmin " + gmin +
                  ": its currents add up to " + format_number(sum) + " A against " +
                  format_number(printed["i(vvdd)"]) + " A from VDD";
    }
    if (!failure.empty()) throw Error(failure);
    SpiceState result;
    result.vdd_current = -printed["i(vvdd)"];
    for (auto& output : setup.info.outputs) result.outputs[output.name] = printed["v(" + lower(output.name) + ")"];
    return result;
}

}  // namespace pifan::prove
