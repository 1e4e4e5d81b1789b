Error-and-noise model
=====================

The model describes the channel from the strip's charge to out as a cascade of sections, each fitted to
the small-signal response of one block inside the channel. Every parameter comes from runs that the
model makes at the corner and mismatch sample of its own run, through the same models and netlist as
the other benches, and the pulse is computed from the fitted transfer function. The model never reads a
transient.

Sections
--------

.. list-table::
   :header-rows: 1
   :widths: 18 42 22 18

   * - section
     - transfer function
     - parameters
     - fitted to
   * - CSA
     - charge gain 1 / (Cf (1 + (C_det + Cf) / (A0 Cf))), a pole at 1 / tau_f, and the loop's own
       poles and zeros (a doublet near 3 MHz)
     - Cf, A0, tau_f
     - v(csa) per input current, at 50 pF and 2 pF
   * - pole-zero network and stage 1
     - -(5 Cf / C_s) (1 + s tau_z) / (1 + s tau_0) and the stage's bandwidth, tau_0 = R_s C_s
     - 5 Cf / C_s, tau_z, tau_0
     - st1 over csa
   * - divider
     - ratio near 0.5 and its poles
     - ratio
     - tap minus rtap over st1
   * - biquads 1 and 2
     - a pole pair with omega_0^2 = gm_fb gm_int / (C1 C2) and omega_0 / Q = gm_damp / C1, and the
       doublet of the integrator's leak
     - f_0, Q
     - b1 over the divider, bq2 over b1
   * - output stage
     - gain near 7 and its poles
     - gain
     - out over bq2

The two detector capacitances give Cf and A0 from Cf_eff = Cf + (C_det + Cf) / A0. Each section is a
rational function fitted by linear least squares, reweighted by the last pass's denominator
(Sanathanan and Koerner), over 3 kHz (CSA) or 10 kHz (the others) to 50 MHz. Several orders are tried
for each section and the stable fit with the smallest error is kept. The relative error is weighted
flat up to 3 MHz and as 1/f^2 above, because the pulse carries little there, and each fit's largest
weighted error is printed (fit_csa_pct and the rest, fit_chain_pct for the whole chain against the
measured out).

The holder's held node is tied to ground through 1 F in these runs. In .ac the holder is linear and
closes a loop up to about 1 MHz, while during a pulse it slews at 100 nA and does not follow out.

The pulse of a charge Q is Q times the impulse response of the cascade, computed on a 0.5 ns grid by the
exact state transition of each step, and its peak is refined by a parabola through three samples.

Noise
-----

The input-referred current noise of a .noise run at the trimmed code is fitted over 10 kHz to 50 MHz,
with non-negative terms, as

   S_i(f) = i_p^2 + (2 pi f C)^2 (e_w^2 + A_f / f),   C = C_det + C_in.

The equivalent noise charge is then

   ENC^2 q^2 = i_p^2 F_i + C^2 (e_w^2 F_v + A_f F_f),

where F_i, F_v and F_f are the integrals of abs(W)^2, omega^2 abs(W)^2 and omega^2 abs(W)^2 / f over
frequency, and W is the model's response normalized to the peak of its unit-charge pulse. At 50 pF the
input capacitance C_in cancels out of the fit. make model separates it with a second run at 100 pF,
from the rise of the series noise above 5 MHz.

Trim curve and replay
---------------------

The bias block runs alone with each of its outputs held at the channel's operating point, and one dc
sweep of the code gives the current of shp_ibq at every code. The biquads' pole frequencies follow that
current with one exponent, and the output stage's poles with another, both taken from the ac runs at
the trimmed code and its neighbour. The model's peaking time at out against the code is the trim curve.

Three seeded runs of the channel at the trimmed code give the spread of the model's peaking time, and
four seeded runs of the bias block give the spread of the current at each code about its common scale.
The common part is left out of the replay, because the seeded channel runs already carry it. The replay
draws 64 channels with numpy's generator of seed 2026. Each channel scales its peaking time by one draw
and moves its current at each code by a draw of its own, and the trim search runs on it against 170 ns
plus the test path's 5.9 ns, with the difference between test_out and the model's out taken from the
corner's own search. The spread of the 64 trimmed peaking times at out is printed.

Bench
-----

The model bench (``python3 -m bogstripshaper.model bench``) runs the trim search at its corner, the
10 fC transient at the chosen code, then the block runs and the model. The row model_agreement holds
peak_error_pct, the model's peak at 10 fC less the transient's, in % of the transient's, within 3 % at
tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - meaning
   * - peak_error_pct
     - model minus transistors at 10 fC, % of the transistors
   * - model_peak_mv, transistor_peak_mv
     - the two peaks at 10 fC
   * - model_peaking_ns, transistor_peaking_ns
     - the two peaking times from the charge's arrival
   * - enc_e
     - the model's ENC at 50 pF
   * - tau_spread_pct, current_common_spread_pct, current_step_spread_pct
     - spreads from the seeded runs
   * - replay_spread_ns, replay_range_ns
     - standard deviation and range of the peaking time at out over the 64 trimmed channels
   * - fit_*_pct
     - largest weighted fit error of each section and of the chain

Results
-------

The figures below come from ``signoff sim signoff/channel.toml model --corner C`` on the extracted
shaper at each corner, with the model of commit 38023c6 (one run a corner, no mismatch sample).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - tt
     - slow_cold
     - fast_hot
   * - trim code
     - 9
     - 11
     - 6
   * - model's peak at 10 fC, mV
     - 158.38
     - 156.54
     - 150.61
   * - transistors' peak at 10 fC, mV
     - 157.74
     - 155.18
     - 149.12
   * - peak_error_pct (limit -3 to 3)
     - 0.41
     - 0.87
     - 1.00
   * - model's and transistors' peaking time, ns
     - 172.5 and 171.6
     - 177.4 and 176.0
     - 172.6 and 171.4
   * - model's ENC at 50 pF, e rms
     - 938
     - 819
     - 1079
   * - largest weighted fit error of the chain, %
     - 0.54
     - 0.44
     - 0.70
   * - peaking-time spread of the seeded runs, %
     - 3.2
     - 2.7
     - 3.7
   * - code-to-code current spread, %
     - 1.8
     - 2.0
     - 1.6
   * - trimmed peaking time over 64 channels, standard deviation and range, ns
     - 1.72 and 6.0
     - 1.53 and 5.3
     - 1.65 and 7.1

The CI run of f076aad gave the same peaks, errors and spreads. The CI run of dc8933a, whose decks merge the
extraction's parallel fingers and so draw other mismatch values, gave the same peaks and errors, seeded
peaking-time spreads of 2.7, 2.4 and 3.1 % and 64 trimmed channels with 1.65 and 5.8, 1.54 and 5.4, and 1.48
and 5.8 ns (tt, slow_cold, fast_hot). The model reads 0.4 to 1.0 % high at every
corner. At tt a numerical inverse transform of the measured
ac response gives 159.64 mV, as the model does, so the rest is the difference between the small-signal
response and the 10 fC transient. One model bench took 3.5 to 4.3 minutes of CPU (tt, fast_hot and slow_cold) with the machine shared,
close to the gain bench, of which the trim search and the transient are about two thirds.

Records
-------

make model extracts the shaper and builds the model at tt from the extracted core, outside CI, on two
processes, and writes into build/model/:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - file
     - contents
   * - enc_tt.csv
     - ENC against detector capacitance, 10 to 150 pF in 10 pF steps
   * - inl_tt.csv
     - peak and deviation from the best straight line at 1 fC steps over 2 to 40 fC
   * - trim_tt.csv
     - peaking time at out against code at 1.62, 1.8 and 1.98 V and at -20, 27 and 70 C

The INL record is the model's gain times the charge, corrected by a quadratic in the charge fitted to
the relative deviation of a channel transient at 2, 5, 20, 30 and 40 fC at the trimmed code. The ENC
record holds the code trimmed at 50 pF and the CSA's fitted rise at 50 pF, and moves only the charge
gain and the series noise with the detector capacitance, so it reads below the noise bench at 100 pF,
which trims again with 100 pF at the input. Each trim table point takes the tt models at that supply
and temperature, from code 8 and its neighbour.

In the run of make model on commit 586685e (9.6 minutes on two cores, 18 minutes of CPU) the trim
code was 9, the model's ENC
was 614 e at 10 pF, 938 e at 50 pF, 1452 e at 100 pF and 2002 e at 150 pF, and the INL over 2 to 40 fC
was 0.29 % of the 40 fC peak (0.12 % at the transient's own five charges).
