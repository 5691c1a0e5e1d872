# Dither step estimate on a TDC with odd and even codes

With the tt fit's TDC, whose codes alternate between 19 and 3.75 ps wide, a noiseless locked loop at
N = 16 gives a least-squares slope of q against k of about 0.15 code for any dither step from 0.1 to
0.45 of tau. The control then flags an in-range step as out of range, or loads a wrong one.

Cause: while locked the window edge barely moves, so the fit sees only the code edges that the
three dither steps cross at that lock point, not the mean code width.

Fix: the logic bench's dither-step case spaces the code edges evenly at tau, so that it judges the
control's logic alone. The estimate on the real TDC depends on the detector noise moving the lock
point across a code pair, which the model can show once its parameters hold the noise figures.
