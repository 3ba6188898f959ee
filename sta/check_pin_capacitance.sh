#!/usr/bin/env bash
# Pin capacitance that OpenSTA reads from one Liberty
set -euo pipefail
library=$1
out=$2
here=$(dirname "$0")
name=$(basename "$library" .lib)
log=$out/$name.pins.log
mkdir -p "$out"

# OpenSTA exits 0 after a Tcl error in its script, so the PASS line is what counts
status=0
PIFAN_LIB="$library" PIFAN_NETLIST="$out/$name.pins.v" \
    sta -no_init -exit "$here/check_pin_capacitance.tcl" > "$log" 2>&1 || status=$?
if [ $status -ne 0 ] || ! grep -q -x "pins: PASS" "$log"; then
    echo "sta: pin capacitance check failed on $library (status $status, see $log):" >&2
    grep -E "^pins: FAIL|^Error" "$log" >&2 || tail -5 "$log" >&2
    exit 1
fi
echo "sta: $name $(grep -m1 "^pins: checked" "$log" | sed -E 's/^pins: checked (.*) of .*/\1/'), each net's pin capacitance as written"
