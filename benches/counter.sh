#!/usr/bin/env bash
# Counter and prescaler bench

ROOT=$(cd "$(dirname "$0")/.." && pwd)
source "$ROOT/benches/lib.sh"

# Timing in ps
period=588
edge=25
states=4096
first_edge=2000
hold=10000000
last_edge=$((first_edge + (states - 2) * period))
count_end=$((last_edge + period * 3 / 4))
count_read=$((count_end + 1000))
hold_read=$((count_read + hold))
wrap_enable=$((hold_read + 1000))
wrap_edge=$((wrap_enable + 500))
wrap_end=$((wrap_edge + period * 3 / 4))
wrap_read=$((wrap_end + 2000))
wrap_hold_read=$((wrap_read + hold))
stop=$((wrap_hold_read + 500))

# Pick the count checkpoints, as pulses counted
# Each is read just before the next pulse, so none follows a long carry. At ss the carry
# into bit 11 takes longer than one period, and 2049 is read rather than 2048.
checkpoints=(1 7 8 85 170 1365 2047 2049 2730 4094)

# Start the clock
started=$(date +%s)
elapsed() { echo $(( $(date +%s) - started )); }

# Write the count deck
{
    echo "* Counter full count and hold"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $ROOT/circuits/counter.sp"
    echo "* Tighten the charge tolerance, which by default is far above the charge of a sub-fF node."
    echo "* Without it ngspice stalls on the gate-only inputs of the static flops once the step"
    echo "* grows past about 10 ps."
    echo ".options method=trap chgtol=1e-16 trtol=1"
    echo
    echo "* supply and controls"
    echo "Vdd vdd 0 {vdd}"
    echo "Vclr clr_source 0 pwl(0 0 100p 0 125p {vdd} 1000p {vdd} 1025p 0)"
    echo "Rclr clr_source clr 100"
    echo "Ven en_source 0 pwl(0 0 1500p 0 1525p {vdd} ${count_end}p {vdd} $((count_end + edge))p 0"
    echo "+ ${wrap_enable}p 0 $((wrap_enable + edge))p {vdd} ${wrap_end}p {vdd} $((wrap_end + edge))p 0)"
    echo "Ren en_source en 100"
    echo
    echo "* count clock, $((states - 1)) pulses at 1.70 GHz, then one pulse that wraps the count"
    echo "Vcount clk_count 0 pulse(0 {vdd} ${first_edge}p ${edge}p ${edge}p $((period / 2 - edge))p ${period}p $((states - 1)))"
    echo "Vwrap clk_source clk_count pulse(0 {vdd} ${wrap_edge}p ${edge}p ${edge}p $((period / 2 - edge))p ${period}p 1)"
    echo "Rclk clk_source clk 100"
    echo
    echo "* counter with the control's register inputs as load"
    echo "Xcounter clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd 0 counter"
    for bit in $(seq 0 11); do echo "Cload$bit q$bit 0 1f"; done
    echo
    echo "* The trap error control sets the step while the clock runs (about 8 ps on"
    echo "* average), and the large ceiling lets the two holds pass in few steps."
    echo ".tran 5p ${stop}p 0 20n"
    echo ".control"
    echo "run"
    echo "rusage everything"
    for k in "${checkpoints[@]}"; do
        for bit in $(seq 0 11); do
            echo "meas tran c${k}_q${bit} find v(q${bit}) at=$((first_edge + k * period - 40))p"
        done
    done
    for bit in $(seq 0 11); do
        echo "meas tran full_q${bit} find v(q${bit}) at=${count_read}p"
        echo "meas tran held_q${bit} find v(q${bit}) at=${hold_read}p"
        echo "meas tran wrap_q${bit} find v(q${bit}) at=${wrap_read}p"
        echo "meas tran wrapheld_q${bit} find v(q${bit}) at=${wrap_hold_read}p"
    done
    echo "meas tran supply_full avg i(Vdd) from=$((count_read + hold / 10))p to=${hold_read}p"
    echo "meas tran supply_wrap avg i(Vdd) from=$((wrap_read + hold / 10))p to=${wrap_hold_read}p"
    echo "let reached_time = time[length(time) - 1]"
    echo "if reached_time >= ${stop}e-12 * 0.999999"
    echo "  echo \"reached = 1\""
    echo "end"
    echo ".endc"
    echo ".end"
} > counter_count.sp

# Write one prescaler deck per ratio
divider_deck() {
    local name=$1 ratio1=$2 ratio0=$3
    {
        echo "* Prescaler at 6.5 GHz"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $ROOT/circuits/divider.sp"
        echo ".include $ROOT/circuits/counter.sp"
        echo ".options method=trap chgtol=1e-16 trtol=1"
        echo
        echo "* supply, ratio and enable"
        echo "Vdd vdd 0 {vdd}"
        echo "Vratio0 ratio0 0 {$ratio0*vdd}"
        echo "Vratio1 ratio1 0 {$ratio1*vdd}"
        echo "Ven en_source 0 pwl(0 0 600p 0 625p {vdd})"
        echo "Ren en_source en 100"
        echo
        echo "* DCO tap at 6.5 GHz"
        echo "Vin in_source 0 pulse(0 {vdd} 100p ${edge}p ${edge}p {0.5/6.5g-${edge}p} {1/6.5g})"
        echo "Rin in_source in 100"
        echo
        echo "* prescaler loaded by the gated counter"
        echo "Xdivider in en ratio0 ratio1 out vdd 0 divider"
        echo "Xcounter out 0 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 vdd 0 counter"
        echo ".tran 1p 5n 0 2p"
        echo ".control"
        echo "run"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "wrdata $name.txt v(out) v(in)"
        echo "let reached_time = time[length(time) - 1]"
        echo "if reached_time >= 5e-9 * 0.999999"
        echo "  echo \"reached = 1\""
        echo "end"
        echo ".endc"
        echo ".end"
    } > "$name.sp"
}
divider_deck divider_2 0 0
divider_deck divider_4 0 1
divider_deck divider_8 1 0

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

# Read one measure, failing when ngspice did not produce it
measure() {
    local value
    value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3; exit }' counter_count.log)
    if [ -z "$value" ]; then
        echo "error: measure $1 is missing from counter_count.log" >&2
        exit 1
    fi
    echo "$value"
}

# Turn a voltage into a bit, or x when it sits between the rails
level() {
    awk -v v="$1" -v vdd="$SIGNOFF_VDD" 'BEGIN {
        if (v > 0.7 * vdd) print 1; else if (v < 0.3 * vdd) print 0; else print "x" }'
}

# Compare a read-back against the expected count, one error a bit
bit_errors() {
    local prefix=$1 expected=$2 errors=0 bit
    for bit in $(seq 0 11); do
        if [ "$(level "$(measure "${prefix}_q$bit")")" != "$(( (expected >> bit) & 1 ))" ]; then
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
    measure "$name" > /dev/null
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
    [ "$(level "$(measure "full_q$bit")")" = "$(level "$(measure "held_q$bit")")" ] || hold_errors=$((hold_errors + 1))
    [ "$(level "$(measure "wrap_q$bit")")" = "$(level "$(measure "wrapheld_q$bit")")" ] || hold_errors=$((hold_errors + 1))
    [ "$(level "$(measure "held_q$bit")")" != x ] || hold_errors=$((hold_errors + 1))
    [ "$(level "$(measure "wrapheld_q$bit")")" != x ] || hold_errors=$((hold_errors + 1))
done

# Take the larger holding supply power of the two states
leakage_uw=$(awk -v a="$(measure supply_full)" -v b="$(measure supply_wrap)" -v vdd="$SIGNOFF_VDD" 'BEGIN {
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
