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
