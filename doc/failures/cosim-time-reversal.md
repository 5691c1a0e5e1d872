# Co-simulation time reversal in the whole loop

The 100-cycle transistor loop reached its stop time, but from cycle 16 on ngspice's Icarus connector
printed 128 errors of the form "time reversal ... in Icarus Shim VPI", each about 52 ps after a
reference edge, and the loop bench voided the run.

Cause: ngspice rejected a time step after the control had already advanced past it. The Icarus
connector cannot step the Verilog back, so it reports the reversal. The ten-cycle runs in CI did not
reach the first one.

Fix: every transistor deck co-simulates a Verilator build of the harness made by ngspice's vlnggen,
without timing. d_cosim steps it only after a time step is accepted, and it holds no time of its own,
so a rejected step cannot leave the control ahead of the circuit. Icarus is kept only for the control's
reset test. The warm start that the Icarus harness ran on its own clock now runs on a bench clock from
the deck, 40 pulses of 20 ps at the start of the run.
