#!/usr/bin/env bash
# Stand-in for pifan, the readers and signoff in the release test
set -euo pipefail
role=$1
shift
echo "$role $*" >> "${STAND_IN_LOG:?}"

# Find the build folder of a pifan command
build=build
arguments=("$@")
for ((index = 0; index + 1 < ${#arguments[@]}; index++)); do
    if [ "${arguments[index]}" = --build ]; then
        build=${arguments[index + 1]}
    fi
done
reports=$build/reports

case "$role $*" in
    "pifan characterize"*)
        mkdir -p "$reports"
        echo "pifan:liberty:XOR2xp5_ASAP7_75t_R/tt_0p50v/present  left out of pifan_tt_0p50v_25c_R: midpoint error 7.31 ps (stand-in run)" \
            > "$reports/misses.txt"
        ;;
    "pifan prove devices"* | "pifan prove power"* | "pifan report histograms"*)
        ;;
    "pifan prove paths"*)
        # STAND_IN_PATHS: clean, miss (a dropped library), unlisted (a library with no row) or crash
        case ${STAND_IN_PATHS:?} in
            clean)
                : > "$reports/path_misses.txt"
                ;;
            miss)
                echo "pifan:liberty:*_ASAP7_75t_SL/tt_0p80v/present  path through all 17 cells of pifan_tt_0p80v_25c_SL misses ngspice by 10.42% (stand-in run)" \
                    > "$reports/path_misses.txt"
                exit 1
                ;;
            unlisted)
                echo "pifan:liberty:*_ASAP7_75t_L/tt_0p60v/present  path through all 17 cells of pifan_tt_0p60v_25c_L misses ngspice by 10.2% (stand-in run)" \
                    > "$reports/path_misses.txt"
                exit 1
                ;;
            crash)
                echo "prove paths: stand-in stops before writing its misses" >&2
                exit 2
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
