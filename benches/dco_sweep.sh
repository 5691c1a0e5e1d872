#!/usr/bin/env bash
# DCO frequency at chosen codes
ROOT=${ROOT:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)}
source "$ROOT/benches/lib.sh"

[ $# -ge 2 ] || { echo "usage: dco_sweep.sh OUTFILE \"band fine\" ..." >&2; exit 2; }
out=$1
shift
points=("$@")

VDD=$SIGNOFF_VDD
HALF=$(awk -v v="$VDD" 'BEGIN {printf "%.5f", v / 2}')
PERIODS=${DCO_SWEEP_PERIODS:-3}
LOADS=${DCO_SWEEP_LOADS:-caps}

# Check the requested codes
for point in "${points[@]}"; do
    read -r band fine extra <<< "$point"
    if ! [[ "$band" =~ ^[0-9]+$ && "$fine" =~ ^[0-9]+$ && -z "${extra:-}" ]] \
        || [ "$band" -gt 127 ] || [ "$fine" -gt 1023 ]; then
        echo "error: bad code pair '$point'" >&2
        exit 2
    fi
done

# Write one PWL source per code bit, switching at each segment start
#   code_sources NAME BITS COLUMN SEGS
code_sources() {
    awk -v name="$1" -v nbits="$2" -v col="$3" '
        { start[NR] = $1; code[NR] = $col }
        END {
            for (b = 0; b < nbits; b++) {
                old = int(code[1] / 2 ^ b) % 2
                line = sprintf("V%s%d %s%d_src 0 pwl(0 %s", name, b, name, b, old ? "{vdd}" : "0")
                for (s = 2; s <= NR; s++) {
                    bit = int(code[s] / 2 ^ b) % 2
                    if (bit == old) continue
                    line = line sprintf("\n+ %.6e %s %.6e %s", start[s], old ? "{vdd}" : "0", start[s] + 30e-12, bit ? "{vdd}" : "0")
                    old = bit
                }
                printf "%s)\nR%s%d %s%d_src %s%d 100\n", line, name, b, name, b, name, b
            }
        }' "$4"
}

# Write a deck that steps the codes segment by segment
#   write_deck DECK SEGS DATA TSTEP  (SEGS rows: start stop band fine order, times in s)
write_deck() {
    local deck=$1 segs=$2 data=$3 tstep=$4
    local stop
    stop=$(awk 'END {printf "%.6e", $2}' "$segs")
    {
        echo "* DCO code sweep"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".options method=trap"
        echo
        echo "* Separate supplies for the DCO, the output buffer and the loads"
        echo "Vdco vdd_dco 0 {vdd}"
        echo "Vbuf vdd_buf 0 {vdd}"
        echo "Vload vdd_load 0 {vdd}"
        echo
        echo "* Enable, then the code bits through 100 ohm with 30 ps edges"
        echo "Ven en_src 0 pwl(0 0 100p 0 130p {vdd})"
        echo "Ren en_src en 100"
        code_sources band 7 3 "$segs"
        code_sources fine 10 4 "$segs"
        echo
        echo "Xdco en band0 band1 band2 band3 band4 band5 band6 fine0 fine1 fine2 fine3 fine4 fine5 fine6"
        echo "+ fine7 fine8 fine9 dco_out dco_tdc dco_div vdd_dco 0 dco"
        echo
        echo "* Output buffer into the 1 mm spine"
        echo "Xbuf dco_out clk_near vdd_buf 0 output_buffer"
        echo "Cnear clk_near 0 {100f*cfac}"
        echo "Rspine clk_near clk_far {50*rfac}"
        echo "Cfar clk_far 0 {100f*cfac}"
        echo
        if [ "$LOADS" = flops ]; then
            echo "* TDC retiming flop clock, with 2.5 fF for the sign flop input and the route"
            echo "Xretime dco_tdc vdd_load 0 stop stopn vdd_load 0 sense_amp_flop"
            echo "Croute dco_tdc 0 {2.5f*cfac}"
            echo
            echo "* Divider input flop, toggling, with 0.5 fF of route"
            echo "Xdiv dco_div div_q vdd_load div_q vdd_load 0 tspc_flop"
            echo "Cdiv dco_div 0 {0.5f*cfac}"
        else
            echo "* TDC and divider loads as capacitors"
            echo "Croute dco_tdc 0 {3f*cfac}"
            echo "Cdiv dco_div 0 {1f*cfac}"
        fi
        echo
        echo ".control"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "set numdgt=15"
        echo "* Start from zero because the operating point fails with the flops at -40 C"
        echo "tran $tstep $stop 0 $tstep uic"
        echo "let tdc = v(dco_tdc)"
        echo "let far = v(clk_far)"
        echo "let qdco = -integ(i(vdco))"
        echo "let qbuf = -integ(i(vbuf))"
        echo "wrdata $data tdc far qdco qbuf"
        echo "let tend = time[length(time) - 1]"
        echo "if tend > $stop * 0.9999"
        echo "  echo \"reached = 1\""
        echo "end"
        echo ".endc"
        echo ".end"
    } > "$deck"
}

# Estimate each point's period from the probe and sort the points into groups
# whose periods lie within a factor of two, so that each group gets its own step
#   plan_points MODEL "band fine" ...  (prints: group index band fine period)
plan_points() {
    local model=$1
    shift
    printf '%s\n' "$@" | awk -v model="$model" -v single="${DCO_SWEEP_ONE_STEP:-0}" '
        BEGIN {
            while ((getline line < model) > 0) {
                split(line, f, " ")
                n++; mb[n] = f[1]; m0[n] = f[2]; m1[n] = f[3]
            }
        }
        {
            band = $1; fine = $2
            for (i = 1; i < n - 1 && band > mb[i + 1]; i++) ;
            w = (band - mb[i]) / (mb[i + 1] - mb[i])
            p0 = m0[i] + w * (m0[i + 1] - m0[i])
            p1 = m1[i] + w * (m1[i + 1] - m1[i])
            period[NR] = p0 + (p1 - p0) * fine / 1023
            code[NR] = band " " fine
            if (NR == 1 || period[NR] < fastest) fastest = period[NR]
        }
        END {
            for (k = 1; k <= NR; k++) {
                group = single ? 0 : int(log(period[k] / fastest) / log(2))
                printf "%d %d %s %.6e\n", group, k, code[k], period[k]
            }
        }'
}

# Lay out one group as back-to-back segments
#   write_segments PLAN GROUP SEGS  (SEGS rows: start stop band fine index)
#   The first segment starts at 1.5 ns. The ring starts from zero with its closed band plates
#   at 0 V, and runs fast for about the first nanosecond while they charge through their
#   switches; a group that started at 0.3 ns on band 61 read 10 % fast at ss and -40 C.
write_segments() {
    awk -v group="$2" -v periods="$PERIODS" '
        BEGIN { t = 1.5e-9 }
        $1 == group {
            length_s = 60e-12 + (periods + 0.2) * $5 * 1.08
            printf "%.6e %.6e %d %d %d\n", t, t + length_s, $3, $4, $2
            t += length_s
        }' "$1" > "$3"
}

# Measure frequency, DCO power and buffer power per segment from the waveform
#   measure SEGS DATA OUT  (appends rows: index band fine freq_hz dco_w outbuf_w)
measure() {
    local segs=$1 data=$2 result=$3
    "$MEAS" edges --file "$data" --signal tdc --level "$HALF" > "$data.edges"
    awk -v vdd="$VDD" -v edgefile="$data.edges" -v segfile="$segs" -v result="$result" '
        BEGIN {
            while ((getline e < edgefile) > 0) edge[++ne] = e
            k = 1
            while ((getline line < segfile) > 0) {
                split(line, f, " ")
                ns++; band[ns] = f[3]; fine[ns] = f[4]; order[ns] = f[5]
                # Skip 60 ps for the code edge, then one period for the ring to settle
                while (k <= ne && edge[k] <= f[1] + 60e-12) k++
                first = 0; last = 0; count = 0
                for (j = k + 1; j <= ne && edge[j] < f[2]; j++) {
                    if (!first) first = edge[j]
                    last = edge[j]; count++
                }
                if (count < 2) {
                    printf "error: band %d fine %d gave %d usable edges\n", f[3], f[4], count > "/dev/stderr"
                    bad = 1
                }
                t1[ns] = first; t2[ns] = last; cycles[ns] = count - 1
            }
            if (bad) exit 1
        }
        NR == 1 { for (c = 1; c <= NF; c++) col[$c] = c; sa = 1; sb = 1; next }
        {
            # Interpolate the DCO charge at each window end
            t = $1; q = $(col["qdco"]); r = $(col["qbuf"])
            while (NR > 2 && sa <= ns && t >= t1[sa]) {
                w = (t1[sa] - tprev) / (t - tprev)
                qa[sa] = qprev + (q - qprev) * w; ra[sa] = rprev + (r - rprev) * w; sa++
            }
            while (NR > 2 && sb <= ns && t >= t2[sb]) {
                w = (t2[sb] - tprev) / (t - tprev)
                qb[sb] = qprev + (q - qprev) * w; rb[sb] = rprev + (r - rprev) * w; sb++
            }
            tprev = t; qprev = q; rprev = r
        }
        END {
            if (bad) exit 1
            for (s = 1; s <= ns; s++) {
                if (!(s in qa) || !(s in qb)) { print "error: no charge data for a segment" > "/dev/stderr"; exit 1 }
                span = t2[s] - t1[s]
                printf "%d %d %d %.6e %.6e %.6e\n", order[s], band[s], fine[s], cycles[s] / span,
                    vdd * (qb[s] - qa[s]) / span, vdd * (rb[s] - ra[s]) / span >> result
            }
        }' "$data"
}

# Probe the band ends for the period model, with room for 3 periods at ss
echo "dco_sweep: probing the band ends" >&2
printf '%s\n' "0 0 0.8" "0 1023 0.8" "64 0 1.6" "64 1023 1.6" "127 0 2.8" "127 1023 2.8" |
    awk 'BEGIN {t = 0.3e-9} {printf "%.6e %.6e %d %d %d\n", t, t + $3 * 1e-9, $1, $2, NR; t += $3 * 1e-9}' > dco_probe.segs
write_deck dco_probe.sp dco_probe.segs dco_probe.dat 3p
run_deck dco_probe.sp dco_probe.log
rm -f dco_probe.txt
measure dco_probe.segs dco_probe.dat dco_probe.txt
awk '{period[$2, $3] = 1 / $4} END {
        for (b = 0; b <= 127; b++) if ((b, 0) in period) printf "%d %.6e %.6e\n", b, period[b, 0], period[b, 1023]
     }' dco_probe.txt > dco_probe.model

# Sweep each group in one transient, 40 steps in its fastest period. The step
# stays at or below 5 ps (4 ps with the load flops), since Newton fails on the
# ring and on the flops' regeneration at 10 ps steps.
plan_points dco_probe.model "${points[@]}" > "$out.plan"
rm -f "$out.rows"
for group in $(cut -d' ' -f1 "$out.plan" | sort -un); do
    base=$out.g$group
    write_segments "$out.plan" "$group" "$base.segs"
    tstep=$(awk -v g="$group" -v cap="$([ "$LOADS" = flops ] && echo 4 || echo 5)" '$1 == g {if (!p || $5 < p) p = $5} END {s = p / 40 * 1e12; printf "%.2fp", s < cap ? s : cap}' "$out.plan")
    echo "dco_sweep: $(wc -l < "$base.segs") codes, step $tstep" >&2
    write_deck "$base.sp" "$base.segs" "$base.dat" "$tstep"
    run_deck "$base.sp" "$base.log"
    measure "$base.segs" "$base.dat" "$out.rows"
done

# Write "band fine freq_hz" to OUTFILE and "band fine dco_w outbuf_w" to OUTFILE.power,
# in the order requested
sort -n "$out.rows" | awk -v out="$out" '{
        printf "%d %d %.6e\n", $2, $3, $4 > out
        printf "%d %d %.6e %.6e\n", $2, $3, $5, $6 > out ".power"
    }'
echo "dco_sweep: wrote $(wc -l < "$out") rows to $out" >&2
