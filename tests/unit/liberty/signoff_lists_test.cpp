// The signoff configurations list exactly the cells and libraries of the flow configurations
#include "characterize/config.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "liberty/library_steps.hpp"
#include "liberty/writer.hpp"

#include <catch2/catch_test_macros.hpp>
#include <toml++/toml.hpp>

#include <fnmatch.h>

#include <cstdio>
#include <filesystem>
#include <map>
#include <set>
#include <string>

using namespace pifan;

namespace {

struct SignoffLists {
    std::set<std::string> cells;
    std::vector<std::string> libraries;    // patterns of every corner
    std::vector<std::pair<std::string, double>> absent;   // corners with no lib, and their supplies
    std::vector<std::pair<std::string, double>> supplies; // corners that give a supply, and it
};

SignoffLists read_signoff(const std::string& path) {
    auto table = toml::parse_file(path);
    SignoffLists lists;
    if (auto cells = table["library"]["cells"].as_array())
        for (auto& cell : *cells) lists.cells.insert(cell.value<std::string>().value());
    if (auto corners = table["corner"].as_array()) {
        for (auto& corner : *corners) {
            const auto* entry = corner.as_table();
            if (entry->get("vdd"))
                lists.supplies.push_back({entry->get("name")->value<std::string>().value(),
                                          entry->get("vdd")->value<double>().value()});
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

    // The flow names this signoff configuration, whose corner names are those of its pending keys
    std::string name = std::filesystem::path(signoff_path).stem().string();
    CHECK(config.signoff == name);
    for (auto& [corner_name, vdd] : lists.supplies) {
        INFO("corner " << corner_name << " at " << vdd << " V of " << signoff_path);
        CHECK(corner_name == liberty::signoff_corner_name(kit::corner(config.corner), vdd));
    }

    // A corner with no lib stands in signoff/pending as not built, and its supply is not written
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
    std::map<std::string, std::string> unread_rows;
    for (auto& flavour : config.flavours)
        for (double vdd : config.supplies)
            if (!skipped.count(vdd)) {
                std::string file = "build/liberty/" + liberty::library_name(corner.name, vdd, corner.temp_c, flavour) + ".lib";
                files.insert(file);
                unread_rows[file] = name + ":liberty:*" + kit::flavour(flavour).suffix + "/" +
                                    liberty::signoff_corner_name(corner, vdd) + "/present  ";
            }
    // A written library that no corner reads leaves its flavour's cells out of that corner, so
    // signoff/pending holds a row for all of them
    for (auto& [file, row] : unread_rows) {
        bool read = false;
        for (auto& pattern : lists.libraries) read = read || fnmatch(pattern.c_str(), file.c_str(), 0) == 0;
        if (read) continue;
        INFO(file << " is read by no corner of " << signoff_path << " and has no row " << row << "in signoff/pending");
        CHECK(pending.find("\n" + row) != std::string::npos);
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

        // differs declares the written pin capacitance's own definition and nothing else
        if (auto differs = table["models"]["differs"].as_table()) {
            for (auto& [key, value] : *differs) {
                INFO("differs." << key.str());
                CHECK(key.str() == "capacitance");
                auto reason = value.value<std::string>();
                REQUIRE(reason);
                CHECK(reason->find("driver and cell together") != std::string::npos);
                CHECK(reason->find("pifan prove power") != std::string::npos);
            }
        }
        if (auto limits = table["limits"].as_table()) {
            CHECK_FALSE(limits->contains("arc_error_pct"));
            CHECK_FALSE(limits->contains("arc_error_ps"));
        }
    }
}

TEST_CASE("Pending keys of a cell left out name the signoff configuration and the supply's corner", "[liberty]") {
    const auto& tt = kit::corner("tt");
    CHECK(liberty::signoff_corner_name(tt, 0.70) == "tt");
    CHECK(liberty::signoff_corner_name(tt, 0.80) == "tt_0p80v");
    CHECK(liberty::signoff_corner_name(tt, 0.50) == "tt_0p50v");
    CHECK(liberty::signoff_corner_name(kit::corner("ss"), 0.63) == "ss");
    CHECK(liberty::left_out_key("pifan", tt, 0.80, "NOR3xp33_ASAP7_75t_R") ==
          "pifan:liberty:NOR3xp33_ASAP7_75t_R/tt_0p80v/present");
    CHECK(liberty::left_out_key("pifan_ci", tt, 0.70, "INVx1_ASAP7_75t_R") ==
          "pifan_ci:liberty:INVx1_ASAP7_75t_R/tt/present");
    CHECK_THROWS_AS(liberty::left_out_key("", tt, 0.70, "INVx1_ASAP7_75t_R"), Error);

    // A flow configuration with no signoff key stops before any run
    liberty::CharacterizeRequest request;
    request.config = characterize::read_config(std::string(PIFAN_SOURCE_DIR) + "/tests/cases/config/good.toml");
    REQUIRE(request.config.signoff.empty());
    try {
        liberty::characterize_libraries(request);
        FAIL("no Error was thrown");
    } catch (const Error& error) {
        std::printf("  stopped as expected: %s\n", error.what());
        CHECK(std::string(error.what()).find("no signoff key") != std::string::npos);
    }
}
