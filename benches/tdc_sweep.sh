#!/usr/bin/env bash
# TDC transfer and block delays at one trim code
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
source "$ROOT/benches/lib.sh"
line_pins=$(line_nodes) || exit 2

usage="usage: tdc_sweep.sh OUTFILE TRIM"
out=${1:?$usage}
trim=${2:?$usage}
[[ $trim =~ ^[0-9]+$ ]] && [ "$trim" -le 63 ] || { echo "error: trim must be 0..63" >&2; exit 2; }

# Run settings
#   TDC_CIRCUIT takes a mismatch sample's own TDC, and TDC_LATCH_EVEN and
#   TDC_LATCH_ODD name the latch cells that the aperture replay copies.
delays_only=${TDC_DELAYS_ONLY:-0}
check=${TDC_CHECK:-1}
check_windows=${TDC_CHECK_WINDOWS:-4}
grid_ps=${TDC_GRID_PS:-0.25}
tag=${TDC_TAG:-$(basename "${out%.*}")}
tdc_circuit=${TDC_CIRCUIT:-$ROOT/circuits/tdc.sp}
latch_even=${TDC_LATCH_EVEN:-sense_latch}
latch_odd=${TDC_LATCH_ODD:-sense_latch}
process=${SIGNOFF_PROCESS:-tt}
vdd=${SIGNOFF_VDD:?}
half=$(awk -v v="$vdd" 'BEGIN {printf "%.5f", v / 2}')
[[ $check_windows =~ ^[0-9]+$ ]] && [ "$check_windows" -ge 1 ] || { echo "error: TDC_CHECK_WINDOWS must be at least 1" >&2; exit 2; }

# Cap the time step at 2 ps at ff
#   With 5 ps the trapezoidal rule stops on "timestep too small" at ff and -40 C.
tmax=${TDC_TMAX:-5p}
if [ "$process" = ff ] && [ -z "${TDC_TMAX:-}" ]; then
    tmax=2p
fi

# Reference timing
#   The supply ramps up in the first 100 ps and one DCO cycle at 1.3 ns clears
#   the retiming flop before the first window, which opens 1.8 ns in at the
#   earliest. At trim 63 with doubled wire loads at ss, win falls from its
#   power-up level only 1.1 ns in, so a clearing cycle at 1 ns set the flop.
period_ps=4000
first_ps=1500
clear_ps=1300

# DCO rate
#   Every DCO edge is one cycle at this rate, high for half of it, so the
#   clearing edge gives the retiming flop no more time than the DCO does.
dco_ghz=${TDC_DCO_GHZ:-6.0}
dco_high_ps=$(awk -v f="$dco_ghz" 'BEGIN { if (f < 1 || f > 10) exit 1; printf "%.3f", 500 / f }') || { echo "error: TDC_DCO_GHZ must be 1..10" >&2; exit 2; }

# Tie each trim port to a rail
trim_nodes=""
for bit in 0 1 2 3 4 5; do
    if (( (trim >> bit) & 1 )); then trim_nodes+=" vdd"; else trim_nodes+=" 0"; fi
done
qs=$(for k in $(seq 0 51); do echo -n "q$k "; done)

# Write the supply and reference source
#   The supply ramps from zero with uic: at ff and -40 C the operating point of
#   these decks does not converge, so every deck starts from a powered-down state.
sources() {
    cat <<EOF
vsup vdd 0 pwl(0 0 100p $vdd)
vref ref_src 0 pulse(0 $vdd $((first_ps - 15))p 30p 30p 1970p ${period_ps}p)
rref ref_src ref_in 100
cref ref_in 0 10f
EOF
}

# Write the reference path
front() {
    cat <<EOF
xbuf ref_in ref_clk arm_n vdd 0 ref_buffer
xap ref_clk$trim_nodes 0 0 $line_pins win ctl_clk vdd 0 aperture
cctl ctl_clk 0 5f
EOF
}

# Write the TDC with its loads and a DCO tap
#   Each DCO edge time is the 50% point of a 15 ps edge at the tap's input; the
#   tap output dco_tdc rises there and falls half a DCO period later.
detector() {
    local pwl="0 $vdd" edge
    for edge in "$@"; do
        pwl+=$(awk -v r="$edge" -v v="$vdd" -v h="$dco_high_ps" 'BEGIN {
            printf " %.3fp %s %.3fp 0 %.3fp 0 %.3fp %s", r - 7.5, v, r + 7.5, r + h - 7.5, r + h + 7.5, v }')
    done
    cat <<EOF
xtdc win dco_tdc ref_clk arm_n $line_pins $qs sign vdd 0 tdc
csign sign 0 0.5f
EOF
    for k in $(seq 0 51); do echo "cq$k q$k 0 0.5f"; done
    cat <<EOF
vdco dco_src 0 pwl($pwl)
rdco dco_src dco_in 100
cdco_in dco_in 0 10f
Ntap1 dco_tdc dco_in 0 0 nmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
Ntap2 dco_tdc dco_in vdd vdd pmos_lvt l=20n nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter}
cdco dco_tdc 0 {cwire}
EOF
}

# Find the first edge of a signal after a time
first_edge() {
    local file=$1 signal=$2 level=$3 from=$4
    shift 4
    "$MEAS" edges --file "$file" --signal "$signal" --level "$level" --from "$from" "$@" | head -1
}

# Estimate the window edges from the aperture alone
echo "tdc_sweep: estimating the window at trim $trim" >&2
cat > ${tag}_est.sp <<EOF
* Window estimate
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/tdc_window_load.sp
$(sources)
$(front)
xload win vdd 0 tdc_window_load
.options method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran $tmax $((first_ps + 4000))p uic
let ref_in_v = v(ref_in)
let win_v = v(win)
wrdata ${tag}_est.txt ref_in_v win_v
echo "reached = 1"
.endc
.end
EOF
run_deck ${tag}_est.sp ${tag}_est.log
ref_edge=$(first_edge ${tag}_est.txt ref_in_v "$half" 500e-12)
[ -n "$ref_edge" ] || { echo "error: no reference edge in the estimate" >&2; exit 1; }
win_edge=$(first_edge ${tag}_est.txt win_v "$half" "$ref_edge")
[ -n "$win_edge" ] || { echo "error: win never opens in the estimate" >&2; exit 1; }
win_close=$(first_edge ${tag}_est.txt win_v "$half" "$win_edge" --fall)
[ -n "$win_close" ] || { echo "error: win never closes in the estimate" >&2; exit 1; }
read -r open_ps close_ps < <(awk -v r="$ref_edge" -v w="$win_edge" -v c="$win_close" \
    'BEGIN {printf "%.2f %.2f\n", (w - r) * 1e12, (c - r) * 1e12}')
echo "tdc_sweep: window from $open_ps ps to $close_ps ps after the reference" >&2

# Place the DCO edge late in the window
#   The line has settled by then, so the crossings are those of a line whose
#   latches wait with their tails off, as before any real sampling instant.
dco_at=$(awk -v f="$first_ps" -v c="$close_ps" 'BEGIN {printf "%.2f", f + c - 300}')
end_ps=$(awk -v f="$first_ps" -v c="$close_ps" 'BEGIN {printf "%d", f + c + 200}')

# Write the line timing deck
echo "tdc_sweep: recording the line in one window" >&2
{
    cat <<EOF
* TDC line timing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $tdc_circuit
$(sources)
$(front)
$(detector $clear_ps "$dco_at")
.options method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran $tmax ${end_ps}p uic
let ref_in_v = v(ref_in)
let ref_clk_v = v(ref_clk)
let win_v = v(win)
let ctl_v = v(ctl_clk)
let dco_v = v(dco_tdc)
let stop_v = v(xtdc.stop)
EOF

    # Form each latch's input difference, positive once the edge has passed
    pairs=""
    for k in $(seq 0 51); do
        if (( k % 2 == 0 )); then
            echo "let pair$k = v(xtdc.n$((k + 1))) - v(xtdc.n$k)"
        else
            echo "let pair$k = v(xtdc.n$k) - v(xtdc.n$((k + 1)))"
        fi
        pairs+=" pair$k"
    done
    cat <<EOF
let node26 = v(xtdc.n26)
let node27 = v(xtdc.n27)
let node28 = v(xtdc.n28)
wrdata ${tag}_line.txt ref_in_v ref_clk_v win_v ctl_v dco_v stop_v node26 node27 node28$pairs
echo "reached = 1"
.endc
.end
EOF
} > ${tag}_line.sp
run_deck ${tag}_line.sp ${tag}_line.log

# Measure the window, the stop offset and the block delays
line=${tag}_line.txt
ref_edge=$(first_edge $line ref_in_v "$half" 500e-12)
[ -n "$ref_edge" ] || { echo "error: no reference edge in the line run" >&2; exit 1; }
refclk_edge=$(first_edge $line ref_clk_v "$half" "$ref_edge")
win_edge=$(first_edge $line win_v "$half" "$ref_edge")
ctl_edge=$(first_edge $line ctl_v "$half" "$ref_edge")
[ -n "$refclk_edge" ] && [ -n "$win_edge" ] && [ -n "$ctl_edge" ] || { echo "error: missing edge in the line run" >&2; exit 1; }
win_close=$(first_edge $line win_v "$half" "$win_edge" --fall)
dco_edge=$(first_edge $line dco_v "$half" "$win_edge")
[ -n "$win_close" ] && [ -n "$dco_edge" ] || { echo "error: missing window or DCO edge in the line run" >&2; exit 1; }
stop_edge=$(first_edge $line stop_v "$half" "$dco_edge")
[ -n "$stop_edge" ] || { echo "error: stop never rises after the DCO edge" >&2; exit 1; }
awk -v r="$ref_edge" -v c="$refclk_edge" -v w="$win_edge" -v k="$ctl_edge" -v d="$dco_edge" -v s="$stop_edge" 'BEGIN {
    printf "ref_to_win %.6e\nref_to_refclk %.6e\nref_to_ctl %.6e\nstop_offset %.6e\n", w - r, c - r, k - r, s - d
}' > "$out.delays"
stop_offset=$(awk -v d="$dco_edge" -v s="$stop_edge" 'BEGIN {printf "%.6e", s - d}')
echo "tdc_sweep: wrote $out.delays" >&2
[ "$delays_only" = 1 ] && exit 0

# Find each latch's decision crossing after the window opens
: > ${tag}_crossings.txt
for k in $(seq 0 51); do
    crossing=$(first_edge $line pair$k 0 "$win_edge")
    [ -n "$crossing" ] || { echo "error: latch $k never sees the window edge" >&2; exit 1; }
    awk -v k="$k" -v c="$crossing" -v w="$win_edge" 'BEGIN {printf "%d %.6e\n", k, c - w}' >> ${tag}_crossings.txt
done

# Check that the line settled before the DCO edge
#   A later crossing would have seen the latches' clocked load, not the waiting one.
awk -v d="$dco_edge" -v w="$win_edge" '{ if ($2 > last) last = $2 }
    END {
        if (w + last > d - 20e-12) { printf "error: the line is still moving %.1f ps before the DCO edge\n", (d - w - last) * 1e12 > "/dev/stderr"; exit 1 }
    }' ${tag}_crossings.txt
awk 'NR > 1 && $2 <= last { out++ } { last = $2 }
    END { if (out) printf "tdc_sweep: %d crossings out of line order\n", out > "/dev/stderr" }' ${tag}_crossings.txt

# Replay two line pairs into lone latches at shifted times
#   A StrongARM latch decides some time after its clock crosses 50%. Copies of
#   the latch see the recorded stop edge and a recorded input pair whose
#   crossing moves in steps across it, and the ones they read place the
#   aperture. Pair 26 stands for the even latches, whose falling input leads,
#   and pair 27 for the odd ones. All shifts and samples sit on a 0.5 ps grid
#   so the copies share their PWL breakpoints.
crossing26=$(awk -v w="$win_edge" '$1 == 26 {printf "%.6e", w + $2}' ${tag}_crossings.txt)
crossing27=$(awk -v w="$win_edge" '$1 == 27 {printf "%.6e", w + $2}' ${tag}_crossings.txt)
replay() {
    local name=$1 first_even=$2 first_odd=$3 step=$4 count=$5 grid=$6
    {
        cat <<EOF
* Latch aperture
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vsup vdd 0 pwl(0 0 100p $vdd)
EOF
        awk -v s="$stop_edge" -v c26="$crossing26" -v c27="$crossing27" -v fe="$first_even" -v fo="$first_odd" \
            -v step="$step" -v count="$count" -v grid="$grid" -v even_cell="$latch_even" -v odd_cell="$latch_odd" '
            function sample(key, t,    low, high, middle) {
                low = 1; high = rows
                while (high - low > 1) { middle = int((low + high) / 2); if (time[middle] <= t) low = middle; else high = middle }
                if (t <= time[low]) return value[key, low]
                if (t >= time[high]) return value[key, high]
                return value[key, low] + (value[key, high] - value[key, low]) * (t - time[low]) / (time[high] - time[low])
            }
            function pwl(name, node, key, centre, at, before, after,    j, text) {
                text = ""
                for (j = -before; j <= after; j += grid) text = text sprintf(" %.1fp %.6f", at + j, sample(key, centre + j * 1e-12))
                printf "%s %s 0 pwl(%s)\n", name, node, text
            }
            function latch(side, number, key_p, key_n, centre, at) {
                pwl("v" side "p" number, side "p" number, key_p, centre, at, 80, 80)
                pwl("v" side "n" number, side "n" number, key_n, centre, at, 80, 80)
                printf "x%s%d stop %sp%d %sn%d q%s%d vdd 0 %s\n", side, number, side, number, side, number, side, number, side == "e" ? even_cell : odd_cell
                printf "cq%s%d q%s%d 0 0.5f\n", side, number, side, number
            }
            NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
            {
                rows++; time[rows] = $1
                value["stop", rows] = $column["stop_v"]; value["n26", rows] = $column["node26"]
                value["n27", rows] = $column["node27"]; value["n28", rows] = $column["node28"]
            }
            END {
                pwl("vstop", "stop", "stop", s, 200, 60, 200)
                for (i = 0; i < count; i++) {
                    latch("e", i, "n27", "n26", c26, 200 + fe + i * step)
                    latch("o", i, "n27", "n28", c27, 200 + fo + i * step)
                }
            }' $line
        cat <<EOF
.options method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran $tmax 500p uic
EOF
        echo -n "wrdata ${name}.txt"
        for i in $(seq 0 $((count - 1))); do echo -n " v(qe$i) v(qo$i)"; done
        echo
        cat <<EOF
echo "reached = 1"
.endc
.end
EOF
    } > ${name}.sp
    run_deck ${name}.sp ${name}.log

    # Count the copies that read one
    #   Counting keeps the estimate sound if a copy near the balance point
    #   resolves the odd way.
    tail -1 ${name}.txt | awk -v h="$half" -v n="$count" '{
        for (i = 0; i < n; i++) {
            e = ($(2 * i + 2) > h); o = ($(2 * i + 3) > h)
            ones_e += e; ones_o += o
            if (i > 0 && e != last_e) turns_e++
            if (i > 0 && o != last_o) turns_o++
            last_e = e; last_o = o
        }
        if (turns_e > 1 || turns_o > 1) printf "tdc_sweep: the lone latch decisions turn %d and %d times\n", turns_e, turns_o > "/dev/stderr"
        printf "%d %d\n", ones_e, ones_o
    }'
}

# Bracket the aperture in 4 ps steps, then split the bracket in 0.5 ps steps
echo "tdc_sweep: measuring the latch aperture" >&2
read -r ones_even ones_odd < <(replay ${tag}_aperture_coarse -12 -12 4 22 1)
for ones in "$ones_even" "$ones_odd"; do
    [ -n "$ones" ] && [ "$ones" -gt 0 ] && [ "$ones" -lt 22 ] || { echo "error: the latch aperture lies outside -12 to 72 ps" >&2; exit 1; }
done
low_even=$((-12 + 4 * (ones_even - 1)))
low_odd=$((-12 + 4 * (ones_odd - 1)))
read -r fine_even fine_odd < <(replay ${tag}_aperture_fine "$(awk -v l="$low_even" 'BEGIN {print l + 0.5}')" \
    "$(awk -v l="$low_odd" 'BEGIN {print l + 0.5}')" 0.5 7 0.5)
[ -n "$fine_even" ] && [ -n "$fine_odd" ] || { echo "error: no fine latch aperture" >&2; exit 1; }
read -r aperture_even aperture_odd < <(awk -v le="$low_even" -v lo="$low_odd" -v fe="$fine_even" -v fo="$fine_odd" \
    'BEGIN {printf "%.6e %.6e\n", (le + 0.25 + 0.5 * fe) * 1e-12, (lo + 0.25 + 0.5 * fo) * 1e-12}')
printf "latch_aperture_even %s\nlatch_aperture_odd %s\n" "$aperture_even" "$aperture_odd" >> "$out.delays"
echo "tdc_sweep: latch aperture $aperture_even s even, $aperture_odd s odd" >&2

# Turn each crossing into the DCO delay at which its latch flips
#   The latches sample a stop offset and an aperture after the DCO edge.
awk -v so="$stop_offset" -v ae="$aperture_even" -v ao="$aperture_odd" \
    '{ printf "%d %.6e\n", $1, $2 - so - ($1 % 2 ? ao : ae) }' ${tag}_crossings.txt > ${tag}_flips.txt

# Predict the code at every delay on a fine grid
awk -v g="$grid_ps" '{ e[NR] = $2; n = NR }
    END {
        low = e[1]; high = e[1]
        for (k = 1; k <= n; k++) { if (e[k] < low) low = e[k]; if (e[k] > high) high = e[k] }
        start = int(low * 1e12 / g) - int(10 / g)
        stop = int(high * 1e12 / g) + int(10 / g)
        for (i = start; i <= stop; i++) {
            delay = i * g * 1e-12; code = 0
            for (k = 1; k <= n; k++) if (e[k] < delay) code++
            printf "%.6e %d\n", delay, code
        }
    }' ${tag}_flips.txt > "$out"
echo "tdc_sweep: wrote $out" >&2
[ "$check" = 1 ] || exit 0

# Aim the check edges at the middle of predicted codes spread over the range
#   Odd and even codes take turns, since the two latch parities flip with
#   different apertures.
#   Window times count from the reference source's own edge, which ref_in
#   follows about 1 ps late through its 100 ohm.
read -r open_ps close_ps ctl_ps tap_ps < <(awk -v f="$first_ps" -v w="$win_edge" -v x="$win_close" \
    -v k="$ctl_edge" -v d="$dco_edge" -v a="$dco_at" \
    'BEGIN {printf "%.3f %.3f %.3f %.3f\n", w * 1e12 - f, x * 1e12 - f, k * 1e12 - f, d * 1e12 - a}')
targets=$(sort -g -k2 ${tag}_flips.txt | awk -v n="$check_windows" '{ s[NR] = $2 * 1e12 }
    END {
        for (j = 0; j < n; j++) {
            m = (n == 1) ? 26 : int(5 + j * 42 / (n - 1) + 0.5)
            m = 2 * int(m / 2) + (j % 2 == 0)
            printf "%.3f ", (s[m] + s[m + 1]) / 2
        }
    }')
edges=("$clear_ps")
j=0
for target in $targets; do
    window_ps=$((first_ps + j * period_ps))
    edges+=("$(awk -v t="$window_ps" -v o="$open_ps" -v x="$target" -v a="$tap_ps" 'BEGIN {printf "%.3f", t + o + x - a}')")
    edges+=("$(awk -v t="$window_ps" -v c="$close_ps" 'BEGIN {printf "%.3f", t + c + 300}')")
    j=$((j + 1))
done
check_end=$(awk -v t="$first_ps" -v n="$check_windows" -v p="$period_ps" -v k="$ctl_ps" \
    'BEGIN {printf "%d", t + (n - 1) * p + k + 150}')

# Write the check deck
echo "tdc_sweep: checking $check_windows windows with real latch decisions" >&2
{
    cat <<EOF
* TDC latch check
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $tdc_circuit
$(sources)
$(front)
$(detector "${edges[@]}")
.options method=trap
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
tran $tmax ${check_end}p uic
let ref_in_v = v(ref_in)
let win_v = v(win)
let ctl_v = v(ctl_clk)
let dco_v = v(dco_tdc)
let stop_v = v(xtdc.stop)
EOF
    for k in $(seq 0 51); do echo "let bit$k = v(q$k) gt $half"; done
    echo -n "let code = 0"
    for k in $(seq 0 51); do echo -n " + bit$k"; done
    echo
    echo -n "let flips = 0"
    for k in $(seq 0 50); do echo -n " + abs(bit$k - bit$((k + 1)))"; done
    echo
    cat <<EOF
wrdata ${tag}_check.txt ref_in_v win_v ctl_v dco_v stop_v code flips
echo "reached = 1"
.endc
.end
EOF
} > ${tag}_check.sp
run_deck ${tag}_check.sp ${tag}_check.log

# Read each window's code at the control's sampling edge
check_file=${tag}_check.txt
: > ${tag}_check_samples.txt
for j in $(seq 0 $((check_windows - 1))); do
    from=$(awk -v t="$first_ps" -v j="$j" -v p="$period_ps" 'BEGIN {printf "%.6e", (t + j * p - 200) * 1e-12}')
    r=$(first_edge $check_file ref_in_v "$half" "$from")
    [ -n "$r" ] || { echo "error: no reference edge in check window $j" >&2; exit 1; }
    w=$(first_edge $check_file win_v "$half" "$r")
    [ -n "$w" ] || { echo "error: win never opens in check window $j" >&2; exit 1; }
    d=$(first_edge $check_file dco_v "$half" "$r")
    [ -n "$d" ] || { echo "error: no DCO edge in check window $j" >&2; exit 1; }
    c=$(first_edge $check_file ctl_v "$half" "$d")
    [ -n "$c" ] || { echo "error: no control edge after the DCO edge in check window $j" >&2; exit 1; }
    s=$(first_edge $check_file stop_v "$half" "$d")
    if [ -n "$s" ]; then
        awk -v d="$d" -v s="$s" -v j="$j" 'BEGIN {printf "tdc_sweep: check window %d stop offset %.2f ps\n", j, (s - d) * 1e12}' >&2
    else
        echo "tdc_sweep: stop never rises in check window $j" >&2
    fi
    echo "$(awk -v d="$d" -v w="$w" 'BEGIN {printf "%.6e", d - w}') $c" >> ${tag}_check_samples.txt
done
awk 'NR == FNR { delay[NR] = $1; at[NR] = $2; rows = NR; next }
    FNR == 1 { for (i = 1; i <= NF; i++) { if ($i == "code") col = i; if ($i == "flips") fcol = i }; i = 1; next }
    { while (i <= rows && $1 >= at[i]) { printf "%s %d %d\n", delay[i], int($col + 0.5), int($fcol + 0.5); i++ } }
    END {
        if (!col || !fcol) { print "error: no code column in the check run" > "/dev/stderr"; exit 1 }
        if (i <= rows) { print "error: check sample past the end of the run" > "/dev/stderr"; exit 1 }
    }' ${tag}_check_samples.txt $check_file > ${tag}_check_codes.txt

# Compare each code with the prediction at its measured delay
awk 'NR == FNR { e[NR] = $2; n = NR; next }
    {
        predicted = 0
        for (k = 1; k <= n; k++) if (e[k] < $1) predicted++
        printf "%s %d %d\n", $1, predicted, $2
        if ($3 > 1) printf "tdc_sweep: q is not a thermometer code at %.2f ps (%d flips)\n", $1 * 1e12, $3 > "/dev/stderr"
    }' ${tag}_flips.txt ${tag}_check_codes.txt > "$out.check"
awk '{ printf "tdc_sweep: delay %.2f ps, predicted %d, read %d\n", $1 * 1e12, $2, $3 }' "$out.check" >&2
echo "tdc_sweep: wrote $out.check" >&2
