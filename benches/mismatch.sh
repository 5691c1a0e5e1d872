#!/usr/bin/env bash
# Fixed-seed mismatch of the detector at tt
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export ROOT
source "$ROOT/benches/lib.sh"
start_seconds=$SECONDS

MODEL=${MODEL:-$ROOT/build/model/rinwin-model}
[ -x "$MODEL" ] || { echo "error: $MODEL is missing, run make first" >&2; exit 2; }
[ "${SIGNOFF_CORNER:-}" = tt ] || { echo "error: the mismatch samples are drawn at tt, not ${SIGNOFF_CORNER:-no corner}" >&2; exit 2; }
FREF=250e6
SEEDS=(1001 1002 1003 1004 1005 1006 1007 1008)
SETTLE_N=$(seq 12 24)
SETTLE_AFTER=12000
MEAN_CYCLES=2048
MAX_JOBS=2

# Start one job in the background, waiting while MAX_JOBS run
#   start_job NAME COMMAND...  (the exit status goes to NAME.status)
start_job() {
    local name=$1
    shift
    while [ "$(jobs -rp | wc -l)" -ge "$MAX_JOBS" ]; do wait -n || true; done
    echo "mismatch: starting $name" >&2
    (
        status=0
        "$@" || status=$?
        echo "$status" > "$name.status"
    ) &
}

# Sweep the DCO bands for the model's band search
#   The DCO carries no mismatch here, so one nominal sweep serves every sample.
dco_job() {
    local points=() band fine
    for band in $(seq 0 8 120) 127; do
        for fine in 0 512 1023; do points+=("$band $fine"); done
    done
    in_folder dco bash "$ROOT/benches/dco_sweep.sh" dco_coarse.txt "${points[@]}"
}

# Measure each sample's detector, and the nominal arming point and DCO alongside
#   The arming point bounds only how early an edge can still read as early, 30 ps
#   from the locked edge, so the fit of every sample takes the nominal one.
rm -f ./*.status
echo "mismatch: timing the nominal TDC line at each load select" >&2
in_folder line bash "$ROOT/benches/tdc_line.sh" line.txt || exit 1
TDC_LINE_SELECT=$(line_select_of line/line.txt) || exit 1
export TDC_LINE_SELECT
echo "mismatch: every sample runs at line select $TDC_LINE_SELECT" >&2
start_job arming in_folder arming bash "$ROOT/benches/tdc_arming.sh" arming.txt
start_job dco dco_job
for seed in "${SEEDS[@]}"; do
    start_job seed$seed in_folder seed$seed bash "$ROOT/benches/mismatch_sample.sh" "$seed" sample.txt
done
wait

# Check every run
failed=()
for name in arming dco $(printf 'seed%s ' "${SEEDS[@]}"); do
    status=$(cat "$name.status" 2> /dev/null || echo missing)
    [ "$status" = 0 ] && continue
    failed+=("$name")
    echo "error: the $name run failed (status $status): $(grep 'error:' "$name/run.log" 2> /dev/null | tail -n 1)" >&2
done
[ ${#failed[@]} -eq 0 ] || { echo "error: failed: ${failed[*]}" >&2; exit 1; }
grep -v '^running' arming/run.log >&2

# Fit the model to each sample and find the phase that the calibration leaves
#   A noiseless cold start at every N from 12 to 24 runs through the calibration
#   and LOCKED, then 12,000 cycles of lock, and the static phase error is the
#   mean phase of the DCO edge against ref_clk over the last 2,048, after the
#   background alignment has brought q* to the sign decision's balance point.
for seed in "${SEEDS[@]}"; do
    folder=seed$seed
    echo "mismatch: seed $seed, fitting the model and settling it at N = 12 to 24" >&2
    "$MODEL" fit --corner "$SIGNOFF_CORNER" --fref $FREF --dco dco/dco_coarse.txt \
        --tdc $folder/transfer/transfer.txt --delays 0:$folder/balance.delays --delays 63:$folder/trim63/trim63.txt.delays \
        --dither $folder/dither/dither.txt --arming arming/arming.txt --line line/line.txt \
        --out $folder/params.txt > $folder/fit.txt 2> $folder/fit.log || {
        cat $folder/fit.log >&2; echo "error: the fit of seed $seed failed" >&2; exit 1; }
    balance=$(awk '$1 == "sign_balance_ps" {print $3}' $folder/sample.txt)
    polarity=$(awk '$1 == "sign_polarity" {print $3}' $folder/sample.txt)
    awk -v want="$balance" -v polarity="$polarity" '$2 != "=" { next }
        $1 == "sign_balance_ps" { balance = ($3 - want) ^ 2 < 1e-6 }
        $1 == "sign_polarity" { taken = polarity != "" && $3 == polarity }
        END { exit !(balance && taken) }' $folder/params.txt || {
        echo "error: the fit of seed $seed did not take its sign balance of $balance ps at polarity $polarity" >&2; exit 1; }
    : > $folder/settle.txt
    for n in $SETTLE_N; do
        "$MODEL" settle --params $folder/params.txt --n $n --after $SETTLE_AFTER --mean-cycles $MEAN_CYCLES \
            --out $folder/settled_n$n.hex > $folder/settle_n$n.txt 2> $folder/settle_n$n.log || {
            cat $folder/settle_n$n.log >&2; echo "error: the model of seed $seed did not settle at N = $n" >&2; exit 1; }
        awk -v n=$n '$1 == "settled_phase_mean_ps" {print n, $3; found = 1}
            END {if (!found) {print "error: no mean phase at N = " n > "/dev/stderr"; exit 1}}' $folder/settle_n$n.txt >> $folder/settle.txt
    done
done

# Gather the per-sample table
#   Equal spacing puts the four window offsets at 0, delta, 2 delta and 3 delta,
#   with delta the sample's mean step (offset 3 / 3). The departure is the
#   largest distance of an offset from that place, in the sample's TDC codes,
#   and each of the three steps is also given against tau / 2.
table=mismatch_samples.txt
{
    echo "# seed range_ps tau_ps sign_balance_ps dither_offset1_ps dither_offset2_ps dither_offset3_ps step1_tau2 step2_tau2 step3_tau2 departure_lsb static_phase_error_ps worst_n delvtrand_sigma_mv devices_differ sign_polarity"
    for seed in "${SEEDS[@]}"; do
        awk 'FNR == 1 { file++ }
            file == 1 && $2 == "=" { figure[$1] = $3; next }
            file == 2 { if (!found || $2 ^ 2 > worst ^ 2) { worst = $2; worst_n = $1 }; found = 1 }
            END {
                split("seed range_ps tau_ps sign_balance_ps sign_polarity dither_offset1_ps dither_offset2_ps dither_offset3_ps delvtrand_sigma_mv devices_differ", need)
                for (i = 1; i in need; i++) if (!(need[i] in figure)) { print "error: no " need[i] " for a sample" > "/dev/stderr"; exit 1 }
                if (!found) { print "error: no settled phase for seed " figure["seed"] > "/dev/stderr"; exit 1 }
                tau = figure["tau_ps"]; offset[0] = 0
                for (k = 1; k <= 3; k++) offset[k] = figure["dither_offset" k "_ps"]
                delta = offset[3] / 3; departure = 0
                for (k = 0; k <= 3; k++) { d = offset[k] - k * delta; if (d < 0) d = -d; if (d > departure) departure = d }
                printf "%d %.3f %.4f %.3f %.4f %.4f %.4f", figure["seed"], figure["range_ps"], tau, figure["sign_balance_ps"], offset[1], offset[2], offset[3]
                for (k = 1; k <= 3; k++) printf " %.4f", 2 * (offset[k] - offset[k - 1]) / tau
                printf " %.4f %.3f %d %.3f %d %d\n", departure / tau, worst, worst_n, figure["delvtrand_sigma_mv"], figure["devices_differ"], figure["sign_polarity"]
            }' seed$seed/sample.txt seed$seed/settle.txt
    done
} > $table
column -t $table | sed 's/^/mismatch: /' >&2

# Report the worst sample of each figure
awk '!/^#/ {
        n++
        if (n == 1 || $2 < range) range = $2
        error = $12 < 0 ? -$12 : $12; if (error > phase) phase = error
        if ($11 > departure) departure = $11
        if (n == 1 || $4 < low) low = $4
        if (n == 1 || $4 > high) high = $4
        for (k = 8; k <= 10; k++) {
            if (n == 1 && k == 8 || $k < step_low) step_low = $k
            if (n == 1 && k == 8 || $k > step_high) step_high = $k
        }
        differ = (n == 1 ? $15 : differ && $15)
        if (n == 1 || $16 < polarity_low) polarity_low = $16
        if (n == 1 || $16 > polarity_high) polarity_high = $16
    }
    END {
        printf "tdc_range_ps = %.3f\nstatic_phase_error_ps = %.3f\ndither_departure_lsb = %.4f\n", range, phase, departure
        printf "dither_two_steps_tau_min = %.4f\ndither_two_steps_tau_max = %.4f\n", step_low, step_high
        printf "sign_balance_spread_ps = %.3f\nsign_balance_low_ps = %.3f\nsign_balance_high_ps = %.3f\n", high - low, low, high
        printf "sign_polarity_low = %d\nsign_polarity_high = %d\n", polarity_low, polarity_high
        printf "samples = %d\ndevices_differ = %d\n", n, differ
    }' $table > figures.txt
cat figures.txt

# Report the CPU time of every run
times > times.txt
cpu_minutes=$(awk -v s="$(children_seconds times.txt)" 'BEGIN {printf "%.2f", s / 60}')
echo "cpu_minutes = $cpu_minutes"
echo "bench_minutes = $(awk -v s=$((SECONDS - start_seconds)) 'BEGIN {printf "%.2f", s / 60}')"

# Fail when the draw did not give every device its own value
if [ "$(awk '$1 == "samples" {print $3}' figures.txt)" != ${#SEEDS[@]} ] ||
    [ "$(awk '$1 == "devices_differ" {print $3}' figures.txt)" != 1 ]; then
    echo "error: a sample's devices do not carry their own offsets at 15 mV sigma, see seed*/check_figures.txt" >&2
    exit 1
fi
