# Loop bench misread the model's cycle 100

The 100-cycle loop run of 2026-12-21 (`make loop-full`) locked and held, but printed a model agreement of
60.2 %, worst at cycle 10, where the deck and the model differed by 1.4 ps.

Cause: the loop bench read the cycle number of the model's `phase_cycleNN_ps` and `code_cycleNN` lines
as two characters, so cycle 100 was read as cycle 10 and overwrote it. Runs of 28 cycles were not
affected.

Fix: the bench reads every digit of the cycle number. Taken from the same run's files with the whole
number, the model follows the deck within 2.06 ps (10.3 %) over the first 28 cycles and 5.19 ps
(25.9 %) over all 100, worst at cycle 78.
