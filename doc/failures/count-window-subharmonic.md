# Count window passes a 1/15 subharmonic orbit

The count check gates the DCO/4 counter for exactly 128 reference cycles. At true lock the gate holds
exactly 32N periods of DCO/4, so the count reads 32N, or one off it because the gate is not
synchronous to the DCO. A DCO held at (N + 1/M) f_ref moves the count by 32/M.

The logic bench held the DCO at (N + 1/M) f_ref from the cold-start handover at N = 16 on the tt
parameters. The handover check restarted the sequence for M = 2 to 14. At M = 15 the shift is 2.13
counts, COUNT read 514, and the window of 32N ± 2 passed it, so only the 512-cycle acquisition
time-out would have ended the orbit.

Cause: a window of ± 2 counts passes a shift of two counts, so it misses M = 15 and M = 16 at most
gate phases. The design review (finding R1) and the architecture (Control, step 7) give 32N ± 2 and
expect it to catch M up to 15, but 32/15 rounds down to 2.

Fix: the sequencer accepts a count check only inside 32N ± 1. The same test judges the handover
check, the periodic check and the false lock. Every shift of two counts or more now fails at any
gate phase, which covers every orbit up to M = 16.

| Count | Result |
| --- | --- |
| 32N − 1 to 32N + 1 | check passed |
| any other | false lock, LOL set, band search restarts |

The control test runs a warm lock with COUNT held at 32N, 32N ± 1 (accepted) and 32N ± 2 (false
lock). The cold start test adds three counts after lock, the smallest offset that the behavioural
counter always reads outside the window. On the logic bench every orbit from M = 2 to 15 restarts
from the handover check with COUNT at least two away from 32N, and then locks at N.
