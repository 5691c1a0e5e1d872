# A late sign decision still calibrates

The logic bench delays the sign decision by two reference cycles and expects the cold start to stop
with CAL_FAIL. At N = 16 on the tt parameters it calibrates and locks instead, with a static phase of
+7.3 ps against +1.3 ps for the same start with the sign on time, and CAL_FAIL stays clear.

Cause: the sign is used only after the residual slip has been removed, by the bang-bang step and the
32-cycle average of q. A delay widens the bang-bang limit cycle but leaves its centre near the
crossing, and the step ends on the first change of sign, which a late sign still gives. Nothing in
the sequence compares the sign with q of the same cycle.

Fix: not applied. A check that the sign changes where q crosses q* during the slip sweeps, or that
the bang-bang step toggles on successive cycles, would expose a delayed sign. The case stays in the
logic bench as a listed miss.
