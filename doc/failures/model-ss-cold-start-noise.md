# Cold start stops with CAL_FAIL at ss with noise on

The model bench at ss (development run of 2026-12-21, model fitted from the schematic benches with
the noise bench's estimates) ran the worst-case cold starts over N = 12 to 24 and eight start phases
with every noise source on. At N = 22, start phase 0, the sequencer stopped with CAL_FAIL (STATUS
0x1002) instead of locking. The same parameters with the noise off lock at every N and phase, and the
tt and ff benches lock every start with the noise on (4.3 µs and 4.48 µs worst).

Cause: not traced yet. The detector's edge jitter estimate at ss is 2.7 ps rms, over four times its
0.6 ps budget, and the calibration's sign-crossing check and the bang-bang step were sized for the
budget. Because the bench stops on the failed case, it prints no figure at ss, so lock time, jitter
and calibration failure stand in the pending list for ss.

Fix: not made. The next step is to replay N = 22 at ss with the model's trace to find the check that
fails, then either lower the detector jitter (the aperture's one-fin stages) or widen that check by
the measured noise.
