# Noise bench operating point at ff

The detector part of the noise bench runs one transient of a reference edge through the reference buffer, the aperture and the TDC line. For each of its 31 stages it then holds the chain nodes at their voltages at the stage's mid-supply crossing and runs an operating point, a noise analysis and a 1 GHz AC point on the held circuit.

## Symptom

At ff and -40 °C the bench ran out of its 20 minutes after 10 of the 31 stages. Every operating point failed dynamic gmin, true gmin and source stepping and converged only through the transient operating point, which took 1 to 3 minutes of CPU for each of the three analyses of a stage.

## Causes

The supply and reference sources were PWL sources without a DC value. ngspice evaluates such a source at time zero in every operating point after the transient, so each held point was solved with the supply at 0 V and the blocks powered only through the holds. The transient operating point uses the same time-zero values, so the points it found at ff were also unpowered. The stage figures at every corner came from these points.

With the supply at its value, the held point still did not converge at ff. Only the 77 chain nodes were held, and the free nodes of the sense latches and of the sign and retime flops (the sign flop is clocked by `ref_clk`, which is at mid-supply in one of the stages) defeat Newton's method at -40 °C. Direct Newton failed from a `.nodeset` of every node at its transient voltage, with `itl1` at 1000, and with a 1 GΩ shunt on every node. The transient operating point with the real supply took more than a minute for a single analysis.

A third fault came to light on the way. The line stages n51 and n52 were measured on the first mid-supply crossing after the reference edge. At tt that is the ripple from the supply ramp at 1.26 ns, not the window edge at 2.48 ns, which is why n51 reported 149 fs against 65 fs for n1 and n25.

## Fix

The bench now runs the edge transient on its own and writes every node voltage. For each stage it writes a hold file with the 77 chain holds and a 1 mΩ pin to the transient voltage on every other node that no source drives. Each stage then runs in its own deck, in which the supply and the reference carry their DC values. With every node pinned, direct Newton converges at once at every corner. No stage deck at tt, ss or ff reaches gmin stepping.

The stage deck fails when the supply carries more than 0.1 A or the supply node is more than 1 mV from its value, so an operating point found at a time-zero source value cannot pass. Each stage's edge is searched from the start of the previous stage's edge, so every line node is measured on the window edge.

Pinning the free nodes leaves the stage figures nearly unchanged. With the supply fixed and the free nodes solved by source stepping at tt, `xbuf_mid` gave 94.1 fs (91.6 fs pinned) and the aperture stages a1 to a5 agreed to the digit. Only `ref_clk` moved, from 21.2 fs to 33.3 fs, because its capacitance drops from 1.66 fF to 1.04 fF when the sign flop's internal nodes can no longer follow it. The reference buffer figure moves by 1%.

## Results

The detector figures at tt moved well beyond run-to-run scatter, because the earlier ones were taken with the supply at 0 V. A repeated tt run gives the same figures to the digit, and the ring figures, which do not depend on the detector part, are unchanged. The detector part now takes about 1.2 CPU minutes at tt and 2.1 at ff.

| Figure | tt before the fix | tt | ff | ss |
| --- | --- | --- | --- | --- |
| `ref_buffer_jitter_fs` | 51.6 | 97.5 | 70.4 | 128.9 |
| `aperture_jitter_fs` | 1246 | 1434 | 935 | 2274 |
| `tdc_jitter_fs` | 840 | 883 | 522 | 1501 |
| `tdc_stage_jitter_fs` | 149 | 124 | 74.7 | 207 |
| `detector_jitter_fs` | 1503 | 1687 | 1073 | 2728 |
| `dco_pn_1mhz_dbc` | -86.67 | -86.67 | -88.40 | -85.67 |
| `cpu_minutes` | 9.4 | 5.82 | 6.88 | 5.85 |
