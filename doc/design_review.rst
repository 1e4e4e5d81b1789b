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
     - sim bench (no event from the fall of busy); the period clamp waits for the logic bench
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

Review of the first channel
---------------------------

The first transistor-level channel was read as netlists and waveforms, its noise was broken down device
by device, and its benches were run at further points of the specification's ranges. Its findings (F1 to
F6) changed the CSA and the references, and a check of that revised plan found G1 to G5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - ENC of 1156 e at tt and 1335 e at fast_hot. The folding sink gave 578 and 726 e with 0.16 V of
       degeneration, because the CSA output rested at the input's level. The output stage's 280 kOhm
       divider, the holder's reference and the injector's bias line added 372, 226 and 114 e.
     - high
     - CSA output held about 0.42 V below vdd and shifted down to the input's level, so the sink has
       at least 0.5 V of degeneration; low-resistance output divider; a buffer for each reference;
       filtered injector mirror gate.
     - noise bench with contributors grouped by block at every corner; the README's table against the
       budget
   * - F2
     - A 10 fC event 20 us after 250 fC read 12.8% low at fs, 1.98 V, 70 C, where the input rests at
       1.21 V and the discharge device across Cf barely conducted.
     - high
     - A discharge path whose drive does not depend on the input's DC level.
     - sim bench (250 fC, then 10 fC 20 us later) at every corner and in make corners
   * - F3
     - The trim ran out at code 15 (182.2 ns) at ss, 1.62 V, 70 C with res and cap high, where biquad
       1's input pair was in triode, and needed code 0 at ff, 1.98 V, -20 C.
     - high
     - Trim range and OTA headroom for the whole of the specification's ranges, one code to spare at
       each end.
     - make corners (code and peaking time at every crossing); trim bench prints the code
   * - F4
     - Gain of 13.3 mV/fC at ss, 1.62 V, 70 C and at sf, 1.62 V, -20 C, where the CSA's step was 18.8 mV
       (folding sink margin 33 mV) and the output stage's gain 6.40.
     - high
     - CSA headroom as for F1; more loop gain in the output stage at the slow corners.
     - make corners (gain at every crossing); headroom bench
   * - F5
     - out moved +52 mV and -99 mV at the edges of test_en (-149 mV at a hot point) through the shared
       reference, and the sim bench never judged it, because its quiet window began 1 us after busy
       fell.
     - medium
     - A reference buffer of its own for the output stage and for the test driver; the quiet window
       starts at the fall of busy and counts a move of either sign.
     - sim bench; pytest case of the quiet window
   * - F6
     - Benches that could not fail: start-up passed a channel that never reached the baseline, a loop
       of the wrong sign read 270 deg, the main rows ran with test_en high and every plain deck at code
       8, two amplifiers had no loop-gain run, and the baseline was read after an operating point that
       may have failed.
     - high
     - Start-up fails outside 338 to 362 mV; the loop's sign is judged at each crossing of unity; gain,
       trim, INL, ENC and the tail run with test_en low; each trimmed deck runs at the code of its own
       search, the baseline at both end codes; the replica amplifier and the reference buffers have
       loop-gain runs; the baseline bench fails while out or the held node still moves; the sim bench
       checks the test pulses against the programmed amplitude, count and period.
     - pytest cases in tests/test_startup.py, test_loop.py, test_baseline.py, test_events.py and
       test_trimmed.py; stability bench's list of loops
   * - G1
     - An nfet_01v8 follower with its body on vss shifts about 0.88 V at every corner, which puts the
       CSA's high-impedance node above vdd at tt.
     - high
     - The high node rests at a divider tap below vdd (0.47 to 0.52 V below it at 1.62 V, 0.56 V at
       1.8 V, 0.62 to 0.65 V at 1.98 V, so the load keeps its room at the low supply), and a native
       follower over a poly drop, whose current a servo sets from a replica, shifts it to the input's
       level at every corner.
     - headroom bench at every corner and in make corners
   * - G2
     - The in-loop shifter driving the PZC's 2.6 pF puts a pole near 122 MHz against a 137 MHz
       crossover with a bare input.
     - high
     - No second shifter: 20 pF across the in-loop shifter carries the signal past it, so the shifter
       adds no pole to the loop and the PZC is driven from the CSA output directly. A follower with its
       resistor outside the loop would put a 15 to 25 ns pole into 2.6 pF at about 0.1 mW, and a
       bypassed one an uncompensated step (estimated, not simulated).
     - stability bench at 2 pF at every corner (CSA loop 57, 60 and 53 deg at tt, slow_cold and
       fast_hot on the CSA's own pass)
   * - G3
     - A filter on vx loads a node that carries out's divider current, so a 40 fC pulse leaves a
       -55 mV tail at out, or the holder loses its range.
     - high
     - A buffer of its own for each reference, any filter ahead of it.
     - sim bench (50 fC event and the quiet window), baseline bench (hold margin)
   * - G4
     - A few-kHz pole inside the holder loop leaves about 13 deg and a start-up that rings for about
       450 us.
     - high
     - No pole inside the holder's bandwidth.
     - stability bench (holder loop and reference buffers), startup bench
   * - G5
     - The ENC budget had no mechanism for biquads at 300 e (measured 417 e) and put the sink at 250 e
       (computed 255 e at fast_hot).
     - high
     - The budget carries the measured biquads; the fast_hot total is about 995 e.
     - noise bench with contributors grouped by block

Check of the amended trim, test driver and divider switch
---------------------------------------------------------

The extracted channel and the crossed corners changed three parts of the plan: the trim became a graded
code, the test driver got a wake-up path, and the output stage's divider switch became a low-threshold
device. The amended plan was checked by hand against the specification, without the circuits, and the
cases below are what that check found.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The driver's quiescent current (0.14 to 0.2 mA) through the bench's 0.2 Ohm supply is a 28 to
       40 uV step of vdd, which the CSA reads as 1.4 to 2.0 fC (21 to 30 mV at out) if it stops at
       once when test_en falls, inside the quiet window after busy falls.
     - high
     - Already in the circuit: the driver's bias fades over several microseconds through its fade
       chain before its clamps close, so the fall of test_en moves out by 3.6 mV at tt (a run outside CI on the driver's
       final circuit, before the trim's graded code).
     - sim bench (quiet window from the fall of busy, either sign)
   * - H2
     - The graded code's steps (about 10 % of current a code to code 8, 12 to 16 % to code 11, 21 to
       25 % above) give up to 5.3 % of tp a step at codes 9 to 11 with tt's exponent of 0.35, so the
       trim residual can reach 2.65 % against the 2 % of the peaking-time and gain budgets.
     - low
     - The budgets carry a residual of 2.7 % (peaking time 4.3 % of the 5 % window, gain -9.2 % of the
       -9.7 %); make corners prints the step at the chosen code at every crossing.
     - trim bench (step_pct), make corners table
   * - H3
     - A low-threshold pfet for the divider switch in the output stage only would make the test
       driver's divider differ from the output stage's, 150 Ohm in the wrong leg costing 3.1 %.
     - low
     - None needed: the output stage and the test driver are one subcircuit, so both switches are the
       same device in the same leg.
     - trim bench (test-path difference), injector bench

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Six statements claimed more than they hold, or left out a condition of use: charge a code,
       held trim code, first test pulse, rst_n, vdd noise, one ff crossing.
     - medium
     - Each states its conditions.
     - README, datasheet, signoff/pending
