# Model and transistor loop settle at different phases

The loop bench's development runs of 2026-12-21 started the whole transistor loop at N = 16 from the
model's settled state, retuned to the deck's own DCO line, 20 ps off on the drift side, and ran the
model from the deck's own first phase with the same dither sequence. All three locked. At tt and ss they settled at
different phases, so the model's agreement missed the specification's 20 %, while at ff the model
followed the deck within 1.2 ps.

| Corner | Deck, mean of cycles 19 to 28 | Model, cycle 28 | Agreement | Deck q at −14 ps (tt) |
|---|---|---|---|---|
| tt | +8.2 ps | −4.8 ps | 70.2 % | 13, where the model reads 12 |
| ss | −7.6 ps | +0.2 ps | 36.0 % | |
| ff, run with LOOP_FF=1 | +0.6 ps | +0.5 ps | 6.2 % | |

The dither codes agreed in every cycle, so the two runs were aligned. From the third cycle on the deck
read about one code more than the model for the same phase at tt, and the loop then settled where q
meets q*, about 8 ps later than the model's own settled phase (−6.2 ps after its cold start).

Cause: the free-running line was timed while the DCO was still starting. The free-running decks ran
to 3.6 ns and timed the DCO from 1.6 ns. After the supply ramp the ring's period swings by up to 2.5 ps
until about 2.8 ns (247.6 to 252.7 ps at tt), and an average over eight edges whose first one lies in
that swing was off by about 0.1 ps a DCO period, 1 to 2 ps a reference cycle. A check of every cycle of
the two runs against the line bore this out: for the codes that each cycle actually applied, the
deck's phase moved 1.31 ps a cycle more than the line predicted at tt and 0.72 ps a cycle less at ss,
nearly the same in every cycle. The TDC was not the cause. For the deck's own phase and dither code,
the model's code edges gave the deck's q in 22 of 28 cycles at tt and at ss, and in every other cycle
the phase lay within 1.9 ps (tt) and 2.5 ps (ss) of the deck's code, always one code above the model's.

Fix: the free-running decks run to 6.6 ns and are timed from 3.1 ns, 14 periods after the ring has
settled. The loop deck takes its first reference edge from the start deck's own DCO edges after 4.0 ns,
since the start deck now runs past it. With the fix (loop bench development runs of 2026-12-21), the
line at tt moved by 280 ppm, the deck's phase followed the line to within 0.1 ps a cycle at tt, and the
model followed the deck within 10.3 % at tt, 19.9 % at ss and 7.6 % at ff.

| Corner | Deck, mean of cycles 19 to 28 | Model agreement before | After |
|---|---|---|---|
| tt | −5.63 ps | 70.2 % | 10.3 % |
| ss | −3.57 ps | 36.0 % | 19.9 % |
| ff | +0.57 ps | 6.2 % | 7.6 % |

The ss figure meets the specification's 20 % with almost no margin. The deck's DCO still moves against
the line during the run: with the codes applied, its phase moved 0.03 ps a cycle faster than the line
in the first cycles and 0.25 ps a cycle faster by cycle 28 at ss (0.2 falling to 0.05 ps a cycle
slower at tt). In that state the loop holds q on the wide code 9, where the dither barely moves the
reading, so the integrator follows the drift slowly and the difference accumulates.

The cause of that drift is the DCO's open band bits. Their capacitor plates reach a DC level only
through 10 MΩ, start from zero with the deck and charge by the open switches' leakage. A run of the
DCO alone at ss on band 18 and fine 533, with the loop deck's supply network, for 120 ns from the
supply ramp (development run of 2026-12-21) showed the plates of bits 0 and 6 rising from 7 mV at 6 ns
to 54 mV and 28 mV at 120 ns, and the DCO's drift against 4.0 GHz falling steadily from 3.80 ps to
3.60 ps a reference cycle over the same time, as in the loop. The free-running line is measured in the
first 7 ns and the loop runs to 116 ns. On silicon the plates settle within microseconds of power-up,
so this is a property of the deck's start from zero, but the 10 MΩ plate resistors are also not a
realistic device. A small pull-down switch on each open plate, driven by the inverted band bit, would
hold the plates at vss from the start. That change to the DCO is not made yet.
