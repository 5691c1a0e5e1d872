# Code bits at half rail and a failing operating point

With the Verilator harness, the loop deck's operating point failed dynamic and true gmin stepping and
needed source stepping, about 30 s of CPU, and the code bits that stayed at zero sat at half rail.

Cause: ngspice's Verilator shim reports an output only when it differs from its last reported value,
which starts at zero. An output that is zero from the start is never reported, so its node stays
unknown and the dac_bridge drove it to out_undef, half the supply. With every code at zero, the inner
nodes of the off trim and band devices also had no DC path.

Fix: the deck's dac_bridge uses out_undef=0, which is the true level of a harness output that has not
changed yet, and the deck sets rshunt=1e12, which draws under a picoampere. The operating point then
converges in dynamic gmin stepping.

A related hazard is that d_cosim does not check the number of nodes against the ports, so an output
added to the harness shifted every code bit by one until the deck was changed. The harness build now
compares the deck's node counts with the port widths in the headers that vlnggen writes.
