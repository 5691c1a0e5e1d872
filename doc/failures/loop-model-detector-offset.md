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
| ff, outside CI | +0.6 ps | +0.5 ps | 6.2 % | |

The dither codes agreed in every cycle, so the two runs were aligned. From the third cycle on the deck
read about one code more than the model for the same phase at tt, and the loop then settled where q
meets q*, about 8 ps later than the model's own settled phase (−6.2 ps after its cold start).

Cause: not confirmed. The model takes its TDC code edges and window delays from the tdc bench's
sweep, which clears and times the line against a ring at 6.0 GHz, while the loop runs its DCO at
4.0 GHz on another band with other edge rates into the retiming flop and the line. An offset of the
stop delay between the two would move every code edge alike. The deck's supply network and the
detector's own switching are the other differences.

Fix: not made. The next run characterises the TDC at the loop's own DCO rate (N f_ref) and compares
the code edges with those of the deck's first cycles.
