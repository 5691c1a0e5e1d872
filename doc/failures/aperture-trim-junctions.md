# Aperture trim junctions on the chain

Once every device carried its junction areas, the aperture's window opened far later than designed. A
short deck of the aperture alone with its reference buffer and window load (tt, commit da86904) gave
d0 = 1357 ps against 445 ps with the junction geometry at zero, while the trim LSB barely moved (7.8
against 8.3 ps on average).

Cause: each trim load was an nmos capacitor whose source and drain sat on a one-fin chain node (a2 to
a16), so 21 to 168 fins of junction, up to about 10 fF, hung on nodes that carry well under 1 fF of
their own. The trim bits also drove those gates straight from the control (review R54).

Fix: the aperture holds its own trim drivers on the detector supply, and each trim load is turned
round, with its gate on the chain node and its channel on the bit's drive net, so the junctions sit on
a driven net. The capacitor is a pmos whose channel a set bit lifts to vdd, which keeps the strong
load on the rising edge, as before. The control now sees a one-fin inverter a bit.

Three wirings failed on the way, all in the same short deck with the code changed 0.75 ns after ctl_clk.

| Attempt | Result at tt |
|---|---|
| pmos loads, plain two-stage drivers | a code change coupled the drive step through the inverted channel into the resting low nodes (0.32 to 0.39 V) and opened a false window before the next reference edge |
| nmos loads with the gate on the node (never inverted while the code changes) | LSB 2.1 ps at 20 nm, 9.5 ps only at 120 nm, and the loads then sit on the closing edge, which took 1.8 ns at trim 32 |
| pmos loads, a slow first driver stage (50 fF) | the output stage's gain still made a fast edge, with 0.19 V on the chain at tt and 0.26 V at ff |

The kept design settles each drive net through a resistor into a capacitor of 1 fF per fin of trim
capacitor on a 150 ps time constant. The short deck then gives a coupled bump of 54, 42 and 74 mV on the
chain at tt, ss and ff, d0 of 469, 666 and 329 ps, and a mean LSB of 8.5, 9.9 and 7.6 ps. The drive
nets need about 1.2 ns at ss to settle after a code change, which the control's update right after
ctl_clk allows.

In the tdc bench at tt (commit fa8cdc7, schematic) the kept design gave d0 = 470.2 ps, a trim
range of 536.3 ps, a largest step of 13.07 ps and a monotonic sweep. At ff (same commit) the trim sweep gave d0 =
329.1 ps, a range of 478.2 ps and a monotonic sweep, but its largest step, at the 31 to 32 carry, was
16.14 ps against the 16 ps bound, because bit 5 weighs relatively more at ff (247 ps against 231 ps for
bits 0 to 4). Trimming each bit 5 capacitor from 168 to 164 fins should bring that step to about 10 ps
at ff and 5 ps at tt. It has not been run yet.
