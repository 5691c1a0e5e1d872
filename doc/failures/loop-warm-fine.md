# Loop drifted away from a warm start

The first ten-cycle transistor run started 5 ps late and ended 86 ps late, with q climbing from 15 to 21
codes while the fine code rose from 482 to 494.

Cause: the warm fine code came from the DCO sweep, which loads the DCO taps with capacitors. With the
real TDC flops, divider and supply network the DCO ran about 0.5 % slow at that code, a slip of about
0.02 period a cycle. The proportional path could not hold it, and the integrator is far too slow to
remove it within the run. The start edge was also placed 15 ps early, because the reference source's
half-way point was not counted.

Fix: the bench runs the free DCO in the loop deck itself, measures its frequency and moves the fine code
along the sweep's slope (479 to 502 at tt), and counts the half-way point of the source edge. The next
ten-cycle run started 19.7 ps late and was 9.0 ps late after ten cycles.
