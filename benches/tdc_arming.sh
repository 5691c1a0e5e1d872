#!/usr/bin/env bash
# Arming point of the sign decision at trim 0
usage="usage: tdc_arming.sh OUTFILE"
[ $# -eq 1 ] || { echo "$usage" >&2; exit 2; }
out=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib.sh"
line_pins=$(line_nodes) || exit 2
rm -f "$out"

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
half=$(awk -v v="$vdd" 'BEGIN {printf "%.5f", v / 2}')

# Cap the time step for the ring taps
tmax=$(ring_step)

# Sweep settings
#   The coarse sweep places the DCO edge before ref_clk from 81 to 9 ps early,
#   inside half a 6.0 GHz cycle, so the edge after it always comes late. Two
#   rounds then split the bracket in four, which leaves it at 0.56 ps, under
#   1 ps with the scatter of an edge read from the waveform.
#   The sign is read at ctl_clk against the last DCO edge before ref_clk.
#   A 1.6 ns reference cycle with 500 ps high leaves about 500 ps of sign reset
#   before the next arming at tt, with the window at trim 0 closed about 1 ns
#   after ref_clk. The ring's phase steps 500 ps before each reference edge,
#   because a step 300 ps ahead moved the arming point by 0.6 ps at tt.
sign_period_ps=1600
sign_high_ps=500
sign_lead_ps=500
sign_tail_ps=900
sign_edge=before
sign_hold=0
sign_netlist=$SIGNOFF_NETLIST
sign_tdc=$ROOT/circuits/tdc.sp
sign_tag=tdc_arming
coarse_offsets="-81 -72 -63 -54 -45 -36 -27 -18 -9"
split_count=3
split_rounds=2

# Measure the reference and ring lags at dither 0
echo "tdc_arming: measuring the reference buffer and DCO tap lags at $corner" >&2
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|" \
    -e "s|@LINE@|$line_pins|" -e "s|@SUPPLY_OFFSET@|0|" -e "s|@CONTROL_OFFSET@|0|" -e "s|@DITHER_STEP@|1|" -e "s|@TRIM_STEP@|0|" -e "s|@TMAX@|$tmax|" -e "s|@OUT@|tdc_arming_lag.txt|" \
    -e "s|@END@|3000p|" \
    "$ROOT/benches/tdc_aperture.sp" > tdc_arming_lag.sp
run_deck tdc_arming_lag.sp tdc_arming_lag.log
ref_in=$("$MEAS" edges --file tdc_arming_lag.txt --signal ref_in_v --level "$half" --from 500e-12 | head -1)
ref_clk=$("$MEAS" edges --file tdc_arming_lag.txt --signal ref_clk_v --level "$half" --from "${ref_in:-0}" | head -1)
ring=$("$MEAS" edges --file tdc_arming_lag.txt --signal ring_v --level "$half" --from 500e-12 | head -1)
dco=$("$MEAS" edges --file tdc_arming_lag.txt --signal dco_v --level "$half" --from "${ring:-0}" | head -1)
for value in "$ref_in" "$ref_clk" "$ring" "$dco"; do
    [ -n "$value" ] || { echo "error: missing edge in the lag run" >&2; exit 1; }
done
read -r ref_lag_ps ring_lag_ps < <(awk -v a="$ref_in" -v b="$ref_clk" -v r="$ring" -v d="$dco" \
    'BEGIN {printf "%.3f %.3f\n", (b - a) * 1e12, (d - r) * 1e12}')
echo "tdc_arming: reference lag $ref_lag_ps ps, ring lag $ring_lag_ps ps" >&2

# Find the bracket of the earliest early reading
#   bracket FILE...  (prints the latest late offset below it, the earliest
#   early offset, and the number of turns in the readings)
#   The earliest offset reads as late, because the DCO latch waits there for
#   the next edge, so its level stands for late at either polarity of the sign.
bracket() {
    sort -g -k1 "$@" | awk '
        { offset[NR] = $1; level[NR] = $2 }
        END {
            for (i = 2; i <= NR; i++) if (level[i] != level[1]) { first = i; break }
            if (!first) { print "error: the sign reads one level from " offset[1] " to " offset[NR] " ps, so the arming point lies outside the sweep" > "/dev/stderr"; exit 1 }
            for (i = 2; i <= NR; i++) if (level[i] != level[i - 1]) turns++
            printf "%.3f %.3f %d\n", offset[first - 1], offset[first], turns
        }'
}

# Bracket the arming point coarsely
echo "tdc_arming: coarse sweep from 81 to 9 ps before ref_clk" >&2
sign_sweep tdc_arming_coarse $coarse_offsets
read -r late_ps early_ps turns < <(bracket tdc_arming_coarse_readings.txt)
[ -n "$early_ps" ] || exit 1

# Split the bracket in four at each round
#   The planned offsets move by the mean error of the coarse ones. The measured offsets
#   scatter from the planned ones, so a bracket still wider than 1 ps after the planned
#   rounds takes one more (1.08 ps after two at ss with doubled wires).
shift_ps=$(paste <(echo $coarse_offsets | tr ' ' '\n') tdc_arming_coarse_readings.txt |
    awk '{ s += $2 - $1; n++ } END { printf "%.3f", s / n }')
readings=tdc_arming_coarse_readings.txt
for round in $(seq $((split_rounds + 1))); do
    if [ "$round" -gt "$split_rounds" ]; then
        awk -v l="$late_ps" -v e="$early_ps" 'BEGIN { exit !(e - l > 1.0) }' || break
    fi
    split_offsets=$(awk -v l="$late_ps" -v e="$early_ps" -v s="$shift_ps" -v n="$split_count" \
        'BEGIN { for (i = 1; i <= n; i++) printf "%.3f ", l + i * (e - l) / (n + 1) - s }')
    echo "tdc_arming: split $round between $late_ps and $early_ps ps" >&2
    sign_sweep tdc_arming_split$round $split_offsets
    readings="$readings tdc_arming_split${round}_readings.txt"
    read -r late_ps early_ps turns < <(bracket $readings)
    [ -n "$early_ps" ] || exit 1
done
[ "$turns" -le 1 ] || echo "tdc_arming: the readings turn $turns times along the sweep" >&2

# Report the midpoint of a bracket no wider than 1 ps
awk -v l="$late_ps" -v e="$early_ps" 'BEGIN {
    if (e - l > 1.0) { printf "error: the arming bracket is %.2f ps wide\n", e - l > "/dev/stderr"; exit 1 }
    printf "sign_arm_ps = %.2f\n", -(l + e) / 2
}' > tdc_arming_figures.txt
mv tdc_arming_figures.txt "$out"
echo "tdc_arming: arming point between $late_ps and $early_ps ps from ref_clk, wrote $out" >&2
