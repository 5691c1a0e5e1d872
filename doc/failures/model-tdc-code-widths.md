# Locked bandwidth spread by alternating TDC code widths

The model at tt, fitted from the model bench's characterisation with the noise bench's figures
(schematic estimates) and every noise source on, gives a closed-loop bandwidth from 1.9 to 9.3 MHz and
up to 2.7 dB of peaking over N = 12 to 24 with q* whole and half-integer, against the specification's
3 to 8 MHz and 2 dB. The dither and the background alignment are on.

Cause: the TDC's codes alternate between 19.0 ps and 3.8 ps at tt (even and odd latches flip about
7 ps apart). The four dither steps span 0.75 τ, about 8.5 ps, so around a wide code the dithered
detector barely changes its reading, and around a narrow code it changes by a whole code for a few
picoseconds. The small-signal detector gain, and with it the bandwidth, then depends on which code q*
falls in. The same parameters with every code set to the mean width of 11.34 ps give 4.4 to 5.7 MHz
and at most 1.7 dB, as the loop design intends, so the loop gain and the model's filter path are right.

Fix: not made yet. The even and odd latch apertures must be brought together in the TDC, which is
listed as tdc_dnl in the pending list. The model takes the measured code edges as they are, so the
bandwidth rows will show the mended TDC once its bench does.
