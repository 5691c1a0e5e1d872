# Model warm start stayed idle

The model's warm start failed with "the sequencer stayed idle" once the control began to clear the
warm bit on a write that changes N, because it wrote N and the warm bit together after reset, when
N still read 0. Its warm codes also left LOOP at 0, which turns the dither off.

Fix: the model now writes N with the control disabled before the codes, and its warm codes set the
dither enable and the DITHER word, as the transistor harness does.
