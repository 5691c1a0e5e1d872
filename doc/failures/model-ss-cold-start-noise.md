# Cold start stops with CAL_FAIL at ss with noise on

The model bench at ss (development run of 2026-12-21, model fitted from the schematic benches with
the noise bench's estimates) ran the worst-case cold starts over N = 12 to 24 and eight start phases
with every noise source on. At N = 22, start phase 0, the sequencer stopped with CAL_FAIL (STATUS
0x1002) instead of locking. The same parameters with the noise off lock at every N and phase, and the
tt and ff benches lock every start with the noise on (4.3 µs and 4.48 µs worst). The bench stops at the
first failed case, so N = 23 and 24 had not been run at ss.

## Causes

`rinwin-model cold --trace` wrote the failing case's cycles. Two faults in the cold start's control,
both in step 4, showed up once the noise moved the sweeps' estimates:

1. **The bang-bang wait timed out.** The sign reads late for every DCO edge more than its arming time
   (30 ps at ss) before the reference, so an edge that starts early has to slip most of a period before
   the sign changes. The bang-bang step of Δ/4 pulls at about 0.05 period a cycle, but the residual that
   the slip correction left (6 codes at N = 22, from the noisy sweeps) took half of that away in the
   late direction. The edge moved 4.5 ps a cycle and was still 11 ps late when the 32-cycle limit ran
   out.
2. **The q* measurement split at its own wrap.** With the first fault mended, N = 24 start phase 1
   failed next. q sat at 3 to 5 under the bang-bang, with the samples whose edge fell before the window
   reading 11 (the next edge). The measurement unwrapped the samples by raising those below half the
   span (5 codes), which cut through the cluster: 3 and 4 were raised, 5 was not, and the unwrapped
   spread exceeded half the span, so the target was refused and CAL_FAIL set.

The detector jitter at ss (an estimate of 2.7 ps rms for the buffer, aperture and TDC line, against its
0.6 ps budget) is what moved the sweeps' estimates; it stays listed as detector_jitter.

## Fix

In rtl/cold_start.sv:

1. The bang-bang wait now allows 63 cycles, and its step doubles after 32 and after 48 cycles without a
   change of sign (up to Δ). The step returns to Δ/4 when the sign changes, so that the bang-bang swing
   during the q* measurement stays inside the arming time. A first version that doubled after every 16
   cycles and kept the doubled step lost the edge during the measurement at N = 12 (a ±30 ps swing
   against the 30 ps arming time), so the step is restored.
2. Each q sample of the measurement is unwrapped against the measurement's first sample: one more than
   half the span below it is raised by P, one half the span or more above it is lowered by P.

The logic bench gained case 14, noisy_cold_start: cold starts at N = 12 to 24 and eight phases with every
noise source on, from the ss fit's parameters (tests/cases/logic/ss_fitted.txt) and the model bench's
seeds. Before the fix it failed at N = 22 phase 0 and N = 24 phase 1; after it every case locks. With
the fix, `rinwin-model cold` on the ss fit gives 4.5 µs worst (N = 18), and the tt and ff fits give
their earlier 4.3 µs and 4.48 µs. The settled states that the loop bench starts from (N = 16, noise off)
are unchanged at tt and ss.
