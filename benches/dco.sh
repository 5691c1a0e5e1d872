#!/usr/bin/env bash
# DCO band and fine sweep
source benches/lib.sh

VDD=$SIGNOFF_VDD
SWEEP=$ROOT/benches/dco_sweep.sh

# Sweep every band at both fine ends, changing one code at a time. The sweep
# loads the TDC and divider taps with capacitors to save run time, and the
# point run below uses the flops themselves.
points=()
for band in $(seq 0 127); do
    if (( band % 2 )); then
        points+=("$band 1023" "$band 0")
    else
        points+=("$band 0" "$band 1023")
    fi
done
echo "dco: sweeping 128 bands at both fine ends" >&2
bash "$SWEEP" dco_bands.txt "${points[@]}"

# Tabulate each band's fine ends
awk '{f[$1, $2] = $3} END {
        for (b = 0; b <= 127; b++) {
            if (!((b, 0) in f) || !((b, 1023) in f)) { print "error: band " b " is incomplete" > "/dev/stderr"; exit 1 }
            printf "%d %.6e %.6e\n", b, f[b, 0], f[b, 1023]
        }
     }' dco_bands.txt > dco_overlap.txt

# Range, overlap and step over the bands
"$MEAS" overlap --file dco_overlap.txt > dco_overlap.figures
cat dco_overlap.figures

# Check that frequency rises with fine on every band
awk '{ if (!($3 > $2)) bad++ } END { printf "k_rises = %d\n", bad ? 0 : 1 }' dco_overlap.txt

# Margin of the range against the junction geometry: band 0 at fine 768 with the
# geometry of circuits/junction.sp at its stated value, at half and at twice it.
# Every run prints the figures, about 10 CPU seconds; the slow devices at the hot
# end give the least, since the ring is slowest there.
echo "dco: band 0 at fine 768 with the junction geometry at 1, 0.5 and 2 times" >&2
half=$(awk -v v="$VDD" 'BEGIN {printf "%.5f", v / 2}')
junction_step=2.5p
[ "${SIGNOFF_PROCESS:-}" = ff ] && junction_step=2p
fill "$ROOT/benches/dco_junction.sp" dco_junction.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
    STEP="$junction_step" STOP=4n HALF="$half"
run_deck dco_junction.sp dco_junction.log
awk '$1 == "junction_scale" && $3 == "freq_hz" && $4 + 0 > 0 {f[$2] = $4}
    END {
        if (!(("1" in f) && ("0.5" in f) && ("2" in f))) { print "error: a junction scale gave no frequency" > "/dev/stderr"; exit 1 }
        printf "f_three_quarter_ghz = %.4f\n", f["1"] * 1e-9
        printf "f_three_quarter_half_junction_ghz = %.4f\n", f["0.5"] * 1e-9
        printf "f_three_quarter_twice_junction_ghz = %.4f\n", f["2"] * 1e-9
    }' dco_junction.log

# Pick the band nearest 6 GHz and the fine code for 6 GHz on it
read -r band6 fine6 < <(awk -v target=6e9 '
    {
        centre = sqrt($2 * $3)
        distance = target > centre ? target / centre : centre / target
        if (!found || distance < best) { best = distance; band = $1; low = $2; high = $3; found = 1 }
    }
    END {
        fine = 1023 * (1 / low - 1 / target) / (1 / low - 1 / high)
        fine = fine < 0 ? 0 : (fine > 1023 ? 1023 : int(fine + 0.5))
        print band, fine
    }' dco_overlap.txt)
[ -n "${fine6:-}" ] || { echo "error: no band found for 6 GHz" >&2; exit 1; }
echo "dco: band $band6 fine $fine6 for 6 GHz" >&2

# Hold that code and the top of the fine range for ten periods each
DCO_SWEEP_PERIODS=10 DCO_SWEEP_ONE_STEP=1 DCO_SWEEP_LOADS=flops bash "$SWEEP" dco_point.txt "$band6 $fine6" "$band6 959" "$band6 1023"

# Fine LSB over the top 64 codes, where it is largest
awk -v band="$band6" '$1 == band && $2 == 959 {low = $3} $1 == band && $2 == 1023 {high = $3}
    END {
        if (!low || !high) { print "error: no fine points for the LSB" > "/dev/stderr"; exit 1 }
        printf "fine_lsb_max_mhz = %.4f\n", (high - low) / 64 * 1e-6
    }' dco_point.txt

# DCO and output buffer power near 6 GHz
awk -v band="$band6" -v fine="$fine6" '$1 == band && $2 == fine {
        printf "power_mw = %.4f\noutbuf_power_mw = %.4f\n", $3 * 1e3, $4 * 1e3; found = 1
    } END { if (!found) exit 1 }' dco_point.txt.power
awk -v band="$band6" -v fine="$fine6" '$1 == band && $2 == fine {printf "power_freq_ghz = %.4f\n", $3 * 1e-9; found = 1}
    END { if (!found) exit 1 }' dco_point.txt

# Edges and duty at the far end of the spine, after the code has settled
read -r from to < <(awk -v band="$band6" -v fine="$fine6" '$3 == band && $4 == fine {printf "%.6e %.6e\n", $1 + 0.3 * ($2 - $1), $2; exit}' dco_point.txt.g0.segs)
[ -n "${to:-}" ] || { echo "error: no segment for band $band6 fine $fine6" >&2; exit 1; }
low=$(awk -v v="$VDD" 'BEGIN {printf "%.5f", 0.2 * v}')
mid=$(awk -v v="$VDD" 'BEGIN {printf "%.5f", 0.5 * v}')
high=$(awk -v v="$VDD" 'BEGIN {printf "%.5f", 0.8 * v}')
far_edges() { "$MEAS" edges --file dco_point.txt.g0.dat --signal far --from "$from" --to "$to" "$@"; }
far_edges --level "$low" > far_rise_low.txt
far_edges --level "$high" > far_rise_high.txt
far_edges --level "$high" --fall > far_fall_high.txt
far_edges --level "$low" --fall > far_fall_low.txt
far_edges --level "$mid" > far_rise_mid.txt
far_edges --level "$mid" --fall > far_fall_mid.txt

# Pair each crossing with the next one of the other level
slowest_edge() {
    awk 'NR == FNR {second[++n] = $1; next}
        {
            while (k < n && second[k + 1] <= $1) k++
            if (k < n) { d = second[k + 1] - $1; if (d > worst) worst = d; count++ }
        }
        END { if (count < 3) exit 1; printf "%.6e\n", worst }' "$2" "$1"
}
rise=$(slowest_edge far_rise_low.txt far_rise_high.txt)
fall=$(slowest_edge far_fall_high.txt far_fall_low.txt)
awk -v r="$rise" -v f="$fall" 'BEGIN {printf "outbuf_edge_ps = %.3f\n", (r > f ? r : f) * 1e12}'

# Duty from whole periods between rising mid-level crossings
awk 'NR == FNR {fall[++n] = $1; next}
    {
        rise[++m] = $1
    }
    END {
        k = 0
        for (i = 1; i < m; i++) {
            while (k < n && fall[k + 1] <= rise[i]) k++
            if (k < n && fall[k + 1] < rise[i + 1]) { high += fall[k + 1] - rise[i]; period += rise[i + 1] - rise[i]; count++ }
        }
        if (count < 3) { print "error: too few far-end periods for the duty" > "/dev/stderr"; exit 1 }
        printf "outbuf_duty_pct = %.3f\n", 100 * high / period
    }' far_fall_mid.txt far_rise_mid.txt


# Band whose mid-scale frequency lies nearest a target, the period taken as
# linear in the fine code between the band's ends
#   nearest_band HZ
nearest_band() {
    awk -v target="$1" '
        {
            mid = 1 / (1 / $2 + (1 / $3 - 1 / $2) * 512 / 1023)
            distance = target > mid ? target / mid : mid / target
            if (!found || distance < best) { best = distance; band = $1; period = 1 / mid; found = 1 }
        }
        END {
            if (!found) exit 1
            printf "%d %.6e\n", band, period
        }' dco_overlap.txt
}

# Line fit of edge time against edge number over a window, for awk programs
# that hold the edge times in edge[1..edges]. It sets fit_count, fit_period,
# fit_start (the time of edge 0 on the line) and fit_halves_ppm (second half's
# frequency against the first's), and returns an error text or "".
FIT_AWK='
function fit(from, to, least, halves_limit,    i, n, first, sum_x, sum_t, mean_x, mean_t, sxx, sxt, r, sq, k, m, lo, hi, period_half) {
    n = 0
    for (i = 1; i <= edges; i++) if (edge[i] >= from && edge[i] < to) { if (!n) first = i; n++ }
    if (n < least) return sprintf("%d edges from %.4g to %.4g s, fewer than %d", n, from, to, least)
    for (k = 0; k < 2; k++) {
        lo = k ? first + n - int(n / 2) : first
        hi = k ? first + n - 1 : first + int(n / 2) - 1
        m = hi - lo + 1; sum_x = 0; sum_t = 0; sxx = 0; sxt = 0
        for (i = lo; i <= hi; i++) { sum_x += i; sum_t += edge[i] }
        mean_x = sum_x / m; mean_t = sum_t / m
        for (i = lo; i <= hi; i++) { sxx += (i - mean_x) ^ 2; sxt += (i - mean_x) * (edge[i] - mean_t) }
        period_half[k] = sxt / sxx
    }
    sum_x = 0; sum_t = 0; sxx = 0; sxt = 0
    for (i = first; i < first + n; i++) { sum_x += i; sum_t += edge[i] }
    mean_x = sum_x / n; mean_t = sum_t / n
    for (i = first; i < first + n; i++) { sxx += (i - mean_x) ^ 2; sxt += (i - mean_x) * (edge[i] - mean_t) }
    fit_count = n
    fit_period = sxt / sxx
    fit_start = mean_t - fit_period * mean_x
    sq = 0
    for (i = first; i < first + n; i++) {
        r = edge[i] - fit_start - fit_period * i; sq += r * r
        if (i > first && (edge[i] - edge[i - 1] < 0.9 * fit_period || edge[i] - edge[i - 1] > 1.1 * fit_period))
            return sprintf("the edge at %.6g s breaks the period of %.4g s", edge[i], fit_period)
    }
    fit_residual = sqrt(sq / n)
    fit_halves_ppm = 1e6 * (period_half[0] / period_half[1] - 1)
    # Numerical noise leaves at most about 5 fs on a settled line
    if (fit_residual > 20e-15)
        return sprintf("edges from %.4g to %.4g s stray %.3g s from a line", from, to, fit_residual)
    if (fit_halves_ppm > halves_limit || -fit_halves_ppm > halves_limit)
        return sprintf("the window from %.4g to %.4g s is not settled, its halves differ by %.2f ppm", from, to, fit_halves_ppm)
    return ""
}

# Fail on any missing or extra edge from one time to another
function check_periods(from, to,    i, n, sum, mean, d) {
    n = 0; sum = 0
    for (i = 2; i <= edges; i++) if (edge[i - 1] >= from && edge[i] < to) { sum += edge[i] - edge[i - 1]; n++ }
    if (n < 3) return "too few edges to check the periods"
    mean = sum / n
    for (i = 2; i <= edges; i++) {
        if (edge[i - 1] < from || edge[i] >= to) continue
        d = edge[i] - edge[i - 1]
        if (d < 0.8 * mean || d > 1.2 * mean) return sprintf("a period of %.4g s at %.6g s against %.4g s", d, edge[i], mean)
    }
    return ""
}
'

# Leave the drift run out where DCO_DRIFT=0, and at the hot end
#   No row reads the drift and the run is the bench's longest. The doubled-wire
#   configuration leaves it out, and the main one runs it at -40 C alone, because it was
#   under 0.1 ppm at both ends of every corner (clean-clone CI run of a6e815e).
drift=${DCO_DRIFT:-1}
case "$drift" in 0|1) ;; *) echo "error: DCO_DRIFT takes 0 or 1, not $drift" >&2; exit 2 ;; esac
if [ "$drift" = 1 ] && awk -v t="${SIGNOFF_TEMP:?}" 'BEGIN {exit !(t > 25)}'; then
    echo "dco: drift run left out at $SIGNOFF_TEMP C, it runs at the cold end" >&2
    drift=0
fi

if [ "$drift" = 1 ]; then
    # Drift after a start from zero supply, at the band nearest 4.0 GHz with fine
    # at mid-scale, as the loop deck starts at N = 16
    read -r drift_band drift_period < <(nearest_band 4.0e9) || { echo "error: no band found near 4 GHz" >&2; exit 1; }
    echo "dco: drift run on band $drift_band fine 512 from zero supply" >&2
    awk -v band="$drift_band" 'BEGIN {
            for (k = 0; k < 7; k++) printf ".param band_bit%d = %d\n", k, int(band / 2 ^ k) % 2
            for (k = 0; k < 10; k++) printf ".param fine_bit%d = %d\n", k, int(512 / 2 ^ k) % 2
        }' > dco_drift_code.inc
    drift_step=$(awk -v p="$drift_period" 'BEGIN {printf "%.4e", p / 100}')
    fill "$ROOT/benches/dco_drift.sp" dco_drift.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
        CODE=dco_drift_code.inc STEP="$drift_step" STOP=130.5e-9 DATA=dco_drift.dat
    run_deck dco_drift.sp dco_drift.log
    "$MEAS" edges --file dco_drift.dat --signal tdc --level "$mid" > dco_drift.edges

    # Frequency from a line fit over 10 to 30 ns, once the supply network has rung
    # down from the ramp, and again over 110 to 130 ns. The supply's mean must
    # agree within 2 uV between the two windows (a few ppm of frequency), and the
    # first window's halves within 10 ppm.
    awk "$FIT_AWK"'
        NR == FNR { edge[++edges] = $1; next }
        FNR > 1 && $1 >= 10e-9 && $1 < 30e-9 { supply_start += $3; count_start++ }
        FNR > 1 && $1 >= 110e-9 && $1 < 130e-9 { supply_end += $3; count_end++ }
        END {
            problem = check_periods(10e-9, 130e-9)
            if (problem == "") { problem = fit(10e-9, 30e-9, 30, 10); start = fit_period }
            if (problem == "") { problem = fit(110e-9, 130e-9, 30, 1e6); end = fit_period }
            if (problem == "" && !(count_start && count_end)) problem = "no supply samples in a window"
            if (problem == "" && (supply_end / count_end - supply_start / count_start) ^ 2 > (2e-6) ^ 2)
                problem = sprintf("the supply moved %.2f uV between the windows", 1e6 * (supply_end / count_end - supply_start / count_start))
            if (problem != "") { print "error: drift run: " problem > "/dev/stderr"; exit 1 }
            printf "drift_band = %d\ndrift_freq_ghz = %.6f\ndrift_100ns_ppm = %.3f\n", band, 1e-9 / start, 1e6 * (start / end - 1)
        }' band="$drift_band" dco_drift.edges dco_drift.dat
else
    echo "dco: drift run left out (DCO_DRIFT=0)" >&2
fi

# Fine steps and phase kicks on the band whose mid-scale frequency lies
# nearest 6.0 GHz. Four rounds each change the code 510 to 511 to 512 to 511 to
# 510, one change every 28 periods, and each round lands a quarter period later
# in the cycle, since the kick depends on where in the cycle the code moves.
read -r kick_band kick_period < <(nearest_band 6.0e9) || { echo "error: no band found near 6 GHz" >&2; exit 1; }
echo "dco: fine steps and carries on band $kick_band from 510 to 512" >&2
awk -v band="$kick_band" 'BEGIN { for (k = 0; k < 7; k++) printf ".param band_bit%d = %d\n", k, int(band / 2 ^ k) % 2 }' > dco_kick_code.inc
awk -v period="$kick_period" 'BEGIN {
        split("511 512 511 510", next_code, " ")
        code = 510
        for (round = 0; round < 4; round++)
            for (k = 1; k <= 4; k++) {
                change = 2e-9 + (4 * round + k) * 28 * period + round * period / 4
                printf "%.6e %d %d\n", change, code, next_code[k]
                code = next_code[k]
            }
    }' > dco_kick.changes
kick_stop=$(awk -v p="$kick_period" 'END {printf "%.6e", $1 + 29 * p}' dco_kick.changes)
kick_step=$(awk -v p="$kick_period" 'BEGIN {printf "%.4e", p / 200}')

# Write each fine bit's source as a list of PWL points with 30 ps edges
fine_fields=()
for bit in $(seq 0 9); do
    points=$(awk -v bit="$bit" '
        function level(code) { return int(code / 2 ^ bit) % 2 ? "{vdd}" : "0" }
        NR == 1 { line = "0 " level($2) }
        level($3) != level($2) { line = line sprintf(" %.6e %s %.6e %s", $1, level($2), $1 + 30e-12, level($3)) }
        END { print line }' dco_kick.changes)
    fine_fields+=("FINE$bit=$points")
done
fill "$ROOT/benches/dco_kick.sp" dco_kick.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
    CODE=dco_kick_code.inc STEP="$kick_step" STOP="$kick_stop" DATA=dco_kick.dat "${fine_fields[@]}"
run_deck dco_kick.sp dco_kick.log
"$MEAS" edges --file dco_kick.dat --signal tdc --level "$mid" > dco_kick.edges

# Fit lines to the 24 periods before each change and to the 24 that follow
# its first four. The kick is the after-line's time less the before-line's at
# the middle of the source edge. Each window's halves must agree within 20 ppm,
# a tenth of a fine step. Each change goes to dco_kick.txt as: time, codes,
# step in MHz, kick in ps.
awk "$FIT_AWK"'
    NR == FNR { edge[++edges] = $1; next }
    {
        change[++changes] = $1; from[changes] = $2; to[changes] = $3
    }
    END {
        problem = check_periods(change[1] - 24.5 * period, change[changes] + 27.5 * period)
        for (c = 1; c <= changes && problem == ""; c++) {
            problem = fit(change[c] - 24.5 * period, change[c], 20, 20)
            if (problem != "") break
            before_period = fit_period; before_start = fit_start
            if (c == 1) first_period = fit_period
            problem = fit(change[c] + 3.5 * period, change[c] + 27.5 * period, 20, 20)
            if (problem != "") break
            middle = change[c] + 15e-12
            index_at_change = (middle - before_start) / before_period
            kick = fit_start + fit_period * index_at_change - middle
            step = 1 / fit_period - 1 / before_period
            printf "%.6e %d %d %.5f %.5f\n", change[c], from[c], to[c], step * 1e-6, kick * 1e12 > "dco_kick.txt"
            if (from[c] + to[c] == 1021) {
                sign = to[c] > from[c] ? 1 : -1
                step_sum += sign * step; step_count++
                if (kick ^ 2 > step_kick ^ 2) step_kick = kick
            } else {
                if (to[c] > from[c]) { carry_sum += step; carry_count++; if (step <= 0) backwards = 1 }
                else if (step >= 0) backwards = 1
                if (kick ^ 2 > carry_kick ^ 2) carry_kick = kick
            }
        }
        if (problem == "" && !(step_count == 8 && carry_count == 4)) problem = "changes are missing"
        if (problem != "") { print "error: fine step run: " problem > "/dev/stderr"; exit 1 }
        printf "kick_band = %d\nkick_freq_ghz = %.4f\n", band, 1e-9 / first_period
        printf "fine_step_mhz = %.4f\nfine_carry_step_mhz = %.4f\nfine_carry_monotonic = %d\n",
            step_sum / step_count * 1e-6, carry_sum / carry_count * 1e-6, backwards ? 0 : 1
        printf "fine_step_kick_ps = %.4f\nfine_carry_kick_ps = %.4f\n",
            (step_kick < 0 ? -step_kick : step_kick) * 1e12, (carry_kick < 0 ? -carry_kick : carry_kick) * 1e12
    }' band="$kick_band" period="$kick_period" dco_kick.edges dco_kick.changes
