#!/usr/bin/env bash
# Stand-in for pifan, the readers and signoff in the release test
set -euo pipefail
role=$1
shift
echo "$role $*" >> "${STAND_IN_LOG:?}"

# Find the build folder and the corner of a pifan command
build=build
corner=
arguments=("$@")
for ((index = 0; index + 1 < ${#arguments[@]}; index++)); do
    if [ "${arguments[index]}" = --build ]; then
        build=${arguments[index + 1]}
    fi
    if [ "${arguments[index]}" = --config ]; then
        corner=$(sed -n 's/^corner *= *"\([a-z]*\)".*/\1/p' "${arguments[index + 1]}")
    fi
done
reports=$build/reports

case "$role $*" in
    "pifan characterize"*)
        mkdir -p "$reports"
        : > "$reports/misses.$corner.txt"
        if [ "$corner" = tt ]; then
            echo "pifan:liberty:XOR2xp5_ASAP7_75t_R/tt_0p50v/present  left out of pifan_tt_0p50v_25c_R: midpoint error 7.31 ps (stand-in run)" \
                > "$reports/misses.tt.txt"
        fi
        ;;
    "pifan prove devices"* | "pifan prove power"* | "pifan report histograms"* | "pifan mis"* | "pifan report mis"*)
        ;;
    "pifan prove mis"*)
        : > "$reports/mis_misses.txt"
        ;;
    "pifan effort"* | "pifan fit"* | "pifan size"* | "pifan prove solver"* | "pifan prove snapped"* | "pifan report"*)
        ;;
    "pifan prove effort"* | "pifan prove fit"* | "pifan prove chain"*)
        # The model steps' lists keep their tt names. With STAND_IN_PATHS=chain_unlisted the chain
        # proof at ss misses a sized design that has no row.
        suffix=.$corner
        if [ "$corner" = tt ]; then
            suffix=
        fi
        list=$(echo "$role $*" | sed -E 's/^pifan prove (effort|fit|chain).*/\1/')
        mkdir -p "$reports"
        : > "$reports/${list}_misses$suffix.txt"
        if [ "$list" = chain ] && [ "$corner" = ss ] && [ "${STAND_IN_PATHS:?}" = chain_unlisted ]; then
            echo "plan:sizer:design/ss/R/sized_sizes  left out at ss 0.7 V: the model's energy 7.93 fJ against ngspice 7.12 fJ, 11.38% over the bound of 10% (stand-in run)" \
                > "$reports/chain_misses.ss.txt"
            exit 1
        fi
        ;;
    "pifan prove paths"*)
        # STAND_IN_PATHS: clean, miss (a dropped library), unlisted (a library with no row), crash,
        # or ff_unlisted (a library of the ff corner with no row). The other corners meet every path.
        if [ "${STAND_IN_PATHS:?}" = crash ] && [ "$corner" = tt ]; then
            echo "prove paths: stand-in stops before writing its misses" >&2
            exit 2
        fi
        : > "$reports/path_misses.$corner.txt"
        if [ "$STAND_IN_PATHS" = ff_unlisted ]; then
            if [ "$corner" = ff ]; then
                echo "pifan:liberty:*_ASAP7_75t_L/ff/present  path through all 17 cells of pifan_ff_0p77v_0c_L misses ngspice by 11.3% (stand-in run)" \
                    > "$reports/path_misses.ff.txt"
                exit 1
            fi
            exit 0
        fi
        if [ "$corner" != tt ]; then
            exit 0
        fi
        case $STAND_IN_PATHS in
            clean)
                ;;
            miss)
                # The library is left out of signoff/pifan.toml, so prove paths passes
                echo "pifan:liberty:*_ASAP7_75t_SL/tt_0p80v/present  path through all 17 cells of pifan_tt_0p80v_25c_SL misses ngspice by 10.42% (stand-in run)" \
                    > "$reports/path_misses.tt.txt"
                exit 0
                ;;
            unlisted)
                echo "pifan:liberty:*_ASAP7_75t_L/tt_0p60v/present  path through all 17 cells of pifan_tt_0p60v_25c_L misses ngspice by 10.2% (stand-in run)" \
                    > "$reports/path_misses.tt.txt"
                exit 1
                ;;
            crash)
                ;;
        esac
        ;;
    "pifan check-pending"*)
        exec "${STAND_IN_PIFAN:?}" "$@"
        ;;
    "readers "*)
        echo "sta: stand-in reads nothing"
        ;;
    "signoff run"*)
        echo "SIGNOFF OPEN"
        ;;
    *)
        echo "stand-in: no part for '$role $*'" >&2
        exit 3
        ;;
esac
