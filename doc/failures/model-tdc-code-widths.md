# Locked bandwidth spread by alternating TDC code widths

The model at tt, fitted from the model bench's characterisation and run without device noise, gives a
closed-loop bandwidth from 3.1 to 11.6 MHz over N = 12 to 24 with q* whole and half-integer, against
the specification's 3 to 8 MHz. The dither is on. The step response at N = 16 moves the phase by
about α times the error each cycle, as designed, so the loop gain itself is right.

Cause: the TDC's codes alternate between 19.0 ps and 3.8 ps at tt (even and odd latches flip about
7 ps apart). The four dither steps span 0.75 τ, about 8.5 ps, so around a wide code the dithered
detector barely changes its reading, and around a narrow code it changes by a whole code for a few
picoseconds. The small-signal detector gain, and with it the bandwidth, then depends on which code q*
falls in. The same parameters with every code set to the mean width of 11.34 ps give 2.8 to 7.4 MHz
without noise. The rest of that spread is the quantised loop without noise, which is why the
bandwidth rows are measured with every noise source on.

Fix: not made yet. The even and odd latch apertures must be brought together in the TDC, which is
listed as tdc_dnl in the pending list. The model takes the measured code edges as they are, so the
bandwidth rows will show the mended TDC once its bench does.
