# DCO corner spread larger than planned

The plan sized the band bank for a ring about 1.75 times faster at ff than at ss. The first DCO
measured 2.2 to 2.3 times, so the first sizing missed 3.0 GHz at ff or 6.0 GHz at ss.

Cause: the ring's speed spread at 0.665 V and 105 °C against 0.735 V and −40 °C, together with the
±20 % capacitor spread, is wider than the plan assumed.

Fix: 70-fin ring inverters, a 3.6 fF band unit and 30 fF fixed on each node. The DCO bench reaches
6.95 GHz at ss and 105 °C and 2.80 GHz at ff and −40 °C with at least 9.7 % band overlap.
