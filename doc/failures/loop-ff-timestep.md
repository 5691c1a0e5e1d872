# Transistor loop at ff stopped at its first time point

The whole loop deck at ff (0.735 V, −40 °C) stopped with "Timestep too small; initial timepoint" at a
3 ps step and also at 2 ps. It never reached the free-running start. The log shows why: dynamic gmin
stepping, true gmin stepping, source stepping and the transient operating point all failed, with
singular-matrix warnings on the inner nodes of the aperture's trim capacitors (xaperture.nt8b5,
nt12b5, nt16b4). The same deck at tt finds its operating point and runs at 3 ps.

Cause: the deck started from an operating point, and at ff and −40 °C ngspice finds none for the
whole deck, with every code at zero and the 1 TΩ rshunt in place. The DCO and TDC benches had met the
same failure at −40 °C and start from a powered-down state for that reason. The deck's old `.ic`
also forced the ring into a state it can't hold (n1 low and n3 high while the enable holds n1 high),
but it is not what breaks the operating point: without it the operating point at ff still fails.

Fix: the package supply ramps from zero to vdd in 400 ps and the run starts with `uic`, so every node
and every inductor current starts at zero and the supply network charges the blocks as it would at
power-up. The `.ic` on the ring is gone. The ring's enable is low until the harness writes the warm
start at about 0.58 ns, which holds n1 high and n2 low, so the ring starts from that one state when
dco_en rises. No element was added between the blocks and no block was changed.

## Time step at ff

With the consistent start a 3 ps step still fails at ff, though no longer at the start. Every failure
seen came right after an accepted step that carried the DCO's tap edge on dco_tdc from 0.02 V to 0.34
V in one 3 ps step, while the retiming flop's precharged nodes (xtdc.xretime.sn and rn) were pushed
about 25 mV above the supply by that clock edge. From there every retry returned a NaN solution (with
`set ngdebug` ngspice reports "non-convergence, node vdco_l is nan"), the step was cut to 3.75e-24 s
and the run stopped. The same deck with trtol=1 stopped at the same time point. With Gear integration at 3 ps the
free-running part passed that point, but the loop deck then stopped at 4.21 ns on another dco_tdc edge
in the same way, so Gear is no fix either.

A 2 ps step carried the whole loop bench at ff through its start and the free-running runs, and the
phase moved towards zero: it went from −19.8 ps in cycle 1 to −0.02 ps in cycle 13 and +0.45
ps in cycle 14. At 56.2 ns, in cycle 14, the reference edge at the detector and the DCO's edge on
dco_tdc rose within the same 2 ps step (ref_clk from 0.23 V to 0.51 V, dco_tdc from 0.15 V to 0.46
V), and the run stopped with "Timestep too small" and a step of 2.5e-24 s. Once the loop is locked
the two edges meet there every reference cycle. Up to that point the run took 1,467 s of CPU, 26 s a
nanosecond or about 105 s a reference cycle. The same loop deck at 1.5 ps ran to 62 ns without a
stop, at 695 accepted time points a nanosecond against 548 at 2 ps, but its phase reached only −2.0 ps
by cycle 15 (−6.5 ps in cycle 11 against −2.1 ps at 2 ps), so the edges had not yet met and the run
does not show that 1.5 ps carries the locked loop. The 4 ps difference in phase between the two steps
also shows that 2 ps does not resolve the ff loop's phase to within a picosecond. With the old detector the ff corner was
refused by the loop bench for this reason, and tt kept its 3 ps step.

| Deck | Codes | DCO | 3 ps | 2 ps |
|---|---|---|---|---|
| ff loop deck, ramped start | band 86, fine 569, trim 8 | 4.00 GHz | stops at 1.45 ns, on a dco_tdc edge | stops at 56.2 ns, in cycle 14, near lock |

The free-running decks below ran to 3.6 ns.

| Deck, 3.6 ns free-running | Codes | DCO | 3 ps | 2 ps |
|---|---|---|---|---|
| ff, operating-point start | band 42, fine 502 | | stops at 0 s | stops at 0 s |
| ff, ramped start | band 42, fine 502 | 6.24 GHz | stops at 0.985 ns, on a dco_tdc edge | reaches 3.6 ns, 117 s |
| ff, ramped start | band 86, fine 525 | 3.98 GHz | reaches 3.6 ns, 123 s | |
| tt, operating-point start | band 42, fine 502 | 4.00 GHz | reaches 3.6 ns, 124 s | |
| tt, ramped start | band 42, fine 502 | 4.00 GHz | reaches 3.6 ns, 96 s | |

The CPU times were taken on a loaded machine (load average 10 to 12 on 8 cores) and vary by about
a third from run to run. At tt the ramped start takes the same number of accepted time points (1,971
against 1,964) and saves the operating point's gmin stepping, and the DCO's frequency from 1.6 ns
agrees with the old start within 0.6 MHz, which is about one fine code and the size of the supply's
ringing after the start. The loop bench recomputes its warm start from the deck's own line in either
case.

## NaN after a fast dco_tdc edge

The short reproducer is the whole loop deck at ff with the warm start above (band 86, fine 569,
trim 8) and the new detector, with the reference placed so that ref_clk meets a DCO edge on
dco_tdc at 4.228 ns. The reference buffer's delay, 29.8 ps from the source's half-way point to
ref_clk, was measured in the same deck. A trial to 3.2 ns costs about 70 s of CPU.

| Trial, ff loop deck | Step | Result |
|---|---|---|
| as the bench writes it | 3 ps | stops at 2.978 ns, on a dco_tdc edge (0.04 V to 0.39 V in one step) |
| Ldco, Ldet and Lout removed | 3 ps | stops at 2.469 ns, on a dco_tdc edge (0.08 V to 0.46 V) |
| KLU in place of Sparse | 3 ps | stops at 2.978 ns, as with Sparse |
| damped trapezoid, xmu = 0.4 | 3 ps | stops at 1.226 ns, on a dco_tdc edge |
| free-running at fine 541 (bench deck) | 2.5 ps | stops at 0.977 ns, on a dco_tdc edge (0.11 V to 0.46 V) |
| same, chgtol = 1e-16 | 2.5 ps | reaches 3.6 ns, 160 s against 95 s |
| same, chgtol = 1e-15 | 3 ps | stops at 0.977 ns, on the same edge |
| reference on a DCO edge, to 9 ns | 2.5 ps | reaches 9 ns, edges 0.15 ps and 0.92 ps apart at the detector |
| reference on a DCO edge, to 9 ns | 2 ps | reaches 9 ns, edges 0.49 ps and 0.07 ps apart at the detector |

Every stop has the same form. The accepted step before it carries most of a dco_tdc edge, every
retry of the next step returns a NaN solution down to a step of 3.75e-24 s, and the run stops with
"Timestep too small". The package inductors are not the cause, because the deck without them stops
in the same way. Note that vdco_l is only the first node after the supply source in the deck's
node order, so "node vdco_l is nan" means that the whole solution is NaN and names no culprit.
The linear solver is not the cause either, because KLU stops at the same time point.

The step collapses instead of recovering because of how the kit's FinFET model is loaded. An OSDI
device takes its bias from the previous Newton iterate and, unlike a built-in MOSFET, has no
predicted state to fall back on when a step is retried. Once one iterate holds a NaN, every retry
starts from it and fails whatever its size. The kit's BSIM-CMG source has no voltage limiting
($limit), so nothing bounds a Newton step on a fast edge, and self-heating is off (shmod = 0), so
no device temperature node can go astray. A single device evaluated at up to ±100 V on its gate
and drain gives no NaN in its current, so the first NaN is not the model's static current at a
wild bias. The device that turns it first was not found.

The old detector's stop at lock does not recur. With the new detector a 2 ps step carries the
reference and DCO edges through the detector within a picosecond of each other in two successive
cycles. Tighter charge control (chgtol = 1e-16) lets the step follow the edge at 2.5 ps, but at
1.7 times the CPU, which costs more than a 2 ps step.

The loop bench therefore runs ff at 2 ps, the largest step that carried every dco_tdc edge seen,
and tt keeps 3 ps. In the reproducer 2 ps costs 24.5 s of CPU a nanosecond and 2.5 ps 21 s, on a
machine with a load average of about 5 on 8 cores.

The first whole loop bench at ff at 2 ps (development run of 2026-12-21, LOOP_FF=1, with the model's
settled start) ran its 28 cycles through lock with no "timestep too small" message. LOCKED rose in
cycle 21 and held, the mean phase over cycles 19 to 28 was +0.59 ps with 1.17 ps of stray against a τ
of 7.23 ps, and the model agreed within 6.2 %. The loop deck took 59.4 CPU minutes and the whole bench
69 minutes on a loaded machine.

The loop bench now runs ff in CI at 2 ps. Its development run of 2026-12-21 with the free-running line
timed from 3.1 ns locked from cycle 21 with +0.57 ps and 7.6 % model agreement, in 45.4 CPU minutes for
the loop deck and 60.6 minutes for the whole bench.
