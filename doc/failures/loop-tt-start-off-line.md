# Loop at tt does not lock in 28 cycles from the retuned start

At tt the transistor loop, started 20 ps late from the model's settled state retuned to the deck's line, moved the phase from 20.7 ps to 8.0 ps over 28 cycles but never raised LOCKED. The run used the supply ramp and uic start of the pending change to the deck's start, because the committed start fails its operating point at tt. The model from the same start reached 0 ps by cycle 28, so the agreement was 52.7% against the specification's 20%. The dither codes agreed in all 28 cycles and the first q (15) agreed, so the two runs are aligned.

| Cycle | Deck phase (ps) | Deck q | Deck fine | Model phase (ps) | Model q | Model fine |
|---|---|---|---|---|---|---|
| 1 | 20.66 | 15 | 503 | 20.00 | 15 | 503 |
| 2 | 21.80 | 15 | 503 | 19.02 | 15 | 503 |
| 4 | 21.47 | 15 | 504 | 14.33 | 14 | 502 |
| 10 | 16.92 | 15 | 504 | 6.96 | 13 | 500 |
| 18 | 10.36 | 13 | 502 | 3.26 | 13 | 501 |
| 28 | 7.96 | 13 | 502 | -0.44 | 13 | 500 |

Cause: the deck's DCO is slower than the start assumed, in two steps. The model settled on fine 479, 20 codes below the deck's code for 4.0 GHz, so the retuned code (499.5) lay 4.5 codes beyond the measured line (463, 479, 495), and the parabola through those three points overstated the gain there. The held code 499 then drifted 0.91 ps a cycle late in the deck instead of the 0.28 ps the line gave. In the loop the DCO ran slower again, by about 1 ps a cycle at the same code: the phase rose 1.1 ps in cycle 2 and fell only about 0.8 ps a cycle at fine 504, where the free-running line gives 1.6 ps. The free-running decks hold the reference low, so they do not see the detector's switching. With q held at 15 for 17 cycles and q* at 13.25 codes, the dithered error exceeded 2 codes whenever k was 2 or 3, so the 16-cycle lock count never completed.

Fix: the loop bench measures the free-running line a second time, centred on the retuned code, when
that code lies more than four codes from the settled one, and retunes from the second line. In the
development run of 2026-12-21 at tt the retuned code (500.6) then lay inside the second line, the loop
locked in cycle 16 and held, and the mean phase over cycles 19 to 28 was +8.2 ps (the offset from the
model is in the note on the model and the transistor loop settling at different phases).
