# Loop deck's data printed at eight digits

The clean-clone CI run of commit 4f366e0 stopped the transistor loop at ss after its 28 cycles, when
the phase measurement refused the deck's data file: two rows 1.18230996e-07 s apart by less than the
printed precision, as ngspice closed in on the stop time in steps of about a femtosecond. The loop
deck wrote its waveforms with ngspice's default of eight significant digits, where every other bench
deck sets fifteen.

Fix: the loop deck sets numdgt to 15, as the other decks do.
