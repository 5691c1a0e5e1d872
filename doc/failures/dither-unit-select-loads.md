# First dither step short behind two gates

A dither unit carries the line's select loads behind its own select gates, so each of those loads
sits behind two transmission gates in series. With two-fin dither gates the loads were partly hidden
from the fast edge of an unloaded node a1 and less so from the slower edge once other units were on.
At tt and select 1 the window offsets of dither codes 1, 2 and 3 were 4.01, 8.84 and 13.72 ps, so
the first step was 12 % short of the others and 2δ/τ for it was 0.855. The mismatch bench then read
0.786 for the first step of seed 1003 against 0.85 (mismatch bench at tt on commit f2d0347).

Fix: the dither gates have four fins and each unit's own capacitor is 0.19 fF. At tt and select 1
the offsets are 4.53, 9.50 and 14.35 ps, steps of 0.97, 1.06 and 1.04 of τ/2 (tdc_dither.sh on a
scratch netlist of this aperture). With 0.20 fF the steps at select 3 at ff were 0.97, 1.09 and 1.08
of τ/2, and at select 0 at ss with doubled wires 0.95, 0.99 and 1.01.
