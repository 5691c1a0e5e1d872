#!/usr/bin/env bash
# Logic tests: reset in Icarus, the rest in Verilator

set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
RTL=("$ROOT"/rtl/*.sv)
HARNESS=$ROOT/benches/loop_harness.sv
WARM=$ROOT/tests/cases/rtl/warm.hex
IVERILOG_FLAGS=(-g2012 -Wall -Wno-timescale)
VERILATOR_FLAGS=(--binary --timing -j 0 -Wno-fatal -Wno-lint -Wno-style)
TIME_LIMIT=120

failed=0

fail() {
    echo "error: $*" >&2
    failed=1
}

# Build one Icarus image
#   build TOP OUTPUT SOURCES...
build() {
    local top=$1 output=$2
    shift 2
    echo "building $top in Icarus" >&2
    if ! iverilog "${IVERILOG_FLAGS[@]}" -s "$top" -o "$output" "$@" >&2; then
        fail "iverilog could not build $top"
        return 1
    fi
}

# Build one Verilator binary, which ends up as OUTPUT
#   build_verilator TOP OUTPUT SOURCES...
build_verilator() {
    local top=$1 output=$2
    shift 2
    echo "building $top in Verilator" >&2
    rm -rf "$output.obj" "$output"
    verilator "${VERILATOR_FLAGS[@]}" --top-module "$top" -Mdir "$output.obj" -o "$output" "$@" \
        > "$output.build.log" 2>&1
    if [ $? -ne 0 ] || [ ! -x "$output" ]; then
        cat "$output.build.log" >&2
        fail "verilator could not build $top"
        return 1
    fi
}

# Run one image in its own folder and keep its log
#   run NAME FOLDER COMMAND...
run() {
    local name=$1 folder=$2
    shift 2
    echo "running $name" >&2
    mkdir -p "$folder"
    (cd "$folder" && timeout "$TIME_LIMIT" "$@" > "$name.out" 2> "$name.err")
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
for tool in iverilog vvp verilator timeout; do
    if ! command -v "$tool" > /dev/null; then
        echo "error: $tool is not installed" >&2
        exit 2
    fi
done

out=${1:-build/rtl}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Reset test
if build reset_test "$out/reset_test.vvp" "$ROOT/tests/rtl/reset_test.sv" "${RTL[@]}"; then
    run reset_test "$out/reset" vvp -n "$out/reset_test.vvp"
fi

# Decoder and filter against the phase model
if build_verilator filter_test "$out/filter_test" "$ROOT/tests/rtl/filter_test.sv" "${RTL[@]}"; then
    run filter_test "$out/filter" "$out/filter_test"
fi

# Register map, dither sequence and count check decisions
if build_verilator control_test "$out/control_test" "$ROOT/tests/rtl/control_test.sv" "${RTL[@]}"; then
    run control_test "$out/control" "$out/control_test"
fi

# Cold start against a behavioural plant
if build_verilator cold_start_test "$out/cold_start_test" "$ROOT/tests/rtl/cold_start_test.sv" "${RTL[@]}"; then
    run cold_start_test "$out/cold_start" "$out/cold_start_test"
fi

# Line select against its limits
if build_verilator line_test "$out/line_test" "$ROOT/tests/rtl/line_test.sv" "${RTL[@]}"; then
    run line_test "$out/line" "$out/line_test"
fi

# Harness with the warm start of the test case
harness_extra=0
if build_verilator harness_test "$out/harness_test" "$ROOT/tests/rtl/harness_test.sv" "$HARNESS" "${RTL[@]}" &&
   build_verilator harness_refusal "$out/harness_refusal" "$ROOT/tests/rtl/harness_refusal.sv" "$HARNESS" "${RTL[@]}"; then
    mkdir -p "$out/harness"
    cp "$WARM" "$out/harness/warm.hex"
    run harness_test "$out/harness" "$out/harness_test"

    # Accept the good warm start with or without DITHER and LINE and with TARGET at its widest,
    # refuse a late reference edge and a missing, short, long or garbled warm.hex or a TARGET past
    # 10 bits or a LINE past 2 bits
    for case_name in good dither line wide early missing short long garbled too_wide line_wide; do
        folder=$out/harness_$case_name
        rm -rf "$folder"
        mkdir -p "$folder"
        case $case_name in
            good|early) cp "$WARM" "$folder/warm.hex" ;;
            short)      head -n 8 "$WARM" > "$folder/warm.hex" ;;
            dither)     { cat "$WARM"; echo 5; } > "$folder/warm.hex" ;;
            line)       { cat "$WARM"; echo 8; echo 1; } > "$folder/warm.hex" ;;
            line_wide)  { cat "$WARM"; echo 8; echo 4; } > "$folder/warm.hex" ;;
            long)       { cat "$WARM"; echo 5; echo 1; echo 0; } > "$folder/warm.hex" ;;
            garbled)    sed '3s/.*/fine/' "$WARM" > "$folder/warm.hex" ;;
            wide)       sed '7s/.*/3ff/' "$WARM" > "$folder/warm.hex" ;;
            too_wide)   sed '7s/.*/400/' "$WARM" > "$folder/warm.hex" ;;
        esac
        echo "running harness_refusal with the $case_name case" >&2
        plusargs=()
        [ "$case_name" != early ] || plusargs=(+early)
        (cd "$folder" && timeout 20 "$out/harness_refusal" "${plusargs[@]}" > harness.out 2>&1)
        status=$?
        refused=$(figure refused "$folder/harness.out")
        if [ "$case_name" = good ] || [ "$case_name" = dither ] || [ "$case_name" = line ] ||
           [ "$case_name" = wide ]; then
            if [ "$status" -ne 0 ] || [ "$refused" != 0 ]; then
                echo "error: loop_harness refused the $case_name warm start (status $status)" >&2
                harness_extra=$((harness_extra + 1))
            fi
            expected_line=3
            [ "$case_name" != line ] || expected_line=1
            line=$(figure line "$folder/harness.out")
            if [ "$line" != "$expected_line" ]; then
                echo "error: loop_harness drives line select '$line' for the $case_name case, not $expected_line" >&2
                harness_extra=$((harness_extra + 1))
            fi
        elif [ "$status" -eq 124 ] || { [ "$status" -eq 0 ] && [ "$refused" != 1 ]; }; then
            echo "error: loop_harness accepted the $case_name case (status $status)" >&2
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
report control_failures "$(figure control_failures "$out/control/control_test.out")"
report cold_start_failures "$(figure cold_start_failures "$out/cold_start/cold_start_test.out")"
report line_failures "$(figure line_failures "$out/line/line_test.out")"
cases=$(figure line_cases "$out/line/line_test.out")
if [ -n "$cases" ]; then
    echo "line_cases = $cases"
else
    fail "no line_cases figure was produced"
fi
harness=$(figure harness_test_failures "$out/harness/harness_test.out")
report harness_failures "${harness:+$((harness + harness_extra))}"

exit "$failed"
