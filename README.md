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

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make` | Builds the measurement tools and the control harness, runs the dco, tdc and counter benches and the whole transistor loop at tt, and prints the table |
| `make test` | Runs the C++ unit tests, the control's Icarus tests and `signoff run signoff/rinwin.toml` |

`make CORNER=ss blocks` runs the block benches at another corner.

## Sign-off

The project needs the machine's `signoff` command. `signoff run signoff/rinwin.toml` runs every bench at
the typical, slow and fast corners and holds each figure to the specification's limits, which are copied
unchanged into `signoff/rinwin.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, each row with its
reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit a file |
| `benches/` | Command benches and the decks they write |
| `rtl/` | The control, one module a file |
| `model/` | C++ measurements and the warm-start calculation, with unit tests |
| `tests/` | Control tests, own test inputs in `tests/cases/` |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/` | Datasheet, design review and design failure notes |
