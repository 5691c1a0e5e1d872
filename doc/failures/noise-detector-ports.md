# Noise bench on the armed sign decision

The detector part of the noise bench holds the nodes of the reference buffer, the aperture and the TDC line and times one reference edge through them, as described in Noise bench operating point at ff, section Fix.

## Symptom

After the detector moved to the armed sign decision, the noise bench stopped in its first detector deck with "incomplete or empty netlist".

## Causes

The chain circuit still instantiated the reference buffer, the aperture and the TDC with their old ports. The reference buffer has gained the `arm_n` output, the aperture the two dither inputs and the TDC the `arm_n` input, so no instance line matched its subcircuit.

The hold list was typed by hand and named `xbuf.mid`, which the four-stage arming lead of the reference buffer replaced with `arm_n`, `b2`, `b3`, `b4` and `b5`. ngspice flattens subcircuits to dotted node names, so a hold on a name that no longer exists makes a new floating node instead of an error. A stale hold list can therefore pass and time a node that is not in the circuit.

## Fix

The instance lines follow the loop testbench. `arm_n` is a bench net from the reference buffer to the TDC. The dither bits are held low through 100 Ω and 2 fF each, so the aperture runs at k = 0 with real source impedance on its dither gates.

The bench no longer carries a hold list. It reads the three subcircuits from the netlists it includes and takes the drain of every chain inverter (`Nn<k>`, `Nnh<k>` and `Nnl<k>`) in netlist order, with ports mapped to the bench nets. Every such node gets a probe and a hold from a one-node template, and the timed stages and the blocks they add to come from the same list. The bench fails when a cell has no chain nodes or a timed line stage is missing.

The set latches, the mutual-exclusion element and the retiming flop with its `winb` inverter are not chain nodes. Like the old sign and retime flops, each of their nodes is pinned through 1 mΩ to its transient voltage in every stage deck.

| Block | Held nodes | Timed stages |
| --- | --- | --- |
| Reference buffer | `arm_n`, `b2` to `b5`, `ref_clk` | all 6 |
| Aperture | `a1` to `a17`, `win` | all 18 |
| TDC | `h1` to `h4`, `n0` to `n53` | `h1` to `h4`, `n0`, `n1`, `n2`, `n25`, `n26`, `n51`, `n52` |

## Results

The reference buffer figure grows with the arming lead, because the buffer now has six stages and the loaded `b2` and `b3` edges are slow (about 40 V/ns at tt). The aperture and TDC figures move little, since those chains are unchanged apart from the dither load on `a1` and the `winb` load on `win`. Note that every figure is an estimate from simulated sensitivities and device noise.

No stage deck at tt, ss or ff reaches gmin stepping. The detector part alone takes 1.6 CPU minutes at tt against 1.2 before, and the whole bench takes 1.2 to 1.5 CPU minutes more at every corner. At ff it takes 8.4 CPU minutes, more than the 7 minutes it should stay near, and still has to be brought back.

| Figure | tt before | tt | ss before | ss | ff before | ff |
| --- | --- | --- | --- | --- | --- | --- |
| `dco_pn_1mhz_dbc` | -86.67 | -86.67 | -85.67 | -85.67 | -88.40 | -88.40 |
| `ref_buffer_jitter_fs` | 97.5 | 163.3 | 129 | 263.6 | 70 | 99.1 |
| `aperture_jitter_fs` | 1434 | 1432 | 2274 | 2272 | 935 | 934 |
| `tdc_jitter_fs` | 883 | 887 | 1501 | 1505 | 522 | 522 |
| `detector_jitter_fs` | 1687 | 1692 | 2728 | 2738 | 1073 | 1074 |
| `cpu_minutes` | 5.82 | 7.00 | 5.85 | 7.25 | 6.88 | 8.40 |
