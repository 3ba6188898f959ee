// The signoff configurations list exactly the cells and libraries of the flow configurations
#include "characterize/config.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/writer.hpp"

#include <catch2/catch_test_macros.hpp>
#include <toml++/toml.hpp>

#include <fnmatch.h>

#include <cstdio>
#include <filesystem>
#include <set>
#include <string>

using namespace pifan;

namespace {

struct SignoffLists {
    std::set<std::string> cells;
    std::vector<std::string> libraries;    // patterns of every corner
    std::vector<std::pair<std::string, double>> absent;   // corners with no lib, and their supplies
};

SignoffLists read_signoff(const std::string& path) {
    auto table = toml::parse_file(path);
    SignoffLists lists;
    if (auto cells = table["library"]["cells"].as_array())
        for (auto& cell : *cells) lists.cells.insert(cell.value<std::string>().value());
    if (auto corners = table["corner"].as_array()) {
        for (auto& corner : *corners) {
            const auto* entry = corner.as_table();
            if (auto libs = entry->get("lib")) {
                for (auto& lib : *libs->as_array()) lists.libraries.push_back(lib.value<std::string>().value());
            } else {
                double vdd = entry->get("vdd") ? entry->get("vdd")->value<double>().value() : 0.0;
                lists.absent.push_back({entry->get("name")->value<std::string>().value(), vdd});
            }
        }
    }
    return lists;
}

void check_equal(const std::string& flow_path, const std::string& signoff_path) {
    std::string root = PIFAN_SOURCE_DIR;
    auto config = characterize::read_config(root + "/" + flow_path);
    auto lists = read_signoff(root + "/" + signoff_path);
    std::printf("signoff lists: %s against %s\n", signoff_path.c_str(), flow_path.c_str());

    // Cells
    std::set<std::string> cells;
    for (auto& flavour : config.flavours)
        for (auto& base : config.cells_of(flavour)) cells.insert(kit::cell_name(base, kit::flavour(flavour)));
    CHECK(lists.cells == cells);

    // A corner with no lib stands in signoff/pending as not built, and its supply is not written
    std::string name = std::filesystem::path(signoff_path).stem().string();
    std::string pending = read_file(root + "/signoff/pending");
    std::set<double> skipped;
    for (auto& [corner_name, vdd] : lists.absent) {
        std::string row = name + ":liberty:" + corner_name + "/present  ";
        INFO(corner_name << " of " << signoff_path << " has no lib and no row " << row << "in signoff/pending");
        CHECK(pending.find(row) != std::string::npos);
        skipped.insert(vdd);
    }

    // Every library the flow writes is read by a corner, and every pattern reads one
    const auto& corner = kit::corner(config.corner);
    std::set<std::string> files;
    for (auto& flavour : config.flavours)
        for (double vdd : config.supplies)
            if (!skipped.count(vdd))
                files.insert("build/liberty/" + liberty::library_name(corner.name, vdd, corner.temp_c, flavour) + ".lib");
    for (auto& file : files) {
        bool read = false;
        for (auto& pattern : lists.libraries) read = read || fnmatch(pattern.c_str(), file.c_str(), 0) == 0;
        INFO(file << " is read by no corner of " << signoff_path);
        CHECK(read);
    }
    for (auto& pattern : lists.libraries) {
        bool used = false;
        for (auto& file : files) used = used || fnmatch(pattern.c_str(), file.c_str(), 0) == 0;
        INFO(pattern << " of " << signoff_path << " matches no library that " << flow_path << " writes");
        CHECK(used);
    }
}

}  // namespace

TEST_CASE("signoff/pifan_ci.toml lists exactly configs/ci.toml", "[liberty]") {
    check_equal("configs/ci.toml", "signoff/pifan_ci.toml");
}

TEST_CASE("signoff/pifan.toml lists exactly configs/release.toml", "[liberty]") {
    check_equal("configs/release.toml", "signoff/pifan.toml");
}

TEST_CASE("signoff configurations widen no bound", "[liberty]") {
    // Every arc is held to the specification's 5% or 2 ps; no class of arcs is given more
    for (auto path : {"signoff/pifan_ci.toml", "signoff/pifan.toml", "signoff/pifan.limits.toml"}) {
        auto table = toml::parse_file(std::string(PIFAN_SOURCE_DIR) + "/" + path);
        INFO(path);
        CHECK_FALSE(table["models"]["wider"]);
        CHECK_FALSE(table["models"]["differs"]);
        if (auto limits = table["limits"].as_table()) {
            CHECK_FALSE(limits->contains("arc_error_pct"));
            CHECK_FALSE(limits->contains("arc_error_ps"));
        }
    }
}
