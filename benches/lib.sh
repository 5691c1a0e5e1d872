# Bench set-up shared by the command benches

# Fail on any unset name or failed step
set -euo pipefail

ROOT=${ROOT:-$(pwd)}
MEAS=${MEAS:-$ROOT/build/bin/rinwin-meas}

# Check the run environment
: "${SIGNOFF_DIR:?run this bench through signoff}"
: "${SIGNOFF_HEADER:?}"
: "${SIGNOFF_NETLIST:?}"
[ -x "$MEAS" ] || { echo "error: $MEAS is missing, run make first" >&2; exit 2; }

# Load the kit's FinFET models, one thread a run
cd "$SIGNOFF_DIR"
cat > .spiceinit <<INIT
set ngbehavior=hsa
set num_threads=1
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT

# Run one deck and insist that it reached its stop time
#   run_deck DECK LOG  (the deck prints "reached = 1" as its last step)
run_deck() {
    local deck=$1 log=$2
    echo "running $deck" >&2
    if ! ngspice -b "$deck" > "$log" 2>&1; then
        echo "error: ngspice failed on $deck, see $SIGNOFF_DIR/$log" >&2
        exit 1
    fi
    if grep -q -i -E "^error|simulation interrupted|timestep too small|simulation\(s\) aborted|doAnalyses: .*abort" "$log"; then
        echo "error: ngspice reported a failure in $deck, see $SIGNOFF_DIR/$log" >&2
        exit 1
    fi
    if ! grep -q "^reached = 1" "$log"; then
        echo "error: $deck stopped before its end time, see $SIGNOFF_DIR/$log" >&2
        exit 1
    fi
}

# Run a script in a run folder of its own, so parallel ngspice runs never share one
#   in_folder FOLDER COMMAND...  (stdout to FOLDER/out.txt, stderr to FOLDER/run.log)
in_folder() {
    local folder=$1
    shift
    mkdir -p "$folder"
    (export SIGNOFF_DIR=$PWD/$folder && cd "$folder" && "$@") > "$folder/out.txt" 2> "$folder/run.log" || {
        echo "error: $* failed in $SIGNOFF_DIR/$folder, see its run.log" >&2; return 1; }
}

# Read one "name = value" figure, failing when it is missing
#   figure FILE NAME
figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" {print $3; found = 1} END {exit !found}' "$1") || {
        echo "error: no $2 in $SIGNOFF_DIR/$1" >&2; return 1; }
    echo "$value"
}

# Wait for background runs and fail if any failed
wait_all() {
    local job status=0
    for job in "$@"; do wait "$job" || status=1; done
    [ "$status" -eq 0 ] || { echo "error: a background run failed" >&2; exit 1; }
}

# Sum the children's user and system seconds from the output of times
#   children_seconds FILE  (FILE written by "times > FILE" in the bench's own shell, because a
#   subshell counts no children)
children_seconds() {
    awk 'NR == 2 {
            for (i = 1; i <= 2; i++) {split($i, part, "m"); sub("s", "", part[2]); sum += part[1] * 60 + part[2]}
            found = 1
        }
        END {if (!found) exit 1; printf "%.3f\n", sum}' "$1"
}

# Fill a deck template, insisting that no field is left
#   fill TEMPLATE DECK NAME=VALUE ...
fill() {
    local template=$1 deck=$2 pair script=()
    shift 2
    for pair in "$@"; do
        script+=(-e "s|@${pair%%=*}@|${pair#*=}|g")
    done
    sed "${script[@]}" "$template" > "$deck"
    if grep -q "@[A-Z_0-9]*@" "$deck"; then
        echo "error: $deck has an unfilled field" >&2
        exit 1
    fi
}

# Time step for decks that carry the 6.0 GHz ring taps
#   At tt and 5 ps the ring stops on "timestep too small", and ff needs 2 ps. TDC_TMAX overrides.
#   The step follows the corner's devices, temperature and passives, not its name, so a corner
#   that crosses the specification's takes a step that converges there. ss keeps 5 ps only at
#   its own temperature and passives (105 C, rfac and cfac 1.2), because the ring decks stop
#   there at 5 ps at -40 C and with rfac and cfac at 0.8, and run to their ends at 3 ps.
ring_step() {
    if [ -n "${TDC_TMAX:-}" ]; then echo "$TDC_TMAX"; return; fi
    case "${SIGNOFF_PROCESS:-tt}" in
        tt) echo 3p ;;
        ff) echo 2p ;;
        *)
            if awk -v t="${SIGNOFF_TEMP:-25}" -v r="${SIGNOFF_RFAC:-1}" -v c="${SIGNOFF_CFAC:-1}" \
                'BEGIN { exit !(t < 0 || r < 1 || c < 1) }'; then
                echo 3p
            else
                echo 5p
            fi ;;
    esac
}

# Run one sign sweep deck, one DCO offset from ref_clk in each reference cycle
#   sign_sweep NAME OFFSET...  (writes NAME_readings.txt: measured offset in ps, the sign's level
#   at ctl_clk, and with sign_hold=1 a third column, 1 when it held that level 300 ps later)
#   The caller sets vdd, half, tmax, ref_lag_ps and ring_lag_ps, the reference cycle in
#   sign_period_ps with its high time in sign_high_ps, the time in sign_tail_ps that the deck
#   runs past the last reference edge, the TDC's netlist in sign_netlist and sign_tdc, the
#   progress prefix in sign_tag, sign_hold, and sign_edge, "nearest" to read against the DCO
#   edge nearest ref_clk or "before" for the last edge before it. Ring node n1 runs at 6.0 GHz through the
#   DCO's own taps, and its phase steps sign_lead_ps before each reference edge, after the
#   window has closed. The levels are read as they come, because a decision of either
#   polarity must reach its bracket.
sign_sweep() {
    local name=$1
    shift
    local cycles=$# first_ps=1500 ring_period_ps=166.667
    local end_ps=$((first_ps + (cycles - 1) * sign_period_ps + sign_tail_ps))
    local ring_pwl
    ring_pwl=$(echo "$@" | awk -v t="$ring_period_ps" -v v="$vdd" -v p="$sign_period_ps" -v first="$first_ps" \
        -v lead="$sign_lead_ps" -v ref_lag="$ref_lag_ps" -v ring_lag="$ring_lag_ps" -v end="$end_ps" '
        function cycle(at) {
            printf " %.3fp 0 %.3fp %s %.3fp %s %.3fp 0", at, at + t / 3, v, at + t / 2, v, at + t / 2 + t / 3
            last = at
        }
        {
            printf "0 0"
            last = 200 - t
            for (j = 0; j < NF; j++) {
                ref = first + p * j
                base = ref + ref_lag + $(j + 1) - ring_lag - t / 6
                k = int((base - (ref - lead)) / t)
                for (at = base - k * t; at < ref + p - lead - t; at += t) if (at >= last + t && at >= 200) cycle(at)
            }
            for (at = last + t; at + t < end; at += t) cycle(at)
        }')
    fill "$ROOT/benches/tdc_dco_rate.sp" $name.sp HEADER="$SIGNOFF_HEADER" NETLIST="$sign_netlist" LINE="$(line_nodes)" \
        ROOT="$ROOT" TDC="$sign_tdc" REF_AT="$((first_ps - 15))p" REF_HIGH="${sign_high_ps}p" \
        REF_PERIOD="${sign_period_ps}p" RING_PWL="$ring_pwl" TMAX="$tmax" END="${end_ps}p" OUT="$name.txt"
    run_deck $name.sp $name.log

    # Read the sign at ctl_clk against the chosen DCO edge
    #   ref_clk is placed at its mean lag behind the reference source, because
    #   a single edge read from the waveform scatters by about 0.1 ps.
    "$MEAS" edges --file $name.txt --signal ref_clk_v --level "$half" --from 500e-12 > ${name}_ref.edges
    "$MEAS" edges --file $name.txt --signal ctl_v --level "$half" --from 500e-12 > ${name}_ctl.edges
    "$MEAS" edges --file $name.txt --signal dco_v --level "$half" --from 500e-12 > ${name}_dco.edges
    awk -v n="$cycles" -v h="$half" -v name="$name" -v first="$first_ps" -v p="$sign_period_ps" -v choice="$sign_edge" \
        -v hold="$sign_hold" '
        function load(file, arr,    x, m) {
            m = 0; while ((getline x < file) > 0) arr[++m] = x + 0; close(file); return m
        }
        function after(arr, m, from,    i) { for (i = 1; i <= m; i++) if (arr[i] > from) return arr[i]; return -1 }
        function before(arr, m, to,    i, found) { found = -1; for (i = 1; i <= m; i++) if (arr[i] <= to) found = arr[i]; return found }
        function nearest(arr, m, at,    i, best) {
            best = -1; for (i = 1; i <= m; i++) if (best < 0 || (arr[i] - at) ^ 2 < (best - at) ^ 2) best = arr[i]; return best
        }
        NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
        { time[NR] = $1; sign[NR] = $column["sign_v"]; rows = NR }
        function sample(at,    i) { for (i = 2; i <= rows; i++) if (time[i] >= at) return sign[i]; return "" }
        END {
            if (!column["sign_v"]) { print "error: no sign column in the sweep" > "/dev/stderr"; exit 1 }
            if (choice != "nearest" && choice != "before") { print "error: sign_edge is " choice ", not nearest or before" > "/dev/stderr"; exit 1 }
            if (hold != "0" && hold != "1") { print "error: sign_hold is " hold ", not 0 or 1" > "/dev/stderr"; exit 1 }
            nr = load(name "_ref.edges", ref); nk = load(name "_ctl.edges", ctl); nd = load(name "_dco.edges", dco)
            if (nr != n) { print "error: " nr " reference edges in the sweep, not " n > "/dev/stderr"; exit 1 }
            for (j = 1; j <= n; j++) lag += (ref[j] - (first + p * (j - 1)) * 1e-12) / n
            for (j = 1; j <= n; j++) {
                if ((ref[j] - (first + p * (j - 1)) * 1e-12 - lag) ^ 2 > 1e-24) { print "error: ref_clk lag moves by over 1 ps in sweep cycle " j > "/dev/stderr"; exit 1 }
                r = (first + p * (j - 1)) * 1e-12 + lag
                d = choice == "nearest" ? nearest(dco, nd, r) : before(dco, nd, ref[j]); c = after(ctl, nk, ref[j])
                if (d < 0 || c < 0 || (j < n && c > ref[j + 1])) { print "error: missing DCO or ctl_clk edge in sweep cycle " j > "/dev/stderr"; exit 1 }
                at_ctl = sample(c); later = hold ? sample(c + 300e-12) : at_ctl
                if (at_ctl == "" || later == "") { print "error: no sign reading in sweep cycle " j > "/dev/stderr"; exit 1 }
                if (hold) printf "%.3f %d %d\n", (d - r) * 1e12, (at_ctl > h), ((later > h) == (at_ctl > h))
                else printf "%.3f %d\n", (d - r) * 1e12, (at_ctl > h)
            }
        }' $name.txt > ${name}_readings.txt
    awk -v tag="$sign_tag" '{printf "%s: DCO edge %+.2f ps from ref_clk reads %s\n", tag, $1, $2 ? "high" : "low"}' \
        ${name}_readings.txt >&2
}

# Bracket the sign decision's balance point at the one turn of its readings
#   sign_bracket FILE...  (reading lines: offset in ps, level, held, from sign_sweep with sign_hold=1)
#   Prints the polarity, 1 when the earlier offsets read high and -1 when they read low, the
#   latest offset before the turn, the earliest after it, and 1 when every reading held.
#   Readings of one level throughout print that level, high or low, in place of the polarity
#   and "-" for both offsets. A sign that turns more than once has no balance point.
sign_bracket() {
    sort -g -k1 "$@" | awk '
        NF != 3 { bad = 1 }
        { n++; offset[n] = $1; level[n] = $2; held += $3 }
        END {
            if (bad) { print "error: a sign reading has no held column" > "/dev/stderr"; exit 1 }
            if (n == 0) { print "error: no sign readings to bracket" > "/dev/stderr"; exit 1 }
            for (i = 2; i <= n; i++) if (level[i] != level[i - 1]) { turns++; at = i }
            if (turns > 1) { printf "error: the sign turns %d times between %.2f and %.2f ps\n", turns, offset[1], offset[n] > "/dev/stderr"; exit 1 }
            if (!turns) { printf "%s - - %d\n", level[1] ? "high" : "low", held == n; exit }
            printf "%d %.3f %.3f %d\n", level[1] ? 1 : -1, offset[at - 1], offset[at], held == n
        }'
}

# Read the TDC line's select from a tdc_line.sh file
#   line_select_of FILE  (prints 0 to 3, failing on anything else)
line_select_of() {
    local select
    select=$(figure "$1" line_select) || return 1
    [[ "$select" =~ ^[0-3]$ ]] || { echo "error: line select '$select' in $1 is not 0 to 3" >&2; return 1; }
    echo "$select"
}

# Tie the TDC line's select pins to a deck's rails
#   line_nodes [RAIL]  (prints the load0 and load1 nodes for TDC_LINE_SELECT, RAIL vdd unless given)
line_nodes() {
    local select=${TDC_LINE_SELECT:-}
    [[ "$select" =~ ^[0-3]$ ]] || { echo "error: TDC_LINE_SELECT must be 0 to 3, not '$select'" >&2; return 1; }
    echo "$( (( select & 1 )) && echo "${1:-vdd}" || echo 0) $( (( select & 2 )) && echo "${1:-vdd}" || echo 0)"
}
