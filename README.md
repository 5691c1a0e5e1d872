# Rinwin

Rinwin is a dividerless all-digital clock synthesiser for the PHY of a wide stacked-memory interface.
It multiplies a 250 MHz reference by N = 12 to 24, so its output runs from 3.0 to 6.0 GHz in 250 MHz
steps, on the ASAP7 low-threshold FinFET models at 0.7 V ±5 % from −40 to 105 °C.

Its phase detector is an aperture detector. Once per reference cycle a window opens a trimmed delay d
after the reference edge, and a delay-line TDC times the first DCO edge inside that window. No divider
runs in lock. A PI filter at the reference rate moves the DCO's fine code to hold the TDC code at a
calibrated target q*, where the DCO edge lines up with the reference edge. The technique follows
"Low-Power Dividerless Frequency Synthesis Using Aperture Phase Detection" (sections II-A to II-D), with
the charge pump replaced by a TDC and a digital filter.

This version closes the loop on transistors from a warm start at the typical corner. The cold start
(band search, frequency step and calibration), the dither of the detector, the loop model, the spur,
noise, mismatch and power benches and the control's layout flow are not built yet, and every row that
waits for them stands in `signoff/pending` with its reason.

```
 ref_in ─► ref_buffer ─ref_clk─┬─► aperture ─win────────────► tdc ─q[51:0], sign─┐
                               │      ▲ trim[5:0]  ctl_clk   ▲ ▲                 ▼
                               │      │               │      │ └─ dco_tdc    rinwin_control
                               └──────┼───────────────┼──────┘               PI filter, warm start,
                                      └─ trim ◄───────┴────────────────────── lock detection, registers
                 ┌───────────────────── band[6:0], fine[9:0], dco_en ◄──────────────────┘    ▲
                 ▼                                                                           │
                dco ─dco_div─► divider ─► counter ─count[11:0] (gated off in lock) ──────────┘
                 └─dco_out─► output_buffer ─► clk_out (1 mm clock spine)
```

## Results

Every figure below comes from transistor-level schematics (no extraction) of the first-cut blocks. The
run column names the bench, its corner and the run that made the figure. Limits are the
specification's.

| Row | Limit | Result | Run |
|---|---|---|---|
| Lock at tt (lock_typical) | locked | locked, LOCKED from cycle 16 | loop bench, tt, transistors, clean-clone CI run of 2026-12-20 |
| Static phase error at tt | ≤ 20 ps | 0.43 ps | loop bench, tt, transistors, clean-clone CI run of 2026-12-20 |
| Lock and static phase error at ss and ff | | not run yet, see `signoff/pending` | loop bench |
| Lowest frequency (range_low) | ≤ 3.0 GHz | 2.80 GHz (worst, ff −40 °C) | dco bench, every corner at −40 and 105 °C, sign-off run of 2026-12-20 |
| Highest frequency (range_high) | ≥ 6.0 GHz | 6.95 GHz (worst, ss 105 °C) | dco bench, as above |
| Band overlap (band_overlap) | ≥ 5 % | 9.75 % (worst, tt −40 °C) | dco bench, as above |
| TDC range (tdc_range) | ≥ 333.4 ps | 561 ps tt, 869 ps ss, 352 ps ff | tdc bench, sign-off run of 2026-12-20 |
| Window open after ctl_clk (own row) | ≥ 300 ps | 459 ps tt, 621 ps ss, 335 ps ff | tdc bench, sign-off run of 2026-12-20 |
| Control reset (logic_reset) | 0 unknown outputs | 0 | logic bench, Icarus |
| Everything else | | not built yet, see `signoff/pending` | |

Block figures against the plan's first-cut budgets, at tt 25 °C unless named, from the sign-off run of
2026-12-20:

| Figure | Budget | Result | Run |
|---|---|---|---|
| DCO band step | ≤ 4 % | 2.59 % worst (ss 105 °C) | dco bench |
| DCO fine range, least | ≥ step + 5.5 % | 10.9 % (tt −40 °C) | dco bench |
| DCO fine LSB near 6 GHz | ≤ 2 MHz | 1.69 MHz worst (ff 105 °C) | dco bench |
| DCO power near 6 GHz | ≤ 4 mW | 1.23 mW (tt −40 °C) | dco bench |
| Output buffer edge at the far end of the spine | ≤ 25 ps | 22.8 ps worst (ss 105 °C) | dco bench |
| Output buffer duty | 45–55 % | 47.1–49.0 % | dco bench |
| Output buffer power | ≤ 2 mW | 0.81 mW | dco bench |
| TDC τ | 8–14 ps | 11.3 ps tt, 17.5 ps ss and 7.2 ps ff (both miss) | tdc bench |
| TDC DNL | ≤ 0.5 LSB | 0.69 LSB tt, 0.72 ss, 0.62 ff (all miss) | tdc bench |
| TDC stop offset | ≤ 40 ps | 32.4 ps tt, 45.6 ps ss (misses) | tdc bench |
| Aperture d0 and trim LSB | LSB ≤ 16 ps, range ≥ 380 ps | d0 448 ps, LSB 12.0 ps, range 527 ps, monotonic | tdc bench |
| Reference buffer edge, duty error | ≤ 15 ps, ≤ 2 % | 5.4 ps, 0.03 % | tdc bench |
| Counter full count and 10 µs hold | no error | 0 count errors over 4,096 states at 1.7 GHz, 0 hold errors, divider right at 6.5 GHz, 0.21 µW held | counter bench (make counter-full, about an hour), ss 105 °C |

![DCO band tuning at every corner, dco bench](doc/plots/dco_tuning.png)

## Using the project

You need the machine's EDA tools on PATH (ngspice 45 with its vlnggen script, Verilator, Icarus
Verilog, Yosys), the ASAP7 kit under `PDK_ROOT`, CMake with a C++17 compiler, and `signoff`, the
sign-off command that judges every row. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it runs |
|---|---|
| `make` | the main job: the tt block benches and the 28-cycle transistor loop at tt, then prints their figures |
| `make test` | the unit tests of the measurements, the logic tests and `signoff run signoff/rinwin.toml` |
| `make loop-full` | the 100-cycle transistor loop at tt, outside CI |
| `make counter-full` | the full 12-bit count and 10 µs hold at ss, outside CI |

`.ci/run` installs the build packages and runs `make test`.

## The transistor loop

The loop bench measures the blocks at its corner (17 coarse bands, the band around 4N f_ref, the fine
gain, the window delay at both trim ends and the TDC at the chosen trim) and computes the warm-start
registers for N = 16. It then runs the free DCO in the whole loop deck at the warm fine code and 16
codes either side, because the deck's taps, supplies and code drivers move the DCO from the dco bench,
and recomputes the warm start from that line. A fourth short run at the final code gives the DCO's
edges and its drift with the code held. The loop run starts with the first reference edge at the
detector 20 ps from a DCO edge, on the side towards which the held code drifts, so a loop whose fine
code stays still moves away from lock.

Every analog block is a transistor subcircuit, the divider and counter are present and gated off, and
the three supply domains each connect through 0.5 Ω and 100 pH with 50 pF of decoupling. The control
is co-simulated through ngspice's d_cosim as a Verilator build of rinwin_control inside a harness. The
harness loads the warm start, gain division included, on 40 pulses of a bench clock before the first
reference edge, so the first ctl_clk edge already runs the filter.

loop.locked is 1 only when LOCKED rises by cycle 24 and holds to cycle 28, the phase measured from the
waveform stays within one TDC code (τ) of its own mean over cycles 19 to 28, and that mean is smaller
than the start by at least a quarter code. The static phase error is the magnitude of that mean. The
phase is the signed offset of the nearest DCO edge from the reference edge at the detector.

In the clean-clone CI run of 2026-12-20 the loop bench measured the deck's DCO at 3.9998 GHz on band 42
at fine 502, 0.58 MHz a code, with the held code drifting 0.18 ps a cycle late. The first DCO edge came
19.8 ps after its reference edge. The fine code rose to 505 on the first ctl_clk edge and 506 on the
second, the phase fell to 4.8 ps by cycle 10 and 0.16 ps by cycle 16, and LOCKED rose in cycle 16 and
held. Over cycles 19 to 28 the phase stayed within 1.02 ps of its mean of −0.43 ps, against a τ of
11.35 ps, with fine at 502 and 503. A development run of the same commit through `signoff sim` gave the
same figures.

The loop run took 35.6 CPU minutes at a largest step of 3 ps, 76 s a reference cycle with the 4 ns
before the first reference edge included, and the whole loop bench 39.9 minutes. The whole CI run
(`bash .ci/run` on a clean clone with an empty HOME) took 43.8 minutes on this 8-core machine on
2026-12-20, while a 100-cycle loop run used one more core, and ended in SIGNOFF OPEN. The loop bench
sets CI's length, so its own limit is 80 minutes.

## Long runs

`make loop-full` runs the same bench for 100 reference cycles at tt. Each run is recorded here with its
date and result, failures included.

| Date | Result |
|---|---|
| 2026-12-20 | Void. The first version's Icarus co-simulation printed 128 "time reversal" errors from cycle 16 on, and its phase tool stopped at reference edge 60. The LOCKED waveform in its data file rose in cycle 32 and held. |
| 2026-12-20 | Locked. Verilator co-simulation, no time reversal. LOCKED rose in cycle 16 and held to cycle 100. From cycle 29 on the phase stayed between −0.60 and +1.05 ps, with the fine code moving among 502, 503 and 504 and q between 13 and 14 against q* = 13.25, and its mean over the last ten cycles was +0.73 ps. The phase tool measured every cycle, including those within 0.01 ps of zero. 115 CPU minutes, 120.5 minutes in all. |
