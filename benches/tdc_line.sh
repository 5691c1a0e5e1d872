#!/usr/bin/env bash
# TDC line step at each load select
usage="usage: tdc_line.sh OUTFILE"
[ $# -eq 1 ] || { echo "$usage" >&2; exit 2; }
out=$(cd "$(dirname "$1")" && pwd)/$(basename "$1")
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib.sh"
rm -f "$out"

vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-tt}
half=$(awk -v v="$vdd" 'BEGIN {printf "%.5f", v / 2}')
tmax=$( [ "${SIGNOFF_PROCESS:-tt}" = ff ] && echo 1p || echo 2p )

# Run the four windows, one select each
echo "tdc_line: timing the line at selects 0 to 3 at $corner" >&2
fill "$ROOT/benches/tdc_line.sp" tdc_line.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
    TDC="$ROOT/circuits/tdc.sp" TMAX="$tmax" OUT="tdc_line_wave.txt"
run_deck tdc_line.sp tdc_line.log

# Take tau from n4 to n28 after each opening
#   Even nodes fall as the window opens.
for signal in n4_v n28_v; do
    "$MEAS" edges --file tdc_line_wave.txt --signal $signal --level "$half" --from 500e-12 --fall > tdc_line_$signal.edges
done
awk 'function load(file, arr,    x, m) { m = 0; while ((getline x < file) > 0) arr[++m] = x + 0; close(file); return m }
    function after(arr, m, from,    i) { for (i = 1; i <= m; i++) if (arr[i] > from) return arr[i]; return -1 }
    BEGIN {
        n4 = load("tdc_line_n4_v.edges", a); n28 = load("tdc_line_n28_v.edges", b)
        for (s = 0; s < 4; s++) {
            open = 615e-12 + s * 2600e-12
            t4 = after(a, n4, open); t28 = after(b, n28, t4)
            if (t4 < 0 || t28 < 0 || t28 > open + 1000e-12) { print "error: no line edge after opening " s > "/dev/stderr"; exit 1 }
            printf "tau_select%d_ps = %.4f\n", s, (t28 - t4) / 24 * 1e12
        }
    }' > tdc_line_tau.txt || exit 1

# Check that every heavier select slows the line
awk '{ tau[NR - 1] = $3 } END {
        for (s = 1; s < 4; s++) if (!(tau[s] > tau[s - 1])) { print "error: select " s " does not slow the line" > "/dev/stderr"; exit 1 }
    }' tdc_line_tau.txt || exit 1

# Pick the select that the cold start takes from an exact period
#   The cold start compares N times its first P at select 3 with the limits in
#   rtl/cold_start.sv. An exact P gives N P = 4000 ps / tau at select 3. The error of
#   that first P runs from -12 % to +19 % (design review R67), so the selects that
#   the cold start can take are those over that span, and each must hold tau
#   within 8 to 14 ps.
limits=$(awk '/localparam int LINE_LIMIT_[123] = [0-9]+;/ { sub(/;/, "", $5); split($3, name, "_"); printf "%s=%s ", name[3], $5 }' \
    "$ROOT/rtl/cold_start.sv")
[ "$(echo $limits | wc -w)" = 3 ] || { echo "error: rtl/cold_start.sv holds '$limits', not the three line limits" >&2; exit 1; }
awk -v limits="$limits" '
    function pick(product) { return product > limit[3] ? 3 : product > limit[2] ? 2 : product > limit[1] ? 1 : 0 }
    { tau[NR - 1] = $3 }
    END {
        n = split(limits, pairs, " ")
        for (i = 1; i <= n; i++) { split(pairs[i], kv, "="); limit[kv[1]] = kv[2] }
        exact = 4000 / tau[3]
        low = 99; high = -1; least = 9; most = -1
        for (e = 0.88; e <= 1.19 + 1e-9; e += 0.01) {
            s = pick(exact * e)
            if (tau[s] < low) low = tau[s]
            if (tau[s] > high) high = tau[s]
            if (s < least) least = s
            if (s > most) most = s
        }
        printf "line_select = %d\n", pick(exact)
        printf "line_select_least = %d\nline_select_most = %d\n", least, most
        printf "tau_selected_min_ps = %.4f\ntau_selected_max_ps = %.4f\n", low, high
    }' tdc_line_tau.txt > tdc_line_pick.txt || exit 1
cat tdc_line_tau.txt tdc_line_pick.txt > "$out"
echo "tdc_line: tau $(awk '{printf "%s ", $3}' tdc_line_tau.txt)ps, select $(figure "$out" line_select), wrote $out" >&2
