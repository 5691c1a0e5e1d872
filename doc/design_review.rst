Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and who received
only the requirements and the plan. They worked concrete cases through it by hand and reported only
faults they could show. The plan was then changed. No requirement was eased. A second reading of the
plan, also without simulation, added cases S1 to S5. After the first transistor loop a further review,
with the first version's files, logs and short runs of its blocks and loop bench at ss and ff, added
R15 to R33.

The table keeps each finding, its severity, the change and the test or run that covers it. Where that
test is not built yet, the row says so, and the matching item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Change
     - Covered by
   * - R1
     - The frequency step could hand over with up to 0.25 DCO period of slip per reference cycle at
       N = 24, while the PI loop holds phase only below about 0.05. Starts above 0.13 settled into
       orbits at (N + 1/M) f_ref with M = 4 to 8 that no detector flagged, and a loss-of-lock check armed
       during acquisition restarted the search every time.
     - serious
     - The two calibration sweeps measure the residual slip, and fine is corrected by it before
       handover. Loss of lock is armed only while LOCKED is set. A 512-cycle acquisition time-out, a
       128-cycle count check at handover and a 32N ± 2 window catch orbits up to M = 15.
     - Model sweep of the handover residual and a logic-bench case with a forced 1/5 orbit. Not built
       yet: the cold start, the count check and the model belong to the next stage. The arming rule and
       the time-out are in the control now.
   * - R2
     - q* was known only to the slip of one sample, ±1.5 codes (±21 ps) at N = 24 and ss. Reading a
       synchronised sign beside an unsynchronised q added more.
     - serious
     - A bang-bang loop on the phase-sign flop holds the edge while q is averaged over 32 cycles, so q*
       carries two fractional bits. The control reads q and sign on the same ctl_clk edge of the same
       cycle, with no synchroniser, and both hold until the window closes.
     - Same-edge sampling is in the control and its filter bench. The calibration, the model case and
       the mismatch bench are not built yet.
   * - R3
     - The ±Δ slip sweeps were assumed to slip in opposite directions. At N = 16, tt, a residual of
       −0.047 with KΔ = 0.047 stalls one sweep and sets CAL_FAIL in an ordinary start.
     - serious
     - Δ is taken from the first K estimate so that KΔ is about 0.25 period a cycle, and each sweep's
       direction comes from the unwrapped dq/dk.
     - Logic-bench cases over residuals of ±0.15 and K from 0.5 to 2 times. Not built yet (calibration).
   * - R4
     - A 16-cycle count at N = 12 resolves 2.1 %, so the chosen band could need fine 6.1 % from
       mid-scale against ±4.5 % available, and the search then repeated the same band without end.
     - serious
     - The two neighbours of the searched band are recounted over 64 cycles and the nearer is kept. The
       DCO must reach 6.0 GHz at ss with fine at no more than 3/4 scale, and 3.0 GHz at ff with fine at
       least 1/4 scale.
     - DCO bench fine margins (built). Model cold start across band edges is not built yet.
   * - R5
     - A 40-cycle transistor loop run could not show settling and holding, and its CPU time was not
       credible.
     - serious
     - The run starts from settled codes with the DCO edge 20 ps late and runs 100 reference cycles.
       LOCKED must rise by cycle 40 and hold. The CPU time is measured on the first closed run.
     - The loop bench prints the cycle at which LOCKED rose, the phase error at cycles 40, 70 and 100,
       the drift over the last ten cycles and its CPU minutes.
   * - R6
     - Six band bits with 4 % steps could not cover 3 to 6 GHz, because the ring is about 1.75 times
       faster at ff than at ss.
     - serious
     - Seven band bits (127 units).
     - DCO bench at every corner and both temperature ends (f_min, f_max, largest step, overlap).
   * - R7
     - A fine range of the band step plus 5 % gives only 4.8 % overlap by the overlap formula.
     - serious
     - Fine range of at least the band step plus 5.5 % on every band.
     - The band_overlap row of the DCO bench.
   * - R8
     - The static phase error items added to 19 ps, and a noiseless loop can hold the edge anywhere in
       the q* bin.
     - serious
     - q* carries two fractional bits, and a slow background loop on the phase-sign flop trims q* while
       locked. The budget is 8.5 ps with alignment and 15.5 ps without.
     - The transistor loop's static phase error at tt (built). Background alignment and the runs with
       the start state offset by ±τ/2 are not built yet.
   * - R9
     - A TSPC ripple counter left its upper dynamic nodes floating for tens of nanoseconds during the
       count check, long enough at ss and 100 °C to lose a good count.
     - serious
     - TSPC flops for the first three bits only and static flops above, so the count holds once the
       gate closes.
     - Counter bench: a full 12-bit count and a 10 µs hold.
   * - R10
     - The TDC range left out the stop offset, so at ff and N = 12 the line was one stage short.
     - minor
     - 52 stages, a stop offset of at most 40 ps, P accepted up to 50, and the range measured with the
       offset excluded.
     - TDC bench range and offset figures.
   * - R11
     - Centring d on P/2 ignored the offset and the wrap of q, leaving 33 ps to the wrap at N = 24, ss.
     - minor
     - q* is centred in the observed span of q, modulo P, with the smallest d that does it. Trim starts
       at 0.
     - Model calibration at N = 24, ss. Not built yet. The loop bench centres its warm-start trim the
       same way from the TDC bench's transfer.
   * - R12
     - A write of N during lock left LOCKED set at the old frequency for up to 16 µs.
     - minor
     - Any write of N clears LOCKED and restarts the sequence.
     - Control filter bench case that rewrites N while locked.
   * - R13
     - Codes were said never to move while a window is open, yet the window stays open past ctl_clk, and
       the sign of K depended on whether a set fine bit adds or removes load.
     - minor
     - Codes change after the cycle's first DCO edge. A set fine bit removes load, so K is positive.
     - DCO bench k_rises figure. Control bench with a positive K.
   * - R14
     - P held as a whole number cost up to 6 % of loop gain, and the TDC quantisation term was 1.0 ps,
       not 0.8.
     - minor
     - P carries two fractional bits, and the jitter budget uses 1.0 ps (total 2.7 ps).
     - Model bandwidth over corners and N. Not built yet.
   * - S1
     - A TDC step of 14 ps against 2.7 ps of budgeted jitter makes the detector nonlinear. With q* on a
       code edge the locked gain is about 2.1 times nominal (near 10 MHz of bandwidth), and with q* mid
       code it is near 0.14. A bandwidth measured with a 20 ps modulation averages over codes and reads
       about 4.8 MHz, so the row could pass while the locked loop misses it.
     - serious
     - None yet. The model's bandwidth run must keep device noise on, modulate below τ/4 and place q*
       both on a whole and on a half code. Dithering the window delay by known sub-code steps is the
       candidate fix.
     - Not built yet (model). Listed as review_S1 in the pending list.
   * - S2
     - The first K estimate comes from a difference of a few counts. A one-count error halves K and
       doubles Δ, so one slip sweep aliases and the two sweeps look equal, which gives K = 0.
     - serious
     - None yet. K is to be measured from 64-cycle counts at fine codes of 1/4 and 3/4 scale before the
       frequency step, aiming at KΔ = 0.2.
     - Not built yet (cold start). Listed as review_S2.
   * - S3
     - At N = 12 and ff one count of a 16-cycle search is 2.1 % while slow bands are 0.8 % apart, so the
       search can end over two bands away and the −Δ sweep then clips at the fine rail.
     - serious
     - None yet. Every search step within one count of 4N is to be recounted over 64 cycles, and K and
       s0 are to be computed from the clamped fine codes actually applied.
     - Not built yet (cold start). Listed as review_S3.
   * - S4
     - The TDC outputs were guaranteed only until the window closed, as little as 50 ps after ctl_clk
       rises at the aperture, while the control's flops see ctl_clk only after its clock tree.
     - serious
     - Fixed in the aperture. The window now closes d after ctl_clk, at least 300 ps, because d0 is
       about 450 ps at tt. The SDC's input delays must take the measured earliest change and latest
       arrival once the flow exists.
     - TDC bench figure hold_after_ctl_ps, held to at least 300 ps by a row of the project's own
       configuration. The SDC part is not built yet (logic_flow in the pending list).
   * - S5
     - No bench gave the blocks a supply impedance, so the supply coupling of the window into the ring,
       estimated at −30 dBc, could not appear in any spur figure.
     - serious
     - The loop deck feeds the DCO, the detector and the output buffer from separate domains, each
       through 0.5 Ω and 100 pH from the supply with 50 pF of decoupling. The datasheet states these
       values.
     - Transistor loop at tt (built). The spur bench, which must use the same network, is not built yet.
   * - R15
     - The loop run could not fail a broken loop. At tt the 20 ps start is 1.76 codes, inside the
       ±2-code lock window, so LOCKED rose whatever the loop did, and a fine code that never moved held
       19.7 ps and passed the 20 ps row. Replaying the first log in a model also needed the DCO gain of
       the whole deck, not of the dco bench.
     - serious
     - loop.locked also needs the phase from the waveform to stay within one TDC code of its own mean
       over cycles 19 to 28. The bench measures the free DCO's frequency and gain in the whole deck at
       the warm code and 16 codes either side and takes the warm start from that line.
     - Loop bench at tt (built). The model run with the fine code held is not built yet.
   * - R16
     - The two-run form could pass a loop that fails on transistors, since its behavioural DCO can't
       see the deck's 0.5 % offset and a ten-cycle check passes ±1 ps a cycle of drift.
     - serious
     - The two-run form is dropped. Every corner runs the whole loop on transistors.
     - Loop bench at tt (built). ss and ff are not run yet (R23, R24).
   * - R17
     - The phase tool failed at lock, where the DCO edge sits within a picosecond of the reference edge,
       and an edge 1 ps early read against the next DCO edge gives 249 ps.
     - serious
     - The phase is the signed offset of the nearest DCO edge, wrapped into ±T/2, and a crossing that
       rings back within a quarter period is dropped.
     - rinwin-meas unit tests at −1, 0, +1 ps and either side of ±T/2 (built).
   * - R18
     - The TDC code is far coarser than the loop's noise, so the locked loop is a bang-bang loop whose
       gain depends on where q* falls in a code, with 4.7 to 5.6 dB of peaking or over 8 MHz of
       bandwidth at ss, N = 24.
     - serious
     - A subtractive dither of the window delay in steps of about τ/4, drawn from a seeded LFSR and
       added back to q as k·s.
     - Not built yet (aperture dither ports, control and model). Listed in the pending list.
   * - R19
     - The loop benches took about twice their stated CPU, and CI would reach 73 to 91 minutes.
     - serious
     - A light characterisation and a 28-cycle run, with CI held under 100 minutes and the loop bench's
       own limit below that.
     - The clean-clone CI time and the loop's CPU minutes in the README (tt built).
   * - R20
     - Band-search recounts can fall on every late step at N = 12, ff, taking lock time near 5 µs.
     - minor
     - 32-cycle steps, a walk of at most four 64-cycle counts, LOCKED only after the handover count.
     - Not built yet (cold start, model).
   * - R21
     - The residual slip s0 is biased when the −Δ sweep clamps at a rail.
     - minor
     - s0 is the +Δ sweep's slip less K times the +Δ actually applied.
     - Not built yet (calibration, logic bench).
   * - R22
     - The long window delay moves about 1 ps per mV of detector supply, so supply noise there becomes
       phase noise.
     - minor
     - The tdc bench reports d's supply sensitivity, and the datasheet states it with the decoupling.
     - Not built yet (tdc bench figure, noise bench).
   * - R23
     - At ss the first loop bench's TDC delay measurement found stop already high for every trim above
       0, because the window glitched at the start and the bench's clearing pulse was too short for the
       retiming flop.
     - serious
     - Mend the flop (R26) and clear with a DCO cycle at the rate under test.
     - Not built yet. The loop bench refuses to run at ss.
   * - R24
     - At ff the whole deck stopped with "timestep too small" at a 3 ps step, and at 2 ps it cost about
       107 s a reference cycle.
     - serious
     - Make the start consistent so that the step can stay at tt's, and print the step.
     - Not built yet. The loop bench refuses to run at ff and prints its step at tt.
   * - R25
     - A 44-cycle run at ff breaks the CI budget.
     - serious
     - LOCKED after 16 good cycles, and a 28-cycle run judged over cycles 19 to 28.
     - Lock detector and loop bench (built); the CPU minutes at tt are in the README.
   * - R26
     - The retiming flop's low decision rests on an input device biased at mid-rail, and at ss and
       105 °C it never clears with the 85 ps clock-high phase of a 6.0 GHz DCO.
     - serious
     - Make the retiming decision full-swing on both sides and prove it at 6.0 GHz.
     - Not built yet (tdc bench case at 6.0 GHz).
   * - R27
     - Each fine bit steps its varactors by the full supply, so the 511/512 carry kicks the ring by
       1.33 ps at tt.
     - minor
     - Keep the kick below a quarter code at 6.0 GHz, by segmenting the upper bits or balancing the
       drivers.
     - Not built yet (dco bench phase-step figure).
   * - R28
     - The phase-sign flop balances 16 to 35 ps late, which the cold start's bang-bang step would carry
       into the static phase error.
     - serious
     - A sign decision that treats both edges alike (R32).
     - Not built yet (tdc bench sweep). The warm start takes q* from block measurements, so the loop
       run does not use the sign decision.
   * - R29
     - The dither step can't be measured in a slip sweep, because the fit's errors correlate.
     - serious
     - The dither is off during the sweeps and s is refined while locked from 4,096 cycles.
     - Not built yet (control, model, logic bench).
   * - R30
     - The 28-cycle run passed a frozen loop whose held code drifted towards lock.
     - serious
     - The start is on the side towards which the held code drifts in the deck, and the mean phase over
       cycles 19 to 28 must be smaller than the start by at least a quarter code.
     - Loop bench at tt (built), printing the start side and the deck's drift.
   * - R31
     - The warm start went through the gain division and one more cycle after the first reference edge,
       so the 16th good sample could not come before cycle 25.
     - serious
     - The harness loads the warm start, gain division included, on a bench clock before the first
       reference edge, and the first ctl_clk edge runs the filter.
     - Harness test in Verilator (built), which checks that the first ctl_clk edge moves fine. Loop
       bench at tt (built).
   * - R32
     - A mutual-exclusion arbiter on the clock levels loses its decision before ctl_clk reads it.
     - serious
     - Two set-only latches feed the arbiter, whose grant is latched.
     - Not built yet (tdc sign decision).
   * - R33
     - A read-modify-write of CTRL at a new N kept the warm bit and raised LOCKED at the old frequency.
     - serious
     - A write that changes N clears the warm bit.
     - Not built yet (control, logic bench).
