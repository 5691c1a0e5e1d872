# The control misses setup from tdc_q by 2.26 ns at the slow corner

The control decodes tdc_q and runs the loop filter, the calibration and the lock detector on it in
the same ctl_clk cycle that samples it, so the registers that the code reaches (filter.residue,
the integrator and fine among them) see the whole decode and filter as one combinational path from
the port. The SDC gives that path only what the TDC leaves: at the latest window (trim 63, dither
code 3) the first DCO edge of a 2.9 GHz period falls 331 ps before ctl_clk, and q settles after it.

The stock flow with the sign-off timing of flow/signoff_timing.tcl (development run of 2026-12-22 on
the h-flow branch at commit b1a2762 with its uncommitted SDC and repair changes) gave a worst setup
slack of −2,259.6 ps at the slow corner and −913.9 ps at the fast corner, both on tdc_q[26] to
filter.residue[14], with a total negative slack of −2.2 µs at the slow corner. Hold met at both
corners (50.9 and 1.3 ps), the route had no violations and the derate was 5 %.

Cause: the plan reads q and writes the codes on the same ctl_clk edge, and the RTL models that as
zero-delay logic from the port. About 2.7 ns of logic at the slow corner does not fit in 0.33 ns,
and no repair of the netlist can close it.

Mend (commit 3c99cd6): tdc_q and tdc_sign go into flops at ctl_clk with no logic ahead of them, and
with them the dither code of the window they were taken in and whether the loop was running. The
decoder, the dithered error, the filter, the calibration, the lock detector and the alignment work on
the flops' outputs on the next edge, so a code now reaches the DCO 1.5 reference cycles after its
window instead of 0.5, and the filter's first step comes on the second edge after the loop closes.
STATUS reads q and sign from the same flops, so its "last q" is the one sampled by the last edge. The
other way, a filter that precomputes the code for each of the 53 values of q and lets the sampled
thermometer choose, would keep the delay but leave a 53-way choice, the rounding and the clamp in the
331 ps that q leaves, and it would multiply the filter's adders by 53; it was not tried.

Two parts of the cold start follow the longer delay:

- Each sweep's second-half code is written on the edge of sample 30, not 31, so that it first acts
  on sample 32 and each half keeps 31 slip steps.
- The bang-bang step is delta/8 rather than delta/4, since a bang-bang loop's swing grows with its
  delay. With delta/4 kept, the logic bench on this commit ended cold starts at N = 12 with CAL_FAIL at
  ff and at tt (cases cold_start, residual_and_gain, clamped_sweep and arming_point); at N = 12, delta/4
  moves the edge about 0.05 of a period, 17 ps, a cycle, so a swing of two steps crosses the arming
  point 19.8 ps ahead of the reference at ff. With delta/8 the pull onto the reference edge takes
  about twice as many cycles.
- The bang-bang step no longer doubles after 32 and 48 cycles without a change of sign (commit
  10a7b48). A further reading of the change found that the doubled step, delta/4 again, still
  crossed the arming point at ff before the code turned, and 1 of 128 cold starts at N = 12 to 15
  over 32 start phases ended in CAL_FAIL, 10 of 128 with K halved. The logic bench's case
  bang_bang_pull runs these starts, and every one of them locks with the fixed step.

The extra cycle slowed the pull from a start error. At the commit with the input flops alone, the
logic bench's case held_fine (the free model loop at ff from a 20 ps start, judged as the loop bench
judges the transistors) saw LOCKED from cycle 25 against cycle 24, and the transistor loop at ff locked
from cycle 24 exactly. One of the lost cycles is the lock detector's, which now judges each sample an
edge after it is taken; the rest is the slower settling. A larger α for the whole loop, LOOP's select
2, settled fast enough, but in a trial with the model at ff (the model bench's fit, N = 15 and 22,
`rinwin-model bandwidth --loop-select 2`) its bandwidth reached 8.16 MHz against the specification's
8 MHz. The filter therefore raises its proportional gain by half while the sequencer acquires and
returns to the plain gain at LOCKED (commit b3bac12), so every locked figure keeps the plain loop. The
same case then locked from cycle 22 at ff and cycle 19 at tt and ss.

Results, before the mend from the clean-clone CI run of 2026-12-21 at commit a6e815e, and with it
from development runs of 2026-12-22 at commit 10a7b48:

| Run | Before the mend | With the mend |
|---|---|---|
| make flow, worst setup slack, slow and fast corners | −2,259.6 ps, −913.9 ps | +18.1 ps, +373.2 ps |
| model bench, lock time, tt, ss, ff | 4.42, 4.48, 4.32 µs | 4.48, 4.54, 4.43 µs |
| model bench, bandwidth, tt, ss, ff | 4.31–4.99, 4.23–4.95, 4.31–5.14 MHz | 4.80–5.60, 4.63–5.65, 4.84–5.66 MHz |
| model bench, peaking, tt, ss, ff | 1.38, 1.31, 1.51 dB | 1.47, 1.38, 1.56 dB |
| model bench, random jitter, tt, ss, ff | 1.55, 2.39, 1.09 ps | 1.63, 2.48, 1.15 ps |
| loop bench, LOCKED from cycle, tt, ss, ff | 19, 16, 23 | 20, 17, 23 |
| logic bench | 0 failures in 18 cases | 0 failures in 19 cases |

The extra cycle costs phase margin, which raises the peaking and, as in any second-order loop whose
phase margin falls, moves the −3 dB point out.
