// SPICE decks, the ngspice runner and the raw reader
#include "common/error.hpp"
#include "common/text.hpp"
#include "kit/kit.hpp"
#include "spice/deck.hpp"
#include "spice/ngspice.hpp"
#include "spice/raw.hpp"

#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_floating_point.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <filesystem>
#include <unistd.h>

namespace fs = std::filesystem;
using namespace pifan;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::WithinRel;

namespace {

std::string scratch(const std::string& name) {
    auto folder = fs::temp_directory_path() / ("pifan-test-spice-" + std::to_string(getpid())) / name;
    fs::remove_all(folder);
    fs::create_directories(folder);
    return folder.string();
}

std::string kit_osdi() { return kit::Kit::open("asap7").osdi(); }

// Resistor divider swept twice, so the raw file holds two plots
const char* kDivider = R"(* Divider sweep for the raw reader
.temp 25
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
set filetype={{format}}
set appendwrite
save v(in) v(out) v1#branch
dc v1 0 1 0.25
write divider.raw
alter r2 1k
dc v1 0 1 0.25
write divider.raw
.endc
.end
)";

void check_divider(const std::vector<spice::Plot>& plots) {
    REQUIRE(plots.size() == 2);
    for (const auto& plot : plots) REQUIRE(plot.points() == 5);
    const auto& in = plots[0].column("v(in)");
    const auto& out_first = plots[0].column("v(out)");
    const auto& out_second = plots[1].column("v(out)");
    const auto& branch = plots[1].column("v1#branch");
    for (size_t i = 0; i < 5; ++i) {
        CHECK_THAT(in[i], WithinRel(0.25 * i, 1e-12) || Catch::Matchers::WithinAbs(0, 1e-15));
        CHECK(std::abs(out_first[i] - 0.75 * in[i]) < 1e-12);
        CHECK(std::abs(out_second[i] - 0.5 * in[i]) < 1e-12);
        // Current into the source's + node is minus the divider current
        CHECK(std::abs(branch[i] + in[i] / 2000.0) < 1e-15);
    }
    // The branch current answers to both of its names
    CHECK(&plots[1].column("i(v1)") == &branch);
    CHECK_THROWS_AS(plots[0].column("v(nothing)"), Error);
}

// Set a variable for one scope
class ScopedEnv {
public:
    ScopedEnv(const char* name, const char* value) : name_(name) {
        const char* old = std::getenv(name);
        had_ = old != nullptr;
        if (had_) old_ = old;
        setenv(name, value, 1);
    }
    ~ScopedEnv() {
        if (had_)
            setenv(name_.c_str(), old_.c_str(), 1);
        else
            unsetenv(name_.c_str());
    }

private:
    std::string name_, old_;
    bool had_ = false;
};

}  // namespace

TEST_CASE("render fills every key and refuses a mismatch", "[spice][deck]") {
    std::string text = "* Title {{name}}\nr1 a b {{ value }}\nr2 b 0 {{value}}\n";

    SECTION("every key has a value") {
        auto out = spice::render(text, {{"name", "x"}, {"value", "1k"}}, "t.sp");
        CHECK(out == "* Title x\nr1 a b 1k\nr2 b 0 1k\n");
    }
    SECTION("a key with no value") {
        CHECK_THROWS_WITH(spice::render(text, {{"name", "x"}}, "t.sp"), ContainsSubstring("{{value}} has no value"));
    }
    SECTION("a value the template never uses") {
        CHECK_THROWS_WITH(spice::render(text, {{"name", "x"}, {"value", "1k"}, {"extra", "2"}}, "t.sp"),
                          ContainsSubstring("extra is not used"));
    }
    SECTION("an unclosed key") {
        CHECK_THROWS_AS(spice::render("r1 a b {{value\n}}", {{"value", "1"}}, "t.sp"), ParseError);
    }
    SECTION("a missing template file") {
        CHECK_THROWS_AS(spice::render_file(scratch("render") + "/none.sp", {}), Error);
    }
}

TEST_CASE("a deck must set its temperature, and ngspice must run at it", "[spice][runner]") {
    std::string log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n";
    CHECK_NOTHROW(spice::check_temperature("* Deck\n.temp 25\n.end\n", log, "deck.sp"));
    CHECK_THROWS_WITH(spice::check_temperature("* Deck\n.end\n", log, "deck.sp"), ContainsSubstring("27 C"));
    CHECK_THROWS_WITH(spice::check_temperature("* Deck\n.temp 100\n.end\n", log, "deck.sp"), ContainsSubstring("not 100 C"));
    CHECK_THROWS_WITH(spice::check_temperature("* Deck\n.temp 25\n.end\n", "No analysis\n", "deck.sp"),
                      ContainsSubstring("no analysis temperature"));
}

TEST_CASE("every deck template starts with a title line and sets the temperature", "[spice][deck]") {
    for (const char* name : {"device_sweep.sp", "device_points.sp", "cell_edge.sp", "cell_state.sp", "fanout.sp"}) {
        std::string text = read_file(std::string(PIFAN_SOURCE_DIR) + "/decks/" + name);
        INFO(name);
        CHECK(starts_with(text, "* Pifan "));
        CHECK_THAT(text, ContainsSubstring("\n.temp {{temp}}\n"));
    }
}

TEST_CASE("failure lines pick errors and failed measures, not model warnings", "[spice][runner]") {
    std::string clean = "Warning: Model issue on line 99 :\nunrecognized parameter (version) - ignored\n"
                        "No. of Data Rows : 9\nNote: Simulation executed from .control section\n";
    CHECK(spice::failure_lines(clean).empty());

    std::string broken = clean + "Error: no such device or model name vx\n meas tran foo trig v(d) val=5 failed!\n" +
                         "doAnalyses: TRAN:  Timestep too small\n";
    auto lines = spice::failure_lines(broken);
    REQUIRE(lines.size() == 3);
    CHECK(lines[0] == "Error: no such device or model name vx");
    CHECK_THAT(lines[1], ContainsSubstring("failed!"));
    CHECK_THAT(lines[2], ContainsSubstring("Timestep too small"));
}

TEST_CASE("the reltol of a deck's options line is read and replaced alone, and a deck without one is refused",
          "[spice][runner]") {
    std::string deck = "* State\n.temp 0\n.options reltol=1e-5 gmin=1e-15 itl1=2000\nv1 a 0 1\n.end\n";
    CHECK(spice::deck_reltol(deck, "state.sp") == 1e-5);
    CHECK(spice::with_reltol(deck, 1e-4, "state.sp") ==
          "* State\n.temp 0\n.options reltol=0.0001 gmin=1e-15 itl1=2000\nv1 a 0 1\n.end\n");
    CHECK(spice::deck_reltol("* Path\n.OPTIONS reltol=1e-05\n.end\n", "path.sp") == 1e-5);

    // No reltol, a garbled one, and reltol on a line that is not an options line
    CHECK_THROWS_WITH(spice::deck_reltol("* X\n.options gmin=1e-12\n.end\n", "x.sp"), ContainsSubstring("set no reltol"));
    CHECK_THROWS_WITH(spice::deck_reltol("* X\n.options reltol=tight\n.end\n", "x.sp"), ContainsSubstring("set no reltol"));
    CHECK_THROWS_WITH(spice::with_reltol("* reltol=1e-5\n.end\n", 1e-4, "x.sp"), ContainsSubstring("set no reltol"));
}

TEST_CASE("the runner fails when ngspice is not on PATH", "[spice][runner]") {
    std::string folder = scratch("no-ngspice");
    std::string osdi = folder + "/stand-in.osdi";
    write_file(osdi, "not a model\n");
    ScopedEnv path("PATH", "");
    CHECK_THROWS_WITH(spice::run_ngspice(folder, "deck.sp", "* Empty\n.end\n", osdi),
                      ContainsSubstring("ngspice is not on PATH"));
    CHECK_THROWS_AS(spice::ngspice_version(), Error);
}

TEST_CASE("the runner passes a clean deck and fails a broken one", "[spice][runner][kit]") {
    std::string osdi = kit_osdi();

    SECTION("a clean deck passes and keeps its log") {
        std::string folder = scratch("clean");
        auto run = spice::run_ngspice(folder, "clean.sp", "* Clean deck\n.temp 25\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n", osdi);
        CHECK(fs::exists(run.log));
        CHECK(run.log_text == read_file(run.log));
        CHECK_THAT(read_file(folder + "/.spiceinit"), ContainsSubstring("set num_threads=1"));
        CHECK_THAT(read_file(folder + "/.spiceinit"), ContainsSubstring("osdi " + osdi));
        CHECK(starts_with(spice::ngspice_version(), "ngspice-"));
    }
    SECTION("a deck with an error names the deck and the log") {
        std::string folder = scratch("error");
        std::string deck = "* Broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nalter vnokit dc=2\nop\n.endc\n.end\n";
        try {
            spice::run_ngspice(folder, "broken.sp", deck, osdi);
            FAIL("a deck with an error passed");
        } catch (const Error& error) {
            std::string what = error.what();
            CHECK_THAT(what, ContainsSubstring(folder + "/broken.sp"));
            CHECK_THAT(what, ContainsSubstring(folder + "/broken.log"));
            CHECK_THAT(what, ContainsSubstring("vnokit"));
        }
    }
    SECTION("an unknown model fails") {
        std::string folder = scratch("model");
        std::string deck = "* Unknown model\nvd d 0 1\nnm1 d d 0 0 nmos_nokit l=20n nfin=1\n.op\n.end\n";
        CHECK_THROWS_AS(spice::run_ngspice(folder, "model.sp", deck, osdi), Error);
    }
    SECTION("a failed measure fails") {
        std::string folder = scratch("measure");
        std::string deck = "* Failed measure\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n"
                           ".meas tran never trig v(a) val=5 rise=1 targ v(a) val=6 rise=1\n.end\n";
        CHECK_THROWS_WITH(spice::run_ngspice(folder, "measure.sp", deck, osdi), ContainsSubstring("failed!"));
    }
    SECTION("a run that converges keeps its reltol, and an error other than the operating point is not retried") {
        std::string folder = scratch("retry");
        double used = 0;
        auto run = spice::run_ngspice_retrying_op(folder, "clean.sp",
                                                  "* Clean deck\n.temp 25\n.options reltol=1e-5\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n",
                                                  osdi, 1e-4, used);
        CHECK(used == 1e-5);
        CHECK_FALSE(fs::exists(folder + "/clean_retry.sp"));
        std::string deck = "* Broken deck\n.temp 25\n.options reltol=1e-5\nv1 a 0 1\nr1 a 0 1k\n.control\n"
                           "alter vnokit dc=2\nop\n.endc\n.end\n";
        CHECK_THROWS_WITH(spice::run_ngspice_retrying_op(folder, "broken.sp", deck, osdi, 1e-4, used),
                          ContainsSubstring("vnokit"));
        CHECK_FALSE(fs::exists(folder + "/broken_retry.sp"));
    }
    SECTION("a missing OSDI file fails") {
        std::string folder = scratch("osdi");
        CHECK_THROWS_WITH(spice::run_ngspice(folder, "x.sp", "* X\n.end\n", folder + "/none.osdi"),
                          ContainsSubstring("none.osdi"));
    }
}

TEST_CASE("the raw reader reads binary and ASCII files written by ngspice", "[spice][raw][kit]") {
    std::string osdi = kit_osdi();
    for (const char* format : {"binary", "ascii"}) {
        INFO(format);
        std::string folder = scratch(std::string("raw-") + format);
        spice::run_ngspice(folder, "divider.sp", spice::render(kDivider, {{"format", format}}, "divider"), osdi);
        auto plots = spice::read_raw(folder + "/divider.raw");
        check_divider(plots);
        CHECK(plots[0].name == "DC transfer characteristic");

        // Cut the file inside its second plot
        std::string data = read_file(folder + "/divider.raw");
        write_file(folder + "/short.raw", data.substr(0, data.size() - 20));
        CHECK_THROWS_AS(spice::read_raw(folder + "/short.raw"), Error);
    }
}

TEST_CASE("the raw reader refuses a garbled file", "[spice][raw]") {
    std::string folder = scratch("garbled");
    std::string header = "Title: * t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                         "Variables:\n\t0\tv(a)\tvoltage\n\t1\ti(v1)\tcurrent\n";

    write_file(folder + "/good.raw", header + "Values:\n 0\t1.0\n\t-2e-3\n");
    auto plots = spice::read_raw(folder + "/good.raw");
    REQUIRE(plots.size() == 1);
    CHECK(plots[0].column("v1#branch")[0] == -2e-3);

    write_file(folder + "/value.raw", header + "Values:\n 0\t1.0\n\t-2x-3\n");
    CHECK_THROWS_AS(spice::read_raw(folder + "/value.raw"), ParseError);

    write_file(folder + "/short.raw", header + "Values:\n 0\t1.0\n");
    CHECK_THROWS_AS(spice::read_raw(folder + "/short.raw"), ParseError);

    write_file(folder + "/keyless.raw", "Title: * t\nthis is not a raw file\n");
    CHECK_THROWS_AS(spice::read_raw(folder + "/keyless.raw"), ParseError);

    write_file(folder + "/variables.raw",
               "Title: * t\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
               "Variables:\n\t0\tv(a)\tvoltage\nBinary:\n");
    CHECK_THROWS_AS(spice::read_raw(folder + "/variables.raw"), ParseError);

    write_file(folder + "/binary.raw", header + "Binary:\n" + std::string(12, '\0'));
    CHECK_THROWS_AS(spice::read_raw(folder + "/binary.raw"), ParseError);

    write_file(folder + "/empty.raw", "");
    CHECK_THROWS_AS(spice::read_raw(folder + "/empty.raw"), ParseError);

    CHECK_THROWS_AS(spice::read_raw(folder + "/none.raw"), Error);
}
