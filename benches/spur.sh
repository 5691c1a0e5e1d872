#!/usr/bin/env bash
# Reference spur at 6.0 GHz
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export ROOT
source "$ROOT/benches/lib.sh"
start_seconds=$SECONDS

CYCLES=${SPUR_CYCLES:-16}
SETTLE_CYCLES=2
SUPPLY=${SPUR_SUPPLY:-split}
IDLE=${SPUR_IDLE:-1}
FINE_SPAN=16
TRIM_LOW=24
TRIM_HIGH=40
# The free runs place one reference edge at PRE_EDGE, which times the window,
# and take the DCO frequency from PRE_FROM, after the ring and its supply
# network have settled (as the loop bench does).
PRE_EDGE=3.0e-9
PRE_FROM=3.1e-9
PRE_STOP=6.6e-9
FIRST_EDGE=4.0e-9
[[ "$CYCLES" =~ ^[0-9]+$ ]] && [ "$CYCLES" -ge 16 ] ||
    { echo "error: the spur is taken over at least 16 reference cycles, SPUR_CYCLES is $CYCLES" >&2; exit 2; }
case "$SUPPLY" in
    split) DETECTOR_SUPPLY=vdd_det; SHARED=0 ;;
    shared) DETECTOR_SUPPLY=vdd_dco; SHARED=1 ;;
    *) echo "error: SPUR_SUPPLY takes split or shared, not $SUPPLY" >&2; exit 2 ;;
esac
case "$IDLE" in 0|1) ;; *) echo "error: SPUR_IDLE takes 0 or 1, not $IDLE" >&2; exit 2 ;; esac

BENCH=spur
source "$ROOT/benches/spur_deck.sh"
echo "spur: corner $SIGNOFF_CORNER, time step $TSTEP, detector on $DETECTOR_SUPPLY" >&2

# Time the TDC line while the DCO is swept
echo "spur: timing the TDC line at each load select" >&2
in_folder line bash "$ROOT/benches/tdc_line.sh" line.txt &
line_job=$!
find_code
wait "$line_job" || exit 1
LINE_SELECT=$(line_select_of line/line.txt) || exit 1
echo "spur: the cold start would take line select $LINE_SELECT" >&2

# Time one free run: DCO frequency, source to ref_clk, window delay d, and the DCO edges
#   free_figures FOLDER  (writes FOLDER/free.txt and FOLDER/dco_edges.txt)
free_figures() {
    local folder=$1
    "$MEAS" freq --file "$folder/spur.dat" --signal 'v(dco_tdc)' --level "$HALF" --from $PRE_FROM > "$folder/freq.txt"
    "$MEAS" edges --file "$folder/spur.dat" --signal 'v(dco_tdc)' --level "$HALF" --from $PRE_FROM > "$folder/dco_edges.txt"
    "$MEAS" edges --file "$folder/spur.dat" --signal 'v(ref_clk)' --level "$HALF" --from 2e-9 > "$folder/ref_edges.txt"
    "$MEAS" edges --file "$folder/spur.dat" --signal 'v(win)' --level "$HALF" --from 2e-9 > "$folder/win_edges.txt"
    awk -v edge=$PRE_EDGE -v hz="$(figure "$folder/freq.txt" freq_hz)" '
        FILENAME ~ /ref_edges/ {if (!ref) ref = $1; next}
        FILENAME ~ /win_edges/ {if (!win) win = $1; next}
        END {
            if (!ref || !win || win < ref) {print "error: no window in " FILENAME > "/dev/stderr"; exit 1}
            printf "freq_hz = %s\nrefclk_delay_s = %.6e\nwindow_delay_s = %.6e\n", hz, ref - edge - 15e-12, win - ref
        }' "$folder/ref_edges.txt" "$folder/win_edges.txt" > "$folder/free.txt"
}

# Run the whole deck free at fine either side of the sweep's code and at two trims
#   A reference edge at PRE_EDGE times the window at each trim.
fine_low=$((fine_sweep - FINE_SPAN))
fine_high=$((fine_sweep + FINE_SPAN))
[ "$fine_low" -ge 0 ] && [ "$fine_high" -le 1023 ] || {
    echo "error: fine $fine_sweep lies within $FINE_SPAN codes of a rail on band $band" >&2; exit 1; }
echo "spur: free runs of the whole deck at fine $fine_low (trim $TRIM_LOW) and $fine_high (trim $TRIM_HIGH)" >&2
spur_deck free_low "$fine_low" $TRIM_LOW $PRE_EDGE "$VDD" $PRE_STOP 1 $PRE_FROM $PRE_STOP &
low_job=$!
spur_deck free_high "$fine_high" $TRIM_HIGH $PRE_EDGE "$VDD" $PRE_STOP 1 $PRE_FROM $PRE_STOP &
high_job=$!
wait_all $low_job $high_job
free_figures free_low
free_figures free_high

# Correct the code to the deck's own line, and pick the trim that puts the next
# DCO edge half a period after the window opens when the DCO edge meets ref_clk
read -r fine trim deck_gain lsb < <(awk -v target="$TARGET_HZ" -v low=$fine_low -v high=$fine_high \
    -v trim_low=$TRIM_LOW -v trim_high=$TRIM_HIGH '
    $1 == "freq_hz" {hz[FILENAME] = $3}
    $1 == "window_delay_s" {d[FILENAME] = $3}
    END {
        f1 = hz["free_low/free.txt"]; f2 = hz["free_high/free.txt"]
        d1 = d["free_low/free.txt"]; d2 = d["free_high/free.txt"]
        gain = (f2 - f1) / (high - low)
        if (gain <= 0) {print "error: the deck gain is not positive" > "/dev/stderr"; exit 1}
        fine = int(low + (target - f1) / gain + 0.5)
        lsb = (d2 - d1) / (trim_high - trim_low)
        if (lsb <= 0) {print "error: the window delay does not grow with trim" > "/dev/stderr"; exit 1}
        period = 1 / target
        pick = -1
        for (t = 0; t <= 63; t++) {
            dt = d1 + (t - trim_low) * lsb
            share = dt / period - int(dt / period)
            miss = (share - 0.5) * period; if (miss < 0) miss = -miss
            if (pick < 0 && miss <= lsb / 2 + 1e-13) pick = t
        }
        if (pick < 0) {print "error: no trim puts the DCO edge mid-window" > "/dev/stderr"; exit 1}
        printf "%d %d %.6e %.6e\n", fine, pick, gain, lsb
    }' free_low/free.txt free_high/free.txt) || exit 1
[ -n "$fine" ] && [ "$fine" -ge 0 ] && [ "$fine" -le 1023 ] || { echo "error: the corrected fine code is out of range" >&2; exit 1; }
echo "spur: deck gain $deck_gain Hz a code, trim LSB $lsb s, so fine $fine and trim $trim" >&2

# Run the chosen code free once more for the DCO edges that place the reference
spur_deck free "$fine" "$trim" $PRE_EDGE "$VDD" $PRE_STOP 1 $PRE_FROM $PRE_STOP
free_figures free
sed 's/^/spur: free run: /' free/free.txt >&2
refclk_delay=$(figure free/free.txt refclk_delay_s)
anchor=$(awk -v target=$FIRST_EDGE '$1 >= target + 100e-12 {print $1; exit}' free/dco_edges.txt)
[ -n "$anchor" ] || { echo "error: the free run has no DCO edge after $FIRST_EDGE s" >&2; exit 1; }
ref_delay=$(awk -v anchor="$anchor" -v refclk="$refclk_delay" 'BEGIN {printf "%.6e", anchor - refclk - 15e-12}')

# Run the active and idle decks side by side
#   The idle run, with the reference held low and the dither still, is the control
#   that shows the method's floor. SPUR_IDLE=0 leaves it out where that floor is already measured.
from=$(awk -v d="$ref_delay" -v s=$SETTLE_CYCLES -v t=$REF_PERIOD 'BEGIN {printf "%.6e", d + 15e-12 + s * t}')
to=$(awk -v f="$from" -v c="$CYCLES" -v t=$REF_PERIOD 'BEGIN {printf "%.6e", f + c * t}')
stop=$(awk -v t="$to" 'BEGIN {printf "%.6e", t + 0.3e-9}')
echo "spur: reference from $ref_delay s, spur taken over $CYCLES cycles from $from s, runs to $stop s" >&2
spur_deck active "$fine" "$trim" "$ref_delay" "$VDD" "$stop" 0 "$from" "$to" &
active_job=$!
runs=(active)
jobs_started=($active_job)
if [ "$IDLE" = 1 ]; then
    spur_deck idle "$fine" "$trim" "$ref_delay" 0 "$stop" 1 "$from" "$to" &
    jobs_started+=($!)
    runs+=(idle)
else
    echo "spur: idle control run left out (SPUR_IDLE=0)" >&2
fi
wait_all "${jobs_started[@]}"

# Take the spur from the output buffer's edges in each run
for run in "${runs[@]}"; do
    "$MEAS" spur --file $run/spur.dat --signal 'v(clk_out)' --level "$HALF" --fref $FREF --from "$from" \
        --cycles "$CYCLES" --drift > $run/spur.txt || { echo "error: no spur from the $run run" >&2; exit 1; }
    sed "s/^/spur: $run: /" $run/spur.txt >&2
done

# Sample the TDC code after each ctl_clk edge, and time each window against the DCO
"$MEAS" edges --file active/spur.dat --signal 'v(ctl_clk)' --level "$HALF" --from "$from" --to "$to" > active/ctl_edges.txt
"$MEAS" edges --file active/spur.dat --signal 'v(win)' --level "$HALF" --from "$from" --to "$to" > active/win_edges.txt
"$MEAS" edges --file active/spur.dat --signal 'v(win)' --level "$HALF" --fall > active/win_falls.txt
"$MEAS" edges --file active/spur.dat --signal 'v(win)' --level "$HALF" > active/win_rises.txt
"$MEAS" edges --file active/spur.dat --signal 'v(dco_tdc)' --level "$HALF" --from "$from" > active/dco_edges.txt
"$MEAS" phase --file active/spur.dat --ref 'v(ref_clk)' --dco 'v(dco_tdc)' --level "$HALF" --from "$from" > active/phase.txt
: > active/dither_edges.txt
for bit in 0 1; do
    for slope in "" --fall; do
        "$MEAS" edges --file active/spur.dat --signal "v(dither$bit)" --level "$HALF" $slope >> active/dither_edges.txt
    done
done
awk 'NR == FNR {edge[++edges] = $1; next}
     FNR == 1 {for (i = 1; i <= NF; i++) column[$i] = i; next}
     next_edge <= edges && $1 >= edge[next_edge] + 100e-12 {
         printf "%.0f\n", $column["v(tdc_code)"]; next_edge++
     }
     BEGIN {next_edge = 1}' active/ctl_edges.txt active/spur.dat > active/codes.txt
[ "$(wc -l < active/codes.txt)" -eq "$CYCLES" ] || {
    echo "error: $(wc -l < active/codes.txt) TDC codes sampled in $CYCLES cycles" >&2; exit 1; }
sort -g active/dither_edges.txt -o active/dither_edges.txt

# Take the CPU time of every run from the shell's own count of its children
times > cpu_times.txt
cpu_seconds=$(children_seconds cpu_times.txt) || { echo "error: no CPU time for the bench" >&2; exit 1; }

# Report the figures
awk -v cycles="$CYCLES" -v n=$N -v tref=$REF_PERIOD -v band="$band" -v fine="$fine" -v trim="$trim" \
    -v shared=$SHARED -v idle_run=$IDLE -v tstep="$TSTEP" -v cpu="$cpu_seconds" -v wall=$((SECONDS - start_seconds)) \
    -v free_hz="$(figure free/free.txt freq_hz)" -v window_delay="$(figure free/free.txt window_delay_s)" '
    FILENAME == "active/spur.txt" {active[$1] = $3; next}
    FILENAME == "idle/spur.txt" {idle[$1] = $3; next}
    FILENAME == "active/codes.txt" {
        code[++codes] = $1; sum += $1
        if (codes == 1 || $1 < low) low = $1
        if (codes == 1 || $1 > high) high = $1
        next
    }
    FILENAME == "active/dco_edges.txt" {dco[++dcos] = $1; next}
    FILENAME == "active/win_falls.txt" {fall[++falls] = $1; next}
    FILENAME == "active/win_rises.txt" {rise[++rises] = $1; next}
    FILENAME == "active/win_edges.txt" {win[++wins] = $1; next}
    FILENAME == "active/phase.txt" {if ($1 == "cycle") {phase_sum += $3; phases++}; next}
    FILENAME == "active/dither_edges.txt" {dither[++dithers] = $1; next}
    END {
        period = 1 / active["freq_hz"]

        # Time from each window opening to the DCO edge that stops the line
        j = 1
        for (k = 1; k <= wins; k++) {
            while (j <= dcos && dco[j] <= win[k]) j++
            if (j > dcos) {print "error: no DCO edge after a window" > "/dev/stderr"; exit 1}
            share += (dco[j] - win[k]) / period
        }
        if (wins != cycles) {printf "error: %d windows in %d cycles\n", wins, cycles > "/dev/stderr"; exit 1}

        # Dither changes against the window closing before them and opening after them
        if (dithers == 0) {print "error: the dither code never changed" > "/dev/stderr"; exit 1}
        after_close = -1; before_open = -1
        for (k = 1; k <= dithers; k++) {
            last_fall = 0; next_rise = 0
            for (m = 1; m <= falls; m++) if (fall[m] < dither[k]) last_fall = fall[m]
            for (m = rises; m >= 1; m--) if (rise[m] > dither[k]) next_rise = rise[m]
            if (!last_fall) {print "error: a dither change before the first window closed" > "/dev/stderr"; exit 1}
            if (after_close < 0 || dither[k] - last_fall < after_close) after_close = dither[k] - last_fall
            if (next_rise && (before_open < 0 || next_rise - dither[k] < before_open)) before_open = next_rise - dither[k]
        }

        printf "reference_spur_dbc = %.2f\n", active["spur_dbc"]
        printf "spur_peak_ps = %.5f\n", active["spur_peak_ps"]
        printf "spur_cos_ps = %.5f\n", active["spur_cos_ps"]
        printf "spur_sin_ps = %.5f\n", active["spur_sin_ps"]
        printf "dco_ghz = %.6f\n", active["freq_hz"] / 1e9
        printf "free_dco_ghz = %.6f\n", free_hz / 1e9
        printf "drift_ppm_per_us = %.3f\n", active["drift_ppm_per_us"]
        printf "residual_rms_ps = %.4f\n", active["residual_rms_ps"]
        if (idle_run) {
            printf "idle_spur_dbc = %.2f\n", idle["spur_dbc"]
            printf "spur_over_idle_db = %.2f\n", active["spur_dbc"] - idle["spur_dbc"]
            printf "idle_spur_peak_ps = %.5f\n", idle["spur_peak_ps"]
            printf "idle_dco_ghz = %.6f\n", idle["freq_hz"] / 1e9
            printf "idle_drift_ppm_per_us = %.3f\n", idle["drift_ppm_per_us"]
            printf "idle_residual_rms_ps = %.4f\n", idle["residual_rms_ps"]
        }
        printf "slip_ps_per_cycle = %.3f\n", (n * period - tref) * 1e12
        printf "tdc_code_mean = %.2f\n", sum / codes
        printf "tdc_code_min = %d\n", low
        printf "tdc_code_max = %d\n", high
        printf "window_to_edge_share = %.3f\n", share / wins
        printf "window_delay_ps = %.1f\n", window_delay * 1e12
        printf "phase_mean_ps = %.2f\n", phase_sum / phases
        printf "dither_after_close_ps = %.1f\n", after_close * 1e12
        printf "dither_before_open_ps = %.1f\n", before_open * 1e12
        printf "band = %d\n", band
        printf "fine = %d\n", fine
        printf "trim = %d\n", trim
        printf "detector_shared = %d\n", shared
        printf "cycles = %d\n", cycles
        printf "time_step_ps = %g\n", tstep + 0
        printf "cpu_minutes = %.2f\n", cpu / 60
        printf "bench_minutes = %.2f\n", wall / 60
    }' active/spur.txt $([ "$IDLE" = 1 ] && echo idle/spur.txt) active/codes.txt active/dco_edges.txt active/win_falls.txt \
        active/win_rises.txt active/win_edges.txt active/phase.txt active/dither_edges.txt
