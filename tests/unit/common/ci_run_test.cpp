// The CI script with make and signoff stubbed: its status and the pending list
#include "common/process.hpp"
#include "common/text.hpp"

#include <catch2/catch_test_macros.hpp>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>
#include <unistd.h>

using namespace pifan;

namespace {

namespace fs = std::filesystem;

// A copy of .ci/run in a folder of its own, with stubs that exit with the status they are given
fs::path ci_copy() {
    fs::path root = fs::temp_directory_path() / ("pifan-test-ci-" + std::to_string(getpid()));
    fs::remove_all(root);
    fs::create_directories(root / ".ci");
    fs::copy_file(fs::path(PIFAN_SOURCE_DIR) / ".ci/run", root / ".ci/run");
    write_file((root / "scripts/setup.sh").string(), "echo 'setup: stub'\n");
    write_file((root / "signoff/pending").string(), "pifan_ci:liberty:INVx1/tt/present  stub row\n");
    // The corners' sign-off exits with a status of its own
    write_file((root / "bin/make").string(), "#!/bin/sh\necho \"make $*: stub exits $MAKE_STATUS\"\nexit $MAKE_STATUS\n");
    write_file((root / "bin/signoff").string(),
               "#!/bin/sh\nstatus=$SIGNOFF_STATUS\ncase \"$*\" in *pifan_ci_corners*) status=$CORNERS_STATUS ;; esac\n"
               "echo \"signoff $*: stub exits $status\"\nexit $status\n");
    for (auto name : {"make", "signoff"}) fs::permissions(root / "bin" / name, fs::perms::owner_all);
    return root;
}

}  // namespace

TEST_CASE("CI prints the pending list and each step's time, and keeps the status of make and signoff", "[common][ci]") {
    fs::path root = ci_copy();
    struct Case {
        int make, signoff, corners, status;
        bool signs_off;
    };
    for (auto [make, signoff, corners, status, signs_off] :
         {Case{0, 0, 0, 0, true}, Case{0, 1, 0, 1, true}, Case{0, 0, 1, 1, true}, Case{0, 1, 1, 1, true},
          Case{2, 0, 0, 2, false}, Case{2, 1, 1, 2, false}}) {
        std::printf("ci: make test exits %d, signoff exits %d at tt and %d at ss and ff\n", make, signoff, corners);
        std::string output = (root / "ci.log").string();
        int wait_status = run_program({"/usr/bin/env", "PATH=" + (root / "bin").string() + ":" + std::getenv("PATH"),
                                       "MAKE_STATUS=" + std::to_string(make), "SIGNOFF_STATUS=" + std::to_string(signoff),
                                       "CORNERS_STATUS=" + std::to_string(corners), "bash", (root / ".ci/run").string()},
                                      root.string(), output);
        std::string log = read_file(output);
        REQUIRE(WIFEXITED(wait_status));
        CHECK(WEXITSTATUS(wait_status) == status);
        CHECK(log.find("ci: signoff/pending holds:\npifan_ci:liberty:INVx1/tt/present  stub row\n") != std::string::npos);
        CHECK((log.find("signoff run signoff/pifan_ci.toml: stub") != std::string::npos) == signs_off);
        CHECK((log.find("signoff run signoff/pifan_ci_corners.toml: stub") != std::string::npos) == signs_off);

        // Every step that ran has a line of its own with its time; a failed step is the last to run
        CHECK(log.find("ci: step times\n") != std::string::npos);
        CHECK(log.find("ci:   install and build ") != std::string::npos);
        for (auto label : {"device sweeps", "unit tests", "characterisation", "logical effort and multiple-input switching",
                           "first-order model, chain model and sizer", "prove devices, power and paths",
                           "readers, pending list and signoff"}) {
            INFO(label);
            CHECK((log.find("ci:   " + std::string(label) + " ") != std::string::npos) == signs_off);
        }
    }

    // The steps run in order, each without the steps before it, and signoff runs last
    std::string output = (root / "ci.log").string();
    run_program({"/usr/bin/env", "PATH=" + (root / "bin").string() + ":" + std::getenv("PATH"), "MAKE_STATUS=0",
                 "SIGNOFF_STATUS=0", "CORNERS_STATUS=0", "bash", (root / ".ci/run").string()},
                root.string(), output);
    std::string log = read_file(output);
    size_t place = 0;
    for (auto line : {"make build: stub", "make tables -o build: stub", "make unit script-tests integration -o build -o tables: stub",
                      "make functions liberty -o tables: stub", "make effort mis -o functions -o liberty: stub",
                      "make first-order -o effort -o liberty: stub", "make prove -o liberty: stub",
                      "make sta pending -o liberty -o prove -o first-order -o effort -o mis: stub",
                      "signoff run signoff/pifan_ci.toml: stub", "signoff run signoff/pifan_ci_corners.toml: stub"}) {
        INFO(line);
        size_t found = log.find(line, place);
        CHECK(found != std::string::npos);
        if (found != std::string::npos) place = found;
    }
    fs::remove_all(root);
}
