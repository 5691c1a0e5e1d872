# TDC transfer predicted two codes high

The fast TDC bench predicts the transfer from the recorded line crossings, and its check windows with
real latch decisions read two codes above the prediction at tt.

Cause: the StrongARM latches decide about 20 ps after stop crosses half the supply, not at that
instant. Even and odd latches differ by about 7 ps, because their inputs are swapped.

Fix: the bench measures the latch aperture for even and odd latches from copies of a latch fed with the
recorded waveforms, and subtracts it. Every check window then reads its predicted code at tt, ss and ff.
The even and odd difference remains, so codes alternate in width and the DNL is about 0.7 LSB.
