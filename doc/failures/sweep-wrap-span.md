# Slow +delta sweep turns every −delta step into a wrap

The calibration classifies each step of q in the two slip sweeps as a slip or as a wrap. A step
larger than half the span of q is a wrap. The slip steps give the two slip rates and the wrap steps
give P.

The logic bench added a residual of −0.15 period a cycle as the sweeps began, with K at half and at
twice the tt value, at N = 16. The +delta sweep then slipped about 0.1 code a cycle and its q spanned
only about 7 codes. The −delta steps, near 10 codes each, were judged against half of that span, so
all 63 of them counted as wraps. With no −delta slip steps the period division failed and CAL_FAIL
was set, although the start was sound.

Cause: the −delta steps were judged during the −delta sweep against the span of the +delta sweep
alone.

Fix: the −delta sweep is stored and then replayed from the sample store, and its steps are judged
against the span of q over both sweeps. The measured q* is judged for a wrap against the same span.
The replay adds 64 cycles to every cold start. The longest cold start on the logic bench went from
1,059 to 1,124 cycles, against the 1,250-cycle (5 µs) limit.
