#!/usr/bin/env bash
# Loop model at one corner
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export ROOT
source "$ROOT/benches/lib.sh"
start_seconds=$SECONDS

MODEL=${MODEL:-$ROOT/build/model/rinwin-model}
[ -x "$MODEL" ] || { echo "error: $MODEL is missing, run make first" >&2; exit 2; }
FREF=250e6
JITTER_N=24
JITTER_SEEDS=(3000 3001 3002 3003 3004 3005 3006 3007)
TRIMS=(0 32 63)

# MODEL_FIT_ONLY=1 stops after the fit, without the noise bench, for the loop bench.
# MODEL_FINE_N picks the N whose band gets the fine sweep.
# MODEL_LOOP_SELECT writes LOOP's select before every model run; unset, the runs keep the control's reset select.
# MODEL_JOBS caps the model runs taken at once, 4 at most.
FIT_ONLY=${MODEL_FIT_ONLY:-0}
FINE_N=${MODEL_FINE_N:-$JITTER_N}
LOOP_SELECT=${MODEL_LOOP_SELECT:-}
MAX_JOBS=${MODEL_JOBS:-4}
case "$FIT_ONLY" in 0|1) ;; *) echo "error: MODEL_FIT_ONLY takes 0 or 1, not $FIT_ONLY" >&2; exit 2 ;; esac
[[ "$FINE_N" =~ ^[0-9]+$ ]] && [ "$FINE_N" -ge 12 ] && [ "$FINE_N" -le 24 ] ||
    { echo "error: MODEL_FINE_N must be 12 to 24, not $FINE_N" >&2; exit 2; }
[ -z "$LOOP_SELECT" ] || { [[ "$LOOP_SELECT" =~ ^[0-9]+$ ]] && [ "$LOOP_SELECT" -le 15 ]; } ||
    { echo "error: MODEL_LOOP_SELECT must be 0 to 15, not $LOOP_SELECT" >&2; exit 2; }
[[ "$MAX_JOBS" =~ ^[1-4]$ ]] || { echo "error: MODEL_JOBS must be 1 to 4, not $MAX_JOBS" >&2; exit 2; }

# Sweep the DCO bands, the fine line near 6 GHz and the counter gate
dco_stream() {
    local points=() band fine
    for band in $(seq 0 8 120) 127; do
        for fine in 0 512 1023; do points+=("$band $fine"); done
    done
    echo "model: sweeping 17 DCO bands at fine 0, 512 and 1023" >&2
    in_folder dco bash "$ROOT/benches/dco_sweep.sh" dco_coarse.txt "${points[@]}" || return 1

    # Pick the band nearest N f_ref at mid-scale by the period, linear in band
    band=$(awk -v target="$(awk -v n=$FINE_N -v f=$FREF 'BEGIN {print n * f}')" '
        $2 == 512 {band[++n] = $1; period[n] = 1 / $3}
        END {
            best = -1
            for (i = 1; i < n; i++)
                for (b = band[i]; b <= band[i + 1]; b++) {
                    p = period[i] + (period[i + 1] - period[i]) * (b - band[i]) / (band[i + 1] - band[i])
                    e = (1 / p - target) / target; if (e < 0) e = -e
                    if (best < 0 || e < best) {best = e; pick = b}
                }
            print pick
        }' dco/dco_coarse.txt)
    [ -n "$band" ] || { echo "error: no band for N = $FINE_N" >&2; return 1; }
    points=()
    for fine in 0 128 256 384 512 640 768 896 1023; do points+=("$band $fine"); done
    echo "model: sweeping fine on band $band for N = $FINE_N" >&2
    in_folder dco_fine bash "$ROOT/benches/dco_sweep.sh" dco_fine.txt "${points[@]}" || return 1

    echo "model: measuring the counter gate" >&2
    mkdir -p gate
    cp .spiceinit gate/.spiceinit
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|g" \
        "$ROOT/benches/model_gate.sp" > gate/gate.sp
    (cd gate && run_deck gate.sp gate.log) || return 1
}

# Time the line at each select, then measure d at three trims, the TDC transfer at the middle
# one, the dither offsets and the sign decision's arming point at the select the cold start takes
tdc_stream() {
    local trim
    echo "model: timing the TDC line at each load select" >&2
    in_folder tdc_line bash "$ROOT/benches/tdc_line.sh" line.txt || return 1
    TDC_LINE_SELECT=$(line_select_of tdc_line/line.txt) || return 1
    export TDC_LINE_SELECT
    echo "model: the TDC runs take line select $TDC_LINE_SELECT" >&2
    for trim in "${TRIMS[@]}"; do
        if [ "$trim" = 32 ]; then
            echo "model: measuring the TDC transfer at trim $trim" >&2
            in_folder tdc_trim$trim env TDC_CHECK=0 bash "$ROOT/benches/tdc_sweep.sh" tdc_trim$trim.txt "$trim" || return 1
        else
            echo "model: measuring the window delay at trim $trim" >&2
            in_folder tdc_trim$trim env TDC_DELAYS_ONLY=1 bash "$ROOT/benches/tdc_sweep.sh" tdc_trim$trim.txt "$trim" || return 1
        fi
    done
    echo "model: measuring the dither offsets" >&2
    in_folder tdc_dither bash "$ROOT/benches/tdc_dither.sh" dither.txt || return 1
    echo "model: measuring the sign decision's arming point" >&2
    in_folder tdc_arming bash "$ROOT/benches/tdc_arming.sh" arming.txt || return 1
}

for script in tdc_dither.sh tdc_arming.sh; do
    [ -f "$ROOT/benches/$script" ] || { echo "error: benches/$script is missing, and the fit needs its figures" >&2; exit 1; }
done

dco_stream &
dco_job=$!
tdc_stream &
tdc_job=$!
status=0
wait "$dco_job" || status=1
wait "$tdc_job" || status=1
[ "$status" -eq 0 ] || { echo "error: the characterisation failed" >&2; exit 1; }
TDC_LINE_SELECT=$(line_select_of tdc_line/line.txt) || exit 1
export TDC_LINE_SELECT

# Find the gate's setup from the seventeen counters
#   Counter k sees its clock fall 80 - 10k ps before the enable; one that counted read one.
gate_setup=$(awk -v half="$(awk -v v="$SIGNOFF_VDD" 'BEGIN {print v / 2}')" '
    $1 ~ /^bit([0-9]|1[0-6])$/ && $2 == "=" {bit[substr($1, 4) + 0] = ($3 > half); found++}
    END {
        if (found != 17) {print "error: " found " of 17 gate measures" > "/dev/stderr"; exit 1}
        first = -1
        for (k = 0; k < 17; k++) {
            if (bit[k] && first < 0) first = k
            if (first >= 0 && !bit[k]) {print "error: the gate counts out of order" > "/dev/stderr"; exit 1}
        }
        if (first <= 0) {print "error: the gate threshold lies outside -80 to 80 ps" > "/dev/stderr"; exit 1}
        printf "%.1f\n", -80 + 10 * first - 5
    }' gate/gate.log) || exit 1
echo "gate_setup_ps = $gate_setup" > gate/gate.txt
echo "model: counter gate setup $gate_setup ps" >&2

# Take the noise figures from the noise bench
noise_args=()
if [ "$FIT_ONLY" = 1 ]; then
    echo "model: fit only, so the noise bench is not run" >&2
else
    [ -f "$ROOT/benches/noise.sh" ] || { echo "error: benches/noise.sh is missing" >&2; exit 1; }
    echo "model: running the noise bench" >&2
    in_folder noise bash "$ROOT/benches/noise.sh" || exit 1
    noise_args=(--noise noise/out.txt)
fi

# Fit the model
echo "model: fitting the model at $SIGNOFF_CORNER" >&2
delays=()
for trim in "${TRIMS[@]}"; do delays+=(--delays "$trim:tdc_trim$trim/tdc_trim$trim.txt.delays"); done
"$MODEL" fit --corner "$SIGNOFF_CORNER" --fref $FREF --dco dco/dco_coarse.txt --dco dco_fine/dco_fine.txt \
    --tdc tdc_trim32/tdc_trim32.txt "${delays[@]}" --dither tdc_dither/dither.txt --arming tdc_arming/arming.txt --line tdc_line/line.txt \
    --counter gate/gate.txt "${noise_args[@]}" \
    --out params.txt > fit.txt 2> fit.log || { cat fit.log >&2; echo "error: the fit failed" >&2; exit 1; }
cat fit.log >&2
sed 's/^/model: fit: /' fit.txt >&2

# Stop after the fit when asked
if [ "$FIT_ONLY" = 1 ]; then
    echo "model: fit only, params.txt written" >&2
    cat fit.txt
    echo "bench_minutes = $(awk -v s=$((SECONDS - start_seconds)) 'BEGIN {printf "%.2f", s / 60}')"
    exit 0
fi

# Report the detector figures the model takes
grep -E '^(tau_ps|dither_two_steps_tau|sign_arm_ps) = ' fit.txt
grep -E '^(tau_select[0-3]_ps|line_select) = ' tdc_line/line.txt

# Start one model run in the background, waiting while MAX_JOBS run
#   start_run NAME ARGS...  (runs/NAME.txt, runs/NAME.log and the exit status in runs/NAME.status)
mkdir -p runs
start_run() {
    local name=$1
    shift
    while [ "$(jobs -rp | wc -l)" -ge "$MAX_JOBS" ]; do wait -n || true; done
    echo "model: running $name" >&2
    (
        status=0
        "$MODEL" "$@" --params params.txt > "runs/$name.txt" 2> "runs/$name.log" || status=$?
        echo "$status" > "runs/$name.status"
    ) &
}

# Split the long runs by N and by seed, the longest first
select_args=()
[ -z "$LOOP_SELECT" ] || select_args=(--loop-select "$LOOP_SELECT")
bandwidth_runs=()
for n in $(seq 12 24); do
    start_run bandwidth_n$n bandwidth --n-low $n --n-high $n "${select_args[@]}"
    bandwidth_runs+=(bandwidth_n$n)
done
jitter_runs=()
for seed in "${JITTER_SEEDS[@]}"; do
    start_run jitter_seed$seed jitter --n $JITTER_N --seed $seed --seeds 1 --noiseless off "${select_args[@]}"
    jitter_runs+=(jitter_seed$seed)
done
start_run jitter_noiseless jitter --n $JITTER_N --seed "${JITTER_SEEDS[0]}" --seeds 0 "${select_args[@]}"
jitter_runs+=(jitter_noiseless)
# Run the cold starts at every N from 32 start phases, where eight missed a wrap past the arming point
start_run cold cold --phases 32 "${select_args[@]}"
start_run calfail calfail "${select_args[@]}"
wait

# Check every run, keeping going after a failure so every figure prints
failed=()
run_failed() {
    local name status
    for name in "$@"; do
        status=$(cat "runs/$name.status" 2> /dev/null || echo missing)
        [ "$status" = 0 ] && continue
        echo "error: the model's $name run failed (status $status): $(grep 'error:' "runs/$name.log" | tail -n 1)" >&2
        return 0
    done
    return 1
}

# Merge the split runs' figures
report() {
    local name=$1
    shift
    if run_failed "$@"; then
        failed+=("$name")
        return
    fi
    if [ $# -eq 1 ]; then
        cp "runs/$1.txt" "$name.txt"
    else
        local inputs=() part
        for part in "$@"; do inputs+=(--in "runs/$part.txt"); done
        "$MODEL" merge "${inputs[@]}" > "$name.txt" 2> "$name.log" || {
            failed+=("$name")
            echo "error: the merge of the $name runs failed: $(grep 'error:' "$name.log" | tail -n 1)" >&2
            return
        }
    fi
    grep -v -e '^cpu_seconds' -e '^loop_select' "$name.txt" | grep ' = ' || true
}
report cold cold
report bandwidth "${bandwidth_runs[@]}"
report jitter "${jitter_runs[@]}"
report calfail calfail

# Print the loop select once, which every run must share
selects=$(cat cold.txt bandwidth.txt jitter.txt 2> /dev/null | awk '$1 == "loop_select" {print $3}' | sort -u || true)
if [ "$(echo "$selects" | grep -c .)" -eq 1 ]; then
    echo "loop_select = $selects"
else
    failed+=(loop_select)
    echo "error: the model runs report loop selects '$(echo $selects)', not one" >&2
fi

# Report the CPU time, ngspice and model together
model_seconds=$(cat fit.txt runs/*.txt | awk '$1 == "cpu_seconds" {s += $3} END {printf "%.2f", s}')
times > times.txt
cpu_minutes=$(awk -v s="$(children_seconds times.txt)" 'BEGIN {printf "%.2f", s / 60}')
echo "model_cpu_minutes = $(awk -v s="$model_seconds" 'BEGIN {printf "%.2f", s / 60}')"
echo "cpu_minutes = $cpu_minutes"
echo "bench_minutes = $(awk -v s=$((SECONDS - start_seconds)) 'BEGIN {printf "%.2f", s / 60}')"

if [ ${#failed[@]} -gt 0 ]; then
    echo "error: failed: ${failed[*]}" >&2
    exit 1
fi
