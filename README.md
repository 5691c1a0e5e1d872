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

This first version closes the loop from a warm start. The cold start (band search, frequency step and
calibration), the loop model, the spur, mismatch and power benches and the control's layout flow are not
built yet, and every row that waits for them stands in `signoff/pending` with its reason.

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

Every figure below comes from transistor-level schematics (no extraction) of the first-cut blocks,
measured by the named bench through `signoff run signoff/rinwin.toml` on 2026-12-20 unless the row says
otherwise. Limits are the specification's.

| Row | Limit | Result | Run |
|---|---|---|---|
| Lowest frequency (range_low) | ≤ 3.0 GHz | 2.80 GHz (worst, ff −40 °C) | dco bench, every corner at −40 and 105 °C |
| Highest frequency (range_high) | ≥ 6.0 GHz | 6.95 GHz (worst, ss 105 °C) | dco bench, every corner at −40 and 105 °C |
| Band overlap (band_overlap) | ≥ 5 % | 9.75 % (worst, tt −40 °C) | dco bench, every corner at −40 and 105 °C |
| TDC range (tdc_range) | ≥ 333.4 ps | 561 ps tt, 869 ps ss, 352 ps ff | tdc bench |
| Window open after ctl_clk (own row) | ≥ 300 ps | 459 ps tt, 621 ps ss, 335 ps ff | tdc bench |
| Control reset (logic_reset) | 0 unknown outputs | 0 | logic bench, Icarus |
| Lock at tt (lock_typical) | locked by cycle 40, held to 100 | not shown in CI, see below | loop bench, tt, transistors |
| Static phase error at tt | ≤ 20 ps | not shown in CI, see below | loop bench, tt, transistors |
| Everything else | | not built yet, see `signoff/pending` | |

Block figures against the plan's first-cut budgets, at tt 25 °C unless named:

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

## The transistor loop

The loop bench measures the blocks itself at its corner, computes the warm-start registers for N = 16
from those measurements, corrects the fine code with the DCO's frequency in the loop deck, and starts the
whole loop on transistors with the DCO edge 20 ps late. Every analog block is a transistor subcircuit,
the control is co-simulated in Icarus through ngspice's d_cosim, and the divider and counter are present
and gated off. The three supply domains each connect through 0.5 Ω and 100 pH with 50 pF of decoupling.

The loop deck needs a largest time step of 3 ps to converge, and at that step one reference cycle costs
50 to 90 s of CPU (about 51 s in a 9 ns development run with few other jobs, 83 to 90 s in the sign-off
runs of 2026-12-20, which share the machine with the other benches). The whole 100-cycle run therefore takes about an hour and a
half and runs outside CI as `make loop-full`. CI runs ten cycles on transistors, which show the first
code and the sign of the first correction but cannot show LOCKED, so the lock rows stand in
`signoff/pending`.

The last whole run, `make loop-full` at tt on 2026-12-20 outside CI, reached its stop time after 100
reference cycles, but it is not a result. From cycle 16 on, ngspice's Icarus connector printed 128
"time reversal" errors, where ngspice stepped back in time after the control had moved on, so the bench
voided the run as it voids any run with an ngspice error. Read from its waveform by hand with
`rinwin-meas edges`, LOCKED rose at 129.1 ns, during reference cycle 32, and never fell, with fine
settled near 504 and q near 14 against q* = 13.3. The phase measurement stopped at reference edge 60
with no DCO edge found within one DCO period, although the waveform shows the DCO edge there within
about a picosecond of the reference edge, which is not explained yet. The run took about 100 minutes.

In the clean-clone CI run of 2026-12-20 the ten-cycle run at tt started with the DCO edge 19.7 ps late
and ended 9.0 ps late. The TDC read 15 codes against a target of 13.3, and the fine code moved from the
warm 502 to 506, so the correction had the right sign. It took 13.9 CPU minutes, 83 s a reference cycle,
with the other benches sharing the machine.

The whole CI run (`bash .ci/run` on a clean clone with an empty HOME) took 23 minutes on this 8-core
machine on 2026-12-20 and ended in SIGNOFF OPEN.
