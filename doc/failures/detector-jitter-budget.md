# Detector edge jitter above its budget

The loop design's jitter budget allows 0.6 ps rms for the device noise of the reference buffer, the aperture delay and the TDC together. The noise bench estimates this sum from each stage's current noise at its switching point, integrated over the edge and divided by the switching current, with the aperture at trim 32, in the noise bench's runs through `signoff sim` after its operating points were mended. These are schematic estimates from simulated sensitivities and device noise.

| Corner | Reference buffer (fs) | Aperture (fs) | TDC line, 52 stages (fs) | Sum (ps) |
|---|---|---|---|---|
| tt | 97 | 1434 | 883 | 1.69 |
| ss | 129 | 2274 | 1501 | 2.73 |
| ff | 70 | 935 | 522 | 1.07 |

Cause: the aperture chain is built from 1-fin inverters whose outputs carry about 0.25 fF. The stages that follow the trim-loaded nodes (a6 to a12 at trim 32) see input edges of about 200 ps, and each adds 0.3 to 0.5 ps. The TDC line adds 0.07 to 0.15 ps a stage at tt, and the bench sums all 52 stages. Near the lock point (about 13 codes at tt) only the head and the first 13 stages count, less than the whole line.

Fix: not yet made. Wider devices in the stages after the trim nodes and a larger capacitance on the odd aperture nodes would lower the aperture term, and the line term applies in full only near the end of the line. The budget row stays open until the aperture is resized and the bench rerun.
