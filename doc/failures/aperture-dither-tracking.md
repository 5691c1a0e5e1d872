# Dither step did not track tau over the corners

The first dither loads were MOS capacitors on node a4 beside the trim LSB (7 and 14 fins), switched
through their source and drain like the trim bits. At trim 0 they gave steps δ of 2.66 ps at tt,
3.22 ps at ss and 2.60 ps at ff. Against the TDC's τ of 11.3, 17.5 and 7.2 ps, 3δ/τ was 0.71, 0.55 and
1.08, so ss and ff missed the 0.6 to 0.9 band.

Cause: a MOS capacitor switched through its channel adds the part of its gate charge that inverts
during the edge, which depends on the threshold against the supply, so the step grew at ff and shrank
at ss while τ, set by drive current into fixed capacitance, moved the other way. Node a4 is also driven
by a slow edge from the heavily loaded a3, so its delay per femtofarad was far above a line stage's.

Fix: each dither unit is a one-fin transmission gate on node a1, which falls on the sharp ref_clk edge
with a load like a TDC line stage, and the gate's own channel is the switched load. Bit 1 is two copies
of bit 0, so the steps match. A plain 60 aF capacitor behind the gate on the slower node a3 was tried
first and gave 6.9 ps at tt, far above τ/4.

With this fix the tdc bench measures δ of 3.11 ps at tt, 4.61 ps at ss and 2.18 ps at ff, and 3δ/τ of
0.82, 0.79 and 0.91. The ff figure is still just above 0.9, because δ/τ is 14% larger at ff than at ss.
The one-fin gate is the smallest unit, so a further cut needs a node with a stronger driver or a
fractional unit, and that is not done yet.
