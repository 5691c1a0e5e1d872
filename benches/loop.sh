#!/usr/bin/env bash
# Transistor loop at N = 16
source benches/lib.sh
start_seconds=$SECONDS

N=16
FREF=250e6
REF_PERIOD=4e-9
CYCLES=${LOOP_CYCLES:-10}
FULL_CYCLES=100
STEP_LATE=20e-12
WARM=$ROOT/build/bin/rinwin-warm
HARNESS=$ROOT/build/rtl/loop_harness.vvp
[ -x "$WARM" ] || { echo "error: $WARM is missing, run make first" >&2; exit 2; }
[ -f "$HARNESS" ] || { echo "error: $HARNESS is missing, run make first" >&2; exit 2; }

# Run only at tt until the two-run form exists for the other corners
if [ "$SIGNOFF_CORNER" != tt ]; then
    echo "error: the transistor loop is not run at $SIGNOFF_CORNER; at a 3 ps step one reference cycle costs about a minute, so this corner waits for the two-run form" >&2
    exit 1
fi

# Wait for background measurements and fail if any failed
wait_all() {
    local job status=0
    for job in "$@"; do wait "$job" || status=1; done
    [ "$status" -eq 0 ] || { echo "error: a block measurement failed" >&2; exit 1; }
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

# Compute the warm-start registers
"$WARM" codes --dco dco_gain.txt --tdc tdc_transfer.txt --delays tdc_transfer.txt.delays \
    --n $N --fref $FREF --band "$band" --trim "$trim" --out warm.hex | tee warm.txt >&2
cp "$HARNESS" loop_harness.vvp

VDD=$SIGNOFF_VDD
HALF=$(awk -v v="$VDD" 'BEGIN {printf "%.4f", v / 2}')

# Prefix every name in a list
prefix() {
    local tag=$1 name out=""
    shift
    for name in $*; do out+=" $tag$name"; done
    echo "${out# }"
}

# Name the control's inputs and outputs, most significant bit first
ctl_inputs="$(for k in $(seq 11 -1 0); do echo -n "count$k "; done)sign $(for k in $(seq 51 -1 0); do echo -n "q$k "; done)ctl_clk"
ctl_driven="locked count_clr count_en div_ratio1 div_ratio0 div_en dco_en $(for k in $(seq 5 -1 0); do echo -n "trim$k "; done)$(for k in $(seq 9 -1 0); do echo -n "fine$k "; done)$(for k in $(seq 6 -1 0); do echo -n "band$k "; done)"
ctl_driven=${ctl_driven% }
ctl_outputs="debug5 debug4 debug3 debug2 debug1 debug0 $ctl_driven"

# Write the loop deck with a given reference delay and stop time
write_deck() {
    local deck=$1 ref_delay=$2 stop=$3
    local q_nodes="" count_nodes="" band_nodes="" fine_nodes="" trim_nodes=""
    local k
    for k in $(seq 0 51); do q_nodes+=" q$k"; done
    for k in $(seq 0 11); do count_nodes+=" count$k"; done
    for k in $(seq 0 6); do band_nodes+=" band$k"; done
    for k in $(seq 0 9); do fine_nodes+=" fine$k"; done
    for k in $(seq 0 5); do trim_nodes+=" trim$k"; done
    {
        echo "* Rinwin transistor loop"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $ROOT/circuits/tdc.sp"
        echo ".include $ROOT/circuits/divider.sp"
        echo ".include $ROOT/circuits/counter.sp"
        echo
        echo "* Supply domains through package and grid"
        echo "Vsupply vsupply 0 {vdd}"
        for domain in dco det out; do
            echo "R$domain vsupply v${domain}_l 0.5"
            echo "L$domain v${domain}_l vdd_$domain 100p"
            echo "C$domain vdd_$domain 0 {50p*cfac}"
        done
        echo
        echo "* Reference through 100 ohm"
        echo "Vref ref_source 0 PULSE(0 {vdd} $ref_delay 30p 30p 1.97n 4n)"
        echo "Rref ref_source ref_in 100"
        echo
        echo "* Analog blocks"
        echo "Xref ref_in ref_clk vdd_det 0 ref_buffer"
        echo "Xaperture ref_clk$trim_nodes win ctl_clk vdd_det 0 aperture"
        echo "Xtdc win dco_tdc ref_clk$q_nodes sign vdd_det 0 tdc"
        echo "Xdco dco_en$band_nodes$fine_nodes dco_out dco_tdc dco_div vdd_dco 0 dco"
        echo "Xout dco_out clk_out vdd_out 0 output_buffer"
        echo "Xdivider dco_div div_en div_ratio0 div_ratio1 div_out vdd_det 0 divider"
        echo "Xcounter div_out count_en count_clr$count_nodes vdd_det 0 counter"
        echo
        echo "* Clock spine load"
        echo "Cspine_near clk_out 0 {100f*cfac}"
        echo "Rspine clk_out clk_far {50*rfac}"
        echo "Cspine_far clk_far 0 {100f*cfac}"
        echo
        echo "* Control input loads"
        for k in $(seq 0 51); do echo "Cq$k q$k 0 0.5f"; done
        echo "Csign sign 0 0.5f"
        for k in $(seq 0 11); do echo "Ccount$k count$k 0 0.5f"; done
        echo "Cctl ctl_clk 0 5f"
        echo
        echo "* Control co-simulated, vectors listed most significant bit first"
        echo "Aadc [$ctl_inputs] [$(prefix d_ $ctl_inputs)] adc"
        echo ".model adc adc_bridge(in_low=$HALF in_high=$HALF rise_delay=1e-12 fall_delay=1e-12)"
        echo "Actl [$(prefix d_ $ctl_inputs)] [$(prefix o_ $ctl_outputs)] ctl"
        echo ".model ctl d_cosim simulation=\"ivlng\" sim_args=[\"loop_harness.vvp\"] delay=1e-12"
        echo "Adac [$(prefix o_ $ctl_driven)] [$ctl_driven] dac"
        echo "Adebug [$(prefix o_ debug5 debug4 debug3 debug2 debug1 debug0)] [debug5 debug4 debug3 debug2 debug1 debug0] dac"
        echo ".model dac dac_bridge(out_low=0 out_high=$VDD out_undef=$HALF t_rise=20p t_fall=20p)"
        echo
        echo "* Fine code observer"
        printf "Bfine fine_code 0 V = ("
        for k in $(seq 0 9); do printf "%s%d*v(fine%d)" "$([ $k -gt 0 ] && echo +)" $((1 << k)) $k; done
        echo ")/$VDD"
        echo
        printf "Bq q_code 0 V = ("
        for k in $(seq 0 5); do printf "%s%d*v(debug%d)" "$([ $k -gt 0 ] && echo +)" $((1 << k)) $k; done
        echo ")/$VDD"
        echo
        echo "* Ring start state"
        echo ".ic $RING_IC"
        echo ".options method=trap"
        echo ".tran 3p $stop"
        echo ".control"
        echo "run"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "wrdata $deck.dat v(ref_clk) v(dco_tdc) v(locked) v(fine_code) v(q_code) v(ctl_clk)"
        echo "let last = time[length(time) - 1]"
        echo "if last >= $stop * 0.999999"
        echo "  echo \"reached = 1\""
        echo "end"
        echo "rusage all"
        echo ".endc"
        echo ".end"
    } > "$deck"
}

# Ring state at time zero
RING_IC="v(xdco.n1)=0 v(xdco.n2)=$VDD v(xdco.n3)=$VDD"

# Correct the fine code with the DCO's frequency in this deck
#   The sweep loads the taps with capacitors, so the loop's own frequency at the
#   warm code is measured here and the code moved along the sweep's slope.
echo "loop: free-running DCO in the loop deck" >&2
write_deck start.sp 1 2.6n
run_deck start.sp start.log
start_hz=$("$MEAS" freq --file start.sp.dat --signal 'v(dco_tdc)' --level "$HALF" --from 0.6e-9 | awk '/^freq_hz =/ {print $3}')
[ -n "$start_hz" ] || { echo "error: no DCO frequency in the start run" >&2; exit 1; }
start_fine=$(awk '/^fine =/ {print $3}' warm.txt)
"$WARM" codes --dco dco_gain.txt --tdc tdc_transfer.txt --delays tdc_transfer.txt.delays \
    --n $N --fref $FREF --band "$band" --trim "$trim" --out warm.hex \
    --measured-hz "$start_hz" --measured-fine "$start_fine" | tee warm.txt >&2
echo "loop: $start_hz Hz at fine $start_fine, warm fine now $(awk '/^fine =/ {print $3}' warm.txt)" >&2

# Find the free-running DCO edges before the first reference edge
write_deck start.sp 1 2.6n
run_deck start.sp start.log
"$MEAS" edges --file start.sp.dat --signal 'v(dco_tdc)' --level "$HALF" --from 0.6e-9 > start_edges.txt
[ "$(wc -l < start_edges.txt)" -ge 3 ] || { echo "error: the DCO did not start" >&2; exit 1; }

# Place the first reference edge at the detector 20 ps before a DCO edge
#   The source edge takes 30 ps, so its half-way point is 15 ps after its delay.
ref_to_refclk=$(awk '$1 == "ref_to_refclk" {print $2}' tdc_transfer.txt.delays)
[ -n "$ref_to_refclk" ] || { echo "error: no ref_to_refclk delay" >&2; exit 1; }
ref_delay=$(awk -v late="$STEP_LATE" -v refclk="$ref_to_refclk" '
    {edge[NR] = $1}
    END {
        period = (edge[NR] - edge[1]) / (NR - 1)
        target = 3.0e-9
        k = int((target - edge[NR]) / period) + 1
        dco = edge[NR] + k * period
        printf "%.6e", dco - late - refclk - 15e-12
    }' start_edges.txt)
echo "loop: reference delay $ref_delay s" >&2

# Run the loop for the requested reference cycles
stop=$(awk -v d="$ref_delay" -v c="$CYCLES" -v t="$REF_PERIOD" 'BEGIN {printf "%.6e", d + (c + 0.5) * t}')
echo "loop: running $CYCLES reference cycles to $stop s" >&2
write_deck loop.sp "$ref_delay" "$stop"
run_deck loop.sp loop.log

# Measure the phase at the detector each reference cycle
"$MEAS" phase --file loop.sp.dat --ref 'v(ref_clk)' --dco 'v(dco_tdc)' --level "$HALF" --from "$(awk -v d="$ref_delay" 'BEGIN {printf "%.6e", d - 0.5e-9}')" > phase.txt
"$MEAS" edges --file loop.sp.dat --signal 'v(ref_clk)' --level "$HALF" --from "$(awk -v d="$ref_delay" 'BEGIN {printf "%.6e", d - 0.5e-9}')" > ref_edges.txt
"$MEAS" edges --file loop.sp.dat --signal 'v(locked)' --level "$HALF" > locked_rise.txt
"$MEAS" edges --file loop.sp.dat --signal 'v(locked)' --level "$HALF" --fall > locked_fall.txt
awk '/^cycle/ && ($2 <= 3 || $2 % 10 == 0) {print "loop: " $0 " ps" > "/dev/stderr"}' phase.txt

# Sample the control's q and fine code at the end of each reference cycle
awk 'NR == FNR {edge[++edges] = $1; next}
     FNR == 1 {for (i = 1; i <= NF; i++) column[$i] = i; next}
     {
         while (next_edge <= edges && $1 >= edge[next_edge] - 0.1e-9) {
             if (next_edge > 1) printf "%d %.3f %.3f\n", next_edge - 1, $column["v(q_code)"], $column["v(fine_code)"]
             next_edge++
         }
     }
     BEGIN {next_edge = 1}' ref_edges.txt loop.sp.dat > codes.txt
[ "$(wc -l < codes.txt)" -ge $((CYCLES - 1)) ] || { echo "error: codes were not sampled each cycle" >&2; exit 1; }
target=$(awk '/^target_codes =/ {print $3}' warm.txt)
fine_warm=$(awk '/^fine =/ {print $3}' warm.txt)
awk '{printf "loop: cycle %d q %s fine %s\n", $1, $2, $3 > "/dev/stderr"}' codes.txt

# Report the run
cpu_seconds=$(awk -F= '/Total analysis time/ {print $2}' loop.log | tail -n 1)
[ -n "$cpu_seconds" ] || { echo "error: loop.log has no analysis time" >&2; exit 1; }
awk -v cycles="$CYCLES" -v full="$FULL_CYCLES" -v cpu="$cpu_seconds" -v wall="$(( SECONDS - start_seconds ))" \
    -v target="$target" -v fine_warm="$fine_warm" '
    FILENAME == "ref_edges.txt" {ref[++refs] = $1; next}
    FILENAME == "locked_rise.txt" {rise[++rises] = $1; next}
    FILENAME == "locked_fall.txt" {fall[++falls] = $1; next}
    FILENAME == "codes.txt" {q[$1] = $2; fine[$1] = $3; next}
    $1 == "cycle" {phase[$2] = $3}
    END {
        # Check the first correction against the first code
        first_error = q[1] - target
        first_step = fine[1] - fine_warm
        sign_ok = (first_error > 0.5 && first_step > 0) || (first_error < -0.5 && first_step < 0) || (first_error >= -0.5 && first_error <= 0.5)
        printf "cycles_run = %d\n", cycles
        printf "phase_start_ps = %.3f\n", phase[1]
        printf "phase_last_ps = %.3f\n", phase[cycles]
        printf "first_code_error = %.3f\n", first_error
        printf "first_fine_step = %.3f\n", first_step
        printf "correction_sign_ok = %d\n", sign_ok ? 1 : 0
        printf "cpu_minutes = %.2f\n", cpu / 60.0
        printf "cpu_seconds_per_cycle = %.1f\n", cpu / cycles
        printf "bench_minutes = %.2f\n", wall / 60.0

        # Judge lock only on the whole run
        if (cycles < full) exit
        locked_cycle = -1
        if (rises > 0) {
            locked_cycle = 0
            for (k = 1; k <= refs; k++) if (ref[k] <= rise[rises]) locked_cycle = k
        }
        held = (rises > 0) && (falls == 0 || fall[falls] < rise[rises])
        locked = (held && locked_cycle >= 0 && locked_cycle <= 40) ? 1 : 0
        mean = 0
        for (k = cycles - 9; k <= cycles; k++) mean += phase[k]
        mean /= 10
        printf "locked = %d\n", locked
        printf "locked_cycle = %d\n", locked_cycle
        printf "phase_cycle40_ps = %.3f\n", phase[40]
        printf "phase_cycle70_ps = %.3f\n", phase[70]
        printf "phase_cycle100_ps = %.3f\n", phase[100]
        printf "static_phase_error_ps = %.3f\n", (mean < 0 ? -mean : mean)
        printf "static_phase_error_signed_ps = %.3f\n", mean
        printf "drift_last10_ps = %.3f\n", phase[cycles] - phase[cycles - 9]
    }' ref_edges.txt locked_rise.txt locked_fall.txt codes.txt phase.txt
