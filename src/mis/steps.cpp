// Multiple-input switching steps
#include "mis/steps.hpp"

#include "characterize/bench.hpp"
#include "characterize/config.hpp"
#include "characterize/context.hpp"
#include "common/error.hpp"
#include "common/pool.hpp"
#include "common/provenance.hpp"
#include "common/text.hpp"
#include "fit/first_order.hpp"
#include "fit/model_flow.hpp"
#include "liberty/library_steps.hpp"
#include "liberty/writer.hpp"
#include "mis/deck.hpp"
#include "mis/fit_axes.hpp"
#include "mis/library_arcs.hpp"
#include "mis/model.hpp"
#include "mis/range.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <memory>

namespace pifan::mis {

namespace {

namespace fs = std::filesystem;
using measure::Edge;

// One cell of one flavour
struct CellPlan {
    size_t flavour = 0;
    characterize::CellInfo info;
    std::unique_ptr<characterize::CellBench> bench;
    DeckSetup deck;
    std::string grid_file;
    std::vector<double> grid_slews, grid_loads;          // seconds, farads
};

// One set and edge of one cell, with the fit's slews and loads
struct SetPlan {
    size_t cell = 0;
    SwitchSet set;
    std::vector<double> slews, loads;
};

struct World {
    const MisRequest& request;
    std::vector<std::unique_ptr<characterize::FlavourContext>> contexts;
    std::vector<std::string> libraries;
    std::vector<CellPlan> cells;
    std::vector<SetPlan> sets;

    explicit World(const MisRequest& request) : request(request) {
        const auto& config = request.config;
        auto kit = kit::Kit::open("asap7");
        std::vector<std::string> bases;
        for (auto& cell : config.cells) bases.push_back(cell.cell);
        kit::check_cell_names(kit, bases, config.flavours, config.corner);

        for (size_t k = 0; k < config.flavours.size(); ++k) {
            contexts.push_back(std::make_unique<characterize::FlavourContext>("asap7", config.corner, request.paths,
                                                                              config.flavours[k]));
            auto& context = *contexts.back();
            libraries.push_back(liberty::library_name(context.corner.name, config.vdd, context.corner.temp_c,
                                                      context.flavour.name));
            for (auto& entry : config.cells) {
                CellPlan plan;
                plan.flavour = k;
                std::string name = kit::cell_name(entry.cell, context.flavour);
                const auto& liberty = context.liberty_of(name);
                plan.info = characterize::describe_cell(liberty, name);
                auto thresholds = characterize::read_thresholds(liberty);
                plan.bench = std::make_unique<characterize::CellBench>(context.netlist, plan.info, context.models(),
                                                                      config.vdd, thresholds);
                plan.deck = {&context.kit, context.corner, &context.netlist, plan.info, thresholds, config.vdd,
                             request.paths.decks, "reltol=1e-5", ""};
                plan.deck.cell_netlist =
                    write_cell_netlist(plan.deck, request.paths.runs() + "/mis/" + libraries.back() + "/" + name);

                // Check the truth table before any transient
                auto states = characterize::check_function(*plan.bench);
                std::printf("mis: function of %s: %zu states agree with \"%s\"\n", name.c_str(), states.size(),
                            plan.info.outputs[0].function.text().c_str());

                plan.grid_file = characterize::grid_path(request.paths.grids, config.corner, config.vdd, name);
                auto grid = characterize::read_grid(plan.grid_file);
                if (!grid) throw Error("mis: " + name + " has no committed grid " + plan.grid_file);
                for (double slew : grid->slews_ps) plan.grid_slews.push_back(slew * 1e-12);
                for (double load : grid->loads_ff) plan.grid_loads.push_back(load * 1e-15);
                std::vector<double> slews, loads;
                for (double slew : fit_points(grid->slews_ps)) slews.push_back(slew * 1e-12);
                for (double load : fit_points(grid->loads_ff)) loads.push_back(load * 1e-15);
                for (auto& inputs : entry.sets)
                    for (auto edge : entry.edges)
                        sets.push_back({cells.size(), describe_set(plan.info, inputs, edge), slews, loads});
                cells.push_back(std::move(plan));
            }
        }
    }

    const CellPlan& cell_of(const SetPlan& plan) const { return cells.at(plan.cell); }
    solver::Models models(const SetPlan& plan) const { return contexts.at(cell_of(plan).flavour)->models(); }
    const std::string& library_of(const SetPlan& plan) const { return libraries.at(cell_of(plan).flavour); }
    std::string liberty_file(size_t flavour) const {
        return request.paths.liberty() + "/" + libraries.at(flavour) + ".lib";
    }
    std::string folder_of(const SetPlan& plan) const {
        std::string key = plan.set.key();
        std::replace(key.begin(), key.end(), '/', '_');
        return request.paths.runs() + "/mis/" + library_of(plan) + "/" + plan.set.cell + "/" + key;
    }
};

// The single-input arcs of one point, seconds
struct PointArcs {
    double slew = 0, load = 0;
    EndArcs arcs;
};

double largest_delay(const EndArcs& arcs) { return std::max(arcs.minus_delay, arcs.plus_delay); }

// One end arc of a set at the point's slew and load, on the solver
void run_end_arc(const World& world, const SetPlan& plan, PointArcs& point, bool plus) {
    const auto& arc = plus ? plan.set.plus_arc : plan.set.minus_arc;
    auto edge = world.cell_of(plan).bench->edge(arc, plan.set.input_edge, point.slew, point.load, true);
    (plus ? point.arcs.plus_delay : point.arcs.minus_delay) = edge.delay;
    (plus ? point.arcs.plus_transition : point.arcs.minus_transition) = edge.transition;
}

// The deck at one skew, rendered with a window that covers the later arc twice and ten
// transitions after the last ramp, then run on the solver and, when asked, in ngspice
struct DeckRuns {
    DeckResult solver, spice;
    std::string deck;
};
DeckRuns run_deck(const World& world, const SetPlan& plan, const PointArcs& point, double skew, const std::string& path,
                  bool spice) {
    const auto& cell = world.cell_of(plan);
    double ramp = cell.deck.thresholds.ramp(point.slew, plan.set.input_edge);
    double last_ramp_end = ramp + static_cast<double>(plan.set.inputs.size() - 1) * std::abs(skew);
    double transition = std::max(point.arcs.minus_transition, point.arcs.plus_transition);
    double stop = last_ramp_end + 2 * largest_delay(point.arcs) + 10 * transition;
    double step = std::min(ramp, 0.5 * std::min(point.arcs.minus_transition, point.arcs.plus_transition)) / 20;
    render_mis_deck(cell.deck, plan.set, {point.slew, point.load, skew}, stop, step, path);
    DeckRuns runs;
    runs.deck = path;
    runs.solver = solve_mis_deck(cell.deck, plan.set, world.models(plan), path);
    if (runs.solver.end_time > stop)
        throw Error(path + ": the output settles at " + format_number(runs.solver.end_time) +
                    " s on the solver, after the deck's window of " + format_number(stop) + " s");
    if (spice) runs.spice = spice_mis_deck(cell.deck, plan.set, path);
    return runs;
}

std::string ps(double seconds, int digits = 4) { return significant(seconds * 1e12, digits); }

std::string fixed(double value, int decimals) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.*f", decimals, value);
    return buffer;
}

std::string json_path(const Paths& paths, const std::string& library) {
    return paths.reports() + "/mis/" + library + ".json";
}

std::string proof_path(const Paths& paths) { return paths.reports() + "/prove_mis/mis.json"; }

// Fitted slews and loads of a set in the sweep report, as "8 x 9"; a sweep without them fails
std::string axes_text(const nlohmann::json& set) {
    if (!set.contains("fit_axes")) throw Error("report: the sweep gives no fitted axes of " + set.value("cell", std::string("?")));
    const auto& axes = set.at("fit_axes");
    return std::to_string(axes.at("slews_ps").size()) + " x " + std::to_string(axes.at("loads_ff").size());
}

nlohmann::json held_json(const characterize::State& held) {
    nlohmann::json out = nlohmann::json::object();
    for (auto& [pin, level] : held) out[pin] = level ? 1 : 0;
    return out;
}

// The pending key of a set that the proof leaves out
std::string miss_key(const SwitchSet& set, const kit::Corner& corner, double vdd) {
    return "plan:mis:" + set.cell + "/" + liberty::signoff_corner_name(corner, vdd) + "/" + set.key();
}

}  // namespace

bool library_agrees(double solver, double library) {
    if (!std::isfinite(solver) || !std::isfinite(library)) return false;
    return std::abs(library - solver) <= kLibraryTolerance * std::abs(solver);
}

bool sweep_and_fit(const MisRequest& request) {
    const auto& config = request.config;
    World world(request);
    const auto u = skew_samples(config.skew_samples);
    const size_t samples = u.size();

    // Each model is written beside its library, which must be there
    std::vector<std::unique_ptr<LibraryArcs>> libraries;
    for (size_t k = 0; k < config.flavours.size(); ++k)
        libraries.push_back(std::make_unique<LibraryArcs>(world.liberty_file(k)));

    // Fitted slews and loads where the depth of the effect needs them: the zero-skew delay at
    // the middle of each interval, read from the table, against the solver. No proof point is
    // ever fitted.
    std::vector<double> avoid_slews, avoid_loads;
    for (auto [slew, load] : config.held_out_points) {
        avoid_slews.push_back(slew);
        avoid_loads.push_back(load);
    }
    for (auto& proof : config.cases) {
        avoid_slews.push_back(proof.slew);
        avoid_loads.push_back(proof.load);
    }
    std::vector<FitAxes> fit_axes(world.sets.size());
    for (size_t s = 0; s < world.sets.size(); ++s) {
        auto& plan = world.sets[s];
        const auto& cell = world.cell_of(plan);
        int batch = 0;
        auto zero_skew = [&](const std::vector<std::pair<double, double>>& wanted) {
            std::vector<ZeroSkew> results(wanted.size());
            run_pool(static_cast<int>(wanted.size()), worker_count(request.jobs),
                     "mis axes " + plan.set.cell + " " + plan.set.key(), [&](int j, int) {
                         PointArcs point{wanted[j].first, wanted[j].second, {}};
                         for (bool plus : {false, true}) run_end_arc(world, plan, point, plus);
                         std::string path = world.folder_of(plan) + "/axes" + std::to_string(batch) + "_" +
                                            std::to_string(j) + "/zero.sp";
                         results[j] = {run_deck(world, plan, point, 0, path, false).solver.delay,
                                       point.arcs.minus_delay, point.arcs.plus_delay};
                     });
            ++batch;
            return results;
        };
        fit_axes[s] = refine_axes(plan.slews, plan.loads, cell.grid_slews, cell.grid_loads, avoid_slews, avoid_loads,
                                  zero_skew);
        plan.slews = fit_axes[s].slews;
        plan.loads = fit_axes[s].loads;
        std::printf("mis: %s %s fits %zu slews and %zu loads after %d round(s) that added points\n",
                    plan.set.cell.c_str(), plan.set.label().c_str(), plan.slews.size(), plan.loads.size(),
                    fit_axes[s].rounds);
    }

    // Single-input arcs at every point of every set, on the solver
    std::vector<std::vector<PointArcs>> points(world.sets.size());
    struct ArcJob {
        size_t set, point;
        bool plus;
    };
    std::vector<ArcJob> arc_jobs;
    for (size_t s = 0; s < world.sets.size(); ++s) {
        const auto& plan = world.sets[s];
        for (double slew : plan.slews)
            for (double load : plan.loads) points[s].push_back({slew, load, {}});
        for (size_t p = 0; p < points[s].size(); ++p)
            for (bool plus : {false, true}) arc_jobs.push_back({s, p, plus});
    }
    run_pool(static_cast<int>(arc_jobs.size()), worker_count(request.jobs), "mis arcs", [&](int j, int) {
        const auto& job = arc_jobs[j];
        run_end_arc(world, world.sets[job.set], points[job.set][job.point], job.plus);
    });

    // The library must hold the same arcs at the fitted points
    for (size_t s = 0; s < world.sets.size(); ++s) {
        const auto& plan = world.sets[s];
        auto model = model_of(plan.set, 1);
        const auto& library = *libraries[world.cell_of(plan).flavour];
        for (auto& point : points[s]) {
            auto written = library.ends(model, point.slew, point.load);
            std::pair<double, double> pairs[] = {{point.arcs.minus_delay, written.minus_delay},
                                                 {point.arcs.minus_transition, written.minus_transition},
                                                 {point.arcs.plus_delay, written.plus_delay},
                                                 {point.arcs.plus_transition, written.plus_transition}};
            for (auto [solver, written_value] : pairs)
                if (!library_agrees(solver, written_value))
                    throw Error("mis: " + library.name() + " gives " + ps(written_value, 6) + " ps for " + plan.set.cell +
                                " " + plan.set.label() + " at " + ps(point.slew) + " ps, " +
                                significant(point.load * 1e15, 4) + " fF, where the solver gives " + ps(solver, 6) +
                                " ps; characterise the library on the committed grid first");
        }
    }

    // Widen each set's range until the ends of every point meet their arcs
    std::vector<std::unique_ptr<Provenance>> records;
    for (size_t k = 0; k < config.flavours.size(); ++k) records.push_back(std::make_unique<Provenance>("mis"));
    std::vector<std::string> unfitted(world.sets.size());
    std::string misses;
    std::vector<Widening> widenings(world.sets.size());
    std::vector<std::vector<std::pair<DeckResult, DeckResult>>> end_runs(world.sets.size());
    for (size_t s = 0; s < world.sets.size(); ++s) {
        const auto& plan = world.sets[s];
        std::string where = "mis: " + plan.set.cell + " " + plan.set.label();
        int level = 0;
        auto ends = [&](double factor) {
            std::vector<std::pair<DeckResult, DeckResult>> runs(points[s].size());
            run_pool(static_cast<int>(2 * points[s].size()), worker_count(request.jobs),
                     "mis ends " + plan.set.cell + " " + plan.set.key() + " x" + format_number(factor), [&](int j, int) {
                         size_t p = static_cast<size_t>(j) / 2;
                         bool plus = j % 2 == 1;
                         const auto& point = points[s][p];
                         double range = factor * base_range(world.cell_of(plan).deck.thresholds.ramp(point.slew, plan.set.input_edge),
                                                            point.arcs.minus_delay, point.arcs.minus_transition,
                                                            point.arcs.plus_delay, point.arcs.plus_transition);
                         std::string path = world.folder_of(plan) + "/point" + std::to_string(p) + "/end" +
                                            std::to_string(level) + (plus ? "_plus.sp" : "_minus.sp");
                         auto result = run_deck(world, plan, point, plus ? range : -range, path, false).solver;
                         (plus ? runs[p].second : runs[p].first) = result;
                     });
            ++level;
            std::vector<EndDelays> delays;
            for (size_t p = 0; p < points[s].size(); ++p)
                delays.push_back({runs[p].first.delay, points[s][p].arcs.minus_delay, runs[p].second.delay,
                                  points[s][p].arcs.plus_delay,
                                  ps(points[s][p].slew) + " ps, " + significant(points[s][p].load * 1e15, 4) + " fF"});
            end_runs[s] = runs;
            const EndDelays* worst = &delays.front();
            for (auto& point : delays)
                if (point.worst() > worst->worst()) worst = &point;
            std::printf("mis: %s %s at %s times the base range: worst end %s%% (%s)\n", plan.set.cell.c_str(),
                        plan.set.label().c_str(), format_number(factor).c_str(), fixed(worst->worst() * 100, 3).c_str(),
                        worst->text().c_str());
            return delays;
        };

        // A set whose range never meets its arcs is left out of the model and listed
        try {
            widenings[s] = widen_range(ends, where);
        } catch (const RangeError& error) {
            size_t flavour = world.cell_of(plan).flavour;
            unfitted[s] = std::string(error.what()).substr(where.size() + 2);
            misses += miss_key(plan.set, world.contexts[flavour]->corner, config.vdd) + "  left out of " +
                      world.libraries[flavour] + ".mis.json: " + unfitted[s] + " (mis run " +
                      records[flavour]->run_id() + ")\n";
            std::printf("mis: %s %s is left out: %s\n", plan.set.cell.c_str(), plan.set.label().c_str(),
                        unfitted[s].c_str());
        }
    }

    // Every inner skew sample of every point
    struct SampleJob {
        size_t set, point, sample;
    };
    std::vector<SampleJob> sample_jobs;
    std::vector<std::vector<std::vector<DeckResult>>> results(world.sets.size());
    std::vector<std::vector<double>> ranges(world.sets.size());
    for (size_t s = 0; s < world.sets.size(); ++s) {
        const auto& plan = world.sets[s];
        results[s].assign(points[s].size(), std::vector<DeckResult>(samples));
        if (!unfitted[s].empty()) continue;
        for (size_t p = 0; p < points[s].size(); ++p) {
            const auto& point = points[s][p];
            ranges[s].push_back(widenings[s].factor *
                                base_range(world.cell_of(plan).deck.thresholds.ramp(point.slew, plan.set.input_edge),
                                           point.arcs.minus_delay, point.arcs.minus_transition, point.arcs.plus_delay,
                                           point.arcs.plus_transition));
            results[s][p].front() = end_runs[s][p].first;
            results[s][p].back() = end_runs[s][p].second;
            for (size_t k = 1; k + 1 < samples; ++k) sample_jobs.push_back({s, p, k});
        }
    }
    run_pool(static_cast<int>(sample_jobs.size()), worker_count(request.jobs), "mis skews", [&](int j, int) {
        const auto& job = sample_jobs[j];
        const auto& plan = world.sets[job.set];
        std::string path = world.folder_of(plan) + "/point" + std::to_string(job.point) + "/u" +
                           std::to_string(job.sample) + ".sp";
        results[job.set][job.point][job.sample] =
            run_deck(world, plan, points[job.set][job.point], u[job.sample] * ranges[job.set][job.point], path, false)
                .solver;
    });

    // Fit and write each library's model and sweep
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        const auto& library = *libraries[k];
        Provenance& record = *records[k];
        record.set("generator", request.generator);
        record.add_input("configuration", config.path);
        record.add_input("deck template", request.paths.decks + "/mis.sp");
        record.add_upstream("library", Provenance::record_path(library.path()));
        fit::record_tables(record, config.corner, {config.flavours[k]}, request.paths.tables());
        for (auto& cell : world.cells)
            if (cell.flavour == k) record.add_input("grid " + cell.info.name, cell.grid_file);

        ModelFile file;
        file.library = world.libraries[k];
        file.corner = config.corner;
        file.flavour = config.flavours[k];
        file.vdd = config.vdd;
        file.run_id = record.run_id();
        file.generator = request.generator;
        file.library_run = library.run();
        nlohmann::json sweep_sets = nlohmann::json::array();
        int solver_runs = 0;

        for (size_t s = 0; s < world.sets.size(); ++s) {
            const auto& plan = world.sets[s];
            if (world.cell_of(plan).flavour != k) continue;
            nlohmann::json minus_arc = {{"input", plan.set.minus_arc.input}, {"when", plan.set.minus_arc.when()}};
            nlohmann::json plus_arc = {{"input", plan.set.plus_arc.input}, {"when", plan.set.plus_arc.when()}};
            nlohmann::json summary = {{"cell", plan.set.cell},
                                      {"key", plan.set.key()},
                                      {"label", plan.set.label()},
                                      {"inputs", plan.set.inputs},
                                      {"input_edge", measure::edge_name(plan.set.input_edge)},
                                      {"output_edge", measure::edge_name(plan.set.output_edge)},
                                      {"reference", reference_name(plan.set.reference)},
                                      {"held", held_json(plan.set.held)},
                                      {"minus_arc", minus_arc},
                                      {"plus_arc", plus_arc},
                                      {"fitted", unfitted[s].empty()}};
            nlohmann::json checks = nlohmann::json::array();
            for (auto& check : fit_axes[s].checks)
                checks.push_back({{"slew_ps", check.slew * 1e12}, {"load_ff", check.load * 1e15},
                                  {"model_ps", check.model * 1e12}, {"solver_ps", check.solver * 1e12},
                                  {"missed", check.missed}});
            std::vector<double> axis_slews, axis_loads;
            for (double slew : plan.slews) axis_slews.push_back(slew * 1e12);
            for (double load : plan.loads) axis_loads.push_back(load * 1e15);
            summary["fit_axes"] = {{"slews_ps", axis_slews}, {"loads_ff", axis_loads},
                                   {"rounds", fit_axes[s].rounds}, {"zero_skew_checks", checks}};
            if (!unfitted[s].empty()) {
                file.unfitted.push_back({plan.set.cell, plan.set.key(), unfitted[s]});
                summary["reason"] = unfitted[s];
                sweep_sets.push_back(summary);
                continue;
            }
            const auto& thresholds = world.cell_of(plan).deck.thresholds;
            SetModel model = model_of(plan.set, thresholds.ramp(1.0, plan.set.input_edge));
            model.widening = widenings[s].factor;
            model.widenings = widenings[s].widenings;
            model.change.slews = plan.slews;
            model.change.loads = plan.loads;
            model.change.u = u;
            model.change.values.assign(plan.slews.size() * plan.loads.size() * samples, 0);

            nlohmann::json point_rows = nlohmann::json::array();
            std::vector<nlohmann::json> differences, effects;
            std::vector<double> shares, differences_ps, effects_ps;
            for (size_t p = 0; p < points[s].size(); ++p) {
                const auto& point = points[s][p];
                const auto& arcs = point.arcs;
                size_t i = p / plan.loads.size(), j = p % plan.loads.size();
                std::vector<double> delays, delays_ps, transitions_ps;
                std::vector<int> references;
                for (size_t q = 0; q < samples; ++q) {
                    const auto& run = results[s][p][q];
                    double blend = 0.5 * ((1 - u[q]) * arcs.minus_delay + (1 + u[q]) * arcs.plus_delay);
                    model.change.at(i, j, q) = run.delay - blend;
                    delays.push_back(run.delay);
                    delays_ps.push_back(run.delay * 1e12);
                    transitions_ps.push_back(run.transition * 1e12);
                    references.push_back(static_cast<int>(run.reference));
                }
                solver_runs += static_cast<int>(samples);
                auto end = effect_end(u, delays, arcs.minus_delay, arcs.plus_delay);
                const auto& simultaneous = results[s][p][samples / 2];
                double timer = largest_delay(arcs);
                double difference = simultaneous.delay - timer;
                double pct = 100 * difference / std::abs(timer);
                double range = ranges[s][p];
                point_rows.push_back({{"slew_ps", point.slew * 1e12},
                                      {"load_ff", point.load * 1e15},
                                      {"base_range_ps", range / widenings[s].factor * 1e12},
                                      {"range_ps", range * 1e12},
                                      {"minus_delay_ps", arcs.minus_delay * 1e12},
                                      {"minus_transition_ps", arcs.minus_transition * 1e12},
                                      {"plus_delay_ps", arcs.plus_delay * 1e12},
                                      {"plus_transition_ps", arcs.plus_transition * 1e12},
                                      {"delays_ps", delays_ps},
                                      {"transitions_ps", transitions_ps},
                                      {"reference_inputs", references},
                                      {"simultaneous_delay_ps", simultaneous.delay * 1e12},
                                      {"simultaneous_transition_ps", simultaneous.transition * 1e12},
                                      {"timer_delay_ps", timer * 1e12},
                                      {"difference_ps", difference * 1e12},
                                      {"difference_pct", pct},
                                      {"effect_end_minus_ps", end.minus_u * range * 1e12},
                                      {"effect_end_plus_ps", end.plus_u * range * 1e12}});
                differences.push_back({{"pct", pct},
                                       {"ps", difference * 1e12},
                                       {"arc_ps", timer * 1e12},
                                       {"slew_ps", point.slew * 1e12},
                                       {"load_ff", point.load * 1e15}});
                shares.push_back(pct);
                differences_ps.push_back(difference * 1e12);
                const std::pair<const char*, double> sides[] = {{"minus", end.minus_u}, {"plus", end.plus_u}};
                for (auto [side, fraction] : sides) {
                    effects.push_back({{"ps", fraction * range * 1e12}, {"u", fraction}, {"side", side},
                                       {"slew_ps", point.slew * 1e12}, {"load_ff", point.load * 1e15},
                                       {"range_ps", range * 1e12}});
                    effects_ps.push_back(fraction * range * 1e12);
                }
            }
            const auto& largest_share = differences[largest_of(shares)];
            const auto& largest_ps = differences[largest_of(differences_ps)];
            const auto& effect = effects[largest_of(effects_ps)];
            double effect_ps = effect["ps"].get<double>();
            summary["widening"] = widenings[s].factor;
            summary["widenings"] = widenings[s].widenings;
            summary["end_error_pct"] = widenings[s].worst_error * 100;
            summary["largest_share"] = largest_share;
            summary["largest_difference"] = largest_ps;
            summary["effect_end"] = effect;
            summary["points"] = point_rows;
            sweep_sets.push_back(summary);
            std::printf("mis: %s %s: simultaneous delay at most %s%% and %s ps from the arc a timer uses, effect over by "
                        "%s ps\n",
                        plan.set.cell.c_str(), plan.set.label().c_str(),
                        fixed(largest_share["pct"].get<double>(), 2).c_str(),
                        fixed(largest_ps["ps"].get<double>(), 2).c_str(), fixed(effect_ps, 1).c_str());
            file.sets.push_back(std::move(model));
        }

        record.set("solver_runs", solver_runs);
        record.set("run_folder", portable_path(request.paths.runs() + "/mis/" + world.libraries[k]));
        std::string path = model_path(request.paths.liberty(), world.libraries[k]);
        write_model_file(path, file);
        record.write_beside(path);
        std::string sweep = json_path(request.paths, world.libraries[k]);
        write_file(sweep, nlohmann::json({{"run_id", record.run_id()},
                                          {"library", world.libraries[k]},
                                          {"library_run", library.run()},
                                          {"flavour", config.flavours[k]},
                                          {"vdd", config.vdd},
                                          {"u", u},
                                          {"sets", sweep_sets}})
                                  .dump(1) + "\n");
        std::printf("mis: wrote %s and %s (run %s)\n", path.c_str(), sweep.c_str(), record.run_id().c_str());
    }
    write_file(request.paths.reports() + "/mis_misses.txt", misses);
    return misses.empty();
}

void apply_verdicts(nlohmann::json& model, const nlohmann::json& verdicts, const std::string& run_id) {
    if (!model.contains("sets") || !model["sets"].is_array()) throw Error("the model file holds no sets");
    if (!verdicts.is_array()) throw Error("prove mis: the verdicts are not a list");
    nlohmann::json left_out = nlohmann::json::array();
    for (auto& verdict : verdicts) {
        std::string cell = verdict.at("cell").get<std::string>(), key = verdict.at("key").get<std::string>();
        auto& sets = model["sets"];
        auto found = std::find_if(sets.begin(), sets.end(), [&](const nlohmann::json& set) {
            std::string set_key;
            for (auto& input : set.at("inputs")) set_key += (set_key.empty() ? "" : "_") + input.get<std::string>();
            return set.at("cell") == cell && set_key + "/" + set.at("input_edge").get<std::string>() == key;
        });
        if (found == sets.end()) throw Error("prove mis: the model file has no " + cell + " " + key);
        if (!verdict.at("passed").get<bool>()) {
            sets.erase(found);
            left_out.push_back(cell + "/" + key);
        }
    }
    model["prove_mis_run_id"] = run_id;
    model["left_out"] = left_out;
}

bool prove_mis(const MisRequest& request) {
    const auto& config = request.config;
    World world(request);

    // Models and libraries; a model that a proof has judged already is not judged again
    std::vector<ModelFile> files;
    std::vector<std::unique_ptr<LibraryArcs>> libraries;
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        files.push_back(read_model_file(model_path(request.paths.liberty(), world.libraries[k])));
        if (!files.back().prove_run_id.empty())
            throw Error("prove mis: the model of " + world.libraries[k] + " was judged by prove mis run " +
                        files.back().prove_run_id + "; run pifan mis again");
        libraries.push_back(std::make_unique<LibraryArcs>(world.liberty_file(k)));
        if (libraries.back()->run() != files.back().library_run)
            throw Error("prove mis: the model of " + world.libraries[k] + " was fitted beside library run " +
                        files.back().library_run + ", but the library is run " + libraries.back()->run());
    }

    struct Job {
        size_t set;
        PointArcs point;
        double skew = 0, fraction = 0, predicted = 0, range = 0;
        bool named_case = false, fitted_point = false, sampled_skew = false;
    };
    std::vector<Job> jobs;
    for (size_t s = 0; s < world.sets.size(); ++s) {
        const auto& plan = world.sets[s];
        size_t flavour = world.cell_of(plan).flavour;
        if (files[flavour].is_unfitted(plan.set.cell, plan.set.key())) continue;
        const auto& model = files[flavour].find(plan.set.cell, plan.set.key());
        if (model.held != plan.set.held || model.reference != plan.set.reference ||
            model.minus.input != plan.set.minus_arc.input || model.plus.input != plan.set.plus_arc.input ||
            model.minus.when != plan.set.minus_arc.when() || model.plus.when != plan.set.plus_arc.when())
            throw Error("prove mis: the model of " + plan.set.cell + " " + plan.set.key() +
                        " holds other inputs, arcs or a held state than the set; run pifan mis again");
        const auto& library = *libraries[flavour];
        auto add = [&](double slew, double load, double skew, double fraction, bool named_case) {
            Job job;
            job.set = s;
            job.point = {slew, load, library.ends(model, slew, load)};
            job.range = model.range(slew, job.point.arcs);
            job.skew = named_case && !std::isnan(skew) ? skew : fraction * job.range;
            job.fraction = job.skew / job.range;
            job.predicted = model.delay(slew, load, job.skew, job.point.arcs);
            job.named_case = named_case;
            auto on_axis = [](const std::vector<double>& axis, double value) {
                return std::any_of(axis.begin(), axis.end(),
                                   [value](double point) { return std::abs(value / point - 1) < 1e-9; });
            };
            job.fitted_point = on_axis(model.change.slews, slew) && on_axis(model.change.loads, load);
            for (double sample : skew_samples(config.skew_samples))
                job.sampled_skew = job.sampled_skew || std::abs(sample - job.fraction) < 1e-6;
            jobs.push_back(job);
        };
        for (auto [slew, load] : config.held_out_points) {
            for (double trained : model.change.slews)
                if (std::abs(slew / trained - 1) < 1e-9)
                    throw Error("prove mis: held-out slew " + ps(slew) + " ps is a fitted slew of " + plan.set.cell);
            for (double trained : model.change.loads)
                if (std::abs(load / trained - 1) < 1e-9)
                    throw Error("prove mis: held-out load " + significant(load * 1e15, 4) + " fF is a fitted load of " +
                                plan.set.cell);
            for (double fraction : config.held_out_fractions) add(slew, load, 0, fraction, false);
        }
        for (auto& proof : config.cases)
            if (kit::cell_name(proof.cell, kit::flavour(proof.flavour)) == plan.set.cell &&
                proof.inputs == plan.set.inputs && proof.edge == plan.set.input_edge)
                add(proof.slew, proof.load, proof.skew_in_range ? std::nan("") : proof.skew,
                    proof.skew_in_range ? proof.skew : 0, true);
    }

    std::vector<DeckRuns> runs(jobs.size());
    run_pool(static_cast<int>(jobs.size()), worker_count(request.jobs), "prove mis", [&](int j, int worker) {
        const auto& job = jobs[j];
        const auto& plan = world.sets[job.set];
        std::string key = plan.set.key();
        std::replace(key.begin(), key.end(), '/', '_');
        std::string path = request.paths.runs() + "/worker" + std::to_string(worker) + "/prove_mis/" + plan.set.cell +
                           "_" + key + "_" + std::to_string(j) + "/mis.sp";
        runs[j] = run_deck(world, plan, job.point, job.skew, path, true);
    });

    // Judge every set on its worst point
    Provenance record("prove-mis");
    for (size_t k = 0; k < config.flavours.size(); ++k)
        record.add_upstream("model " + world.libraries[k],
                            Provenance::record_path(model_path(request.paths.liberty(), world.libraries[k])));
    std::string text = "Multiple-input switching model against ngspice on the kit netlist, at the proof's slews, loads\n"
                       "and skews and at the named cases. Bound: 5% or 2 ps, whichever is larger.\n\n";
    char line[320];
    std::snprintf(line, sizeof line, "%-24s %-12s %8s %8s %9s %7s %10s %10s %10s %8s %6s  %s\n", "cell", "set", "slew",
                  "load", "skew", "u", "model", "ngspice", "solver", "error", "ratio", "result");
    text += line;
    nlohmann::json rows = nlohmann::json::array(), verdicts = nlohmann::json::array();
    std::string misses;
    bool passed = true;
    std::vector<nlohmann::json> flavour_verdicts(config.flavours.size(), nlohmann::json::array());
    for (size_t s = 0; s < world.sets.size(); ++s) {
        const auto& plan = world.sets[s];
        size_t flavour = world.cell_of(plan).flavour;

        // A set that the sweep left out stays a miss with the sweep's reason
        if (files[flavour].is_unfitted(plan.set.cell, plan.set.key())) {
            std::string reason;
            for (auto& set : files[flavour].unfitted)
                if (set.cell == plan.set.cell && set.key == plan.set.key()) reason = set.reason;
            misses += miss_key(plan.set, world.contexts[flavour]->corner, config.vdd) + "  left out of " +
                      world.libraries[flavour] + ".mis.json: " + reason + " (mis run " + files[flavour].run_id + ")\n";
            verdicts.push_back({{"library", world.library_of(plan)}, {"cell", plan.set.cell}, {"key", plan.set.key()},
                                {"passed", false}, {"fitted", false}, {"reason", reason}});
            text += plan.set.cell + " " + plan.set.key() + ": not fitted, " + reason + "\n";
            continue;
        }
        std::vector<size_t> judged;
        std::vector<double> ratios;
        for (size_t j = 0; j < jobs.size(); ++j) {
            if (jobs[j].set != s) continue;
            const auto& job = jobs[j];
            fit::HeldOut check{job.skew, job.predicted, runs[j].spice.delay};
            double error_pct = 100 * (job.predicted - runs[j].spice.delay) / std::abs(runs[j].spice.delay);
            std::snprintf(line, sizeof line, "%-24s %-12s %5s ps %5s fF %6s ps %7.3f %7s ps %7s ps %7s ps %7.2f%% %6.3f  %s%s\n",
                          plan.set.cell.c_str(), plan.set.key().c_str(), ps(job.point.slew).c_str(),
                          significant(job.point.load * 1e15, 4).c_str(), ps(job.skew).c_str(), job.fraction,
                          ps(job.predicted).c_str(), ps(runs[j].spice.delay).c_str(), ps(runs[j].solver.delay).c_str(),
                          error_pct, check.ratio(), check.ratio() <= 1 ? "pass" : "MISS",
                          job.named_case ? " (case)" : "");
            text += line;
            rows.push_back({{"library", world.library_of(plan)},
                            {"cell", plan.set.cell},
                            {"key", plan.set.key()},
                            {"slew_ps", job.point.slew * 1e12},
                            {"load_ff", job.point.load * 1e15},
                            {"skew_ps", job.skew * 1e12},
                            {"u", job.fraction},
                            {"range_ps", job.range * 1e12},
                            {"model_ps", job.predicted * 1e12},
                            {"ngspice_ps", runs[j].spice.delay * 1e12},
                            {"solver_ps", runs[j].solver.delay * 1e12},
                            {"ngspice_reference", plan.set.inputs[runs[j].spice.reference]},
                            {"error_pct", error_pct},
                            {"ratio", check.ratio()},
                            {"case", job.named_case},
                            {"fitted_slew_and_load", job.fitted_point},
                            {"sampled_skew", job.sampled_skew},
                            {"deck", portable_path(runs[j].deck)}});
            judged.push_back(j);
            ratios.push_back(check.ratio());
        }
        if (judged.empty()) throw Error("prove mis: " + plan.set.cell + " " + plan.set.key() + " has no point to judge");
        size_t worst_job = judged[largest_of(ratios)];
        fit::HeldOut worst_point{jobs[worst_job].skew, jobs[worst_job].predicted, runs[worst_job].spice.delay};
        double worst_ratio = worst_point.ratio();
        bool held = worst_ratio <= 1;
        passed = passed && held;
        double worst_pct = 100 * (worst_point.predicted - worst_point.simulated) / std::abs(worst_point.simulated);
        const auto& job = jobs[worst_job];
        nlohmann::json verdict = {{"library", world.library_of(plan)},
                                  {"cell", plan.set.cell},
                                  {"key", plan.set.key()},
                                  {"passed", held},
                                  {"fitted", true},
                                  {"worst_ratio", worst_ratio},
                                  {"worst_error_pct", worst_pct},
                                  {"worst_error_ps", (worst_point.predicted - worst_point.simulated) * 1e12},
                                  {"worst_slew_ps", job.point.slew * 1e12},
                                  {"worst_load_ff", job.point.load * 1e15},
                                  {"worst_skew_ps", job.skew * 1e12}};
        verdicts.push_back(verdict);
        flavour_verdicts[flavour].push_back(verdict);
        if (!held)
            misses += miss_key(plan.set, world.contexts[flavour]->corner, config.vdd) + "  left out of " +
                      world.libraries[flavour] + ".mis.json: the model gives " + ps(worst_point.predicted) +
                      " ps against ngspice " + ps(worst_point.simulated) + " ps, " + fixed(worst_pct, 2) + "% at " +
                      ps(job.point.slew) + " ps, " + significant(job.point.load * 1e15, 4) + " fF and a skew of " +
                      ps(job.skew) + " ps, " + fixed(worst_ratio, 3) + " times the bound of 5% or 2 ps (prove mis run " +
                      record.run_id() + ")\n";
    }
    text += std::string("\nResult: ") + (passed ? "every set within its bound" : "a set MISSED") + "\n";

    std::string folder = request.paths.reports() + "/prove_mis";
    write_file(folder + "/mis.txt", text);
    write_file(proof_path(request.paths), nlohmann::json({{"run_id", record.run_id()},
                                                          {"rows", rows},
                                                          {"verdicts", verdicts},
                                                          {"passed", passed}})
                                              .dump(1) + "\n");
    record.write_beside(proof_path(request.paths));
    write_file(request.paths.reports() + "/mis_misses.txt", misses);

    // Leave out of each model the sets that missed
    for (size_t k = 0; k < config.flavours.size(); ++k) {
        std::string path = model_path(request.paths.liberty(), world.libraries[k]);
        auto json = nlohmann::json::parse(read_file(path));
        apply_verdicts(json, flavour_verdicts[k], record.run_id());
        model_from_json(json, path);
        write_file(path, json.dump(1) + "\n");
    }
    std::fputs(text.c_str(), stdout);
    std::printf("prove mis: run %s\n", record.run_id().c_str());
    return passed;
}

void report_mis(const MisRequest& request) {
    const auto& config = request.config;
    std::string proof_file = proof_path(request.paths);
    if (!fs::exists(proof_file)) throw Error("report: " + proof_file + " is missing; run pifan prove mis");
    auto proof = nlohmann::json::parse(read_file(proof_file));
    std::string proof_run = proof.at("run_id").get<std::string>();

    std::string out = "# Multiple-input switching\n\nGenerated by `" + request.generator + "` from prove mis run " +
                      proof_run + " and the sweeps named below. Do not edit: rerun `pifan mis`, `pifan prove mis` and "
                      "`pifan report mis`.\n\n";
    out += "Each set's inputs ramp with the same slew, and the skew is the time from the first input's 50% crossing "
           "to the next one's (a third input crosses twice the skew after the first). The delay is taken from the later "
           "input's crossing where the output needs every input of the set, and from the earlier one's where any input "
           "moves it. The sweep runs on the solver at " + format_number(config.vdd) + " V, at the slews and loads that "
           "each set's fit takes from its cell's grid (three of each, and more where the zero-skew delay needs them) and " +
           std::to_string(config.skew_samples) + " skews from -S to S.\n\n";
    out += "| Column | Meaning |\n|---|---|\n"
           "| Fitted | The slews and loads of the fit, as their counts |\n"
           "| Largest share, Largest in ps | The largest difference over the fitted points between the delay at zero "
           "skew and the larger of the two single-input arcs of the set's ends, which is the arc a max-delay timer takes "
           "for inputs that arrive together. The first is the largest as a share of that arc and the second the largest "
           "in ps, each with the arc, the slew and the load. A share is large where the arc lies near zero, as it does "
           "for a slow input on a fast cell. |\n"
           "| Effect ends | The largest skew, over the fitted points and both signs, beyond which every sampled delay lies "
           "within 1% of its arc, with its fraction of S and its point |\n"
           "| S | The skew range's widening over the ramp plus twice the larger delay or transition of the end arcs |\n"
           "| Proof | The model's worst error against ngspice at the proof's slews, loads and skews, which the fit "
           "does not take, and at the named cases (bound 5% or 2 ps), with its slew, load and skew |\n";

    std::map<std::string, nlohmann::json> verdicts;
    for (auto& verdict : proof.at("verdicts"))
        verdicts[verdict.at("library").get<std::string>() + " " + verdict.at("cell").get<std::string>() + " " +
                 verdict.at("key").get<std::string>()] = verdict;

    for (auto& flavour : config.flavours) {
        std::string library =
            liberty::library_name(config.corner, config.vdd, kit::corner(config.corner).temp_c, flavour);
        std::string sweep_file = json_path(request.paths, library);
        if (!fs::exists(sweep_file)) throw Error("report: " + sweep_file + " is missing; run pifan mis");
        auto sweep = nlohmann::json::parse(read_file(sweep_file));
        auto model = read_model_file(model_path(request.paths.liberty(), library));
        if (model.run_id != sweep.at("run_id").get<std::string>() || model.prove_run_id != proof_run)
            throw Error("report: " + model_path(request.paths.liberty(), library) + " is not the model of sweep " +
                        sweep.at("run_id").get<std::string>() + " judged by prove mis run " + proof_run);
        out += "\n## " + flavour + "\n\n" + library + ", sweep run " + sweep.at("run_id").get<std::string>() +
               " on library run " + sweep.at("library_run").get<std::string>() + ".\n\n";
        out += "| Cell | Set | Reference | Fitted | Largest share | Largest in ps | Effect ends | S | Proof |\n"
               "|---|---|---|---|---|---|---|---|---|\n";
        for (auto& set : sweep.at("sets")) {
            std::string cell = set.at("cell").get<std::string>(), key = set.at("key").get<std::string>();
            auto found = verdicts.find(library + " " + cell + " " + key);
            if (found == verdicts.end()) throw Error("report: prove mis run " + proof_run + " judged no " + cell + " " + key);
            const auto& verdict = found->second;
            if (!set.at("fitted").get<bool>()) {
                out += "| " + cell + " | " + set.at("label").get<std::string>() + " | " +
                       set.at("reference").get<std::string>() + " | " + axes_text(set) + " | not fitted: " +
                       set.at("reason").get<std::string>() + " | | | | left out |\n";
                continue;
            }
            auto difference = [](const nlohmann::json& row, bool share) {
                std::string head = share ? fixed(row.at("pct").get<double>(), 1) + "%"
                                         : fixed(row.at("ps").get<double>(), 1) + " ps";
                return head + " (arc " + fixed(row.at("arc_ps").get<double>(), 1) + " ps at " +
                       significant(row.at("slew_ps").get<double>(), 4) + " ps, " +
                       significant(row.at("load_ff").get<double>(), 4) + " fF)";
            };
            const auto& effect = set.at("effect_end");
            bool held = verdict.at("passed").get<bool>();
            std::string held_text = fixed(verdict.at("worst_error_pct").get<double>(), 2) + "% (" +
                                    fixed(verdict.at("worst_error_ps").get<double>(), 2) + " ps) at " +
                                    significant(verdict.at("worst_slew_ps").get<double>(), 4) + " ps, " +
                                    significant(verdict.at("worst_load_ff").get<double>(), 4) + " fF, " +
                                    fixed(verdict.at("worst_skew_ps").get<double>(), 1) + " ps" +
                                    (held ? "" : ", left out");
            out += "| " + cell + " | " + set.at("label").get<std::string>() + " | " +
                   set.at("reference").get<std::string>() + " | " + axes_text(set) + " | " +
                   difference(set.at("largest_share"), true) + " | " +
                   difference(set.at("largest_difference"), false) + " | " +
                   fixed(effect.at("ps").get<double>(), 1) + " ps (" + fixed(effect.at("u").get<double>(), 2) +
                   " S at " + significant(effect.at("slew_ps").get<double>(), 4) + " ps, " +
                   significant(effect.at("load_ff").get<double>(), 4) + " fF) | " +
                   format_number(set.at("widening").get<double>()) + " | " + held_text + " |\n";
        }
    }

    // Worst proof error of each cell and flavour over its fitted sets
    out += "\n## Worst proof error\n\nThe largest error over the fitted sets of each cell, with the number of sets "
           "left out.\n\n| Cell |";
    for (auto& flavour : config.flavours) out += " " + flavour + " |";
    out += "\n|---|";
    for (size_t k = 0; k < config.flavours.size(); ++k) out += "---|";
    out += "\n";
    for (auto& cell : config.cells) {
        out += "| " + cell.cell + " |";
        for (auto& flavour : config.flavours) {
            std::string library =
                liberty::library_name(config.corner, config.vdd, kit::corner(config.corner).temp_c, flavour);
            std::string name = kit::cell_name(cell.cell, kit::flavour(flavour));
            double worst = 0;
            int judged = 0, left = 0;
            for (auto& [key, verdict] : verdicts) {
                if (verdict.at("library") != library || verdict.at("cell") != name) continue;
                if (!verdict.at("passed").get<bool>()) ++left;
                if (!verdict.at("fitted").get<bool>()) continue;
                double error = verdict.at("worst_error_pct").get<double>();
                if (judged == 0 || std::abs(error) > std::abs(worst)) worst = error;
                ++judged;
            }
            out += " " + (judged ? fixed(worst, 2) + "%" : std::string("none fitted")) +
                   (left ? ", " + std::to_string(left) + " left out" : "") + " |";
        }
        out += "\n";
    }

    // The named cases, each against ngspice
    bool any_case = false;
    for (auto& row : proof.at("rows")) {
        if (!row.at("case").get<bool>()) continue;
        if (!any_case) {
            out += "\n## Named cases\n\nThe last two columns say whether the fit used the case's slew and load "
                   "together, and whether the case's skew is one of the sampled fractions of S.\n\n"
                   "| Library | Cell | Set | Slew | Load | Skew | Model | ngspice | Solver | Error | Fitted point | "
                   "Sampled skew |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n";
            any_case = true;
        }
        out += "| " + row.at("library").get<std::string>() + " | " + row.at("cell").get<std::string>() + " | " +
               row.at("key").get<std::string>() + " | " + significant(row.at("slew_ps").get<double>(), 4) + " ps | " +
               significant(row.at("load_ff").get<double>(), 4) + " fF | " + fixed(row.at("skew_ps").get<double>(), 1) +
               " ps | " + fixed(row.at("model_ps").get<double>(), 2) + " ps | " +
               fixed(row.at("ngspice_ps").get<double>(), 2) + " ps | " + fixed(row.at("solver_ps").get<double>(), 2) +
               " ps | " + fixed(row.at("error_pct").get<double>(), 2) + "% | " +
               (row.at("fitted_slew_and_load").get<bool>() ? "yes" : "no") + " | " +
               (row.at("sampled_skew").get<bool>() ? "yes" : "no") + " |\n";
    }
    std::string report = request.paths.reports() + "/multiple_input_switching.md";
    write_file(report, out);
    std::printf("report: wrote %s\n", report.c_str());
}

}  // namespace pifan::mis
