#!/usr/bin/env bash
# Verilator build of the loop harness for d_cosim
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:?usage: harness.sh OUTDIR}
SCRIPTS=${NGSPICE_SCRIPTS:-$(dirname "$(command -v ngspice)")/../share/ngspice/scripts}

# Check the tools
for tool in ngspice verilator g++; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 2; }
done
[ -f "$SCRIPTS/vlnggen" ] || { echo "error: ngspice's vlnggen script is not in $SCRIPTS" >&2; exit 2; }

# Build in a clean folder
#   vlnggen names its output after the first source ending in .v, so the
#   harness goes in through a link of that name.
mkdir -p "$out"
out=$(cd "$out" && pwd)
rm -rf "$out/loop_harness_obj_dir" "$out/loop_harness.so" "$out/loop_harness.v"
ln -s "$ROOT/benches/loop_harness.sv" "$out/loop_harness.v"
echo "building loop_harness.so with vlnggen" >&2
(cd "$out" && ngspice "$SCRIPTS/vlnggen" loop_harness.v "$ROOT"/rtl/*.sv < /dev/null > vlnggen.log 2>&1) || {
    echo "error: vlnggen failed, see $out/vlnggen.log" >&2; exit 1; }

# vlnggen exits 0 even when the shim does not compile
[ -f "$out/loop_harness.so" ] || { echo "error: vlnggen wrote no loop_harness.so, see $out/vlnggen.log" >&2; exit 1; }

# Check the port order that the loop deck's node lists follow
expect_ports() {
    local file=$1
    shift
    local found
    found=$(grep -o 'VL_DATA([^)]*)' "$out/loop_harness_obj_dir/$file" | sed -E 's/VL_DATA\([0-9]*,([a-z0-9_]+),([0-9]+),([0-9]+)\)/\1[\2:\3]/' | tr '\n' ' ')
    if [ "${found% }" != "$*" ]; then
        echo "error: $file lists '${found% }', the loop deck expects '$*'" >&2
        exit 1
    fi
}
expect_ports inputs.h "din_clock[2:0] din_q[31:0] din_upper[31:0]"
expect_ports outputs.h "dout_debug[7:0] line1[0:0] line0[0:0] dout_codes[30:0]"

# Check that the loop deck gives the harness exactly its width
#   d_cosim does not check the node count against the ports.
awk '
    /^Actl / {inside = 1}
    inside {
        line = $0
        sub(/^\+/, "", line)
        for (k = 1; k <= length(line); k++) {
            c = substr(line, k, 1)
            if (c == "[") {vector++; word = ""; continue}
            if (c == "]") {if (word != "") count[vector]++; word = ""; continue}
            if (vector >= 1 && vector <= 2 && c != " ") word = word c
            else if (word != "") {count[vector]++; word = ""}
        }
        if (vector >= 2 && line ~ /\]/) inside = 0
    }
    END {printf "%d %d\n", count[1], count[2]}' "$ROOT/benches/loop.sp" > "$out/deck_widths.txt"
read -r deck_in deck_out < "$out/deck_widths.txt"
port_bits() {
    grep -o 'VL_DATA([^)]*)' "$out/loop_harness_obj_dir/$1" | awk -F'[,)]' '{bits += $3 - $4 + 1} END {print bits}'
}
harness_in=$(port_bits inputs.h)
harness_out=$(port_bits outputs.h)
if [ "$deck_in" != "$harness_in" ] || [ "$deck_out" != "$harness_out" ]; then
    echo "error: the loop deck gives the harness $deck_in inputs and $deck_out outputs, it has $harness_in and $harness_out" >&2
    exit 1
fi
echo "wrote $out/loop_harness.so" >&2
