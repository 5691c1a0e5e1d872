#!/usr/bin/env bash
# Counter and prescaler bench

ROOT=$(cd "$(dirname "$0")/.." && pwd)
source "$ROOT/benches/lib.sh"

# Pick the mode, the 16-cycle gate unless COUNTER_MODE=full
mode=${COUNTER_MODE:-gate}
case $mode in
    gate | full) ;;
    *) echo "error: COUNTER_MODE is $mode, expected gate or full" >&2; exit 2 ;;
esac

# Start the clock
started=$(date +%s)
elapsed() { echo $(( $(date +%s) - started )); }

# Read one measure from a log, failing when ngspice did not produce it
#   measure NAME LOG
measure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' "$2")
    if [ -z "$value" ]; then
        echo "error: measure $1 is missing from $2" >&2
        exit 1
    fi
    echo "$value"
}

# Turn a voltage into a bit, or x when it sits between the rails
level() {
    awk -v v="$1" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        if (v > 0.7 * vdd) print 1; else if (v < 0.3 * vdd) print 0; else print "x" }'
}

# Read a twelve-bit count back from a log, failing on a bit between the rails
#   read_count PREFIX LOG
read_count() {
    local count=0 bit raw value
    for bit in $(seq 0 11); do
        raw=$(measure "${1}_q$bit" "$2")
        value=$(level "$raw")
        if [ "$value" = x ]; then
            echo "error: bit $bit of the $1 read-back sits between the rails" >&2
            exit 1
        fi
        count=$((count + (value << bit)))
    done
    echo "$count"
}

# Run the 16-cycle gate at 6.5 GHz
if [ "$mode" = gate ]; then
    # Timing in ps, controls on a 4 ns reference grid
    reference=4000
    control_edge=20
    div_on=2000
    clear_on=2000
    clear_off=4000
    gate_open=6000
    gate_close=$((gate_open + 16 * reference))
    clear_read=$((gate_open - 100))
    count_read=$((gate_close + 1000))
    stop=$((count_read + 200))

    # Start the clock half an input period off the reference grid
    # 6.5 GHz is 26 times the reference, so the gate's phase to div_out is the same at every
    # start. On the grid count_en fell within 1 ps of a div_out edge at tt, where the expected
    # count would rest on the gate's own threshold.
    clock_start=1562
    ps() { echo "${1}e-12"; }

    # Write the deck from its template
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|g" \
        -e "s|@CLOCK_START@|$(ps $clock_start)|" \
        -e "s|@DIV_ON@|$(ps $div_on)|" -e "s|@DIV_ON_END@|$(ps $((div_on + control_edge)))|" \
        -e "s|@CLEAR_ON@|$(ps $clear_on)|" -e "s|@CLEAR_ON_END@|$(ps $((clear_on + control_edge)))|" \
        -e "s|@CLEAR_OFF@|$(ps $clear_off)|" -e "s|@CLEAR_OFF_END@|$(ps $((clear_off + control_edge)))|" \
        -e "s|@GATE_OPEN@|$(ps $gate_open)|" -e "s|@GATE_OPEN_END@|$(ps $((gate_open + control_edge)))|" \
        -e "s|@GATE_CLOSE@|$(ps $gate_close)|" -e "s|@GATE_CLOSE_END@|$(ps $((gate_close + control_edge)))|" \
        -e "s|@CLEAR_READ@|$(ps $clear_read)|g" -e "s|@COUNT_READ@|$(ps $count_read)|g" \
        -e "s|@STOP@|$(ps $stop)|g" \
        "$ROOT/benches/counter_gate.sp" > counter_gate.sp

    # Run it
    echo "counter: corner $SIGNOFF_CORNER, divide by 4 from 6.5 GHz into a gate of 16 reference cycles" >&2
    run_deck counter_gate.sp counter_gate.log
    echo "counter: gate deck done after $(elapsed) s" >&2

    # Take the counter's clock and gate edges at half the supply
    half_supply=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
    for slope in rise fall; do
        flag=""
        [ "$slope" = rise ] || flag=--fall
        "$MEAS" edges --file counter_gate.txt --signal "v(div_out)" --level "$half_supply" $flag > clock_$slope.edges
        "$MEAS" edges --file counter_gate.txt --signal "v(count_en)" --level "$half_supply" $flag > gate_$slope.edges
    done
    [ "$(wc -l < gate_rise.edges)" -eq 1 ] && [ "$(wc -l < gate_fall.edges)" -eq 1 ] || {
        echo "error: count_en did not cross half the supply exactly once each way" >&2; exit 1; }

    # Count the clock edges that the gate passes
    # The gate is a NAND, so count_en rising while div_out is high also clocks the counter, and
    # count_en falling while div_out is high does not. The expected count takes both from the
    # waveform, which keeps the gate-phase count exact at every corner. Only a div_out fall near
    # the opening or a rise near the closing can leave a runt on the counter's clock, so the
    # margin is taken from those two.
    expected_report=$(awk -v input_period="$(awk 'BEGIN { printf "%.9e", 1 / 6.5e9 }')" '
        FILENAME == ARGV[1] { gate_start = $1; next }
        FILENAME == ARGV[2] { gate_end = $1; next }
        FILENAME == ARGV[3] { rise[++rises] = $1; next }
        { fall[++falls] = $1 }
        END {
            last_rise = -1; last_fall = -1; margin = 1
            for (i = 1; i <= rises; i++) {
                t = rise[i]
                if (t < gate_start && t > last_rise) last_rise = t
                if (t > gate_start && t < gate_end) {
                    inside++
                    if (first == "") first = t
                    final = t
                }
                gap = gate_end - t; if (gap < 0) gap = -gap
                if (gap < margin) margin = gap
            }
            for (i = 1; i <= falls; i++) {
                t = fall[i]
                if (t < gate_start && t > last_fall) last_fall = t
                gap = gate_start - t; if (gap < 0) gap = -gap
                if (gap < margin) margin = gap
            }
            high_at_open = (last_rise > last_fall) ? 1 : 0
            ratio = inside > 1 ? (final - first) / (inside - 1) / input_period : 0
            printf "%d %d %d %.1f %.4f\n", inside + high_at_open, inside, high_at_open, margin * 1e12, ratio
        }' gate_rise.edges gate_fall.edges clock_rise.edges clock_fall.edges)
    read -r expected inside high_at_open margin_ps ratio <<< "$expected_report"
    echo "counter: $inside div_out rising edges inside the gate, div_out high as it opens: $high_at_open," \
        "runt margin $margin_ps ps" >&2
    [ "$inside" -ge 2 ] || { echo "error: div_out did not run inside the gate" >&2; exit 1; }

    # Insist on divide by 4 and on a gate clear of runts, without which the count means nothing
    awk -v ratio="$ratio" 'BEGIN { exit (ratio > 3.99 && ratio < 4.01) ? 0 : 1 }' || {
        echo "error: div_out runs at 1/$ratio of the input, not 1/4" >&2; exit 1; }
    awk -v margin="$margin_ps" 'BEGIN { exit margin >= 20 ? 0 : 1 }' || {
        echo "error: a count_en edge falls $margin_ps ps from a div_out edge, so the expected count rests on the gate's threshold" >&2
        exit 1; }

    # Read the count back
    cleared=$(read_count clear counter_gate.log)
    count=$(read_count gate counter_gate.log)
    echo "counter: count $cleared before the gate, $count after it, $expected expected" >&2

    # Take the deck's CPU time
    cpu_seconds=$(awk -F= '/Total analysis time/ { print $2 }' counter_gate.log | tail -n 1)
    [ -n "$cpu_seconds" ] || { echo "error: counter_gate.log has no analysis time" >&2; exit 1; }

    # Report
    echo "counter: finished after $(elapsed) s" >&2
    echo "gate16_count_error = $(( count > expected ? count - expected : expected - count ))"
    echo "gate16_count = $count"
    echo "gate16_expected_count = $expected"
    echo "gate16_clear_count = $cleared"
    echo "gate16_divide_ratio = $ratio"
    echo "gate16_edge_margin_ps = $margin_ps"
    awk -v cpu="$cpu_seconds" 'BEGIN { printf "gate16_cpu_minutes = %.2f\n", cpu / 60 }'
    exit 0
fi

# Count length and checkpoints, as pulses counted
# Each is read just before the next pulse, so none follows a long carry. At ss the carry
# into bit 11 takes longer than one period, and 2049 is read rather than 2048. The count
# deck reads the same checkpoints.
states=4096
checkpoints=(1 7 8 85 170 1365 2047 2049 2730 4094)

# Write the count deck and one prescaler deck per ratio from their templates
paths=(-e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|g")
sed "${paths[@]}" "$ROOT/benches/counter_count.sp" > counter_count.sp
for setting in "2 0 0" "4 1 0" "8 0 1"; do
    read -r ratio ratio0 ratio1 <<< "$setting"
    sed "${paths[@]}" -e "s|@RATIO0@|$ratio0|" -e "s|@RATIO1@|$ratio1|" -e "s|@DATA@|divider_$ratio.txt|" \
        "$ROOT/benches/counter_ratio.sp" > divider_$ratio.sp
done

# Run the prescaler decks beside the long count deck
echo "counter: corner $SIGNOFF_CORNER, count of $states states at 1.70 GHz and two 10 us holds" >&2
(
    for ratio in 2 4 8; do
        run_deck divider_$ratio.sp divider_$ratio.log
        echo "counter: prescaler /$ratio deck done after $(elapsed) s" >&2
    done
) &
divider_job=$!
run_deck counter_count.sp counter_count.log
echo "counter: count deck done after $(elapsed) s" >&2
if ! wait $divider_job; then
    echo "error: a prescaler deck failed" >&2
    exit 1
fi

# Compare a read-back against the expected count, one error a bit
bit_errors() {
    local prefix=$1 expected=$2 errors=0 bit
    for bit in $(seq 0 11); do
        if [ "$(level "$(measure "${prefix}_q$bit" counter_count.log)")" != "$(( (expected >> bit) & 1 ))" ]; then
            errors=$((errors + 1))
        fi
    done
    echo "$errors"
}

# Insist on every measure before reading any
measures=(supply_full supply_wrap)
for k in "${checkpoints[@]}"; do
    for bit in $(seq 0 11); do measures+=("c${k}_q$bit"); done
done
for bit in $(seq 0 11); do measures+=("full_q$bit" "held_q$bit" "wrap_q$bit" "wrapheld_q$bit"); done
for name in "${measures[@]}"; do
    measure "$name" counter_count.log > /dev/null
done

# Check the count at each checkpoint, at its end and after the wrap
count_errors=0
for k in "${checkpoints[@]}"; do
    count_errors=$((count_errors + $(bit_errors "c$k" "$k")))
done
count_errors=$((count_errors + $(bit_errors full $((states - 1)))))
count_errors=$((count_errors + $(bit_errors wrap $((states % 4096)))))

# Check that each bit kept its value over both holds
hold_errors=0
for bit in $(seq 0 11); do
    [ "$(level "$(measure "full_q$bit" counter_count.log)")" = "$(level "$(measure "held_q$bit" counter_count.log)")" ] || hold_errors=$((hold_errors + 1))
    [ "$(level "$(measure "wrap_q$bit" counter_count.log)")" = "$(level "$(measure "wrapheld_q$bit" counter_count.log)")" ] || hold_errors=$((hold_errors + 1))
    [ "$(level "$(measure "held_q$bit" counter_count.log)")" != x ] || hold_errors=$((hold_errors + 1))
    [ "$(level "$(measure "wrapheld_q$bit" counter_count.log)")" != x ] || hold_errors=$((hold_errors + 1))
done

# Take the larger holding supply power of the two states
leakage_uw=$(awk -v a="$(measure supply_full counter_count.log)" -v b="$(measure supply_wrap counter_count.log)" -v vdd="$SIGNOFF_VDD" 'BEGIN {
    a = -a; b = -b; worst = a > b ? a : b; printf "%.4g", worst * vdd * 1e6 }')

# Check each ratio from the output's rising edges, and that out rests while en is low
divider_ok=1
input_period=$(awk 'BEGIN { printf "%.9e", 1 / 6.5e9 }')
half_supply=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
for ratio in 2 4 8; do
    "$MEAS" edges --file divider_$ratio.txt --signal "v(out)" --level "$half_supply" --from 1.5e-9 > divider_$ratio.edges
    "$MEAS" edges --file divider_$ratio.txt --signal "v(out)" --level "$half_supply" --from 0.1e-9 --to 0.6e-9 > divider_$ratio.resting
    verdict=$(awk -v ratio="$ratio" -v input="$input_period" '
        NR > 1 { n++; d = $1 - last; if (d < ratio * input - 2e-12 || d > ratio * input + 2e-12) bad++ }
        { last = $1 }
        END { print (n >= 2 && bad == 0) ? "pass" : "fail" }' divider_$ratio.edges)
    [ ! -s divider_$ratio.resting ] || verdict=fail
    echo "counter: prescaler /$ratio $verdict ($(wc -l < divider_$ratio.edges) output edges while enabled, $(wc -l < divider_$ratio.resting) while disabled)" >&2
    [ "$verdict" = pass ] || divider_ok=0
done

# Report
echo "counter: finished after $(elapsed) s" >&2
echo "count_errors = $count_errors"
echo "hold_errors = $hold_errors"
echo "divider_ok = $divider_ok"
echo "counter_leakage_uw = $leakage_uw"
