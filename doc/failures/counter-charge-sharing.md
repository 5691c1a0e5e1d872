# Divider runt pulses and counter hold

The first TSPC prescaler made runt pulses at 6.5 GHz at ss, and TSPC toggle flops in a ripple chain lost
their state when the clock stopped.

Cause: with the data transistor next to the precharged node, a rising input during evaluation shared
charge and pulled the node to half the supply. A TSPC toggle flop floats one node in each clock phase,
and a ripple chain stops its clocks at arbitrary levels.

Fix: the clocked transistor sits next to the precharged node and the data transistor at the rail. The
three TSPC bits count together on one clock that rests high, each with a keeper, and static flops take
the upper nine bits.
