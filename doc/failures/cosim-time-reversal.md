# Co-simulation time reversal in the whole loop

The 100-cycle transistor loop reached its stop time, but from cycle 16 on ngspice's Icarus connector
printed 128 errors of the form "time reversal ... in Icarus Shim VPI", each about 52 ps after a
reference edge, and the loop bench voided the run.

Cause: ngspice rejected a time step after the control had already advanced past it. The Icarus
connector cannot step the Verilog back, so it reports the reversal. The ten-cycle runs in CI did not
reach the first one.

Fix: none yet. Candidates are a digital output delay on the co-simulation that keeps its events clear of
the analog edges, or a Verilator build of the control, whose connector is stateless between steps. Until
then the whole run is not a result.
