@generated@

bogstripshaper channel
======================

bogstripshaper is the energy branch of one channel of a 64-strip readout chip for gaseous detectors, in
SKY130 on one 1.8 V supply. A charge-sensitive amplifier (CSA) integrates 2 to 50 fC from a 50 pF strip.
A pole-zero-cancelled stage and two gm-C biquads shape its step into a near-Gaussian pulse that peaks
170 ns after the charge arrives, and an output stage delivers it at about 15 mV/fC above a 350 mV
baseline, which a baseline holder keeps at the reference vbl. A 4-bit trim of the biquads' current sets
the peaking time. It is set from test pulses that a test injector fires under the test-mode sequencer and
that a tristate test driver puts on the test bus shared by the 64 channels.

::

                     sequencer <── clk, rst_n, start, amplitude, pulses, period
                      │ code[4:0], inject                            │ test_en
                 test injector                                       │
                      │ C_inj                                        ▼
 strip ─► in ─┬───────┴─► CSA ─► PZC ─► stage 1 ─► biquad 1 ─► biquad 2 ─┬─► output stage ────► out
 50 pF        │         Cf ║ Mf   5Cf ║ 5Mf                              └─► test driver ─► test_out
                                               baseline holder ◄── out, vbl
 iref ─► bias ─► every block; trim[3:0] sets the current of the biquads' OTAs

Pins
----

+------------------------------+-----------+-------------------------------------------------------------+
| pin                          | direction | description                                                 |
+==============================+===========+=============================================================+
| vdd, vss                     | supply    | 1.8 V supply and ground                                     |
+------------------------------+-----------+-------------------------------------------------------------+
| in                           | input     | strip, negative charge                                      |
+------------------------------+-----------+-------------------------------------------------------------+
| out                          | output    | shaped pulse above the baseline, positive-going             |
+------------------------------+-----------+-------------------------------------------------------------+
| test_out                     | output    | test bus of 64 channels, driven only while test_en is high  |
+------------------------------+-----------+-------------------------------------------------------------+
| vbl                          | input     | baseline reference, 350 mV                                  |
+------------------------------+-----------+-------------------------------------------------------------+
| iref                         | input     | 10 uA reference current sourced into the pin                |
+------------------------------+-----------+-------------------------------------------------------------+
| trim[3:0]                    | input     | peaking-time trim code, static                              |
+------------------------------+-----------+-------------------------------------------------------------+
| clk                          | input     | 10 MHz slow-control clock                                   |
+------------------------------+-----------+-------------------------------------------------------------+
| rst_n                        | input     | asynchronous reset of the sequencer and the baseline        |
|                              |           | holder, active low                                          |
+------------------------------+-----------+-------------------------------------------------------------+
| start                        | input     | test command, high for one clock cycle                      |
+------------------------------+-----------+-------------------------------------------------------------+
| amplitude[4:0]               | input     | injection step in DAC codes (1.62 fC a code at tt)          |
+------------------------------+-----------+-------------------------------------------------------------+
| pulses[7:0]                  | input     | number of injection steps                                   |
+------------------------------+-----------+-------------------------------------------------------------+
| period[7:0]                  | input     | step period in units of 16 clock cycles, 2 at least         |
+------------------------------+-----------+-------------------------------------------------------------+
| busy                         | output    | high from start until the last step has settled             |
+------------------------------+-----------+-------------------------------------------------------------+

The charge a code follows the MIM capacitance and the res_high_po sheet resistance, so code 6, the nearest
to 10 fC at tt, is not the nearest at the slow and fast corners: the injector bench's charge at code 6 is
9.71 fC at tt, 11.85 fC at slow_cold and 7.66 fC at fast_hot (1.62, 1.98 and 1.28 fC a code; modelled C_inj
times the DAC step, CI run of dc8933a). While rst_n is low the baseline holder's
capacitor is clamped to mid-range and out leaves its baseline; after its release, test pulses wait until out
has returned to its baseline, which takes longest at the slow corner.

Operating conditions
--------------------

+--------------------------------------+-----------------------------------------------------+
| condition                            | range                                               |
+======================================+=====================================================+
| supply                               | 1.62 to 1.98 V                                      |
+--------------------------------------+-----------------------------------------------------+
| temperature                          | -20 to 70 C                                         |
+--------------------------------------+-----------------------------------------------------+
| detector capacitance                 | 50 pF (the trim is set with the input loaded)       |
+--------------------------------------+-----------------------------------------------------+
| input charge                         | 2 to 50 fC, electrons                               |
+--------------------------------------+-----------------------------------------------------+
| loads                                | out 2 pF, test_out 5 pF and 63 idle drivers         |
+--------------------------------------+-----------------------------------------------------+

vdd is the source of the CSA's input device and the strip returns to ground, so noise on vdd reaches the
input as the strip capacitance times that noise, and vdd (or the strip's return) must be quiet well below
the ENC's equivalent in the shaper's band.

Characteristics
---------------

Every row of the specification, then the project's own rows (hold margin, headroom and pulse tail), at the
three locked corners: tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -20 C, res and cap high) and fast_hot (ff,
1.98 V, 70 C, res and cap low). The figures are those of the @run@, with the shaper simulated from its
extraction and the other blocks from their schematics with junction areas and estimated wire loads. Where
mismatch seeds were run, the cell gives their span. A row marked open is listed in signoff/pending with
its reason, and a row not measured in that run had not been built then.

@rows@

Peaking-time trim
-----------------

The trim search fires test pulses at code 6 of the injector, reads their peaking time at test_out, runs
successive approximation on the four bits and keeps the nearer of the last code and its neighbour. The
tester's target at test_out is 170 ns plus a constant test-path difference. The trim bench then reads out
for 10 fC of external charge at the chosen code. Figures of the @run@. At the fast corner the first test
pulse after test_en rises still peaks late and low at test_out, so the peaking time is read from a later
step.

@trim@

The shift of a bare input is the change of peaking time at out when the 50 pF strip is replaced by 2 pF at
the same code, mostly through the CSA's rise.

The code holds at the supply and temperature at which it was chosen. Over the ranges it moves from 6 to 11
at typical process (table below), so the trim is run again at the operating supply and temperature. The
code that the model chooses over the supply and temperature range at the typical process and passives
(@model_run@):

@model_trim@

The model bench builds the model from small-signal runs at its corner, predicts the peak at 10 fC and
compares it with the channel's transient at the same code. It then replays the trim search on 64 channels
whose time constants and trim currents are drawn with the spreads of its own seeded runs, and gives the
residual spread of the peaking time at out (@run@).

@replay@

.. figure:: datasheet_trim.png

   Peaking time at out for 10 fC against the trim code at each locked corner (@own@, extracted shaper).
   The band is 170 ns plus or minus 5%.

Pulses
------

.. figure:: datasheet_pulses.png

   out for 2, 5, 10, 20 and 50 fC at the trimmed code at tt (@own@, extracted shaper).

.. figure:: datasheet_inl.png

   Peak residuals from the best straight line at 1 fC steps over 2 to 40 fC at tt, interpolated by the
   model from the extracted channel's peaks at 2, 5, 20, 30 and 40 fC (@model_run@).

Noise
-----

ENC at 50 pF from .noise in normal mode at the trimmed code, with the contributors grouped by block and
added in quadrature, against the budget at fast_hot (e rms, @run@).

@enc@

.. figure:: datasheet_enc.png

   ENC against detector capacitance at tt from the model (@model_run@), with the limit at 50 pF and the
   stretch row at 100 pF.

Crossed corners
---------------

The shortest benches were run once at the crossings of the specification's ranges outside CI. This
section is the README's section on crossed corners, which names the runs and their commits.

@crossings@

Shaper core
-----------

.. figure:: shaper_layout.png

   The drawn shaper core (make picture).
