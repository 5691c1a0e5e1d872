# A late sign decision still calibrates

The logic bench delays the sign decision by two reference cycles and expects the cold start to stop
with CAL_FAIL. At N = 16 on the tt parameters it calibrates and locks instead, with a static phase of
+7.3 ps against +1.3 ps for the same start with the sign on time, and CAL_FAIL stays clear.

Cause: the sign is used only after the residual slip has been removed, by the bang-bang step and the
32-cycle average of q. A delay widens the bang-bang limit cycle but leaves its centre near the
crossing, and the step ends on the first change of sign, which a late sign still gives. Nothing in
the sequence compares the sign with q of the same cycle.

Fix: the calibration now compares each slip sweep's sign crossing with q* and stops with CAL_FAIL
when they disagree, as the note "Sign crossing check in the calibration" describes. The logic bench's
case with the sign two cycles late now ends with CAL_FAIL.
