# Dither step fit reads low when the locked phase is narrow

The cold-start test runs the control against a behavioural plant with a 0.6 ps a cycle DCO walk and
1 ps rms of window noise. At N = 16 and τ = 10 ps, with a true dither step of 0.25 code, the
4,096-cycle least-squares slope of q against k gave 13/64 code (0.20), which the DITHER register holds
as 3/16. At N = 12 and τ = 17.5 ps the mean q against k was a staircase (a flat pair, then two falls of
0.26 and 0.48 code), and the fit happened to land on 4/16.

Cause: the fit assumes that the continuous phase is spread over at least a code, so that the mean of the
quantised q falls linearly with k. While locked, the phase stays within about a tenth of a code, so the
mean of q over each k depends on where the lock point sits inside a code. Every estimate seen stayed
inside 0.15 to 0.35 code, so none raised the status bit.

Fix: none in the logic yet. The test accepts one sixteenth of a code either side of the true step and
prints the refined value of each case (dither_step_N). Whether one sixteenth of a code of error in s
keeps the bandwidth and peaking rows within their limits is for the model bench to show with s at 0.2
and 0.3 code, as the design review asks.
