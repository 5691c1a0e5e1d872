# Behavioural oscillator stalled the co-simulation

The behavioural loop deck ran, but the Verilog never saw a reference edge, so the control was never
clocked.

Cause: at time zero the behavioural oscillator computed its half period from a fine code that was still
unknown. The delay collapsed to zero, the oscillator spun at time zero, and the inputs from ngspice were
never taken.

Fix: the oscillator holds its centre frequency while the code is unknown, and gates its toggle on an
enable that is exactly 1. The loop then locks with the real control.
