# Sign decision read late at every DCO phase

The phase-sign decision is two identical set-only latches, one clocked by ref_clk and one by dco_tdc,
released from reset when arm_n falls ahead of ref_clk, and an arbiter between their outputs. In its
first version the 6.0 GHz sweep at tt and ss read the DCO as late at every phase from 14 ps early to
13 ps late.

Cause: each latch charged its ready node only after the reset was released, through a two-high PMOS
stack that fought a keeper. The ready nodes stalled near 0.15 V, neither latch ever set, and the
arbiter's idle state reads as late. With the keeper removed, the reference buffer's four stages put
arm_n only about 10 ps ahead of ref_clk, the ref_clk latch's ready node reached 0.29 V by its edge and
did not set, and the DCO latch won on its next edge.

A second version released the reset one gate after arm_n, about 25 ps ahead of ref_clk at ss. A
DCO edge 8 ps early still read as late there, because the release was still under way when the edge
came, and the ready node of each latch lost a third of its charge to the node between its clock and
reset devices when the clock rose.

Fix: the ready node charges whenever the clock is low and is emptied only by a clock that is high
during reset, so a latch whose clock has been low is ready at the moment of release. The reset device
sits next to the ready node, so a released latch shares no charge. The release acts through rstb in the
set stack, from a two-fin gate. The reference buffer has six stages with arm_n at the first and 1 fF on
the second and third, so arm_n leads ref_clk by about 50 ps at ss. A DCO edge that rises before the
release empties its latch's ready node and is counted on the next edge, so it reads as late.
