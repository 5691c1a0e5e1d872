#!/usr/bin/env bash
# Logic tests under Icarus Verilog

set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
RTL=("$ROOT"/rtl/*.sv)
HARNESS=$ROOT/tests/rtl/loop_harness.sv
WARM=$ROOT/tests/cases/rtl/warm.hex
IVERILOG_FLAGS=(-g2012 -Wall -Wno-timescale)
TIME_LIMIT=120

failed=0

fail() {
    echo "error: $*" >&2
    failed=1
}

# Build one simulation image
#   build TOP OUTPUT SOURCES...
build() {
    local top=$1 output=$2
    shift 2
    echo "building $top" >&2
    if ! iverilog "${IVERILOG_FLAGS[@]}" -s "$top" -o "$output" "$@" >&2; then
        fail "iverilog could not build $top"
        return 1
    fi
}

# Run one image in its own folder and keep its log
#   run NAME IMAGE FOLDER
run() {
    local name=$1 image=$2 folder=$3
    echo "running $name" >&2
    mkdir -p "$folder"
    (cd "$folder" && timeout "$TIME_LIMIT" vvp -n "$image" > "$name.out" 2> "$name.err")
    local status=$?
    cat "$folder/$name.err" >&2
    grep -v -E '^[a-z_]+ = -?[0-9]+$' "$folder/$name.out" >&2
    if [ "$status" -ne 0 ]; then
        fail "$name exited with status $status, see $folder"
    fi
    return 0
}

# Read one figure from a log; print nothing when it is absent
#   figure NAME LOG
figure() {
    sed -n -E "s/^$1 = (-?[0-9]+)\$/\1/p" "$2" 2>/dev/null | tail -n 1
}

# Report one failure count, failing when it is absent or non-zero
#   report NAME VALUE
report() {
    if [ -z "$2" ]; then
        fail "no $1 figure was produced"
        return
    fi
    echo "$1 = $2"
    [ "$2" -eq 0 ] || failed=1
}

# Check the tools
for tool in iverilog vvp timeout; do
    if ! command -v "$tool" > /dev/null; then
        echo "error: $tool is not installed" >&2
        exit 2
    fi
done

# Build the harness image alone on request
if [ "${1:-}" = "--harness-only" ]; then
    out=${2:?usage: run.sh --harness-only OUTDIR}
    mkdir -p "$out"
    out=$(cd "$out" && pwd)
    build loop_harness "$out/loop_harness.vvp" "$HARNESS" "${RTL[@]}" || exit 1
    echo "wrote $out/loop_harness.vvp" >&2
    exit 0
fi

out=${1:-build/rtl}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Reset test
if build reset_test "$out/reset_test.vvp" "$ROOT/tests/rtl/reset_test.sv" "${RTL[@]}"; then
    run reset_test "$out/reset_test.vvp" "$out/reset"
fi

# Decoder and filter against the phase model
if build filter_test "$out/filter_test.vvp" "$ROOT/tests/rtl/filter_test.sv" "${RTL[@]}"; then
    run filter_test "$out/filter_test.vvp" "$out/filter"
fi

# Harness with the warm start of the test case
harness_extra=0
if build harness_test "$out/harness_test.vvp" "$ROOT/tests/rtl/harness_test.sv" "$HARNESS" "${RTL[@]}" &&
   build loop_harness "$out/loop_harness.vvp" "$HARNESS" "${RTL[@]}"; then
    mkdir -p "$out/harness"
    cp "$WARM" "$out/harness/warm.hex"
    run harness_test "$out/harness_test.vvp" "$out/harness"

    # Refuse a missing, short, long or garbled warm start
    for bad in missing short long garbled; do
        folder=$out/harness_$bad
        rm -rf "$folder"
        mkdir -p "$folder"
        case $bad in
            short)   head -n 8 "$WARM" > "$folder/warm.hex" ;;
            long)    { cat "$WARM"; echo 0; } > "$folder/warm.hex" ;;
            garbled) sed '3s/.*/fine/' "$WARM" > "$folder/warm.hex" ;;
        esac
        echo "running loop_harness with a $bad warm.hex" >&2
        (cd "$folder" && timeout 20 vvp -n "$out/loop_harness.vvp" > harness.out 2>&1)
        status=$?
        if [ "$status" -eq 0 ] || [ "$status" -eq 124 ] || ! grep -q "FATAL" "$folder/harness.out"; then
            echo "error: loop_harness accepted a $bad warm.hex (status $status)" >&2
            harness_extra=$((harness_extra + 1))
        fi
    done
fi

# Report
report reset_unknown_outputs "$(figure reset_unknown_outputs "$out/reset/reset_test.out")"
report filter_failures "$(figure filter_failures "$out/filter/filter_test.out")"
cases=$(figure filter_cases "$out/filter/filter_test.out")
if [ -n "$cases" ]; then
    echo "filter_cases = $cases"
else
    fail "no filter_cases figure was produced"
fi
handover=$(figure handover_cycles "$out/filter/filter_test.out")
[ -z "$handover" ] || echo "handover_cycles = $handover"
harness=$(figure harness_test_failures "$out/harness/harness_test.out")
report harness_failures "${harness:+$((harness + harness_extra))}"

exit "$failed"
