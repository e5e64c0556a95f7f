Record of runs
==============

The unit-capacitor array is drawn (layout/array.tcl) and extracted with capacitance only, and
every bench of the stage simulates that extracted array. Every other cell is simulated from its
xschem schematic with estimated wire loads, and the parents are hand-written. A figure below is
therefore "extracted array" where it depends on the array, "schematic" for the rest, and
"model" where the error model computed it from its block simulations.

Sign-off run
------------

``bash .ci/run`` in a fresh clone of commit 52e3b00 beside the shared folder, with an empty HOME
and CI=true, on 2026-12-23, on a machine with 8 cores and no other runs. ``make test`` passed
its 234 tests. ``signoff run signoff/array.toml`` ended in SIGNOFF PASS: zero DRC errors and an
LVS match for the array and its probe cell, unit_ratio 0.0065 to 0.0088 %, centroid 0.000 um,
enclosure 3.04 aF, and the planted swap feedback_unit_at_edge caught by centroid (27.72 um).
``signoff run signoff/stage.toml`` ended in SIGNOFF OPEN: 38 of its 42 rows met at their
corners and samples, and the four that failed stand in signoff/pending. aperture_margin read
23.68 mV at ff_1p32V_85C and 14.56 mV at ss_1p08V_m40C against 25.75, and redundancy_sum 34.04
and 42.91 mV against 31.25. subadc_budget and ladder_tap_error have no value, because mismatch
sample 7 at ss_1p08V_m40C stopped with a step too small on VDD at 1.936 us; the run folders of
the other nineteen give threshold errors of 6.76 to 13.76 mV at ff_1p32V_85C and 14.48 to
20.48 mV at ss_1p08V_m40C (sample 8 past 18 mV), tap errors of 0.47 to 0.70 and 0.32 to
0.61 mV, and decisions 0.47 to 0.97 and 0.90 to 1.11 ns after the latch edge. At
tt_1p20V_27C subadc_threshold and subadc_budget_typical read 4.36 to 11.37 mV and
ladder_tap_error_typical 0.36 to 0.61 mV. The stretch rows sndr (60.62 dB at worst,
ff_1p32V_85C) and sfdr (83.02 dB at worst, tt_1p20V_27C) were printed, and the three planted
faults were caught: unit3_references_swapped by random_function (96 LSB),
topplate_switch_half_width by topplate_switch (445.66 ohm at ss_1p08V_m40C) and unit7_skipped by
logic_bench (24 failures). ``.ci/run`` took 19.3 minutes and exited 0. The README's tables and
the datasheet's characteristics (doc/characteristics.rst, generated from this run's values) hold
its figures.

The run of commit dc1cb62 before it, the same design with the aperture deck's steps of up to
1 ns, gave the same figures except that its aperture run at ss_1p08V_m40C stopped with a step
too small at 1.603 us (design failures, aperture deck stopped at ss cold on the larger tap
capacitors). Against the sign-off run of commit 6cc1cf4, before the three-common-mode search,
the ladder's 54 um capacitors and the aperture search, the figures that moved are the residue
error 0.049 LSB at worst (0.051), the held residue 0.013 LSB (0.014), testmode 0.0023 LSB
(0.0020) and the model's agreement at ss_1p08V_85C 0.040 LSB (0.038).

The model's figures at the five corners, from the sign-off run:

.. list-table::
   :header-rows: 1

   * - Corner
     - Agreement (LSB)
     - SNDR (dB)
     - SFDR (dB)
     - Loop gain (dB)
     - Crossover (MHz)
     - Slew (V/us)
     - Noise (uV)
     - Sampling lag (ps)
   * - tt_1p20V_27C
     - 0.025
     - 60.88
     - 83.02
     - 77.0
     - 54.5
     - 99.1
     - 143.3
     - 73.9
   * - ss_1p08V_m40C
     - 0.026
     - 61.21
     - 84.25
     - 79.9
     - 39.1
     - 57.5
     - 119.5
     - 151.6
   * - ss_1p08V_85C
     - 0.040
     - 60.90
     - 85.17
     - 73.1
     - 41.5
     - 77.4
     - 149.0
     - 85.8
   * - ff_1p32V_m40C
     - 0.020
     - 60.99
     - 83.42
     - 80.2
     - 73.1
     - 129.9
     - 134.9
     - 70.8
   * - ff_1p32V_85C
     - 0.042
     - 60.62
     - 83.57
     - 70.3
     - 72.2
     - 156.0
     - 170.5
     - 50.0

The noise here is at the corner's own temperature; the noise row runs each process corner at
85 C. Every model run took the stage code of all nine inputs the same as the transistors.

CPU time
--------

Each figure is the span from a run folder's start (run.sp, or command.log.cmd for a command
bench) to its last log, summed over the folders of the sign-off run above by
``python3 scripts/cpu_seconds.py``; eight single-threaded runs shared the machine, so a lone run
is somewhat faster. The flow runs OpenROAD on two cores and the sequencer bench builds with two
Verilator jobs, so their spans count less than their CPU. The whole ``.ci/run``, builds and tests
included, used 7,535 CPU seconds (user and system time from ``time``), about 63 minutes on a
2-core machine against CI's 120, and 35 seconds past the project's budget of 7,500. The run of
commit dc1cb62 before it used 7,839 CPU seconds with its aperture run at ss_1p08V_m40C stopped
early, so the same work varies by some percent from run to run. The budget is not met, and
signoff/pending holds it (ci-time).

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU seconds
     - In the sign-off run of 6cc1cf4
   * - convert
     - 5 corners
     - 1242
     - 1304
   * - subadc
     - 30 (10 samples at tt_1p20V_27C, 10 at three common modes at ss_1p08V_m40C and ff_1p32V_85C)
     - 2017
     - 1377
   * - testmode
     - 10 samples
     - 975
     - 971
   * - model
     - 5 corners
     - 950
     - 1048
   * - aperture
     - 2 corners
     - 902
     - 320
   * - clocks
     - 5 corners
     - 306
     - 293
   * - startup
     - 10 (two ramps at five corners)
     - 235
     - 219
   * - random
     - 1 (tt)
     - 194
     - 195
   * - stability
     - 5 corners
     - 185
     - 199
   * - noise
     - 3 corners at 85 C
     - 142
     - 134
   * - flow
     - 1
     - 91
     - 104
   * - switches
     - 5 corners
     - 30
     - 30
   * - sequencer
     - 1
     - 11
     - 13
   * - planted faults: unit3_references_swapped (random at tt), topplate_switch_half_width
       (switches, 5 corners), unit7_skipped (sequencer), feedback_unit_at_edge (array)
     - 10
     - 224
     - 257
   * - total
     -
     - 7,504
     - 6,471

The three-common-mode search of the sub-ADC (2,017 against 1,377) and the aperture search, which
places each code change within 0.5 mV for comparators 8 and 1 at three common modes (902 against
320), make the rise. Most other benches took a few percent less or more than before.

Runs of the model, the sequencer and the planted faults
-------------------------------------------------------

Lone ``signoff sim`` runs of one bench at the corners named, in work trees of their own, while
the error model, the sequencer and the faults were built. Schematic cells with the extracted
array; the model's figures come from the model built from them.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Corner
     - What it showed
   * - sequencer
     - tt_1p20V_27C
     - failures 0 and reset_unknowns 0, about 20 CPU-s (mostly Verilator's build). On a patched
       copy with the planted fault unit7_skipped, failures 24.
   * - flow
     - its own slow and fast Liberty corners
     - setup slack 43.19 ns (slow) and 44.09 ns (fast), hold slack 0.218 ns (fast) and 0.85 ns
       (slow), no route or antenna violation, about 115 CPU-s with two cores.
       ``make sequencer-timing`` then gave 0.940 and 0.924 ns from PH1 to the latest drive,
       0.395 and 0.301 ns edges and 11.7 fF on PH1, in 123 CPU-s.
   * - testmode driven by the sequencer
     - tt_1p20V_27C, samples 1 to 3 and 1 to 2
     - with provisional drive timing, agreement 0.00012 to 0.00037 LSB and fitted gains 0.990
       to 0.997; with the routed timing and PH1's load, 0.00027 and 0.0013 LSB, 0.991 and
       1.001; about 90 CPU-s a run once ``xtrtol`` was 7 again (146 s before).
   * - model
     - tt_1p20V_27C, ss_1p08V_m40C, ff_1p32V_85C
     - agreement 0.025, 0.025 and 0.043 LSB; SNDR 60.97, 61.21 and 60.66 dB; SFDR 84.4, 83.1
       and 84.5 dB; loop gain 77.2, 80.1 and 70.5 dB; thresholds within 1.6, 1.5 and 2.8 mV of
       nominal; 200 to 203 CPU-s a corner. Before the top plates' lag was added.
   * - model with the top plates' lag
     - tt_1p20V_27C
     - agreement 0.025 LSB, SNDR 60.93 dB, SFDR 83.5 dB, R_top 48.9 ohm, sampling_tau_ps 71.5,
       tracking error 1.12 mV; 211 CPU-s.
   * - model with the planted fault topplate_switch_half_width
     - tt_1p20V_27C
     - R_top 110.8 ohm, sampling_tau_ps 158.4, tracking error 2.47 mV, summing-node parasitic
       296 against 327 fF; agreement 0.011 LSB, SNDR 60.98 dB.
   * - switches with the planted fault topplate_switch_half_width
     - ss_1p08V_m40C
     - ron_top_max_ohm 445.7 against the row's 200 ohm.
   * - stability with candidate circuit faults
     - ff_1p32V_85C, tt_1p20V_27C
     - the amplifier's tail or one second-stage load at half width: no figure, the output
       common mode 20 and 10 mV off VCM; the bias block's cascode reference at half width: every
       row met at tt (79.9 deg, 77 dB); one Miller capacitor at half width: 61.6 deg at
       ff_1p32V_85C.
   * - stability and noise with the bias block shared with the model
     - tt_1p20V_27C
     - 79.7728 deg and 77.231 dB as before; noise 155.97 uV at 85 C.

Runs while designing
--------------------

Each run below was one ``signoff sim`` of one bench at the corner named, in a work tree of its
own, while the design changed; the figures are those of that run, not of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Corner
     - What it showed
   * - switches
     - all five
     - Before the bootstrap was mended, its largest gate-oxide voltage was 1.3561 V at
       ff_1p32V_m40C (1.027 x DVDD) and 1.1285 V at ss_1p08V_m40C (1.045 x DVDD). After it,
       1.005 to 1.008 x DVDD at the five corners, with the input switch at 157 to 315 ohm.
   * - convert, first cut
     - ss_1p08V_m40C
     - 681 s. The held residue lagged the output by 0.55 to 0.78 mV at a 191 mV residue while
       the output still moved 0.36 mV in its last 5 ns, a time constant of about 8 ns in the
       next stage's 0.13 um gates.
   * - convert, long-channel load
     - ss_1p08V_m40C, ff_1p32V_m40C
     - held_vs_output_lsb 0.0195 and, with the 2 um top-plate switch, 0.0157 LSB. With a 6 um
       top-plate switch the random deck at ff_1p32V_m40C had 0.055 LSB, all of it a 0.14 %
       gain of the held sample.
   * - random, settling run at 2 ns steps
     - ss_1p08V_m40C, ff_1p32V_m40C
     - stopped with a step too small on VDD at 1.40 and 0.70 us; with 1 ns steps both ran.
   * - testmode, reltol 1e-3 against 1e-4
     - tt_1p20V_27C, sample 2
     - agreement 0.00044 against 0.00031 LSB, fitted gain 0.9979 against 0.9972, readings
       within about 1.1 uV.
   * - testmode, six warm-up conversions
     - tt_1p20V_27C, 10 samples
     - sample 5 read every unit about 40 uV high against the computed errors (fitted gain
       0.927) while the output common mode still settled; with twelve, samples 1 to 5 gave
       fitted gains of 0.989 to 0.995.
   * - startup, 100 ns steps on the slow ramp
     - ss_1p08V_m40C
     - settle_us 2.5488 and 0 as with 10 ns steps, 79 s for both ramps against 319 s.
   * - stability
     - ff_1p32V_m40C
     - every homotopy of the operating point failed and the transient fallback left the clock
       generator out of ph2, with the amplifier's deck as it came and at either tolerance of
       the bias transient. With the phases' amplify state as a node set it ran: 72.1 deg.
   * - aperture
     - ss_1p08V_m40C, ff_1p32V_85C
     - range_margin_mv 28.6 and 26.1 with the four-conversion wait; the code change is located
       to within half of a 4.8 mV step.

Runs of the enclosed array
--------------------------

Commit 6d71927 adds each unit's extracted coupling to the summing nodes, about 0.83 fF net, to
the test-mode comparison, and takes the array's unit names for the noise and testmode decks
from the layout build. ``signoff sim signoff/stage.toml testmode --corner tt_1p20V_27C`` then
met testmode at 0.00120 LSB at worst (sample 1) and testmode_gain with fitted gains of 0.99715
to 1.00604 over the ten samples. The same readings against the devices alone give 0.00126 LSB
at worst and gains of 0.99098 to 1.00143. ``signoff sim signoff/stage.toml noise --corner
tt_1p20V_27C`` gave 155.97 uV again. Both ran on the schematic cells with the extracted array,
and ``make test`` passed its 193 tests. The other corners and the model bench were not rerun.

Commit 9a211db redraws the array: a TopMetal1 ring around every top plate, the summing-node
fingers in the row gaps, both buses leaving north in shielded channels, a TopMetal2 plane, and P
and N point-symmetric about the centre tile. ``signoff run signoff/array.toml`` on its tree ended
in SIGNOFF PASS: zero DRC errors and an LVS match for the array and its probe cell, unit_ratio
0.0065 to 0.0088 % over the three corners, centroid 0.000 um, and enclosure 3.04 aF (the probe's
Metal5 line along the north edge, to either summing node). Before the buses were ended 3 um
inside the outline, the same line gave 23.53 aF and the TopMetal2 line along the north edge
6.46 aF. The planted swap feedback_unit_at_edge gave 27.72 um on centroid. In a copy with the
swap applied, ``signoff run signoff/array.toml --only drc,lvs,spec`` found zero DRC errors, an LVS
match and unit_ratio met, and only centroid failed. All figures come from the extracted layout.

On a copy of commit 6cc1cf4 with tests/faults/topplate_switch_half_width.patch applied, ``signoff
sim signoff/stage.toml model --corner tt_1p20V_27C`` gave a sampling lag of 163.7 ps and a
top-plate switch of 110.9 ohm, against 73.9 ps and 49.0 ohm in the sign-off run, with sndr
60.92 dB and sfdr 84.39 dB (model, from block simulations of the schematic cells with the
extracted array).

The stage with the new array, each run one ``signoff sim`` on the schematic cells with the
extracted array:

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Corner
     - What it showed
   * - stability
     - tt_1p20V_27C
     - phase margin 80.12 deg, common-mode phase margin 83.92 deg
   * - convert
     - ss_1p08V_m40C
     - residue_error 0.0309 LSB, end_of_amplify 0.0052 LSB, output error 0 LSB, 0.968 mW,
       release after load 0.505 ns; 310 s of transient
   * - testmode
     - tt_1p20V_27C, 10 samples
     - commit 7b9598d, with the extracted coupling in the comparison: agreement 0.00014 to
       0.00203 LSB (worst at sample 2), fitted gains 0.99374 to 1.00856

``make testmode-layout-change SAMPLES=2 JOBS=3`` on commit 7b9598d ran the testmode bench at
tt_1p20V_27C on this tree and on a copy with tests/cases/unit3_strip_widened.patch, which draws
the top-plate strip of unit 3 of the P side 6 um wider along its plate. The device values are
the same in both, and only the extraction differs. The reading of unit 3 and its computed error
moved together, and so did unit 4, whose N unit's track passes under the wider strip:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Sample, unit
     - Reading, as drawn (uV)
     - Computed, as drawn (uV)
     - Reading, wider strip (uV)
     - Computed, wider strip (uV)
   * - 1, unit 3
     - 425.5
     - 425.1
     - 33.5
     - 33.0
   * - 1, unit 4
     - 93.3
     - 92.6
     - 109.3
     - 108.4
   * - 2, unit 3
     - 649.5
     - 649.7
     - 256.8
     - 257.0
   * - 2, unit 4
     - 868.7
     - 868.9
     - 884.5
     - 884.7

Agreement stayed at 0.00180 and 0.00228 LSB with the wider strip (0.00034 and 0.00203 LSB as
drawn). Between the two trees the readings of units whose capacitance did not change differ by
up to 21 uV (unit 2 of sample 2, unit 7 of sample 1), the size of the fit's residuals in these
runs.

Records
-------

Records of the model
~~~~~~~~~~~~~~~~~~~~

``python3 -m emmer.converter`` on the five model_parameters.json of the sign-off run above, with
a 65536-point spectrum and every code's linearity at 1024 ramp points an LSB (the second step of
``make model-records``, whose first step would have run the model bench again):

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - SFDR (dB)
     - DNL (LSB)
     - INL (LSB)
     - Gain error (%)
     - Tracking error (mV)
   * - tt_1p20V_27C
     - 60.91
     - 87.86
     - 0.009
     - 0.012
     - -0.014
     - 1.12
   * - ss_1p08V_m40C
     - 61.20
     - 86.32
     - 0.007
     - 0.009
     - -0.010
     - 2.30
   * - ss_1p08V_85C
     - 60.83
     - 88.29
     - 0.014
     - 0.018
     - -0.022
     - 1.30
   * - ff_1p32V_m40C
     - 61.03
     - 87.45
     - 0.007
     - 0.008
     - -0.010
     - 1.07
   * - ff_1p32V_85C
     - 60.57
     - 88.43
     - 0.020
     - 0.026
     - -0.030
     - 0.76

``make model-mismatch`` (ten fixed-seed samples at tt_1p20V_27C, four runs in parallel) first
stopped at every sample: the amplify-phase operating point held both summing nodes at one value,
so the amplifier's offset drove its output to a rail (doc/failures.rst). With each summing node
held at its own value it ran again, 17 minutes and 3,780 CPU seconds for the nominal run and ten
samples. Samples 1, 3 and 9 then stopped in the model's linearity ramp, which reached only 1 LSB
past full scale while their offsets moved the codes further; the ramp now runs 16 LSB past both
ends. The other seven finished with agreement_lsb of 0.95, 2.4 and 62.6 to 68.0 LSB, which is no
figure of the model: each block deck draws its own mismatch, so the model's thresholds are not
those of the whole-stage run, and an input 4 mV from a threshold changes its code there.

The model's own figures of each sample, from ``python3 -m emmer.converter`` on the samples'
model_parameters.json with a 65536-point spectrum and 1024 ramp points an LSB, after the ramp
was widened:

.. list-table::
   :header-rows: 1

   * - Sample
     - SNDR (dB)
     - SFDR (dB)
     - DNL (LSB)
     - INL (LSB)
     - Gain error (%)
   * - nominal
     - 60.91
     - 87.86
     - 0.009
     - 0.012
     - -0.014
   * - 1
     - 59.22
     - 72.58
     - 0.084
     - 0.145
     - -0.014
   * - 2
     - 60.64
     - 73.90
     - 0.111
     - 0.206
     - 0.066
   * - 3
     - 59.66
     - 73.47
     - 0.065
     - 0.098
     - 0.000
   * - 4
     - 60.37
     - 80.80
     - 0.075
     - 0.066
     - -0.025
   * - 5
     - 60.18
     - 77.69
     - 0.132
     - 0.086
     - 0.097
   * - 6
     - 60.84
     - 79.23
     - 0.111
     - 0.157
     - -0.058
   * - 7
     - 60.90
     - 81.01
     - 0.097
     - 0.157
     - 0.100
   * - 8
     - 60.87
     - 82.30
     - 0.050
     - 0.099
     - 0.005
   * - 9
     - 59.96
     - 77.83
     - 0.105
     - 0.083
     - 0.025
   * - 10
     - 60.66
     - 76.83
     - 0.183
     - 0.247
     - -0.232

Every sample met the stretch rows' 57 and 70 dB through the model. Sample 10's gain error of
-0.23 % adds 0.15 LSB of DNL at every stage transition.

Records after the booster change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These ran on 2026-12-22 with the resized boosters and cascodes, the settled starts and VDD's 1 ohm
source (commit f1c3671), on the extracted array and the schematic cells, with two or three runs
in parallel. Failures are recorded as they came.

``make random-corners`` (run as one ``signoff sim`` of random at the corners): every corner met
both random rows. ff_1p32V_85C ran first with VDD's 0.1 ohm source and stopped with a step too
small on VDD at 2.002 us; with 1 ohm it ran.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output error (LSB)
     - Residue error (LSB)
     - Gain error (%)
     - Power (mW)
   * - tt_1p20V_27C
     - 0
     - 0.039
     - -0.016
     - 1.94
   * - ss_1p08V_m40C
     - 0
     - 0.028
     - 0.002
     - 0.97
   * - ss_1p08V_85C
     - 0
     - 0.054
     - -0.015
     - 1.59
   * - ff_1p32V_m40C
     - 0
     - 0.037
     - -0.026
     - 2.28
   * - ff_1p32V_85C
     - 1
     - 0.073
     - -0.104
     - 3.44

``make ramp``: at every corner the output error was 1 LSB, from the -499 mV level as in convert,
and the residue error 0.019 (tt), 0.033 (ss_1p08V_m40C), 0.039 (ss_1p08V_85C), 0.031
(ff_1p32V_m40C) and 0.046 LSB (ff_1p32V_85C). ff_1p32V_m40C first stopped with a step too small
on VDD at 2.302 us with the 0.1 ohm source.

``make mismatch-extremes``, test mode only: all ten samples passed at both corners, fitted gains
0.987 to 1.000 at ss_1p08V_m40C and 0.989 to 0.994 at ff_1p32V_85C, agreement at most 0.0010
LSB. The array's mismatch run was not repeated, because the array did not change.

``make crossings``, stability only: ff_1p08V_85C gave 75.7 and 82.1 deg with the output common
mode 9.6 mV low; at ss_1p32V_m40C the operating point now converges, but the common mode sits
10.2 mV high and the bench gives no figure. The other benches of the target were not rerun.

Records before the booster change
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The make targets below ran on 2026-12-22 after the previous sign-off run, on that commit's design,
with two to four runs a target in parallel. Their figures are from the extracted array and the
schematic cells, as in the sign-off run. Failures are recorded as they came.

``make random-corners``: the 24 seeded random inputs at the five corners. Every corner met both
random rows.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output error (LSB)
     - Residue error (LSB)
     - Gain error (%)
     - Power (mW)
   * - tt_1p20V_27C
     - 0
     - 0.037
     - -0.014
     - 1.91
   * - ss_1p08V_m40C
     - 0
     - 0.028
     - 0.005
     - 0.95
   * - ss_1p08V_85C
     - 0
     - 0.054
     - -0.013
     - 1.56
   * - ff_1p32V_m40C
     - 0
     - 0.037
     - -0.024
     - 2.24
   * - ff_1p32V_85C
     - 0
     - 0.070
     - -0.089
     - 3.33

``make ramp``: the whole stage from a 1 us supply ramp from zero, with no start values, and the
last 13 conversions of the 4.6 us run judged (nine levels in turn, both ends among them). At every corner
the output error was 1 LSB, from the -499 mV level that sits 0.02 LSB from a code boundary as in
convert, and the residue error 0.022 (tt), 0.029 (ss_1p08V_m40C), 0.035 (ss_1p08V_85C), 0.030
(ff_1p32V_m40C) and 0.043 LSB (ff_1p32V_85C). The output common mode was within 6 mV of VCM.

``make crossings``: each block's shortest bench at ff_1p08V_85C, ss_1p32V_m40C,
ss_bcs_1p08V_m40C (slow transistors, fast passives) and ff_wcs_1p32V_85C (fast transistors, slow
passives), without mismatch. The switch rows, the bootstrap's oxide row (worst 1.0095 x DVDD at
ss_bcs_1p08V_m40C), the clock rows (gap at least 1.35 ns, ph2e lead at least 0.89 ns, next-stage
release at least 0.50 ns) and start-up (worst 1.89 us) held at all four. The sub-ADC's threshold
error without mismatch was 2.5 to 3.5 mV and its decision at most 1.09 ns. Stability gave 65.2
and 80.5 deg at ss_bcs_1p08V_m40C and 74.3 and 83.2 deg at ff_wcs_1p32V_85C. It gave no figure at
the other two: at ff_1p08V_85C the amplify-phase output common mode sat at 589.5 mV, 10.5 mV
from VCM, and the bench refuses a bias more than 10 mV off; at ss_1p32V_m40C every homotopy of
the operating point and its transient fallback failed. Both stand in signoff/pending.

``make mismatch-extremes``: ten mismatch samples at ss_1p08V_m40C and ff_1p32V_85C. The
extracted array's DNL was 0.219 LSB at worst (ss_1p08V_m40C, sample 3), the same as at tt. Test
mode failed twice in 20 runs. At ss_1p08V_m40C sample 8 every unit read about 140 uV low
against the computed errors (fitted gain 0.920), the signature of a common mode still settling
during the readings; another sample gave 0.969. At ff_1p32V_85C sample 2 the transient stopped
with a step too small on VDD at 802 ns. The other 18 runs agreed within 0.0030 LSB with fitted
gains of 0.986 to 0.997. The sub-ADC's samples at these corners run in CI (row subadc_budget).


Runs after the previous sign-off run
------------------------------------

These lone ``signoff sim`` runs followed the previous sign-off run (7,686 CPU seconds), before the
booster change.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Corner
     - What it showed
   * - random with the planted unit-logic fault applied to a copy
     - tt_1p20V_27C
     - output_error_lsb 96 against the row's 1 LSB, so random_function catches the fault; 221 s.
   * - clocks with the stage's own loads
     - tt_1p20V_27C, ss_1p08V_m40C, ff_1p32V_85C
     - ph2e_lead_ns 0.955, 1.251 and 0.799; gap_min_ns 1.381, 1.733 and 1.244;
       release_after_ph2_out_ns 0.538, 0.744 and 0.440. 57 s at tt.
   * - subadc, no mismatch
     - ss_1p08V_m40C
     - threshold_error_mv 2.5, decision_ns 0.963; 49 s.
   * - testmode, two samples
     - tt_1p20V_27C, ss_1p08V_m40C
     - all four passed (fitted gains 0.969 to 0.997); the output common mode came within 100 uV
       only after 14 to 16 conversions, 125 to 133 s a sample.
   * - stability with C5 and C6 at 10.8 um (reverted)
     - five corners
     - phase margins 66.5 to 72.1 deg and common-mode 68.3 to 80.9 deg at four corners; no
       operating point at ff_1p32V_m40C.

Runs of the booster change
--------------------------

Lone ``signoff sim`` runs and hand runs of ngspice on a run folder's own deck, on the schematic
cells with the extracted array, in the order they were made.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Corner
     - What it showed
   * - testmode, no mismatch, typed start against settled start
     - tt_1p20V_27C
     - with the typed start the output common mode was 110 mV off after the first conversion
       and 0.5 mV off after eleven; with the settled start 0.8 mV after the first, and the
       differential output moved by less than 1 uV from the third. 150 and 140 s.
   * - convert, settled start, no warm-up wait
     - tt_1p20V_27C
     - residue_error_lsb 0.0199, gain_error_pct -0.010, cm_first_mv 601.6; 265 s.
   * - testmode, settled start, 10 samples
     - ss_1p08V_m40C
     - sample 8 still failed (fitted gain 0.920): every unit read 137 to 154 uV low, and its
       differential output moved 204 uV in the last 9 ns of amplify, against 0.3 to 4.1 uV in
       eight other samples and 36 uV in sample 2.
   * - sample 8's deck by hand, booster variants
     - ss_1p08V_m40C
     - movement in the last 9 ns of amplify and GP - FOLDP: 192 uV and 35 mV as drawn; 49 uV
       and 94 mV with 16/0.5 um boosters on 24/1 um loads; 19 uV and 139 mV at 32 um; 10 uV and
       178 mV at 64 um; 20 uV and 95 mV at 16 um with 0.5 um cascodes; 9 uV at 32 um with 0.5 um
       cascodes. Twice the load current alone did not help, and 24 um boosters on 36 um loads
       rang again.
   * - stability, 64 um boosters
     - five corners
     - at ff_1p32V_85C loop gain 55.4 dB and gain error 0.17 %; no operating point at
       ff_1p32V_m40C.
   * - stability, 32 um boosters
     - ss_1p08V_m40C, ff_1p32V_85C
     - ff_1p32V_85C 62.8 deg, 66.3 dB, against 66.1 deg and 74.5 dB as drawn; no operating
       point at ff_1p32V_m40C.
   * - stability, 16 um boosters and 0.5 um cascodes, rshunt
     - five corners
     - phase margins 76.5 to 80.5 deg, common-mode 81.0 to 86.2 deg, loop gain 70.5 to 80.4 dB,
       gain error at most 0.030 %. The crossing ff_1p08V_85C gave 75.7 deg with the output common
       mode 9.6 mV low; at ss_1p32V_m40C the operating point converged with it 10.2 mV high, so
       the bench gave no figure.
   * - stability and noise from the settled start, six cycles
     - five corners; noise at its three
     - stability at tt_1p20V_27C and ff_1p32V_m40C and noise at ff_1p32V_85C gave the figures of
       the eleven-cycle runs within 0.01 deg and 0.01 uV; with three cycles the ff_1p32V_m40C
       output common mode was 1.5 mV from settled (610.1 mV against 608.5 mV at eleven cycles
       and 608.9 mV at six) and over the bench's 10 mV. Noise 147.6 to 168.8 uV at its three corners.
   * - testmode, resized boosters, 10 samples
     - ss_1p08V_m40C, ff_1p32V_85C
     - at ss_1p08V_m40C all passed (fitted gains 0.987 to 1.000, agreement at most 0.0010 LSB;
       sample 8 now moves 26 uV in the last 9 ns). At ff_1p32V_85C sample 4 stopped with a step
       too small on VDD until the supply's source was 1 ohm; then all passed (fitted gains 0.989
       to 0.994, agreement at most 0.00089 LSB).
   * - convert and aperture, resized boosters
     - ss_1p08V_m40C, ff_1p32V_m40C, ff_1p32V_85C
     - residue_error_lsb 0.030, 0.027 and 0.052; held_vs_output_lsb 0.0052, 0.0135 and 0.0111;
       aperture range_margin_mv 26.05 at ff_1p32V_85C, as before.

Runs of the switched-capacitor comparator (not landed)
------------------------------------------------------

Lone ``signoff sim`` runs of the third attempt at the comparator common mode, in a work tree of
its own; the design did not land (doc/failures.rst). Schematic cells, with the extracted array in
convert and aperture. CPU seconds from ``time``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Corner
     - What it showed
   * - subadc as drawn, input common mode 0.57 V
     - ss_1p08V_m40C
     - threshold error 14.5 mV (comparators 1 and 14 at -420.75 and 419.75 mV); 47 s.
   * - subadc, no mismatch, input common mode 0.57, 0.60 and 0.63 V
     - ss_1p08V_m40C
     - 2.5 mV at all three, comparators 1 and 14 at -404.75 and 403.75 mV at all three;
       decision 0.917 to 0.931 ns; 639 to 789 s a run.
   * - subadc, no mismatch
     - tt_1p20V_27C
     - 1.5 mV, decision 0.636 ns; 640 s.
   * - subadc, mismatch
     - ss_1p08V_m40C (3 samples), ff_1p32V_85C (2 samples)
     - 5.5 to 7.5 mV and 7.5 to 9.5 mV; decision up to 1.139 ns; 2,191 and 1,464 s.
   * - aperture, transmission-gate input switches
     - ss_1p08V_m40C
     - range_margin_mv 21.75, against 25.75; the plates lagged VIN by about 0.5 ns.
   * - aperture, bootstrapped input switches
     - ss_1p08V_m40C, ff_1p32V_85C
     - range_margin_mv 28.90 and 28.80.
   * - convert, clocks
     - tt_1p20V_27C
     - all rows met: residue_error_lsb 0.0149, held_vs_output_lsb 0.0082; ph2e lead 0.977 ns,
       gap 1.352 ns, next-stage release 0.548 ns.
   * - review's own decks (copies of subadc with other input histories)
     - ss_1p08V_m40C, ff_1p32V_85C
     - at ss_1p08V_m40C the gate difference at the latch edge with the input on a threshold was
       -8.60 mV after a +0.5 V sample against -1.6 mV after the same input (comparator 1), and
       +8.41 against +1.81 mV (comparator 14); no history effect at ff_1p32V_85C.

Runs of the aperture search
---------------------------

The aperture bench now places each code change by a search in one transient (benches/aperture.sp
and benches/aperture_search.sv). Each probe is a full-scale sine at fs/2 that passes comparator 8
(+1/32 V) or comparator 1 (-13/32 V), rising or falling, at the sampling edge, at an input common
mode of 0.57, 0.60 or 0.63 V. The search reads the probed comparator's decision in the amplify
phase and sets the next probe's phase, and the post script brackets each change between the
array's samples, read back from the held residue, of the nearest probes decided below and above.
Every run below is one ``signoff sim`` of aperture, on the schematic cells with the extracted
array and no mismatch, in the work tree of this change. CPU seconds are user time from ``time``,
with two runs side by side and other work on the machine.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Corner
     - What it showed
   * - aperture as it was (20 conversions, 4.8 mV steps)
     - ff_1p32V_85C
     - range_margin_mv 28.46, rising error 2.79 mV, falling -0.39 mV; 207 s.
   * - aperture, first search, strobed by a delay inside the search
     - ff_1p32V_85C, ss_1p08V_m40C
     - no figure: ngspice logged a time reversal of Icarus 7 and 53 times (doc/failures.rst);
       the searches themselves closed; 57 and 74 conversions, 525 and 581 s.
   * - aperture, strobed by a bench edge, resolution 0.44 mV
     - ff_1p32V_85C, ss_1p08V_m40C
     - no time reversal; resolution_mv 0.491 and 0.525, over the 0.5 mV aimed at, so the search
       now closes at 0.38 mV; 49 and 54 probes, 395 and 433 s.
   * - aperture, resolution 0.38 mV (commit 81e90ab)
     - ff_1p32V_85C, ss_1p08V_m40C
     - range_margin_mv 23.68 and 14.56 against 25.75, redundancy_sum_mv 34.10 and 43.03 against
       31.25, both missed; resolution_mv 0.440 and 0.476; 50 and 53 probes, 424 and 429 s.

The offset term of the sum is the limit of the new row stage_offset, the test mode's offset
reading (every unit at VCM) held within 7 mV as its mean plus and minus three sigma over the
testmode bench's ten samples. ``signoff sim signoff/stage.toml testmode --corner tt_1p20V_27C
--samples 10 -j 2`` on this work tree read offsets of -2.50 to 2.52 mV, a mean of -0.58 mV and a
sigma of 1.54 mV, so -5.20 and 4.04 mV, and met testmode (0.0020 LSB) and testmode_gain (0.9937
to 1.0086) as before; 868 s for the ten samples. The row holds at tt_1p20V_27C only, as the
testmode bench runs there, while the sum is taken at ss_1p08V_m40C and ff_1p32V_85C.

The code changes of the last run, as the error of the array's sample at the change from the
threshold (the middle of its interval):

.. list-table::
   :header-rows: 1

   * - Comparator, direction
     - ff, 0.57 V (mV)
     - ff, 0.60 V (mV)
     - ff, 0.63 V (mV)
     - ss, 0.57 V (mV)
     - ss, 0.60 V (mV)
     - ss, 0.63 V (mV)
   * - 8, rising
     - 3.20
     - 2.64
     - 2.43
     - 3.43
     - 2.50
     - 1.88
   * - 8, falling
     - -3.78
     - -3.67
     - -4.03
     - -2.65
     - -2.63
     - -3.00
   * - 1, rising
     - 1.04
     - 4.40
     - 7.37
     - -12.68
     - 3.37
     - 12.72
   * - 1, falling
     - -3.47
     - 0.20
     - 3.12
     - -16.49
     - -0.46
     - 9.02

Half the sum of a comparator's rising and falling errors is its static part, the threshold
error that does not depend on the input's direction, and half their difference is the aperture
part. Each is given as its larger magnitude over the interval that the resolution leaves:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_1p32V_85C
     - ss_1p08V_m40C
   * - static part, comparator 1 at 0.57 / 0.60 / 0.63 V (mV)
     - -1.41 / 2.45 / 5.44
     - -14.79 / 1.65 / 11.08
   * - static part, comparator 8 at 0.57 / 0.60 / 0.63 V (mV)
     - -0.46 / -0.67 / -1.01
     - 0.59 / -0.28 / -0.76
   * - aperture part, largest (mV)
     - 3.65 (comparator 8, 0.57 V)
     - 3.24 (comparator 8, 0.57 V)
   * - aperture as time, largest (ps)
     - 268
     - 246
   * - array's sample behind the source at the sampling edge (ps)
     - 216
     - 361
   * - LAT rising ahead of the sampling edge (ps)
     - 22
     - 52
   * - longest decision of a probe, LAT to its output (ns)
     - 0.62
     - 1.05
   * - redundancy sum, subadc_budget + static + aperture + stage_offset (mV)
     - 18 + 5.44 + 3.65 + 7 = 34.10
     - 18 + 14.79 + 3.24 + 7 = 43.03

The aperture part stays within the 5.5 mV of its budget at both corners: the comparators take the
input 0.17 to 0.27 ns ahead of the array, against 0.35 ns. The margin is lost to the outer
comparator's static error and its dependence on the input common mode, which the comparator's
design review found in the sub-ADC bench (14.5 mV at 0.57 V at ss_1p08V_m40C there, 14.6 mV here).
At ff_1p32V_85C the outer comparator's static error is 2.3 mV at 0.60 V and 5.2 mV at 0.63 V.
Neither the decision time nor LAT's lead moves a change between rising and falling inputs, so
neither takes any of the static part. With the static parts of 0.60 V at every common mode the
sum would be 31.1 mV at ff_1p32V_85C and 29.9 mV at ss_1p08V_m40C; it is conservative, because
the subadc_budget limit already holds each comparator's systematic error at 0.60 V, which the
measured static part counts again.

The search's cost is set by its conversions, about 8.3 CPU-s each here. The two corners took
853 s against 320 s before. Comparator 8 at 0.57 and 0.63 V took 13 and 14 probes (about
110 s a corner) and moved its static part by at most 0.5 mV; comparator 1 at 0.57 and 0.63 V
took 16 and 24 probes, the most where its threshold moves furthest. Each halving of the
resolution costs about one probe a class, 12 conversions or about 100 s a corner.

Runs of the sub-ADC's neighbourhood and the fourth comparator attempt
---------------------------------------------------------------------

Hand runs of ngspice on a copy of the subadc run folder's deck (commit 8088085, schematic cells,
tt_1p20V_27C, mismatch sample 1, six decks side by side), for the cost of a cycle on the real
neighbours. User CPU seconds from ``time``. A cycle is one latch decision.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14 22

   * - Deck
     - Cycles
     - CPU-s
     - CPU-s a cycle
   * - the subadc deck's first pass: bench latch driver at 10 ns, typed loads
     - 15
     - 6.9
     - 0.45
   * - clock generator at 100 ns, idle amplifier on the bias block, seven unit logics on the
       outputs, supplies through 1 and 0.1 ohm, maximum step 2 ns
     - 6
     - 38.1
     - 6.3
   * - the same without the unit logic
     - 6
     - 19.7
     - 3.3
   * - the same without the unit logic and the amplifier
     - 6
     - 18.4
     - 3.1
   * - the whole neighbourhood with the clock at 20 ns
     - 30
     - 148.0
     - 4.9
   * - the whole neighbourhood with ``trtol=30`` (decisions not compared)
     - 6
     - 9.8
     - 1.6

Work on branches, not landed in this commit:

- Branch sab searches all three common modes in one run on the bias block with the real
  amplifier and the supplies through their source impedances, and measures the taps. Of the thirty
  runs of its run folder on the present comparator (commit e3061e2), the 23 that had finished
  when the folder was read gave a worst threshold error
  of 7.6 to 15.6 mV at tt_1p20V_27C and 13.5 to 20.5 mV at ss_1p08V_m40C (two of nine samples past
  18 mV, at 0.57 and 0.63 V), tap errors at the latch edge of 0.76 to 1.32 mV at those corners and
  2.93 mV in the first sample at ff_1p32V_85C; the branch's own runs cost 86 to 117 CPU-s a run. One sample at ss_1p08V_m40C stopped on a
  failed measure, which the branch has still to list or mend.
- Branch cmp holds the fourth comparator attempt. Hand runs of the old six-pass search with the
  input common mode set by hand gave, without mismatch, 2.5, 2.5 and 1.5 mV at 0.57, 0.60 and
  0.63 V at ss_1p08V_m40C (decisions 3.14 to 3.32 ns), 2.5 mV at each at ff_1p32V_85C (1.92 to
  1.97 ns) and 2.5, 2.5 and 1.5 mV at tt_1p20V_27C (2.25 to 2.33 ns). Its review's runs are in
  the design review (findings 36 to 38).

Runs of the sub-ADC bench over the common-mode range
----------------------------------------------------

Lone ``signoff sim`` runs and one hand run of ngspice on a run folder's deck, in a work tree of
their own, on the schematic cells (the sub-ADC benches hold no array). The machine was shared with
other runs, which stretched the run folders' spans by up to 2.5 times, so the CPU figures below
are ngspice's own transient analysis time where they are marked so; a hand run of one deck took
116 s of user time against 111 s of transient analysis. A cycle is one decision of one comparator.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Bench
     - Corner
     - What it showed
   * - subadc as it was (0.60 V only, 6 passes of 15 cycles)
     - tt_1p20V_27C
     - threshold error 2.5 mV, decision 0.600 ns; 42 s span.
   * - search at 0.57, 0.60 and 0.63 V, one transient a pass, input steps 2.5 ns before the
       latch edge, bias block with the amplifier and the supply impedances
     - tt_1p20V_27C
     - 158 cycles in 10 passes. Comparator 1 at -404.25, -410.25 and -398.25 mV (0.60, 0.57
       and 0.63 V), comparator 14 at 403.25, 409.25 and 399.25 mV; taps up to 1.77 mV off at
       the latch edge; 114 s span. With ``trtol=30``, 8,199 time points against 11,598 and
       thresholds up to 5 mV apart, partly from the other order of the trials.
   * - the same with the clock generator at 10 ns, the amplifier on its phases and the unit
       logic
     - tt_1p20V_27C
     - first pass of 14 cycles: 2,744 time points and 80.9 s of transient analysis, 5.8 s a
       cycle against 0.69 s without the clock generator and the unit logic; stopped after the
       second pass.
   * - step control, input steps 1 ns into the reset phase, brackets of 0.25 mV
     - tt_1p20V_27C
     - against ``reltol=1e-4 trtol=1`` (72,895 time points, 495 s span): the default gear
       tolerances within 0.50 mV at all 42 thresholds (mean -0.16 mV, 20,119 points, 160 s);
       ``trtol=15`` 0.75 mV, one beyond 0.5 mV (16,709 points, 138 s); ``trtol=30`` 1.25 mV,
       six beyond 0.5 mV and three undecided (14,523 points, 118 s); trapezoidal integration
       0.25 mV, mean 0.00 mV (15,713 points, 128 s).
   * - one transient a pass, two mismatch samples
     - ss_1p08V_m40C, ff_1p32V_85C
     - 212 and 240 cycles, 104 and 117 s of transient analysis at ss; 170 and 178 cycles, 86
       and 90 s at ff.
   * - one transient for the whole search, trapezoidal integration, two mismatch samples
     - ss_1p08V_m40C, ff_1p32V_85C
     - sample 2 at ss stopped with a step too small on VDD at 876 ns, and both samples did with
       ``xmu=0.4``; at ff 164 and 176 cycles, 76 and 82 s of transient analysis.
   * - subadc, mismatch sample 3 by hand
     - tt_1p20V_27C
     - with ``abstol=1e-10`` a step too small on VDD at 1.24 us in ``signoff sim``; by hand with
       ``abstol=1e-9``, 182 cycles in 12 rounds, threshold error 11.1 mV, 116 s user time.
   * - subadc with 1 ns steps, 10 samples at each of its three corners (commit e3061e2)
     - tt_1p20V_27C, ss_1p08V_m40C, ff_1p32V_85C
     - threshold error 7.6 to 15.6 mV at tt, 13.5 to 20.5 mV at ss (samples 7 and 8 past 18 mV)
       and 6.8 to 14.8 mV at ff; taps 1.00 to 1.32, 0.76 to 1.18 and 2.27 to 3.26 mV off at the
       latch edge; 164 to 222 cycles; 3,157 s of transient analysis for the 30 runs. Sample 5 at
       ss stopped with a step too small on VDD at 1.216 us, at the first latch edge after a stop
       of the search, as had sample 3 at tt with ``abstol=1e-10``; by hand with 0.5 ns steps it
       ran (threshold error 14.5 mV, 206 cycles, 130 s user time).
   * - subadc_neighbours (0.2 ns steps, 20 ns cycles)
     - ff_1p32V_m40C
     - stopped with a step too small on VDD at 392 ns, with ``abstol=1e-10``; not rerun.

``make subadc-neighbours`` on commit e3061e2 (subadc with 1 ns steps, subadc_neighbours with
``abstol=1e-10``), without mismatch. Both decks ran the same search, so each threshold is a 1 mV
bracket's midpoint, and two decks that differ by less than a bracket can read one bracket apart.
At the four corners that both finished, every one of the 168 thresholds of the neighbour deck lay
within one bracket of subadc's, 51 of them one bracket apart (19 at tt, most with the neighbour
deck's outer thresholds 1 mV nearer zero), and the worst error was the same. Figures as
subadc / subadc_neighbours:

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold error (mV)
     - Common-mode shift (mV)
     - Slowest decision (ns)
     - Taps at the latch edge (mV)
     - Thresholds one bracket apart
     - Transient analysis (s)
   * - tt_1p20V_27C
     - 6.62 / 6.62
     - 7 / 6
     - 0.39 / 0.77
     - 0.95 / 0.69
     - 19 of 42
     - 83 / 837
   * - ss_1p08V_m40C
     - 14.51 / 14.51
     - 17 / 16
     - 0.98 / 1.05
     - 0.61 / 0.52
     - 11 of 42
     - 122 / 960
   * - ss_1p08V_85C
     - 7.48 / 7.48
     - 7 / 8
     - 0.74 / 1.40
     - 1.06 / 0.80
     - 14 of 42
     - 77 / 858
   * - ff_1p32V_m40C
     - 5.78 / none
     - 5 / none
     - 0.25 / none
     - 1.32 / none
     - none
     - 88 / stopped
   * - ff_1p32V_85C
     - 6.77 / 6.77
     - 5 / 5
     - 0.62 / 0.59
     - 2.18 / 2.08
     - 7 of 42
     - 76 / 760

The slowest decision is that of the trial nearest a threshold, so it moves with the search's
trials as well as with the load of the unit logic.

Sub-ADC search within CI's time
-------------------------------

``signoff sim signoff/stage.toml subadc`` and copies of its run folders' decks, on the schematic
cells, with signoff's fixed seeds (samples 1 to 10). The slow and fast corners ran with
``--at cm_low=0.57 --at cm_high=0.63``, as their rows ask, and the typical corner at the deck's
default of 0.60 V only. A cycle is one decision of one comparator. Only the first runs below
had the machine to themselves. The others shared it with up to nine ngspice runs of other
branches on eight cores, which stretched ngspice's own transient analysis time to about 1 CPU-s
a cycle and the run folders' spans further still, so CI's cost is estimated from the cycles at
the idle rate.

Before the change, on commit 5b40e98 with the deck as it was (three common modes at every
corner, steps of 0.5 ns, no mismatch, idle machine):

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold error (mV)
     - Cycles
     - Rounds
     - Transient analysis (s)
     - CPU-s a cycle
   * - tt_1p20V_27C
     - 6.62
     - 144
     - 10
     - 81.9
     - 0.57
   * - ss_1p08V_m40C
     - 14.51
     - 172
     - 12
     - 93.4
     - 0.54
   * - ff_1p32V_85C
     - 5.77
     - 130
     - 10
     - 73.1
     - 0.56

Step control on the search of commit a62093f, three common modes at every corner, brackets of
0.25 mV, no mismatch. Tight means ``reltol=1e-4 trtol=1``. The default is the deck's
``reltol=1e-3`` with ``abstol=1e-9`` and steps of up to 0.5 ns, and the last column is the deck
of commit b40c2df (``abstol=1e-8``, steps of up to 0.25 ns). Each entry is the largest difference
from the tight run over the 42 thresholds of that corner, with the mean difference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Default against tight (mV)
     - Trapezoidal against tight (mV)
     - b40c2df against tight (mV)
     - Tap error, tight / default / trapezoidal / b40c2df (mV)
   * - tt_1p20V_27C
     - 0.25, mean 0.01
     - 0.25, mean 0.05
     - 0.25, mean 0.04
     - 0.88 / 1.09 / 1.28 / 1.09
   * - ss_1p08V_m40C
     - 0.50, mean -0.04
     - 0.75 (comparator 12 at 0.63 V), mean 0.03
     - 0.75 (comparator 12 at 0.63 V), mean 0.04
     - 0.65 / 1.19 / 0.82 / 0.84
   * - ff_1p32V_85C
     - 0.75 (comparator 14 at 0.57 V), mean 0.00
     - 0.50, mean 0.01
     - 0.50, mean 0.01
     - 2.35 / 2.70 / 2.43 / 2.62

Each of the three settings thus read one threshold of 126 at 0.75 mV from the tight one, so
brackets of 0.25 mV cannot show any of them within 0.5 mV everywhere. The tight, default and
trapezoidal runs ran side by side and took 392 to 478, 122 to 147 and 97 to 111 s of transient
analysis a corner. The deck keeps gear. On 60 cycles of the search at ss_1p08V_m40C without
mismatch (copies of one deck run side by side), steps of 1 ns cut the time points by 10 % and
the time by nothing, ``vntol=1e-5`` and ``1e-4`` saved 4 and 8 %, a 6 ns cycle saved 5 %, and
trapezoidal integration saved 27 %.

Mismatch runs, 10 samples a corner. The first set ran the deck of commit a62093f, which the
branch keeps (steps of up to 0.5 ns, ``abstol=1e-9``). It stopped in sample 10 at ss_1p08V_m40C
with a step too small on VDD after 142 cycles, and its other 29 runs gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold error at 0.60 / 0.57 / 0.63 V (mV)
     - Decision (ns)
     - Tap error (mV)
     - Cycles a run
     - Cycles in all
   * - tt_1p20V_27C
     - 4.61 to 10.37 / - / -
     - 0.41 to 0.44
     - 0.61 to 0.95
     - 50 to 68
     - 590
   * - ss_1p08V_m40C
     - 4.89 to 10.34 / 12.52 to 20.52 / 11.48 to 20.48
     - 0.87 to 1.10
     - 0.84 to 1.18
     - 148 to 186
     - 1,502 (9 runs)
   * - ff_1p32V_85C
     - 5.86 to 10.76 / 4.22 to 10.49 / 6.76 to 14.76
     - 0.47 to 0.67
     - 2.21 to 3.35
     - 132 to 160
     - 1,490

The two later sets tried to mend the stop (design failures, step too small on VDD at the end of a
latch decision). Commit 3772fc0 (steps of up to 0.25 ns) stopped in sample 2 at ss_1p08V_m40C and
was not finished. Commit b40c2df (0.25 ns and ``abstol=1e-8``) ran all ten samples at typical
(threshold error 4.36 to 10.37 mV, taps 0.59 to 1.01 mV, sample 9 past 1 mV) and at
ff_1p32V_85C (6.76 to 14.76 mV, taps 2.00 to 3.27 mV, 134 to 160 cycles), and stopped in
samples 9 and 10 at ss_1p08V_m40C.

The 30 runs of the kept deck come to about 3,750 cycles (the 29 above and about 160 for the
stopped sample), against about 5,700 before. At the idle rate of 0.55 CPU-s a cycle that is about
2,050 CPU-s, against 3,157 before and the 1,500 that CI leaves the sub-ADC. Under the shared load
the first set's transient analysis time summed to 581 s at typical, 1,462 s for the nine finished
runs at ss_1p08V_m40C and 1,427 s at ff_1p32V_85C, and its run folders' spans to 1,187, 1,538 and
1,493 s.


Runs of the ladder taps' recovery from kickback
-----------------------------------------------

Lone ``signoff sim`` runs of the subadc bench in a work tree of its own, on the schematic cells
(the sub-ADC benches hold no array), and hand runs of ngspice on copies of a run folder's deck,
the first six of them also saving the comparators' inner nodes and writing the waveforms. Seed 1
draws samples 10001 to 10003; the row's own draw is the default one. The machine was shared with other runs, so the
CPU figures are ngspice's own transient analysis time (hand runs: user time). Tap error is the
deck's tap_error_mv at the latch edge, threshold error its threshold_error_mv, and the ladder
current its ladder_ua.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 11 11 11 11

   * - Ladder (commit)
     - Corner
     - Samples
     - Ladder (uA)
     - Tap error (mV)
     - Threshold error (mV)
     - CPU-s
   * - 18 x 18 um capacitors, 4 x 2.14 um segments (5b40e98)
     - ff_1p32V_85C
     - none
     - 109.0
     - 2.31
     - 5.77
     - 68
   * - the same
     - ff_1p32V_85C
     - 10001 to 10003
     - 108.4
     - 3.39, 2.46, 1.82
     - 7.76, 11.76, 10.05
     - 85, 97, 92
   * - the same
     - ff_1p32V_85C
     - 1 and 2 of the row's ten, then stopped for time
     - 108.5
     - 2.85, 2.41
     - 11.22, 10.22
     - 137, 203
   * - the same
     - tt_1p20V_27C
     - none
     - 99.6
     - 0.91
     - 6.62
     - 145
   * - the same
     - ss_1p08V_m40C
     - none
     - 91.7
     - 0.56
     - 14.51
     - 175
   * - first attempt, 36 x 36 um capacitors (a844dd0)
     - ff_1p32V_85C
     - none
     - 109.0
     - 0.86
     - 5.77
     - 85
   * - the same
     - ff_1p32V_85C
     - 10001 to 10003
     - 108.4
     - 1.07, 0.99, 0.98
     - 6.76, 10.76, 11.05
     - 91, 96, 89
   * - second attempt, 36 x 36 um capacitors, 8 x 2.14 um segments (0e747a8)
     - ff_1p32V_85C
     - none
     - 216.7
     - 0.66
     - 7.52
     - 108
   * - the same
     - ff_1p32V_85C
     - 10001 to 10003
     - 215.9
     - 0.91, 0.63, 0.64
     - 9.51, 13.51, 10.51
     - 115, 124, 110
   * - the same
     - tt_1p20V_27C
     - none
     - 198.2
     - 0.23
     - 8.22
     - 104
   * - the same
     - ss_1p08V_m40C
     - none
     - 182.6
     - 0.16
     - 13.03
     - 132
   * - third attempt, 54 x 54 um capacitors, 4 x 2.14 um segments (de33ed4)
     - ff_1p32V_85C
     - none
     - 109.0
     - 0.52
     - 4.77
     - 112
   * - the same
     - ff_1p32V_85C
     - the row's ten
     - 108.4 to 108.6
     - 0.52 to 0.69 (sample 10)
     - 5.86 to 13.76 (sample 8)
     - 1,452 (111 to 181 a run)
   * - the same
     - tt_1p20V_27C
     - none
     - 99.6
     - 0.41
     - 6.62
     - 105
   * - the same
     - tt_1p20V_27C
     - the row's ten
     - 99.1 to 99.3
     - 0.48 to 0.69 (sample 10)
     - 7.88 to 15.61 (sample 8)
     - 1,445 (116 to 186 a run)
   * - the same
     - ss_1p08V_m40C
     - none
     - 91.7
     - 0.22
     - 14.51
     - 120
   * - the same
     - ss_1p08V_m40C
     - the row's ten
     - 91.2 to 91.4
     - 0.38 to 0.54 over nine; sample 9 stopped at 206 ns
     - 13.52 to 20.52 over nine (samples 7 and 8 past 18)
     - 1,577 (21 to 207 a run)

Hand runs on copies of a run folder's deck, the ladder changed in the copy's cells (figures as
above, CPU as user time), at ff_1p32V_85C on the deck of commit 5b40e98 unless named:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Ladder
     - Tap error (mV)
     - Threshold error (mV)
     - CPU-s
   * - as committed, inner nodes saved (the same figures as the lone run)
     - 2.31
     - 5.77
     - 76
   * - no tap capacitors
     - 6.41
     - 5.77
     - 76
   * - 8 x 2.14 um segments, 18 x 18 um capacitors (217 uA)
     - 1.90
     - 7.52
     - 76
   * - 36 x 36 um capacitors
     - 0.86
     - 5.77
     - 91
   * - 54 x 54 um capacitors
     - 0.52
     - 4.77
     - 91
   * - 8 x 2.14 um segments, 36 x 36 um capacitors
     - 0.66
     - 7.52
     - 89
   * - 54 x 54 um capacitors, mismatch sample 10001
     - 0.59
     - 6.76
     - 98
   * - 18 x 18 um capacitors, the deck of ss_1p08V_m40C sample 9 of the row's draw (de33ed4)
     - 1.16
     - 16.52
     - 160
   * - 54 x 54 um capacitors, the same deck with its largest step at 0.25 ns
     - stopped at 1.406 us, step too small on VDD
     - none
     - 111

On commit de33ed4 the row's ten samples met ladder_tap_error at ff_1p32V_85C (0.685 mV at
sample 10, against 1 mV) and at tt_1p20V_27C (0.694 mV at sample 10), and met subadc_threshold
and subadc_budget there (13.76 and 15.61 mV, samples 8). At ss_1p08V_m40C sample 9 stopped, so
all three rows failed there; over the nine other samples the taps were within 0.54 mV and the
threshold error reached 20.52 mV (samples 7 and 8 past subadc_budget's 18 mV, as on the
comparator's earlier runs of branch sab).

In the first hand run, the waveforms of the worst cycle (106, the input from -92 to +339 mV at
0.63 V) showed the taps kicked up by about 11 mV when LAT fell, falling to -2 mV within 3 ns of
the input step and holding there until the edge, and 0.35 mV more in the last 50 ps before LAT's
mid-swing. Over all cycles the middle taps sat 1.0 to 1.1 mV low at the edge on average and the
end taps 0.6 to 0.8 mV, and every tap's time average matched its quiet value within 0.01 mV. The
reference pins moved by 0.02 mV at most at the edges.

Runs of the fifth comparator attempt (branch c5, not landed)
-----------------------------------------------------------

Each run below was one ``signoff sim`` of one bench, ``-j 1``, in the work tree of branch c5,
with its run folder under /tmp. All are schematic simulations (the array in convert is the
extracted one). CPU seconds are the span from run.sp to the newest log of the run's folder, or
ngspice's transient analysis time where a mismatch draw waited for the one before it. The present
comparator ran on commit 5b40e98, the sampled comparator's first sizes (4/0.5 um pair, 5.5 um
plates) on commit 01dacaf, and its present sizes (8/0.5 um pair, 8 um plates) on commit c754e06.

.. list-table::
   :header-rows: 1
   :widths: 18 20 44 18

   * - Bench
     - Corner, samples, seed
     - Figures
     - CPU seconds
   * - subadc, present comparator
     - tt_1p20V_27C, no mismatch
     - threshold_error_mv 6.62 (2.62 at 0.60 V, 4.38 at 0.57 V, 6.62 at 0.63 V), cm_shift_mv
       7, decision_ns 0.399, tap_error_mv 0.91 at the latch edge, 144 cycles
     - 78.3
   * - subadc, first sizes
     - tt_1p20V_27C, no mismatch
     - threshold_error_mv 5.82 at all three common modes, cm_shift_mv 1, decision_ns 0.426,
       tap_error_mv 8.13 at the gates' release, 118 cycles
     - 351.4
   * - subadc, first sizes
     - ss_1p08V_m40C, no mismatch
     - threshold_error_mv 8.68 (7.68 at 0.60 and 0.57 V, 8.68 at 0.63 V), cm_shift_mv 1,
       decision_ns 0.930, tap_error_mv 5.54 at the gates' release, 140 cycles
     - 447.1
   * - subadc, first sizes
     - ff_1p32V_85C, no mismatch
     - threshold_error_mv 4.00 at all three common modes, cm_shift_mv 0, decision_ns 0.475,
       tap_error_mv 10.61 at the gates' release, 104 cycles
     - 307.8
   * - subadc, first sizes
     - ss_1p08V_m40C, 4 samples, seed 1 (draws 10001 to 10004)
     - threshold_error_mv 14.67, 13.41, none and 21.13: draw 10003 stopped with a step too small
       on VDD at 1.216 us, its closed thresholds reaching 18.17 mV; cm_shift_mv 1 in each,
       decision_ns 0.896 to 0.955, tap_error_mv 5.39 to 6.07
     - 445, 410, 325, 375 (transient analysis; the spans also count each draw's wait)
   * - subadc, first sizes
     - ff_1p32V_85C, 4 samples, seed 1
     - threshold_error_mv 15.46, 14.32, 16.32 and 19.15; cm_shift_mv 1 in each, decision_ns
       0.493 to 0.712, tap_error_mv 9.67 to 11.08
     - 372, 466, 486, 383
   * - convert, first sizes
     - tt_1p20V_27C, no mismatch
     - output_error_lsb 0, residue_error_lsb 0.0138, end_of_amplify (held_vs_output_lsb)
       0.0066, release_after_load_ns 0.390, power_mw 1.952; every row of the bench met
     - 596.4
   * - subadc
     - tt_1p20V_27C, no mismatch
     - threshold_error_mv 4.82 at all three common modes, cm_shift_mv 1, decision_ns 0.410,
       tap_error_mv 6.54 at the gates' release, 116 cycles
     - 298.8
   * - subadc
     - ss_1p08V_m40C, no mismatch
     - threshold_error_mv 7.68 (6.68 at 0.60 and 0.57 V, 7.68 at 0.63 V), cm_shift_mv 1,
       decision_ns 0.891, tap_error_mv 4.69 at the gates' release, 144 cycles
     - 395.1
   * - subadc
     - ff_1p32V_85C, no mismatch
     - threshold_error_mv 3.69 (3.00 at 0.57 V), cm_shift_mv 1, decision_ns 0.513,
       tap_error_mv 7.74 at the gates' release, 102 cycles
     - 268.8
   * - subadc
     - ss_1p08V_m40C, 4 samples, seed 1
     - threshold_error_mv 9.90, 11.67 and 20.16; draw 10004 ended after two rounds of its
       search with no figure, because a kill command run for the main tree's own subadc runs
       matched its process by name; cm_shift_mv 1 to 2,
       decision_ns 0.874 to 1.037, tap_error_mv 4.82 to 5.28
     - 375, 342, 303 (transient analysis)
   * - subadc
     - ff_1p32V_85C, 4 samples, seed 1
     - threshold_error_mv 7.99, 7.93, 16.37 and 12.07; cm_shift_mv 0 to 1, decision_ns 0.502
       to 0.629, tap_error_mv 8.64 to 9.63
     - 356, 339, 298, 270 (transient analysis)
   * - convert
     - tt_1p20V_27C, no mismatch
     - output_error_lsb 0, residue_error_lsb 0.0153, end_of_amplify (held_vs_output_lsb)
       0.0066, release_after_load_ns 0.390, power_mw 1.963; every row of the bench met
     - 486.1

A subadc run of the sampled comparator costs 2.5 to 2.7 CPU-s a cycle at its present sizes (2.9
to 3.2 at its first sizes) against 0.54 for the present comparator: about 190 time points a cycle
against 85, because the hold's three switch edges follow each edge of LAT, and 13 to 15 ms a
time point against 6, with 26 devices a comparator against 21 and more Newton iterations a
point.

Hand runs of the sub-ADC in the subadc bench's surroundings (bias block on the amplifier, supplies
and references through their source impedances, the bench's latch driver at 10 ns) gave the
figures below, on the design of commit c754e06 without mismatch, except the phase instants, which
were taken on commit 01dacaf with the same switches and phase cell. They are ngspice decks
outside signoff, not rows. The first sizes had a plates' share of 0.64 and 0.57 and a gain from
the input to the latch's inputs of 2.20 and 2.06 at the same corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - plates' share of the input at the gates (comparator 7, 31 mV from its threshold)
     - 0.68
     - 0.63
   * - preamplifier gain, gates to DL and DR
     - 4.21
     - 4.35
   * - gain from the input to the latch's inputs
     - 2.87
     - 2.73
   * - gate difference left by a full-scale previous sample (+0.5 V against -0.5 V), comparators
       1, 7 and 14; at ff comparator 1's figure includes a drift of 0.29 mV over four cycles
     - 0.04, 0.25, 0.07 mV
     - 0.29, 0.13, 0.03 mV
   * - highest gate at a full-scale input; largest gate-source and gate-drain voltage
     - 1.075 V; 0.57 and 0.54 V
     - 1.017 V; 0.64 and 0.60 V
   * - charge drawn from each of VINP and VINN in the nanosecond after LAT rises, at a 0 V and
       a full-scale input; largest difference between the two
     - 7.4 to 7.5 fC; 7.8 to 7.9 fC; 0.07 fC
     - 8.4 to 8.5 fC; 9.2 to 12.9 fC; 3.7 fC
   * - LAT rising to TRK falling, TAP rising and RSTB falling
     - 1.76, 2.32, 2.56 ns
     - 1.01, 1.28, 1.38 ns
   * - LAT falling to RSTB at a tenth of DVDD (the gates' release)
     - 1.60 ns
     - 1.10 ns

At ss_1p08V_m40C the gate equalizer (4/0.13 um PMOS) has 6.4 kohm at the gates' common level of
0.65 V, the input switch (2/0.5 um NMOS with 4/0.13 um PMOS) 8.5 kohm at its worst (0.60 V) and
the tap switch 4.1 kohm there, from a DC sweep of the devices alone.

A hand run at ff_1p32V_85C with the kit's mismatch models (seed 10002, one draw) placed each
comparator's static threshold from DL - DR at 20 mV either side of its nominal value, which
leaves out the latch and the decision's dynamics. The present sizes (4/0.5 um pair, 5.5 um
plates) gave offsets of 6.4 mV rms over the 14 comparators (worst -14.9 mV, comparator 2) and a
gain of 2.07 from the input to DL and DR; the present 8/0.5 um pair behind 8 um plates gave 4.7 mV rms
(worst -10.0 mV) and 2.75. The first set follows signoff's sample 10002 at that corner
comparator by comparator within about 6 mV.

Runs of the merged sub-ADC search and ladder
--------------------------------------------

Lone ``signoff sim`` runs in the main work tree on commits 3e604b5 and 12f7404, whose circuits and
decks are the same (branches sab and lad merged, the present comparator, 54 x 54 um tap capacitors),
schematic cells. CPU seconds are run-folder spans with six to nine ngspice runs sharing the machine.

.. list-table::
   :header-rows: 1
   :widths: 24 22 40 14

   * - Bench
     - Corner, samples
     - Figures
     - CPU seconds
   * - subadc (sweeps/records.toml), 0.57, 0.60 and 0.63 V
     - the four crossings, no mismatch
     - threshold_error_mv 3.77 (ff_1p08V_85C, 0.60 V), 15.51 (ss_1p32V_m40C, 0.57 V), 16.22
       (ss_bcs_1p08V_m40C, 0.57 V) and 4.48 (ff_wcs_1p32V_85C, 0.63 V), 1.49 to 3.77 at 0.60 V;
       decision_ns 0.40 to 1.065; tap_error_mv 0.49 to 0.58; 114 to 124 cycles
     - 80 to 85 a run
   * - subadc, 0.60 V
     - tt_1p20V_27C, 10 samples
     - threshold_error_mv 4.36 to 11.37; decision_ns 0.411 to 0.443; tap_error_mv 0.36 to 0.61;
       50 to 68 cycles
     - 336
   * - subadc, 0.57, 0.60 and 0.63 V
     - ss_1p08V_m40C, 10 samples
     - threshold_error_mv 14.51 to 20.48 (sample 8, 0.63 V); sample 7 stopped with a step too
       small on VDD at 1.936 us after a singular matrix at a ladder resistor's internal node,
       its thresholds reaching 19.02 mV at 0.57 V; decision_ns 0.895 to 1.111; tap_error_mv 0.32
       to 0.61; 154 to 193 cycles
     - 1027
   * - subadc as above with ``rshunt=1e12``
     - ss_1p08V_m40C, 10 samples
     - sample 5 stopped instead of sample 7, the same message; not kept
     - 1023
   * - subadc, 0.57, 0.60 and 0.63 V
     - ff_1p32V_85C, 10 samples
     - threshold_error_mv 6.76 to 13.76; decision_ns 0.465 to 0.968; tap_error_mv 0.47 to 0.70;
       138 to 172 cycles
     - 895
   * - convert
     - tt_1p20V_27C, no mismatch
     - output_error 0 LSB, residue_error 0.0190 LSB, end_of_amplify 0.0067 LSB,
       release_after_load 0.390 ns, power 1.939 mW; every row met
     - 350

The 30 runs of the sub-ADC's mismatch rows took 2,258 CPU seconds here, against about 1,377 for
the one-common-mode search of the last sign-off run.
