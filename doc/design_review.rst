Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had no part in it and who received
only the requirements and the plan. They worked concrete cases through it and reported only
faults they could show. The plan was then changed. No requirement was eased. A second reading of the
plan, also without simulation, added cases S1 to S5. After the first transistor loop a further review,
with the first version's files, logs and short runs of its blocks and loop bench at ss and ff, added
R15 to R33. A fourth reading, of the loop as landed at every corner, ran the model's command line at
the fitted parameters of all three corners and short transistor decks of the retiming flop, the sign
decision and the DCO's fine carry, and added R34 to R51. A fifth reading, of the project as signed off
in both configurations, added R52 to R63, and a reviewer with no part in those changes, who attacked
the plan's fixes for them, added R64 to R67.

The table keeps each finding, its severity, the change and the test or run that covers it. Where that
test is not built yet, the row says so, and the matching item stands in ``signoff/pending``. Rows L1 to
L10 were not found by a review but by the logic and model benches, and rows W1 to W4 by the doubled-wire
configuration and the mismatch bench. Row F1 was found by the control's flow, and its change moves the
plan's loop delay, so it was read again in the same way, with the model's command line at all three
corners and the logic tests, which added F2 and F3. They stand here because each changed the plan or
stands open.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Change
     - Covered by
   * - R1
     - The frequency step could hand over with up to 0.25 DCO period of slip per reference cycle at N =
       24, while the PI loop holds phase only below about 0.05. Starts above 0.13 settled into orbits at
       (N + 1/M) f_ref with M = 4 to 8 that no detector flagged, and a loss-of-lock check armed during
       acquisition restarted the search every time.
     - serious
     - The two calibration sweeps measure the residual slip, and fine is corrected by it before handover.
       Loss of lock is armed only while LOCKED is set. A 512-cycle acquisition time-out and a 128-cycle
       count check at handover catch the orbits. The count window is 32N ± 1, not the 32N ± 2 first
       planned (L1).
     - Logic bench case 4 (orbits at M = 2 to 15 from handover, each caught by the count check and
       relocked) and case 1 (cold starts at N = 12, 16 and 24 with eight start phases in the model
       bench).
   * - R2
     - q* was known only to the slip of one sample, ±1.5 codes (±21 ps) at N = 24 and ss. Reading a
       synchronised sign beside an unsynchronised q added more.
     - serious
     - A bang-bang loop on the phase-sign flop holds the edge while q is averaged over 32 cycles, so q*
       carries two fractional bits. The control reads q and sign on the same ctl_clk edge of the same
       cycle, with no synchroniser, and both hold until the window closes.
     - Logic bench case 9 (sign two cycles late, which must stop with CAL_FAIL) and the control's
       cold-start test at N = 12, 16 and 24. The mismatch bench is not built yet.
   * - R3
     - The ±Δ slip sweeps were assumed to slip in opposite directions. At N = 16, tt, a residual of
       −0.047 with KΔ = 0.047 stalls one sweep and sets CAL_FAIL in an ordinary start.
     - serious
     - Δ is taken from the first K estimate so that KΔ is about 0.25 period a cycle, and each sweep's
       direction comes from the unwrapped dq/dk.
     - Logic bench case 7 (residuals from −0.15 to +0.15 period a cycle, K scaled 0.5 and 2 times, at the
       tt fit and at scaled ss and ff parameters).
   * - R4
     - A 16-cycle count at N = 12 resolves 2.1 %, so the chosen band could need fine 6.1 % from mid-scale
       against ±4.5 % available, and the search then repeated the same band without end.
     - serious
     - The two neighbours of the searched band are recounted over 64 cycles and the nearer is kept. The
       DCO must reach 6.0 GHz at ss with fine at no more than 3/4 scale, and 3.0 GHz at ff with fine at
       least 1/4 scale.
     - DCO bench fine margins, and the band walk of the cold start in the logic bench's cold starts and
       the model bench.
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
     - The transistor loop's static phase error at each corner it runs. The background alignment is in
       the control and in the control's cold-start test. The runs with the start offset by ±τ/2 are not
       built.
   * - R9
     - A TSPC ripple counter left its upper dynamic nodes floating for tens of nanoseconds during the
       count check, long enough at ss and 100 °C to lose a good count.
     - serious
     - TSPC flops for the first three bits only and static flops above, so the count holds once the gate
       closes.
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
     - The calibration's trim centring, in the logic bench's cold starts and the model bench at every
       corner.
   * - R12
     - A write of N during lock left LOCKED set at the old frequency for up to 16 µs.
     - minor
     - Any write of N clears LOCKED and restarts the sequence.
     - Logic bench case 5 (N changed from 16 to 20 while locked, which relocks at 20).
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
     - Model bench bandwidth over N = 12 to 24 at every corner.
   * - S1
     - A TDC step of 14 ps against 2.7 ps of budgeted jitter makes the detector nonlinear. With q* on a
       code edge the locked gain is about 2.1 times nominal (near 10 MHz of bandwidth), and with q* mid
       code it is near 0.14. A bandwidth measured with a 20 ps modulation averages over codes and reads
       about 4.8 MHz, so the row could pass while the locked loop misses it.
     - serious
     - The window delay is dithered in steps of about τ/4 from a seeded LFSR and the control adds k·s
       back to q (R18).
     - Model bench bandwidth and peaking with every noise source on, modulation below τ/4 and q* whole
       and half-integer. The rows are not met yet at tt, because the TDC's codes alternate in width
       (tdc_dnl in the pending list).
   * - S2
     - The first K estimate comes from a difference of a few counts. A one-count error halves K and
       doubles Δ, so one slip sweep aliases and the two sweeps look equal, which gives K = 0.
     - serious
     - K is measured from 64-cycle counts at fine 1/4 and 3/4 scale before the frequency step, aiming at
       KΔ = 0.2.
     - The control's cold-start test and the logic bench's cold starts.
   * - S3
     - At N = 12 and ff one count of a 16-cycle search is 2.1 % while slow bands are 0.8 % apart, so the
       search can end over two bands away and the −Δ sweep then clips at the fine rail.
     - serious
     - The binary search ends with a walk of up to four 64-cycle counts, and K and s0 use the clamped
       fine codes actually applied.
     - The control's cold-start test with bands 0.65 % apart at N = 12, and logic bench case 8 (the −Δ
       sweep clamped at fine 0).
   * - S4
     - The TDC outputs were guaranteed only until the window closed, as little as 50 ps after ctl_clk
       rises at the aperture, while the control's flops see ctl_clk only after its clock tree.
     - serious
     - Fixed in the aperture. The window now closes d after ctl_clk, at least 300 ps, because d0 is about
       450 ps at tt. The SDC's input delays must take the measured earliest change and latest arrival
       once the flow exists.
     - TDC bench figure hold_after_ctl_ps, held to at least 300 ps by a row of the project's own
       configuration. The SDC part is not built yet (logic_flow in the pending list).
   * - S5
     - No bench gave the blocks a supply impedance, so the supply coupling of the window into the ring,
       estimated at −30 dBc, could not appear in any spur figure.
     - serious
     - The loop deck feeds the DCO, the detector and the output buffer from separate domains, each
       through 0.5 Ω and 100 pH from the supply with 50 pF of decoupling. The datasheet states these
       values.
     - Loop bench and spur bench at every corner (built). Both decks include the network from one
       file, so they can't drift apart. The spur bench prints reference_spur_dbc beside the same deck's
       figure with the reference held low.
   * - R15
     - The loop run could not fail a broken loop. At tt the 20 ps start is 1.76 codes, inside the ±2-code
       lock window, so LOCKED rose whatever the loop did, and a fine code that never moved held 19.7 ps
       and passed the 20 ps row. Replaying the first log in a model also needed the DCO gain of the whole
       deck, not of the dco bench.
     - serious
     - loop.locked also needs the phase from the waveform to stay within one TDC code of its own mean
       over cycles 19 to 28. The bench measures the free DCO's frequency and gain in the whole deck at
       the warm code and 16 codes either side and takes the warm start from that line.
     - Loop bench (built). Logic bench case 10 applies the loop bench's criterion to the model with the
       fine code held, which it judges not locked at all three corners.
   * - R16
     - The two-run form could pass a loop that fails on transistors, since its behavioural DCO can't see
       the deck's 0.5 % offset and a ten-cycle check passes ±1 ps a cycle of drift.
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
       gain depends on where q* falls in a code, with 4.7 to 5.6 dB of peaking or over 8 MHz of bandwidth
       at ss, N = 24.
     - serious
     - A subtractive dither of the window delay, drawn from a seeded LFSR and added back to q as k·s.
       The first step of about τ/4 was raised to half a code (R34).
     - Aperture dither ports, the control's LFSR and k·s and the model (built). The tdc bench prints
       2δ/τ at each corner, held to 0.85 to 1.15 by the row dither_step (R34).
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
     - Control cold-start test and the model bench's worst lock time over N = 12 to 24 and eight start
       phases.
   * - R21
     - The residual slip s0 is biased when the −Δ sweep clamps at a rail.
     - minor
     - s0 is the +Δ sweep's slip less K times the +Δ actually applied.
     - Logic bench case 8 (the −Δ sweep clamped at fine 0).
   * - R22
     - The long window delay moves about 1 ps per mV of detector supply, so supply noise there becomes
       phase noise.
     - minor
     - The tdc bench reports d's supply sensitivity, and the datasheet states it with the decoupling.
     - The tdc bench prints d's supply sensitivity in ps/mV at each corner (0.87 at tt, 1.34 at ss, 0.52
       at ff in the development runs of the new detector).
   * - R23
     - At ss the first loop bench's TDC delay measurement found stop already high for every trim above 0,
       because the window glitched at the start and the bench's clearing pulse was too short for the
       retiming flop.
     - serious
     - The retiming flop compares win with its own inverse (R26), and the tdc bench clears stop with one
       DCO cycle at the rate under test.
     - The tdc bench's 6.0 GHz case with a lone clearing edge, and its trim delay measurement, which
       succeeds at ss for every trim tried.
   * - R24
     - At ff the whole deck stopped with "timestep too small" at a 3 ps step, and at 2 ps it cost about
       107 s a reference cycle.
     - serious
     - The deck starts from a ramped supply with uic, which removes the operating-point failure. At a
       3 ps or 2.5 ps step one Newton iterate can still turn NaN when a fast DCO edge meets the
       reference edge, so the ff deck runs at 2 ps.
     - Loop bench at ff, in CI at a 2 ps step (the failure notes on the ff time step and on the NaN
       after a fast dco_tdc edge record each trial). Its CPU time is in the README.
   * - R25
     - A 44-cycle run at ff breaks the CI budget.
     - serious
     - LOCKED after 16 good cycles, and a 28-cycle run judged over cycles 19 to 28.
     - Lock detector and loop bench (built); the CPU minutes at tt are in the README.
   * - R26
     - The retiming flop's low decision rests on an input device biased at mid-rail, and at ss and 105 °C
       it never clears with the 85 ps clock-high phase of a 6.0 GHz DCO.
     - serious
     - The retiming flop's decision is full-swing on both sides (win against its own inverse).
     - tdc bench at every corner with dco_tdc at 6.0 GHz over five reference cycles: stop rises at the
       first DCO edge after the window opens and falls within one DCO cycle after it closes (built, met
       at tt, ss and ff).
   * - R27
     - Each fine bit steps its varactors by the full supply, so the 511/512 carry kicks the ring by 1.33
       ps at tt.
     - minor
     - Keep the kick below a quarter code at 6.0 GHz, by segmenting the upper bits or balancing the
       drivers. The DCO holds its own code drivers (R41), each fine output stage one nmos fin per six
       fins of varactor, with the output pmos half the nmos so that the load-removing outputs lag and
       cancel most of the mid-swing state.
     - dco bench at every corner and both temperature ends: the fine step and phase kick for a one-code
       change and across the carry in both directions, at four change times. Rows fine_carry_monotonic
       and fine_carry_kick (at most 1.8 ps, a quarter code at ff). Worst kick 0.51 ps (ss, 105 °C),
       carry monotonic everywhere, in the development runs of 2026-12-21 (failure note on the fine
       carry).
   * - R28
     - The phase-sign flop balances 16 to 35 ps late, which the cold start's bang-bang step would carry
       into the static phase error.
     - serious
     - A sign decision that treats both edges alike (R32).
     - tdc bench sweep at 6.0 GHz: balance point −0.40 ps at tt, −0.42 ps at ss and −0.02 ps at ff in the
       development runs, held at ctl_clk. The mismatch bench is not built yet.
   * - R29
     - The dither step can't be measured in a slip sweep, because the fit's errors correlate.
     - serious
     - The dither is off during the sweeps. s was first refined while locked from 4,096 cycles, which
       R47 showed unsound, so s is now a design value.
     - Logic bench case 11 (DITHER reads 8/16 after reset, at LOCKED and after 8,704 locked cycles).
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
     - Harness test in Verilator (built), which checks that the first ctl_clk edge moves fine. Loop bench
       at tt (built).
   * - R32
     - A mutual-exclusion arbiter on the clock levels loses its decision before ctl_clk reads it.
     - serious
     - Two set-only latches feed the arbiter, whose grant is latched.
     - tdc bench at every corner: the decision as ctl_clk reads it (sign_held_at_ctl = 1 at tt, ss and
       ff).
   * - R33
     - A read-modify-write of CTRL at a new N kept the warm bit and raised LOCKED at the old frequency.
     - serious
     - A write that changes N clears the warm bit.
     - Control test and logic bench case 12 (N rewritten by read-modify-write of CTRL while locked, which
       starts cold).
   * - R34
     - The bandwidth spread with where q* fell in the TDC's alternating code widths, because the four
       dither windows spanned 0.75 τ, inside one wide code: 1.80 to 9.45 MHz and 3.90 dB at ss in the
       model bench.
     - serious
     - A dither step of half a code, so the four windows cover one even and one odd code. Each
       transmission-gate unit carries 0.19 fF·cfac behind it, the same mix of channel and designed
       capacitance as a line stage, so δ tracks τ.
     - tdc bench: 2δ/τ of 1.003, 1.012 and 1.027 at tt, ss and ff (row dither_step). Model bench:
       4.31 to 4.95, 4.26 to 4.92 and 4.30 to 5.03 MHz at tt, ss and ff, development runs of
       2026-12-21 (the fine-code fix L10 was needed as well).
   * - R35
     - The background alignment stepped q* a quarter code every 256 cycles with no dead band, which put
       a 4.7 ps tone at 488 kHz on the noiseless output at ss and made most of the jitter figure
       deterministic.
     - serious
     - q* moves a sixteenth of a code only after four 256-cycle windows in a row whose sign count lies
       more than 64 from half, all on the same side. A dead band on one window could not stop a
       noiseless loop, whose own counts swing by up to 126 (failure note on the alignment limit cycle).
     - Model bench: jitter_noiseless_ps of 0.91, 1.80 and 0.75 ps and alignment_tone_dbc of −58.0,
       −49.2 and −49.7 dBc at tt, ss and ff (row alignment_tone, at most −40 dBc). Logic bench case 16
       (q* held still for 16 windows at tt, ss and ff).
   * - R36
     - Single bandwidth tones scattered by about ±0.5 dB, so the peaking figure could not resolve 2 dB,
       and the worst peaking sat at 0.3 MHz next to R35's tone.
     - serious
     - Each tone's complex transfer is averaged over records until the standard error of its gain is
       below 0.09 dB, and the modulation is 0.2 τ, inside the dithered detector's linear range.
     - Model bench prints tone_se_max_db (0.090 at every corner) and the standard error of each
       bandwidth and peaking figure.
   * - R37
     - The jitter row took one seed, the lowest of ten at tt.
     - serious
     - The row is the worst of eight fixed seeds, with the least and greatest printed.
     - Model bench: 1.48 to 1.54, 2.34 to 2.40 and 1.09 to 1.12 ps at tt, ss and ff.
   * - R38
     - The control accepted a fitted s only between 10/64 and 22/64 code and reset DITHER to 4/16, so it
       could not keep a half-code step.
     - serious
     - DITHER resets to 8/16 and the fit is removed (R47).
     - Logic bench case 11.
   * - R39
     - The open band bits' plates reached their level only through 10 MΩ and moved the DCO by about
       50 ppm over a loop run at ss, which left the model agreement at 19.9 %.
     - serious
     - Each band unit's plate has a pull-down switch driven by the bit's complement, and the resistors
       are gone.
     - dco bench drift_100ns_ppm from a zero-supply start: at most 0.07 ppm at every corner and
       temperature, against 26 ppm at tt and ss, 105 °C, on the previous DCO. Loop bench model
       agreement at ss (README).
   * - R40
     - The sign decision reads an edge before its arming point as late, and the model took a fixed
       30 ps for that point.
     - minor
     - The model bench's characterisation measures the arming point at every corner to under 1 ps,
       and the fit takes it. The tdc bench does not run this sweep.
     - Model bench prints sign_arm_ps at every corner (benches/tdc_arming.sh alone gave 31.3, 50.4 and
       19.8 ps at tt, ss and ff, failure note on the sign decision read late at every DCO phase).
       Logic bench case 17 (cold starts at ff with the edge 1, 3 and 6 ps either side of the arming
       point), which found L6.
   * - R41
     - The fine bits were driven straight from the control, and through the bench's 100 Ω the carry
       ran backwards and kicked the ring.
     - minor
     - Two inverters a bit inside the DCO, so the control's outputs drive only gate inputs (R27).
     - dco bench fine step across the carry at every corner (R27).
   * - R42
     - The loop logs held "XSPICE time is behind vtime" messages that the bench neither counted nor
       judged.
     - minor
     - The loop bench counts them in every deck and voids a run whose co-simulation leads the circuit
       by more than the control's 1 ps output delay.
     - Loop bench prints cosim_behind_messages and cosim_lead_max_ps at every corner (README).
   * - R43
     - Row R24 still said that the loop bench refuses ff.
     - minor
     - Mended.
     - This table.
   * - R44
     - With a half-code step loss of lock, judged on q alone, fired in a healthy loop at a half-integer
       q*, because a k = 3 window reads 2.5 codes below it against P/4 = 2.375 at ss, N = 24.
     - serious
     - Loss of lock is judged on q + k·s − q*, as the lock window is.
     - Logic bench case 15 (ss fit, N = 24, three half-integer q*, noise on, LOCKED held for 65,536
       cycles; the old rule lost lock at two of the three).
   * - R45
     - A ±32 dead band on a quarter-code step still moved q* in 69 % of windows, since one step moves
       the count by about 125 at ss.
     - serious
     - q* moves in sixteenths of a code (TARGET holds four fractional bits) with the dead band and the
       four-window rule of R35.
     - Logic bench case 18 (counts per sixteenth: 34 to 101 with noise off, 34 to 46 with noise at
       ss) and the R35 figures.
   * - R46
     - The light characterisation gave no dither step, so the fit fell back to τ/4, and a τ/4 model
       against a half-code deck differs by 43 to 46 % of the 20 ps step.
     - serious
     - The characterisation measures the four dither windows and the arming point, and the fit refuses
       to run without them.
     - Fit unit tests (the dither file missing, garbled or short must fail). Model and loop benches at
       every corner print 2δ/τ and the arming point.
   * - R47
     - A slope of q against k fitted while locked depends on where the lock point falls in the
       two-code pattern (0.15 to 0.75 code at ss for an exact half-code step).
     - serious
     - s is a design value held in DITHER, the background fit is removed, and the tdc bench checks the
       step instead.
     - tdc bench 2δ/τ at every corner (row dither_step). The mismatch bench, not built yet, will give
       the spread of the four steps.
   * - R48
     - A bench limit close to the bench's own time failed a clean-clone CI run on a loaded machine.
     - minor
     - Each bench's limit holds at least twice its measured time on a quiet machine.
     - README, CI paragraph, with each bench's time beside its limit.
   * - R49
     - The README gave CI's time but not the specification's aim of 30 minutes or why CI misses it.
     - minor
     - The README states both.
     - README.
   * - R50
     - `make`, the main job, stopped at the first bench that missed a row, so the loop and the table
       never ran.
     - serious
     - The main job runs every bench at its corner side by side, prints the table and then names each
       stage that did not pass.
     - `make` on a fresh clone, with its time and last lines in the README.
   * - R51
     - With the half-code step the peaking margin at the reset loop select was thin (1.63 to 1.91 dB
       averaged over four seeds).
     - minor
     - The reset select leaves at least 0.3 dB of peaking margin at every corner in the averaged bench.
       Select 0 (α = 0.09, damping 1.1) does so once L10 is mended; select 8 gave 1.02 dB at tt.
     - Model bench at select 0: 1.41, 1.30 and 1.38 dB at tt, ss and ff.
   * - R52
     - No device carried junction areas, which the specification asks of every schematic. The kit's card
       leaves its junction section empty, so BSIM-CMG's own junction capacitances apply once areas are
       given, and the ring nodes held 762 fins of band-switch drain each.
     - serious
     - Every device in the circuits carries asej, adej, psej and pdej from one per-fin geometry, stated
       once in the junction file of the circuits with its reason from the kit's FIN and GATE rules
       ("ASAP7: A 7-nm finFET predictive process design kit", its front-end design rules): 7 nm of
       fin width by 34 nm of diffusion between gates a fin and side, and the two long edges as
       perimeter. Diffusion shared between stacked devices counts once. Every configuration includes
       the file, whose junction_scale scales the geometry.
     - Every bench in both configurations. The dco bench's own rows at ss and 105 °C, band 0 at fine
       768, with the geometry at its stated value, half and twice it: 8.46, 10.14 and 6.36 GHz (dco
       bench at ss on commit 6cdda1c).
   * - R53
     - The TDC's fixed line can't hold τ within its 8 to 14 ps budget: its stages spread about 2.5 times
       between the corners, so τ runs from 7.5 ps at ff to 17.4 ps at ss with junction areas, and
       further with doubled wires, where a 6.0 GHz period spans fewer than the 8 codes that the control
       checks for.
     - serious
     - The line's stages have two fins, and every node carries two switched capacitors (0.05 fF and
       0.30 fF, each behind a one-fin transmission gate), so select 0 to 3 (load0, load1) slows the
       line by about 1.3, 1.5 and 1.8 to 2.1 times. The cold start sets the select from the larger
       span of q in its two K-estimate counts, taken at select 3, against three limits on N times that
       span, and register LINE (12) holds it for a warm start and read-back. The aperture's dither
       units switch the same loads, so δ follows τ. One-fin stages could not hold select 0 under 14 ps
       at ss with doubled wires (failure note on the TDC line select).
     - The tdc bench times the line at each select at every corner in both configurations and at the
       crossings, and holds τ within 8 to 14 ps at every select that the cold start can take for a
       first P within −12 % and +19 % (rows tdc_tau_low and tdc_tau_high). The model bench runs the
       select that the Verilated control takes in each cold start (rows model_tau_low and
       model_tau_high), and the doubled-wire model bench at ss gives every model figure. Logic-bench
       case line_select (a slow line takes select 0, a fast one select 3) and the rtl tests'
       line_test (858 cases of the rule).
   * - R54
     - The aperture's trim bits drove 21 to 672 fins of MOS capacitor straight from the control, and
       d's supply sensitivity was measured at trim 0 only.
     - serious
     - The aperture holds its own trim drivers on the detector supply: a one-fin inverter a bit for the
       control, an output stage of one fin per 12 fins of capacitor, and a resistor and capacitor that
       settle each drive net on 150 ps, so a code change couples little into the chain. Each trim
       capacitor is turned round, gate on the chain node and channel on the drive net, so its junctions
       sit on a driven net. Bits 3 to 5 are spread over seven nodes in the same 1:2:4 shares, so the
       carries hold at every corner (failure note on the aperture's trim junctions).
     - tdc bench at every corner, which prints d's sensitivity to the detector and the control supply
       on its own at trims 0, 32 and 63 (worst 1.50, 2.30 and 0.93 ps/mV on the detector supply at tt,
       ss and ff, at most 0.003 ps/mV on the control's; tdc bench on commit 074ac94); the spur bench
       with the new drivers.
   * - R55
     - A target beyond the DCO's reach restarts the band search for ever with CAL_FAIL and LOL low.
     - serious
     - An end band whose fine code reaches a rail in the frequency step sets CAL_FAIL, and a second
       failed handover count check with no LOCKED between sets CAL_FAIL and stops the sequencer. Some
       reachable targets near a rail are refused as well, because the proportional step overshoots to
       the rail (fine 13 to 24 on band 127 of the tt DCO scaled to 3.0 GHz).
     - Logic-bench case out_of_reach at both ends of the range (before the change N = 24 restarted 22
       times in 20,000 cycles; now both ends stop with CAL_FAIL at cycle 459), and case
       early_count_check with the DCO off at every correction (CAL_FAIL after exactly two band
       searches).
   * - R56
     - LOCKED pulses for one cycle every 900 cycles with fine inside the rail margin on an end band.
     - serious
     - LOCKED can't rise, and the 16-cycle lock count does not advance, while fine is within 16 codes of
       a rail. A corrected fine code inside the margin on an end band sets CAL_FAIL.
     - Logic-bench case rail_margin at band 127, fine 12 (21 LOCKED pulses before, now CAL_FAIL with no
       LOCKED), and the filter test's case near the top rail. No logic case reaches the check on the
       corrected code itself, because every set-up inside the margin stops earlier, at the frequency
       step.
   * - R57
     - An N outside 12 to 24 is stored and stops a running loop.
     - minor
     - A write with N outside 12 to 24 sets n_error and changes nothing else. It passes on no start or
       stop request.
     - Logic-bench case invalid_n (N = 11 and 25 written in lock, then a warm restart at N = 16 that
       stays warm) and the control test's case of N = 25 in lock.
   * - R58
     - Noisy cold starts at ss lost to the drift left after the correction.
     - serious
     - The bang-bang code carries a drift term that integrates the sign one code a cycle, bounded at an
       eighth of the δ/8 step, and a late sign leaves it alone while the pull still waits (failure
       note on drift in the bang-bang pull). The model bench's cold starts run every N from 32 start
       phases, and ``make cold-starts`` runs four seed sets at every corner and prints the count of
       failed starts.
     - ``make cold-starts`` on the fits of the sequences' branch: 0 of 1,664 failed at ss and 0 of 1,664
       at ff, but the old control also failed none on the same fits, so the review's 14 failures did not
       show and the fix is not shown to remove them; tt was not run. Logic-bench case bang_bang_drift
       (fixed drift from the correction, −1.2 to +1.2 ps a cycle, no failure). The item stands in
       ``signoff/pending`` as bang_bang_drift.
   * - R59
     - The control is too large to route in CI.
     - serious
     - The one-shot products run on one shift-and-add multiplier in the cold start and one in the
       filter, two bits a cycle, overlapped with the divisions where they can be. The crossing check
       judges one sweep a cycle on one shared unit. The dividers retire two bits a cycle over the 20
       kept quotient bits and saturate from the dividend's top bits. The cold start with its sweep store
       runs on a clock gated off while it idles with LOCKED set (the kit's ICGx1 in synthesis). The
       flow takes the kit's stock repair settings, and its bench prints slew and capacitance violations,
       the largest fanout and the routed cell and flop counts. These changes add 25 to 31 cycles to a
       cold start and 6 to a warm handover.
     - Flow bench in CI. In the development flow of the merged control (25.6 minutes and 75 CPU minutes on
       four threads, against 42 minutes on two cores before) the routed control has 19,418 cells and
       1,623 flops, against 23,170 and 1,656. Setup slack 21.35 ps at slow and 417.46 ps at fast, hold
       slack 55.74 and 19.05 ps, no route, slew or capacitance violation. The power bench's gate-level
       run gives the control 0.488 mW in lock against the plan's 0.5 mW (1.12 mW over the cold start).
       Model bench lock time (R65). The flop count stays above the review's estimate of 1,230, because
       the cold start keeps its sweep store and measurement registers, which the clock gate stops in
       lock.
   * - R65
     - Lock time without margin once the lean control adds cycles.
     - serious
     - The 128-cycle handover count check starts when the −s0/K correction is applied and runs beside the
       bang-bang pull, q* and re-centring. LOCKED still waits for it to pass.
     - Model bench lock time over every N from 32 start phases: 4.32 µs at tt, 4.04 µs at ss and 4.20 µs
       at ff (clean-clone CI run of commit acd74a2), against 4.57, 4.37 and 4.55 µs from eight phases
       before the lean control.
       Logic-bench case early_count_check: a DCO a period a cycle off from the correction restarts 131
       cycles after it with no LOCKED at N = 12, 16 and 24, or is refused by the calibration first.
   * - R60 to R63
     - The spur bench without a supply network, no temperature ramp in lock, documents typed by hand,
       and no top-level cell.
     - minor to serious
     - Not built yet; they follow the lean control.
     - Not built yet.
   * - R64
     - An off band switch still loads its ring node through its open bit almost in full, so moving the
       switch off the node does not remove the load: the landed bank ran band 0 at fine 768 at 4.85 GHz
       at ss and 105 °C with the stated geometry.
     - serious
     - The bank meets a junction budget: 4.0 fF units behind 4 fins (508 fins of switch a node, 762
       before) and no fixed capacitor. Three fins per 4.4 fF stopped the ring on band 25 at ss. The
       plate pull-downs keep every open plate at vss (R39) (failure note on the DCO band bank under
       junction areas).
     - dco bench at every corner and both temperatures: range, overlap, carry rows and drift met at tt,
       ss and ff and at ss with doubled wires, and the own row at twice the geometry, 6.36 GHz at ss
       and 105 °C against 6.0 GHz (dco bench runs on commit 6cdda1c). The noise bench's phase noise
       with the new bank.
   * - R66
     - A band step in lock on the binary bank.
     - serious
     - Not built yet: it comes with the temperature tracking.
     - Not built yet.
   * - R67
     - A first P from q's span in the K-estimate counts is too coarse for a one-bit select: it errs by
       +19 % to −12 % at ss.
     - minor
     - The select has two bits, and the limits on N times the larger span of the two counts leave
       every select that the cold start can take for such a first P within 8 to 14 ps. The choice is
       made in the gain step, so it costs no cycles.
     - tdc bench rows tdc_tau_low and tdc_tau_high, which take the span from −12 % to +19 % at every
       corner; model bench rows model_tau_low and model_tau_high; logic-bench case line_select at both
       ends of τ.
   * - L1
     - Found by the logic bench, not by the review: a DCO held at (N + 1/15) f_ref moves a 128-cycle
       count by 2.13, and the count read 514 at N = 16, inside 32N ± 2, so the orbit held until the
       time-out.
     - serious
     - The count window is 32N ± 1. At true lock the gate holds exactly 32N periods of DCO/4 and the only
       error is the asynchronous gate's one count, so every shift of two counts or more (M up to 16)
       fails the check.
     - Logic bench case 4 and the control test of the window (32N ± 1 pass, ± 2 fail).
   * - L2
     - Found by the logic bench: with the sign decision two cycles late the cold start still calibrated
       and locked 7.3 ps off, because nothing compared the sign with q of the same cycle.
     - serious
     - The calibration records q at each sweep's sign crossing and checks the two crossings against q*,
       which cancels the bang-bang's own offset. A disagreement stops with CAL_FAIL.
     - Logic bench case 9 and the control's cold-start test at N = 12, 16 and 24.
   * - L3
     - Found by the logic bench: with K halved and a residual of −0.15 the +Δ sweep barely slipped, its
       span of q was about 7 codes, and every step of the −Δ sweep was taken as a wrap.
     - serious
     - The −Δ sweep is replayed and judged against the span of both sweeps, which adds 64 cycles to every
       cold start.
     - Logic bench case 7.
   * - L4
     - Found by the model bench at ss with every noise source on: the noisy sweeps left a residual of 6
       codes against a bang-bang step of 12, the early edge slipped only 4.5 ps a cycle towards the
       reference, and the 32-cycle wait for the sign ran out at N = 22 (CAL_FAIL).
     - serious
     - The wait allows 63 cycles, and the bang-bang step doubles after 32 and 48 cycles without a change
       of sign, up to Δ, returning to Δ/4 when the sign changes.
     - Logic bench case 14 (cold starts at N = 12 to 24, eight phases, ss fit with noise on).
   * - L5
     - Found after L4 was mended, at ss, N = 24: q* lay at 3 to 5 with wrapped samples at 11, and the
       unwrap's fixed cut at half the span split the cluster, so the target was refused (CAL_FAIL).
     - serious
     - Each sample of the q* measurement is unwrapped modulo P against the measurement's first sample.
     - Logic bench case 14.
   * - L6
     - Found by logic bench case 17: with the DCO edge 1 ps before the arming point at ff, N = 12, the
       bang-bang wait ended on the sign's change at the arming point, the edge slipped a period during
       the q* average, and the start stopped with CAL_FAIL.
     - serious
     - A sign that holds for eight cycles in a row during the first average sends the calibration back
       to the wait, once (failure note on the bang-bang wait at the arming point).
     - Logic bench case 17, and 1,157 cold starts with the edge 30 to 8 ps early at every N.
   * - L7
     - Found by `rinwin-model cold` at ff with 32 start phases: sweeps that slip about 1/5 or 1/7 period
       a cycle never put the edge in the 19 ps early window, so the crossing check had nothing to
       compare (18 of 416 starts set CAL_FAIL).
     - serious
     - The second half of each sweep runs Δ/16 further from the start code, and each sweep's mean code
       gives K, P and the correction.
     - 416 cold starts each at tt, ss, ff and ss with a 48 ps arming point, all locked.
   * - L8
     - Found by `rinwin-model cold` on the ss fit with noise: centring judged q*, which carries k·s, so
       the k = 3 window sat on the wrap of q at N = 24 and the start did not lock.
     - serious
     - The centring judges the mean of q alone.
     - Model bench cold starts at ss (4.48 µs worst).
   * - L9
     - Found by the control's cold-start test: a sign two cycles late at N = 24 wrapped one crossing so
       that the crossing sum fell back inside its limit.
     - serious
     - Each crossing must also lie inside a lone crossing's window.
     - Control cold-start test over 20 plant seeds (every late sign caught at N = 12 and 16, 19 of 20
       at N = 24) and 2,080 sound cold starts, none refused.
   * - L10
     - Found by the model bench at tt after R34 and R35: 4.48 to 6.64 MHz and 2.78 dB at select 0, and
       1.85 dB with every noise source off, against 1.17 dB for the linear loop, because rounding the
       fine code each cycle took away most of a proportional step of a quarter code.
     - serious
     - The filter carries each cycle's rounding error into the next cycle's sum, a first-order noise
       shaping of the fine code (failure note on the proportional path lost to rounding).
     - Model bench bandwidth and peaking at every corner (R34, R51) and the filter test, whose reference
       carries the same residue.
   * - W1
     - Found by the doubled-wire configuration at tt: the model's characterisation stopped because all
       nine counters of the counter gate deck read one. The deck cleared them with a 55 ps pulse, and
       with twice the wire load the one-fin clear inverter left bit 0 at its power-up level.
     - minor
     - The deck holds the clear for 225 ps. The control holds count_clr for a whole ctl_clk cycle, so the
       counter is unchanged (failure note on the counter gate deck's clear pulse). The TDC sweep decks
       had the same kind of fault at ss and trim 63, where win left its power-up level after their
       clearing edge, which now comes at 1.3 ns (failure note on the TDC sweep's clearing edge).
     - Model bench in both configurations at every corner (gate setup 25 ps at tt with either load).
   * - W2
     - Found by the doubled-wire configuration: 2δ/τ rose from 1.00 to 1.13 at tt and ff with doubled
       loads, and a mismatch sample reached 1.26 against the 1.15 bound, because each dither unit was
       half a line node's load while its own net carried a whole wire capacitor.
     - serious
     - Each unit now carries about a line node's load (a two-fin gate and 0.53 fF), and a1's pull-down has
       two fins, so the step stays half a code (failure note on the dither step with doubled wire loads).
     - tdc bench dither_step in both configurations at every corner, and the mismatch bench's dither rows
       in both.
   * - W3
     - Found by the mismatch bench at tt: one of eight samples puts the sign decision's balance point at
       −3.19 ps, beyond the 3 ps that the static-phase-error budget gives it, and each dither unit's
       gate conducts weakly at mid-swing, so a 15 mV offset moves a step by up to 15 % of τ/2 (least
       step 0.84 of τ/2 with doubled loads against the 0.85 bound).
     - minor
     - None yet. The static phase error of every sample is at most 5.9 ps against 20 ps. With the
       aperture's own trim drivers and the draw at nine decimals the least step with doubled loads is
       0.869 of τ/2, within the bound, and its pending item is gone; the sign decision's item stands in
       ``signoff/pending`` (mismatch bench in both configurations at tt on commit f6afe58).
     - Mismatch bench in both configurations.
   * - W4
     - Found by the doubled-wire configuration in the clean-clone CI run of commit 39b2596: with
       junction areas the window stays open longer after ctl_clk, and at ss the spur deck's dither
       change, 1.0 ns after the reference fell, came before the first window closed, so the spur bench
       gave no figure.
     - minor
     - The spur deck changes the dither 1.3 ns after the reference falls, still more than 1.1 ns
       before the next window opens (failure note on the spur deck's dither change).
     - Spur bench in both configurations.
   * - F1
     - Found by the control's flow: the routed control missed setup from tdc_q by 2,259.6 ps at the
       slow corner and 913.9 ps at the fast corner. It decoded and filtered q in the ctl_clk cycle that
       sampled it, while q settles only 331 ps before ctl_clk at the latest window.
     - serious
     - tdc_q, tdc_sign, the window's dither code and the loop's run go into flops with no logic ahead
       of them, and everything else works on them on the next edge, so a code acts 1.5 reference cycles
       after its window instead of 0.5. The filter raises Kp by half while it acquires, which keeps
       LOCKED within the loop bench's 24 cycles at ff. The sweeps change code on sample 30 and the
       bang-bang step is delta/8 (failure note on the control's TDC input timing).
     - ``make flow`` and the flow bench (outside CI), the model bench's bandwidth and peaking and the
       loop bench at every corner, the logic bench's held_fine and the logic tests.
   * - F2
     - The bang-bang wait still doubled its step after 32 and 48 cycles without a change of sign. With
       the longer delay the doubled step, delta/4, carried the edge past the arming point at ff before
       the code turned, and the cold start ended in CAL_FAIL at N = 12 to 15 (1 of 128 starts with the
       DCO's own K and 10 of 128 with K halved, over 32 start phases).
     - serious
     - The step holds at delta/8 for the whole wait, in place of the doubling of L4. L4's own case, the
       noisy cold starts at ss, still locks every start.
     - Logic bench cases bang_bang_pull and noisy_cold_start.
   * - F3
     - With 1.5 cycles of delay the linear model of the sampled loop gives 8.55 MHz for a gain K
       measured 1.5 times too high, beyond the specification's 8 MHz. The plan's earlier statement
       that K errors of 0.6 to 1.5 times stay within 3.0 to 7.2 MHz no longer holds.
     - minor
     - None. Within the 25 % that the gain measurement keeps, the same model gives 3.9 to 6.8 MHz and at
       most 1.54 dB of peaking.
     - Logic bench residual_and_gain, which checks the measured K within 25 % at every corner with the
       DCO's K halved and doubled.
