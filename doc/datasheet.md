# Rinwin datasheet

Rinwin multiplies a 250 MHz reference by N = 12 to 24 and phase-locks a three-stage ring DCO without a
divider in lock. Once per reference cycle the aperture generator opens a window a trimmed delay d after
the reference edge. The TDC's delay line starts on that edge and is sampled by the first DCO rising edge
inside the window, so each cycle gives one code q, the distance from the window edge to the next DCO
edge. The control's PI filter moves the DCO's fine code to hold q at the target q*, where the DCO edge
lines up with the reference edge. The technique follows "Low-Power Dividerless Frequency Synthesis Using
Aperture Phase Detection", sections II-A to II-C, with the charge pump replaced by a TDC and a digital
filter.

This release is the first closed loop. The warm start is built and locks on transistors at the typical
corner. The cold start (band search, frequency step and calibration) and the model are not built yet,
so you must load the warm-start registers yourself.

## Blocks

| Block | Ports, before vdd vss | Devices | Function |
|---|---|---|---|
| ref_buffer | in out | 4 | Even inverter chain that squares the reference |
| aperture | ref_clk trim0..trim5 win ctl_clk | 48 | win is ref_clk delayed by d = d0 + trim LSB, ctl_clk is ref_clk inverted |
| tdc | win dco_tdc ref_clk q0..q51 sign | 622 with its leaves | Retiming flop, 52-stage line with sense latches, phase-sign flop |
| dco | en band0..band6 fine0..fine9 dco_out dco_tdc dco_div | 67 | Three-stage ring with binary band and fine banks on each node |
| divider | in en ratio0 ratio1 out | 48 with its flops | TSPC prescaler by 2, 4 or 8, still while en is low |
| counter | clk en clr q0..q11 | 213 with its flops | 12-bit counter, TSPC for three bits and static above |
| output_buffer | in out | 8 | Tapered inverter chain into the clock spine |

A set band bit adds capacitance, so a larger band code is slower. A set fine bit removes load, so a
larger fine code is faster and the DCO gain K is positive.

## Control ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | ctl_clk from the aperture, 250 MHz |
| rst_n | in | 1 | Asynchronous reset, released synchronously |
| tdc_q | in | 52 | Thermometer code from the TDC |
| tdc_sign | in | 1 | Phase-sign flop |
| count | in | 12 | Counter value |
| reg_addr, reg_wdata, reg_write, reg_rdata | in, in, in, out | 4, 16, 1, 16 | Register port in the clk domain |
| band, fine, trim | out | 7, 10, 6 | DCO and aperture codes |
| dco_en, div_en, div_ratio, count_en, count_clr | out | 1, 1, 2, 1, 1 | Block enables |
| locked | out | 1 | Lock indicator |

The control reads tdc_q and tdc_sign on the clk rising edge and updates fine on the same edge, so a
code changes after the cycle's first DCO edge and settles well before the next window. The window stays
open for at least 300 ps after ctl_clk rises, which covers the control's clock-tree delay.

## Register map

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 enable, 1 restart (self-clearing), 2 warm, 3 hold, 8:4 N |
| 1 | STATUS (read) | 0 locked, 1 cal_fail, 2 lol (sticky, write 1 to clear), 3 n_error, 7:4 state, 8 last sign, 14:9 last q |
| 2 | BAND | band[6:0] |
| 3 | FINE | fine[9:0] |
| 4 | INTEGRATOR | integrator, 10 integer and 6 fractional bits |
| 5 | TRIM | trim[5:0] |
| 6 | PERIOD | P, the DCO period in TDC codes, 6 integer and 2 fractional bits |
| 7 | TARGET | q*, 6 integer and 2 fractional bits |
| 8 | GAIN | K in DCO periods per reference cycle per fine code, 16 fractional bits |
| 9 | LOOP | 1:0 alpha (0.09, 0.06, 0.12, 0.075), 3:2 damping (1.1, 0.8, 1.4, 1.0) |
| 10 | COUNT (read) | last count |

BAND to LOOP read their live values while the loop runs and can be written only while the sequencer is
idle. cal_fail reads 0, because the calibration is not built yet.

## Start-up

You start Rinwin with a warm start.

1. Release rst_n with the DCO disabled.
2. Write BAND, FINE, INTEGRATOR, TRIM, PERIOD, TARGET, GAIN and LOOP.
3. Write CTRL with enable, warm and hold set and N between 12 and 24. The control checks N, enables
   the DCO and computes the loop gains from P and K in 9 cycles.
4. Write CTRL again with hold cleared. The PI loop closes at once on e = (q − q*)/P.

Steps 1 to 4 need no reference edge, so you can run them on the register port's own clock and hand clk
over to ctl_clk while both are low. The filter then acts on the first ctl_clk edge.
5. LOCKED rises after 16 consecutive cycles with |q − q*| ≤ 2 codes, about two time constants of the
   loop.

While LOCKED is set, |q − q*| > P/4 for 4 cycles or a fine code within 16 codes of a rail clears LOCKED,
sets the sticky lol bit and returns the sequencer to idle with every code held. An acquisition time-out of
512 cycles without LOCKED does the same. Any write of N clears LOCKED and restarts. An N outside 12 to 24
sets n_error and leaves the sequencer idle. A request without the warm bit leaves the sequencer idle,
because the cold start is not built yet.

## Loop

The filter computes fine = I + Kp e and I ← I + Ki e once a reference cycle, with e in DCO periods,
Kp = α/K and Ki = ρ/K. The default selects give α = 0.09 and ρ = 0.00167, so the damping α/(2√ρ) is 1.1
and the natural frequency √ρ f_ref is about 10 MHz. By the loop equations this puts the −3 dB bandwidth
near 4.8 MHz with about 1.1 dB of peaking. These are design values, because the model that will measure
bandwidth and peaking is not built yet.

## Supply network

The loop deck feeds three domains from one source, the DCO, the detector (reference buffer, aperture,
TDC, divider and counter) and the output buffer. Each domain connects through 0.5 Ω and 100 pH and
carries 50 pF of decoupling. Your floorplan must give each domain at least this decoupling and no more
shared impedance.

## Characterisation

The figures come from the block benches on transistor-level schematics, without extraction, through the
sign-off run of 2026-12-20. The DCO bench runs at each corner at −40 and 105 °C.

| Figure | tt 25 °C | ss 105 °C | ff −40 °C |
|---|---|---|---|
| DCO range, fine at its ends | 1.69–10.34 GHz | 1.01–6.95 GHz | 2.80–15.41 GHz |
| Least band overlap | 10.1 % | 10.9 % | 10.3 % |
| Largest band step | 1.98 % | 2.59 % | 1.27 % |
| Fine LSB near 6 GHz | 1.55 MHz | 1.47 MHz | 1.58 MHz |
| DCO power near 6 GHz | 1.16 mW | 0.73 mW | 1.81 mW |
| Output buffer edge, far end of the spine | 14.0 ps | 22.8 ps | 8.8 ps |
| TDC τ | 11.3 ps | 17.5 ps | 7.2 ps |
| TDC range, stop offset excluded | 561 ps | 869 ps | 352 ps |
| TDC stop offset | 32.4 ps | 45.6 ps | 26.3 ps |
| Aperture d0 at trim 0 | 448 ps | 634 ps | 314 ps |
| Trim LSB, largest | 12.0 ps | 16.3 ps | 10.1 ps |
| Window open after ctl_clk | 459 ps | 621 ps | 335 ps |

The tt column of the DCO is taken at 25 °C from the development runs, and the sign-off runs at −40 and
105 °C bracket it. How each margin moves when the wire loads double is not reported yet.
