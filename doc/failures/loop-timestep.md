# Transistor loop stopped with "timestep too small"

The whole loop deck at tt, with a largest time step of 5 ps as in the block benches, stopped with
"Timestep too small" a few nanoseconds into every run. The failure time moved with any change to the
deck (0.30, 1.1, 2.6, 5.07 and 7.33 ns were seen), and it came back with the co-simulation removed, with
the supply inductors removed, with a larger iteration limit, with rshunt, cshunt and gmin, and with Gear
integration.

Cause: Newton's method does not converge at some time points once the step is much above 3 ps. The
circuit joins many sub-femtofarad dynamic nodes (latch internals, flop nodes) with very large devices
(the 70-fin ring and its varactors). The default charge tolerance of 1e-14 C is larger than the charge
on those small nodes, so the step control lets the step grow until an iteration fails outright. Each
block alone runs at 4 to 5 ps, which hid the problem until the blocks were joined.

Fix: the loop deck uses a largest step of 3 ps. Runs to 9 ns passed at 2 and 3 ps, and a charge
tolerance of 1e-16 C also passed but forced 1 ps steps and cost three times as much. The per-cycle cost
is given in the README.
