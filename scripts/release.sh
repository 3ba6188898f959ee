#!/usr/bin/env bash
# Release run of configs/release.toml and of the other corners' release configurations
set -uo pipefail
cd "$(dirname "$0")/.."
PIFAN=${PIFAN:-build/cmake/bin/pifan}
READERS=${READERS:-bash sta/check_readers.sh}
SIGNOFF=${SIGNOFF:-signoff}
BUILD=${BUILD:-build}
CONFIG=${CONFIG:-configs/release.toml}
CORNER_CONFIGS=${CORNER_CONFIGS-configs/release_ss.toml configs/release_ff.toml}
TABLES_CONFIG=${TABLES_CONFIG:-$CONFIG}
PENDING=${PENDING:-signoff/pending}
JOBS=${JOBS:-$(nproc)}
SUPPLIES=${SUPPLIES:-}
reports=$BUILD/reports
read -r -a corner_configs <<< "$CORNER_CONFIGS"

# SUPPLIES takes the place of the supplies of CONFIG alone; the other corners keep their own
supply_option=()
if [ -n "$SUPPLIES" ]; then
    read -r -a supplies <<< "$SUPPLIES"
    supply_option=(--supplies "${supplies[@]}")
fi
failed=()

# The corner of each configuration names the reports of its runs
declare -A corner_of
misses=()
for config in "$CONFIG" "${corner_configs[@]}"; do
    name=$(sed -n 's/^corner *= *"\([a-z]*\)".*/\1/p' "$config")
    if [ -z "$name" ]; then
        echo "release: $config names no corner" >&2
        exit 1
    fi
    corner_of[$config]=$name
    misses+=("$reports/misses.$name.txt" "$reports/path_misses.$name.txt")

    # The model steps' lists keep their tt names (fit_misses.txt, fit_misses.ss.txt)
    suffix=.$name
    [ "$name" = tt ] && suffix=
    misses+=("$reports/fit_misses$suffix.txt" "$reports/effort_misses$suffix.txt" "$reports/chain_misses$suffix.txt")
done
corner=${corner_of[$CONFIG]}
corners=()
for config in "$CONFIG" "${corner_configs[@]}"; do
    corners+=("${corner_of[$config]}")
done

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
rm -f "${misses[@]}" "$reports/mis_misses.txt"

# Characterise every library at every corner. A failure here ends the run, because every
# later step reads the libraries
step "characterize at $corner" $PIFAN characterize --config "$CONFIG" --build "$BUILD" --jobs "$JOBS" "${supply_option[@]}"
for config in "${corner_configs[@]}"; do
    step "characterize at ${corner_of[$config]}" $PIFAN characterize --config "$config" --build "$BUILD" --jobs "$JOBS"
done
if [ ${#failed[@]} -ne 0 ]; then
    echo "release: FAILED, no library to prove"
    exit 1
fi

# Prove and time every library, those dropped from signoff/pifan.toml included. Each corner's
# device tables are proved at that corner's temperature.
step "prove devices at $corner" $PIFAN prove devices --config "$TABLES_CONFIG" --build "$BUILD" --jobs "$JOBS"
for config in "${corner_configs[@]}"; do
    step "prove devices at ${corner_of[$config]}" $PIFAN prove devices --config "$config" --build "$BUILD" --jobs "$JOBS"
done
step "prove power at $corner" $PIFAN prove power --config "$CONFIG" --build "$BUILD" --jobs "$JOBS" "${supply_option[@]}"
for config in "${corner_configs[@]}"; do
    step "prove power at ${corner_of[$config]}" $PIFAN prove power --config "$config" --build "$BUILD" --jobs "$JOBS"
done
step "prove paths at $corner" $PIFAN prove paths --config "$CONFIG" --build "$BUILD" --jobs "$JOBS" "${supply_option[@]}"
for config in "${corner_configs[@]}"; do
    step "prove paths at ${corner_of[$config]}" $PIFAN prove paths --config "$config" --build "$BUILD" --jobs "$JOBS"
done

# A library whose timed path misses is left out of signoff/pifan.toml, and prove paths then
# passes; no release is cut while one misses
paths_met() {
    local corner_name
    for corner_name in "${corners[@]}"; do
        if [ -s "$reports/path_misses.$corner_name.txt" ]; then
            echo "release: a library misses its timed path at $corner_name:"
            cat "$reports/path_misses.$corner_name.txt"
            return 1
        fi
        [ -f "$reports/path_misses.$corner_name.txt" ] || { echo "release: path_misses.$corner_name.txt is missing"; return 1; }
    done
}
step "timed paths met" paths_met

# Fit and prove the models of every flavour at every corner. The chains are sized at the
# first corner, and every corner times those designs.
for config in "$CONFIG" "${corner_configs[@]}"; do
    at=${corner_of[$config]}
    step "effort at $at" $PIFAN effort --config "$config" --build "$BUILD" --jobs "$JOBS"
    step "prove effort at $at" $PIFAN prove effort --config "$config" --build "$BUILD" --jobs "$JOBS"
    step "fit at $at" $PIFAN fit --config "$config" --build "$BUILD" --jobs "$JOBS"
    if [ "$config" = "$CONFIG" ]; then
        step "size at $at" $PIFAN size --config "$config" --build "$BUILD"
    fi
    step "prove solver at $at" $PIFAN prove solver --config "$config" --build "$BUILD" --jobs "$JOBS"
    step "prove fit at $at" $PIFAN prove fit --config "$config" --build "$BUILD" --jobs "$JOBS"
    step "prove chain at $at" $PIFAN prove chain --config "$config" --build "$BUILD" --jobs "$JOBS"
done
step "prove snapped" $PIFAN prove snapped --config "$CONFIG" --build "$BUILD"
step "report first-order" $PIFAN report first-order --build "$BUILD" --corners "${corners[@]}"
step "report sizer" $PIFAN report sizer --build "$BUILD" --corners "${corners[@]}"
step "report effort" $PIFAN report effort --build "$BUILD" --corners "${corners[@]}"

# Multiple-input switching of every cell and flavour of configs/mis.toml, on the 0.70 V libraries
mis_misses=()
if [ -z "$SUPPLIES" ] || [[ " $SUPPLIES " == *" 0.70 "* || " $SUPPLIES " == *" 0.7 "* ]]; then
    step "mis" $PIFAN mis --build "$BUILD" --jobs "$JOBS"
    step "prove mis" $PIFAN prove mis --build "$BUILD" --jobs "$JOBS"
    step "report mis" $PIFAN report mis --build "$BUILD"
    mis_misses=("$reports/mis_misses.txt")
fi

# Read and sign off the libraries
step "readers" $READERS "$BUILD"
step "signoff" $SIGNOFF run signoff/pifan.toml

# Rewrite the reason of each listed miss from this run
step "pending" $PIFAN check-pending --rewrite --pending "$PENDING" --misses "${misses[@]}" "${mis_misses[@]}"

# Write the error histograms
step "histograms" $PIFAN report histograms --config "$CONFIG" --build "$BUILD" --run "$BUILD/signoff/pifan"

if [ ${#failed[@]} -ne 0 ]; then
    list=$(printf ', %s' "${failed[@]}")
    echo "release: FAILED in ${#failed[@]} step(s): ${list:2}"
    exit 1
fi
echo "release: every step passed"
