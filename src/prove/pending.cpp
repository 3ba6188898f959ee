// The list of unmet figures, signoff/pending
#include "prove/pending.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

#include <cctype>
#include <filesystem>
#include <map>
#include <set>
#include <sstream>

namespace pifan::prove {

std::vector<PendingRow> parse_pending(const std::string& text, const std::string& name) {
    std::vector<PendingRow> rows;
    std::set<std::string> keys;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        std::string content = trim(line);
        if (content.empty() || content[0] == '#') continue;
        size_t gap = content.find("  ");
        if (gap == std::string::npos) throw ParseError(name, number, "a row needs a key, two spaces and its reason");
        PendingRow row{content.substr(0, gap), trim(content.substr(gap)), number};
        if (row.key.find_first_of(" \t") != std::string::npos)
            throw ParseError(name, number, "the key '" + row.key + "' holds a space");
        if (row.key.find(':') == std::string::npos)
            throw ParseError(name, number, "the key '" + row.key + "' is not NAME:CHECK");
        if (row.reason.empty()) throw ParseError(name, number, "the row has no reason");
        if (!keys.insert(row.key).second) throw ParseError(name, number, "the key " + row.key + " is listed twice");
        rows.push_back(row);
    }
    return rows;
}

std::vector<PendingRow> read_pending(const std::string& path) {
    if (!std::filesystem::exists(path)) throw Error("pending list " + path + " is missing");
    return parse_pending(read_file(path), path);
}

std::vector<std::string> unlisted_misses(const std::vector<PendingRow>& misses, const std::vector<PendingRow>& pending) {
    std::set<std::string> keys;
    for (auto& row : pending) keys.insert(row.key);
    std::vector<std::string> unlisted;
    for (auto& miss : misses)
        if (!keys.count(miss.key)) unlisted.push_back(miss.key);
    return unlisted;
}

std::string gate_of(const std::string& key) {
    size_t colon = key.find(':');
    if (colon == std::string::npos) return "";
    std::string rest = lower(key.substr(colon + 1));
    std::string check = rest.substr(0, rest.find(':'));
    if (check == "reference") return "the kit median";

    // Words of CHECK and ITEM
    std::vector<std::string> words{""};
    for (char letter : rest) {
        if (std::isalnum(static_cast<unsigned char>(letter)))
            words.back() += letter;
        else if (!words.back().empty())
            words.emplace_back();
    }
    for (auto& word : words) {
        if (word == "prove") return "a prove step";
        if (word == "median") return "the kit median";
        if (word == "paths" || word == "path") return "a timed path";
    }
    return "";
}

std::string rewrite_reasons(const std::string& text, const std::string& name, const std::vector<PendingRow>& misses,
                            int& rewritten) {
    std::map<std::string, std::string> reasons;
    for (auto& miss : misses) {
        auto [found, added] = reasons.emplace(miss.key, miss.reason);
        if (!added && found->second != miss.reason)
            throw Error("the misses give " + miss.key + " two reasons: '" + found->second + "' and '" + miss.reason + "'");
    }
    std::map<int, std::string> replaced;
    for (auto& row : parse_pending(text, name)) {
        auto found = reasons.find(row.key);
        if (found != reasons.end()) replaced[row.line] = row.key + "  " + found->second;
    }
    rewritten = static_cast<int>(replaced.size());

    // Copy the text line by line, with its line ends
    std::string out;
    size_t start = 0;
    for (int number = 1; start < text.size(); ++number) {
        size_t end = text.find('\n', start);
        size_t next = end == std::string::npos ? text.size() : end + 1;
        auto found = replaced.find(number);
        if (found == replaced.end()) {
            out += text.substr(start, next - start);
        } else {
            bool carriage = end != std::string::npos && end > start && text[end - 1] == '\r';
            out += found->second + (carriage ? "\r" : "") + (end == std::string::npos ? "" : "\n");
        }
        start = next;
    }
    return out;
}

}  // namespace pifan::prove
