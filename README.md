# Rinwin

Rinwin is a dividerless all-digital clock synthesiser for the PHY of a wide stacked-memory interface.
It multiplies a 250 MHz reference by N = 12 to 24, so its output runs from 3.0 to 6.0 GHz in 250 MHz
steps, on the ASAP7 low-threshold FinFET models at 0.7 V ±5 % from −40 to 105 °C.

Its phase detector is an aperture detector. Once per reference cycle a window opens a trimmed delay d
after the reference edge, and a delay-line TDC times the first DCO edge inside that window. No divider
runs in lock. A PI filter at the reference rate moves the DCO's fine code to hold the TDC code at a
calibrated target q*, where the DCO edge lines up with the reference edge. The window delay is dithered
in steps of half a TDC code, so that the four windows cover one even and one odd code, and the dither is
added back to the code, which makes the coarse TDC act as a linear detector. The technique follows
"Low-Power Dividerless Frequency Synthesis Using Aperture Phase Detection" (sections II-A to II-D),
with the charge pump replaced by a TDC and a digital filter.

The control starts the loop by itself: a band search with the divider and counter, a gain measurement,
a calibration of the detector against the DCO period, trim centring and the handover to the PI loop,
with lock, loss-of-lock and false-lock detection. The cold start also sets the TDC line's two-bit load
select (line[1:0], register LINE), which the aperture's dither units follow, so the TDC step stays
within 8 to 14 ps at every corner and wire load. An event-driven C++ model runs the same control,
Verilated from the same RTL, against blocks fitted at each corner. Every device of the schematics
carries junction areas and perimeters from one per-fin geometry taken from the kit's layout rules.
Nothing analog is drawn, so a second sign-off configuration reruns every block bench with doubled wire
loads in place of extraction.
The control goes through the kit's stock OpenROAD flow (`make flow`) in CI and meets setup and hold at
the slow and fast corners. Its power comes from a gate-level run of the routed netlist over a cold start
and lock. The calibration's one-shot arithmetic runs in sequence on shared adders, and the cold start
runs on a gated clock that stops once the loop is locked.

```
 ref_in ─► ref_buffer ─ref_clk─┬─► aperture ─win────────────► tdc ─q[51:0], sign─┐
              │ arm_n          │   ▲ trim, dither, line     ▲ ▲ ▲                 ▼
              └────────────────┼───┼─────────────────────────┘ │ └─ dco_tdc  rinwin_control
                               └───┼──────────── ctl_clk ───────┘             PI filter, cold start,
                                   └─ trim, dither, line[1:0] ◄──────────── calibration, dither,
                 ┌───────────────────── band[6:0], fine[9:0], dco_en ◄───── lock detection, registers
                 ▼                                                                           ▲
                dco ─dco_div─► divider ─► counter ─count[11:0] (gated on for counts) ────────┘
                 └─dco_out─► output_buffer ─► clk_out (1 mm clock spine)
```

## Results

Figures come from transistor-level schematics with junction areas (no extraction) or from the model,
as the run column says. Limits are the specification's, except the rows marked as the project's own.
Every figure is from the clean-clone CI run of 2026-12-23 at commit acd74a2, in its main configuration
(see CI below). The dco, tdc, counter and spur benches gave the same figures as in the run of commit
3514217, because no circuit changed. The datasheet's margin table gives every row again with doubled wire loads, from the
run of commit 3514217.

| Row | Limit | Result | Run |
|---|---|---|---|
| Lock at tt (lock_typical) | locked | locked, LOCKED from cycle 20 | loop bench, tt, transistors |
| Lock at every corner (lock) | locked | tt locked from cycle 20, ss from cycle 17, ff from cycle 20 | loop bench, transistors |
| Static phase error | ≤ 20 ps | 0.76 ps tt, 1.80 ps ss, 1.15 ps ff | loop bench, transistors |
| Model agreement | ≤ 20 % | 8.1 % tt, 20.6 % ss (miss, pending), 5.9 % ff | loop bench, model against transistors |
| Co-simulation lead (own row) | ≤ 1 ps | 0.83 ps tt, 0.94 ps ss, 0.94 ps ff | loop bench |
| Lock time from cold start, every N from 32 start phases | ≤ 5 µs | 4.32 µs tt, 4.04 µs ss, 4.20 µs ff | model bench, model |
| Bandwidth | 3–8 MHz | 4.70–5.54 MHz tt, 4.77–5.41 MHz ss, 4.53–5.69 MHz ff | model bench, model |
| Peaking | ≤ 2 dB | 1.49 dB tt, 1.43 dB ss, 1.43 dB ff (each ± 0.09 dB) | model bench, model |
| Random jitter at 6.0 GHz, estimate, worst of eight seeds | ≤ 5.0 ps (4.0 stretch) | 1.77 ps tt, 2.04 ps ss, 1.26 ps ff | model bench, model from simulated sensitivities and device noise |
| Alignment tone, noiseless (own row) | ≤ −40 dBc | −49.5 dBc tt, −47.9 dBc ss, −53.6 dBc ff | model bench, model, every noise source off |
| Calibration failure flagged | set | set at tt, ss and ff | model bench, model |
| Logic bench (logic_bench, logic_cases) | 0 failures, ≥ 6 cases | 0 failures in 24 cases | logic bench, model with the Verilated control (`make logic-test`) |
| Control reset (logic_reset) | 0 unknown outputs | 0 | logic tests, Icarus (`make rtl-test`) |
| Counter 16-cycle gate (own row) | no count error | 0 at tt, ss and ff | counter bench, transistors |
| Lowest frequency (range_low) | ≤ 3.0 GHz | 2.77 GHz (worst, ff −40 °C) | dco bench, every corner at −40 and 105 °C |
| Highest frequency (range_high) | ≥ 6.0 GHz | 9.11 GHz (worst, ss 105 °C) | dco bench, as above |
| Band 0 at fine 768, junction geometry at 1, 0.5 and 2 times its value (own rows) | ≥ 6.0 GHz | 8.46, 10.14 and 6.36 GHz (worst, ss 105 °C) | dco bench, as above |
| Band overlap (band_overlap) | ≥ 5 % | 10.79 % (worst, tt −40 °C) | dco bench, as above |
| Fine carry monotonic (own row) | monotonic | monotonic at every corner and temperature | dco bench, as above |
| Fine carry kick (own row) | ≤ 1.8 ps | 1.39 ps (worst, ss 105 °C) | dco bench, as above |
| TDC range (tdc_range) | ≥ 333.4 ps | 462 ps tt, 488 ps ss, 441 ps ff | tdc bench, transistors |
| TDC step at every line select the cold start can take (own rows tdc_tau_low, tdc_tau_high) | 8–14 ps | 9.38–13.23 ps tt, 10.13 ps ss, 8.94 ps ff | tdc bench, transistors, first P within −12 % and +19 % |
| TDC step at the select the control took in each model cold start (own rows model_tau_low, model_tau_high) | 8–14 ps | 9.53–13.43 ps tt, 10.27 ps ss, 8.96 ps ff | model bench, Verilated control |
| Window open after ctl_clk (own row) | ≥ 300 ps | 514 ps tt, 705 ps ss, 372 ps ff | tdc bench, transistors |
| Dither step, 2δ/τ (own row) | 0.85–1.15 | 1.004 tt, 0.965 ss, 1.042 ff | tdc bench, transistors |
| TDC range, worst of eight mismatch samples (tdc_range_mismatch) | ≥ 333.4 ps | 457.6 ps | mismatch bench, tt, transistors |
| Static phase error, worst of eight mismatch samples (static_phase_error_mismatch) | ≤ 20 ps | 4.37 ps | mismatch bench, tt, model fitted to each sample |
| Dither steps of every mismatch sample, 2δ/τ (own rows) | 0.85–1.15 | 0.870–1.130 | mismatch bench, tt |
| Reference spur at 6.0 GHz (reference_spur) | ≤ −35 dBc | −81.4 dBc tt, −66.3 dBc ss, −81.5 dBc ff | spur bench, transistors |
| Power at 6.0 GHz (power) | ≤ 32 mW | 2.58 mW, of which the control 0.488 mW | power bench, tt, gate-level activity of the routed control, CI run of commit acd74a2 (the same figures as the development run of commit 262bdaa) |
| Control power in lock (own row control_power) | ≤ 0.5 mW | 0.488 mW | as above |
| Routed control, setup slack at slow and fast (flow_setup_slow, flow_setup_fast) | ≥ 0 ps | 21.35 ps slow, 417.46 ps fast | `make flow` and flow bench, CI run of commit acd74a2 (the same figures as the development run of commit 262bdaa) |
| Routed control, hold slack at slow and fast (flow_hold_slow, flow_hold_fast) | ≥ 0 ps | 55.74 ps slow, 19.05 ps fast | as above |
| Routed control, derate and route violations (flow_derate, flow_route) | ≥ 5 %, 0 | 5 %, 0 | as above |
| Routed control, slew and capacitance violations (own rows flow_slew, flow_capacitance) | 0 | 0, 0 | as above |
| Routed control, fanout violations (own row flow_fanout) | 0 | not measured: no fanout limit is in force (pending, largest fanout 77) | as above |

With doubled wire loads every row keeps its limit (the datasheet's margin table), and the model bench
gives every figure at ss, where the cold start takes line select 0 at τ = 12.3 ps. The closest is the
line step at tt, where the cold start can take select 0 at 8.37 ps against 8 ps. The whole loop at tt
with doubled loads (`make loop-wires`, outside CI) locked from cycle 17 with a static phase error of
1.88 ps at commit 38fd680 (2026-12-22), before the junction areas and the line select; it was not run
again.

Block figures against the plan's first-cut budgets:

| Figure | Budget | Result | Run |
|---|---|---|---|
| DCO band step | ≤ 4 % | 2.67 % worst (ss 105 °C) | dco bench |
| DCO fine range, least | ≥ step + 5.5 % | 11.67 % least (ff −40 °C), against a largest step of 2.67 % | dco bench |
| DCO fine LSB near 6 GHz | ≤ 2 MHz | 2.25 MHz worst (ss 105 °C; miss, pending dco_fine_lsb) | dco bench |
| DCO drift over 100 ns from a zero-supply start | stated | 0.014 ppm worst | dco bench, −40 °C |
| DCO power near 6 GHz | ≤ 4 mW | 1.84 mW worst (ff −40 °C) | dco bench |
| DCO phase noise at 1 MHz from 6.0 GHz, estimate | ≤ −85 dBc/Hz | −85.3 tt, −83.1 ss (miss, pending dco_phase_noise), −87.6 ff | noise bench inside the model bench |
| Reference buffer, aperture and TDC jitter, estimate | ≤ 0.6 ps | 1.68 ps tt, 2.36 ps ss, 1.34 ps ff (miss) | noise bench inside the model bench |
| Output buffer edge at the far end of the spine | ≤ 25 ps | 23.8 ps worst (ss 105 °C) | dco bench |
| TDC τ at the line select the cold start takes | 8–14 ps | 9.53 ps tt (select 1), 10.27 ps ss (select 0), 8.97 ps ff (select 3) | tdc bench, transfer |
| TDC DNL | ≤ 0.5 LSB | 0.69 LSB tt, 0.63 ss, 0.67 ff (all miss) | tdc bench |
| TDC stop offset | ≤ 40 ps | 36.6 ps tt, 49.2 ps ss (miss), 28.4 ps ff | tdc bench |
| Aperture trim: range above d0, largest step, monotonic | ≥ 380 ps, ≤ 16 ps, monotonic | 545.8 ps and 12.37 ps tt, 649.5 ps and 14.96 ps ss, 488.4 ps and 12.46 ps ff, monotonic at each | tdc bench, at the 4 ns reference period |
| d's supply sensitivity, worst of trims 0, 32 and 63 | stated | detector supply 1.50 ps/mV tt, 2.30 ss, 0.93 ff (at trim 63); the control's supply at most 0.003 ps/mV | tdc bench, each supply on its own |
| Sign decision balance, held at ctl_clk | within ±3 ps | −0.15 ps tt, −0.74 ps ss, −0.09 ps ff, held | tdc bench at 6.0 GHz |
| Sign decision balance over eight mismatch samples at 15 mV sigma | offset within 3 ps | −1.51 to +3.84 ps, a spread of 5.35 ps (one sample beyond 3 ps) | mismatch bench, tt |
| Sign decision arming point, before ref_clk | stated | 35.6 ps tt, 56.6 ps ss, 22.6 ps ff | model bench's arming sweep at 6.0 GHz |
| Stop at 6.0 GHz | rises at the first DCO edge, falls within one DCO cycle | every cycle at tt, ss and ff | tdc bench |
| Counter full count and 10 µs hold | no error | 0 count errors over 4,096 states at 1.7 GHz, 0 hold errors | counter bench (`make counter-full`), ss 105 °C, 2026-12-20 |

![DCO band tuning at every corner, dco bench in the clean-clone CI run of commit 8400f2a](doc/plots/dco_tuning.png)

![Loop phase from a 20 ps step, transistors and model, loop bench in the clean-clone CI run of commit 8400f2a](doc/plots/lock_transient.png)

The plots come from the clean-clone CI run of commit 8400f2a, before the line select, and were not drawn again.

## The control's layout

The control goes through the stock OpenROAD flow on ASAP7 (`make flow`, configuration and SDC in
`flow/`), synthesised at the slow corner and repaired at slow and fast. Its sign-off timing then reads
the routed design and its extraction with one corner's Liberty at a time and the SDC's 5 % derate. The
SDC takes the TDC's input delays from the tdc bench, worst of tt, ss and ff: q settles 330.9 ps and
sign 1447 ps before ctl_clk (ss), and both hold 338.3 ps after it (ff).

The control takes tdc_q and tdc_sign into flops with no logic ahead of them and decodes and filters
them on the next edge, so a code acts 1.5 reference cycles after its window. The first routed control
decoded and filtered q in the cycle that sampled it and missed setup by 2.26 ns at slow, and the
failure note on the control's TDC input timing gives the change and what it cost the loop.

The calibration's one-shot products run on one shift-and-add multiplier in the cold start and one in
the filter, two bits a cycle, and the crossing check judges one sweep a cycle on one shared unit. The
dividers retire two quotient bits a cycle over the 20 bits that are kept. The cold start, with its
64-sample sweep store, runs on a clock gated by the kit's ICGx1 cell, which stops it while it idles
with LOCKED set. The flow runs with the kit's stock repair settings. In the development flow of commit
262bdaa on 2026-12-23 (`make flow` with four threads, 25.6 minutes and 75 CPU minutes, 15 of the
minutes in detailed routing) the routed control has 19,418 cells and 1,623 flops, against 23,170 cells
and 1,656 flops before, and routes with no violation. Its worst setup slack is 21.35 ps at slow and
417.46 ps at fast, and its worst hold slack is 55.74 ps at slow and 19.05 ps at fast, with no slew or
capacitance violation. No fanout limit is in force, because neither the kit's Liberty nor the SDC sets
one and a limit set in the timing session crashes OpenROAD 26Q2, so the flow bench prints the largest
fanout of a signal net (77) in place of a count, and the fanout row stands in `signoff/pending`. In CI
the flow bench and the power bench make the flow under one lock, so it runs once, beside the other
benches.

![Routing layers of the control (M2 blue, M3 green, M4 orange, M5 red, M6 purple), make flow at commit 10a7b48, 2026-12-22](doc/plots/control_layout.png)

## Using the project

You need the machine's EDA tools on PATH (ngspice 45 with its vlnggen script, Verilator, Icarus
Verilog, Yosys, OpenROAD, OpenSTA, KLayout), the OpenROAD flow under `FLOW_HOME`, the ASAP7 kit under `PDK_ROOT`, CMake with a C++17 compiler, and `signoff`, the
sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make` | the main job: every bench (dco, tdc, counter, noise, model, the 28-cycle transistor loop and the spur) at one corner (`CORNER=tt` by default) side by side, then the table of their rows, and a non-zero exit naming each bench that did not pass |
| `make test` | the unit tests of the measurements and the model, then `signoff run` on the main configuration (`signoff/rinwin.toml`, whose logic bench runs the logic tests) and the doubled-wire one (`signoff/rinwin-wires.toml`), side by side on six cores or more |
| `make loop CORNER=ss` | the 28-cycle transistor loop at one corner (tt by default), as CI runs it at each |
| `make spur CORNER=ss` | the reference spur bench at one corner (tt by default), as CI runs it at each |
| `make spur-shared` | the spur bench at tt with the detector on the DCO's supply domain, outside CI |
| `make logic-test` | the logic bench around the model alone |
| `make loop-full` | the 100-cycle transistor loop at tt, outside CI |
| `make loop-wires` | the 28-cycle transistor loop at tt with doubled wire loads, outside CI |
| `make counter-full` | the full 12-bit count and 10 µs hold at ss, outside CI |
| `make crossings` | the dco, tdc and counter benches at the four corner crossings, outside CI (results in `doc/crossings.md`) |
| `make flow` | the control through the OpenROAD flow and its sign-off timing into `build/flow` (`FLOW_CORES=4` by default), as CI's flow and power benches make it |
| `make cold-starts` | noisy model cold starts at every N from 32 start phases over four seed sets at every corner, on the fits that `make model` kept for each corner, and the count of failed starts |
| `make plots-layout` | the layout plot from the last `make flow`, with `PYTHON_EXE` set to a Python that has the klayout module |

`make` on a fresh clone of commit b85e974 (2026-12-21, an empty HOME, this 8-core machine), before the
spur bench joined the main job, ran the six benches at tt in 10.7 minutes and passed every stage. Its
last lines were:

```
| transistor loop at N = 16 from preset codes within 20 ps of lock settles and holds | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| mean distance from the reference edge to the DCO edge at the detector over the last ten reference cycles, after trim, transistor loop | at most 20 | 4.363 | ps | tt | 4.363 | 4.363 | met on the schematic |
| largest difference between the DCO edge phase of the model and that of the transistor loop (from the waveform, in ps) over the response to the same 20 ps starting step, as a share of the step | at most 20 | 14.5 | % | tt | 14.5 | 14.5 | met on the schematic |
make: every stage passed at tt
```

A bench that misses a row does not stop the others: the table is printed in full, and the job then
names each bench that did not pass and exits non-zero.

`.ci/run` installs the build packages and runs `make test`. The datasheet (`doc/datasheet.md`)
describes the ports, the register map and the start-up sequence. The model's own guide is in
`model/loop/README.md`.

## The model and the logic bench

The model bench characterises the blocks at its corner (17 bands at three fine codes and a fine sweep,
the TDC's code edges, d at three trims, the counter's gate), runs the noise bench for the DCO's phase
noise and the detector's edge jitter, fits the model and runs it: the worst cold-start lock time over
N = 12 to 24 and eight start phases, the bandwidth and peaking over every N from reference phase
modulation with every noise source on, each tone averaged until its standard error is below 0.09 dB,
the jitter at 6.0 GHz from 10 kHz to 100 MHz as the worst of eight fixed seeds, the same run with every
noise source off for the deterministic jitter and the largest tone below 10 MHz, and a case in which d
can't be centred. The characterisation also measures the aperture's four dither windows and the sign
decision's arming point, and the fit refuses to run without them. The random jitter is an estimate from
simulated sensitivities and device noise.

The logic bench closes the control's loops around the model in 19 cases: cold starts at N = 12, 16
and 24 with each corner's parameters, the calibration failure, a false lock at K ≠ N, subharmonic
orbits up to M = 15, N written while locked, N out of range, handover residuals with K scaled 0.5 and
2 times, the −Δ sweep clamped at a rail, a sign two cycles late, the fine code held, the dither step
held at its design value of half a code, N rewritten by read-modify-write while locked, a frequency step
that only the integrator can remove, cold starts at every N and eight phases with every noise source on
from the ss fit, a locked loop at ss and N = 24 with a half-integer q* that holds LOCKED for 65,536
cycles with every noise source on, a converged alignment that holds q* still for 16 windows at tt, ss
and ff, cold starts at ff with the DCO edge either side of the sign's arming point, the alignment's
count against q*, and cold starts at ff, N = 12 to 15, from 32 start phases with the DCO's own K and
with K halved. In the development run of 2026-12-22 at commit 10a7b48 every case passed. Three faults of the control were found this way
and mended: the count window is 32N ± 1, the calibration compares the sign crossings of its sweeps with
q*, and the −Δ sweep is judged against the span of both sweeps (design review rows L1 to L3). Two more
were found by the model bench at ss with the noise on and mended: the bang-bang wait gives the edge up
to 63 cycles, and the q* measurement unwraps its samples against its
first one (L4 and L5). The half-code dither step and the measured arming point brought four more,
each mended (L6 to L9): the bang-bang wait could end at the arming point, slip sweeps near a simple
fraction of a period could miss the sign's early window, the centring judged q* with the dither's
spread in it, and a late sign could wrap back inside the crossing sum. The model bench found a fifth
(L10): rounding the fine code each cycle took away most of a sub-code proportional step, which put 2.8 dB
of peaking on the loop at tt, and the filter now carries the rounding error into the next cycle. The
control's flow found that the control could not meet setup from tdc_q, and the input flops that mend
it moved the loop's delay from 0.5 to 1.5 cycles (F1). A further reading of that change found that the
bang-bang wait's doubled step crossed the arming point at ff (F2), and the step now holds at delta/8.

## The transistor loop

The loop bench characterises the blocks as the model bench does, cold-starts the model at N = 16 and
lets it settle, and takes the settled registers as the warm start. It then runs the free DCO in the
whole loop deck at the settled fine code and 16 codes either side, because the deck's taps, supplies
and code drivers move the DCO from the dco bench, and retunes the fine code, the integrator and K to
the deck's own line. Where the retuned code lies more than four codes from the settled one, it
measures the line again around the retuned code. A short run at the final code gives the DCO's drift
with the code held, and the loop run starts with the first reference edge at the detector 20 ps from a
DCO edge, on the side towards which the held code drifts, so a loop whose fine code stays still moves
away from lock.

Every analog block is a transistor subcircuit, the divider and counter are present and gated off, and
the three supply domains each connect through 0.5 Ω and 100 pH with 50 pF of decoupling, ramped from
zero at the start. The control is co-simulated through ngspice's d_cosim as a Verilator build of
rinwin_control inside a harness, which loads the warm start, gain division included, before the first
reference edge, and the control dithers from its fixed seed. The model then runs from the deck's own
first phase with the same dither sequence.

loop.locked is 1 only when LOCKED rises by cycle 24 and holds to cycle 28, the phase measured from the
waveform stays within one TDC code (τ) of its own mean over cycles 19 to 28, and that mean is smaller
than the start by at least a quarter code. The static phase error is the magnitude of that mean. The
model's agreement is the largest difference between the deck's and the model's DCO edge phase over the
28 cycles, as a share of the 20 ps step. The bench also runs the model with its fine code held and
fails if its own criterion would pass that run.

| Loop run, clean-clone CI run of 2026-12-23 at commit 3514217 | tt | ss | ff |
|---|---|---|---|
| Model's settled state, N = 16 | band 49, fine 544, trim 17 | band 28, fine 518, trim 0 | band 87, fine 510, trim 0 |
| Warm start retuned to the deck's line | fine 545, 0.667 MHz a code | fine 520, 0.818 MHz a code | fine 509, 0.599 MHz a code |
| Drift with the warm code held | −0.09 ps a cycle | −0.40 ps a cycle | +0.36 ps a cycle |
| Start | −19.4 ps | −19.7 ps | 20.1 ps |
| LOCKED | cycle 17, held | cycle 17, held | cycle 22, held |
| Mean phase, cycles 19 to 28, and stray | −1.47 ps, 0.43 ps (τ 9.53 ps) | −2.54 ps, 0.67 ps (τ 10.27 ps) | +3.25 ps, 0.59 ps (τ 8.96 ps) |
| Model agreement | 10.7 % | 19.3 % | 2.8 % |
| Co-simulation time-behind messages, largest lead | 15, 0.83 ps | 7, 0.96 ps | 23, 0.82 ps |
| Time step | 3 ps | 3 ps | 2 ps |
| Loop bench CPU (its cpu_minutes) | 24.7 minutes | 23.6 minutes | 28.6 minutes |
| Whole bench, beside the other benches (its bench_minutes) | 39.2 minutes | 36.8 minutes | 49.0 minutes |

Every corner locks and the model follows the deck within the specification's 20 %, at ss by only 0.7 points. The free-running
line is timed from 3.1 ns to 6.6 ns, after the ring and its supply network have settled from the ramp
(failure note on the model and the transistor loop settling at different phases). Since the DCO grounds
the plates of its open band bits, the deck's DCO no longer creeps after the start (the dco bench's
drift over 100 ns is under 0.02 ppm at every corner), and the DCO's own code drivers make the deck's line
match the dco sweep's to within 5 codes, against 24 to 42 before. The co-simulation ran ahead of the
circuit by at most 0.96 ps, inside the control's 1 ps output delay, so no run is void.

At ff a 3 ps or 2.5 ps step can carry a fast DCO edge so far that one Newton iterate turns NaN, and
the kit's FinFET devices then start every retry from that iterate, so the ff deck runs at 2 ps.

## Power

The power bench runs at tt at 6.0 GHz (N = 24). The DCO, the output buffer into the clock spine and
the detector (reference buffer, aperture and TDC) run as transistors in the spur bench's deck with its
three supply domains, and each domain's power is read from the current of its supply inductor over
four reference cycles. The divider and counter run in their own deck, and their power is scaled to
the count check's duty of 130 divider cycles in every 4,226, with their leakage for the rest.

The control's power comes from a gate-level run of the routed netlist. Icarus runs the netlist with the
kit's cell models and the RTL side by side from one testbench with a behavioural plant, through a cold
start at N = 24 and then one count check period in lock, and stops at the first cycle where their
outputs differ. OpenSTA reads each record's VCD of every net with the routed parasitics, and the bench
fails unless every pin takes its activity from the VCD.

| Block | Power at tt, 6.0 GHz |
|---|---|
| DCO | 1.181 mW |
| Output buffer | 0.870 mW |
| Detector | 0.037 mW |
| Divider and counter | 0.0006 mW |
| Control, in lock | 0.488 mW (plan's budget 0.5 mW) |
| Total | 2.577 mW (specification's limit 32 mW) |

Over the cold start the control draws 1.124 mW. The figures come from `signoff sim` of the power bench
at tt on the development flow of commit 262bdaa (2026-12-23), where the netlist and the RTL agreed over
9,254 compared cycles and 65,955 pins took their activity from the VCD.

## CI

`.ci/run` installs the build packages and runs `make test`: the unit tests of the measurements and the
model, then `signoff run` on the main configuration and on the doubled-wire one. The main
configuration's logic bench runs the RTL tests itself. On six cores or more the two configurations run
side by side, the doubled-wire one at a lower priority, so that its benches fill the cores that the
main configuration's loop benches leave idle. On fewer cores they run one after the other, because the
lower-priority benches would otherwise wait past their time limits. `make test` fails if either run
fails. The specification aims at 30 minutes for CI, and CI misses that aim.

The closing CI run of this version (`bash .ci/run` on a clean clone of commit acd74a2 with an empty
HOME and CI=true, 2026-12-23, this 8-core machine) took 95.6 minutes (5,735 s), against 74.0 minutes
for the run of commit 3514217, and exited 2. The doubled-wire configuration ended in SIGNOFF PASS. The
main configuration ended in SIGNOFF FAIL on one row outside `signoff/pending`, model_agreement at ss
(20.6 % against 20 %), which now stands in the pending list with its figure, so the same runs give
SIGNOFF OPEN. Its faults check passed 2 of 2, the unit tests 15 of 15 and the logic bench 24 of 24
cases. The control's flow runs inside the power bench that first takes the flow's lock, and it adds
about 70 CPU minutes. Signoff started it about 35 minutes into the run, once a place was free, and the
flow bench waited for it. The release runs (`signoff run signoff/rinwin.toml --release` and the same
for rinwin-wires) were not made for this version, so no release verdict is given.

| Bench | Main configuration, each run | Doubled wires, each run | Limit (`minutes`) |
|---|---|---|---|
| dco | 8 to 14 minutes | 67 to 69 minutes | 95 |
| tdc | 7 to 27 minutes | 25 to 66 minutes | 95 |
| counter | 2 to 4 minutes | 2 to 3 minutes | 95 |
| model | 18.0 to 22.0 minutes (17.7 to 20.5 CPU minutes) | 20.5 to 23.2 minutes (18.0 to 20.4 CPU minutes) | 95 |
| spur | 16.7 to 33.6 minutes (18.3 to 39.1 CPU minutes) | 15.8 to 27.1 minutes (11.0 to 22.0 CPU minutes) | 95 |
| mismatch | 31.4 minutes (35.2 CPU minutes) | 26.7 minutes (36.2 CPU minutes) | 95 |
| loop | 44.0 to 59.1 minutes (29.5 to 36.2 CPU minutes) | not in this configuration | 95 |
| logic | 2 minutes | not in this configuration | 95 |
| power | 34 minutes with the flow (76.7 CPU minutes with it, 5.6 minutes of its own) | 7.0 minutes (7.3 CPU minutes) | 130 |
| flow | 21 minutes, most of them waiting on the lock | not in this configuration | 100 |

The tdc bench at ff takes the longest of its corners, because its trim sweep now runs at the 4 ns
reference period with a 1 ps step, and its supply runs measure d at three trims on each supply.
The times are wall times beside the other benches, from the benches' own prints where they give one
and from the first and last files of their run folders otherwise. The doubled-wire benches wait at the
lower priority until the main configuration's loops finish. Each limit of 95 minutes stops only a
bench that has hung, inside CI's hard limit of 120 minutes (design review R48). The noise bench has no
row of its own in CI, because the model bench runs it at each corner.

## Planted faults

The main configuration plants three deliberate bugs, each a patch in `tests/faults/` that signoff
applies to a copy of the project. Each must turn a passing row into a failing one, and signoff reruns
that row's bench at every corner of the row, so each fault is aimed at the cheapest row that catches it.

| Patch | Bug | Row and result | Rerun | CPU |
|---|---|---|---|---|
| `sign_grants_swapped.patch` | the sign output and its load inverter take each other's grant, so the decision is reversed | static_phase_error_mismatch: 32.8 ps against 20 ps. Every sample measures polarity −1, and the model's calibration settles at the arming point | mismatch bench, tt | 27.4 minutes |
| `counter_bit6_phase.patch` | bit 6 of the counter is clocked by q5 in place of q5b | counter_gate16: 169 counted against 105 at tt, ss and ff | counter bench, three corners | 8.1 minutes |
| `handover_false_lock.patch` | the sequencer leaves out the false lock that the handover count check finds when it restarts the cold start | logic_bench: the early_count_check case sees no restart within 140 cycles of the correction | logic bench, once | 3.2 minutes (before the change of case) |

No layout is drawn on ASAP7, so the plan's fourth fault, one in a layout, does not apply.
The sign fault runs only with `--release`, because its rerun of the mismatch bench comes after the
main configuration's own runs and took most of the 13-minute faults check of an eight-core CI run. CI
runs the other two, and the pending list says so. In that CI run the handover fault was not caught,
because the copy that signoff plants it in carries the build folder, and CMake refused the logic
bench's cache from the original checkout. tests/logic/run.sh now builds afresh where the cache names
another source folder, and the bench run in such a copy with the patch applied then gave 1 failure
(case subharmonic, no restart within 400 cycles at M = 2 to 8).

The failing rows come from `signoff run signoff/rinwin.toml --only faults -j 1` at commit 0a9c751 on
2026-12-22, on this 8-core machine shared with other runs. The same rows passed in `signoff sim`
runs of their benches at that commit (4.605 ps, 0 and 0). The CPU times are the mismatch bench's own
print, the counter's ngspice analysis times and the whole logic bench command with its Verilator
builds, all measured on the shared machine. With `--only faults` signoff
first runs every bench clean, so that run was stopped once the three reruns had finished, and its
faults check ended in an error.

## Long runs

`make loop-full` runs the loop bench for 100 reference cycles at tt. Each run is recorded here with its
date and result, failures included. The runs of `make loop-wires`, the 28-cycle loop with doubled wire
loads, are recorded in the datasheet beside the margin table.

| Date | Result |
|---|---|
| 2026-12-20 | Void. The first version's Icarus co-simulation printed 128 "time reversal" errors from cycle 16 on, and its phase tool stopped at reference edge 60. The LOCKED waveform in its data file rose in cycle 32 and held. |
| 2026-12-20 | Locked. Verilator co-simulation, no time reversal. LOCKED rose in cycle 16 and held to cycle 100. From cycle 29 on the phase stayed between −0.60 and +1.05 ps, with the fine code moving among 502, 503 and 504 and q between 13 and 14 against q* = 13.25, and its mean over the last ten cycles was +0.73 ps. The phase tool measured every cycle, including those within 0.01 ps of zero. 115 CPU minutes, 120.5 minutes in all. This run predates the dither, the new detector and the start from the model. |
| 2026-12-21 | Locked. The quarter-code dither, started from the model's settled state as in CI. LOCKED rose in cycle 16 and held to cycle 100. From cycle 29 on the phase stayed between −4.39 and +1.51 ps with q at 13 in every cycle against q* = 13.25 and the fine code among 502, 503 and 504, and its mean over the last ten cycles was −1.57 ps. The bench printed a model agreement of 60.2 %, which was wrong: it read the model's cycle 100 as cycle 10 (failure note on the loop bench misreading cycle 100, now mended). From the same files the model follows the deck within 10.3 % over the first 28 cycles and 25.9 % over all 100. 128 CPU minutes, 138.6 minutes in all, on a machine shared with the other loop runs and CI. |
| 2026-12-21 | Locked; the model agreement missed. The half-code dither step, the alignment's dead band, the fine code's carried rounding and the DCO's own code drivers (commit b85e974). LOCKED rose in cycle 16 and held to cycle 100. From cycle 29 on the phase stayed between −2.98 and +1.31 ps with q between 13 and 15 against q* = 15.0 and the fine code mostly among 475, 476 and 477, and its mean over the last ten cycles was +0.37 ps, so the 4.36 ps of the 28-cycle run is the settling tail. The model followed the deck within 14.5 % over the first 28 cycles and within 20.2 % over all 100, its worst in cycle 80, against the specification's 20 %, which the 100-cycle run is not judged on in CI. 22 time-behind messages, the co-simulation ahead by at most 0.89 ps. 21.1 CPU minutes, 24.0 minutes in all. |
