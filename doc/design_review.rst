Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and who received
only the requirements and the plan. They worked concrete cases through it by hand and reported only
faults they could show. The plan was then changed. No requirement was eased. A second reading of the
plan, also without simulation, added cases S1 to S5.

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
