#!/usr/bin/env bash
# Phase noise and edge jitter estimates
ROOT=${ROOT:-$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)}
source "$ROOT/benches/lib.sh"

VDD=${SIGNOFF_VDD:?}
CORNER=${SIGNOFF_CORNER:-tt}
SWEEP=$ROOT/benches/dco_sweep.sh
MID=$(awk -v v="$VDD" 'BEGIN {printf "%.5f", v / 2}')
TARGET=6.0e9
KICKS=${NOISE_KICKS:-24}
SPACING=4
KICK_CHARGE=1.5e-15
FSTART=1e4
FSTOP=1e10
PER_DECADE=10
LINE_STAGES="1 2 25 26 51 52"


# Find the band nearest 6 GHz at mid fine
echo "noise: searching bands for $(awk -v f=$TARGET 'BEGIN {print f / 1e9}') GHz" >&2
points=()
for band in 0 8 16 24 32 40 48 56; do points+=("$band 512"); done
bash "$SWEEP" noise_bands.txt "${points[@]}"
band=$(awk -v target=$TARGET '
    { b[NR] = $1; f[NR] = $3 }
    END {
        for (i = 1; i < NR; i++)
            if (f[i] >= target && f[i + 1] < target) {
                w = log(f[i] / target) / log(f[i] / f[i + 1])
                printf "%d\n", b[i] + w * (b[i + 1] - b[i]) + 0.5
                exit
            }
        exit 1
    }' noise_bands.txt) || { echo "error: no band brackets 6 GHz" >&2; exit 1; }

# Take the fine code for 6 GHz, stepping the band if 6 GHz lies outside its fine range
fine=
for attempt in 1 2 3 4; do
    DCO_SWEEP_PERIODS=6 DCO_SWEEP_ONE_STEP=1 DCO_SWEEP_LOADS=flops bash "$SWEEP" noise_fine.txt "$band 0" "$band 1023"
    read -r low high < <(awk '{f[NR] = $3} END {print f[1], f[2]}' noise_fine.txt)
    direction=$(awk -v lo="$low" -v hi="$high" -v t=$TARGET 'BEGIN {print (t < lo) ? 1 : (t > hi ? -1 : 0)}')
    if [ "$direction" = 0 ]; then
        fine=$(awk -v lo="$low" -v hi="$high" -v t=$TARGET 'BEGIN {
            printf "%d\n", 1023 * (1 / lo - 1 / t) / (1 / lo - 1 / hi) + 0.5 }')
        break
    fi
    band=$((band + direction))
    [ "$band" -ge 0 ] && [ "$band" -le 127 ] || break
done
[ -n "$fine" ] || { echo "error: no code reaches 6 GHz" >&2; exit 1; }
echo "noise: band $band fine $fine" >&2

# Size the kick runs
#   200 steps a period, 2 ns to start the ring, then one kick every SPACING periods.
period=$(awk -v t=$TARGET 'BEGIN {printf "%.6e", 1 / t}')
step=$(awk -v p="$period" 'BEGIN {printf "%.4e", p / 200}')
stop=$(awk -v p="$period" -v k="$KICKS" -v m=$SPACING 'BEGIN {printf "%.6e", 2e-9 + (k * m + 4) * p * 1.1}')
kick_run() {
    fill "$ROOT/benches/noise_dco_kick.sp" "noise_kick_$1.sp" HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
        CODE=noise_code.inc KICK_NODE="$2" KICK_PWL="$3" STEP="$step" STOP="$stop" DATA="noise_kick_$1.dat"
    run_deck "noise_kick_$1.sp" "noise_kick_$1.log"
    "$MEAS" edges --file "noise_kick_$1.dat" --signal n1 --level "$MID" --from 1.5e-9 > "noise_kick_$1.edges"
}

# Run the ring without kicks, trimming fine until it runs within 0.3% of 6 GHz
#   The first fine code comes from a straight line in period between the band's
#   fine ends, from a deck with a coarser step, so it can miss by a few codes.
for attempt in 1 2 3; do
    # Write the code bits as parameters
    awk -v band="$band" -v fine="$fine" 'BEGIN {
        for (k = 0; k < 7; k++) printf ".param band_bit%d = %d\n", k, int(band / 2 ^ k) % 2
        for (k = 0; k < 10; k++) printf ".param fine_bit%d = %d\n", k, int(fine / 2 ^ k) % 2
    }' > noise_code.inc

    echo "noise: free-running ring at band $band fine $fine" >&2
    kick_run reference xdco.n1 "0 0 1e-6 0"
    read -r freq count < <(awk 'NR == 3 {first = $1} {last = $1; n++}
        END { if (n < 20) exit 1; printf "%.6e %d\n", (n - 3) / (last - first), n }' noise_kick_reference.edges) \
        || { echo "error: too few ring edges in the reference run" >&2; exit 1; }
    echo "noise: ring at $(awk -v f="$freq" 'BEGIN {printf "%.4f", f / 1e9}') GHz" >&2
    close=$(awk -v f="$freq" -v t=$TARGET 'BEGIN {print (f / t - 1) ^ 2 < 0.003 ^ 2}')
    [ "$close" = 1 ] && break
    [ "$attempt" -lt 3 ] || { echo "error: fine does not reach 6 GHz within 0.3%" >&2; exit 1; }
    fine=$(awk -v fine="$fine" -v f="$freq" -v t=$TARGET -v lo="$low" -v hi="$high" 'BEGIN {
        fine += (1 / f - 1 / t) / ((1 / lo - 1 / hi) / 1023)
        printf "%d\n", fine < 0 ? 0 : (fine > 1023 ? 1023 : fine + 0.5) }')
done

# Place one kick every SPACING periods, each a further 1/KICKS of a period late
#   Each pulse is a 1.5 ps trapezoid whose centre sits at the kick time.
awk -v k="$KICKS" -v m=$SPACING -v f="$freq" 'BEGIN {p = 1 / f} {e[NR] = $1}
    END {
        for (i = 0; i < k; i++) {
            base = 3 + i * m
            if (base + m > NR) { print "error: the reference run is too short for the kicks" > "/dev/stderr"; exit 1 }
            printf "%d %.6f %.9e %d\n", i, (i + 0.5) / k, e[base] + (i + 0.5) / k * p, base
        }
    }' noise_kick_reference.edges > noise_kicks.txt
pwl=$(awk -v q=$KICK_CHARGE 'BEGIN {amp = q / 1.5e-12}
    {printf " %.6e 0 %.6e %.6e %.6e %.6e %.6e 0", $3 - 1e-12, $3 - 0.5e-12, amp, $3 + 0.5e-12, amp, $3 + 1e-12}' noise_kicks.txt)

# Kick each ring node in turn
for node in 1 2 3; do
    echo "noise: $KICKS kicks into n$node" >&2
    kick_run "n$node" "xdco.n$node" "0 0$pwl"
done

# Phase step of each kick, from edge shifts against the reference
#   The shift is read one period before the next kick, at least 2.5 periods after
#   this one, and the shift before the kick is taken off.
for node in 1 2 3; do
    awk -v m=$SPACING -v f="$freq" -v q=$KICK_CHARGE '
        FILENAME == ARGV[1] { ref[FNR] = $1; nr = FNR; next }
        FILENAME == ARGV[2] { kick[FNR] = $1; nk = FNR; next }
        {
            before = $4 - 1; after = $4 + m - 1
            if (after > nr || after > nk) { print "error: kicked run lost edges" > "/dev/stderr"; exit 1 }
            shift = (kick[after] - ref[after]) - (kick[before] - ref[before])
            printf "%d %.6f %.6e %.6e\n", $1, $2, shift, -2 * 3.14159265358979 * shift * f / q
        }' noise_kick_reference.edges "noise_kick_n$node.edges" noise_kicks.txt > "noise_isf_n$node.txt"
    [ "$(wc -l < "noise_isf_n$node.txt")" -eq "$KICKS" ] || { echo "error: ISF of n$node is incomplete" >&2; exit 1; }
done

# Sample the ring nodes at each kick time for the bias points
awk 'FILENAME == ARGV[1] { t[FNR] = $3; nt = FNR; next }
    FNR == 1 { for (c = 1; c <= NF; c++) col[$c] = c; k = 1; next }
    {
        while (k <= nt && $1 >= t[k]) {
            w = (t[k] - tp) / ($1 - tp)
            printf "%.6f %.6f %.6f\n", a + w * ($(col["n1"]) - a), b + w * ($(col["n2"]) - b), c + w * ($(col["n3"]) - c)
            k++
        }
        tp = $1; a = $(col["n1"]); b = $(col["n2"]); c = $(col["n3"])
    }
    END { if (k <= nt) exit 1 }' noise_kicks.txt noise_kick_reference.dat > noise_bias_points.txt \
    || { echo "error: bias points missing" >&2; exit 1; }

# Device noise and capacitance of each ring node at each bias point
echo "noise: device noise at $KICKS points of the cycle" >&2
rm -f noise_dco_bias.txt.*
fill "$ROOT/benches/noise_dco_bias.sp" noise_dco_bias.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
    CODE=noise_code.inc DATA=noise_dco_bias.txt PER_DECADE=$PER_DECADE FSTART=$FSTART FSTOP=$FSTOP \
    HOLD1="$(cut -d' ' -f1 noise_bias_points.txt | tr '\n' ' ')" \
    HOLD2="$(cut -d' ' -f2 noise_bias_points.txt | tr '\n' ' ')" \
    HOLD3="$(cut -d' ' -f3 noise_bias_points.txt | tr '\n' ' ')"
run_deck noise_dco_bias.sp noise_dco_bias.log

# Combine the ISF with the device noise
#   White noise is weighted by the ISF squared over the cycle. Flicker is weighted
#   by the ISF's mean over the cycle, taken apart for the pull-down and pull-up
#   halves because the n and p devices are independent sources.
awk -v k="$KICKS" -v vdd="$VDD" -v f="$freq" -v mid="$MID" '
    function spectra(file, node,    line, n, point, fields) {
        point = 0
        while ((getline line < file) > 0) {
            n = split(line, fields, " ")
            if (fields[1] == "frequency") { point++; j = 0; continue }
            if (n != 2) { print "error: bad line in " file > "/dev/stderr"; exit 1 }
            j++; freq[j] = fields[1]; density[node, point, j] = fields[2]; nf = j
        }
        if (point != k) { print "error: " file " holds " point " of " k " points" > "/dev/stderr"; exit 1 }
    }
    BEGIN {
        pi = 3.14159265358979
        for (i = 1; i <= 3; i++) {
            file = "noise_isf_n" i ".txt"; p = 0
            while ((getline line < file) > 0) { split(line, x, " "); g[i, ++p] = x[4] }
            spectra("noise_dco_bias.txt." i, i)
            file = "noise_dco_bias.txt.c" i; p = 0; sum = 0
            while ((getline line < file) > 0) { split(line, x, " "); if (x[1] == "frequency") continue; sum += (x[2] < 0 ? -x[2] : x[2]); p++ }
            if (p != k) { print "error: missing capacitances of n" i > "/dev/stderr"; exit 1 }
            qmax[i] = vdd * sum / k
        }
        p = 0
        while ((getline line < "noise_bias_points.txt") > 0) {
            split(line, x, " "); p++
            # n1 is driven from n3, n2 from n1, n3 from n2
            pull_down[1, p] = x[3] > mid; pull_down[2, p] = x[1] > mid; pull_down[3, p] = x[2] > mid
        }

        # White reference at the grid point nearest 1 GHz
        for (j = 1; j <= nf; j++) if (!white_j || (freq[j] - 1e9) ^ 2 < (freq[white_j] - 1e9) ^ 2) white_j = j
        white = 0
        for (i = 1; i <= 3; i++) {
            rms = 0; dc = 0
            for (p = 1; p <= k; p++) {
                gamma = g[i, p] * qmax[i]; rms += gamma ^ 2; dc += gamma
                white += g[i, p] ^ 2 * density[i, p, white_j] / k
            }
            printf "dco_isf_rms_n%d = %.4f\n", i, sqrt(rms / k)
            printf "dco_isf_dc_n%d = %.4f\n", i, dc / k
            printf "dco_qmax_n%d_fc = %.3f\n", i, qmax[i] * 1e15
            if (sqrt(rms / k) > worst_rms) worst_rms = sqrt(rms / k)
            if ((dc < 0 ? -dc : dc) / k > worst_dc) worst_dc = (dc < 0 ? -dc : dc) / k
        }
        printf "dco_isf_rms = %.4f\ndco_isf_dc = %.4f\n", worst_rms, worst_dc

        # Flicker weight at every frequency
        for (j = 1; j <= nf; j++) {
            flicker[j] = 0
            for (i = 1; i <= 3; i++) {
                down = 0; up = 0
                for (p = 1; p <= k; p++) {
                    excess = density[i, p, j] - density[i, p, white_j]
                    weight = g[i, p] * sqrt(excess > 0 ? excess : 0) / k
                    if (pull_down[i, p]) down += weight; else up += weight
                }
                flicker[j] += down ^ 2 + up ^ 2
            }
        }

        # Phase noise at 1 MHz
        for (j = 1; j <= nf; j++) if ((freq[j] - 1e6) ^ 2 < 1e6) at = j
        if (!at) { print "error: no 1 MHz point" > "/dev/stderr"; exit 1 }
        omega = 2 * pi * freq[at]
        printf "dco_pn_1mhz_dbc = %.2f\n", 10 * log((white + flicker[at]) / (2 * omega ^ 2)) / log(10)
        printf "dco_white_pn_1mhz_dbc = %.2f\n", 10 * log(white / (2 * omega ^ 2)) / log(10)

        # 1/f^3 corner where the flicker weight meets the white one
        if (flicker[1] <= white) {
            corner = freq[1] * flicker[1] / white
        } else {
            for (j = 2; j <= nf && flicker[j] > white; j++) ;
            if (j > nf) { print "error: flicker exceeds white up to the top frequency" > "/dev/stderr"; exit 1 }
            w = log(flicker[j - 1] / white) / log(flicker[j - 1] / flicker[j])
            corner = exp(log(freq[j - 1]) + w * log(freq[j] / freq[j - 1]))
        }
        printf "dco_flicker_corner_hz = %.4e\n", corner
        printf "noise_freq_ghz = %.4f\n", f / 1e9
    }' > noise_dco.figures
echo "noise: ring figures done" >&2

# Detector chain at one trim code
trim=${NOISE_TRIM:-32}
awk -v trim="$trim" 'BEGIN { for (k = 0; k < 6; k++) printf ".param trim_bit%d = %d\n", k, int(trim / 2 ^ k) % 2 }' > noise_trim.inc
chain_step=2e-12
[ "$CORNER" = ff ] && chain_step=1e-12
echo "noise: reference buffer, aperture at trim $trim and TDC line, one edge" >&2
fill "$ROOT/benches/noise_chain_circuit.sp" noise_chain_circuit.sp REF_AT=985e-12 REF_TOP=1015e-12 LINE="$(line_nodes)"

# List the chain nodes from the cells
#   A chain node is the drain of an Nn<k>, Nnh<k> or Nnl<k> inverter of a cell the
#   bench instantiates, in netlist order. Ports take the bench net, so every
#   hold lands on a node that exists. The line's end load is held but not timed.
awk -v line="$LINE_STAGES" '
    FILENAME == ARGV[1] {
        if ($1 ~ /^X/) {
            order[++cells] = $NF; instance[$NF] = tolower($1)
            for (i = 2; i < NF; i++) net[$NF, i - 1] = $i
        }
        next
    }
    $1 == ".subckt" {
        cell = ($2 in instance) ? $2 : ""
        if (cell != "") { found[cell] = 1; for (i = 3; i <= NF; i++) port[cell, $i] = net[cell, i - 2] }
        next
    }
    $1 == ".ends" { cell = ""; next }
    cell != "" && $1 ~ /^Nn[hl]?[0-9]+$/ && !((cell, $2) in seen) {
        seen[cell, $2] = 1
        node = ((cell, $2) in port) ? port[cell, $2] : instance[cell] "." $2
        name = node; gsub(/\./, "_", name)
        timed = cell != "tdc" || $2 !~ /^n[0-9]+$/ || $2 == "n0" || index(" " line " ", " " substr($2, 2) " ")
        list[cell, ++count[cell]] = cell " " node " " name " " timed
    }
    END {
        for (c = 1; c <= cells; c++) {
            cell = order[c]
            if (!found[cell] || !count[cell]) { print "error: no chain nodes of " cell " in the netlist" > "/dev/stderr"; exit 1 }
            for (i = 1; i <= count[cell]; i++) print list[cell, i]
        }
    }' noise_chain_circuit.sp "$SIGNOFF_NETLIST" "$ROOT/circuits/tdc.sp" > noise_chain_nodes.txt
awk '$4 {print $1, $3}' noise_chain_nodes.txt > noise_chain_stages.txt
stages=$(cut -d' ' -f2 noise_chain_stages.txt | tr '\n' ' ')
stage_count=$(wc -l < noise_chain_stages.txt)
[ "$(awk '$1 == "tdc" && $2 ~ /^xtdc_n[1-9]/' noise_chain_stages.txt | wc -l)" -eq "$(echo $LINE_STAGES | wc -w)" ] \
    || { echo "error: line stages $LINE_STAGES not all in the TDC" >&2; exit 1; }
echo "noise: $(wc -l < noise_chain_nodes.txt) chain nodes held, $stage_count timed" >&2

# Append a probe and hold for every chain node
while read -r cell node name timed; do
    fill "$ROOT/benches/noise_hold.sp" noise_hold_node.sp NODE="$node" NAME="$name"
    tail -n +2 noise_hold_node.sp >> noise_chain_circuit.sp
done < noise_chain_nodes.txt
rm -f noise_hold_node.sp
holds=$(sed -n 's/^Vhold_\([a-z0-9_]*\) .*/\1/p' noise_chain_circuit.sp)

# Run the edge with every hold open
{
    echo ".param hold_resistance = 1e12 ref_level = 0"
    for node in $holds; do echo ".param hold_$node = 0"; done
} > noise_chain_open.inc
fill "$ROOT/benches/noise_chain.sp" noise_chain.sp HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
    TDC="$ROOT/circuits/tdc.sp" TRIM=noise_trim.inc HOLDS=noise_chain_open.inc CIRCUIT=noise_chain_circuit.sp \
    REF_AT=985e-12 STEP=$chain_step STOP=4.5e-9 DATA=noise_chain_tran.txt STAGES="$stages" \
    MID="$MID" LOW="$(awk -v v="$VDD" 'BEGIN {printf "%.5f", 0.4 * v}')" HIGH="$(awk -v v="$VDD" 'BEGIN {printf "%.5f", 0.6 * v}')"
rm -f noise_chain_tran.txt
run_deck noise_chain.sp noise_chain.log
grep "^edge " noise_chain.log > noise_chain_times.txt
[ "$(wc -l < noise_chain_times.txt)" -eq "$stage_count" ] || { echo "error: edges missing in noise_chain.log" >&2; exit 1; }

# Write the holds of every stage
#   Every node is pinned through 1 mOhm to its transient voltage at the stage's
#   mid-supply crossing. Left free, the latch and flop nodes make the operating
#   point fail gmin and source stepping at ff and -40 C, and the transient
#   operating point that follows takes minutes.
sort -g -k3 noise_chain_times.txt > noise_chain_order.txt
chained=$(awk '/^Rhold_/ {print $2}' noise_chain_circuit.sp)
driven=$(awk '/^[VEH]/ {print $2}' noise_chain_circuit.sp)
awk -v holds="$holds" -v chained="$chained" -v driven="$driven" '
    FILENAME == ARGV[1] { stage[++n] = $2; at[n] = $3; next }
    FNR == 1 {
        for (c = 1; c <= NF; c++) column[$c] = c
        split(chained " " driven, skip, " ")
        for (i in skip) skipped[skip[i]] = 1
        for (c = 2; c <= NF; c++) pin[c] = $c != "time" && $c !~ /#/ && !($c in skipped)
        count = split(holds, held, " ")
        for (i = 1; i <= count; i++)
            if (!("probe_" held[i] in column)) { print "error: no column for " held[i] > "/dev/stderr"; exit 1 }
        if (!("ref_src" in column)) { print "error: no column for ref_src" > "/dev/stderr"; exit 1 }
        for (c = 1; c <= NF; c++) name[c] = $c
        k = 1; next
    }
    {
        while (k <= n && $1 >= at[k] && FNR > 2) {
            w = (at[k] - previous[1]) / ($1 - previous[1])
            file = "noise_hold_" stage[k] ".inc"
            print ".param hold_resistance = 1e-3" > file
            c = column["ref_src"]
            printf ".param ref_level = %.9e\n", previous[c] + w * ($c - previous[c]) > file
            for (i = 1; i <= count; i++) {
                c = column["probe_" held[i]]
                printf ".param hold_%s = %.9e\n", held[i], previous[c] + w * ($c - previous[c]) > file
            }
            pins = 0
            for (c = 2; c <= NF; c++) {
                if (!pin[c]) continue
                pins++
                printf "Rpin%d %s pin%d {hold_resistance}\n", pins, name[c], pins > file
                printf "Vpin%d pin%d 0 %.9e\n", pins, pins, previous[c] + w * ($c - previous[c]) > file
            }
            close(file)
            k++
        }
        for (c = 1; c <= NF; c++) previous[c] = $c
    }
    END { if (k <= n) { print "error: the transient ends before the edge of " stage[k] > "/dev/stderr"; exit 1 } }' \
    noise_chain_order.txt noise_chain_tran.txt

# Noise and capacitance of every stage at its held instant
rm -f noise_chain.txt noise_chain_edges.txt
while read -r label stage at rate; do
    echo "noise: stage $stage" >&2
    fill "$ROOT/benches/noise_stage.sp" "noise_stage_$stage.sp" HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
        TDC="$ROOT/circuits/tdc.sp" TRIM=noise_trim.inc HOLDS="noise_hold_$stage.inc" CIRCUIT=noise_chain_circuit.sp \
        STAGE="$stage" VDD="$VDD" PER_DECADE=5 FSTART=$FSTART FSTOP=1e12 DATA=noise_stage.txt
    rm -f noise_stage.txt
    run_deck "noise_stage_$stage.sp" "noise_stage_$stage.log"
    cap=$(awk -v stage="$stage" '$1 == "capacitance" && $2 == stage {print $3}' "noise_stage_$stage.log")
    [ -n "$cap" ] && [ -s noise_stage.txt ] || { echo "error: no noise or capacitance at $stage" >&2; exit 1; }
    cat noise_stage.txt >> noise_chain.txt
    echo "$label $stage $at $rate $cap" >> noise_chain_edges.txt
done < noise_chain_times.txt
rm -f noise_chain_tran.txt

# Edge jitter of every stage
#   The node's current noise is integrated from the start of the edge to its
#   mid-supply crossing, taken as half the supply over the slew rate, and the
#   charge error becomes time through the switching current (node capacitance
#   times slew rate).
awk -v vdd="$VDD" -v fstart=$FSTART -v expected="$stage_count" '
    FILENAME == ARGV[1] {
        if (NF != 5 || !($4 > 0) || !($5 > 0)) { print "error: bad edge line: " $0 > "/dev/stderr"; bad = 1; exit 1 }
        name[++n] = $2; rate[n] = $4; cap[n] = $5; next
    }
    $1 == "frequency" { s++; j = 0; next }
    { j++; f[s, j] = $1; d[s, j] = $2; nf[s] = j }
    END {
        if (bad) exit 1
        if (s != n || n != expected) { print "error: " n " edges and " s " spectra, " expected " expected" > "/dev/stderr"; exit 1 }
        pi = 3.14159265358979
        for (i = 1; i <= n; i++) {
            width = 0.5 * vdd / rate[i]; charge = 0
            for (j = 2; j <= nf[i]; j++) {
                if (f[i, j] <= fstart) continue
                x0 = pi * f[i, j - 1] * width; x1 = pi * f[i, j] * width
                w0 = width ^ 2 * (sin(x0) / x0) ^ 2; w1 = width ^ 2 * (sin(x1) / x1) ^ 2
                charge += 0.5 * (d[i, j - 1] * w0 + d[i, j] * w1) * (f[i, j] - f[i, j - 1])
            }
            printf "%s %.6e %.6e %.6e %.6e\n", name[i], sqrt(charge) / (cap[i] * rate[i]), rate[i], cap[i], width
        }
    }' noise_chain_edges.txt noise_chain.txt > noise_stage_jitter.txt

# Sum the stages of each block
#   The line's 52 stages are alike, so the timed rising and falling stages
#   stand for their halves of the line.
awk '
    FILENAME == ARGV[1] { block[$2] = $1; next }
    !($1 in block) { print "error: stage " $1 " belongs to no block" > "/dev/stderr"; exit 1 }
    block[$1] == "ref_buffer" { buffer += $2 ^ 2 }
    block[$1] == "aperture" { aperture += $2 ^ 2 }
    block[$1] == "tdc" && ($1 !~ /^xtdc_n[0-9]+$/ || $1 == "xtdc_n0") { head += $2 ^ 2 }
    block[$1] == "tdc" && $1 ~ /^xtdc_n[0-9]+$/ && $1 != "xtdc_n0" {
        k = substr($1, 7) + 0
        if (k % 2) { odd += $2 ^ 2; n_odd++ } else { even += $2 ^ 2; n_even++ }
        if ($2 > stage) stage = $2
    }
    END {
        if (!n_odd || !n_even) { print "error: line stages missing" > "/dev/stderr"; exit 1 }
        line = head + 26 * odd / n_odd + 26 * even / n_even
        printf "ref_buffer_jitter_fs = %.2f\n", sqrt(buffer) * 1e15
        printf "aperture_jitter_fs = %.2f\n", sqrt(aperture) * 1e15
        printf "tdc_jitter_fs = %.2f\n", sqrt(line) * 1e15
        printf "tdc_stage_jitter_fs = %.2f\n", stage * 1e15
        printf "detector_jitter_fs = %.2f\n", sqrt(buffer + aperture + line) * 1e15
    }' noise_chain_stages.txt noise_stage_jitter.txt > noise_chain.figures

# Report
cat noise_dco.figures noise_chain.figures
echo "noise_trim = $trim"
echo "note = schematic, phase noise and jitter are estimates from simulated sensitivities and device noise"
times > noise_times.txt
awk 'NR == 2 {
        split($1, u, /[ms]/); split($2, s, /[ms]/)
        printf "cpu_minutes = %.2f\n", u[1] + u[2] / 60 + s[1] + s[2] / 60
    }' noise_times.txt
