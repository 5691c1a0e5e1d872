#!/usr/bin/env bash
# Mismatch netlist of one sample
usage="usage: mismatch_netlist.sh SEED OUTDIR"
[ $# -eq 2 ] || { echo "$usage" >&2; exit 2; }
seed=$1
out=$2
[[ $seed =~ ^[0-9]+$ ]] && [ "$seed" -ge 1 ] || { echo "error: the seed must be a positive whole number" >&2; exit 2; }
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
netlist=${SIGNOFF_NETLIST:?run this through signoff}
tdc=${TDC_SOURCE:-$ROOT/circuits/tdc.sp}
sigma=${MISMATCH_SIGMA_V:-0.015}
mkdir -p "$out"

# Give every transistor of the detector blocks its own threshold offset
#   Each block that a deck instantiates once (ref_buffer as xbuf, aperture as
#   xap, tdc as xtdc) keeps its name, and every cell inside it becomes a copy
#   of its own in the library, named after its path (sense_latch__xtdc_xs26),
#   so no two instances share a line. The values are written into the lines,
#   so every deck of a sample sees the same devices whatever else it holds,
#   and delvtrand.txt lists each device by its ngspice path. The other cells
#   are copied as they are, for the benches' own fixtures.
#   Draws come from a Park-Miller generator with Box-Muller pairs in plain
#   arithmetic, so a seed gives the same sample under any awk.
awk -v seed="$seed" -v sigma="$sigma" -v cells_out="$out/cells.sp" -v tdc_out="$out/tdc.sp" \
    -v table="$out/delvtrand.txt" -v tdc_file="$tdc" '
    function fail(text) { print "error: " text > "/dev/stderr"; failed = 1; exit 1 }
    function uniform() { state = (state * 48271) % 2147483647; return state / 2147483647 }
    function gauss(    u, v, r) {
        if (spare_ready) { spare_ready = 0; return spare }
        u = uniform(); v = uniform(); r = sqrt(-2 * log(u))
        spare = r * sin(6.283185307179586 * v); spare_ready = 1
        return r * cos(6.283185307179586 * v)
    }

    # Write one cell with its devices drawn, and its inner cells as copies of their own
    function specialise(cell, name, path,    i, k, n, line, tokens, text, child, copy, value, words) {
        n = split(header[cell], words)
        text = ".subckt " name
        for (k = 3; k <= n; k++) text = text " " words[k]
        for (i = 1; i <= lines[cell]; i++) {
            line = body[cell, i]
            if (line ~ /^[Nn]/) {
                sub(/[ \t]+\$.*$/, "", line)
                if (tolower(line) ~ /delvtrand/) fail("a device of " cell " sets delvtrand already")
                split(line, tokens)
                # Nine decimals, a nanovolt: at a microvolt two of the 52 latch inputs of
                #   seed 1005 drew the same value once the aperture trim drivers shifted the draw
                value = sigma * gauss()
                printf "%s.%s %.9f\n", path, tolower(tokens[1]), value > table
                devices++
                line = line sprintf(" delvtrand=%.9f", value)
            } else if (line ~ /^[Xx]/) {
                n = split(line, tokens)
                for (k = n; k > 1 && tokens[k] ~ /=/; k--) ;
                child = tolower(tokens[k])
                if (!(child in header)) fail("cell " child " inside " cell " is not in the netlist")
                copy = child "__" path "_" tolower(tokens[1])
                gsub(/\./, "_", copy)
                specialise(child, copy, path "." tolower(tokens[1]))
                tokens[k] = copy
                line = tokens[1]
                for (k = 2; k <= n; k++) line = line " " tokens[k]
            }
            text = text "\n" line
        }
        written[++count] = text "\n.ends " name "\n"
    }

    # Read the cells, joining continuation lines
    {
        if ($0 ~ /^\+/ && rows > 0) { row[rows] = row[rows] " " substr($0, 2); next }
        rows++; row[rows] = $0; from[rows] = FILENAME
    }

    END {
        if (failed) exit 1
        state = (seed * 2654435761) % 2147483647
        if (state == 0) state = 1
        for (i = 0; i < 16; i++) uniform()
        top["ref_buffer"] = "xbuf"; top["aperture"] = "xap"; top["tdc"] = "xtdc"

        # Index the cells
        for (r = 1; r <= rows; r++) {
            line = row[r]
            if (tolower(line) ~ /^\.subckt[ \t]/) {
                split(line, words); cell = tolower(words[2])
                if (cell in header) fail("cell " cell " is defined twice")
                header[cell] = line; lines[cell] = 0; inside = 1; first_row[cell] = r
                continue
            }
            if (tolower(line) ~ /^\.ends/) { inside = 0; last_row[cell] = r; continue }
            if (inside) body[cell, ++lines[cell]] = line
        }
        for (cell in top) if (!(cell in header)) fail("the netlist has no cell " cell)

        # Write the library with the reference buffer and aperture drawn
        for (r = 1; r <= rows; r++) {
            if (from[r] == tdc_file) continue
            line = row[r]
            if (tolower(line) ~ /^\.subckt[ \t]/) {
                split(line, words); cell = tolower(words[2])
                if (cell in top) {
                    count = 0
                    specialise(cell, cell, top[cell])
                    for (k = count; k >= 1; k--) printf "%s", written[k] > cells_out
                    r = last_row[cell]
                    continue
                }
            }
            print line > cells_out
        }

        # Write the TDC, and its own latches, flop and sign decision into the library
        #   The latch copies go with the library, so that a deck without the TDC
        #   can still hold a copy of one of its latches.
        count = 0
        specialise("tdc", "tdc", "xtdc")
        print "* Delay-line TDC, sample of seed " seed > tdc_out
        printf "%s", written[count] > tdc_out
        for (k = count - 1; k >= 1; k--) printf "%s", written[k] > cells_out
        printf "mismatch_netlist: seed %d, %d devices drawn at %.1f mV sigma\n", seed, devices, sigma * 1000 > "/dev/stderr"
    }' "$netlist" "$tdc"
