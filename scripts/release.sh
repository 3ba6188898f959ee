#!/usr/bin/env bash
# Release run of configs/release.toml
set -uo pipefail
cd "$(dirname "$0")/.."
PIFAN=${PIFAN:-build/cmake/bin/pifan}
READERS=${READERS:-bash sta/check_readers.sh}
SIGNOFF=${SIGNOFF:-signoff}
BUILD=${BUILD:-build}
CONFIG=${CONFIG:-configs/release.toml}
TABLES_CONFIG=${TABLES_CONFIG:-$CONFIG}
PENDING=${PENDING:-signoff/pending}
JOBS=${JOBS:-$(nproc)}
SUPPLIES=${SUPPLIES:-}
reports=$BUILD/reports
supply_option=()
if [ -n "$SUPPLIES" ]; then
    read -r -a supplies <<< "$SUPPLIES"
    supply_option=(--supplies "${supplies[@]}")
fi
failed=()

# Run one step and keep going when it fails
step() {
    local label=$1
    shift
    echo "release: $label"
    local status=0
    "$@" || status=$?
    if [ $status -ne 0 ]; then
        echo "release: $label failed with status $status"
        failed+=("$label")
    fi
}

# Remove the misses of an earlier run, so that a step that stops before writing its own
# list leaves none behind for the rewrite to read
rm -f "$reports/misses.txt" "$reports/path_misses.txt"

# Characterise every library. A failure here ends the run, because every later step reads the libraries
step "characterize" $PIFAN characterize --config "$CONFIG" --build "$BUILD" --jobs "$JOBS" "${supply_option[@]}"
if [ ${#failed[@]} -ne 0 ]; then
    echo "release: FAILED, no library to prove"
    exit 1
fi

# Prove and time every library, those dropped from signoff/pifan.toml included
step "prove devices" $PIFAN prove devices --config "$TABLES_CONFIG" --build "$BUILD" --jobs "$JOBS"
step "prove power" $PIFAN prove power --config "$CONFIG" --build "$BUILD" --jobs "$JOBS" "${supply_option[@]}"
step "prove paths" $PIFAN prove paths --config "$CONFIG" --build "$BUILD" --jobs "$JOBS" "${supply_option[@]}"

# Read and sign off the libraries
step "readers" $READERS "$BUILD"
step "signoff" $SIGNOFF run signoff/pifan.toml

# Rewrite the reason of each listed miss from this run
step "pending" $PIFAN check-pending --rewrite --pending "$PENDING" \
    --misses "$reports/misses.txt" "$reports/path_misses.txt"

# Write the error histograms
step "histograms" $PIFAN report histograms --config "$CONFIG" --build "$BUILD" --run "$BUILD/signoff/pifan"

if [ ${#failed[@]} -ne 0 ]; then
    list=$(printf ', %s' "${failed[@]}")
    echo "release: FAILED in ${#failed[@]} step(s): ${list:2}"
    exit 1
fi
echo "release: every step passed"
