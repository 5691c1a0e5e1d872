#!/usr/bin/env bash
# TDC transfer with aperture and reference buffer
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib.sh"

vdd=${SIGNOFF_VDD:?}
process=${SIGNOFF_PROCESS:-tt}
level() { awk -v v="$vdd" -v f="$1" 'BEGIN {printf "%.5f", v * f}'; }
half=$(level 0.5)

# Time the line at each load select and take the select that the cold start would
echo "tdc: timing the line at each load select" >&2
bash "$ROOT/benches/tdc_line.sh" tdc_line.txt
TDC_LINE_SELECT=$(line_select_of tdc_line.txt) || exit 1
export TDC_LINE_SELECT
line_pins=$(line_nodes) || exit 1
echo "tdc: the transfer, trim, dither and sign runs take line select $TDC_LINE_SELECT" >&2

# Cap the time step at 1 ps at ff
#   With 5 ps the trapezoidal rule stops on "timestep too small" at ff and -40 C,
#   and with 2 ps it stops at the sixth reference edge of the trim sweep, since
#   the aperture holds its own trim drivers.
tmax=${TDC_TMAX:-5p}
if [ "$process" = ff ] && [ -z "${TDC_TMAX:-}" ]; then
    tmax=1p
fi

# Take the ring decks' step from the corner's devices and temperature
#   At tt and 5 ps a deck with the 6.0 GHz ring stops on "timestep too small" 0.4 ns in.
rate_tmax=$(ring_step)

# Trim sweep timing
#   One aperture steps through the 64 codes, one code a reference cycle of 4 ns.
#   The code changes 300 ps after ctl_clk rises, as the control's does, on 100 ps
#   ramps, and the aperture's drivers settle it before the next reference edge,
#   which takes about 1.2 ns at ss. A 3 ns cycle left them 0.9 ns, so each big
#   carry read low in its first cycle (31 to 32 fell back 3 ps at ss) and made up
#   for it in the next.
period_ps=${TRIM_PERIOD_PS:-4000}
first_ps=1500
high_ps=$((period_ps / 2 - 30))
change_ps=$((period_ps / 2 + 300))
end_ps=$((first_ps + 63 * period_ps + period_ps - 100))

# Write one PWL source for each trim bit
#   Each drives its input inverter through 100 ohm and 10 fF.
trim_sources() {
    local bit code points value last
    for bit in 0 1 2 3 4 5; do
        points="0 0"
        last=0
        for code in $(seq 1 63); do
            value=$(( (code >> bit) & 1 ))
            [ "$value" = "$last" ] && continue
            points+=" $((first_ps + (code - 1) * period_ps + change_ps))p $( [ "$last" = 1 ] && echo "$vdd" || echo 0)"
            points+=" $((first_ps + (code - 1) * period_ps + change_ps + 100))p $( [ "$value" = 1 ] && echo "$vdd" || echo 0)"
            last=$value
        done
        echo "vtrim$bit trim_src$bit 0 pwl($points)"
        echo "rtrim$bit trim_src$bit trim$bit 100"
        echo "ctrim$bit trim$bit 0 10f"
    done
}

# Write the trim deck
#   win carries the TDC's window load and ctl_clk its 5 fF.
echo "tdc: stepping the aperture through the 64 trim codes" >&2
cat > tdc_trim.sp <<EOF
* Aperture trim sweep
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/tdc_window_load.sp
vsup vdd 0 pwl(0 0 100p $vdd)
vref ref_src 0 pulse(0 $vdd $((first_ps - 15))p 30p 30p ${high_ps}p ${period_ps}p)
rref ref_src ref_in 100
cref ref_in 0 10f
$(trim_sources)
xbuf ref_in ref_clk arm_n vdd 0 ref_buffer
xap ref_clk trim0 trim1 trim2 trim3 trim4 trim5 0 0 $line_pins win ctl_clk vdd 0 aperture
cctl ctl_clk 0 5f
xload win vdd 0 tdc_window_load
.options method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran $tmax ${end_ps}p uic
let ref_clk_v = v(ref_clk)
let win_v = v(win)
let ctl_v = v(ctl_clk)
wrdata tdc_trim.txt ref_clk_v win_v ctl_v
echo "reached = 1"
.endc
.end
EOF
run_deck tdc_trim.sp tdc_trim.log

# Find the edges of the trim run
"$MEAS" edges --file tdc_trim.txt --signal ref_clk_v --level "$half" --from 500e-12 > tdc_trim_refclk.edges
"$MEAS" edges --file tdc_trim.txt --signal win_v --level "$half" --from 500e-12 > tdc_trim_win.edges
"$MEAS" edges --file tdc_trim.txt --signal win_v --level "$half" --from 500e-12 --fall > tdc_trim_win_fall.edges
"$MEAS" edges --file tdc_trim.txt --signal ctl_v --level "$half" --from 500e-12 > tdc_trim_ctl.edges

# Measure the window delay and hold of every code
#   Each cycle must hold exactly one window, opening after ref_clk and closing
#   after the control clock rises.
awk -v first="$first_ps" -v period="$period_ps" 'function load(file, arr,    x, m) {
        m = 0; while ((getline x < file) > 0) arr[++m] = x + 0; close(file); return m
    }
    function count(arr, m, a, b,    i, n) { n = 0; for (i = 1; i <= m; i++) if (arr[i] >= a && arr[i] < b) { n++; hit = arr[i] }; return n }
    BEGIN {
        nr = load("tdc_trim_refclk.edges", rr); nw = load("tdc_trim_win.edges", wr)
        nf = load("tdc_trim_win_fall.edges", wf); nc = load("tdc_trim_ctl.edges", cr)
        for (code = 0; code < 64; code++) {
            a = (first + code * period - 250) * 1e-12; b = a + period * 1e-12
            if (count(rr, nr, a, b) != 1) { print "error: no single ref_clk edge at trim " code > "/dev/stderr"; exit 1 }
            r = hit
            if (count(wr, nw, a, b) != 1) { print "error: win opens other than once at trim " code > "/dev/stderr"; exit 1 }
            w = hit
            if (count(wf, nf, a, b) != 1) { print "error: win closes other than once at trim " code > "/dev/stderr"; exit 1 }
            x = hit
            if (count(cr, nc, a, b) != 1) { print "error: no single ctl_clk edge at trim " code > "/dev/stderr"; exit 1 }
            c = hit
            if (!(w > r && x > w && c > r)) { print "error: edges out of order at trim " code > "/dev/stderr"; exit 1 }
            printf "%d %.4f %.4f\n", code, (w - r) * 1e12, (x - c) * 1e12
        }
    }' > tdc_trim_delays.txt
read -r trim_lsb trim_range trim_monotonic trim_hold < <(awk 'NR > 1 {
        step = $2 - last; if (step > lsb) lsb = step; if (step <= 0) mono = 0
    }
    NR == 1 { first = $2; lsb = -1e9; mono = 1; hold = $3 }
    { last = $2; if ($3 < hold) hold = $3 }
    END { printf "%.3f %.3f %d %.3f\n", lsb, last - first, mono, hold }' tdc_trim_delays.txt)
echo "tdc: window delay $(awk 'NR == 1 {print $2}' tdc_trim_delays.txt) to $(awk 'NR == 64 {print $2}' tdc_trim_delays.txt) ps" >&2

# Run the transfer at trim 0
TDC_TAG=tdc_transfer bash "$ROOT/benches/tdc_sweep.sh" tdc_transfer.txt 0

# Read the transfer figures
"$MEAS" tdc --file tdc_transfer.txt > tdc_figures.txt
tau=$(figure tdc_figures.txt tau_ps)
range=$(figure tdc_figures.txt range_ps)
offset=$(figure tdc_figures.txt offset_ps)
dnl=$(figure tdc_figures.txt dnl_max_lsb)
monotonic=$(figure tdc_figures.txt monotonic)

# Count the latch check windows that missed their prediction
read -r check_windows check_errors < <(awk '{ n++; if ($2 != $3) bad++ } END { printf "%d %d\n", n, bad }' tdc_transfer.txt.check)
[ "$check_windows" -gt 0 ] || { echo "error: no latch check window" >&2; exit 1; }

# Measure the buffer and window timing in the transfer run
line=tdc_transfer_line.txt
edge() { "$MEAS" edges --file $line --signal "$1" --level "$2" --from 500e-12 ${3:-} | head -1; }
in_rise=$(edge ref_in_v "$half")
in_fall=$(edge ref_in_v "$half" --fall)
clk_rise=$(edge ref_clk_v "$half")
clk_fall=$(edge ref_clk_v "$half" --fall)
clk_r20=$(edge ref_clk_v "$(level 0.2)")
clk_r80=$(edge ref_clk_v "$(level 0.8)")
clk_f80=$(edge ref_clk_v "$(level 0.8)" --fall)
clk_f20=$(edge ref_clk_v "$(level 0.2)" --fall)
win_rise=$(edge win_v "$half")
win_fall=$(edge win_v "$half" --fall)
ctl_rise=$(edge ctl_v "$half")
for value in "$in_rise" "$in_fall" "$clk_rise" "$clk_fall" "$clk_r20" "$clk_r80" "$clk_f80" "$clk_f20" "$win_rise" "$win_fall" "$ctl_rise"; do
    [ -n "$value" ] || { echo "error: missing edge in the transfer run" >&2; exit 1; }
done
read -r d0 hold edge duty_error < <(awk -v ir="$in_rise" -v jf="$in_fall" -v cr="$clk_rise" -v cf="$clk_fall" \
    -v r20="$clk_r20" -v r80="$clk_r80" -v f80="$clk_f80" -v f20="$clk_f20" \
    -v wr="$win_rise" -v wf="$win_fall" -v kr="$ctl_rise" -v th="$trim_hold" 'BEGIN {
        if (!(ir < jf && cr < cf && wr < wf && r20 < r80 && f80 < f20 && cr < kr)) { print "error: transfer run edges out of order" > "/dev/stderr"; exit 1 }
        hold = (wf - kr) * 1e12; if (th < hold) hold = th
        edge = r80 - r20; if (f20 - f80 > edge) edge = f20 - f80
        duty = ((cf - cr) - (jf - ir)) / 4e-9 * 100; if (duty < 0) duty = -duty
        printf "%.3f %.3f %.3f %.4f\n", (wr - cr) * 1e12, hold, edge * 1e12, duty
    }')

# Step the dither code through 0 to 3 at the corner's supply
bash "$ROOT/benches/tdc_dither.sh" tdc_dither.txt
dither_value() { awk -v n="$1" '$1 == n && $2 == "=" {print $3; found = 1} END {if (!found) exit 1}' tdc_dither.txt; }
dither_offset1=$(dither_value dither_offset1_ps)
dither_offset2=$(dither_value dither_offset2_ps)
dither_offset3=$(dither_value dither_offset3_ps)
dither_step_ps=$(dither_value dither_step_ps)

# Time q's settling in the transfer run's check windows
#   q has settled once its code stays within one of the code it holds when the window closes
#   (or the run ends). A latch at the code boundary can still flip hundreds of picoseconds
#   later, so the last change of the code is timed too.
check_wave=tdc_transfer_check.txt
"$MEAS" edges --file $check_wave --signal win_v --level "$half" --from 500e-12 > tdc_check_win.edges
"$MEAS" edges --file $check_wave --signal win_v --level "$half" --from 500e-12 --fall > tdc_check_win_fall.edges
"$MEAS" edges --file $check_wave --signal dco_v --level "$half" --from 500e-12 > tdc_check_dco.edges
"$MEAS" edges --file $check_wave --signal ctl_v --level "$half" --from 500e-12 > tdc_check_ctl.edges
read -r q_settle q_last_change q_open_to_ctl q_windows < <(awk 'function load(file, arr,    x, m) {
        m = 0; while ((getline x < file) > 0) arr[++m] = x + 0; close(file); return m
    }
    function after(arr, m, from,    i) { for (i = 1; i <= m; i++) if (arr[i] > from) return arr[i]; return -1 }
    NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
    { time[NR] = $1; code[NR] = int($column["code"] + 0.5); rows = NR }
    END {
        if (!column["code"]) { print "error: no code column in the check run" > "/dev/stderr"; exit 1 }
        nw = load("tdc_check_win.edges", open); nx = load("tdc_check_win_fall.edges", shut)
        nd = load("tdc_check_dco.edges", dco); nc = load("tdc_check_ctl.edges", ctl)
        settle = -1; last_change = -1; span = -1; n = 0
        for (j = 1; j <= nw; j++) {
            w = open[j]; x = after(shut, nx, w); d = after(dco, nd, w); c = after(ctl, nc, w)
            if (x < 0) x = time[rows]
            if (d < 0 || c < 0 || d > x || c > x) continue
            final = -1; far = -1; first = -1; last = -1
            for (i = rows; i >= 3; i--) if (time[i] <= x) { final = code[i]; break }
            for (i = 3; i <= rows && time[i] <= x; i++) {
                if (time[i] <= d) continue
                away = code[i] - final; if (away < 0) away = -away
                if (away > 1) far = i
                if (code[i] != code[i - 1]) { last = time[i]; if (first < 0) first = time[i] }
            }
            if (last < 0) continue
            if (far > 0) first = time[far + 1]
            n++
            if (first - d > settle) settle = first - d
            if (last - d > last_change) last_change = last - d
            if (span < 0 || c - w < span) span = c - w
        }
        if (n == 0) { print "error: q never changes in a check window" > "/dev/stderr"; exit 1 }
        printf "%.3f %.3f %.3f %d\n", settle * 1e12, last_change * 1e12, span * 1e12, n
    }' $check_wave)
[ -n "$q_windows" ] || { echo "error: no q settling time from the check run" >&2; exit 1; }

# Run d at 10 mV either side of each supply, at trims 0, 32 and 63
#   The detector supply feeds the reference buffer, the aperture and its trim
#   drivers. The control's supply sets the level of the trim and dither inputs.
#   Each deck moves one supply, holds the other at the corner's, and steps the
#   trim through 0, 32 and 63 in three 4 ns cycles at dither code 0.
echo "tdc: measuring d at 10 mV either side of the detector and control supplies" >&2
supply_trims="0 32 63"
for run in detector_p10 detector_m10 control_p10 control_m10; do
    case $run in
        detector_p10) detector=0.01; control=0 ;;
        detector_m10) detector=-0.01; control=0 ;;
        control_p10) detector=0; control=0.01 ;;
        control_m10) detector=0; control=-0.01 ;;
    esac
    name=tdc_supply_$run
    sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|" \
        -e "s|@LINE@|$line_pins|" -e "s|@SUPPLY_OFFSET@|$detector|" -e "s|@CONTROL_OFFSET@|$control|" -e "s|@DITHER_STEP@|0|" -e "s|@TRIM_STEP@|1|" \
        -e "s|@TMAX@|$rate_tmax|" -e "s|@OUT@|$name.txt|" -e "s|@END@|11800p|" \
        "$ROOT/benches/tdc_aperture.sp" > $name.sp
    run_deck $name.sp $name.log

    # Measure d from ref_in in each of the three cycles
    "$MEAS" edges --file $name.txt --signal ref_in_v --level "$half" --from 500e-12 > ${name}_ref.edges
    "$MEAS" edges --file $name.txt --signal win_v --level "$half" --from 500e-12 > ${name}_win.edges
    awk -v trims="$supply_trims" 'function load(file, arr,    x, m) { m = 0; while ((getline x < file) > 0) arr[++m] = x + 0; close(file); return m }
        function after(arr, m, from,    i) { for (i = 1; i <= m; i++) if (arr[i] > from) return arr[i]; return -1 }
        BEGIN {
            n = split(trims, code, " ")
            nr = load(ARGV[1], ref); nw = load(ARGV[2], win)
            if (nr != n) { print "error: " nr " reference edges in the supply run, not " n > "/dev/stderr"; exit 1 }
            for (k = 1; k <= n; k++) {
                w = after(win, nw, ref[k])
                if (w < 0 || w > ref[k] + 2e-9) { print "error: no window at trim " code[k] " in the supply run" > "/dev/stderr"; exit 1 }
                printf "%d %.4f\n", code[k], (w - ref[k]) * 1e12
            }
        }' ${name}_ref.edges ${name}_win.edges > ${name}_delay.txt
done

# Take each sensitivity as the shortening of d per mV of supply rise
#   The worst is the largest magnitude over the three trims.
awk 'function load(file, arr,    c, d) { while ((getline < file) > 0) arr[$1] = $2; close(file) }
    BEGIN {
        load("tdc_supply_detector_p10_delay.txt", dp); load("tdc_supply_detector_m10_delay.txt", dm)
        load("tdc_supply_control_p10_delay.txt", cp); load("tdc_supply_control_m10_delay.txt", cm)
        split("0 32 63", codes, " "); worst_d = -1; worst_c = -1
        for (k = 1; k <= 3; k++) {
            t = codes[k]
            if (!(t in dp) || !(t in dm) || !(t in cp) || !(t in cm)) { print "error: no supply delay at trim " t > "/dev/stderr"; exit 1 }
            sd = (dm[t] - dp[t]) / 20; sc = (cm[t] - cp[t]) / 20
            printf "d_detector_supply_trim%d_ps_per_mv = %.4f\n", t, sd
            printf "d_control_supply_trim%d_ps_per_mv = %.4f\n", t, sc
            if ((sd < 0 ? -sd : sd) > worst_d) worst_d = (sd < 0 ? -sd : sd)
            if ((sc < 0 ? -sc : sc) > worst_c) worst_c = (sc < 0 ? -sc : sc)
        }
        printf "d_detector_supply_worst_ps_per_mv = %.4f\n", worst_d
        printf "d_control_supply_worst_ps_per_mv = %.4f\n", worst_c
    }' > tdc_supply_figures.txt
d_supply=$(figure tdc_supply_figures.txt d_detector_supply_trim0_ps_per_mv)
echo "tdc: d moves $(figure tdc_supply_figures.txt d_detector_supply_worst_ps_per_mv) ps/mV with the detector supply and $(figure tdc_supply_figures.txt d_control_supply_worst_ps_per_mv) ps/mV with the control's, at worst" >&2

# Take the reference and ring lags for the sign sweep from the dither run
"$MEAS" edges --file tdc_dither_wave.txt --signal ring_v --level "$half" --from 500e-12 | head -1 > tdc_ring.edges
"$MEAS" edges --file tdc_dither_wave.txt --signal dco_v --level "$half" --from 500e-12 > tdc_dco.edges
read -r ref_lag_ps ring_lag_ps < <(awk -v r="$(awk 'NR == 1 {print $3}' tdc_dither_delays.txt)" '
    NR == FNR { ring = $1 + 0; next }
    $1 + 0 > ring { printf "%.3f %.3f\n", r, ($1 - ring) * 1e12; exit }' tdc_ring.edges tdc_dco.edges)
[ -n "$ring_lag_ps" ] || { echo "error: no DCO tap edge in the dither run" >&2; exit 1; }
echo "tdc: dither offsets $dither_offset1, $dither_offset2 and $dither_offset3 ps, reference lag $ref_lag_ps ps, ring lag $ring_lag_ps ps" >&2

# Run the TDC at 6.0 GHz over six reference cycles
#   Ring node n1 runs at 6.0 GHz through the DCO's own taps. In the first five
#   cycles its edge nearest ref_clk steps from 6 ps early to 6 ps late, for
#   the sign sweep and the stop check. In the sixth it stops low inside
#   the window, with stop set, and gives one cycle 2.6 ns after the reference
#   edge, with win closed, and that edge alone must clear stop. The reference
#   period is 3 ns, as in the trim sweep, which the window at trim 0 allows
#   at every corner, and each phase step falls 500 ps before a reference edge.
echo "tdc: running the detector at 6.0 GHz with the DCO edge swept across ref_clk" >&2
ring_period_ps=166.667
rate_period_ps=3000
sweep_cycles=5
lone_ps=$((1500 + sweep_cycles * rate_period_ps))
rate_end_ps=$((lone_ps + 2900))
ring_pwl=$(awk -v t="$ring_period_ps" -v v="$vdd" -v n="$sweep_cycles" -v lone="$lone_ps" -v p="$rate_period_ps" \
    -v ref_lag="$ref_lag_ps" -v ring_lag="$ring_lag_ps" '
    function cycle(at) {
        printf " %.3fp 0 %.3fp %s %.3fp %s %.3fp 0", at, at + t / 3, v, at + t / 2, v, at + t / 2 + t / 3
        last = at
    }
    BEGIN {
        printf "0 0"
        last = 200 - t
        for (j = 0; j < n; j++) {
            ref = 1500 + p * j
            base = ref + ref_lag + (-6 + 3 * j) - ring_lag - t / 6
            k = int((base - (ref - 500)) / t)
            for (at = base - k * t; at < ref + p - 500 - t; at += t) if (at >= last + t && at >= 200) cycle(at)
        }
        for (at = last + t; at + t < lone + 1000; at += t) cycle(at)
        cycle(lone + 2600)
    }')

sed -e "s|@LINE@|$line_pins|" -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|" -e "s|@TDC@|$ROOT/circuits/tdc.sp|" \
    -e "s|@REF_AT@|1485p|" -e "s|@REF_HIGH@|$((rate_period_ps / 2 - 30))p|" -e "s|@REF_PERIOD@|${rate_period_ps}p|" \
    -e "s|@RING_PWL@|$ring_pwl|" \
    -e "s|@TMAX@|$rate_tmax|" -e "s|@END@|${rate_end_ps}p|" -e "s|@OUT@|tdc_rate.txt|" \
    "$ROOT/benches/tdc_dco_rate.sp" > tdc_rate.sp
run_deck tdc_rate.sp tdc_rate.log

# Find the edges of the rate run
for signal in ref_clk_v win_v ctl_v dco_v stop_v sign_v; do
    "$MEAS" edges --file tdc_rate.txt --signal $signal --level "$half" --from 500e-12 > tdc_rate_${signal}_rise.edges
    "$MEAS" edges --file tdc_rate.txt --signal $signal --level "$half" --from 500e-12 --fall > tdc_rate_${signal}_fall.edges
done

# Judge stop and read the sign in every cycle
#   Rise: stop rises after the first DCO edge past the window opening and
#   before the second. Fall: stop falls after the first DCO edge past the
#   window closing and before the one after it. The last cycle judges the
#   lone edge instead, and stop must still be high just before it. The sign
#   is read at ctl_clk and again 300 ps later, and the two must agree.
awk -v t="$ring_period_ps" -v n="$sweep_cycles" -v h="$half" 'function load(name, arr,    x, m) {
        m = 0; while ((getline x < name) > 0) arr[++m] = x + 0; close(name); return m
    }
    function after(arr, m, from,    i) { for (i = 1; i <= m; i++) if (arr[i] > from) return arr[i]; return -1 }
    function nearest(arr, m, at,    i, best) {
        best = -1; for (i = 1; i <= m; i++) if (best < 0 || (arr[i] - at) ^ 2 < (best - at) ^ 2) best = arr[i]; return best
    }
    NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
    { time[NR] = $1; sign[NR] = $column["sign_v"]; rows = NR }
    function sample(at,    i) { for (i = 2; i <= rows; i++) if (time[i] >= at) return sign[i]; return "" }
    END {
        if (!column["sign_v"]) { print "error: no sign column in the rate run" > "/dev/stderr"; exit 1 }
        nr = load("tdc_rate_ref_clk_v_rise.edges", ref); nk = load("tdc_rate_ctl_v_rise.edges", ctl)
        nw = load("tdc_rate_win_v_rise.edges", open); nc = load("tdc_rate_win_v_fall.edges", shut)
        nd = load("tdc_rate_dco_v_rise.edges", dco)
        ns = load("tdc_rate_stop_v_rise.edges", up); nf = load("tdc_rate_stop_v_fall.edges", down)
        if (nr < n + 1) { print "error: the rate run holds " nr " reference edges" > "/dev/stderr"; exit 1 }
        all = 1
        for (j = 1; j <= n + 1; j++) {
            r = ref[j]; w = after(open, nw, r); x = after(shut, nc, w)
            if (w < 0 || x < 0) { print "error: no window in rate cycle " j > "/dev/stderr"; exit 1 }
            first = after(dco, nd, w); second = after(dco, nd, first)
            rise = after(up, ns, w)
            ok_rise = (first > 0 && second > 0 && rise > first && rise < second && rise < x)
            if (j <= n) {
                closing = after(dco, nd, x); following = after(dco, nd, closing)
                fall = after(down, nf, x)
                ok_fall = (closing > 0 && following > 0 && fall > closing && fall < following)
                c = after(ctl, nk, r); at_ctl = sample(c); later = sample(c + 300e-12)
                if (c < 0 || at_ctl == "" || later == "") { print "error: no sign reading in rate cycle " j > "/dev/stderr"; exit 1 }
                read = (at_ctl > h); held = ((later > h) == read)
                offset = (nearest(dco, nd, r) - r) * 1e12
                printf "tdc: cycle %d DCO edge %+.2f ps from ref_clk, sign %d at ctl_clk%s, stop rises %.1f ps after the DCO edge and falls %.1f ps after the first edge past the close\n", j, offset, read, held ? "" : " (not held)", (rise - first) * 1e12, (fall - closing) * 1e12 > "/dev/stderr"
                printf "sign %d %.3f %d %d\n", j, offset, read, held
            } else {
                lone = after(dco, nd, x); fall = after(down, nf, x)
                high = (after(down, nf, rise) >= lone)
                ok_fall = (lone > 0 && high && fall > lone && fall < lone + t * 1e-12)
                printf "tdc: cycle %d lone DCO edge %.0f ps after the close, stop %s and falls %.1f ps after it\n", j, (lone - x) * 1e12, high ? "high" : "low", (fall - lone) * 1e12 > "/dev/stderr"
            }
            printf "stop_rise_first_edge_cycle%d = %d\nstop_fall_one_cycle_cycle%d = %d\n", j, ok_rise, j, ok_fall
            if (!ok_rise || !ok_fall) all = 0
        }
        printf "stop_retime_6g = %d\n", all
    }' tdc_rate.txt > tdc_rate_results.txt
grep -v '^sign ' tdc_rate_results.txt > tdc_rate_figures.txt

# Time the latest sign change before ctl_clk in the sweep cycles
sign_before_ctl=$(awk -v n="$sweep_cycles" 'function load(file, arr,    x, m) {
        m = 0; while ((getline x < file) > 0) arr[++m] = x + 0; close(file); return m
    }
    function after(arr, m, from,    i) { for (i = 1; i <= m; i++) if (arr[i] > from) return arr[i]; return -1 }
    function latest(arr, m, a, b,    i, t) { t = -1; for (i = 1; i <= m; i++) if (arr[i] >= a && arr[i] < b && arr[i] > t) t = arr[i]; return t }
    BEGIN {
        nr = load("tdc_rate_ref_clk_v_rise.edges", ref); nk = load("tdc_rate_ctl_v_rise.edges", ctl)
        nu = load("tdc_rate_sign_v_rise.edges", up); nf = load("tdc_rate_sign_v_fall.edges", down)
        margin = -1
        for (j = 1; j <= n && j <= nr; j++) {
            c = after(ctl, nk, ref[j]); if (c < 0) continue
            e = latest(up, nu, ref[j], c); f = latest(down, nf, ref[j], c); if (f > e) e = f
            if (e < 0) continue
            if (margin < 0 || c - e < margin) margin = c - e
        }
        if (margin < 0) { print "error: the sign never changes between ref_clk and ctl_clk in the rate run" > "/dev/stderr"; exit 1 }
        printf "%.3f\n", margin * 1e12
    }')

# Bracket the balance point and take the polarity of the decision
#   A sweep that reads one level only leaves the balance beyond its ends, which
#   is reported as unbracketed rather than as a number.
awk '$1 == "sign" {print $3, $4, $5}' tdc_rate_results.txt > tdc_rate_sign_readings.txt
read -r sign_polarity sign_before sign_after sign_held < <(sign_bracket tdc_rate_sign_readings.txt)
[ -n "$sign_held" ] || exit 1
if [ "$sign_polarity" = high ] || [ "$sign_polarity" = low ]; then
    echo "tdc: every sign reading is $sign_polarity, so the balance lies outside the sweep" >&2
    sign_balance=none
    sign_bracketed=0
else
    sign_balance=$(awk -v a="$sign_before" -v b="$sign_after" 'BEGIN {printf "%.3f", (a + b) / 2}')
    sign_bracketed=1
fi

# Place q's latest settling before ctl_clk
#   The latest window opens at trim 63 and dither code 3, and its first DCO edge falls up to
#   one period at 2.9 GHz later, the slowest that the DCO runs while q is read (the -delta
#   calibration sweep at N = 12 runs up to 3 % below 3.0 GHz). The check windows give the
#   settling time after that edge and the time from window to ctl_clk at trim 0.
read -r q_before_ctl q_last_before_ctl < <(awk -v span="$q_open_to_ctl" -v range="$trim_range" -v k3="$dither_offset3" \
    -v settle="$q_settle" -v last="$q_last_change" 'BEGIN {
        edge = span - range - k3 - 1000 / 2.9
        printf "%.3f %.3f\n", edge - settle, edge - last
    }')
echo "tdc: q settles within a code $q_settle ps after the DCO edge and last changes $q_last_change ps after it" >&2
echo "tdc: at the latest window q settles $q_before_ctl ps and last changes $q_last_before_ctl ps before ctl_clk, the sign $sign_before_ctl ps before" >&2

# Check that every figure was measured
for value in "$tau" "$range" "$offset" "$dnl" "$monotonic" "$check_windows" "$check_errors" \
    "$d0" "$trim_lsb" "$trim_range" "$trim_monotonic" "$hold" "$edge" "$duty_error" \
    "$dither_offset1" "$dither_offset2" "$dither_offset3" "$dither_step_ps" "$d_supply" \
    "$sign_balance" "$sign_held" "$sign_bracketed" "$q_settle" "$q_last_change" "$q_before_ctl" "$q_last_before_ctl" "$sign_before_ctl"; do
    [ -n "$value" ] || { echo "error: a figure is missing" >&2; exit 1; }
done

# Report
cat tdc_line.txt
echo "range_ps = $range"
echo "tau_ps = $tau"
echo "dnl_max_lsb = $dnl"
echo "offset_ps = $offset"
echo "monotonic = $monotonic"
echo "transfer_check_windows = $check_windows"
echo "transfer_check_errors = $check_errors"
echo "d0_ps = $d0"
echo "trim_lsb_ps = $trim_lsb"
echo "trim_range_ps = $trim_range"
echo "trim_monotonic = $trim_monotonic"
echo "hold_after_ctl_ps = $hold"
echo "q_settle_ps = $q_settle"
echo "q_last_change_ps = $q_last_change"
echo "q_before_ctl_ps = $q_before_ctl"
echo "q_last_change_before_ctl_ps = $q_last_before_ctl"
echo "sign_before_ctl_ps = $sign_before_ctl"
echo "refbuf_edge_ps = $edge"
echo "refbuf_duty_error_pct = $duty_error"
echo "dither_offset1_ps = $dither_offset1"
echo "dither_offset2_ps = $dither_offset2"
echo "dither_offset3_ps = $dither_offset3"
echo "dither_step_ps = $dither_step_ps"
awk -v d="$dither_step_ps" -v t="$tau" 'BEGIN {
    printf "dither_step_codes = %.4f\ndither_two_steps_tau = %.4f\n", d / t, 2 * d / t
}'
echo "d_supply_ps_per_mv = $d_supply"
cat tdc_supply_figures.txt
echo "sign_sweep_bracketed = $sign_bracketed"
if [ "$sign_bracketed" = 1 ]; then
    echo "sign_balance_ps = $sign_balance"
    echo "sign_polarity = $sign_polarity"
fi
echo "sign_held_at_ctl = $sign_held"
cat tdc_rate_figures.txt
