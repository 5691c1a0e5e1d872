#!/usr/bin/env bash
# Transistor loop at N = 16
source benches/lib.sh
start_seconds=$SECONDS

N=16
FREF=250e6
REF_PERIOD=4e-9
CYCLES=${LOOP_CYCLES:-28}
LOCK_BY=24
JUDGE_FROM=19
JUDGE_TO=28
STEP_PS=20
GAIN_SPAN=16
START_STOP=3.6e-9
MEASURE_FROM=1.6e-9
FIRST_EDGE=4.0e-9
WARM=$ROOT/build/bin/rinwin-warm
HARNESS=$ROOT/build/rtl/loop_harness.so
[ -x "$WARM" ] || { echo "error: $WARM is missing, run make first" >&2; exit 2; }
[ -f "$HARNESS" ] || { echo "error: $HARNESS is missing, run make first" >&2; exit 2; }
[ "$CYCLES" -ge 28 ] || { echo "error: the loop is judged over 28 cycles, LOOP_CYCLES is $CYCLES" >&2; exit 2; }

# Take the largest step that converges at the corner
#   At ff and -40 C a 3 ps step across the DCO's edge into the TDC leaves Newton
#   with a NaN solution, and at 2 ps the run stops with timestep too small once the
#   loop nears lock and the reference and DCO edges meet at the detector.
case "$SIGNOFF_CORNER" in
    tt) TSTEP=3p ;;
    ss)
        echo "error: the transistor loop is not run at ss yet, the bench's TDC delay measurement fails above trim 0" >&2
        exit 1 ;;
    ff)
        echo "error: the transistor loop is not run at ff yet, the whole deck stops with timestep too small at 3 ps in its start and at 2 ps near lock" >&2
        exit 1 ;;
    *)
        echo "error: no time step for corner $SIGNOFF_CORNER" >&2
        exit 1 ;;
esac
echo "loop: corner $SIGNOFF_CORNER, time step $TSTEP" >&2

# Wait for background runs and fail if any failed
wait_all() {
    local job status=0
    for job in "$@"; do wait "$job" || status=1; done
    [ "$status" -eq 0 ] || { echo "error: a background run failed" >&2; exit 1; }
}

# Measure the window delay at both trim ends and the coarse band map together
echo "loop: measuring the DCO bands and the aperture" >&2
points=()
for band in $(seq 0 8 127) 127; do points+=("$band 512"); done
bash "$ROOT/benches/dco_sweep.sh" dco_coarse.txt "${points[@]}" > dco_coarse.log 2>&1 &
coarse_job=$!
TDC_DELAYS_ONLY=1 bash "$ROOT/benches/tdc_sweep.sh" tdc_trim0.txt 0 > tdc_trim0.log 2>&1 &
trim0_job=$!
TDC_DELAYS_ONLY=1 bash "$ROOT/benches/tdc_sweep.sh" tdc_trim63.txt 63 > tdc_trim63.log 2>&1 &
trim63_job=$!
wait_all "$trim0_job" "$trim63_job"

# Centre the window with the trim, then measure the TDC at that trim
trim=$("$WARM" trim --delays-low tdc_trim0.txt.delays --delays-high tdc_trim63.txt.delays --n $N --fref $FREF | awk '/^trim =/ {print $3}')
echo "loop: trim $trim, measuring the TDC" >&2
TDC_CHECK=0 bash "$ROOT/benches/tdc_sweep.sh" tdc_transfer.txt "$trim" > tdc_transfer.log 2>&1 &
transfer_job=$!
wait_all "$coarse_job"

# Find the band for 4N f_ref at mid-scale fine
coarse=$("$WARM" band --dco dco_coarse.txt --n $N --fref $FREF | awk '/^band =/ {print $3}')
points=()
for band in $(seq $((coarse > 8 ? coarse - 8 : 0)) $((coarse < 119 ? coarse + 8 : 127))); do points+=("$band 512"); done
bash "$ROOT/benches/dco_sweep.sh" dco_fine_band.txt "${points[@]}" > dco_fine_band.log 2>&1
band=$("$WARM" band --dco dco_fine_band.txt --n $N --fref $FREF | awk '/^band =/ {print $3}')

# Measure fine gain on that band
echo "loop: measuring fine gain on band $band" >&2
bash "$ROOT/benches/dco_sweep.sh" dco_gain.txt "$band 384" "$band 512" "$band 640" > dco_gain.log 2>&1
wait_all "$transfer_job"

# Compute the warm-start registers from the block benches
warm_codes() {
    "$WARM" codes --dco dco_gain.txt --tdc tdc_transfer.txt --delays tdc_transfer.txt.delays \
        --n $N --fref $FREF --band "$band" --trim "$trim" "$@"
}
warm_codes --out warm_blocks.hex > warm_blocks.txt
fine_blocks=$(awk '/^fine =/ {print $3}' warm_blocks.txt)
echo "loop: warm fine $fine_blocks from the block benches" >&2

VDD=$SIGNOFF_VDD
HALF=$(awk -v v="$VDD" 'BEGIN {printf "%.4f", v / 2}')

# Write the loop deck into a run folder of its own
#   write_deck FOLDER WARM_HEX REF_DELAY STOP
write_deck() {
    local folder=$1 warm_hex=$2 ref_delay=$3 stop=$4
    mkdir -p "$folder"
    cp .spiceinit "$folder/.spiceinit"
    cp "$warm_hex" "$folder/warm.hex"
    ln -sf "$HARNESS" "$folder/loop_harness.so"
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|g" \
        -e "s|@REF_DELAY@|$ref_delay|" -e "s|@STOP@|$stop|g" -e "s|@STEP@|$TSTEP|g" \
        -e "s|@VDD@|$VDD|g" -e "s|@HALF@|$HALF|g" -e "s|@DATA@|loop.dat|" \
        "$ROOT/benches/loop.sp" > "$folder/loop.sp"
}

# Run one deck in its folder and check the harness took the warm start
#   run_loop FOLDER
run_loop() {
    (cd "$1" && run_deck loop.sp loop.log)
    grep -a -q "loop_harness: warm start at the outputs" "$1/loop.log" || {
        echo "error: the harness did not load the warm start in $1, see $SIGNOFF_DIR/$1/loop.log" >&2; return 1; }
    awk -v level="$HALF" 'NR == 1 {for (i = 1; i <= NF; i++) if ($i == "v(refused)") column = i; next}
                          !column || $column > level {exit 1}' "$1/loop.dat" || {
        echo "error: the harness refused its warm start in $1, see $SIGNOFF_DIR/$1/loop.log" >&2; return 1; }
}

# Set the fine code and integrator of a warm start
#   retune WARM_HEX FINE > HEX
retune() {
    awk -v fine="$2" 'NR == 3 {printf "%04x\n", fine; next}
                      NR == 4 {printf "%04x\n", fine * 64; next}
                      {print}' "$1"
}

# Run the free DCO in the whole deck at the warm code and either side of it
#   The reference stays low, so ctl_clk never falls and the control holds its codes.
echo "loop: free-running DCO in the loop deck at fine $fine_blocks and $GAIN_SPAN codes either side" >&2
jobs_started=()
for offset in -$GAIN_SPAN 0 $GAIN_SPAN; do
    code=$((fine_blocks + offset))
    retune warm_blocks.hex "$code" > "warm_$code.hex"
    write_deck "free_$code" "warm_$code.hex" 1 "$START_STOP"
    run_loop "free_$code" &
    jobs_started+=($!)
done
wait_all "${jobs_started[@]}"
echo "# fine freq_hz, free DCO in the loop deck" > deck_line.txt
for offset in -$GAIN_SPAN 0 $GAIN_SPAN; do
    code=$((fine_blocks + offset))
    hz=$("$MEAS" freq --file "free_$code/loop.dat" --signal 'v(dco_tdc)' --level "$HALF" --from "$MEASURE_FROM" | awk '/^freq_hz =/ {print $3}')
    [ -n "$hz" ] || { echo "error: no DCO frequency at fine $code" >&2; exit 1; }
    echo "$code $hz" >> deck_line.txt
done
cat deck_line.txt >&2

# Recompute the warm start from the deck's own line
warm_codes --deck deck_line.txt --out warm.hex | tee warm.txt >&2
fine=$(awk '/^fine =/ {print $3}' warm.txt)
tau_ps=$(awk '/^tau_ps =/ {print $3}' warm.txt)
deck_gain=$(awk '/^fine_lsb_hz =/ {print $3}' warm.txt)

# Find the DCO edges and the drift at the warm code itself
write_deck start warm.hex 1 "$START_STOP"
run_loop start
"$MEAS" edges --file start/loop.dat --signal 'v(dco_tdc)' --level "$HALF" --from "$MEASURE_FROM" > start_edges.txt
[ "$(wc -l < start_edges.txt)" -ge 3 ] || { echo "error: the DCO did not start" >&2; exit 1; }
read -r deck_period deck_hz drift_ps < <(awk -v n=$N -v tref=$REF_PERIOD '
    {edge[NR] = $1}
    END {period = (edge[NR] - edge[1]) / (NR - 1); printf "%.9e %.6e %.4f\n", period, 1 / period, (n * period - tref) * 1e12}' start_edges.txt)

# Start on the side towards which the held code drifts, so a loop whose fine
# code stays still moves away from lock
side=$(awk -v d="$drift_ps" 'BEGIN {print (d >= 0) ? 1 : -1}')
echo "loop: deck runs at $deck_hz Hz at fine $fine, drift $drift_ps ps a cycle, start $((side * STEP_PS)) ps" >&2

# Place the first reference edge at the detector STEP_PS from a DCO edge
#   The source edge takes 30 ps, so its half-way point is 15 ps after its delay.
ref_to_refclk=$(awk '$1 == "ref_to_refclk" {print $2}' tdc_transfer.txt.delays)
[ -n "$ref_to_refclk" ] || { echo "error: no ref_to_refclk delay" >&2; exit 1; }
ref_delay=$(awk -v step="$STEP_PS" -v side="$side" -v refclk="$ref_to_refclk" -v target="$FIRST_EDGE" \
    -v period="$deck_period" -v last="$(tail -n 1 start_edges.txt)" '
    BEGIN {
        k = int((target - last) / period) + 1
        printf "%.6e", last + k * period - side * step * 1e-12 - refclk - 15e-12
    }')

# Run the loop for the requested reference cycles
stop=$(awk -v d="$ref_delay" -v c="$CYCLES" -v t="$REF_PERIOD" 'BEGIN {printf "%.6e", d + (c + 0.5) * t}')
echo "loop: reference delay $ref_delay s, running $CYCLES reference cycles to $stop s" >&2
write_deck loop warm.hex "$ref_delay" "$stop"
run_loop loop

# Measure the phase at the detector each reference cycle
from=$(awk -v d="$ref_delay" 'BEGIN {printf "%.6e", d - 0.5e-9}')
"$MEAS" phase --file loop/loop.dat --ref 'v(ref_clk)' --dco 'v(dco_tdc)' --level "$HALF" --from "$from" > phase.txt
"$MEAS" edges --file loop/loop.dat --signal 'v(ref_clk)' --level "$HALF" --from "$from" > ref_edges.txt
"$MEAS" edges --file loop/loop.dat --signal 'v(locked)' --level "$HALF" > locked_rise.txt
"$MEAS" edges --file loop/loop.dat --signal 'v(locked)' --level "$HALF" --fall > locked_fall.txt

# Sample the control's q and fine code at the end of each reference cycle
awk 'NR == FNR {edge[++edges] = $1; next}
     FNR == 1 {for (i = 1; i <= NF; i++) column[$i] = i; next}
     {
         while (next_edge <= edges && $1 >= edge[next_edge] - 0.1e-9) {
             if (next_edge > 1) printf "%d %.3f %.3f\n", next_edge - 1, $column["v(q_code)"], $column["v(fine_code)"]
             next_edge++
         }
     }
     BEGIN {next_edge = 1}' ref_edges.txt loop/loop.dat > codes.txt
[ "$(wc -l < codes.txt)" -ge $((CYCLES - 1)) ] || { echo "error: codes were not sampled each cycle" >&2; exit 1; }
awk 'NR == FNR {phase[$2] = $3; next} {printf "loop: cycle %d phase %s ps q %s fine %s\n", $1, phase[$1], $2, $3 > "/dev/stderr"}' \
    <(grep '^cycle' phase.txt) codes.txt

# Report the run
cpu_seconds=$(awk -F= '/Total analysis time/ {print $2}' loop/loop.log | tail -n 1)
[ -n "$cpu_seconds" ] || { echo "error: the loop log has no analysis time" >&2; exit 1; }
awk -v cycles="$CYCLES" -v lock_by=$LOCK_BY -v judge_from=$JUDGE_FROM -v judge_to=$JUDGE_TO -v tau="$tau_ps" \
    -v cpu="$cpu_seconds" -v wall="$(( SECONDS - start_seconds ))" -v tstep="$TSTEP" -v side="$side" \
    -v drift="$drift_ps" -v deck_hz="$deck_hz" -v deck_gain="$deck_gain" '
    FILENAME == "ref_edges.txt" {ref[++refs] = $1; next}
    FILENAME == "locked_rise.txt" {rise[++rises] = $1; next}
    FILENAME == "locked_fall.txt" {fall[++falls] = $1; next}
    $1 == "cycle" {phase[$2] = $3; measured = $2}
    END {
        if (measured < cycles) {printf "error: phase measured for %d of %d cycles\n", measured, cycles > "/dev/stderr"; exit 1}

        # Cycle in which LOCKED last rose, and whether it fell after
        locked_cycle = -1
        if (rises > 0)
            for (k = 1; k <= refs; k++) if (ref[k] <= rise[rises]) locked_cycle = k
        held = rises > 0 && (falls == 0 || fall[falls] < rise[rises])

        # Mean phase and its stray over the judged cycles
        mean = 0
        for (k = judge_from; k <= judge_to; k++) mean += phase[k]
        mean /= judge_to - judge_from + 1
        stray = 0
        for (k = judge_from; k <= judge_to; k++) {
            d = phase[k] - mean
            if (d < 0) d = -d
            if (d > stray) stray = d
        }
        start = phase[1] < 0 ? -phase[1] : phase[1]
        size = mean < 0 ? -mean : mean
        settled = stray <= tau
        moved = size <= start - tau / 4
        locked = held && locked_cycle >= 1 && locked_cycle <= lock_by && settled && moved

        printf "locked = %d\n", locked ? 1 : 0
        printf "locked_cycle = %d\n", locked_cycle
        printf "locked_held = %d\n", held ? 1 : 0
        printf "static_phase_error_ps = %.3f\n", size
        printf "static_phase_error_signed_ps = %.3f\n", mean
        printf "phase_stray_ps = %.3f\n", stray
        printf "phase_settled = %d\n", settled ? 1 : 0
        printf "phase_moved = %d\n", moved ? 1 : 0
        printf "tau_ps = %.3f\n", tau
        if (cycles > judge_to) {
            tail = 0
            for (k = cycles - 9; k <= cycles; k++) tail += phase[k]
            printf "phase_mean_last10_ps = %.3f\n", tail / 10
        }
        printf "phase_start_ps = %.3f\n", phase[1]
        for (k = 1; k <= cycles; k++) printf "phase_cycle%02d_ps = %.3f\n", k, phase[k]
        printf "start_side = %d\n", side
        printf "deck_freq_hz = %s\n", deck_hz
        printf "deck_gain_hz_per_code = %s\n", deck_gain
        printf "deck_drift_ps_per_cycle = %s\n", drift
        printf "cycles_run = %d\n", cycles
        printf "time_step_ps = %g\n", tstep + 0
        printf "cpu_minutes = %.2f\n", cpu / 60.0
        printf "cpu_seconds_per_cycle = %.1f\n", cpu / cycles
        printf "bench_minutes = %.2f\n", wall / 60.0
    }' ref_edges.txt locked_rise.txt locked_fall.txt phase.txt
