#!/usr/bin/env bash
# Behavioural loop around the real control
set -euo pipefail
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
RUN=${1:-/tmp/rinwin-behavioural}
CYCLES=${CYCLES:-100}
mkdir -p "$RUN"
cd "$RUN"

# Build the behavioural blocks with the control
echo "building behavioural_loop.vvp" >&2
iverilog -g2012 -Wno-timescale -s behavioural_loop -o behavioural_loop.vvp \
    "$ROOT/benches/dev/behavioural_loop.sv" "$ROOT/tests/rtl/loop_harness.sv" "$ROOT"/rtl/*.sv

# Warm start for tau 10 ps, P 25, K 1 MHz a code, trim 16 (d = 448 ps)
printf '%s\n' 0010 0028 0200 8000 0010 0064 001d 0106 0000 > warm.hex
stop=$(awk -v c="$CYCLES" 'BEGIN {printf "%.4g", (c + 1) * 4e-9}')

# Write the deck
cat > loop_behavioural.sp <<DECK
* Rinwin behavioural loop
Vref ref_in 0 PULSE(0 0.7 1n 30p 30p 1.97n 4n)
Aadc [ref_in] [d_ref] adc
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)
Aloop [d_ref] [d_locked d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_win d_refclk d_dco] loop
.model loop d_cosim simulation="ivlng" sim_args=["behavioural_loop.vvp"] delay=1e-12
Adac [d_locked d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_win d_refclk d_dco] [locked f5 f4 f3 f2 f1 f0 win ref_clk dco] dac
.model dac dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=5p t_fall=5p)
Rload dco 0 1meg
.tran 5p $stop
.control
run
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(ref_clk) v(dco) v(locked)
echo "reached = 1"
.endc
.end
DECK

# Run and measure
echo "running ngspice" >&2
ngspice -b loop_behavioural.sp > ngspice.log 2>&1
grep -q "^reached = 1" ngspice.log || { echo "error: ngspice did not finish, see $RUN/ngspice.log" >&2; exit 1; }
"$ROOT/build/bin/rinwin-meas" phase --file loop.dat --ref 'v(ref_clk)' --dco 'v(dco)' --level 0.35 --from 1.5e-9 > phase.txt
"$ROOT/build/bin/rinwin-meas" edges --file loop.dat --signal 'v(locked)' --level 0.35 > locked_rise.txt
grep -v "^cycle" phase.txt
awk '/^cycle/ && ($2 % 10 == 0 || $2 < 5) {print}' phase.txt >&2
echo "locked_rise_s = $(head -1 locked_rise.txt)"
