#!/usr/bin/env bash
# Aperture dither offsets at trim 0
usage="usage: tdc_dither.sh OUTFILE"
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

# Step the dither code through 0 to 3, one reference cycle each
echo "tdc_dither: stepping the dither code through 0 to 3 at $corner" >&2
sed -e "s|@HEADER@|$SIGNOFF_HEADER|" -e "s|@NETLIST@|$SIGNOFF_NETLIST|" -e "s|@ROOT@|$ROOT|" \
    -e "s|@LINE@|$line_pins|" -e "s|@SUPPLY_OFFSET@|0|" -e "s|@CONTROL_OFFSET@|0|" -e "s|@DITHER_STEP@|1|" -e "s|@TRIM_STEP@|0|" -e "s|@TMAX@|$tmax|" -e "s|@OUT@|tdc_dither_wave.txt|" \
    -e "s|@END@|$((1500 + 4 * 4000 - 500))p|" \
    "$ROOT/benches/tdc_aperture.sp" > tdc_dither.sp
run_deck tdc_dither.sp tdc_dither.log

# Measure the window delay from ref_in in each cycle
"$MEAS" edges --file tdc_dither_wave.txt --signal ref_in_v --level "$half" --from 500e-12 > tdc_dither_ref.edges
"$MEAS" edges --file tdc_dither_wave.txt --signal ref_clk_v --level "$half" --from 500e-12 > tdc_dither_clk.edges
"$MEAS" edges --file tdc_dither_wave.txt --signal win_v --level "$half" --from 500e-12 > tdc_dither_win.edges
awk 'function load(file, arr,    x, m) { m = 0; while ((getline x < file) > 0) arr[++m] = x + 0; close(file); return m }
    function after(arr, m, from,    i) { for (i = 1; i <= m; i++) if (arr[i] > from) return arr[i]; return -1 }
    BEGIN {
        nr = load(ARGV[1], ref); nc = load(ARGV[2], clk); nw = load(ARGV[3], win)
        if (nr != 4) { print "error: " nr " reference edges in the dither run, not 4" > "/dev/stderr"; exit 1 }
        for (k = 0; k < 4; k++) {
            c = after(clk, nc, ref[k + 1]); w = after(win, nw, ref[k + 1])
            if (c < 0 || w < 0 || w > ref[k + 1] + 2e-9) { print "error: no window for dither code " k > "/dev/stderr"; exit 1 }
            printf "%d %.4f %.4f\n", k, (w - ref[k + 1]) * 1e12, (c - ref[k + 1]) * 1e12
        }
    }' tdc_dither_ref.edges tdc_dither_clk.edges tdc_dither_win.edges > tdc_dither_delays.txt

# Take each code's offset from code 0
#   The window must open later with every code.
awk '{ d[$1] = $2; n++ }
    END {
        if (n != 4) { print "error: " n " dither delays, not 4" > "/dev/stderr"; exit 1 }
        for (k = 1; k < 4; k++) if (!(d[k] > d[k - 1])) { print "error: dither code " k " does not delay the window" > "/dev/stderr"; exit 1 }
        for (k = 1; k < 4; k++) printf "dither_offset%d_ps = %.4f\n", k, d[k] - d[0]
        printf "dither_step_ps = %.4f\n", (d[3] - d[0]) / 3
    }' tdc_dither_delays.txt > tdc_dither_figures.txt
mv tdc_dither_figures.txt "$out"
echo "tdc_dither: window delays $(awk '{printf "%s ", $2}' tdc_dither_delays.txt)ps, wrote $out" >&2
