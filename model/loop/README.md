# Loop model

The loop model runs the control, Verilated from rtl/, against an event-driven plant built from block
measurements at one corner. Each reference cycle has four events: the ref_clk edge, the window opening
d(trim) + k·δ after it, the control's clock edge at ctl_clk, and the code change a code delay later.
The DCO phase is integrated in closed form between them, so a reference cycle costs a few
microseconds of CPU.

| Part | Modelled as |
|---|---|
| DCO | period interpolated linearly over band between sampled bands, and over fine through the sampled codes (a parabola through three, straight lines through more) |
| DCO noise | white and flicker frequency noise, drawn once a reference cycle, flicker from eleven first-order sections from 1 kHz to 100 MHz |
| Aperture | d(trim) interpolated between the measured trims, plus k·δ for dither code k |
| TDC | q counts the measured code edges below the delay from the window opening to the next DCO edge, so odd and even code widths are kept; 52 at most |
| Sign | the first DCO edge after the arming point, 30 ps before ref_clk, against ref_clk plus the balance point |
| Detector noise | Gaussian timing error on ref_clk, on the window opening and on the TDC line and sign |
| Divider and counter | falling edges of DCO/4 counted exactly inside the gate, which opens and closes a gate delay after the control's edge |

Every draw comes from one seeded generator, so a run repeats exactly for its seed.

## Parameters

`rinwin-model fit` writes the parameter file as `name = value` lines, with every time in ps. Indexed
names carry their codes: `dco_BBB_FFFF_hz` for band B at fine F, `window_trimTT_ps` for d at trim T, and
`tdc_edgeKK_ps` for the delay at which q reaches K + 1. A figure that the characterisation did not give
(the noise figures when the noise bench has not run) is left out, and the runs that need it refuse to
start.

## Using the model from C++

Link against `rinwin_loop` and include `loop/loop_model.hpp`.

```cpp
rinwin::Parameters parameters = rinwin::Parameters::load("params.txt");
rinwin::LoopModel model(parameters, 7);
model.warm_start(rinwin::warm_codes(parameters, 16));
model.set_start_phase(20.0);
model.run(28);
for (const auto& cycle : model.trace()) std::printf("%.3f\n", cycle.phase_ps);
```

| Call | Does |
|---|---|
| `write_register(address, value)` | queues a write, taken on the next control clock edge, one an edge |
| `read_register(address)` | reads the register port without a clock edge |
| `clock_control(edges)` | clocks the control with the plant held, as the transistor harness does before the reference starts |
| `reset()`, `warm_start(start)` | reset as the harness does, and load a warm start with its gain division |
| `set_start_phase(ps)` | places the DCO edge this far after the next ref_clk edge |
| `run(cycles)`, `trace()` | runs reference cycles and returns one `CycleTrace` a cycle |
| `set_modulation(ps, hz)` | sinusoidal phase modulation of the reference |
| `set_noise(on)` | switches every noise source, refused without noise figures |
| `knobs()` | test-case knobs, acting from the next code change |

A cold start is a write of CTRL with enable and N set and warm clear, followed by `run`. The knobs hold
the fine code or band, delay the sign by whole cycles, scale the fine gain about mid-scale, add a
residual in DCO periods a cycle, clamp the fine code, hold d at its trim-0 value and offset the window.

## Commands

Each command prints `name = value` lines and exits non-zero on any error.

| Command | Prints |
|---|---|
| `fit` | the parameter file, and tau_ps, window_lsb_ps and the other fitted figures |
| `step` | a warm start at N = 16 (or from `--hex`) with the edge `--start-ps` off: phase_cycleNN_ps every cycle; `--deck` takes the band's line from the loop deck's own fine and frequency rows, and `--out` writes the end state as a warm.hex |
| `cold` | lock_time_us, the worst cold start over N = 12 to 24 and eight start phases; `--trace` writes every cycle of a start that fails |
| `bandwidth` | bandwidth_min_mhz, bandwidth_max_mhz and peaking_max_db over every N with q* whole and half-integer |
| `jitter` | jitter_rms_ps at 6.0 GHz from 10 kHz to 100 MHz, an estimate from simulated sensitivities and device noise |
| `calfail` | calibration_failure_flagged, 1 only if the sequencer stops with CAL_FAIL set when d can't be centred |

A run without noise never prints a bandwidth or jitter figure under the row's name: `bandwidth --noise off`
prints its figures with a `_noiseless` suffix, and `jitter` refuses to run.
