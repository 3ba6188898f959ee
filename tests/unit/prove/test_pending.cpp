// The pending list and the misses it must hold
#include "common/error.hpp"
#include "prove/pending.hpp"

#include <catch2/catch_test_macros.hpp>

using namespace pifan;
using namespace pifan::prove;

TEST_CASE("pending rows read with their reasons", "[prove][pending]") {
    auto rows = parse_pending("# comment\n\nplan:fit:first_order  not built yet: tp0 and gamma\n"
                              "pifan_ci:liberty:INVx1_ASAP7_75t_R/tt/present  left out: 2.1 ps\n",
                              "pending");
    REQUIRE(rows.size() == 2);
    CHECK(rows[0].key == "plan:fit:first_order");
    CHECK(rows[0].reason == "not built yet: tp0 and gamma");
    CHECK(rows[1].line == 4);
}

TEST_CASE("garbled pending rows stop with their line", "[prove][pending]") {
    CHECK_THROWS_AS(parse_pending("plan:fit:first_order\n", "pending"), ParseError);
    CHECK_THROWS_AS(parse_pending("plan fit  reason\n", "pending"), ParseError);
    CHECK_THROWS_AS(parse_pending("nokey  reason\n", "pending"), ParseError);
    CHECK_THROWS_AS(parse_pending("a:b  one\na:b  two\n", "pending"), ParseError);
    CHECK_THROWS_AS(read_pending("/nonexistent/pending"), Error);
}

TEST_CASE("a miss must stand in the pending list", "[prove][pending]") {
    auto pending = parse_pending("pifan_ci:liberty:A_ASAP7_75t_R/tt/present  left out\n", "pending");
    auto listed = parse_pending("pifan_ci:liberty:A_ASAP7_75t_R/tt/present  midpoint 0.7 ps\n", "misses");
    auto unlisted = parse_pending("pifan_ci:liberty:B_ASAP7_75t_R/tt/present  midpoint 0.9 ps\n", "misses");
    CHECK(unlisted_misses(listed, pending).empty());
    CHECK(unlisted_misses(unlisted, pending) == std::vector<std::string>{"pifan_ci:liberty:B_ASAP7_75t_R/tt/present"});
    CHECK(unlisted_misses({}, pending).empty());
}

TEST_CASE("a row that holds a gate can't be pending", "[prove][pending]") {
    // Cells, libraries and fits left out, and work not built yet
    for (auto key : {"pifan:liberty:*_ASAP7_75t_SL/tt/present", "pifan:liberty:XOR2xp5_ASAP7_75t_R/tt_0p50v/present",
                     "pifan_ci:liberty:INVx1_ASAP7_75t_R/tt/present", "plan:fit:first_order/R/tp0_check",
                     "plan:snapped:parallel_copies", "plan:corner:ss", "plan:fit:reference_inverter"}) {
        INFO(key);
        CHECK(gate_of(key).empty());
    }

    // Fits, edges, chains and sized designs that miss at a corner
    for (auto key : {"plan:fit:first_order/ss/R/supply", "plan:fit:first_order/tt/SL/fanout",
                     "plan:fit:logical_effort/ff/R/NAND2xp33_ASAP7_75t_R/A/fall",
                     "plan:fit:chain_model/ss/R/swing_5_24/0p45v", "plan:sizer:design/ff/R/sized_sizes"}) {
        INFO(key);
        CHECK(gate_of(key).empty());
    }

    // The letters of a gate word inside another word
    for (auto key : {"plan:grids:improved_steps", "plan:report:intermediate_tables", "plan:stacks:datapaths",
                     "plan:references:kit", "plan:sizer:pathfinder"}) {
        INFO(key);
        CHECK(gate_of(key).empty());
    }

    // Prove steps, the kit median and timed paths
    CHECK(gate_of("plan:prove:paths/pifan_tt_0p70v_25c_SL") == "a prove step");
    CHECK(gate_of("plan:prove:snapped/parallel_copies") == "a prove step");
    CHECK(gate_of("plan:fit:prove/first_order") == "a prove step");
    CHECK(gate_of("plan:fit:first_order/prove_fit") == "a prove step");
    CHECK(gate_of("plan:power:prove-power/R") == "a prove step");
    CHECK(gate_of("plan:PROVE:devices") == "a prove step");
    CHECK(gate_of("pifan:reference") == "the kit median");
    CHECK(gate_of("pifan:reference:tt_0p80v") == "the kit median");
    CHECK(gate_of("plan:corner:tt/median") == "the kit median");
    CHECK(gate_of("plan:timing:paths") == "a timed path");
    CHECK(gate_of("pifan:paths:SL") == "a timed path");
    CHECK(gate_of("plan:timing:release_paths/SL") == "a timed path");
    CHECK(gate_of("plan:timing:path/fanout4") == "a timed path");
    CHECK(gate_of("plan:pin_model:open_side_loads/path") == "a timed path");
}

TEST_CASE("a rewrite takes each listed miss's reason and keeps every other line", "[prove][pending]") {
    std::string text = "# figures not met\n"
                       "pifan:liberty:*_ASAP7_75t_SL/tt_0p80v/present  path misses by 10.06% (run a)\n"
                       "\n"
                       "# plan\n"
                       "plan:corner:ss  not built yet\n"
                       "pifan:liberty:XOR2xp5_ASAP7_75t_R/tt_0p50v/present  midpoint error 7.24 ps\n";
    auto misses = parse_pending("pifan:liberty:*_ASAP7_75t_SL/tt_0p80v/present  path misses by 10.42% (run b)\n"
                                "pifan:liberty:NOR3xp33_ASAP7_75t_R/tt/present  midpoint error 0.9 ps\n",
                                "misses");
    int rewritten = -1;
    auto out = rewrite_reasons(text, "pending", misses, rewritten);
    CHECK(rewritten == 1);
    CHECK(out == "# figures not met\n"
                 "pifan:liberty:*_ASAP7_75t_SL/tt_0p80v/present  path misses by 10.42% (run b)\n"
                 "\n"
                 "# plan\n"
                 "plan:corner:ss  not built yet\n"
                 "pifan:liberty:XOR2xp5_ASAP7_75t_R/tt_0p50v/present  midpoint error 7.24 ps\n");

    // The last line without its line end, and one with a carriage return
    out = rewrite_reasons("a:b  old\r\nc:d  old", "pending",
                          parse_pending("c:d  new\na:b  newer\n", "misses"), rewritten);
    CHECK(rewritten == 2);
    CHECK(out == "a:b  newer\r\nc:d  new");

    // No miss leaves the text as it is
    out = rewrite_reasons(text, "pending", {}, rewritten);
    CHECK(rewritten == 0);
    CHECK(out == text);
}

TEST_CASE("a rewrite stops on a garbled list or a miss with two reasons", "[prove][pending]") {
    int rewritten = 0;
    CHECK_THROWS_AS(rewrite_reasons("a:b\n", "pending", {}, rewritten), ParseError);
    auto twice = parse_pending("a:b  one\n", "misses");
    auto other = parse_pending("a:b  two\n", "more misses");
    twice.insert(twice.end(), other.begin(), other.end());
    CHECK_THROWS_AS(rewrite_reasons("a:b  old\n", "pending", twice, rewritten), Error);

    // The same reason from two files is one miss
    auto same = parse_pending("a:b  one\n", "misses");
    same.push_back(same.front());
    CHECK(rewrite_reasons("a:b  old\n", "pending", same, rewritten) == "a:b  one\n");
}
