#!/usr/bin/env bash
# Detector figures of one mismatch sample
usage="usage: mismatch_sample.sh SEED OUTFILE"
[ $# -eq 2 ] || { echo "$usage" >&2; exit 2; }
seed=$1
out=$(cd "$(dirname "$2")" && pwd)/$(basename "$2")
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
export ROOT
source "$ROOT/benches/lib.sh"
rm -f "$out"

vdd=${SIGNOFF_VDD:?}
half=$(awk -v v="$vdd" 'BEGIN {printf "%.5f", v / 2}')
tmax=$(ring_step)
sample=$SIGNOFF_DIR

# Sign sweep timing
#   A 1.6 ns reference cycle holds the whole window at trim 0 (open about
#   490 ps after ref_clk, closed about 490 ps after ctl_clk) and still leaves
#   over 200 ps of sign reset before the next arming, so each tested DCO offset
#   costs half the tdc bench's 3 ns cycle. The ring's phase steps 300 ps before
#   each reference edge, after the window has closed.
sign_period_ps=1600
sign_high_ps=770
sign_lead_ps=300
sign_tail_ps=1300
sign_edge=nearest
sign_hold=1
sign_netlist=$sample/netlist/cells.sp
sign_tdc=$sample/netlist/tdc.sp
sign_tag="mismatch: seed $seed"
coarse_offsets="-6 -3 0 3 6"
fine_count=5

# Run a script in a folder of its own with the sample's netlist
#   in_sample FOLDER COMMAND...  (stdout to FOLDER/out.txt, stderr to FOLDER/run.log)
in_sample() {
    local folder=$1
    shift
    mkdir -p "$folder"
    (export SIGNOFF_DIR=$sample/$folder SIGNOFF_NETLIST=$sample/netlist/cells.sp TDC_CIRCUIT=$sample/netlist/tdc.sp \
        TDC_LATCH_EVEN=sense_latch__xtdc_xs26 TDC_LATCH_ODD=sense_latch__xtdc_xs27 &&
        cd "$folder" && "$@") > "$folder/out.txt" 2> "$folder/run.log" || {
        cat "$folder/run.log" >&2
        echo "error: $* failed in $sample/$folder" >&2
        return 1
    }
}

# Draw the sample's netlist
echo "mismatch: seed $seed, drawing the netlist" >&2
bash "$ROOT/benches/mismatch_netlist.sh" "$seed" netlist

# Read every device's offset back from the simulator
#   The two probe devices differ only by a 15 mV offset, so their currents show
#   that the model takes delvtrand and does not drop it.
echo "mismatch: seed $seed, reading the offsets back from ngspice" >&2
awk '{ printf "print @n.%s[delvtrand]\n", $1 }' netlist/delvtrand.txt > check_prints.txt
fill "$ROOT/benches/mismatch_check.sp" check.sp HEADER="$SIGNOFF_HEADER" NETLIST="$sample/netlist/cells.sp" LINE="$(line_nodes)" \
    TDC="$sample/netlist/tdc.sp" PRINTS="$sample/check_prints.txt" PROBE_V=0.015
run_deck check.sp check.log
awk -v sigma_v=0.015 'NR == FNR { drawn[$1] = $2; devices++; next }
    $1 ~ /^@n\./ && $1 ~ /\[delvtrand\]$/ && $2 == "=" {
        name = substr($1, 4, length($1) - 14); value = $3 + 0
        if (!(name in drawn)) { printf "error: ngspice reports a device %s that was not drawn\n", name > "/dev/stderr"; bad = 1 }
        if ((value - drawn[name]) ^ 2 > 1e-14) { printf "error: %s holds %g, not the %g drawn\n", name, value, drawn[name] > "/dev/stderr"; bad = 1 }
        if (name in read) { printf "error: %s read twice\n", name > "/dev/stderr"; bad = 1 }
        read[name] = value; count++; sum += value; squares += value * value
        if (name ~ /^xtdc\.xs[0-9]+\.nn1$/) { latches++; if (!(value in seen)) distinct++; seen[value] = 1 }
    }
    $1 == "@nprobe0[ids]" { probe0 = $3 } $1 == "@nprobe1[ids]" { probe1 = $3 }
    END {
        if (bad) exit 1
        if (count != devices) { printf "error: ngspice reports %d of the %d devices drawn\n", count, devices > "/dev/stderr"; exit 1 }
        if (!(probe0 > 0) || !(probe1 > 0)) { print "error: no probe currents in the check run" > "/dev/stderr"; exit 1 }
        mean = sum / count; sigma = sqrt(squares / count - mean * mean)
        step = (probe1 / probe0 - 1) * 100

        # Judge the draw
        #   Every latch input device must hold its own value, the spread must lie
        #   within 10 % of 15 mV and the mean within 3 mV of zero, both about
        #   four standard errors for some 700 devices, and the probes must differ
        #   by over 1 % in current.
        differ = (latches == 52 && distinct == 52 && read["xtdc.xs0.nn1"] != read["xtdc.xs1.nn1"])
        spread = ((sigma - sigma_v) ^ 2 < (0.1 * sigma_v) ^ 2 && mean ^ 2 < 0.003 ^ 2)
        taken = (step > 1 && step < 10)
        printf "devices = %d\ndelvtrand_mean_mv = %.3f\ndelvtrand_sigma_mv = %.3f\nlatch_inputs_distinct = %d\n", count, mean * 1000, sigma * 1000, distinct
        printf "probe_current_step_pct = %.3f\ndevices_differ = %d\n", step, differ && spread && taken
    }' netlist/delvtrand.txt check.log > check_figures.txt
cat check_figures.txt | sed "s/^/mismatch: seed $seed, /" >&2

# Measure the TDC transfer at trim 0, the window delay at trim 63 and the dither offsets
echo "mismatch: seed $seed, measuring the TDC transfer" >&2
in_sample transfer env TDC_CHECK=0 bash "$ROOT/benches/tdc_sweep.sh" transfer.txt 0
"$MEAS" tdc --file transfer/transfer.txt > transfer_figures.txt
echo "mismatch: seed $seed, measuring the window delay at trim 63" >&2
in_sample trim63 env TDC_DELAYS_ONLY=1 bash "$ROOT/benches/tdc_sweep.sh" trim63.txt 63
echo "mismatch: seed $seed, measuring the dither offsets" >&2
in_sample dither bash "$ROOT/benches/tdc_dither.sh" dither.txt

# Take the reference and ring lags for the sign sweep from the dither run
"$MEAS" edges --file dither/tdc_dither_wave.txt --signal ring_v --level "$half" --from 500e-12 | head -1 > sign_ring.edges
"$MEAS" edges --file dither/tdc_dither_wave.txt --signal dco_v --level "$half" --from 500e-12 > sign_dco.edges
read -r ref_lag_ps ring_lag_ps < <(awk -v r="$(awk 'NR == 1 {print $3}' dither/tdc_dither_delays.txt)" '
    NR == FNR { ring = $1 + 0; next }
    $1 + 0 > ring { printf "%.3f %.3f\n", r, ($1 - ring) * 1e12; exit }' sign_ring.edges sign_dco.edges)
[ -n "$ring_lag_ps" ] || { echo "error: no DCO tap edge in the dither run" >&2; exit 1; }

# Bracket the balance coarsely, going further out on both sides once if every reading is one level
#   The planned offsets of later sweeps move by the mean error of the coarse ones.
echo "mismatch: seed $seed, sweeping the sign decision" >&2
sign_sweep sign_coarse $coarse_offsets
shift_ps=$(paste <(echo $coarse_offsets | tr ' ' '\n') sign_coarse_readings.txt | awk '{ s += $2 - $1; n++ } END { printf "%.3f", s / n }')
read -r polarity early_ps late_ps held < <(sign_bracket sign_coarse_readings.txt)
[ -n "$held" ] || exit 1
coarse_files=sign_coarse_readings.txt
if [ "$polarity" = high ] || [ "$polarity" = low ]; then
    echo "mismatch: seed $seed, every coarse reading is $polarity, sweeping further out on both sides" >&2
    sign_sweep sign_outer $(awk -v s="$shift_ps" 'BEGIN { for (o = 9; o <= 21; o += 3) printf "%.3f %.3f ", -o - s, o - s }')
    coarse_files="$coarse_files sign_outer_readings.txt"
    read -r polarity early_ps late_ps held < <(sign_bracket $coarse_files)
    [ -n "$held" ] || exit 1
    if [ "$polarity" = high ] || [ "$polarity" = low ]; then
        echo "error: every sign reading is $polarity out to 21 ps either side of ref_clk, the balance lies beyond the sweep" >&2
        exit 1
    fi
fi
fine_offsets=$(awk -v e="$early_ps" -v l="$late_ps" -v s="$shift_ps" -v n="$fine_count" \
    'BEGIN { for (i = 1; i <= n; i++) printf "%.3f ", e + i * (l - e) / (n + 1) - s }')
sign_sweep sign_fine $fine_offsets
read -r polarity early_ps late_ps held < <(sign_bracket $coarse_files sign_fine_readings.txt)
[ -n "$held" ] || exit 1
[ "$held" = 1 ] || { echo "error: a sign reading did not hold for 300 ps after ctl_clk" >&2; exit 1; }
awk -v e="$early_ps" -v l="$late_ps" 'BEGIN { if (l - e > 1.0) { printf "error: the balance bracket is %.2f ps wide\n", l - e > "/dev/stderr"; exit 1 } }'

# Pass the balance to the fit beside the trim-0 delays
sign_balance=$(awk -v e="$early_ps" -v l="$late_ps" 'BEGIN {printf "%.3f", (e + l) / 2}')
cp transfer/transfer.txt.delays balance.delays
awk -v b="$sign_balance" -v p="$polarity" 'BEGIN {printf "sign_balance %.6e\nsign_polarity %d\n", b * 1e-12, p}' >> balance.delays
echo "mismatch: seed $seed, sign balance between $early_ps and $late_ps ps from ref_clk, polarity $polarity" >&2

# Report
{
    echo "seed = $seed"
    cat check_figures.txt
    grep -E '^(tau_ps|range_ps|dnl_max_lsb|monotonic) = ' transfer_figures.txt
    cat dither/dither.txt
    echo "sign_balance_ps = $sign_balance"
    echo "sign_polarity = $polarity"
    awk -v e="$early_ps" -v l="$late_ps" 'BEGIN {printf "sign_bracket_ps = %.3f\n", l - e}'
} > "$out"
