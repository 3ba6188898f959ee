// Error histograms of a signed-off library
#include "report/histogram.hpp"

#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"

#include <nlohmann/json.hpp>
#include <toml++/toml.hpp>

#include <fnmatch.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <sstream>
#include <utility>
#include <sys/wait.h>

namespace pifan::report {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

const char* const kPngSignature = "\x89PNG\r\n\x1a\n";

std::string printed(const char* format, double value) {
    char buffer[48];
    std::snprintf(buffer, sizeof buffer, format, value);
    return buffer;
}

std::string signed_pct(double value) { return printed("%+.3g", value) + "%"; }
std::string plain_pct(double value) { return printed("%.3g", value) + "%"; }

double signed_error_pct(double value, double reference) {
    return 100 * (value - reference) / std::abs(reference);
}

json load_report(const std::string& path) {
    std::string text = read_file(path);
    try {
        return json::parse(text);
    } catch (const json::parse_error& error) {
        throw Error(path + ": not JSON: " + error.what());
    }
}

// Arcs items of one report
Errors arc_errors_of(const json& report, const std::string& path, const std::string& corner) {
    Errors errors;
    errors.source = path;
    if (!report.is_object() || !report.contains("checks") || !report["checks"].is_object())
        throw Error(path + ": no checks object");
    const json& checks = report["checks"];
    if (!checks.contains("arcs"))
        throw Error(path + ": no arcs check (run signoff with --only arcs,reference)");
    const json& arcs = checks["arcs"];
    if (!arcs.is_object() || !arcs.contains("items") || !arcs["items"].is_array())
        throw Error(path + ": the arcs check has no items list");

    for (const json& item : arcs["items"]) {
        if (!item.is_object() || !item.contains("name") || !item["name"].is_string())
            throw Error(path + ": an arcs item has no name: " + item.dump());
        std::string name = item["name"].get<std::string>();
        auto parts = split(name, '/');
        bool timed = parts.size() >= 4 && (parts[2] == "delay" || parts[2] == "slew");
        std::string where = path + ": arcs item " + name + ": ";

        // Keep delay and slew items of the corner
        if (!timed) {
            if (item.contains("table_ps")) throw Error(where + "has table_ps but is no delay or slew item");
            continue;
        }
        if (!corner.empty() && parts[1] != corner) continue;

        // Read the table value and the ngspice span
        if (!item.contains("table_ps")) throw Error(where + "has no table_ps");
        if (!item["table_ps"].is_number()) throw Error(where + "table_ps is not a number: " + item["table_ps"].dump());
        if (!item.contains("ngspice_ps")) throw Error(where + "has no ngspice_ps");
        const json& spice = item["ngspice_ps"];
        if (!spice.is_array() || spice.empty())
            throw Error(where + "ngspice_ps is no list of values (did the output cross its thresholds?): " + spice.dump());
        double table = item["table_ps"].get<double>();
        double low = 0, high = 0;
        for (std::size_t k = 0; k < spice.size(); ++k) {
            if (!spice[k].is_number()) throw Error(where + "ngspice_ps holds a value that is not a number: " + spice.dump());
            double value = spice[k].get<double>();
            low = k == 0 ? value : std::min(low, value);
            high = k == 0 ? value : std::max(high, value);
        }
        if (!std::isfinite(table) || !std::isfinite(low) || !std::isfinite(high))
            throw Error(where + "holds a value that is not finite");

        // Compare with the nearer end of the span
        double reference = table < low ? low : table > high ? high : table;
        if (reference == 0) throw Error(where + "ngspice gives 0 ps, so no relative error exists");
        errors.samples.push_back({name, signed_error_pct(table, reference)});
    }

    if (errors.samples.empty())
        throw Error(path + ": the arcs check holds no delay or slew item" + (corner.empty() ? "" : " of corner " + corner));
    return errors;
}

// Fields of one CSV line, with quoted fields as Python's csv module writes them
std::vector<std::string> csv_fields(const std::string& line, const std::string& path, int number) {
    std::vector<std::string> fields(1);
    bool quoted = false;
    for (std::size_t k = 0; k < line.size(); ++k) {
        char c = line[k];
        if (quoted) {
            if (c == '"' && k + 1 < line.size() && line[k + 1] == '"') {
                fields.back() += '"';
                ++k;
            } else if (c == '"') {
                quoted = false;
            } else {
                fields.back() += c;
            }
        } else if (c == '"') {
            quoted = true;
        } else if (c == ',') {
            fields.emplace_back();
        } else {
            fields.back() += c;
        }
    }
    if (quoted) throw ParseError(path, number, "unclosed quote");
    return fields;
}

std::string gnuplot_string(const std::string& text) {
    std::string quoted = "'";
    for (char c : text) quoted += c == '\'' ? std::string("''") : std::string(1, c);
    return quoted + "'";
}

std::string edge(double value) { return printed("%g", value); }

std::string bin_label(const Histogram& histogram, std::size_t row) {
    std::size_t bins = histogram.counts.size();
    if (row == 0) return "<" + edge(histogram.edges.front());
    if (row == bins + 1) return ">=" + edge(histogram.edges.back());
    return "[" + edge(histogram.edges[row - 1]) + "," + edge(histogram.edges[row]) + ")";
}

// Counts of underflow, every bin and overflow, in that order
std::vector<std::size_t> all_counts(const Histogram& histogram) {
    std::vector<std::size_t> counts{histogram.underflow};
    counts.insert(counts.end(), histogram.counts.begin(), histogram.counts.end());
    counts.push_back(histogram.overflow);
    return counts;
}

std::string last_lines(const std::string& path, std::size_t wanted) {
    std::vector<std::string> lines;
    try {
        lines = split(read_file(path), '\n');
    } catch (const Error&) {
        return "";
    }
    while (!lines.empty() && trim(lines.back()).empty()) lines.pop_back();
    std::size_t first = lines.size() > wanted ? lines.size() - wanted : 0;
    std::string text;
    for (std::size_t k = first; k < lines.size(); ++k) text += (text.empty() ? "" : " | ") + lines[k];
    return text;
}

// Stem of the Liberty file of this section, checked against the files the run read
std::string library_of(const json& report, const SectionRequest& request) {
    std::vector<std::string> read;
    if (report.contains("inputs") && report["inputs"].is_object()) {
        for (const auto& entry : report["inputs"].items()) {
            if (ends_with(entry.key(), ".lib")) read.push_back(fs::path(entry.key()).stem().string());
        }
    }
    if (request.library.empty()) {
        if (read.size() != 1)
            throw Error(request.report_path + ": the run read " + std::to_string(read.size()) +
                        " Liberty files, so the library must be named");
        return read.front();
    }
    if (std::find(read.begin(), read.end(), request.library) == read.end())
        throw Error(request.report_path + ": the run read no Liberty file named " + request.library + ".lib");
    return request.library;
}

std::string text_field(const json& report, const std::string& key, const std::string& path) {
    if (!report.contains(key) || !report[key].is_string()) throw Error(path + ": no " + key + " string");
    return report[key].get<std::string>();
}

std::string input_line(const json& report, const std::string& library) {
    for (const auto& entry : report["inputs"].items()) {
        if (fs::path(entry.key()).stem().string() != library) continue;
        std::string hash = entry.value().is_string() ? entry.value().get<std::string>() : "";
        return "`" + entry.key() + "`" + (hash.empty() ? "" : " (sha256 " + hash.substr(0, 12) + ")");
    }
    return "`" + library + ".lib`";
}

}  // namespace

Errors read_arc_errors(const std::string& report_path, const std::string& corner) {
    return arc_errors_of(load_report(report_path), report_path, corner);
}

Errors read_kit_errors(const std::string& csv_path) {
    Errors errors;
    errors.source = csv_path;
    auto lines = split(read_file(csv_path), '\n');
    for (auto& line : lines) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
    }
    while (!lines.empty() && lines.back().empty()) lines.pop_back();
    if (lines.empty()) throw Error(csv_path + ": empty file");

    // Find the columns by name
    auto header = csv_fields(lines[0], csv_path, 1);
    std::map<std::string, std::size_t> column;
    for (const char* name : {"cell", "arc", "table", "index", "own_ps", "kit_ps"}) {
        auto found = std::find(header.begin(), header.end(), name);
        if (found == header.end()) throw ParseError(csv_path, 1, std::string("no column ") + name + " in the header");
        column[name] = found - header.begin();
    }

    // Read every row
    const std::vector<std::string> timed{"cell_rise", "cell_fall", "rise_transition", "fall_transition"};
    for (std::size_t row = 1; row < lines.size(); ++row) {
        int number = static_cast<int>(row) + 1;
        auto fields = csv_fields(lines[row], csv_path, number);
        if (fields.size() != header.size())
            throw ParseError(csv_path, number, std::to_string(fields.size()) + " fields, the header has " +
                                                   std::to_string(header.size()));
        const std::string& table = fields[column["table"]];
        if (ends_with(table, "_constraint")) {
            ++errors.constraints;
            continue;
        }
        if (std::find(timed.begin(), timed.end(), table) == timed.end())
            throw ParseError(csv_path, number, "table " + table + " is no delay, slew or constraint table");

        auto own = parse_number(fields[column["own_ps"]]);
        auto kit = parse_number(fields[column["kit_ps"]]);
        if (!own) throw ParseError(csv_path, number, "own_ps is not a number: " + fields[column["own_ps"]]);
        if (!kit) throw ParseError(csv_path, number, "kit_ps is not a number: " + fields[column["kit_ps"]]);
        if (!std::isfinite(*own) || !std::isfinite(*kit) || *kit == 0)
            throw ParseError(csv_path, number, "own_ps and kit_ps must be finite and kit_ps other than 0");
        std::string label = fields[column["cell"]] + " " + fields[column["arc"]] + " " + table + " (" +
                            fields[column["index"]] + ")";
        errors.samples.push_back({label, signed_error_pct(*own, *kit)});
    }

    if (errors.samples.empty()) throw Error(csv_path + ": no delay or slew row");
    return errors;
}

double median(std::vector<double> values) {
    if (values.empty()) throw Error("median of no values");
    std::sort(values.begin(), values.end());
    std::size_t middle = values.size() / 2;
    if (values.size() % 2 == 1) return values[middle];
    return (values[middle - 1] + values[middle]) / 2;
}

Histogram make_histogram(const std::vector<Sample>& samples, const Binning& binning) {
    if (samples.empty()) throw Error("no entries to bin");
    if (binning.bins < 1 || !(binning.width_pct > 0) || !std::isfinite(binning.low_pct) || !std::isfinite(binning.width_pct))
        throw Error("bins must be at least one, of a positive finite width");

    Histogram histogram;
    for (int k = 0; k <= binning.bins; ++k) histogram.edges.push_back(binning.low_pct + k * binning.width_pct);
    histogram.counts.assign(binning.bins, 0);

    // Count each entry in the bin whose lower edge is the last one at or below it
    std::vector<double> signed_errors, absolute_errors;
    double absolute_sum = 0;
    for (const auto& sample : samples) {
        double error = sample.error_pct;
        if (!std::isfinite(error)) throw Error("error of " + sample.label + " is not finite");
        auto above = std::upper_bound(histogram.edges.begin(), histogram.edges.end(), error);
        if (above == histogram.edges.begin())
            ++histogram.underflow;
        else if (above == histogram.edges.end())
            ++histogram.overflow;
        else
            ++histogram.counts[above - histogram.edges.begin() - 1];

        signed_errors.push_back(error);
        absolute_errors.push_back(std::abs(error));
        absolute_sum += std::abs(error);
        if (histogram.count == 0 || std::abs(error) > std::abs(histogram.worst.error_pct)) histogram.worst = sample;
        ++histogram.count;
    }

    // Summarise the whole set
    histogram.median_pct = median(signed_errors);
    histogram.median_absolute_pct = median(absolute_errors);
    histogram.mean_absolute_pct = absolute_sum / histogram.count;
    return histogram;
}

std::string format_table(const Histogram& histogram) {
    auto counts = all_counts(histogram);
    std::size_t tallest = *std::max_element(counts.begin(), counts.end());
    const std::size_t longest_bar = 50;

    std::ostringstream text;
    char line[96];
    std::snprintf(line, sizeof line, "%9s %9s %7s\n", "from %", "to %", "count");
    text << line;
    for (std::size_t row = 0; row < counts.size(); ++row) {
        std::string from = row == 0 ? "-inf" : edge(histogram.edges[row - 1]);
        std::string to = row + 1 == counts.size() ? "+inf" : edge(histogram.edges[row]);

        // Scale the bar when the tallest bin would not fit
        std::size_t marks = counts[row];
        if (tallest > longest_bar) marks = counts[row] == 0 ? 0 : std::max<std::size_t>(1, counts[row] * longest_bar / tallest);
        std::snprintf(line, sizeof line, "%9s %9s %7zu", from.c_str(), to.c_str(), counts[row]);
        text << line << (marks > 0 ? " " + std::string(marks, '#') : "") << "\n";
    }
    if (tallest > longest_bar) text << "(one # is about " << printed("%.3g", double(tallest) / longest_bar) << " entries)\n";
    return text.str();
}

std::string format_summary(const Histogram& histogram) {
    return std::to_string(histogram.count) + " entries: median " + signed_pct(histogram.median_pct) +
           ", median |error| " + plain_pct(histogram.median_absolute_pct) + ", mean |error| " +
           plain_pct(histogram.mean_absolute_pct) + ", worst " + signed_pct(histogram.worst.error_pct) + " at " +
           histogram.worst.label + ", " + std::to_string(histogram.underflow) + " below and " +
           std::to_string(histogram.overflow) + " above the bins";
}

std::string draw_png(const Histogram& histogram, const std::string& title, const std::string& folder,
                     const std::string& stem) {
    std::string gnuplot;
    try {
        gnuplot = find_program("gnuplot");
    } catch (const Error& error) {
        throw Error("cannot draw " + stem + ".png: " + error.what() + "; install gnuplot-nox");
    }

    fs::create_directories(folder);
    fs::path base = fs::absolute(folder);
    fs::path png = base / (stem + ".png");
    fs::path log = base / (stem + ".log");
    fs::remove(png);

    // Write the bars, one row a bin with underflow and overflow at the ends
    auto counts = all_counts(histogram);
    std::ostringstream data;
    for (std::size_t row = 0; row < counts.size(); ++row)
        data << row << " " << counts[row] << " \"" << bin_label(histogram, row) << "\"\n";
    write_file((base / (stem + ".dat")).string(), data.str());

    // Write the script with whole-number ticks and room above the tallest bar
    std::size_t tallest = *std::max_element(counts.begin(), counts.end());
    std::size_t step = std::max<std::size_t>(1, (tallest + 7) / 8);
    std::ostringstream script;
    script << "set terminal pngcairo size 900,540 font ',10'\n"
           << "set output " << gnuplot_string(stem + ".png") << "\n"
           << "set title " << gnuplot_string(title) << " noenhanced\n"
           << "set xlabel 'signed error (%), a value on an edge counts in the bin above' noenhanced\n"
           << "set ylabel 'entries'\n"
           << "set style fill solid 0.7 border -1\n"
           << "set boxwidth 0.8\n"
           << "set xtics rotate by -45 noenhanced\n"
           << "set xrange [-0.6:" << counts.size() - 0.4 << "]\n"
           << "set yrange [0:" << tallest + step << "]\n"
           << "set ytics 0," << step << "\n"
           << "set grid ytics\n"
           << "plot " << gnuplot_string(stem + ".dat") << " using 1:2:xtic(3) with boxes linecolor rgb '#3060a0' notitle\n";
    write_file((base / (stem + ".gp")).string(), script.str());

    // Run gnuplot in the folder and check the PNG it writes
    int status = run_program({gnuplot, stem + ".gp"}, base.string(), log.string());
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error("gnuplot failed on " + (base / (stem + ".gp")).string() + " with " + describe_status(status) +
                    ": " + last_lines(log.string(), 4));
    std::string written;
    try {
        written = read_file(png.string());
    } catch (const Error&) {
        throw Error("gnuplot wrote no " + png.string() + "; see " + log.string());
    }
    if (written.compare(0, 8, std::string(kPngSignature, 8)) != 0)
        throw Error(png.string() + " is not a PNG file; see " + log.string());
    return png.string();
}

std::string library_section(const SectionRequest& request) {
    json report = load_report(request.report_path);
    std::string library = library_of(report, request);
    std::string run = text_field(report, "name", request.report_path);
    std::string version = text_field(report, "version", request.report_path);
    std::string verdict = text_field(report, "verdict", request.report_path);

    // Take the kit median that signoff judged, where the kit has tables at this corner
    const bool with_kit = request.unlike_kit.empty();
    double kit_median = 0;
    if (with_kit) {
        std::string figure = "kit_median_error_" + request.corner + "_plain_pct";
        if (!report.contains("figures") || !report["figures"].is_object() || !report["figures"].contains(figure) ||
            !report["figures"][figure].is_number())
            throw Error(request.report_path + ": no figure " + figure + " (was the reference check run?)");
        kit_median = report["figures"][figure].get<double>();
    }

    // Bin both comparisons
    Errors spice = arc_errors_of(report, request.report_path, request.corner);
    Errors kit = with_kit ? read_kit_errors(request.reference_path) : Errors{};

    // Keep the library's own cells, whose names lead each label
    auto keep_own = [&](Errors& errors, char separator) {
        if (request.cell_suffix.empty()) return;
        std::vector<Sample> own;
        for (auto& sample : errors.samples) {
            std::string cell = sample.label.substr(0, sample.label.find(separator));
            if (ends_with(cell, request.cell_suffix)) own.push_back(sample);
        }
        if (own.empty())
            throw Error(errors.source + ": no entry of a cell ending in " + request.cell_suffix);
        errors.samples = own;
    };
    keep_own(spice, '/');
    if (spice.samples.empty())
        throw Error(request.report_path + ": no delay or slew item of corner " + request.corner);
    Histogram against_spice = make_histogram(spice.samples, request.ngspice_bins);
    Histogram against_kit;
    if (with_kit) {
        keep_own(kit, ' ');
        against_kit = make_histogram(kit.samples, request.kit_bins);
    }

    // Draw both charts
    std::string spice_stem = library + "_ngspice";
    std::string kit_stem = library + "_kit";
    draw_png(against_spice, library + " against ngspice, signoff run " + run, request.output_folder, spice_stem);
    if (with_kit)
        draw_png(against_kit, library + " against the kit's " + request.corner + " tables, signoff run " + run,
                 request.output_folder, kit_stem);

    // Write the section
    std::ostringstream text;
    text << "## " << library << "\n\n"
         << "These errors come from signoff run `" << run << "` (signoff " << version << ", verdict " << verdict
         << "), which read " << input_line(report, library) << ". Every error is signed, so a positive error means "
         << "that the library's value is larger than its reference. A value exactly on a bin edge is counted in "
         << "the bin above it.\n\n"
         << "| Figure | Value | Bound |\n|---|---|---|\n";
    if (with_kit)
        text << "| Kit median error, " << request.corner << " plain, every library of the run (signoff) | "
             << plain_pct(kit_median) << " | " << format_number(request.plain_bound_pct) << "% |\n"
             << "| Kit median error of this library, recomputed from the CSV | "
             << plain_pct(against_kit.median_absolute_pct) << " | " << format_number(request.plain_bound_pct)
             << "% |\n";
    else
        text << "| Kit median error | not compared: " << request.unlike_kit << " | |\n";
    text << "| Worst against ngspice | " << signed_pct(against_spice.worst.error_pct) << " at `"
         << against_spice.worst.label << "` | |\n";
    if (with_kit)
        text << "| Worst against the kit | " << signed_pct(against_kit.worst.error_pct) << " at `"
             << against_kit.worst.label << "` | |\n";
    text << "\n";

    text << "### Against ngspice\n\n"
         << "Each delay and slew item of the arcs check in `" << request.report_path
         << "` compares table_ps with the nearer end of the ngspice_ps span, and an entry inside the span has no "
         << "error.\n\n"
         << "```text\n" << format_summary(against_spice) << "\n\n" << format_table(against_spice) << "```\n\n"
         << "![" << library << " against ngspice](" << spice_stem << ".png)\n\n";

    if (!with_kit) {
        text << "### Against the kit\n\nNot compared: signoff corner " << request.corner << " has no kit table ("
             << request.unlike_kit << ").\n";
        return text.str();
    }
    text << "### Against the kit\n\n"
         << "Each delay and slew row of `" << request.reference_path << "` compares own_ps with kit_ps.";
    if (kit.constraints > 0) text << " Its " << kit.constraints << " constraint rows are not binned.";
    text << "\n\n"
         << "```text\n" << format_summary(against_kit) << "\n\n" << format_table(against_kit) << "```\n\n"
         << "![" << library << " against the kit](" << kit_stem << ".png)\n";
    return text.str();
}

std::string write_library_report(const SectionRequest& request) {
    SectionRequest named = request;
    named.library = library_of(load_report(request.report_path), request);
    std::string path = (fs::path(request.output_folder) / (named.library + ".md")).string();
    write_file(path, library_section(named));
    return path;
}


std::vector<LibraryCorner> corners_of_run(const std::string& report_path, const std::string& signoff_config_path,
                                          const std::vector<std::string>& flavours) {
    // The corners of the configuration and their lib patterns
    struct CornerEntry {
        std::string name, unlike_kit;
        std::vector<std::string> patterns;
    };
    std::vector<CornerEntry> corners;
    toml::table config;
    try {
        config = toml::parse_file(signoff_config_path);
    } catch (const toml::parse_error& error) {
        throw Error(signoff_config_path + ": not a signoff configuration: " + std::string(error.description()));
    }
    auto* entries = config["corner"].as_array();
    if (!entries) throw Error(signoff_config_path + ": no [[corner]]");
    for (auto& node : *entries) {
        auto* entry = node.as_table();
        auto name = entry ? (*entry)["name"].value<std::string>() : std::nullopt;
        if (!name) throw Error(signoff_config_path + ": a [[corner]] has no name");
        CornerEntry corner{*name, (*entry)["unlike_kit"].value_or(std::string()), {}};
        if (auto* libs = (*entry)["lib"].as_array())
            for (auto& lib : *libs) {
                auto pattern = lib.value<std::string>();
                if (!pattern) throw Error(signoff_config_path + ": a lib of corner " + *name + " is not text");
                corner.patterns.push_back(*pattern);
            }
        corners.push_back(corner);
    }

    // Committed copies that the rebuilt check compares are inputs of the run, but no corner reads them
    std::vector<std::string> committed;
    if (auto* rebuilt = config["rebuilt"].as_array())
        for (auto& node : *rebuilt) {
            auto* entry = node.as_table();
            auto pattern = entry ? (*entry)["committed"].value<std::string>() : std::nullopt;
            if (!pattern) throw Error(signoff_config_path + ": a [[rebuilt]] names no committed file");
            committed.push_back(*pattern);
        }

    // Each Liberty input of the run, named by exactly one corner
    json report = load_report(report_path);
    if (!report.contains("inputs") || !report["inputs"].is_object()) throw Error(report_path + ": no inputs object");
    std::vector<LibraryCorner> found;
    for (const auto& input : report["inputs"].items()) {
        const std::string& file = input.key();
        if (!ends_with(file, ".lib")) continue;
        bool copy = false;
        for (auto& pattern : committed) copy = copy || fnmatch(pattern.c_str(), file.c_str(), 0) == 0;
        if (copy) continue;
        std::vector<const CornerEntry*> naming;
        for (auto& corner : corners)
            for (auto& pattern : corner.patterns)
                if (fnmatch(pattern.c_str(), file.c_str(), 0) == 0) {
                    naming.push_back(&corner);
                    break;
                }
        if (naming.size() != 1)
            throw Error(report_path + ": " + file + " is named by " + std::to_string(naming.size()) +
                        " corners of " + signoff_config_path + ", not one");
        found.push_back({fs::path(file).stem().string(), naming.front()->name, naming.front()->unlike_kit});
    }
    if (found.empty()) throw Error(report_path + ": the run read no Liberty file");

    // In the order of the corners, then of the flavours
    auto rank = [&](const LibraryCorner& entry) {
        std::size_t corner = 0, flavour = 0;
        while (corner < corners.size() && corners[corner].name != entry.corner) ++corner;
        std::string tag = entry.library.substr(entry.library.rfind('_') + 1);
        while (flavour < flavours.size() && flavours[flavour] != tag) ++flavour;
        return std::make_pair(corner, flavour);
    };
    std::stable_sort(found.begin(), found.end(),
                     [&](const LibraryCorner& a, const LibraryCorner& b) { return rank(a) < rank(b); });
    return found;
}

}  // namespace pifan::report
