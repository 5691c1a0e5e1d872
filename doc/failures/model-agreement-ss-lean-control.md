# Model agreement at ss after the lean control

The clean-clone CI run of commit acd74a2, the first with the lean control and the new start-up
sequences, ran the loop bench at every corner. The ss loop locked from cycle 17 with a static phase
error of 1.80 ps, but the model followed the deck within 20.6 % of the 20 ps step (4.12 ps, at cycle 27)
against the specification's 20 %. The run of commit 3514217 gave 19.3 % at ss. In the run of commit
acd74a2, tt gave 8.1 % and ff 5.9 %.

| Corner | Locked from cycle | Static phase error | Model agreement | Worst cycle |
|---|---|---|---|---|
| tt | 20 | 0.76 ps | 8.1 % | 21 |
| ss | 17 | 1.80 ps | 20.6 % | 27 |
| ff | 20 | 1.15 ps | 5.9 % | 27 |

## Cause

Not found. The loop deck starts from the model's settled state. The new cold start (its drift term,
its earlier count check and its added cycles) changes the model's trajectory to that state, and the
settled state of the earlier run was not compared with this one. The control's arithmetic in lock is the same, bit for bit. The
difference at ss grows towards the end of the 28 cycles, and no run has yet separated the start
point from the model's own error there.

## Fix

None yet. The row stands in the pending list with its figure. No attempt to close it has been recorded.
