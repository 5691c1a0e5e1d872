# Retiming flop held stop high at 6 GHz on the slow corner

At ss and 105 °C the flop that retimes win to dco_tdc could not clear stop once the window closed. In the
first loop deck at ss the characterisation's clearing pulse (100 ps high) left rn at 0.26 V, precharge
returned the latch to its old state, and every trim above 0 failed with "stop never rises after the DCO
edge". The flop alone cleared with a clock-high phase of 100 ps or more but never with the 85 ps of a
6.0 GHz DCO, so at N = 20 to 24 on the ss corner stop would never fall and the line latches would never
precharge.

Cause: the flop compared win with a mid-rail reference. With the window closed, the decision rested on
the input device biased at half the supply, which at ss and 105 °C sits close to its threshold, so the
differential current was a small fraction of the tail current.

Fix: the flop now compares win with its own inverse (winb, from a one-fin inverter inside the TDC), so
both sides of the decision are full-swing and the mid-rail divider is gone. The tdc bench runs the
detector with ring node n1 at 6.0 GHz through the DCO's own taps and checks, in every reference cycle,
that stop rises on the first DCO edge after the window opens and falls on the first DCO edge after it
closes. It also checks one cycle in which stop is high and a lone DCO edge with the window closed must
clear it. The characterisation's clearing edge is now one DCO cycle at the rate under test (6.0 GHz
unless TDC_DCO_GHZ says otherwise) instead of a fixed 100 ps pulse.
