#!/usr/bin/env bash
# Readers' pin capacitance check on its test Liberty
set -euo pipefail
cd "$(dirname "$0")/../.."
cases=tests/cases/sta
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Run the check on one library. A failing case must also print its reason
check() {
    local label=$1 library=$2 want=$3 reason=${4:-}
    local status=0
    bash sta/check_pin_capacitance.sh "$library" "$work/out" > "$work/check.log" 2>&1 || status=$?
    if [ "$want" = pass ] && [ $status -eq 0 ]; then
        echo "pin capacitance: $label passes"
    elif [ "$want" = fail ] && [ $status -ne 0 ] && grep -q -F -- "$reason" "$work/check.log"; then
        echo "pin capacitance: $label fails ($reason)"
    else
        echo "pin capacitance: FAILED: $label should $want${reason:+ with '$reason'}, the check exited $status:" >&2
        cat "$work/check.log" >&2
        failures=$((failures + 1))
    fi
}

# Derive copies of the test Liberty with one change each
derive() {
    local name=$1 expression=$2
    sed -E "$expression" $cases/pin_capacitance.lib > "$work/$name.lib"
    if cmp -s $cases/pin_capacitance.lib "$work/$name.lib"; then
        echo "pin capacitance: FAILED: the edit '$expression' changed nothing" >&2
        failures=$((failures + 1))
    fi
}
derive second_value '0,/capacitance : 0.615183;/s//capacitance : 0.615184;/'
derive seventh_digit '0,/rise_capacitance : 0.615183;/s//rise_capacitance : 0.6151834;/'
derive no_capacitance '/capacitance : 0.3545/d'
derive unclosed '$d'

# Pass equal and unequal rise and fall figures
check "pin_capacitance.lib" $cases/pin_capacitance.lib pass
check "a seventh digit, below OpenSTA's float" "$work/seventh_digit.lib" pass

# Fail a range, a second value, a missing figure, and a garbled or missing file
check "pin_capacitance_range.lib" $cases/pin_capacitance_range.lib fail \
    "INV_EQUAL/A: OpenSTA reports 0.615182 to 0.615183 fF"
check "a capacitance one unit of the sixth digit above rise and fall" "$work/second_value.lib" fail \
    "INV_EQUAL/A: OpenSTA reports 0.615183 to 0.615183 fF, written capacitance 0.615184"
check "a pin with no capacitance" "$work/no_capacitance.lib" fail "NAND2_UNEQUAL/B: no capacitance written"
check "a library with a group left open" "$work/unclosed.lib" fail "leaves 1 group(s) open"
check "a missing library" "$work/nolibrary.lib" fail "cannot read"

if [ $failures -ne 0 ]; then
    echo "pin capacitance: $failures case(s) FAILED" >&2
    exit 1
fi
echo "pin capacitance: every case as expected"
