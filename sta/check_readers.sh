#!/usr/bin/env bash
# OpenSTA and Yosys read every Pifan Liberty with no warning; OpenSTA reports each input
# pin's capacitance as written, Yosys maps a small design onto each and OpenSTA times it
set -euo pipefail
build=${1:-build}
design=tests/cases/sta/inverter_chain.v
top=inverter_chain
out=$build/reports/sta
mkdir -p "$out"

shopt -s nullglob
libraries=("$build"/liberty/*.lib)
if [ ${#libraries[@]} -eq 0 ]; then
    echo "sta: no Liberty in $build/liberty" >&2
    exit 1
fi

status=0
for library in "${libraries[@]}"; do
    name=$(basename "$library" .lib)
    failed=0

    # OpenSTA reports each input pin's capacitance as written, on a net of its own
    if ! bash sta/check_pin_capacitance.sh "$library" "$out"; then
        failed=1
    fi

    # Yosys reads the library alone, with no warning
    if ! yosys -q -l "$out/$name.yosys_read.log" -p "read_liberty -lib $library" > /dev/null 2>&1; then
        echo "sta: Yosys cannot read $library (see $out/$name.yosys_read.log)" >&2
        status=1
        continue
    fi
    if grep -i -E "warning|error" "$out/$name.yosys_read.log" > /dev/null; then
        echo "sta: Yosys warns on $library:" >&2
        grep -i -E "warning|error" "$out/$name.yosys_read.log" >&2
        failed=1
    fi

    # Yosys maps the design onto the library. ABC maps only a library that holds an
    # inverter, a buffer and a two-input NAND or NOR (without them it stops or fails an
    # assertion), so any other library has its inverters mapped by techmap onto its
    # first inverter, and the cell's pins are checked by hierarchy.
    if grep -q -E "cell \(INV" "$library" && grep -q -E "cell \(BUF" "$library" &&
       grep -q -E "cell \((NAND2|NOR2)" "$library"; then
        mapping="abc -liberty $library"
        mode="abc"
    else
        mode="techmap"
        inverter=$(grep -o -m1 -E "cell \(INV[A-Za-z0-9]*_ASAP7_75t_[A-Z]+\)" "$library" | sed -E 's/cell \((.*)\)/\1/')
        if [ -z "$inverter" ]; then
            echo "sta: $library has neither a two-input cell nor an inverter to map onto" >&2
            status=1
            continue
        fi
        printf 'module \\$_NOT_ (input A, output Y);\n  %s _TECHMAP_REPLACE_ (.A(A), .Y(Y));\nendmodule\n' \
            "$inverter" > "$out/$name.inverter_map.v"
        mapping="techmap -map $out/$name.inverter_map.v; hierarchy -check -top $top"
    fi
    echo "sta: $name mapped by $mode"
    if ! yosys -q -l "$out/$name.yosys_map.log" -p "read_liberty -lib $library; read_verilog $design; \
            synth -top $top; $mapping; opt_clean; stat -liberty $library; \
            write_verilog -noattr $out/$name.mapped.v" > /dev/null 2>&1; then
        echo "sta: Yosys could not map onto $library (see $out/$name.yosys_map.log)" >&2
        status=1
        continue
    fi
    cells=$(grep -c -E "^\s+[A-Za-z0-9_]+_ASAP7_75t_[A-Z]+ " "$out/$name.mapped.v" || true)
    if [ "$cells" -lt 1 ]; then
        echo "sta: Yosys mapped no cell of $library" >&2
        failed=1
    fi

    # OpenSTA reads the library, with no warning, and times the mapped design
    if ! PIFAN_LIB="$library" PIFAN_NETLIST="$out/$name.mapped.v" PIFAN_TOP=$top \
            sta -no_init -exit sta/read_liberty.tcl > "$out/$name.sta.log" 2>&1; then
        echo "sta: OpenSTA failed on $library (see $out/$name.sta.log)" >&2
        status=1
        continue
    fi
    if grep -i -E "warning|error" "$out/$name.sta.log" > /dev/null; then
        echo "sta: OpenSTA warns on $library:" >&2
        grep -i -E "warning|error" "$out/$name.sta.log" >&2
        failed=1
    fi
    if ! grep -q "sta: timed $top" "$out/$name.sta.log"; then
        echo "sta: OpenSTA did not finish timing on $library" >&2
        failed=1
    fi

    if [ $failed -eq 0 ]; then
        echo "sta: $name read by Yosys and OpenSTA with no warning, $cells cell(s) mapped and timed"
    else
        status=1
    fi
done
exit $status
