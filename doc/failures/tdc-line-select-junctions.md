# TDC line select on one-fin stages

The first load select kept the line's one-fin stages and hung two one-fin transmission gates, each to
its own capacitor, on every node. Short line decks timed n4 to n48 at ss and 105 °C with doubled wire
loads: the bare line ran at 16.1 ps a stage, and the two gates' off-state junctions and overlap
alone raised it to 19.8 ps, above the 14 ps that select 0 must hold there. A line with no designed
load at all was already over budget at that corner.

Fix: the line's stages have two fins. The switch junctions, the latch inputs and the wire then load
a stage less against its drive, so select 0 runs at 12.2 ps at ss with doubled wires and 5.1 ps at
ff. The switched capacitors (0.05 fF and 0.30 fF, each with its own net's wire) give 8.9 ps at select
3 at ff and 7.2, 9.4, 10.7 and 13.2 ps at selects 0 to 3 at tt (tdc_line.sh at tt, ss with doubled
wires and ff on commit 766a73f). The aperture's first stage has four fins, so a dither unit that
carries a line node's load, switched loads included, still adds half a step.

The switched nets' own wires make the ratio between selects grow with the wire load (select 1 over
select 0 is 1.29 at ff and 1.40 at ss with doubled wires), so the limits on N P leave about 4 % of
margin to the 8 to 14 ps budget over the first P's error, at the typical corner with doubled wires.
