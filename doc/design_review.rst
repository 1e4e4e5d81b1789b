Design review
=============

The plan of the channel was reviewed before any circuit was drawn. Each finding below is a failing
case worked through the plan by hand, with the fix that the plan and the circuits now carry and the
bench that covers it. Cases P1 and P2 came from a second reading of the plan and were checked by
simulation in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A correction current into stage 1's summing node moved out by about 3 mV in all, against 50 to
       80 mV of offset at out from one OTA.
     - high
     - The holder shifts the output stage's reference (vx), at least 50 mV there and 300 mV at out,
       with no noise at the input.
     - baseline bench over 10 seeds at every corner, with the held voltage's distance to each limit;
       startup bench
   * - R2
     - The injector tap behind a high string resistance and a buffer on test_out made test pulses peak
       5 to 10 ns late, so a trim on test_out left prompt charge at out below 161.5 ns.
     - high
     - String of about 80 Ohm segments from 50 uA, test_out driven by a tristate replica of the output
       stage, test-path difference in the search target, peaking time judged at out with external
       charge.
     - trim bench (test_path_ns, peaking_ns at out)
   * - R3
     - Linear trim steps of 5.5 to 8% and a search that stops on one side of the target left 6.2% at
       fast_hot.
     - high
     - Geometric trim (about 11.5% of current a code over about 5:1) and a search that ends on the
       nearer of two neighbouring codes.
     - make trim (code, peaking time before and after, step), trim bench with 8 mismatch samples
   * - R4
     - A trim set on a bare input (2 pF) is 17 to 19 ns slow once the 50 pF strip is connected.
     - high
     - The trim is set with the input loaded as in use; the bare-input shift is printed.
     - trim bench (bare_shift_ns, bare_code)
   * - R5
     - The CSA output's DC level (vdd minus the input's V_SG) leaves too little room for the folding
       source at slow_cold and for the PMOS load at fast_hot.
     - high
     - Cf 400 fF, input length 0.15 to 0.25 um, folding source at low gm/ID, headroom lines at both
       extreme corners.
     - headroom bench (smallest V_DS minus V_DSsat at 50 fC of either sign, row headroom_50fc), inl bench,
       sim bench's 50 and 250 fC events
   * - R6
     - The folding source, stage 1's leakage and the gain cell took the ENC to 900 to 1030 e.
     - high
     - Closed-loop stage 1 with a poly R_s, no gain cell, folding source counted in the budget.
     - noise bench (ENC and largest contributors at every corner)
   * - R7
     - Biquad swings of 103 to 155 mV at 40 fC compress a pair degenerated to gm R = 1 by 15 to 21%.
     - medium
     - Output gain about 7, OTA inputs below 85 mV at 40 fC.
     - inl bench (largest OTA input at 40 fC)
   * - R8
     - A unity follower and a TG mux cannot pass mid-range signals at slow_cold.
     - medium
     - Tristate replica of the output stage fed from biquad 2.
     - trim bench at slow_cold, sim bench's test pulses
   * - R9
     - The test driver and stage 1 were missing from the loops whose phase margin is judged.
     - medium
     - Every feedback loop is in the stability bench.
     - stability bench (CSA at 2 and 50 pF, stage 1, output stage, test driver, holder loop)
   * - R10
     - Biquad noise near NEF kT/C on 4 to 8 pF alone took the ENC over 1000 e.
     - high
     - Output gain about 7, biquad capacitors 12 to 15 pF, CSA current from the measured contributors.
     - noise bench
   * - R11
     - Stage 1 rests at the CSA's DC level and its output device left saturation at 40 fC at
       slow_cold, and that DC level reached out multiplied.
     - high
     - C_s about 1 pF, headroom line for stage 1, biquad 1's input OTA takes the signal against a
       replica divider.
     - inl bench and sim bench at slow_cold, baseline bench
   * - R12
     - 63 idle drivers with their dividers on the bus put about 1.8 kOhm on test_out.
     - high
     - The idle driver's divider is opened at its reference end inside the loop; benches load
       test_out with 5 pF and one idle driver of multiplicity 63.
     - trim and sim benches
   * - R13
     - A holder with a transconductance of 0.1 to 0.2 uS integrates: slow start-up, mean tracking and
       mirror offsets.
     - medium
     - High transconductance into a 100 nA limit (slewing, median tracking), held node clamped during
       reset, mirrors within 1%.
     - startup bench, rate bench, baseline bench
   * - R14
     - A switched string current injects a full-scale charge at each change of test mode, and a
       period of 1.6 us rides on the previous tail.
     - medium
     - The string is biased at all times and the sequencer takes a period below 2 as 2.
     - sim bench (no event after busy falls); the period clamp waits for the logic bench
   * - P1
     - With tau_0 at 150 ns and biquads that do not ring, the pulse fell no faster than exp(-t/tau_0)
       and held about 47% of its peak at twice the peaking time, far from near-Gaussian, while gain,
       peaking time, INL and ENC could all pass.
     - medium
     - tau_0 is the real pole of a five-pole near-Gaussian set (80 ns) with the biquads' pairs placed
       around it; the gain that then follows R_s is held by degenerating biquad 1's input OTA more
       than the others.
     - trim bench (tail_pct, half-height widths), row pulse_tail
   * - P2
     - A reference range of 30 mV reached only about 180 mV at out through the output stage's gain of
       6, so a channel with 250 mV of offset left the holder on its limit.
     - high
     - The attenuator gives at least 50 mV at vx at every corner (about 300 mV at out); the baseline
       bench fails when the held voltage comes within 100 mV of the ends of its span.
     - baseline bench, rows baseline and baseline_hold_margin over 10 seeds at every corner
