// The signoff configurations list exactly the cells and libraries of the flow configurations
#include "characterize/config.hpp"
#include "kit/kit.hpp"
#include "liberty/writer.hpp"

#include <catch2/catch_test_macros.hpp>
#include <toml++/toml.hpp>

#include <fnmatch.h>

#include <cstdio>
#include <set>
#include <string>

using namespace pifan;

namespace {

struct SignoffLists {
    std::set<std::string> cells;
    std::vector<std::string> libraries;    // patterns of every corner
};

SignoffLists read_signoff(const std::string& path) {
    auto table = toml::parse_file(path);
    SignoffLists lists;
    if (auto cells = table["library"]["cells"].as_array())
        for (auto& cell : *cells) lists.cells.insert(cell.value<std::string>().value());
    if (auto corners = table["corner"].as_array())
        for (auto& corner : *corners)
            if (auto libs = corner.as_table()->get("lib"))
                for (auto& lib : *libs->as_array()) lists.libraries.push_back(lib.value<std::string>().value());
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

    // Every library the flow writes is read by a corner, and every pattern reads one
    const auto& corner = kit::corner(config.corner);
    std::set<std::string> files;
    for (auto& flavour : config.flavours)
        for (double vdd : config.supplies)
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
