# Output changes lost in a burst of register writes

The harness writes the warm-start registers through the register port on its own fast clock in the
first picoseconds of a run. In one deck the change of dco_en was lost, and the DCO stayed disabled.

Cause: d_cosim dropped an output change among events a fraction of a picosecond apart.

Fix: the harness holds its outputs at zero until the warm start is complete, then presents every code
as one change, at 1.138 ps in Icarus time.

The Verilator harness keeps the rule and presents the warm start as one change at the end of its
bench-clock sequence.
