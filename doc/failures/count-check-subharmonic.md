# Count check passes a 1/15 subharmonic orbit

The logic bench holds the DCO at (N + 1/M) f_ref from the cold-start handover and expects the
handover count check to restart the sequence for every M up to 15. At N = 16 on the tt parameters
it restarts for M = 2 to 14, but at M = 15 COUNT reads 514 against 512 ± 2, the check passes, and
only the 512-cycle acquisition time-out restarts the loop.

Cause: a 128-cycle gate moves the count by 32/M, which is 2.13 at M = 15. The counter counts whole
DCO/4 edges from an asynchronous gate, so the count reads 2 or 3 above 32N depending on the gate
phase, and reads 2 most of the time. Only M up to 10 is caught at every gate phase.

Fix: not applied. A window of 32N ± 1 or a 256-cycle gate at 64N ± 2 would catch M = 15 at any
gate phase. Either changes the count-check step of the architecture and its lock-time budget, so it
needs the design review first. The case stays in the logic bench as a listed miss.
