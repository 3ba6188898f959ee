// ngspice runs
#include "spice/ngspice.hpp"

#include "common/error.hpp"
#include "common/process.hpp"
#include "common/text.hpp"

#include <atomic>
#include <cmath>
#include <optional>
#include <sstream>
#include <cerrno>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <filesystem>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

namespace fs = std::filesystem;

namespace pifan::spice {

namespace {

// Look ngspice up on PATH, as execvp would
std::string find_ngspice() { return find_program("ngspice"); }

bool has_word(const std::string& text, const std::string& word) {
    size_t at = 0;
    while ((at = text.find(word, at)) != std::string::npos) {
        bool left = at == 0 || !std::isalnum(static_cast<unsigned char>(text[at - 1]));
        size_t end = at + word.size();
        bool right = end >= text.size() || !std::isalpha(static_cast<unsigned char>(text[end]));
        if (left && right) return true;
        at = end;
    }
    return false;
}

}  // namespace

std::string ngspice_version() {
    std::string program = find_ngspice();
    std::string folder = fs::temp_directory_path().string();
    static std::atomic<int> serial{0};
    std::string output = folder + "/pifan-ngspice-version-" + std::to_string(getpid()) + "-" +
                         std::to_string(serial++) + ".txt";
    int status = run_program({program, "-v"}, folder, output);
    std::string text;
    try {
        text = read_file(output);
    } catch (const Error&) {
    }
    fs::remove(output);
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error(program + " -v failed (" + describe_status(status) + ")");
    for (const auto& word : split_whitespace(text))
        if (starts_with(word, "ngspice-")) return word;
    throw Error(program + " -v printed no version");
}

std::vector<std::string> failure_lines(const std::string& log_text) {
    static const char* const phrases[] = {
        "failed!",                // a measure that found nothing
        "aborted",                // an analysis given up
        "interrupted",
        "timestep too small",
        "no convergence",
        "no simulations run",
        "is not available",       // a vector asked for that does not exist
        "can't find",
        "unable to find",
        "cannot open",
        "fatal",
    };
    std::vector<std::string> lines;
    for (const auto& raw_line : split(log_text, '\n')) {
        std::string line = lower(trim(raw_line));
        if (line.empty()) continue;
        bool failed = has_word(line, "error");
        for (const char* phrase : phrases)
            if (line.find(phrase) != std::string::npos) failed = true;
        if (failed) lines.push_back(trim(raw_line));
    }
    return lines;
}

RunResult run_ngspice(const std::string& folder, const std::string& deck_name, const std::string& deck_text,
                      const std::string& osdi_path) {
    std::string program = find_ngspice();
    if (!fs::is_regular_file(osdi_path)) throw Error("OSDI model " + osdi_path + " is missing");

    RunResult result;
    result.folder = fs::absolute(folder).lexically_normal().string();
    fs::create_directories(result.folder);
    result.deck = result.folder + "/" + deck_name;
    result.log = result.folder + "/" + fs::path(deck_name).stem().string() + ".log";

    // Pin one thread so parallel runs share the machine fairly
    write_file(result.folder + "/.spiceinit",
               "set num_threads=1\nosdi " + fs::absolute(osdi_path).string() + "\n");
    write_file(result.deck, deck_text);
    fs::remove(result.log);

    int status = run_program({program, "-b", deck_name}, result.folder, result.log);
    try {
        result.log_text = read_file(result.log);
    } catch (const Error&) {
        throw Error("ngspice left no log for " + result.deck + " (" + describe_status(status) + ")");
    }

    auto failures = failure_lines(result.log_text);
    bool exited_clean = WIFEXITED(status) && WEXITSTATUS(status) == 0;
    if (!exited_clean || !failures.empty()) {
        std::string message = "ngspice failed on " + result.deck + " (" + describe_status(status) + ")";
        size_t shown = std::min<size_t>(failures.size(), 8);
        for (size_t i = 0; i < shown; ++i) message += "\n  " + failures[i];
        if (failures.size() > shown)
            message += "\n  ... and " + std::to_string(failures.size() - shown) + " more";
        message += "\n  log: " + result.log;
        throw Error(message);
    }
    check_temperature(deck_text, result.log_text, result.deck);
    return result;
}

namespace {

// The `.options` line that sets reltol, and the place of its value
struct ReltolPlace {
    size_t start = 0, length = 0;
    double value = 0;
};
std::optional<ReltolPlace> find_reltol(const std::string& deck_text) {
    std::istringstream lines(deck_text);
    std::string line;
    size_t offset = 0;
    while (std::getline(lines, line)) {
        size_t at = line.find("reltol=");
        if (starts_with(lower(line), ".options") && at != std::string::npos) {
            size_t begin = at + 7, end = line.find_first_of(" \t", begin);
            if (end == std::string::npos) end = line.size();
            std::string value = line.substr(begin, end - begin);
            char* rest = nullptr;
            double number = std::strtod(value.c_str(), &rest);
            if (rest == value.c_str() || *rest != '\0' || !(number > 0)) return std::nullopt;
            return ReltolPlace{offset + begin, end - begin, number};
        }
        offset += line.size() + 1;
    }
    return std::nullopt;
}

}  // namespace

double deck_reltol(const std::string& deck_text, const std::string& where) {
    auto place = find_reltol(deck_text);
    if (!place) throw Error(where + ": the deck's options set no reltol");
    return place->value;
}

std::string with_reltol(std::string deck_text, double reltol, const std::string& where) {
    auto place = find_reltol(deck_text);
    if (!place) throw Error(where + ": the deck's options set no reltol");
    return deck_text.replace(place->start, place->length, format_number(reltol));
}

RunResult run_ngspice_retrying_op(const std::string& folder, const std::string& deck_name, const std::string& deck_text,
                                  const std::string& osdi_path, double retry_reltol, double& used) {
    std::string where = folder + "/" + deck_name;
    used = deck_reltol(deck_text, where);
    try {
        return run_ngspice(folder, deck_name, deck_text, osdi_path);
    } catch (const Error& error) {
        if (std::string(error.what()).find("operating point could not be simulated") == std::string::npos ||
            used >= retry_reltol)
            throw;
        std::printf("ngspice: %s finds no operating point at reltol %s; running it at %s\n", where.c_str(),
                    format_number(used).c_str(), format_number(retry_reltol).c_str());
        used = retry_reltol;
        return run_ngspice(folder, fs::path(deck_name).stem().string() + "_retry.sp",
                           with_reltol(deck_text, retry_reltol, where), osdi_path);
    }
}

void check_temperature(const std::string& deck_text, const std::string& log_text, const std::string& deck) {
    // The deck's own .temp, which every Pifan deck sets because ngspice's default is 27 C
    std::optional<double> wanted;
    for (const auto& line : split(deck_text, '\n')) {
        auto words = split_whitespace(line);
        if (words.size() >= 2 && lower(words[0]) == ".temp") wanted = parse_number(words[1]);
    }
    if (!wanted) throw Error(deck + " sets no temperature (.temp), and ngspice would run at 27 C");

    // Every analysis must report it
    int reported = 0;
    for (const auto& line : split(log_text, '\n')) {
        size_t at = line.find("analysis at TEMP =");
        if (at == std::string::npos) continue;
        auto words = split_whitespace(line.substr(at + 18));
        auto value = words.empty() ? std::nullopt : parse_number(words[0]);
        if (!value || std::abs(*value - *wanted) > 1e-6)
            throw Error("ngspice ran " + deck + " at " + (words.empty() ? std::string("?") : words[0]) + " C, not " +
                        format_number(*wanted) + " C");
        ++reported;
    }
    if (reported == 0) throw Error("ngspice reported no analysis temperature for " + deck);
}

std::map<std::string, double> read_printed(const std::string& log_text, const std::vector<std::string>& names) {
    std::map<std::string, double> found;
    std::istringstream lines(log_text);
    std::string line;
    while (std::getline(lines, line)) {
        size_t equal = line.find('=');
        if (equal == std::string::npos) continue;
        std::string name = lower(trim(line.substr(0, equal)));
        auto words = split_whitespace(line.substr(equal + 1));
        if (words.empty()) continue;
        if (auto value = parse_number(words[0])) found[name] = *value;
    }
    std::map<std::string, double> out;
    for (auto& name : names) {
        auto at = found.find(lower(name));
        if (at == found.end()) throw Error("ngspice printed no value for " + name);
        out[name] = at->second;
    }
    return out;
}

}  // namespace pifan::spice
