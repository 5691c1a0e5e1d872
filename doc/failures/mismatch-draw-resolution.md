# Mismatch draw at a microvolt

The mismatch bench checks that every sample's devices hold their own offsets, among them that the 52
latch input devices of the TDC hold 52 different values, which catches a netlist that hands one value
to every copy of a cell. Once the aperture held its own trim drivers, the draw's sequence shifted, and
in seed 1005 two latch inputs drew the same value at the six decimals that the draw wrote
(−0.006733 V), so the check read 51 distinct values and the bench failed (mismatch bench at tt on
commit 95c9018).

Cause: at six decimals a 15 mV Gaussian has about 50,000 likely values, so 52 draws collide in about
one sample in forty.

Fix: the draw writes each offset to nine decimals, a nanovolt, and the check still reads every value
back from ngspice and compares it with the draw.
