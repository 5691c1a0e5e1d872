# Noise bench timed out at ff

At ff and -40 °C the detector part of the noise bench ran out of its 20 minutes after 10 of its 31 stages. The ring part had finished and printed its figures.

Cause: every operating point of the held detector deck fails dynamic gmin, true gmin and source stepping and only then converges through the transient operating point. Each stage needs three operating points (op, noise and ac), so a stage costs one to three minutes of CPU at ff against a few seconds at tt. Dropping `.options noopiter` does not help, since the stepping still fails.

Fix: not yet made. The stage loop must find each operating point once, or start from a converged solution, before the bench can run at ff within its time.
