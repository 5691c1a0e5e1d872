# DCO band bank under junction areas

Once every device carried its junction areas (commit da86904), the landed band bank could no longer
reach 6.0 GHz at ss and 105 °C. Band 0 at fine 768, the three-quarter point that the specification's
range_high margin is judged at, ran at 4.85 GHz with the stated geometry and 5.58 GHz with half of it;
with twice the geometry the ring gave fewer than 20 rising edges in 4 ns (the dco bench's junction deck
on the landed bank, ss, 105 °C, run on this branch).

Cause: each ring node carried 762 fins of open band switch (6 fins per 3.6 fF unit) and a 30 fF fixed
capacitor. An open switch's junction sits in series with a band capacitor far larger than itself, so
the node sees almost all of it whichever plate the switch holds (review R64).

Two sizings were tried, with the dco bench at ss.

| Attempt | Band unit | Fixed capacitor | Result |
|---|---|---|---|
| 1 (commit 45cb65d) | 3 fins per 4.4 fF | 5 fF | the ring stopped at mid-rail on band 25 at fine 1023 at ss: with three fins a unit the closed switches' resistance damps the ring |
| 2 (commit 6cdda1c, kept) | 4 fins per 4.0 fF | none | every dco row met at tt, ss and ff and at ss with doubled wire loads (table below) |

Fix: the band unit is 4.0 fF behind 4 fins, 508 fins of switch a node, and the fixed capacitor is gone,
since the junctions of the switches, the band inverters and the enable gate now pad the node. The band
drivers and plate pull-downs were scaled to the smaller gates. The dco bench prints band 0 at fine 768
at ss and 105 °C with the geometry at its stated value, half and twice it, as rows of their own.

The dco bench on the kept bank (signoff sim at each corner on this branch, both temperatures a run):

| Corner | Range, fine at its ends (−40 °C / 105 °C) | Least band overlap | Least fine range | Band 0 at fine 768, 105 °C, geometry ×1 / ×0.5 / ×2 |
|---|---|---|---|---|
| tt | 1.89–13.26 / 1.50–11.82 GHz | 10.79 % | 12.02 % | not run (ss only) |
| ss | 1.29–10.20 / 1.01–9.11 GHz | 11.61 % | 13.29 % | 8.46 / 10.14 / 6.36 GHz |
| ff | 2.77–16.95 / 2.25–15.08 GHz | 10.89 % | 11.67 % | not run (ss only) |
| ss, doubled wires | 1.29–10.17 / 1.01–9.08 GHz | 11.55 % | 13.21 % | 8.43 / 10.10 / 6.34 GHz |

The lowest frequency at ff and −40 °C, 2.77 GHz against range_low's 3.0 GHz, keeps 8 % of margin, and
the fine carry's phase kick rose with the smaller node to 1.39 ps at ss and 105 °C (0.51 ps before),
against the 1.8 ps row.

## The band sweep's first segment

On the kept bank the dco bench's band sweep read band 61 about 10 % fast at ss and −40 °C. The ring
starts from zero with its closed band plates at 0 V, and runs fast for about the first nanosecond while
they charge through the smaller switches, and the sweep's first segment began at 0.3 ns. Fix: the first
segment of every sweep group starts at 1.5 ns, once the ring has settled (commit 6cdda1c).
