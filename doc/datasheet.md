# Rinwin datasheet

Rinwin multiplies a 250 MHz reference by N = 12 to 24 and phase-locks a three-stage ring DCO without a
divider in lock. Once per reference cycle the aperture generator opens a window a trimmed delay d after
the reference edge. The TDC's delay line starts on that edge and is sampled by the first DCO rising edge
inside the window, so each cycle gives one code q, the distance from the window edge to the next DCO
edge. The control's PI filter moves the DCO's fine code to hold q at the target q*, where the DCO edge
lines up with the reference edge. The technique follows "Low-Power Dividerless Frequency Synthesis Using
Aperture Phase Detection", sections II-A to II-C, with the charge pump replaced by a TDC and a digital
filter.

Rinwin starts itself. After you enable it with N, the control finds the band with the counter,
measures the DCO gain, calibrates the detector against the DCO period, centres the window and hands over
to the PI loop, which dithers the window delay so that the coarse TDC acts as a linear detector. You can
also load a warm start from the registers.

## Blocks

| Block | Ports, before vdd vss | Devices | Function |
|---|---|---|---|
| ref_buffer | in out arm_n | 12 | Even inverter chain that squares the reference; arm_n is an early tap that arms the sign decision |
| aperture | ref_clk trim0..trim5 dither0 dither1 load0 load1 win ctl_clk | 116 | win is ref_clk delayed by d = d0 + trim LSB + k δ with δ half a TDC code, ctl_clk is ref_clk inverted; its own trim and load-select drivers on the detector supply, so trim0..trim5 and load0, load1 are one-fin gate inputs, and each dither unit switches the line's own select loads |
| tdc | win dco_tdc ref_clk arm_n load0 load1 q0..q51 sign | 873 with its leaves | Full-swing retiming flop, 52-stage two-fin line with a two-bit switched load on every node and sense latches, sign decision from two set latches and a latched mutual-exclusion element |
| dco | en band0..band6 fine0..fine9 dco_out dco_tdc dco_div | 156 | Three-stage ring with binary band and fine banks on each node, its own code drivers, and a pull-down on every open band plate |
| divider | in en ratio0 ratio1 out | 48 with its flops | TSPC prescaler by 2, 4 or 8, still while en is low |
| counter | clk en clr q0..q11 | 213 with its flops | 12-bit counter, TSPC for three bits and static above |
| output_buffer | in out | 8 | Tapered inverter chain into the clock spine |

The output buffer is sized for a 1 mm clock spine of 200 fF and 50 Ω, which the benches model as a pi
of 100 fF, 50 Ω and 100 fF, with the resistor and both capacitors 20 % higher at ss and 20 % lower at
ff. The output buffer's power, far-end edge and duty in this datasheet are at that load.

A set band bit adds capacitance, so a larger band code is slower. A set fine bit removes load, so a
larger fine code is faster and the DCO gain K is positive. The DCO drives its banks from two inverters
a bit, so your code lines see only gate inputs, and the plate of every open band unit is held at
ground, so the DCO needs no settling time after power-up beyond the ring's own. A band unit is 4.0 fF
behind a 4-fin switch, which keeps the open switches' junctions within the range's budget.

Every device in the schematics carries junction areas and perimeters from one per-fin geometry: 7 nm of
fin width by 34 nm of diffusion a side, from the kit's fin and gate rules ("ASAP7: A 7-nm finFET
predictive process design kit", its front-end design rules), with diffusion shared between stacked
devices counted once. The kit's model card gives no junction parameters, so BSIM-CMG's own junction
capacitances apply. The dco bench shows the range's margin against that geometry at half and twice
its value.

## Control ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | ctl_clk from the aperture, 250 MHz |
| rst_n | in | 1 | Asynchronous reset, released synchronously |
| tdc_q | in | 52 | Thermometer code from the TDC |
| tdc_sign | in | 1 | Phase-sign decision, high when the DCO edge came first |
| count | in | 12 | Counter value |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, in, in, out | 4, 16, 1, 16 | Register port in the clk domain |
| band, fine, trim, dither | out | 7, 10, 6, 2 | DCO and aperture codes |
| line | out | 2 | TDC line load select, line[0] to load0 and line[1] to load1 |
| dco_en, div_en, div_ratio, count_en, count_clr | out | 1, 1, 2, 1, 1 | Block enables |
| locked | out | 1 | Lock indicator |

The control takes tdc_q and tdc_sign into flops on the clk rising edge, with no logic ahead of them,
together with the dither code of the window that they come from, and decodes and filters them on the
next rising edge. A fine code therefore changes 1.5 reference cycles after the window that measured
it, after that cycle's first DCO edge, and settles well before the next window. The window stays
open for at least 300 ps after ctl_clk rises, which covers the control's clock-tree delay.

## Register map

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (self-clearing), 2 warm, 3 hold, 8:4 N |
| 1 | STATUS (read) | 0 locked, 1 cal_fail, 2 lol (sticky, write 1 to clear), 3 n_error, 7:4 state, 8 last sign, 14:9 last q (both as sampled by the last clk edge), 15 reads 0 |
| 2 | BAND | band[6:0] |
| 3 | FINE | fine[9:0] |
| 4 | INTEGRATOR | integrator, 10 integer and 6 fractional bits |
| 5 | TRIM | trim[5:0] |
| 6 | PERIOD | P, the DCO period in TDC codes, 6 integer and 2 fractional bits |
| 7 | TARGET | q*[9:0], 6 integer and 4 fractional bits |
| 8 | GAIN | K in DCO periods per reference cycle per fine code, 16 fractional bits |
| 9 | LOOP | 1:0 alpha (0.09, 0.06, 0.12, 0.075), 3:2 damping (1.1, 0.8, 1.4, 1.0), 4 dither enable; 0x10 after reset |
| 10 | COUNT (read) | last count |
| 11 | DITHER | dither step s in codes, 4 fractional bits; 8 (half a code) after reset |
| 12 | LINE | line[1:0], the TDC line load select from 0 (lightest, shortest τ) to 3 (heaviest); 3 after reset |

BAND to LOOP, DITHER and LINE read their live values while the loop runs and can be written only while the
sequencer is idle. A CTRL write that changes N clears the warm bit, so a new N always starts cold.

| State | Name | Meaning |
|---|---|---|
| 0 | IDLE | stopped, or stopped by a calibration failure (cal_fail set) |
| 4 | BAND_SEARCH | binary search on band |
| 5 | BAND_WALK | walk on 64-cycle counts |
| 6 | GAIN | K and the line select from counts at fine 1/4 and 3/4 scale |
| 7 | FREQUENCY | one proportional fine step |
| 8 | SWEEP | the two slip sweeps |
| 9 | BANG_BANG | sign-driven pull onto the reference edge |
| 10 | TARGET | q* and trim centring |
| 1 | SCALE | loop gain division |
| 2 | ACQUIRE | PI loop closed, waiting for lock |
| 3 | LOCK | locked |

## Start-up

A cold start needs only CTRL. Release rst_n, then write CTRL with enable set and N between 12 and 24.

1. The DCO starts on band 64 with fine at mid-scale and trim 0, and the TDC line on its heaviest
   load, select 3, whose range covers a 3 GHz period at every corner.
2. A seven-step binary search on band counts DCO/4 over 32 reference cycles against 8N. A walk on
   64-cycle counts then moves the band one step at a time while the count error shrinks.
3. K is measured from 64-cycle counts at fine 1/4 and 3/4 scale, and one fine step brings the frequency
   within about 0.125 DCO period a reference cycle. The DCO slips through whole periods during each
   count, so the span of q over a count (q_max − q_min + 1) is a first P at select 3. The larger span
   S of the two counts sets the line select that keeps τ within 8 to 14 ps: 3 when N S > 339, 2 when
   N S > 307, 1 when N S > 264 and 0 otherwise. The select is applied before the slip sweeps, so P
   is measured on the chosen load. On band 0 or 127, a frequency step that takes fine to a rail
   stops with CAL_FAIL, because the target lies beyond the DCO's reach.
4. Two 64-cycle slip sweeps at fine +Δ and −Δ give P, K and the residual slip, which the fine code then
   removes. A bang-bang loop on the sign decision pulls the DCO edge onto the reference edge with a step
   of Δ/8 and a drift term that integrates the sign one code a cycle, bounded at an eighth of the step,
   so the swing can't reach the sign's arming point. While the pull still waits for its first change of
   sign, a late sign leaves the drift term alone. No change of sign in 63 cycles stops with CAL_FAIL.
   A corrected fine code within 16 codes of a rail on band 0 or 127 also stops with CAL_FAIL. q is then averaged over 32
   cycles to give q*, each sample unwrapped modulo P against the first one. If the sign holds for
   eight cycles in a row during this first average, the edge was lost at the sign's arming point and
   the wait runs once more. If the mean of q is not in the middle half of the span of q, trim moves the
   window and q* is measured again. The sign crossings of the two sweeps must agree with q*, each
   within a lone crossing's window and their sum within the two slips, which catches a sign that lags
   q. The second half of each sweep runs Δ/16 further from its start code, so that a slip near a
   simple fraction of a period still carries the edge through the sign's early window.
5. The 128-cycle count check starts when the fine code takes the correction, and runs beside the
   bang-bang pull, q* and the re-centring, which move the phase by less than a period. The PI loop
   then closes with its integrator preset and its gains divided by P and K.
6. LOCKED rises after 16 consecutive cycles with |q + k s − q*| ≤ 2 codes and fine outside the
   16-code rail margin, each judged on the edge after the one that samples it, and only after the
   count check has passed. A failed count check before LOCKED restarts the band search, and a second
   one with no LOCKED between stops with CAL_FAIL.

A cold start at N = 24 in the model at tt takes these reference cycles from the CTRL write, from the
model's per-state trace (`rinwin-model settle --trace` on the fit of the development model bench run
at tt of commit f9a2fcd, 2026-12-23, with the model's noise):

| State | Cycles | From cycle |
|---|---|---|
| BAND_SEARCH | 245 | 0 |
| BAND_WALK | 201 | 245 |
| GAIN | 135 | 446 |
| FREQUENCY | 24 | 581 |
| SWEEP, with the arithmetic after it | 259 | 605 |
| BANG_BANG | 25 | 864 |
| TARGET | 74 | 889 |
| SCALE | 14 | 963 |
| ACQUIRE | 19 | 977 |
| LOCKED rises | | 996 (3.98 µs) |

The count check runs from cycle 864 to about 995, beside BANG_BANG, TARGET and SCALE, so LOCKED
waits for it by only a few cycles. The cold-start plot below is from an earlier run and was not drawn
again.

The band search takes 7 counts of 32 cycles and the walk one count of 64 cycles a step, the gain two
64-cycle counts, and each slip sweep 64 cycles, so most of the spread between N and start phases lies
in the walk and the bang-bang pull. The worst cold start over N = 12 to 24 and eight start phases is
in the loop table below.

![Cold start at N = 24, loop model at tt](plots/cold_start.png)

The sequencer stops with cal_fail set when P lies outside 8 to 50, when no trim centres q*, when the
sign never changes or when the sign crossings disagree with q*. Every 4,096 cycles the divider and
counter run for 128 cycles, and a count outside 32N ± 1 is a false lock. While LOCKED is set,
|q + k s − q*| > P/4 for 4 cycles, a fine code within 16 codes of a rail or a failed count check clears LOCKED, sets lol
and restarts the band search. An acquisition time-out of 512 cycles does the same. While locked, the
control counts the early sign decisions in each window of 256 cycles and moves q* by a sixteenth of a
code towards the sign decision's balance point only after four windows in a row with a count more than
64 above 128, or four with a count more than 64 below it. A move back against the last one waits for
eight such windows, so a converged loop does not hunt between two values of q*, while drift in one
direction is still tracked at a sixteenth of a code every four windows. The dither step s is a design value, which the loop never changes, so DITHER keeps its
reset value of half a code unless you write it for a warm start. An N outside 12 to 24 sets n_error and
changes nothing else: N reads back unchanged, and a running loop keeps running.

A warm start skips steps 1 to 4. Write N with enable clear, then BAND, FINE, INTEGRATOR, TRIM, PERIOD,
TARGET, GAIN, LOOP, DITHER and LINE, then CTRL with enable, warm and hold set, and CTRL again with hold
cleared. The gain division takes 15 cycles and needs no reference edge, so you can run these writes on the
register port's own clock and hand clk over to ctl_clk while both are low. A warm start keeps the divider
and counter off until its first count check, 256 cycles after LOCKED.

## Loop

The filter computes fine = I + Kp e and I ← I + Ki e once a reference cycle, with e in DCO periods,
Kp = α/K and Ki = ρ/K. The default selects give α = 0.09 and ρ = 0.00167, so the damping α/(2√ρ) is 1.1
and the natural frequency √ρ f_ref is about 10 MHz. A linear model of the sampled loop, in which the
DCO integrates the fine code into phase and a code acts 1.5 reference cycles after its window, puts the
−3 dB bandwidth near 5.2 MHz with about 1.3 dB of peaking. With half a cycle, which the control can't
meet in timing, it gave 4.7 MHz and 1.2 dB. A gain K measured 25 % high or low moves the same model's
bandwidth to 6.8 or 3.9 MHz, with at most 1.5 dB of peaking. The model bench, which runs the control's RTL
against the quantised, dithered detector, measures the figures below.
The fine code is the rounded sum, and the rounding error is carried into the next cycle's sum, so a
proportional step smaller than one fine code still reaches the phase.

While the sequencer acquires, the filter raises Kp by half (Kp + Kp/2, truncated), which makes up the
slower pull from a start error that the 1.5-cycle delay causes. It returns to the plain Kp once LOCKED
is set, so the bandwidth, peaking and jitter below are those of the plain loop.

The window delay steps by half a TDC code for each dither code k, so the four windows cover one even
and one odd code, and the control adds k s back to q with s = 8/16 code. The TDC's codes alternate in
width (about 19 and 4 ps at tt), and averaged over the four windows the detector's transfer rises in
eight steps every two codes whatever the two widths are.

The model bench measures the loop with the control's own RTL and every noise source on, from the
schematic benches' characterisation at each corner (the clean-clone CI run of 2026-12-23 at commit
8400f2a). Each bandwidth tone's transfer is averaged over records until its standard
error is below 0.09 dB, with 0.2 τ of sinusoidal reference phase modulation, at every N from 12 to 24
with q* whole and half-integer.

| Figure, model | tt | ss | ff | Limit |
|---|---|---|---|---|
| Cold-start lock time, worst of N = 12 to 24 and eight start phases | 4.54 µs | 4.47 µs | 4.55 µs | 5 µs |
| −3 dB bandwidth over N = 12 to 24 | 4.88 to 5.41 MHz | 4.69 to 5.79 MHz | 4.72 to 5.52 MHz | 3 to 8 MHz |
| Peaking, largest | 1.41 dB | 1.37 dB | 1.56 dB | 2 dB |
| Largest standard error of a tone | 0.09 dB | 0.09 dB | 0.09 dB | |
| Random jitter at 6.0 GHz, 10 kHz to 100 MHz, estimate, worst of eight seeds | 1.77 ps | 2.74 ps | 1.24 ps | 5.0 ps (4.0 stretch) |
| The same, least of the eight seeds | 1.72 ps | 2.64 ps | 1.22 ps | |
| Deterministic jitter, every noise source off | 1.14 ps | 1.99 ps | 0.83 ps | |
| Largest output tone below 10 MHz, every noise source off | −56.1 dBc at 3.71 MHz | −49.9 dBc at 2.64 MHz | −53.5 dBc at 1.33 MHz | −40 dBc (own row) |
| CAL_FAIL when d can't be centred | set | set | set | set |

The random jitter figures are estimates from simulated sensitivities and device noise (the noise bench's
ISF and .noise figures) run in the model. The deterministic figures come from the same locked loop with
every noise source off. They are what the TDC's quantisation and the dither sequence leave, they are
not part of the random jitter, and you should add them to it as deterministic jitter. The alignment
moves q* about once in 10,000 windows once it has converged, so it adds no tone of its own.

The whole loop also runs as transistors, with the Verilated control in a co-simulation, for 28
reference cycles at N = 16 from a 20 ps start at each corner (the loop bench). The plot shows its
phase against the model's at each corner.

![Loop phase from a 20 ps step, transistors and model, loop bench in the clean-clone CI run of commit 8400f2a](plots/lock_transient.png)

The phase noise plot splits the output noise at 6.0 GHz by source in the model at tt. Each curve is
one locked run with the named sources on (parameters fitted in the development run of 2026-12-22 at
commit 10a7b48). The quantisation and dither floor (1.33 ps) is the largest part, and it sits at the
same offsets as the loop's bandwidth. The DCO alone gives 1.67 ps and the detector alone 1.30 ps. Each run includes the deterministic part, so the parts don't add as powers,
and the DCO-alone run differs from the all-sources run by its seed.

![Output phase noise at 6.0 GHz by source, loop model at tt](plots/phase_noise.png)

## Control timing

The control's SDC (flow/rinwin_control.sdc) states the interface that your integration must keep. All
times are against ctl_clk at the control's clk pin.

| Signal | Constraint | Source |
|---|---|---|
| tdc_q | settles 331 ps before ctl_clk at the latest window, holds 338 ps after it | tdc bench, worst of tt, ss and ff |
| tdc_sign | settles 1,447 ps before ctl_clk, holds 338 ps after it | tdc bench, as above |
| count | read a cycle after the gate closes, 2 ns budget | the counter's ripple settles within half a period |
| reg_addr, reg_wdata, reg_write, reg_rdata | 40 % of the period either side | host clocked by ctl_clk |
| band, fine, trim, dither and the enables | settle 2 ns after ctl_clk | the next window opens at least 2.3 ns after it |
| rst_n | not timed | asserted asynchronously, released through a two-flop synchroniser |

The q settling figure places the latest window at trim 63 and dither code 3, with the first DCO edge
one 2.9 GHz period after it. The control meets it because tdc_q and tdc_sign reach nothing but a rank
of flops. The routed control of commit 262bdaa meets setup with 21.35 ps of slack at the slow corner and
417.46 ps at the fast corner, and hold with 55.74 and 19.05 ps, with no slew or capacitance violation
(`make flow`, development run of 2026-12-23, with the kit's stock repair settings). It has 19,418
cells and 1,623 flops. The cold start's 1,148 flops run on a clock that the kit's ICGx1 cell stops
while the cold start idles with LOCKED set. The worst setup path runs from reg_addr to reg_rdata, through the read multiplexer, in the
800 ps that the register port's 40 % budgets on either side leave.

![Routed control, make flow at commit 10a7b48, 2026-12-22](plots/control_layout.png)

## Power

| Part at tt, 6.0 GHz (N = 24) | Power |
|---|---|
| DCO | 1.181 mW |
| Output buffer into the clock spine | 0.870 mW |
| Reference buffer, aperture and TDC | 0.037 mW |
| Divider and counter at the count check's duty | 0.0006 mW |
| Control in lock, gate-level activity of the routed netlist | 0.488 mW (plan's budget 0.5 mW) |
| Total | 2.58 mW (limit 32 mW) |

The figures are from the power bench at tt on the development flow of commit 262bdaa (2026-12-23).
The divider and counter run for 130 of every 4,226 reference cycles. The control's activity comes from
an Icarus run of the routed netlist with the kit's cell models beside the RTL, which agreed on every
output in every compared cycle, and OpenSTA reads its VCD of every net with the routed parasitics. Over
a cold start the control draws 1.124 mW, and in lock, with the cold start's clock gated off, 0.488 mW.

## Supply network

The loop and spur decks feed three domains from one source, the DCO, the detector (reference buffer,
aperture, TDC, divider and counter) and the output buffer. Both decks include the network from one file. Each domain connects through 0.5 Ω and 100 pH and
carries 50 pF of decoupling. Your floorplan must give each domain at least this decoupling and no more
shared impedance. The window delay d moves up to 1.50 ps per mV of detector supply at tt, 2.30 ps per mV at
ss and 0.93 ps per mV at ff, at trim 63 (tdc bench, transistors, in the clean-clone CI run of 2026-12-23 at commit 8400f2a), so ripple on
the detector domain reaches the loop as phase error.

## Reference spur

The spur bench runs the reference buffer, aperture, TDC, DCO and output buffer as transistors at 6.0
GHz (N = 24), with the divider present and held off and the outputs loaded as in the loop deck. The
supply network is the one above: each of the three domains connects to the ideal supply source through
0.5 Ω and 100 pH and carries 50 pF of decoupling. The domains meet only at that source, so the spur
that the bench sees reaches the DCO through its TDC tap and through the DCO domain's own supply
current. The DCO's band and fine code are held at the code nearest 6.0 GHz in the deck itself. The trim
and the reference's start put the DCO edge on ref_clk with the next DCO edge about half a period after
the window opens, as in lock, and the bench prints the mean TDC code that the run saw. The dither bits
follow the control's LFSR sequence through 100 Ω and change once a reference cycle, after the window
has closed.

The bench takes the rising edges of clk_out over 16 reference cycles after two cycles of settling. It
fits edge time against edge count with an offset, a period, a square term for slow drift and the tone
at f_ref all at once, and gives the spur as 20 log10(φ/2), with φ the tone's peak phase in radians.
The same deck with the reference held low and the dither held is the control, and its figure is the
method's resolution. The control runs drift slowly (−105 ppm/µs at tt, +174 at ss and +7 at ff at commit
be47235), which the square term takes out. At a 2 ps step the drift at tt falls to −10 ppm/µs, so most of it comes
from the integration step rather than the circuit.

| Figure, spur bench | tt | ss | ff | Limit |
|---|---|---|---|---|
| Reference spur | −81.6 dBc | −66.1 dBc | −81.5 dBc | −35 dBc |
| Resolution, the same deck with the reference held low | −103.3 dBc | −100.4 dBc | −109.0 dBc | |
| Spur as peak edge displacement | 4.4 fs | 26.2 fs | 4.5 fs | |
| DCO in the run | 5.9993 GHz | 5.9996 GHz | 5.9993 GHz | |
| Mean TDC code, and its range | 9.25 (8 to 10) | 6.75 (6 to 8) | 14.19 (13 to 16) | |
| Window opening to the sampled DCO edge, in DCO periods | 0.50 | 0.48 | 0.52 | |
| Dither change after the window closes, and before the next opens | 631, 1330 ps | 390, 1516 ps | 826, 1149 ps | |
| Time step | 3 ps | 5 ps | 2 ps | |

The table is from the clean-clone CI run of 2026-12-23 at commit 8400f2a, with the aperture's own trim
drivers and the dither changed 1.3 ns after the reference falls. The run before it (commit 39b2596),
with the change at 1.0 ns, gave −83.6, −79.2 and −81.5 dBc; at ss the change came only 90 ps after the
window closed there, and with doubled wire loads before it (failure note on the spur deck's dither
change), so the figure at ss depends on where in the cycle the dither moves, by 13 dB, far inside the
limit. With doubled wire loads the
worst spur is −68.4 dBc at ss in the same run. The step-size check and the shared domain below are
development runs of 2026-12-21 at commit be47235, before the dither unit was resized.
The same tt run at a 2 ps step gave −75.1 dBc, so the integration step moves the figure by about
1.5 dB. With the detector fed from the DCO's domain, one shared domain (`make spur-shared`, tt, the same
day and commit), the spur is −72.1 dBc with a resolution of −108.0 dBc, 4.4 dB above the split domains.

## Characterisation

The figures come from the block benches on transistor-level schematics with junction areas, without
extraction, in the clean-clone CI run of 2026-12-23 at commit 8400f2a. The dco bench runs each corner
at −40 and 105 °C. The detector rows are from the tdc bench, and the phase noise and detector jitter
from the noise bench that the model bench runs, so they are estimates from simulated sensitivities and
device noise.

| DCO and output buffer | tt −40 °C | tt 105 °C | ss −40 °C | ss 105 °C | ff −40 °C | ff 105 °C |
|---|---|---|---|---|---|---|
| Range, fine at its ends | 1.89–13.26 GHz | 1.50–11.82 GHz | 1.29–10.20 GHz | 1.01–9.11 GHz | 2.77–16.95 GHz | 2.25–15.08 GHz |
| Band 0 at fine 768, junction geometry ×1 | 12.08 GHz | 10.79 GHz | 9.47 GHz | 8.46 GHz | 15.07 GHz | 13.46 GHz |
| The same with the geometry ×0.5 and ×2 | 14.28, 9.24 GHz | 12.75, 8.26 GHz | 11.35, 7.11 GHz | 10.14, 6.36 GHz | 17.54, 11.76 GHz | 15.67, 10.50 GHz |
| Least band overlap | 10.79 % | 11.69 % | 11.61 % | 13.37 % | 10.89 % | 11.13 % |
| Largest band step | 1.85 % | 2.11 % | 2.57 % | 2.67 % | 1.31 % | 1.61 % |
| Least fine range | 12.02 % | 13.35 % | 13.29 % | 15.79 % | 11.67 % | 12.12 % |
| Fine LSB near 6 GHz | 1.88 MHz | 2.22 MHz | 1.87 MHz | 2.25 MHz | 1.78 MHz | 2.07 MHz |
| Fine step across the 511/512 carry | 1.36 MHz | 1.57 MHz | 1.36 MHz | 1.60 MHz | 1.34 MHz | 1.47 MHz |
| Phase kick across the carry, worst | 0.76 ps | 0.90 ps | 0.90 ps | 1.39 ps | 0.49 ps | 0.74 ps |
| Drift over 100 ns after a start from zero supply | 0.014 ppm | not run | −0.009 ppm | not run | 0.013 ppm | not run |
| DCO power near 6 GHz | 1.26 mW | 1.17 mW | 0.84 mW | 0.78 mW | 1.84 mW | 1.73 mW |
| Output buffer edge, far end of the spine | 13.6 ps | 16.0 ps | 20.1 ps | 23.8 ps | 9.4 ps | 10.7 ps |
| Output buffer duty | 45.7 % | 46.0 % | 46.1 % | 46.2 % | 46.1 % | 46.9 % |

![DCO band tuning at every corner, dco bench in the clean-clone CI run of commit 8400f2a](plots/dco_tuning.png)

The carry kick is the DCO's phase step when the fine code crosses 511/512, beyond what the two
frequencies predict, the worse of both directions at four change times a quarter period apart. It is
under a tenth of a TDC code at every corner.

| Detector | tt 25 °C | ss 105 °C | ff −40 °C |
|---|---|---|---|
| TDC line select that the cold start takes from an exact P | 1 | 0 | 3 |
| TDC τ at selects 0, 1, 2 and 3 (line deck) | 7.18, 9.38, 10.65, 13.23 ps | 10.13, 13.55, 15.70, 19.75 ps | 5.11, 6.57, 7.29, 8.94 ps |
| TDC τ at that select (transfer) | 9.53 ps | 10.27 ps | 8.97 ps |
| TDC range, stop offset excluded | 462 ps | 488 ps | 441 ps |
| Window delay at trim 0 (d0) | 471.2 ps | 667.5 ps | 330.6 ps |
| Aperture trim range above d0 | 545.8 ps | 649.5 ps | 488.4 ps |
| Aperture trim LSB, mean and largest step | 8.66, 12.37 ps | 10.31, 14.96 ps | 7.75, 12.46 ps |
| Window open after ctl_clk | 514 ps | 705 ps | 372 ps |
| Dither offsets of codes 1, 2 and 3 | 4.53, 9.50, 14.35 ps | 4.84, 9.83, 14.87 ps | 4.33, 9.20, 14.02 ps |
| 2δ/τ | 1.004 | 0.965 | 1.042 |
| 2δ/τ with doubled wire loads | 0.982 | 0.963 | 1.024 |
| TDC τ with doubled wire loads, at the select the cold start takes | 8.54 ps (select 0) | 12.29 ps (select 0) | 10.69 ps (select 3) |
| d against the detector supply at trims 0, 32 and 63 | 0.93, 1.23, 1.50 ps/mV | 1.46, 1.87, 2.30 ps/mV | 0.56, 0.75, 0.93 ps/mV |
| d against the control's supply, worst of the three trims | 0.0004 ps/mV | 0.0037 ps/mV | 0.0000 ps/mV |
| Sign decision balance against ref_clk | −0.15 ps | −0.74 ps | −0.09 ps |
| Sign decision arming point, before ref_clk (model bench) | 35.6 ps | 56.6 ps | 22.6 ps |
| DCO phase noise at 1 MHz from 6.0 GHz, estimate | −85.3 dBc/Hz | −83.1 dBc/Hz | −87.6 dBc/Hz |
| Reference buffer, aperture and TDC jitter, estimate | 1.68 ps | 2.36 ps | 1.34 ps |

The TDC line's two-fin stages each carry two switched capacitors, 0.05 fF on load0 and 0.30 fF on
load1, each with its own net's wire behind a one-fin transmission gate, so select 0 is the line's own
load and selects 1 to 3 slow it by about 1.3, 1.5 and 1.8 to 2.1 times. The cold start takes the
select from a first P that can err by −12 % to +19 %, and every select it can take over that span
holds τ within 8 to 14 ps at every corner, with doubled wire loads and at the crossings (tdc bench
rows tdc_tau_low and tdc_tau_high). The least margin is at tt with doubled wires, where select 0 can
be taken at 8.37 ps. The aperture's dither units switch the same loads, so δ stays half a code at
every select.

The trim sweep steps one code a 4 ns reference cycle, with the code changed 300 ps after ctl_clk as
the control changes it. Each of d's supply sensitivities moves one supply by 10 mV either way with the
other held, so the worst, 2.30 ps/mV at ss and trim 63 on the detector supply, is the one that the
supply network below must hold. The control's supply reaches d only through the aperture's one-fin
trim inputs.

A DCO edge that comes earlier than the arming point reads as late. The calibration allows for it, and
the model takes the measured point. The arming point comes from the model bench's own sweep in the
clean-clone CI run of commit 3514217, which steps the DCO's phase in 1.6 ns reference cycles
and splits the coarse bracket twice, or three times when it is still wider than 1 ps.

## Corner crossings

Outside CI the dco, tdc and counter benches also run at four crossings of the specification's ranges:
ss devices at −40 °C, ff devices at 105 °C and 0.665 V, and the passives against the devices (ss with
rfac and cfac at 0.8, ff with both at 1.2). Every row is met at every crossing (`make crossings` on
2026-12-23 at commit 95c9018, its dco runs again at commit 6cb85e0; the corner crossings document gives
each figure). The tightest is the dither step at ff with the passives at 1.2, 1.096 against 1.15, and
next the range's margin with twice the junction geometry, 6.36 GHz against 6.0 GHz with the ss devices
at 105 °C. At ss with the passives at 0.8 the tdc bench's rate deck first stopped on a time step that
was too long, and it now runs at 3 ps there.

## Mismatch

The mismatch bench draws eight fixed samples at tt, with seeds 1001 to 1008. In each sample every
transistor of the reference buffer, the aperture with its dither units and the TDC with its 52
latches, retiming flop and sign decision carries its own delvtrand from a Gaussian of 15 mV sigma,
761 devices in all, whatever their size. A positive delvtrand raises the current of either device
type, by 3.3 % at full drive for 15 mV. The values are written into the device lines, and every latch
and flop of the TDC gets a cell of its own, so no two instances share a value and every deck of a
sample holds the same devices. The bench reads every value back from ngspice and fails unless the 52
latch input devices all differ, the spread lies within 10 % of 15 mV and a probe device with a 15 mV
offset moves its current. The DCO and the benches' own fixtures (the DCO tap inverters and the TDC's
window load in the aperture decks) stay nominal.

Each sample's TDC transfer at trim 0, its window delay at trims 0 and 63, its four dither windows and
its sign decision's balance point against ref_clk come from transistors. The balance point is swept
with the 6.0 GHz ring in 3 ps and then 0.5 ps steps, one DCO offset in each 1.6 ns reference cycle.
The model is then fitted to each sample with the nominal DCO bands and arming point, and cold-started
without noise at every N from 12 to 24. The static phase error is the mean phase of the DCO edge
against ref_clk over the last 2,048 of 12,000 locked cycles, so it includes what the calibration and
the background alignment leave, and the table gives the worst N. Each sample's latch aperture comes
from its own latches 26 and 27, so the other latches' own offsets are left out of the transfer, and
the transfer's check windows are not run.

| Seed | TDC range | τ | Sign balance | Dither offsets 1, 2, 3 | Steps over τ/2 | Static phase error |
|---|---|---|---|---|---|---|
| 1001 | 565.1 ps | 11.56 ps | +3.49 ps | 5.82, 11.74, 17.88 ps | 1.007, 1.025, 1.061 | +4.17 ps (N = 20) |
| 1002 | 565.4 ps | 11.54 ps | −1.53 ps | 5.32, 11.28, 17.03 ps | 0.922, 1.034, 0.996 | −2.51 ps (N = 17) |
| 1003 | 560.6 ps | 11.46 ps | −1.05 ps | 5.07, 10.80, 16.21 ps | 0.885, 1.000, 0.945 | −1.61 ps (N = 16) |
| 1004 | 562.1 ps | 11.50 ps | −0.98 ps | 5.84, 12.07, 18.20 ps | 1.015, 1.084, 1.066 | −1.87 ps (N = 20) |
| 1005 | 563.9 ps | 11.45 ps | +3.45 ps | 6.12, 12.46, 18.66 ps | 1.069, 1.107, 1.083 | +4.18 ps (N = 18) |
| 1006 | 560.4 ps | 11.43 ps | −0.81 ps | 5.27, 11.12, 16.78 ps | 0.921, 1.025, 0.989 | −1.37 ps (N = 16) |
| 1007 | 562.4 ps | 11.39 ps | −0.38 ps | 5.45, 11.13, 16.77 ps | 0.957, 0.996, 0.990 | −1.11 ps (N = 22) |
| 1008 | 563.1 ps | 11.51 ps | +3.10 ps | 5.79, 11.90, 17.99 ps | 1.006, 1.062, 1.059 | +3.65 ps (N = 24) |

The figures are from the mismatch bench at tt in the clean-clone CI run of 2026-12-23 at commit
8400f2a, with junction areas and the aperture's own trim drivers.
The least TDC range is 560.4 ps against 333.4 ps and the largest static phase error 4.18 ps against
20 ps. Every dither step lies within 0.885 to 1.107 of τ/2, against the 0.85 to 1.15 that the bandwidth
needs. Spaced equally, the four windows would sit at 0, δ, 2δ and 3δ with δ a third of the third
offset, and no window departs from that by more than 0.031 code. The sign balance point spreads over
5.03 ps, from −1.53 to +3.49 ps, so three samples in eight exceed the 3 ps that the static phase error
budget allows the sign decision's offset. The static phase error follows the balance point within
1.0 ps, because the alignment holds the DCO edge there.

With doubled wire loads the same seeds give a least range of 681.9 ps, a largest static phase error of
5.83 ps and dither steps from 0.869 to 1.085 of τ/2, within the 0.85 to 1.15 bound, and the sign
balance point spreads from −1.94 to +4.84 ps. Each dither unit's gate conducts weakly at mid-swing on
a 0.7 V supply, so a 15 mV offset moves its step by up to 15 % (design review W3).

## Margins at single and double wire loads

Nothing analog is drawn, so the doubled-wire configuration stands in for extraction. It reruns every
block bench with each local net at twice its estimated wire load (0.30, 0.36 and 0.24 fF at tt, ss and
ff) and holds the figures to the specification's limits. The table gives each row's worst figure and
its margin at both loads.

The whole transistor loop is not in the doubled-wire configuration, because its three corners already
set CI's length. It runs with doubled wire loads at tt as `make loop-wires`, outside CI, and each run
is recorded here with its date and result, failures included.

| Date and commit | Result |
|---|---|
| 2026-12-21, 9a7deb1 | Void. The model's characterisation stopped on the counter gate deck, whose 55 ps clear pulse left bit 0 set with doubled loads (design review W1). |
| 2026-12-21, ca0f7f5 | Locked, with the gate deck mended. LOCKED rose in cycle 19 and held to cycle 28, and the static phase error was 5.99 ps with τ = 13.78 ps. The model followed the deck within 13.7 %. This version had the first dither unit, whose step grew with the wire load (W2). |
| 2026-12-21, 6a18592 | Locked. The dither unit sized like a line node. LOCKED rose in cycle 16 and held to cycle 28, the static phase error was 1.68 ps, the phase stayed within 2.06 ps of its mean over cycles 19 to 28, and the model followed the deck within 16.2 %. The co-simulation led by at most 0.88 ps. 3.3 CPU minutes for the loop deck. |
| 2026-12-22, 38fd680 | Locked, with the control's input flops and acquisition gain. LOCKED rose in cycle 17 and held to cycle 28, the static phase error was 1.88 ps, the phase stayed within 1.34 ps of its mean over cycles 19 to 28 with τ = 13.78 ps, and the model followed the deck within 10.6 %. The co-simulation led by at most 0.86 ps. 16.2 CPU minutes for the loop bench. |

<!-- margin table: generated by doc/margins.py -->
| Row | Limit | Unit | Figure, single wires | Margin | Figure, double wires | Margin | Margin change |
|---|---|---|---|---|---|---|---|
| range_low | ≤ 3 | GHz | 2.766 (ff temp=-40) | 0.234 | 2.762 (ff temp=-40) | 0.2381 | 0.004115 |
| range_high | ≥ 6 | GHz | 9.105 (ss temp=105) | 3.105 | 9.078 (ss temp=105) | 3.078 | −0.02731 |
| band_overlap | ≥ 5 | % | 10.79 (tt temp=-40) | 5.792 | 10.71 (tt temp=-40) | 5.715 | −0.07762 |
| tdc_range | ≥ 333.4 | ps | 440.6 (ff) | 107.2 | 408.6 (tt) | 75.23 | −32 |
| tdc_range_mismatch | ≥ 333.4 | ps | 457.6 (tt) | 124.2 | 404.6 (tt) | 71.23 | −53 |
| static_phase_error_mismatch | ≤ 20 | ps | 4.431 (tt) | 15.57 | 6.536 (tt) | 13.46 | −2.105 |
| reference_spur | ≤ −35 | dBc | −66.34 (ss) | 31.34 | −68.83 (ss) | 33.83 | 2.49 |
| lock_typical | ≥ 1 |  | 1 (tt) | 0 | not in this run |  |  |
| lock | ≥ 1 |  | 1 (tt) | 0 | not in this run |  |  |
| static_phase_error | ≤ 20 | ps | 3.246 (ff) | 16.75 | not in this run |  |  |
| model_agreement | ≤ 20 | % | 19.3 (ss) | 0.7 | not in this run |  |  |
| lock_time | ≤ 5 | us | 4.568 (tt) | 0.432 | 4.584 (ss) | 0.416 | −0.016 |
| bandwidth_low | ≥ 3 | MHz | 4.528 (ff) | 1.528 | 4.467 (tt) | 1.467 | −0.0611 |
| bandwidth_high | ≤ 8 | MHz | 5.792 (ff) | 2.208 | 5.898 (ff) | 2.102 | −0.1058 |
| peaking | ≤ 2 | dB | 1.521 (ff) | 0.4788 | 1.472 (ff) | 0.5283 | 0.0495 |
| jitter | ≤ 5 | ps | 2.022 (ss) | 2.978 | 2.104 (ss) | 2.896 | −0.0823 |
| jitter_stretch (stretch) | ≤ 4 | ps | 2.022 (ss) | 1.978 | 2.104 (ss) | 1.896 | −0.0823 |
| calibration_failure | ≥ 1 |  | 1 (tt) | 0 | 1 (tt) | 0 | 0 |
| power | ≤ 32 | mW | no figure |  | no figure |  |  |
| logic_bench | ≤ 0 |  | 0 (tt) | 0 | not in this run |  |  |
| logic_cases | ≥ 6 |  | 20 (tt) | 14 | not in this run |  |  |
| logic_reset | ≤ 0 |  | 0 (tt) | 0 | not in this run |  |  |
| flow_setup_slow | ≥ 0 | ps | no figure |  | not in this run |  |  |
| flow_hold_slow | ≥ 0 | ps | no figure |  | not in this run |  |  |
| flow_setup_fast | ≥ 0 | ps | no figure |  | not in this run |  |  |
| flow_hold_fast | ≥ 0 | ps | no figure |  | not in this run |  |  |
| flow_derate | ≥ 5 | % | no figure |  | not in this run |  |  |
| flow_route | ≤ 0 |  | no figure |  | not in this run |  |  |
| cosim_lead (own) | ≤ 1 | ps | 0.9641 (ss) | 0.0359 | not in this run |  |  |
| model_tau_low (own) | ≥ 8 | ps | 8.963 (ff) | 0.9635 | 8.542 (tt) | 0.5417 | −0.4218 |
| model_tau_high (own) | ≤ 14 | ps | 13.43 (tt) | 0.5671 | 12.29 (ss) | 1.713 | 1.146 |
| alignment_tone (own) | ≤ −40 | dBc | −47.92 (ss) | 7.92 | −50.38 (ss) | 10.38 | 2.46 |
| fine_carry_monotonic (own) | ≥ 1 |  | 1 (tt temp=-40) | 0 | 1 (tt temp=-40) | 0 | 0 |
| fine_carry_kick (own) | ≤ 1.8 | ps | 1.392 (ss temp=105) | 0.4079 | 1.297 (ss temp=105) | 0.5026 | 0.0947 |
| f_three_quarter (own) | ≥ 6 | GHz | 8.458 (ss temp=105) | 2.458 | 8.434 (ss temp=105) | 2.434 | −0.0236 |
| f_three_quarter_half_junction (own) | ≥ 6 | GHz | 10.14 (ss temp=105) | 4.135 | 10.1 (ss temp=105) | 4.102 | −0.0338 |
| f_three_quarter_twice_junction (own) | ≥ 6 | GHz | 6.358 (ss temp=105) | 0.3577 | 6.344 (ss temp=105) | 0.3444 | −0.0133 |
| tdc_tau_low (own) | ≥ 8 | ps | 8.938 (ff) | 0.9381 | 8.37 (tt) | 0.3699 | −0.5682 |
| tdc_tau_high (own) | ≤ 14 | ps | 13.23 (tt) | 0.7741 | 12.18 (ss) | 1.823 | 1.049 |
| tdc_hold_after_ctl (own) | ≥ 300 | ps | 371.6 (ff) | 71.56 | 405.2 (ff) | 105.2 | 33.68 |
| dither_step (own) | ≥ 0.85 and ≤ 1.15 |  | 1.042 (ff) | 0.108 | 0.9632 (ss) | 0.1132 | 0.0052 |
| dither_step_mismatch_low (own) | ≥ 0.85 |  | 0.8702 (tt) | 0.0202 | 0.8936 (tt) | 0.0436 | 0.0234 |
| dither_step_mismatch_high (own) | ≤ 1.15 |  | 1.13 (tt) | 0.0196 | 1.074 (tt) | 0.0758 | 0.0562 |
| counter_gate16 (own) | ≤ 0 |  | 0 (tt) | 0 | 0 (tt) | 0 | 0 |

Generated by doc/margins.py from the spec/values.csv of both configurations in the clean-clone CI run of 2026-12-23 at commit 3514217. The figure is
the worst over the corners (and temperatures) at which the row is judged, the margin is its distance
from the limit (negative where the row is missed), and the change is the double-wire margin less the
single-wire one. Rows of the whole loop, the logic and the flow are not in the doubled-wire
configuration. "Not built" marks a row whose bench does not exist yet, and "no figure" one whose
bench gave no value at some corner, so that the run records none for the row (the pending list
gives the reason).
<!-- end of margin table -->

Doubling the wire loads moves the DCO by under 0.4 % and leaves the counter and the carry within
their rows. It lengthens the line, so the cold start takes select 0 at tt and ss and select 3 at ff,
where τ at the select it takes is 8.54, 12.29 and 10.69 ps, and the dither unit keeps 2δ/τ within
0.963 to 1.024. Every select that the cold start can take holds τ at 8.37 ps or more (tt). The model
bench gives every figure in this configuration: lock times of 4.55, 4.58 and 4.50 µs at tt, ss and
ff, random jitter of 1.75, 2.10 and 1.52 ps and alignment tones of −53.2, −50.4 and −55.4 dBc.
