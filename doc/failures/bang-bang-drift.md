# Bang-bang pull loses the edge to the drift left after the correction

The design review, R58, found 14 failed calibrations in 1,664 noisy cold starts at ss (every N, 32
start phases, four seed sets), 12 of them at N = 22, and 8 of 637 at ff with the DCO edge placed just
past the sign's arming point. With noise on, the bang-bang pull after the -s0/K correction begins with
the edge still drifting 0.5 to 0.9 ps a cycle. Its fixed step of δ/8 pulls against that drift, and the
edge wrapped past the arming point before the wait ran out. The model bench ran eight start phases
and one seed set, so it never met these starts.

## Runs

The model bench at ss on this branch before the change (`signoff sim` of commit 611ccf2 into
build/runs/model-base) gave a fit with the noise bench's figures. `rinwin-model cold` on that fit with
32 start phases locked every start of four seed sets (0 of 1,664 failed), and of eight more seed sets
(0 of 3,328). The review's failures depend on its own fit and seeds and did not show on this one.

To see the mechanism without the noise's luck, the logic bench's case bang_bang_drift adds a fixed
drift to the DCO from the correction on, both ways, at the scaled ss corner (N = 22) and at the scaled
ff corner (N = 12 to 15, where the arming point lies closest to the reference), from 32 start phases
each. Failed starts, all ending in CAL_FAIL:

| Drift (ps a cycle) | ss, fixed step | ss, with drift term | ff, fixed step | ff, with drift term |
|---|---|---|---|---|
| -4.0 | 18 of 32 | 10 of 32 | 89 of 128 | 126 of 128 |
| -3.0 | 0 of 32 | 0 of 32 | 124 of 128 | 101 of 128 |
| -2.0 | 0 of 32 | 0 of 32 | 17 of 128 | 9 of 128 |
| -1.5 | 0 of 32 | 0 of 32 | 1 of 128 | 2 of 128 |
| -1.2 to +1.2 | 0 of 32 | 0 of 32 | 0 of 128 | 0 of 128 |
| +1.5 | 0 of 32 | 0 of 32 | 0 of 128 | 0 of 128 |
| +2.0 | 0 of 32 | 0 of 32 | 0 of 128 | 0 of 128 |
| +3.0 | 4 of 32 | 4 of 32 | 4 of 128 | 4 of 128 |
| +4.0 | 17 of 32 | 15 of 32 | 25 of 128 | 25 of 128 |

## Cause

A fixed step pulls the edge at δ/8 less the drift, and nothing in the pull learns the drift, so a
drift against the pull slows it until the wait or the measurement of q* ends with the edge on the
wrong side of the arming point.

## Fix

The bang-bang code carries a drift term that integrates the sign one code a cycle, bounded at an eighth
of the step, so the step stays within 9δ/64. While the pull still waits for its first change of sign, a
late sign leaves the term alone, because a faster approach from the late side carries the edge past
the reference and on to the arming point before the sign can turn it (the 1.5-cycle delay from window
to code). Two wider versions failed the logic bench. A term integrated both ways during the wait and
bounded at a quarter of the step lost three starts of the ff case bang_bang_pull (K halved, N = 12), and
the one-sided version with that bound lost 2 of 128 ff starts at -1.2 and -0.9 ps a cycle.

The drift term helps against the larger drifts at ss and against -2 and -3 ps a cycle at ff, but it
does worse at -1.5 and -4 ps a cycle at ff, and the drifts that the review names (0.5 to 0.9 ps a cycle) did
not fail with either pull in these runs. Because the review's failures did not show with this fit,
these runs do not show that the fix removes them. The model bench now runs its cold starts from 32
start phases, and `make cold-starts` runs four seed sets at every corner that has a fit and prints the
count of failed starts, so the review's check can be repeated on each new fit.
