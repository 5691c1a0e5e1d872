# Rinwin

Rinwin is a dividerless all-digital clock synthesiser for the PHY of a wide stacked-memory interface.
It multiplies a 250 MHz reference by N = 12 to 24, so its output runs from 3.0 to 6.0 GHz in 250 MHz
steps, on the ASAP7 low-threshold FinFET models at 0.7 V ±5 % from −40 to 105 °C.

Its phase detector is an aperture detector. Once per reference cycle a window opens a trimmed delay d
after the reference edge, and a delay-line TDC times the first DCO edge inside that window. No divider
runs in lock. A PI filter at the reference rate moves the DCO's fine code to hold the TDC code at a
calibrated target q*, where the DCO edge lines up with the reference edge. The window delay is dithered
in steps of about a quarter of a TDC code and the dither is added back to the code, so the coarse TDC
acts as a linear detector. The technique follows "Low-Power Dividerless Frequency Synthesis Using
Aperture Phase Detection" (sections II-A to II-D), with the charge pump replaced by a TDC and a digital
filter.

The control starts the loop by itself: a band search with the divider and counter, a gain measurement,
a calibration of the detector against the DCO period, trim centring and the handover to the PI loop,
with lock, loss-of-lock and false-lock detection. An event-driven C++ model runs the same control,
Verilated from the same RTL, against blocks fitted at each corner. The spur, mismatch and power benches,
the control's layout flow and the planted faults are not built yet, and every row that waits for them
stands in `signoff/pending` with its reason.

```
 ref_in ─► ref_buffer ─ref_clk─┬─► aperture ─win────────────► tdc ─q[51:0], sign─┐
              │ arm_n          │   ▲ trim[5:0], dither[1:0] ▲ ▲ ▲                 ▼
              └────────────────┼───┼─────────────────────────┘ │ └─ dco_tdc  rinwin_control
                               └───┼──────────── ctl_clk ───────┘             PI filter, cold start,
                                   └─ trim, dither ◄─────────────────────── calibration, dither,
                 ┌───────────────────── band[6:0], fine[9:0], dco_en ◄───── lock detection, registers
                 ▼                                                                           ▲
                dco ─dco_div─► divider ─► counter ─count[11:0] (gated on for counts) ────────┘
                 └─dco_out─► output_buffer ─► clk_out (1 mm clock spine)
```

## Results

Figures come from transistor-level schematics (no extraction) or from the model, as the run column
says. Limits are the specification's. The loop, model, tdc, noise and counter figures come from development runs through `signoff sim` on 2026-12-21, and the DCO figures from the sign-off run of 2026-12-20, since the DCO has not changed. The loop runs and the ss model run used the sources in this commit. The tt and ff model runs came before the cold-start fixes of design review rows L4 and L5, and `rinwin-model` gave the same lock time, bandwidth, peaking, jitter and calibration failure again with the fixed control on their fits.

| Row | Limit | Result | Run |
|---|---|---|---|
| Lock at tt (lock_typical) | locked | locked, LOCKED from cycle 16 | loop bench, tt, transistors, development run through `signoff sim` of 2026-12-21 |
| Lock at every corner (lock) | locked | tt and ss locked from cycle 16, ff from cycle 21 | loop bench, transistors, development runs through `signoff sim` of 2026-12-21 |
| Static phase error | ≤ 20 ps | 5.63 ps tt, 3.57 ps ss, 0.57 ps ff | loop bench, transistors, development runs through `signoff sim` of 2026-12-21 |
| Model agreement | ≤ 20 % | 10.3 % tt, 19.9 % ss, 7.6 % ff | loop bench, model against transistors, development runs through `signoff sim` of 2026-12-21 |
| Lock time from cold start | ≤ 5 µs | 4.3 µs tt, 4.5 µs ss, 4.48 µs ff | model bench, model, development runs through `signoff sim` of 2026-12-21 |
| Bandwidth | 3–8 MHz | 1.87–9.26 MHz tt, 1.80–9.45 MHz ss, 1.89–9.62 MHz ff (miss) | model bench, model, development runs through `signoff sim` of 2026-12-21 |
| Peaking | ≤ 2 dB | 2.76 dB tt, 3.90 dB ss, 3.12 dB ff (miss) | model bench, model, development runs through `signoff sim` of 2026-12-21 |
| Random jitter at 6.0 GHz, estimate | ≤ 5.0 ps (4.0 stretch) | 2.91 ps tt, 3.42 ps ss, 1.70 ps ff | model bench, model from simulated sensitivities and device noise, development runs through `signoff sim` of 2026-12-21 |
| Calibration failure flagged | set | set at tt, ss and ff | model bench, model, development runs through `signoff sim` of 2026-12-21 |
| Logic bench (logic_bench, logic_cases) | 0 failures, ≥ 6 cases | 0 failures in 14 cases | logic bench, model with the Verilated control, development run (`make logic-test`) of 2026-12-21 |
| Control reset (logic_reset) | 0 unknown outputs | 0 | logic tests, Icarus, development run (`make rtl-test`) of 2026-12-21 |
| Counter 16-cycle gate (own row) | no count error | 0 at tt, ss and ff | counter bench, transistors, development run through `signoff sim` of 2026-12-21 |
| Lowest frequency (range_low) | ≤ 3.0 GHz | 2.80 GHz (worst, ff −40 °C) | dco bench, every corner at −40 and 105 °C, sign-off run of 2026-12-20 |
| Highest frequency (range_high) | ≥ 6.0 GHz | 6.95 GHz (worst, ss 105 °C) | dco bench, as above |
| Band overlap (band_overlap) | ≥ 5 % | 9.75 % (worst, tt −40 °C) | dco bench, as above |
| TDC range (tdc_range) | ≥ 333.4 ps | 559 ps tt, 869 ps ss, 352 ps ff | tdc bench, transistors, development run through `signoff sim` of 2026-12-21 |
| Window open after ctl_clk (own row) | ≥ 300 ps | 461 ps tt, 625 ps ss, 337 ps ff | tdc bench, transistors, development run through `signoff sim` of 2026-12-21 |
| Spur, mismatch, power, flow | | not built yet, see `signoff/pending` | |

Block figures against the plan's first-cut budgets:

| Figure | Budget | Result | Run |
|---|---|---|---|
| DCO band step | ≤ 4 % | 2.59 % worst (ss 105 °C) | dco bench, sign-off run of 2026-12-20 |
| DCO fine range, least | ≥ step + 5.5 % | 10.9 % (tt −40 °C) | dco bench, sign-off run of 2026-12-20 |
| DCO fine LSB near 6 GHz | ≤ 2 MHz | 1.69 MHz worst (ff 105 °C) | dco bench, sign-off run of 2026-12-20 |
| DCO power near 6 GHz | ≤ 4 mW | 1.23 mW (tt −40 °C) | dco bench, sign-off run of 2026-12-20 |
| DCO phase noise at 1 MHz from 6.0 GHz, estimate | ≤ −85 dBc/Hz | −86.7 tt, −85.7 ss, −88.4 ff | noise bench, development runs of 2026-12-21 |
| Reference buffer, aperture and TDC jitter, estimate | ≤ 0.6 ps | 1.69 ps tt, 2.74 ps ss, 1.07 ps ff (miss) | noise bench, development runs of 2026-12-21 |
| Output buffer edge at the far end of the spine | ≤ 25 ps | 22.8 ps worst (ss 105 °C) | dco bench, sign-off run of 2026-12-20 |
| TDC τ | 8–14 ps | 11.35 ps tt, 17.48 ps ss and 7.23 ps ff (both miss) | tdc bench, development runs of 2026-12-21 |
| TDC DNL | ≤ 0.5 LSB | 0.69 LSB tt, 0.72 ss, 0.62 ff (all miss) | tdc bench, development runs of 2026-12-21 |
| TDC stop offset | ≤ 40 ps | 40.3 ps tt, 55.3 ps ss (both miss), 30.0 ps ff | tdc bench, development runs of 2026-12-21 |
| Dither span 3δ/τ | 0.6–0.9 | 0.82 tt, 0.79 ss, 0.905 ff (miss) | tdc bench, development runs of 2026-12-21 |
| d's supply sensitivity | stated | 0.87 ps/mV tt, 1.34 ss, 0.52 ff | tdc bench, development runs of 2026-12-21 |
| Sign decision balance, held at ctl_clk | within ±3 ps | −0.40 ps tt, −0.42 ps ss, −0.02 ps ff, held | tdc bench at 6.0 GHz, development runs of 2026-12-21 |
| Stop at 6.0 GHz | rises at the first DCO edge, falls within one DCO cycle | every cycle at tt, ss and ff | tdc bench, development runs of 2026-12-21 |
| Counter, 16-cycle gate at 6.5 GHz | no count error | 0 at tt, ss and ff | counter bench, development runs of 2026-12-21 |
| Counter full count and 10 µs hold | no error | 0 count errors over 4,096 states at 1.7 GHz, 0 hold errors | counter bench (`make counter-full`), ss 105 °C, 2026-12-20 |

![DCO band tuning at every corner, dco bench](doc/plots/dco_tuning.png)

![Loop phase from a 20 ps step, transistors and model](doc/plots/lock_transient.png)

## Using the project

You need the machine's EDA tools on PATH (ngspice 45 with its vlnggen script, Verilator, Icarus
Verilog, Yosys), the ASAP7 kit under `PDK_ROOT`, CMake with a C++17 compiler, and `signoff`, the
sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make` | the main job: the tt block benches, the model bench and the 28-cycle transistor loop at tt, then prints their figures |
| `make test` | the unit tests of the measurements and the model, the logic tests and `signoff run signoff/rinwin.toml` |
| `make loop CORNER=ss` | the 28-cycle transistor loop at one corner (tt by default), as CI runs it at each |
| `make logic-test` | the logic bench around the model alone |
| `make loop-full` | the 100-cycle transistor loop at tt, outside CI |
| `make counter-full` | the full 12-bit count and 10 µs hold at ss, outside CI |

`.ci/run` installs the build packages and runs `make test`. The datasheet (`doc/datasheet.md`)
describes the ports, the register map and the start-up sequence. The model's own guide is in
`model/loop/README.md`.

## The model and the logic bench

The model bench characterises the blocks at its corner (17 bands at three fine codes and a fine sweep,
the TDC's code edges, d at three trims, the counter's gate), runs the noise bench for the DCO's phase
noise and the detector's edge jitter, fits the model and runs it: the worst cold-start lock time over
N = 12 to 24 and eight start phases, the bandwidth and peaking over every N from reference phase
modulation with every noise source on, the jitter at 6.0 GHz from 10 kHz to 100 MHz, and a case in
which d can't be centred. The jitter is an estimate from simulated sensitivities and device noise.

The logic bench closes the control's loops around the model in 14 cases: cold starts at N = 12, 16
and 24 with each corner's parameters, the calibration failure, a false lock at K ≠ N, subharmonic
orbits up to M = 15, N written while locked, N out of range, handover residuals with K scaled 0.5 and
2 times, the −Δ sweep clamped at a rail, a sign two cycles late, the fine code held, an out-of-range
dither step, N rewritten by read-modify-write while locked, a frequency step that only the integrator
can remove, and cold starts at every N and eight phases with every noise source on, from the ss fit. In
the development run of 2026-12-21 every case passed. Three faults of the control were found this way
and mended: the count window is 32N ± 1, the calibration compares the sign crossings of its sweeps with
q*, and the −Δ sweep is judged against the span of both sweeps (design review rows L1 to L3). Two more
were found by the model bench at ss with the noise on and mended: the bang-bang wait gives the edge up
to 63 cycles with a step that doubles after 32, and the q* measurement unwraps its samples against its
first one (L4 and L5).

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

| Loop run, 2026-12-21, development runs through `signoff sim` | tt | ss | ff |
|---|---|---|---|
| Model's settled state, N = 16 | band 42, fine 479, trim 21, q* 13.25 | band 18, fine 526, trim 0 | band 86, fine 528, trim 0 |
| Warm start retuned to the deck's line | fine 503, 0.580 MHz a code | fine 533, 0.631 MHz a code | fine 570, 0.555 MHz a code |
| Drift with the warm code held | −0.18 ps a cycle | −0.24 ps a cycle | −0.07 ps a cycle |
| Start | −19.4 ps | −19.7 ps | −19.7 ps |
| LOCKED | cycle 16, held | cycle 16, held | cycle 21, held |
| Mean phase, cycles 19 to 28, and stray | −5.63 ps, 1.76 ps (τ 11.34 ps) | −3.57 ps, 1.41 ps (τ 17.47 ps) | +0.57 ps, 1.16 ps (τ 7.23 ps) |
| Model agreement | 10.3 % | 19.9 % | 7.6 % |
| Time step | 3 ps | 3 ps | 2 ps |
| Loop deck CPU | 32.9 minutes | 28.0 minutes | 45.4 minutes |
| Whole bench | 44.9 minutes | 39.6 minutes | 60.6 minutes |

Every corner locks and the model follows the deck within the specification's 20 %, though at ss only
just. The free-running line was first timed from 1.6 ns, while the ring was still settling after the
supply ramp, and it put the model 1 to 2 ps a cycle off the deck (70.2 % at tt and 36.0 % at ss). It is
now timed from 3.1 ns to 6.6 ns. At ss the deck's DCO still creeps by about 50 ppm over the run, because
the plates of its open band bits charge slowly through their 10 MΩ resistors after the start from zero.
The failure note on the model and the transistor loop settling at different phases gives the figures.

At ff a 3 ps or 2.5 ps step can carry a fast DCO edge so far that one Newton iterate turns NaN, and
the kit's FinFET devices then start every retry from that iterate, so the ff deck runs at 2 ps.

The closing CI run of this version (`bash .ci/run` on a clean clone with an empty HOME and CI=true,
commit 7ae42ec, 2026-12-21) took 68 minutes on this 8-core machine and ended in SIGNOFF OPEN. It
repeated the loop and model figures above exactly. In it the loop decks took 34.3 CPU minutes at tt,
30.4 at ss and 43.2 at ff, and the loop benches 49.4, 45.1 and 61.5 minutes, which sets CI's length.
An earlier CI run of commit e979294 took 78 minutes on a machine shared with the 100-cycle run.

## Long runs

`make loop-full` runs the loop bench for 100 reference cycles at tt. Each run is recorded here with its
date and result, failures included.

| Date | Result |
|---|---|
| 2026-12-20 | Void. The first version's Icarus co-simulation printed 128 "time reversal" errors from cycle 16 on, and its phase tool stopped at reference edge 60. The LOCKED waveform in its data file rose in cycle 32 and held. |
| 2026-12-20 | Locked. Verilator co-simulation, no time reversal. LOCKED rose in cycle 16 and held to cycle 100. From cycle 29 on the phase stayed between −0.60 and +1.05 ps, with the fine code moving among 502, 503 and 504 and q between 13 and 14 against q* = 13.25, and its mean over the last ten cycles was +0.73 ps. The phase tool measured every cycle, including those within 0.01 ps of zero. 115 CPU minutes, 120.5 minutes in all. This run predates the dither, the new detector and the start from the model. |
| 2026-12-21 | Locked. The present detector with the dither, started from the model's settled state as in CI. LOCKED rose in cycle 16 and held to cycle 100. From cycle 29 on the phase stayed between −4.39 and +1.51 ps with q at 13 in every cycle against q* = 13.25 and the fine code among 502, 503 and 504, and its mean over the last ten cycles was −1.57 ps. The bench printed a model agreement of 60.2 %, which was wrong: it read the model's cycle 100 as cycle 10 (failure note on the loop bench misreading cycle 100, now mended). From the same files the model follows the deck within 10.3 % over the first 28 cycles and 25.9 % over all 100. 128 CPU minutes, 138.6 minutes in all, on a machine shared with the other loop runs and CI. |
