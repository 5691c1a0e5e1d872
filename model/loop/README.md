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
| Aperture | d(trim) interpolated between the measured trims, plus the measured offset of dither code k, scaled with the line select |
| TDC | q counts the code edges below the delay from the window opening to the next DCO edge, so odd and even code widths are kept; 52 at most |
| Line select | the select that the control's `line` output held before the window, which scales the code edges and the dither offsets |
| Sign | the first DCO edge after the arming point, 30 ps before ref_clk, against ref_clk plus the balance point, put out high for an earlier edge at polarity 1 and low at polarity −1 |
| Detector noise | Gaussian timing error on ref_clk, on the window opening and on the TDC line and sign |
| Divider and counter | falling edges of DCO/4 counted exactly inside the gate, which opens and closes a gate delay after the control's edge |

Every draw comes from one seeded generator, so a run repeats exactly for its seed.

### Line select

The TDC line has a two-bit load select, from 0 (lightest load, shortest τ) to 3. The code edges and
the dither offsets are measured at one select t, and the line deck gives τ_s at every select s. At
select s, code edge k and dither offset k become

    edge_k(s) = edge_0 + (edge_k − edge_0) · τ_s / τ_t
    offset_k(s) = offset_k · τ_s / τ_t

The first edge is the delay to the line's input, which the load does not change. The dither offsets
scale because the aperture's dither unit carries the same switched load as the line. The model's τ
at a select is the transfer's mean code width over codes 2 to 50 times τ_s / τ_t.

The control picks the select during its cold start and holds it in LINE (register 12, reset value
3). A warm start from `warm_codes` loads the select whose τ lies nearest the middle of the 8 to
14 ps budget, √(8 · 14) = 10.58 ps, taken as the smallest ratio either way, and computes PERIOD
from that select's τ.

## Parameters

`rinwin-model fit` writes the parameter file as `name = value` lines, with every time in ps. Indexed
names carry their codes: `dco_BBB_FFFF_hz` for band B at fine F, `window_trimTT_ps` for d at trim T,
`tdc_edgeKK_ps` for the delay at which q reaches K + 1, `dither_offsetK_ps` for the window delay
that dither code K adds, and `tau_selectS_ps` for τ of the line at select S. `transfer_select` is the
select at which the edges and the dither offsets were measured. A figure that the characterisation
did not give (the noise figures when the noise bench has not run) is left out, and the runs that need
it refuse to start.

Every run needs the line figures, so a file without all four `tau_selectS_ps` rows and
`transfer_select`, as a fit from before the line select writes it, is refused with a request to fit
again. τ must rise with the select.

`sign_polarity` is 1 when the sign is high for a DCO edge ahead of the balance point, as the control
expects, and −1 for a reversed decision. A file without it gives 1. At −1 the bang-bang pull and the
background alignment drive the edge away from the balance point, so the loop comes to rest at the
arming point instead.

The fit takes one file from each characterisation run. Every option is required except `--noise`,
`--counter` and `--code-delay-ps`, and a missing file, a garbled line or a missing figure stops the fit
without writing parameters.

| Option | File | Taken |
|---|---|---|
| `--dco FILE`, repeatable | band, fine and frequency rows from dco_sweep.sh | every point, a later file replacing a code |
| `--tdc FILE` | delay and code rows of the TDC transfer | the 52 code edges |
| `--delays TRIM:FILE`, repeatable | the .delays file of tdc_sweep.sh at that trim | d(trim), and the ctl_clk delay and the sign decision's balance point and polarity from the first (a `sign_balance` row in seconds and a `sign_polarity` row of 1 or −1, which must come together; 0 ps at polarity 1 when neither is there) |
| `--dither FILE` | `dither_offset1_ps` to `dither_offset3_ps` and `dither_step_ps` from tdc_dither.sh | the three offsets; the step must lie among the three measured steps |
| `--arming FILE` | `sign_arm_ps` from tdc_arming.sh, the arming point in ps before ref_clk | the arming point |
| `--line FILE` | `tau_select0_ps` to `tau_select3_ps` from a line deck, and `line_select`, the select of the `--tdc` and `--dither` runs | τ at each select and the transfer's select; `line_select` must be 0 to 3 and τ must rise with the select |
| `--counter FILE` | `gate_setup_ps` | the gate delay |
| `--noise FILE` | the noise bench's figures | DCO and detector noise |

Besides the parameter file, the fit prints `dither_two_steps_tau` (2δ/τ, with δ the file's
`dither_step_ps`), which must lie within 0.85 to 1.15 for the four windows to span one even and one odd
code, and `sign_arm_ps`, `sign_balance_ps` and `sign_polarity`. The ratio does not change with the
select, since δ and τ scale together. It also prints the model's τ at each select as
`tau_selectS_ps`, `transfer_select`, `tau_line_ratio` (the transfer's own τ over the line deck's at
the same select, which should lie near 1) and `warm_line_select`.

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
| `reset()`, `warm_start(start)` | reset as the harness does, and load a warm start, LINE included, with its gain division |
| `set_start_phase(ps)` | places the DCO edge this far after the next ref_clk edge |
| `run(cycles)`, `trace()` | runs reference cycles and returns one `CycleTrace` a cycle |
| `set_modulation(ps, hz)` | sinusoidal phase modulation of the reference |
| `set_noise(on)` | switches every noise source, refused without noise figures |
| `knobs()` | test-case knobs, acting from the next code change |

A cold start is a write of CTRL with enable and N set and warm clear, followed by `run`. The knobs hold
the fine code or band, delay the sign by whole cycles, scale the fine gain about mid-scale, add a
residual in DCO periods a cycle, clamp the fine code, hold d at its trim-0 value and offset the window.

## Commands

Each command prints `name = value` lines, with its own CPU time as `cpu_seconds` last, and exits
non-zero on any error. Every run takes fixed seeds, so it repeats exactly.

| Command | Prints |
|---|---|
| `fit` | the parameter file, and tau_ps (at the transfer's select), window_lsb_ps, dither_two_steps_tau, sign_arm_ps, sign_polarity and the other fitted figures |
| `step` | a warm start at N = 16 (or from `--hex`) with the edge `--start-ps` off: phase_cycleNN_ps every cycle and the start's `line`; `--deck` takes the band's line from the loop deck's own fine and frequency rows, and `--out` writes the end state as a warm.hex |
| `retune` | the warm start of `--hex` with its fine code, integrator and K taken from the loop deck's line (`--deck`), and tau_ps at the start's line select |
| `cold` | lock_time_us, the worst cold start over N = 12 to 24 and eight start phases, and the line selects at lock; `--trace` writes every cycle of a start that fails |
| `settle` | a noiseless cold start at `--n` run to LOCKED and then `--after` cycles (4,400), written with `--out` as a warm start: the settled registers, settled_phase_max_ps and settled_phase_mean_ps, the mean phase of the DCO edge against ref_clk over the last `--mean-cycles` (1,024); `--trace` writes every cycle from the CTRL write, in the columns of `cold --trace` |
| `bandwidth` | the −3 dB bandwidth and peaking over every N with q* whole and half-integer, each with its standard error |
| `jitter` | random jitter at 6.0 GHz from 10 kHz to 100 MHz over eight seeds, an estimate from simulated sensitivities and device noise, and the same run's noiseless residual and tone |
| `calfail` | calibration_failure_flagged, 1 only if the sequencer stops with CAL_FAIL set when d can't be centred |
| `merge` | the figures of several runs of one command, given as `--in FILE` each, combined as one run would print them |

The warm.hex of `step`, `settle` and `retune` holds N, BAND, FINE, INTEGRATOR, TRIM, PERIOD, TARGET,
GAIN, LOOP, DITHER and LINE, one hex word a line, as the transistor loop harness reads it. DITHER and
LINE may be left out, and the control then keeps its reset value.

`cold` takes the select that LINE holds at each lock, which must match the select the plant ran in
that cycle, and prints these figures over every start.

| Figure | Meaning |
|---|---|
| line_select_min, line_select_max | least and greatest select at lock |
| tau_selected_min_ps, tau_selected_max_ps | least and greatest τ of the selects at lock, which the design holds within 8 to 14 ps |

`cold`, `calfail`, `bandwidth` and `jitter` run with the loop select that LOOP holds after reset, read
from the control. `--loop-select S` writes select S (0 to 15) before the run instead, so you can compare
a candidate reset select without rebuilding the control. Every run prints the select it used as
`loop_select`. The model bench passes `MODEL_LOOP_SELECT`, when it is set, to every run as
`--loop-select`.

### Bandwidth

The reference phase is modulated by a sine of 0.2 τ peak (`--amplitude-ps`), with τ at the warm start's line select, within the dithered
detector's linear range, at tones from 0.3 MHz upwards. Each record holds `--record` cycles (8,192) and
a whole number of modulation periods, after `--settle` cycles (600) at the new tone. The complex
transfer of every record is averaged, and records are added until the standard error of the mean's
gain is below `--se-db` (0.09 dB), with at least `--min-records` (16) and at most `--max-records`
(4,000), beyond which the run fails. The limit sits below the 0.1 dB that the figures need, because
the error is itself estimated from the records. The tones below 1 MHz take most of the records,
because the background alignment wanders there. The sweep of a case stops at its first tone below
−3 dB, since the tones above it play no part in the figures. The bandwidth is interpolated in log
frequency between the two tones either side of −3 dB, and its standard error is carried from theirs.
A case whose loop loses lock (LOCKED clear or LOL set after any record) fails the run, because its
records would hold a restart.

| Figure | Meaning |
|---|---|
| bandwidth_min_mhz, bandwidth_max_mhz | least and greatest −3 dB bandwidth over the cases |
| peaking_max_db | largest gain of any tone in any case |
| bandwidth_min_se_mhz, bandwidth_max_se_mhz, peaking_max_se_db | standard error of each of those figures |
| bandwidth_min_n, bandwidth_min_half, and likewise for the others | the case that gave it, N and 1 for q* half-integer |
| tone_se_max_db | largest standard error of any tone used |
| bandwidth_cases, tone_records, modulation_ps | cases measured, records averaged, modulation peak in ps |

`--noise off` prints the same figures with a `_noiseless` suffix, so a noiseless run is never taken
for the row.

### Jitter

`jitter` runs `--seeds` seeds (8) from `--seed` (3000) at `--n` (24), each with every noise source on,
then with the DCO alone and the detector alone, and integrates the output phase of a 131,072-cycle
record. It then runs the first seed's case with every noise source off.

| Figure | Meaning |
|---|---|
| jitter_rms_ps | the worst seed's jitter, every source on |
| jitter_seed_low_ps, jitter_seed_high_ps | least and greatest jitter over the seeds |
| jitter_worst_seed, jitter_seeds | the worst seed, and how many ran |
| jitter_dco_ps, jitter_detector_ps | worst over the seeds with the DCO alone and the detector alone, each keeping the TDC quantisation |
| jitter_noiseless_ps | residual jitter with every noise source off, deterministic and never a random jitter figure |
| alignment_tone_dbc, alignment_tone_mhz | largest tone of the noiseless output phase from the record's second bin to 10 MHz, as 20 log10(φ/2) dBc for a peak phase φ in radians at N·f_ref |

`--spectrum FILE` writes the output phase noise L(f) in dBc/Hz of each case, one column a case, for
the record that gave its figure: the worst seed with every source on, with the DCO alone and with the
detector alone, and the noiseless run. The one-sided PSD of that record, windowed as for the jitter
figures, is averaged in bins of at least four FFT bins, about 20 a decade from 10 kHz to 100 MHz. The
first line names the columns (frequency_hz, width_hz, then one `_dbc_hz` column a case), and `#` lines
give n, carrier_hz and each column's seed. The square root of the sum of 2·10^(L/10)·width_hz over a
column is the rms phase in radians, which divided by 2π·carrier_hz gives that column's jitter figure to
its printed precision. The file changes no
figure, and a path that can't be written stops the run before it starts.

As in `bandwidth`, a run whose loop loses lock fails. `--seeds 0` runs only the noiseless case, which
needs no noise figures, and `--noiseless off` skips it. Without noise figures and with seeds to run,
`jitter` refuses to start.

### Merging split runs

The model bench runs bandwidth at each N and jitter at each seed as processes of their own, at most
four at once (`MODEL_JOBS`), and joins them with `merge`. Each figure has a rule: the least or
greatest is kept with the N, seed and standard error of the run that gave it, counts and CPU times are
summed, and figures such as loop_select and the noiseless ones must agree. `merge` refuses a run
without `cpu_seconds`, which did not finish, a figure given twice, and a figure without a rule.

```
rinwin-model bandwidth --params params.txt --n-low 12 --n-high 12 > n12.txt
rinwin-model bandwidth --params params.txt --n-low 13 --n-high 13 > n13.txt
rinwin-model merge --in n12.txt --in n13.txt
```
