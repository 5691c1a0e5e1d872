#!/usr/bin/env bash
# TDC transfer with aperture and reference buffer
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib.sh"

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
level() { awk -v v="$vdd" -v f="$1" 'BEGIN {printf "%.5f", v * f}'; }
half=$(level 0.5)

# Cap the time step at 2 ps at ff
#   With 5 ps the trapezoidal rule stops on "timestep too small" at ff and -40 C.
tmax=${TDC_TMAX:-5p}
if [ "$corner" = ff ] && [ -z "${TDC_TMAX:-}" ]; then
    tmax=2p
fi

# Trim sweep timing
#   One aperture steps through the 64 codes, one code a cycle. The cycle is
#   3 ns, not 4 ns, which the chain allows: at ss and trim 63 win opens 1.24 ns
#   after ref_clk rises and closes 0.86 ns after ctl_clk, so each edge still
#   meets a settled chain. The code changes 300 ps before each rising reference
#   edge, after win has closed, on 100 ps ramps that keep the kick small.
period_ps=${TRIM_PERIOD_PS:-3000}
first_ps=1500
high_ps=$((period_ps / 2 - 30))
end_ps=$((first_ps + 63 * period_ps + period_ps - 100))

# Write one PWL source for each trim bit
#   Each drives its gates through 100 ohm and 10 fF. Ideal sources on the large
#   trim capacitors stop ff at -40 C on "timestep too small".
trim_sources() {
    local bit code points value last
    for bit in 0 1 2 3 4 5; do
        points="0 0"
        last=0
        for code in $(seq 1 63); do
            value=$(( (code >> bit) & 1 ))
            [ "$value" = "$last" ] && continue
            points+=" $((first_ps + code * period_ps - 300))p $( [ "$last" = 1 ] && echo "$vdd" || echo 0)"
            points+=" $((first_ps + code * period_ps - 200))p $( [ "$value" = 1 ] && echo "$vdd" || echo 0)"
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
xbuf ref_in ref_clk vdd 0 ref_buffer
xap ref_clk trim0 trim1 trim2 trim3 trim4 trim5 win ctl_clk vdd 0 aperture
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
figure() { awk -v n="$1" '$1 == n && $2 == "=" {print $3; found = 1} END {if (!found) exit 1}' tdc_figures.txt; }
tau=$(figure tau_ps)
range=$(figure range_ps)
offset=$(figure offset_ps)
dnl=$(figure dnl_max_lsb)
monotonic=$(figure monotonic)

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

# Check that every figure was measured
for value in "$tau" "$range" "$offset" "$dnl" "$monotonic" "$check_windows" "$check_errors" \
    "$d0" "$trim_lsb" "$trim_range" "$trim_monotonic" "$hold" "$edge" "$duty_error"; do
    [ -n "$value" ] || { echo "error: a figure is missing" >&2; exit 1; }
done

# Report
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
echo "refbuf_edge_ps = $edge"
echo "refbuf_duty_error_pct = $duty_error"
