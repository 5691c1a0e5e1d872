#!/usr/bin/env bash
# Power at 6.0 GHz
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export ROOT
source "$ROOT/benches/lib.sh"
start_seconds=$SECONDS

CYCLES=${POWER_CYCLES:-4}
SETTLE_CYCLES=1
# The reference starts once the supply network has rung down from its ramp. It
# is not placed on a DCO edge as in the spur bench, because the line runs its
# whole length every cycle wherever the edge falls in the window.
REF_DELAY=2.0e-9
TRIM=32
FLOW_RESULTS=$ROOT/build/flow/results/asap7/rinwin_control/base
CONTROL_NETLIST=${CONTROL_NETLIST:-$FLOW_RESULTS/6_final.v}
CONTROL_SPEF=${CONTROL_SPEF:-$FLOW_RESULTS/6_final.spef}
PLATFORM_LIBS=$FLOW_HOME/platforms/asap7/lib/NLDM
[[ "$CYCLES" =~ ^[0-9]+$ ]] && [ "$CYCLES" -ge 2 ] ||
    { echo "error: POWER_CYCLES takes a whole number of at least 2, not $CYCLES" >&2; exit 2; }

BENCH=power
DETECTOR_SUPPLY=vdd_det
source "$ROOT/benches/spur_deck.sh"
echo "power: corner $SIGNOFF_CORNER, time step $TSTEP, $CYCLES reference cycles after $SETTLE_CYCLES" >&2

# Check the control's netlist and wires before any run
#   CONTROL_SPEF=none runs on pin loads alone, for a netlist that was never routed.
for tool in iverilog vvp sta; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 2; }
done
[ -f "$CONTROL_NETLIST" ] || { echo "error: no control netlist at $CONTROL_NETLIST" >&2; exit 1; }
[ "$CONTROL_SPEF" = none ] || [ -f "$CONTROL_SPEF" ] || { echo "error: no control parasitics at $CONTROL_SPEF" >&2; exit 1; }
cell_models=("$FLOW_HOME"/platforms/asap7/verilog/stdcell/asap7sc7p5t_*.v "$FLOW_HOME"/platforms/asap7/verilog/stdcell/empty.v)
for model in "${cell_models[@]}"; do
    [ -f "$model" ] || { echo "error: no cell model at $model" >&2; exit 1; }
done

# Pick the kit's Liberty at this corner's process for every threshold the netlist uses
#   The ASAP7 libraries hold one voltage and temperature each, 0.7 V and 25 C at TT.
case "$SIGNOFF_PROCESS" in
    tt) library_corner=TT ;;
    ss) library_corner=SS ;;
    ff) library_corner=FF ;;
    *) echo "error: no ASAP7 Liberty for process $SIGNOFF_PROCESS" >&2; exit 2 ;;
esac
thresholds=$(grep -o -E '_ASAP7_75t_(R|L|SL)\b' "$CONTROL_NETLIST" | sort -u | sed 's/.*_//') || true
[ -n "$thresholds" ] || { echo "error: $CONTROL_NETLIST holds no ASAP7 cell" >&2; exit 1; }
[ "$thresholds" = R ] || { echo "error: $CONTROL_NETLIST uses thresholds other than RVT, which the kit's cell models lack" >&2; exit 1; }
liberty=()
for threshold in $thresholds; do
    for group in AO OA SIMPLE INVBUF SEQ; do
        files=("$PLATFORM_LIBS"/asap7sc7p5t_${group}_${threshold}VT_${library_corner}_nldm_*.lib*)
        [ "${#files[@]}" -eq 1 ] && [ -f "${files[0]}" ] || {
            echo "error: expected one $group ${threshold}VT $library_corner Liberty in $PLATFORM_LIBS" >&2; exit 1; }
        liberty+=("${files[0]}")
    done
done

# Build the netlist beside the RTL in Icarus, zero delay
#   The netlist's module is renamed in a run-time copy, so that the testbench holds both and
#   compares their outputs every cycle.
mkdir -p control
echo "power: building the gate-level activity run on $CONTROL_NETLIST" >&2
sed -E 's/^module rinwin_control\b/module rinwin_control_gates/' "$CONTROL_NETLIST" > control/gates.v
grep -q '^module rinwin_control_gates\b' control/gates.v || { echo "error: no module rinwin_control in $CONTROL_NETLIST" >&2; exit 1; }
iverilog -g2012 -s power_activity -o control/power_activity.vvp "$ROOT/benches/power_activity.sv" "$ROOT"/rtl/*.sv \
    control/gates.v "${cell_models[@]}" > control/build.log 2>&1 || {
    echo "error: the activity run did not build, see $SIGNOFF_DIR/control/build.log" >&2; exit 1; }

# Run the cold start and the lock records side by side
#   Each run compares the netlist with the RTL and dumps the ports of every cell for OpenSTA.
#   A count check starts 4,096 cycles after the last one ended and runs the divider for a clear
#   cycle, 128 counting cycles and a settle cycle, so the lock record spans 4,226 cycles with the
#   divider on in 130 and the counter in 128. The duty below takes these counts from the run.
echo "power: simulating the netlist over a cold start and one count check period in lock" >&2
for record in cold lock; do
    vvp -n control/power_activity.vvp +vcd=control/$record.vcd +record=$record > control/$record.txt 2> control/$record.log &
    eval "${record}_job=$!"
done
for record in cold lock; do
    job=${record}_job
    wait "${!job}" && [ -s control/$record.vcd ] || {
        echo "error: the $record activity run failed, see $SIGNOFF_DIR/control/$record.log" >&2; exit 1; }
    grep -q '^compared_cycles = ' control/$record.txt || { echo "error: the $record activity run ended early" >&2; exit 1; }
done

# Take the control's power from OpenSTA at each record's activity
#   Every pin of the netlist must take its activity from the VCD. The VCDs are removed once
#   read, since the lock record is several hundred megabytes.
for record in cold lock; do
    echo "power: OpenSTA on the $record record with ${liberty[*]##*/}" >&2
    POWER_LIBERTY="${liberty[*]}" POWER_NETLIST=$CONTROL_NETLIST POWER_SPEF=$CONTROL_SPEF \
        POWER_VCD=control/$record.vcd POWER_SCOPE=power_activity/gates POWER_REPORT=control/$record.json \
        sta -no_init -no_splash -exit "$ROOT/flow/power.tcl" > control/$record.sta.log 2>&1 || {
        echo "error: OpenSTA failed, see $SIGNOFF_DIR/control/$record.sta.log" >&2; exit 1; }
    python3 - control/$record.json > control/$record.power.txt <<'PARSE' || { echo "error: no power in control/$record.json" >&2; exit 1; }
import json, sys
total = json.load(open(sys.argv[1]))["Total"]
for part in ("internal", "switching", "leakage", "total"):
    print(f"{part}_w = {float(total[part]):.6e}")
PARSE
    annotated=$(awk '$1 == "vcd" {print $2}' control/$record.sta.log)
    unannotated=$(awk '$1 == "unannotated" {print $2}' control/$record.sta.log)
    [ -n "$annotated" ] && [ "$annotated" -gt 0 ] && [ "$unannotated" = 0 ] || {
        echo "error: OpenSTA took ${annotated:-no} pins from the $record VCD and left ${unannotated:-an unknown number} without, see $SIGNOFF_DIR/control/$record.sta.log" >&2; exit 1; }
    rm -f control/$record.vcd
done

# Find the DCO code for 6.0 GHz
# Time the TDC line while the DCO is swept
echo "power: timing the TDC line at each load select" >&2
in_folder line bash "$ROOT/benches/tdc_line.sh" line.txt &
line_job=$!
find_code
wait "$line_job" || exit 1
LINE_SELECT=$(line_select_of line/line.txt) || exit 1
fine=$fine_sweep

# Run the whole spur deck at that code with the dither running
#   Each domain's power is averaged over whole reference cycles after the settling ones.
from=$(awk -v d=$REF_DELAY -v s=$SETTLE_CYCLES -v t=$REF_PERIOD 'BEGIN {printf "%.6e", d + 15e-12 + s * t}')
to=$(awk -v f="$from" -v c="$CYCLES" -v t=$REF_PERIOD 'BEGIN {printf "%.6e", f + c * t}')
stop=$(awk -v t="$to" 'BEGIN {printf "%.6e", t + 0.1e-9}')
echo "power: spur deck at band $band fine $fine trim $TRIM, averaged from $from s to $to s" >&2
spur_deck blocks "$fine" $TRIM $REF_DELAY "$VDD" "$stop" 0 "$from" "$to" &
blocks_job=$!

# Run the prescaler and counter gated and counting at 6.0 GHz, times in ps
#   Twelve input periods gated, then a short clear with the divider on, then two whole
#   reference cycles counting.
run_from=4000
run_to=$((run_from + 2 * 4000))
fill "$ROOT/benches/power_counter.sp" counter.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" ROOT="$ROOT" \
    CLOCK_START=100e-12 GATED_FROM=500e-12 GATED_TO=2500e-12 \
    DIV_ON=3000e-12 DIV_ON_END=3020e-12 COUNT_ON=${run_from}e-12 COUNT_ON_END=$((run_from + 20))e-12 \
    RUN_FROM=${run_from}e-12 RUN_TO=${run_to}e-12 COUNT_OFF_END=$((run_to + 20))e-12 \
    READ=$((run_to + 300))e-12 STOP=$((run_to + 400))e-12
run_deck counter.sp counter.log

# Insist on a count of N / 4 a cycle, within the gate's one count
count=0
for bit in $(seq 0 11); do
    level=$(figure counter.log "count_q$bit")
    value=$(awk -v v="$level" -v vdd="$VDD" 'BEGIN {if (v > 0.7 * vdd) print 1; else if (v < 0.3 * vdd) print 0; else print "x"}')
    [ "$value" != x ] || { echo "error: count bit $bit sits between the rails" >&2; exit 1; }
    count=$((count + (value << bit)))
done
expected=$((N / 4 * 2))
(( count >= expected - 1 && count <= expected + 1 )) || {
    echo "error: the counter counted $count in two cycles, $expected expected" >&2; exit 1; }
echo "power: the counter counted $count in two cycles" >&2

wait_all $blocks_job

# Take the CPU time of every run from the shell's own count of its children
times > cpu_times.txt
cpu_seconds=$(children_seconds cpu_times.txt) || { echo "error: no CPU time for the bench" >&2; exit 1; }

# Measure the deck's own DCO frequency over the averaging window
"$MEAS" freq --file blocks/spur.dat --signal 'v(dco_tdc)' --level "$HALF" --from "$from" --to "$to" > blocks/freq.txt
dco_hz=$(figure blocks/freq.txt freq_hz)

# Read every part, failing on any that is missing
dco_w=$(figure blocks/spur.log dco_power_w)
detector_w=$(figure blocks/spur.log detector_power_w)
output_w=$(figure blocks/spur.log output_power_w)
divider_gated_a=$(figure counter.log divider_gated_a)
counter_gated_a=$(figure counter.log counter_gated_a)
divider_running_a=$(figure counter.log divider_running_a)
counter_running_a=$(figure counter.log counter_running_a)
period=$(figure control/lock.txt check_period_cycles)
divider_cycles=$(figure control/lock.txt divider_cycles)
counter_cycles=$(figure control/lock.txt counter_cycles)
lock_cycles=$(figure control/lock.txt lock_cycles)
compared_cycles=$(figure control/lock.txt compared_cycles)
control_w=$(figure control/lock.power.txt total_w)
control_internal_w=$(figure control/lock.power.txt internal_w)
control_switching_w=$(figure control/lock.power.txt switching_w)
control_leakage_w=$(figure control/lock.power.txt leakage_w)
control_cold_w=$(figure control/cold.power.txt total_w)

# Report the figures
#   The detector domain holds the gated prescaler of the spur deck as well, whose power
#   the count check's share counts again.
awk -v vdd="$VDD" -v cycles="$CYCLES" -v dco_hz="$dco_hz" -v target="$TARGET_HZ" \
    -v dco="$dco_w" -v detector="$detector_w" -v output="$output_w" \
    -v divider_gated="$divider_gated_a" -v counter_gated="$counter_gated_a" \
    -v divider_running="$divider_running_a" -v counter_running="$counter_running_a" \
    -v period="$period" -v divider_cycles="$divider_cycles" -v counter_cycles="$counter_cycles" \
    -v control="$control_w" -v control_internal="$control_internal_w" \
    -v control_switching="$control_switching_w" -v control_leakage="$control_leakage_w" \
    -v control_cold="$control_cold_w" -v lock_cycles="$lock_cycles" -v compared="$compared_cycles" \
    -v annotated="$annotated" -v unannotated="$unannotated" \
    -v spef="$([ "$CONTROL_SPEF" = none ] && echo 0 || echo 1)" \
    -v band="$band" -v fine="$fine" -v count="$count" -v tstep="$TSTEP" \
    -v cpu="$cpu_seconds" -v wall=$((SECONDS - start_seconds)) '
    BEGIN {
        if (dco_hz < 0.99 * target || dco_hz > 1.01 * target) {
            printf "error: the deck ran the DCO at %.4f GHz, not within 1%% of %.4f GHz\n", dco_hz / 1e9, target / 1e9 > "/dev/stderr"
            exit 1
        }
        if (period < 4096 || divider_cycles < 128 || counter_cycles < 128) {
            print "error: the activity run gave no count check period" > "/dev/stderr"
            exit 1
        }

        # Supply currents are negative out of a source
        divider_on = -divider_running * vdd; divider_off = -divider_gated * vdd
        counter_on = -counter_running * vdd; counter_off = -counter_gated * vdd
        divider_share = (divider_cycles * divider_on + (period - divider_cycles) * divider_off) / period
        counter_share = (counter_cycles * counter_on + (period - counter_cycles) * counter_off) / period
        total = dco + output + detector + divider_share + counter_share + control

        printf "total_mw = %.4f\n", total * 1e3
        printf "dco_mw = %.4f\n", dco * 1e3
        printf "output_buffer_mw = %.4f\n", output * 1e3
        printf "detector_mw = %.4f\n", detector * 1e3
        printf "divider_counter_mw = %.5f\n", (divider_share + counter_share) * 1e3
        printf "control_mw = %.4f\n", control * 1e3
        printf "control_cold_start_mw = %.4f\n", control_cold * 1e3
        printf "divider_running_mw = %.4f\n", divider_on * 1e3
        printf "counter_running_mw = %.4f\n", counter_on * 1e3
        printf "divider_gated_uw = %.4f\n", divider_off * 1e6
        printf "counter_gated_uw = %.4f\n", counter_off * 1e6
        printf "check_period_cycles = %d\n", period
        printf "divider_cycles = %d\n", divider_cycles
        printf "counter_cycles = %d\n", counter_cycles
        printf "control_internal_mw = %.4f\n", control_internal * 1e3
        printf "control_switching_mw = %.4f\n", control_switching * 1e3
        printf "control_leakage_mw = %.5f\n", control_leakage * 1e3
        printf "control_lock_cycles = %d\n", lock_cycles
        printf "control_compared_cycles = %d\n", compared
        printf "control_vcd_pins = %d\n", annotated
        printf "control_unannotated_pins = %d\n", unannotated
        printf "control_parasitics = %d\n", spef
        printf "dco_ghz = %.5f\n", dco_hz / 1e9
        printf "band = %d\n", band
        printf "fine = %d\n", fine
        printf "counter_count = %d\n", count
        printf "cycles = %d\n", cycles
        printf "time_step_ps = %g\n", tstep + 0
        printf "cpu_minutes = %.2f\n", cpu / 60
        printf "bench_minutes = %.2f\n", wall / 60
    }'
