# Alternating TDC code widths from the latch input level

Each line latch compares two neighbouring taps of the inverter chain. In an even latch the falling tap
leads, and the pair crosses low, near 0.14 V at tt. In an odd latch the rising tap leads, and the pair
crosses high, near 0.55 V. The first-cut latch had an nMOS input pair only, which is nearly off at the
low crossing, so the even latches decided about 7 ps later after stop than the odd ones (aperture
19.75 ps against 12.75 ps at tt). The codes then alternated between about 19 and 3.8 ps and the DNL
was 0.69 LSB against the specification's 0.5 LSB.

## Third attempt

The third attempt's sense latch holds two StrongARM halves that see the same pair and clock:

- an n half (nMOS pair, clocked by stop), which is fast at the high crossing of the odd latches,
- a p half (pMOS pair, clocked by an inverted stop made inside the latch), which is fast at the low
  crossing of the even latches.

The output is high only when both halves have read the edge as passed, so the earlier of the two
decisions sets the code. Each parity is therefore read by the half that suits its crossing level. The
output is high during precharge, as before, and the ports are unchanged. The tdc bench replays the same
latch for both parities, so it measures the new apertures without any change to the bench.

The p half is sized to decide at the same time as the n half. Its tail has 4 fins to make up for the
clock inverter, and the n tail has 1 fin. Each input pair has 2 fins, so every line node still carries
4 fins of latch gate as before, and tau moves by about 1%. Each latch now loads stop with 3 fins instead of
2, so the stop buffer was widened from 4 and 16 fins to 6 and 24.

Note that the latch grows from 9 to 26 devices, which adds about 880 devices to the TDC and to every
deck that holds it.

## Attempts

The first two attempts were judged in a reduced deck, a 14-stage line with 13 latches at tt, in which
stop was stepped in 1 ps steps and each latch's flip time read directly. The tdc bench was not run on
them. The last attempt was run on the tdc bench.

| Attempt | Change | Code widths (ps) | Result |
| --- | --- | --- | --- |
| reference | first-cut TDC, reduced deck | 2 and 20 | alternation reproduced |
| 1 | line inverters with 2-fin pMOS, so the rising edge is as fast as the falling one | 2 and 15 | the low crossing stays low, so the even latches stay late |
| 2 | n half (2 and 4 fins) and p half (2 and 4 fins) in each latch | 6 and 22 | the extra gate load raised tau, and the p half decided 7.5 ps after the n half |
| 3 | n half with 1-fin tail, p half with 4-fin tail, 2-fin pairs in both, stop buffer 6 and 24 fins | see below | meets the DNL budget at tt |

A lone latch fed with linear edges (20 ps transition, 11 ps apart) placed the even and odd apertures
at 22.5 and 20.0 ps for attempt 3. A 2-fin clock inverter moved the even one to 19.5 ps, which would
close the gap but adds another fin of load on stop for every latch.

## Results

| Corner | tau (ps) | dnl_max_lsb | First code widths (ps) | Range (ps) | Latch aperture even, odd (ps) | Stop offset (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| tt, first cut | 11.35 | 0.69 | 19.0, 3.7, 18.9, 3.8 | 559 | 19.75, 12.75 | 40.3 |
| tt, attempt 3 | 11.50 | 0.33 | 15.2, 7.9, 15.1, 7.9 | 568 | 14.25, 11.25 | 41.0 |
| ss, first cut | 17.48 | 0.72 | 29.9, 5.1, 29.9, 5.1 | 869 | 28.75, 17.75 | 55.3 |
| ss, attempt 3 | 17.67 | 0.26 | 22.1, 13.3, 22.1, 13.3 | 880 | 19.25, 16.25 | 56.1 |
| ff, first cut | 7.23 | 0.62 | 11.5, 3.0, 11.5, 3.0 | 352 | 13.25, 9.25 | 30.0 |
| ff, attempt 3 | 7.36 | 0.33 | 9.6, 5.1, 9.6, 5.1 | 358 | 10.25, 8.25 | 30.7 |

At every corner the four transfer check windows read their predicted codes, where the first cut read
two codes high at ss. The 6 GHz stop checks passed at tt and ss, and the ff run of them had not
finished when this note was written. The stop offset grows by about 0.7 ps at every corner with the
wider stop buffer.

## Status

The two-half latch is not in the released TDC. It takes the latch from 9 to 26 devices and the TDC from
653 to 1,537, which adds about 880 devices to the whole loop deck, whose CPU time grows with its device
count and already sets CI's length. The first-cut latch stays, and the DNL stands in the pending list.

The model bench at tt was run once on the third attempt's TDC (development run of 2026-12-21, with
set_latch in the model bench's cells). It gave a bandwidth of 3.02 to 7.48 MHz, inside the
specification's 3 to 8 MHz, and 2.27 dB of peaking against 2 dB, where the released TDC gives 1.87 to
9.26 MHz and 2.76 dB. Lock time (4.3 µs), jitter (2.98 ps, an estimate) and the calibration failure
case were unchanged in verdict. A latch that keeps the first cut's size but balances the two crossings
is the next attempt.
