# Sign decision read late at every DCO phase

The phase-sign decision is two identical set-only latches, one clocked by ref_clk and one by dco_tdc,
released from reset when arm_n falls ahead of ref_clk, and an arbiter between their outputs. In its
first version the 6.0 GHz sweep at tt and ss read the DCO as late at every phase from 14 ps early to
13 ps late.

Cause: each latch charged its ready node only after the reset was released, through a two-high PMOS
stack that fought a keeper. The reference buffer then had four stages with arm_n at the first, so the
reset released about 10 ps before ref_clk rose. The ref_clk latch's ready node reached only 0.29 V by
then, that latch never set, and the DCO latch won every cycle on its next edge, which the control
would read as a fixed sign.

Fix: the ready node now charges whenever the clock is low and is emptied only by a clock that is high
during reset, so a latch whose clock has been low is ready at the moment of release. The release acts
through rstb in the set stack, one gate after arm_n. The reference buffer has six stages with arm_n at
the first, so the release leads ref_clk by five stage delays. A DCO edge that rises before the release
empties its latch's ready node and is counted on the next edge, so it reads as late.
