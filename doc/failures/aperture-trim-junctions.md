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

In the tdc bench at tt (commit fa8cdc7, schematic) that design gave d0 = 470.2 ps, a trim range of
536.3 ps, a largest step of 13.07 ps and a monotonic sweep. At ff (same commit) the sweep was monotonic
with a range of 478.2 ps, but its largest step, at the 31 to 32 carry, was 16.14 ps against the plan's
16 ps, because bit 5 weighed relatively more at ff (247 ps against 231 ps for bits 0 to 4).

## The carries over the corners

Each upper bit then sat on nodes of its own: bit 3 on a2, bit 4 on a14 and a16, bit 5 on a6 to a12.
Trimming each bit 5 capacitor from 168 to 164 fins took the ff step down, but at ss the sweep fell
back 9.0 ps at the 31 to 32 carry and rose only 0.4 ps at 7 to 8 (tdc bench at ss and ff on this
branch). From the same sweeps a 168-fin unit weighed 1.01 (a2), 1.12 (a6 to a12) and 1.14 (a14, a16)
times bits 0 to 2 together at ss, and 1.13, 1.21 and 1.18 times at ff: a node's weight moves with its
edge, and by up to 12 % between the corners, so no fin count holds a carry on one node against bits on
another.

Fix: bits 0 to 2 stay on a4, and bits 3, 4 and 5 are spread over the seven other rising nodes, 24, 48
and 96 fins on each, so the three bits keep 1:2:4 on every node and every upper carry steps by the
same margin of bit 3 over bits 0 to 2.

The tdc bench's sweep also stepped the code every 3 ns, which left the drivers 0.9 ns to settle. On the
spread design at ss the 31 to 32 carry then read 3.0 ps low in its first cycle and 25.8 ps high in the
next, where the static step is about 13 ps. The bench now steps at the chip's 4 ns reference period,
with the code changed 300 ps after ctl_clk as the control does.

| Corner | d0 | Trim range | Largest step | Monotonic | d against the detector supply, worst of trims 0, 32 and 63 |
|---|---|---|---|---|---|
| tt | 472.6 ps | 545.8 ps | 12.46 ps | yes | 1.50 ps/mV |
| ss | 669.1 ps | 649.5 ps | 14.98 ps | yes | 2.30 ps/mV |
| ff | 331.3 ps | 488.4 ps | 12.47 ps | yes | 0.93 ps/mV |

(tdc bench at each corner on the spread design, schematic, this branch.) The control's supply moves d
by at most 0.003 ps/mV, since the control now drives only the drivers' one-fin inputs.
