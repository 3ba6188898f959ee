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

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <optional>
#include <set>
#include <string>
#include <vector>

using namespace pifan;

namespace {

const std::string root = PIFAN_SOURCE_DIR;

struct SignoffCorner {
    std::string name, process;
    std::optional<double> vdd, temp;
    std::optional<std::vector<std::string>> libs;   // none when the corner gives no lib
};

struct SignoffLists {
    std::set<std::string> cells;
    std::vector<SignoffCorner> corners;   // the included file's first, each merged by name
};

// Corners of one file, added to those already read; a key given twice fails
void read_corners(const std::string& path, std::vector<SignoffCorner>& corners) {
    auto table = toml::parse_file(root + "/" + path);
    auto entries = table["corner"].as_array();
    if (!entries) return;
    for (auto& node : *entries) {
        const auto* entry = node.as_table();
        REQUIRE(entry);
        auto name = (*entry)["name"].value<std::string>();
        REQUIRE(name);
        SignoffCorner* corner = nullptr;
        for (auto& known : corners)
            if (known.name == *name) corner = &known;
        if (!corner) {
            corners.push_back({*name, "", {}, {}, {}});
            corner = &corners.back();
        }
        INFO("corner " << *name << " of " << path);
        if (auto process = (*entry)["process"].value<std::string>()) {
            CHECK(corner->process.empty());
            corner->process = *process;
        }
        if (auto vdd = (*entry)["vdd"].value<double>()) {
            CHECK_FALSE(corner->vdd);
            corner->vdd = *vdd;
        }
        if (auto temp = (*entry)["temp"].value<double>()) {
            CHECK_FALSE(corner->temp);
            corner->temp = *temp;
        }
        if (auto libs = (*entry)["lib"].as_array()) {
            CHECK_FALSE(corner->libs);
            corner->libs.emplace();
            for (auto& lib : *libs) corner->libs->push_back(lib.value<std::string>().value());
        }
    }
}

SignoffLists read_signoff(const std::string& path) {
    auto table = toml::parse_file(root + "/" + path);
    SignoffLists lists;
    if (auto cells = table["library"]["cells"].as_array())
        for (auto& cell : *cells) lists.cells.insert(cell.value<std::string>().value());
    if (auto include = table["include"].value<std::string>()) read_corners(*include, lists.corners);
    read_corners(path, lists.corners);
    return lists;
}

// Every way in which the signoff configuration differs from its flow configurations, as sentences
std::vector<std::string> differences(const std::vector<std::string>& flow_paths, const std::string& signoff_path,
                                     const std::string& pending_path) {
    auto lists = read_signoff(signoff_path);
    std::string pending = "\n" + read_file(root + "/" + pending_path);
    std::string name = std::filesystem::path(signoff_path).stem().string();
    std::vector<std::string> found;
    auto has_row = [&](const std::string& key) { return pending.find("\n" + key + "  ") != std::string::npos; };

    // Each corner that gives a process and supply is named as the pending keys name it, at the kit's temperature
    for (auto& corner : lists.corners) {
        if (corner.process.empty() || !corner.vdd) continue;
        const auto& kit_corner = kit::corner(corner.process);
        std::string expected = liberty::signoff_corner_name(kit_corner, *corner.vdd);
        if (corner.name != expected)
            found.push_back("corner " + corner.name + " at " + format_number(*corner.vdd) + " V is named as " + expected);
        if (!corner.temp || std::abs(*corner.temp - kit_corner.temp_c) > 1e-9)
            found.push_back("corner " + corner.name + " is not at the kit's " + format_number(kit_corner.temp_c) + " C");
    }

    // A corner with no lib stands in the pending list as not built
    std::set<std::string> skipped;
    for (auto& corner : lists.corners) {
        if (corner.libs) continue;
        skipped.insert(corner.name);
        std::string key = name + ":liberty:" + corner.name + "/present";
        if (!has_row(key)) found.push_back("corner " + corner.name + " has no lib and no row " + key);
    }

    // Cells, every library that the flow writes, and the cells that each corner reads
    std::set<std::string> cells;
    std::set<std::string> files;
    std::map<std::string, std::set<std::string>> present;
    for (auto& flow_path : flow_paths) {
        auto config = characterize::read_config(root + "/" + flow_path);
        if (config.signoff != name) found.push_back(flow_path + " names signoff configuration '" + config.signoff + "'");
        const auto& corner = kit::corner(config.corner);
        for (auto& flavour : config.flavours) {
            for (auto& base : config.cells_of(flavour)) cells.insert(kit::cell_name(base, kit::flavour(flavour)));
            for (double vdd : config.supplies) {
                std::string signoff_corner = liberty::signoff_corner_name(corner, vdd);
                bool declared = false;
                for (auto& entry : lists.corners) declared = declared || entry.name == signoff_corner;
                if (!declared) found.push_back(flow_path + " writes at corner " + signoff_corner + ", which is not declared");
                if (skipped.count(signoff_corner)) continue;
                std::string file = "build/liberty/" + liberty::library_name(corner.name, vdd, corner.temp_c, flavour) + ".lib";
                files.insert(file);

                // A written library that no corner reads leaves its flavour's cells out of that corner
                bool read = false;
                for (auto& entry : lists.corners)
                    if (entry.libs)
                        for (auto& pattern : *entry.libs)
                            if (fnmatch(pattern.c_str(), file.c_str(), 0) == 0) {
                                read = true;
                                for (auto& base : config.cells_of(flavour))
                                    present[entry.name].insert(kit::cell_name(base, kit::flavour(flavour)));
                            }
                std::string key = name + ":liberty:*" + kit::flavour(flavour).suffix + "/" + signoff_corner + "/present";
                if (!read && !has_row(key)) found.push_back(file + " is read by no corner and has no row " + key);
            }
        }
    }
    for (auto& cell : cells)
        if (!lists.cells.count(cell)) found.push_back(cell + " is characterised but not in [library] cells");
    for (auto& cell : lists.cells)
        if (!cells.count(cell)) found.push_back(cell + " is in [library] cells but characterised by no configuration");

    // signoff judges every cell of [library] at every corner, so a cell that a corner's libraries
    // do not hold stands in the pending list by name or by its flavour
    for (auto& corner : lists.corners) {
        if (!corner.libs) continue;
        for (auto& cell : lists.cells) {
            if (present[corner.name].count(cell)) continue;
            std::string flavour_key;
            for (auto& flavour : kit::flavours())
                if (cell.size() > flavour.suffix.size() &&
                    cell.compare(cell.size() - flavour.suffix.size(), flavour.suffix.size(), flavour.suffix) == 0)
                    flavour_key = name + ":liberty:*" + flavour.suffix + "/" + corner.name + "/present";
            std::string key = name + ":liberty:" + cell + "/" + corner.name + "/present";
            if (!has_row(key) && (flavour_key.empty() || !has_row(flavour_key)))
                found.push_back(cell + " is not in a library of corner " + corner.name + " and has no row " + key);
        }
    }

    // Every pattern reads a written library
    for (auto& corner : lists.corners) {
        if (!corner.libs) continue;
        for (auto& pattern : *corner.libs) {
            bool used = false;
            for (auto& file : files) used = used || fnmatch(pattern.c_str(), file.c_str(), 0) == 0;
            if (!used) found.push_back(pattern + " of corner " + corner.name + " matches no library that the flow writes");
        }
    }
    return found;
}

// Checks that a signoff configuration and its flow configurations agree, and prints how they differ
void check_equal(const std::vector<std::string>& flow_paths, const std::string& signoff_path) {
    std::string flows;
    for (auto& path : flow_paths) flows += (flows.empty() ? "" : ", ") + path;
    std::printf("signoff lists: %s against %s\n", signoff_path.c_str(), flows.c_str());
    auto found = differences(flow_paths, signoff_path, "signoff/pending");
    for (auto& text : found) std::printf("  %s\n", text.c_str());
    CHECK(found.empty());
}

}  // namespace

TEST_CASE("signoff/pifan_ci.toml lists exactly the CI sample at tt", "[liberty]") {
    check_equal({"configs/ci.toml"}, "signoff/pifan_ci.toml");
}

TEST_CASE("signoff/pifan_ci_corners.toml lists exactly the CI sample at ss and ff", "[liberty]") {
    check_equal({"configs/ci_ss.toml", "configs/ci_ff.toml"}, "signoff/pifan_ci_corners.toml");
}

TEST_CASE("signoff/pifan.toml lists exactly the release at every corner", "[liberty]") {
    check_equal({"configs/release.toml", "configs/release_ss.toml", "configs/release_ff.toml"}, "signoff/pifan.toml");
}

TEST_CASE("A library that no corner reads, a cell or corner left out of the lists, and a stray pattern are found",
          "[liberty]") {
    const std::vector<std::string> flows{"configs/ci.toml", "configs/ci_ss.toml", "configs/ci_ff.toml"};
    const std::vector<std::string> corner_flows{"configs/ci_ss.toml", "configs/ci_ff.toml"};
    // Each case is named as the configuration it stands for, because signoff names a configuration by its file
    const std::string cases = "tests/cases/signoff/";
    auto holds = [](const std::vector<std::string>& found, const std::string& text) {
        for (auto& entry : found)
            if (entry.find(text) != std::string::npos) return true;
        return false;
    };

    // The ss corner reads nothing, so its library needs its row, and so do the cells it leaves out
    auto unread = differences(corner_flows, cases + "ss_unread/pifan_ci_corners.toml", cases + "pending_empty");
    for (auto& text : unread) std::printf("  found as expected: %s\n", text.c_str());
    CHECK(holds(unread, "pifan_ss_0p63v_100c_R.lib is read by no corner and has no row "
                        "pifan_ci_corners:liberty:*_ASAP7_75t_R/ss/present"));
    CHECK(holds(unread, "NAND2xp33_ASAP7_75t_R is not in a library of corner ss and has no row "
                        "pifan_ci_corners:liberty:NAND2xp33_ASAP7_75t_R/ss/present"));
    CHECK(differences(corner_flows, cases + "ss_unread/pifan_ci_corners.toml", cases + "pending_ss_unread").empty());

    // One configuration for samples whose cells differ by corner leaves cells out of each corner
    auto absent = differences(flows, cases + "mixed/pifan_ci.toml", cases + "pending_empty");
    for (auto& text : absent) std::printf("  found as expected: %s\n", text.c_str());
    CHECK(holds(absent, "INVx4_ASAP7_75t_R is not in a library of corner tt"));
    CHECK(holds(absent, "INVx2_ASAP7_75t_R is not in a library of corner ss"));
    CHECK(holds(absent, "INVx1_ASAP7_75t_SL is not in a library of corner ff"));
    CHECK(holds(absent, "configs/ci_ss.toml names signoff configuration 'pifan_ci_corners'"));
    CHECK_FALSE(holds(absent, "INVx1_ASAP7_75t_R is not in a library"));
    CHECK_FALSE(holds(absent, "is read by no corner"));

    // Only the tt configuration is given, so the ss and ff libraries and INVx4_R are unknown
    auto tt_only = differences({"configs/ci.toml"}, cases + "mixed/pifan_ci.toml", cases + "pending_empty");
    CHECK(holds(tt_only, "INVx4_ASAP7_75t_R is in [library] cells but characterised by no configuration"));
    CHECK(holds(tt_only, "build/liberty/pifan_ss_0p63v_100c_R.lib of corner ss matches no library"));
    CHECK(holds(tt_only, "build/liberty/pifan_ff_0p77v_0c_R.lib of corner ff matches no library"));

    // A cell missing from [library], a corner with no lib and no row, and a misnamed supply
    auto broken = differences(corner_flows, cases + "broken/pifan_ci_corners.toml", cases + "pending_empty");
    for (auto& text : broken) std::printf("  found as expected: %s\n", text.c_str());
    CHECK(holds(broken, "INVx4_ASAP7_75t_R is characterised but not in [library] cells"));
    CHECK(holds(broken, "corner ff has no lib and no row pifan_ci_corners:liberty:ff/present"));
    CHECK(holds(broken, "corner ss_cold is not at the kit's 100 C"));
    CHECK(holds(broken, "corner ss_cold at 0.63 V is named as ss"));
}

TEST_CASE("The CI configurations declare the specification's corners as they are", "[liberty]") {
    // Each corner of a CI configuration, which does not include the limits file, equals its namesake there
    auto spec = read_signoff("signoff/pifan.limits.toml");
    auto differs_from_spec = [&](const std::string& path) {
        std::vector<std::string> found;
        for (auto& corner : read_signoff(path).corners) {
            const SignoffCorner* known = nullptr;
            for (auto& entry : spec.corners)
                if (entry.name == corner.name) known = &entry;
            if (!known) {
                found.push_back("corner " + corner.name + " is no corner of the specification");
                continue;
            }
            if (corner.process != known->process || corner.vdd != known->vdd || corner.temp != known->temp)
                found.push_back("corner " + corner.name + " differs from the specification's");
        }
        return found;
    };
    for (auto path : {"signoff/pifan_ci.toml", "signoff/pifan_ci_corners.toml"}) {
        INFO(path);
        CHECK(differs_from_spec(path).empty());
        CHECK_FALSE(toml::parse_file(root + "/" + path)["include"]);
    }

    // A supply 10 mV off, and a corner that the specification does not name
    auto shifted = differs_from_spec("tests/cases/signoff/shifted/pifan_ci_corners.toml");
    REQUIRE(shifted.size() == 1);
    CHECK(shifted[0] == "corner ff differs from the specification's");
    auto broken = differs_from_spec("tests/cases/signoff/broken/pifan_ci_corners.toml");
    REQUIRE(broken.size() == 1);
    CHECK(broken[0] == "corner ss_cold is no corner of the specification");
}

TEST_CASE("signoff configurations widen no bound", "[liberty]") {
    // Every arc is held to the specification's 5% or 2 ps; no class of arcs is given more
    for (auto path : {"signoff/pifan_ci.toml", "signoff/pifan_ci_corners.toml", "signoff/pifan.toml",
                      "signoff/pifan.limits.toml"}) {
        auto table = toml::parse_file(root + "/" + path);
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

TEST_CASE("The ss and ff corners are held to the kit median", "[liberty]") {
    // The kit ships Liberty at both corners' supplies and temperatures, so neither may carry unlike_kit
    for (auto path : {"signoff/pifan_ci.toml", "signoff/pifan_ci_corners.toml", "signoff/pifan.toml",
                      "signoff/pifan.limits.toml"}) {
        auto table = toml::parse_file(root + "/" + path);
        if (auto corners = table["corner"].as_array())
            for (auto& node : *corners) {
                auto name = (*node.as_table())["name"].value<std::string>().value();
                INFO(path << " corner " << name);
                if (name == "tt" || name == "ss" || name == "ff") CHECK_FALSE((*node.as_table())["unlike_kit"]);
            }
    }
}

TEST_CASE("Pending keys of a cell left out name the signoff configuration and the supply's corner", "[liberty]") {
    const auto& tt = kit::corner("tt");
    CHECK(liberty::signoff_corner_name(tt, 0.70) == "tt");
    CHECK(liberty::signoff_corner_name(tt, 0.80) == "tt_0p80v");
    CHECK(liberty::signoff_corner_name(tt, 0.50) == "tt_0p50v");
    CHECK(liberty::signoff_corner_name(kit::corner("ss"), 0.63) == "ss");
    CHECK(liberty::signoff_corner_name(kit::corner("ff"), 0.77) == "ff");
    CHECK(liberty::signoff_corner_name(kit::corner("ss"), 0.70) == "ss_0p70v");
    CHECK(liberty::left_out_key("pifan", tt, 0.80, "NOR3xp33_ASAP7_75t_R") ==
          "pifan:liberty:NOR3xp33_ASAP7_75t_R/tt_0p80v/present");
    CHECK(liberty::left_out_key("pifan_ci", tt, 0.70, "INVx1_ASAP7_75t_R") ==
          "pifan_ci:liberty:INVx1_ASAP7_75t_R/tt/present");
    CHECK(liberty::left_out_key("pifan_ci", kit::corner("ff"), 0.77, "NAND2xp33_ASAP7_75t_R") ==
          "pifan_ci:liberty:NAND2xp33_ASAP7_75t_R/ff/present");
    CHECK_THROWS_AS(liberty::left_out_key("", tt, 0.70, "INVx1_ASAP7_75t_R"), Error);

    // A flow configuration with no signoff key stops before any run
    liberty::CharacterizeRequest request;
    request.config = characterize::read_config(root + "/tests/cases/config/good.toml");
    REQUIRE(request.config.signoff.empty());
    try {
        liberty::characterize_libraries(request);
        FAIL("no Error was thrown");
    } catch (const Error& error) {
        std::printf("  stopped as expected: %s\n", error.what());
        CHECK(std::string(error.what()).find("no signoff key") != std::string::npos);
    }
}
