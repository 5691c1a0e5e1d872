# Spur deck helpers

# Set the deck's timing for N = 24
#   The spur and power benches source this after lib.sh, with BENCH (their name in messages)
#   and DETECTOR_SUPPLY set.
N=24
FREF=250e6
REF_PERIOD=4e-9
DITHER_SEED=7467  # the control's seed, 15'h1D2B
# The dither code changes 1.3 ns after the reference source starts to fall, after
# the window has closed at every corner: with junction areas and doubled wire loads
# it closes up to about 1 ns after ctl_clk at ss, where 1.0 ns came before the first
# close (clean-clone CI run of commit 39b2596). The next window opens at least 1.1 ns
# after the change.
DITHER_AFTER_FALL=1.3e-9
DITHER_RAMP=20e-12

TSTEP=$(ring_step)
VDD=$SIGNOFF_VDD
HALF=$(awk -v v="$VDD" 'BEGIN {printf "%.5f", v / 2}')
TARGET_HZ=$(awk -v n=$N -v f=$FREF 'BEGIN {printf "%.6e", n * f}')

# Find the DCO code for N f_ref from the DCO sweeps
#   find_code  (sets band and fine_sweep)
find_code() {
    # Sweep the bands at mid fine and pick the one nearest N f_ref, as the model bench does
    points=()
    for band in $(seq 0 8 120) 127; do points+=("$band 512"); done
    echo "$BENCH: sweeping 17 DCO bands at fine 512" >&2
    in_folder dco bash "$ROOT/benches/dco_sweep.sh" dco_coarse.txt "${points[@]}"
    band=$(awk -v target="$TARGET_HZ" '
        {band[++n] = $1; period[n] = 1 / $3}
        END {
            best = -1
            for (i = 1; i < n; i++)
                for (b = band[i]; b <= band[i + 1]; b++) {
                    p = period[i] + (period[i + 1] - period[i]) * (b - band[i]) / (band[i + 1] - band[i])
                    e = (1 / p - target) / target; if (e < 0) e = -e
                    if (best < 0 || e < best) {best = e; pick = b}
                }
            print pick
        }' dco/dco_coarse.txt)
    [ -n "$band" ] || { echo "error: no band for N = $N" >&2; return 1; }

    # Sweep fine on that band and interpolate the code nearest N f_ref
    points=()
    for fine in 0 128 256 384 512 640 768 896 1023; do points+=("$band $fine"); done
    echo "$BENCH: sweeping fine on band $band" >&2
    in_folder dco_fine bash "$ROOT/benches/dco_sweep.sh" dco_fine.txt "${points[@]}"
    fine_sweep=$(awk -v target="$TARGET_HZ" '
        {fine[++n] = $2; hz[n] = $3}
        END {
            for (i = 1; i < n; i++)
                if ((hz[i] - target) * (hz[i + 1] - target) <= 0) {
                    printf "%d\n", fine[i] + (target - hz[i]) * (fine[i + 1] - fine[i]) / (hz[i + 1] - hz[i]) + 0.5
                    exit
                }
            exit 1
        }' dco_fine/dco_fine.txt) || {
        echo "error: band $band does not reach $TARGET_HZ Hz over its fine range" >&2; cat dco_fine/dco_fine.txt >&2; return 1; }
    echo "$BENCH: the DCO bench puts $TARGET_HZ Hz at band $band fine $fine_sweep" >&2
}

# Write the node list that ties a code to a domain's rails
#   tie_bits CODE BITS RAIL  (bit 0 first)
tie_bits() {
    local bit nodes=()
    for ((bit = 0; bit < $2; bit++)); do
        if (( ($1 >> bit) & 1 )); then nodes+=("$3"); else nodes+=(0); fi
    done
    echo "${nodes[*]}"
}

# Write the dither sequence as two PWL sources
#   dither_points BIT REF_DELAY STOP HELD  (HELD=1 keeps the first code throughout)
#   The LFSR steps twice a cycle, as the control's does, and bit 1 takes the first feedback.
dither_points() {
    awk -v bit="$1" -v delay="$2" -v stop="$3" -v held="$4" -v seed=$DITHER_SEED -v vdd="$VDD" \
        -v period=$REF_PERIOD -v after=$DITHER_AFTER_FALL -v ramp=$DITHER_RAMP '
        function b(x, i) {return int(x / 2 ^ i) % 2}
        function step() {
            first = (b(lfsr, 14) + b(lfsr, 13)) % 2
            second = (b(lfsr, 13) + b(lfsr, 12)) % 2
            lfsr = (lfsr * 4) % 32768 + first * 2 + second
            return bit == 1 ? first : second
        }
        BEGIN {
            lfsr = seed
            level = step()
            line = sprintf("0 %s", level ? vdd : 0)
            for (j = 0; !held; j++) {
                at = delay + j * period + 2.0e-9 + after
                if (at + ramp >= stop) break
                next_level = step()
                if (next_level != level)
                    line = line sprintf(" %.6e %s %.6e %s", at, level ? vdd : 0, at + ramp, next_level ? vdd : 0)
                level = next_level
            }
            printf "%s %.6e %s\n", line, stop, level ? vdd : 0
        }'
}

# Write and run one spur deck in a folder of its own
#   spur_deck FOLDER FINE TRIM REF_DELAY REF_HIGH STOP HELD AVERAGE_FROM AVERAGE_TO
#   The deck prints each supply domain's power averaged from AVERAGE_FROM to AVERAGE_TO.
spur_deck() {
    local folder=$1 fine=$2 trim=$3 ref_delay=$4 ref_high=$5 stop=$6 held=$7 average_from=$8 average_to=$9
    mkdir -p "$folder"
    cp .spiceinit "$folder/.spiceinit"
    fill "$ROOT/benches/spur.sp" "$folder/spur.sp" HEADER="$SIGNOFF_HEADER" NETLIST="$SIGNOFF_NETLIST" \
        ROOT="$ROOT" REF_HIGH="$ref_high" REF_DELAY="$ref_delay" \
        DITHER0="$(dither_points 0 "$ref_delay" "$stop" "$held")" \
        DITHER1="$(dither_points 1 "$ref_delay" "$stop" "$held")" \
        DETECTOR_SUPPLY=$DETECTOR_SUPPLY TRIM="$(tie_bits "$trim" 6 "$DETECTOR_SUPPLY")" \
        LINE="$(tie_bits "${LINE_SELECT:?}" 2 "$DETECTOR_SUPPLY")" \
        DCO_CODE="vdd_dco $(tie_bits "$band" 7 vdd_dco) $(tie_bits "$fine" 10 vdd_dco)" \
        VDD="$VDD" STEP="$TSTEP" STOP="$stop" DATA=spur.dat AVERAGE_FROM="$average_from" AVERAGE_TO="$average_to"
    (cd "$folder" && run_deck spur.sp spur.log)
}
