#!/usr/bin/env bash
# Release script with a stand-in for pifan's runs, the readers and signoff
set -euo pipefail
cd "$(dirname "$0")/../.."
if [ ! -x "${PIFAN:-}" ]; then
    echo "release test: PIFAN must name the built pifan, for its check-pending" >&2
    exit 1
fi
built_pifan=$PIFAN
cases=tests/cases/release
stand_in="bash $cases/stand_in.sh"
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
dropped='pifan:liberty:*_ASAP7_75t_SL/tt_0p80v/present'
cell='pifan:liberty:XOR2xp5_ASAP7_75t_R/tt_0p50v/present'
steps='pifan characterize|pifan characterize|pifan characterize|pifan prove devices|pifan prove devices|pifan prove devices|pifan prove power|pifan prove power|pifan prove power|pifan prove paths|pifan prove paths|pifan prove paths|pifan effort|pifan prove effort|pifan fit|pifan size|pifan prove solver|pifan prove fit|pifan prove chain|pifan effort|pifan prove effort|pifan fit|pifan prove solver|pifan prove fit|pifan prove chain|pifan effort|pifan prove effort|pifan fit|pifan prove solver|pifan prove fit|pifan prove chain|pifan prove snapped|pifan report first-order|pifan report sizer|pifan report effort|pifan mis|pifan prove mis|pifan report mis|readers|signoff run signoff/pifan.toml|pifan check-pending|pifan report histograms'
corners='tt ss ff tt ss ff tt ss ff tt ss ff tt tt tt tt tt tt tt ss ss ss ss ss ss ff ff ff ff ff ff tt tt'

fail() {
    echo "release test: FAILED: $*" >&2
    failures=$((failures + 1))
}

# Run the release on a fresh copy of the test's pending list, with prove paths as given
release() {
    local paths=$1
    rm -rf "$work/build" "$work/steps.log"
    cp $cases/pending "$work/pending"
    status=0
    PIFAN="$stand_in pifan" READERS="$stand_in readers" SIGNOFF="$stand_in signoff" BUILD="$work/build" \
        PENDING="$work/pending" JOBS=1 STAND_IN_LOG="$work/steps.log" STAND_IN_PATHS=$paths STAND_IN_PIFAN="$built_pifan" \
        bash scripts/release.sh > "$work/release.log" 2>&1 || status=$?
    echo "release test: prove paths $paths, release exits $status"
}

# Print the reason of the row with a key
reason() {
    awk -v key="$1" 'index($0, key "  ") == 1 { print substr($0, length(key) + 3) }' "$2"
}

# Check every line but the rewritten rows
others_kept() {
    if ! diff <(grep -v -F -e "$dropped  " -e "$cell  " $cases/pending) \
              <(grep -v -F -e "$dropped  " -e "$cell  " "$work/pending") > /dev/null; then
        fail "prove paths $1: a line other than the rewritten rows changed"
    fi
}

# Check that every step ran in order, at every corner, whatever failed before it
all_steps_ran() {
    local ran configs
    ran=$(sed -E 's/ (--|\/).*//' "$work/steps.log" | paste -sd'|')
    if [ "$ran" != "$steps" ]; then
        fail "prove paths $1: the steps ran as '$ran', not '$steps'"
    fi
    configs=$(grep -o -E -e '--config [^ ]+' "$work/steps.log" | sed -E 's/.*configs\/release(_([a-z]+))?\.toml/\2/; s/^$/tt/' |
              paste -sd' ')
    if [ "$configs" != "$corners" ]; then
        fail "prove paths $1: the pifan steps ran at the corners '$configs', not '$corners'"
    fi
}

# Run with a dropped library whose path still misses
release miss
[ $status -ne 0 ] || fail "a path miss of a dropped library ended the release with status 0"
[ "$(reason "$dropped" "$work/pending")" = \
  "path through all 17 cells of pifan_tt_0p80v_25c_SL misses ngspice by 10.42% (stand-in run)" ] ||
    fail "the dropped library's row reads '$(reason "$dropped" "$work/pending")'"
[ "$(reason "$cell" "$work/pending")" = \
  "left out of pifan_tt_0p50v_25c_R: midpoint error 7.31 ps (stand-in run)" ] ||
    fail "the left-out cell's row reads '$(reason "$cell" "$work/pending")'"
grep -q "release: FAILED in 1 step(s): timed paths met" "$work/release.log" ||
    fail "the release does not name the timed paths as its failed step"
others_kept miss
all_steps_ran miss
echo "release test: the dropped library's row now reads: $(reason "$dropped" "$work/pending")"

# Run with every path met
release clean
[ $status -eq 0 ] || fail "a clean run ended the release with status $status"
[ "$(reason "$dropped" "$work/pending")" = "$(reason "$dropped" $cases/pending)" ] ||
    fail "a clean run rewrote the dropped library's row"
others_kept clean
all_steps_ran clean

# Run with a path miss that has no row, and with a prove paths that stops early
release unlisted
[ $status -ne 0 ] || fail "a path miss with no row ended the release with status 0"
grep -q -F 'pifan:liberty:*_ASAP7_75t_L/tt_0p60v/present is left out but not in' "$work/release.log" ||
    fail "the release does not name the path miss with no row"
all_steps_ran unlisted
release crash
[ $status -ne 0 ] || fail "a prove paths that stopped ended the release with status 0"
cmp -s $cases/pending "$work/pending" || fail "a prove paths that stopped still changed the pending list"
all_steps_ran crash

# Run with a path miss at ff that has no row, while tt and ss meet every path
release ff_unlisted
[ $status -ne 0 ] || fail "a path miss at ff with no row ended the release with status 0"
grep -q -F 'pifan:liberty:*_ASAP7_75t_L/ff/present is left out but not in' "$work/release.log" ||
    fail "the release does not name the ff path miss with no row"
grep -q "release: FAILED in 3 step(s): prove paths at ff, timed paths met, pending" "$work/release.log" ||
    fail "the release does not name prove paths at ff, the timed paths and the pending step as its failed steps"
all_steps_ran ff_unlisted

# Run with a sized design that misses at ss and has no row
release chain_unlisted
[ $status -ne 0 ] || fail "a design miss at ss with no row ended the release with status 0"
grep -q -F 'plan:sizer:design/ss/R/sized_sizes is left out but not in' "$work/release.log" ||
    fail "the release does not name the design miss at ss with no row"
grep -q "release: FAILED in 2 step(s): prove chain at ss, pending" "$work/release.log" ||
    fail "the release does not name prove chain at ss and the pending step as its failed steps"
all_steps_ran chain_unlisted

if [ $failures -ne 0 ]; then
    echo "release test: $failures check(s) FAILED; the last release log:" >&2
    cat "$work/release.log" >&2
    exit 1
fi
echo "release test: every case as expected"
