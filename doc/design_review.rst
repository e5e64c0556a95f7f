Design review
=============

The plan of the stage was reviewed before design work by reviewers who had no part in it and
were given only the requirements and the plan. Each finding below is a case that was worked
through by hand and shown to fail. The plan was changed as the fix column says, and the last
column names the bench or run that now covers the case. Benches are the decks in ``benches/``,
run by ``signoff run signoff/stage.toml``; a row named there is a row of that configuration.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A ladder of 50 to 100 uA on the DAC reference pins shrinks the DAC step by 1 to 2 mV,
       an error of opposite sign at the two ends of the code range (0.9 to 1.8 LSB).
     - residue error and function, every corner
     - The ladder has its own pins, VREFP_LADDER and VREFN_LADDER. The DAC references carry
       no DC current.
     - convert prints the residue error of each code (``residue_error_code_*``) and the
       reference span at the unit switches at the end of amplify (``ref_span_min_mv``,
       ``ref_span_max_mv``).
   * - 2
     - With no order at the end of amplify, DAC charge of about 1 fC a unit reaches the load
       while it still tracks, up to 0.9 LSB at D = +-7 at the slow cold corner.
     - residue error and function, some corners
     - ph2e falls at least 0.5 ns before ph2, is exported as PH2E and ends the next stage's
       sample on its top plate. The bench load is the next stage's bottom-plate sampling
       network.
     - convert prints ``held_vs_output_lsb``, the held residue against VOUTP - VOUTN at the
       last instant that the next stage follows the output, and ``release_after_load_ns``,
       the time from the next stage's input switch turning off to the first DAC or feedback
       gate starting to fall. The project rows end_of_amplify (0.05 LSB at ss_1p08V_m40C and
       ff_1p32V_m40C) and release_after_load (0.1 ns, every corner) hold them. clocks prints
       ``ph2e_lead_ns`` and ``release_after_ph2_out_ns`` at every corner (rows release_order
       and next_stage_release). convert also prints ``output_move_before_release_lsb``, the
       output's move between the sample and the first DAC gate, which the next stage's own
       input switch causes once the sample is held.
   * - 3
     - Short-channel mid-rail switches are in weak inversion at ss, 1.08 V and -40 C
       (12 to 45 kohm), which puts a pole near the loop crossover.
     - phase margin and residue error at ss_1p08V_m40C
     - Mid-rail switches use long channels or boosted gates; every switch in the amplify
       loop has R x C of 0.4 ns or less, the feedback switch 3 kohm or less.
     - switches prints the on-resistance of every switch at 0.35, 0.6 and 0.85 V at every
       corner (rows input_switch, reference_switch, cm_switch, feedback_switch,
       topplate_switch); stability runs at every corner.
   * - 4
     - The comparators see the input directly while the array lags it by its RC delays; with
       threshold error and offset the total passes the 31.25 mV redundancy near Nyquist, and
       no DC bench shows it.
     - unseen by any locked row
     - One redundancy budget: 18 mV comparator, 0.35 ns (5.5 mV) aperture, 7 mV offset.
       Top-plate switch sized for 8 C_u R of 0.2 ns.
     - aperture (row aperture_margin at ss_1p08V_m40C and ff_1p32V_85C); testmode prints
       each sample's stage offset (``offset_mv``).
   * - 5
     - In amplify the summing nodes and the CMFB node see only capacitors and gates, so the
       operating point of an ac or noise deck leaves the amplifier at a rail.
     - phase margin and noise figures
     - The amplify-phase bias is held through 1 Tohm paths at values taken from a transient
       of the same deck at the same corner.
     - stability and noise print the bias they ran at and print no figure when a summing node
       is more than 5 mV from VCMI or the output common mode more than 10 mV from VCM.
   * - 6
     - Conversion benches started from an undefined CMFB node and latches need 18 to 42
       cycles to settle.
     - CPU time, testmode readings
     - Conversion benches start in ph1 with .ic on the CMFB node and the latches.
     - convert and testmode print the output common mode of their first and last
       conversions (``cm_first_mv``, ``cm_last_mv``).
   * - 7
     - The CPU budget was too low for two cores.
     - CI time
     - Short sub-ADC search, settled starts, recounted budget.
     - CPU seconds of each bench at typical are recorded in doc/runs.rst.
   * - 8
     - The residue budget lines summed to 0.51 LSB.
     - residue error at ss_1p08V_85C
     - A0 78 dB, GBW 500 MHz typical and 400 MHz slow, PM 60 deg slow, array 0.15 %; the
       budget keeps 0.14 LSB of margin.
     - stability prints the crossover (``crossover_mhz``) and the margin at every corner;
       convert prints the residue error 5 ns before the end of amplify
       (``residue_error_late_lsb``).
   * - 9
     - An undecided comparator sent its unit to a reference.
     - one code of error, inside the redundancy
     - Each comparator has two outputs that split on a decision, and a unit moves only on a
       decision.
     - convert includes an input 0.05 mV above the threshold of comparator 8.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A comparator with 24 mV of error passes the 25 mV row, but with 5.5 mV of aperture
       error and 7 mV of offset it overruns the 31.25 mV redundancy, and sampled rows ran at
       the typical corner only.
     - about 5 LSB near the ends of the range
     - The comparator's share of the redundancy is held as a row of its own.
     - row subadc_budget: threshold error 18 mV or less over 10 mismatch samples at
       tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C.
   * - 2
     - A sequencer that changes TUP and TDN after CLK rises moves the DAC while the residue is
       still tracked.
     - test-mode readings
     - The sequence changes its outputs 2 ns after ph1 starts, when ph2 is off. The sequencer
       itself is not built yet; its rule stands in its pending row.
     - testmode drives the stage in that timing.
   * - 3
     - 16 conversions of a coherent sine at 7/16 fs never sample near a mid-scale threshold at
       full slope, so a 0.9 ns aperture error shows no lost margin.
     - unseen aperture error
     - The sine sits just above fs/2 so that even samples rise through +1/32 V and odd samples
       fall through -1/32 V in steps of about 5 mV; the margin is taken from where the code
       changes.
     - aperture prints ``threshold_rise_error_mv``, ``threshold_fall_error_mv`` and
       ``range_margin_mv`` (row aperture_margin).
   * - 4
     - An unrestricted gain fit over the seven test readings returns -1 for swapped TUP and
       TDN and 0 for a dead test path, both with perfect agreement.
     - inverted or empty unit errors reach the tester
     - The testmode post script stops, with no agreement figure, unless the fitted gain is
       within 5 % of +1.
     - testmode prints ``fit_gain`` (row testmode_gain); tests/test_testmode_post.py covers
       the inverted and the dead path.

Review of the first cut
-----------------------

The first landed design was reviewed by reading its netlists, decks and sign-off waveforms, with a
clean-clone CI run and convert runs at the crossings of the specification's ranges. Each case
below was repaired at its cause, and the last column names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - noise.sp added kT/C from a typed 9 x 125 fF + 260 fF over 8 x 125 fF. At ff_1p32V_85C the
       units are about 113 fF and the 224/0.25 um input pair put about 0.8 pF on each summing
       node, so the real figure was about 220 uV against the 200 uV row.
     - breaks noise at the fast hot corner
     - The units are read from the array's instances in the same run, and the summing node's
       total from an ac charge at the sampling-phase bias in the same run. The input pair is
       96/0.15 um, about 0.24 pF a summing node.
     - noise at tt_1p20V_27C, ss_1p08V_85C and ff_1p32V_85C, all at 85 C (row noise, and the
       project row noise_margin at 180 uV).
   * - 11
     - The residue was 0.55 % short at every code at ff_1p32V_85C, a loop gain of about 45 dB,
       and stability read the loop gain through 10 Mohm holds that loaded it by about 3 dB.
     - residue_error without margin once the array is extracted; 64 x the gain error is DNL at
       every code transition
     - A booster on each NMOS cascode of the folded cascode, with wider sinks. The holds are
       1 ohm and 1 TH in series, so they hold the bias and do not load the loops, and the
       loop gains are read at 1 kHz.
     - stability prints ``loop_gain_db``, ``cm_loop_gain_db`` and ``gain_error_pct`` at every
       corner; convert prints ``gain_error_pct``, a fit of the held residue over the 32 inputs.
   * - 12
     - The comparators evaluated 0.5 to 0.9 ns after the array sampled, 14.3 mV of the 31.25 mV
       redundancy at ss_1p08V_m40C. Delaying the array's edge behind the latch edge had broken
       conversion with an error growing with the code. Rebuilt at tt, that attempt gave -14.0,
       -7.1 and 0 mV at D = +7, +4 and 0: after the latch edge the double-tail input devices
       fell into deep triode and drew their channel charge from VIN (228 fC more from VINP than
       from VINN at +0.45 V) while the array still tracked.
     - breaks conversion near Nyquist
     - Each comparator is a static preamplifier (the same signal and reference pairs on 16 kohm
       rppd loads, gain about 3) and a StrongARM latch on LAT. Its input devices no longer
       draw that charge (1.8 fC), and the preamplifier's lag of 0.37 to 0.50 ns matches the
       array's own, so the array's edges are unchanged. 21 transistors a comparator instead
       of 39; the stage's power at tt rose from 1.26 to 1.95 mW. This change of architecture
       went to one reviewer first (below).
     - aperture at ss_1p08V_m40C and ff_1p32V_85C (row aperture_margin).
   * - 13
     - subadc.sp made VBCMP from an ideal 10 uA source and a diode, where the bias block gives
       6.9 to 18.2 uA, so the tails ran 27 to 73 uA instead of 40.
     - subadc_threshold and subadc_budget described another circuit
     - The bias block drives the sub-ADC in the bench, and the latch clock comes through a copy
       of the clock generator's own latch-clock driver.
     - subadc, 10 mismatch samples at tt_1p20V_27C, ss_1p08V_m40C and ff_1p32V_85C (rows
       subadc_threshold and subadc_budget).
   * - 14
     - amplify.spice drove the switches from ideal pulses and DC levels in place of the clock
       generator and the unit logic, and startup.sp loaded the bias with stand-in devices
       (VBCMP saw 0.4 pF instead of about 6 pF).
     - phase margin, noise and start-up figures of another circuit
     - The amplify-phase assembly is clocked through the clock generator from a CLK source
       with a real edge and source resistance, with the unit logic in the test mode's offset
       reading and the input bootstraps; CLK's dc level is low, so .op, .ac and .noise see ph2.
       Start-up runs the whole stage held in the sampling phase as the bias block's load.
     - stability, noise (they refuse a figure unless ph2 is asserted) and startup, which
       echoes the loads that it ran with.
   * - 15
     - The next stage's 0.13 um transmission gates are near threshold at mid-rail at
       ss_1p08V_m40C, so its bottom plate lags the output by about 1 mV for 15 ns; at
       ff_1p32V_m40C the held value jumps 1.3 mV when PH2E falls.
     - end_of_amplify misses, partly from the bench's own load
     - The load has long-channel input gates like one unit's common-mode switch (10/0.5 um n,
       10/0.3 um p) and a top-plate switch with a half-size dummy. The cause of the miss was
       that lag, and the figure was read when PH2 starts to fall, after the next stage's own
       switches had kicked the output; the next stage's charge stops following the output when
       PH2E falls, so the figure now takes the output just before PH2E starts to fall. The
       release edge waits for the load's own ph2b as well as PH2.
     - convert at ss_1p08V_m40C and ff_1p32V_m40C (row end_of_amplify) and at every corner
       (row release_after_load); tests/test_convert_post.py has a kick after PH2E that must
       not count and a held error that must.
   * - 16
     - The bootstrap's gate node overshoots DVDD by 28 to 48 mV: MTOP's gate X is kicked by
       TRACK at the start of track (1.358 V at ff_1p32V_m40C), and G lags its bottom plate at
       the hold edge (1.129 V across MIN at ss_1p08V_m40C).
     - device reliability
     - A 5 x 5 um cap_cmim holds X; MDIS and MCAS are 12 and 16 um so that G keeps up with the
       bottom plate.
     - switches at every corner, row bootstrap_stress: the largest voltage across a bootstrap
       gate oxide at most 1.01 x DVDD.
   * - 17
     - A conversion deck with other inputs stopped at typical with a step too small on VDD at
       the third clock edge, the input near mid-scale for two cycles.
     - a user's own inputs may not simulate
     - The stage has 4.8 pF of cap_cmim decoupling on VDD and on DVDD, so a clock edge no
       longer draws its charge through the supply's source resistance alone, and every conversion
       deck keeps steps of at most 1 ns at reltol 1e-3, since 2 ns or 1e-2 stopped on VDD at a
       clock edge. The failing deck itself was not kept, so it was not rerun. Test-mode,
       random-input and ramp runs at ff still stopped on VDD about 1.9 ns after a clock edge,
       with or without KLU, while VDD's source was 0.1 ohm (a 0.5 ps time constant with the
       decoupling); at 1 ohm they run. Every conversion deck starts with the common-mode loop
       settled, so no deck depends on a typed start value.
     - random: 24 seeded random inputs, half within 0.3 mV of a threshold, common mode 0.57 to
       0.63 V, two mid-scale cycles first, at tt in CI (rows random_function and
       random_residue_error) and at every corner by ``make random-corners``; test mode at
       ss_1p08V_m40C and ff_1p32V_85C by ``make mismatch-extremes`` (doc/runs.rst).
   * - 18
     - CI took 12,100 CPU-seconds, over 100 minutes on a 2-core machine before the extracted
       array and the random-input run.
     - submissions may stop landing
     - Every conversion, stability and noise deck starts with the common-mode loop at its
       settled charge (bench switches that hold CMFB at the replica node and the outputs at VCM
       until 0.1 ns), so test mode waits two conversions instead of ten and stability and noise
       run six cycles instead of eleven. The decks use KLU, and test mode runs at reltol 1e-3
       (the unit errors of one sample moved by about 1 uV against 1e-4). The comparator has 21
       transistors instead of 39, and start-up takes 100 ns steps on its slow ramp. No row lost
       a corner, sample or input. The last clean-clone run used 5,488 CPU seconds in all
       (5,472 in its benches), against 7,686 in the previous session's.
     - CPU seconds of each bench in the last sign-off run, in doc/runs.rst.
   * - 19
     - residue_error, dnl and testmode are specified with the extracted array, and the README
       marked them met on the schematic.
     - misleading results table
     - The array is drawn and extracted, and every bench of the stage simulates it; the README
       says which figures come from the extracted array and which cells are still schematics.
     - README results, from the sign-off run recorded in doc/runs.rst.
   * - 20
     - tests/test_faults.py checked that each planted patch applies, which is part of the fault
       check that signoff makes.
     - a test of the sign-off tool in the project
     - Removed; the project's tests cover only its own measurement code.
     - signoff's fault check in CI.

Review of the comparator change
-------------------------------

The new comparator went to one reviewer who had only the specification and the changed design
(the description of the change, the comparator, the sub-ADC, the ladder, the stage parent, the
clock generator and the bias block). The reviewer worked cases by hand and with short ngspice
runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - At ss_1p08V_m40C with the input common mode at 0.57 V, the reference pair of comparator
       14 takes INN = 0.358 V against REFN = 0.397 V, its common source sits at 50 mV against
       a tail Vdsat of 142 mV, and its tail carries 8.75 uA against 16.1 uA in the other. The
       threshold moves by 16.9 mV (comparators 1 and 14, 9.9 mV for 2 and 13), by 9.9 mV the
       other way at 0.63 V, and not at 0.60 V. In 32 mismatch samples of comparator 14 at that
       corner the mean error was 16.0 mV and the worst 23.4 mV; 14 passed the 18 mV budget.
     - breaks the sub-ADC budget at the slow cold corner for inputs off 0.6 V common mode;
       estimated to fail the 25 mV row in a larger mismatch run
     - Not made. A resize (64/0.5 um pairs, 16/1 um tails) left 11.7 mV, so every pair
       needs a fixed gate common mode. A switched-capacitor input, the third attempt, held the
       thresholds to 2.5 mV at 0.57 to 0.63 V but did not land (below). Listed in
       signoff/pending.
     - none yet; the subadc bench runs at 0.6 V common mode only. The random-input run converts
       inputs at 0.57 to 0.63 V common mode (tt in CI, every corner by ``make random-corners``),
       which shows the stage's output, not the threshold.

The reviewer found no fault in the stage's power (0.82 mW for the sub-ADC and bias at tt),
the latch's input common mode and decision at the corners (0.39 to 1.02 ns), the comparator's
own aperture (325 to 375 ps ahead of the LAT midpoint), the kickback into the input (3.2 mV at
0.2 ns at tt), the power-up from a 1 us supply ramp at ss cold, and the input at the ends of
its range. It noted that the input devices are in deep triode at the ends of the range, not in
saturation as the description said, with no effect on the decision. It did not check the
stage-level aperture with the array, metastability, noise, the bias block's own mismatch or the
ladder's kickback.

Review of the switched-capacitor comparator
-------------------------------------------

The third attempt at the comparator's input common mode, a switched-capacitor input on the
stage's phases (doc/failures.rst), went to one reviewer who had only the specification and the
changed design, and who worked cases by hand and with short ngspice runs of its own. The change
did not land, for the first finding below and for its bench's CPU time, so no run of the project
covers these cases; they are recorded for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 42

   * - #
     - Failing case
     - Severity
     - Status
   * - 22
     - At ss_1p08V_m40C the gate reset, a small transmission gate of about 87 kohm at mid-rail,
       does not clear the previous sample within ph2 (a time constant of about 28 ns): with the
       input on a threshold, the outer comparators' gates differed by 8.6 and 8.4 mV after a
       full-scale sample of the other sign, against 1.6 and 1.8 mV after the same input. The
       subadc bench steps each input one threshold at a time and so cannot see it.
     - breaks the redundancy budget (18 + 5.5 + 8 mV against 31.25 mV)
     - not landed; closing the reset about 0.7 ns after PH2 rises removed it in the reviewer's
       deck, and a reset strong at mid-rail is the other option
   * - 23
     - LAT rose 22 to 51 ps before PH1E fell in the clocks bench, and with the input capacitors
       the latch kicks VIN by 2.6 to 13.6 mV within 100 ps of LAT, so the array may sample part
       of the kick. Not shown to fail: convert and aperture were not run by the reviewer.
     - risk to the residue
     - not landed
   * - 24
     - Each input bootstrap also drove fourteen 3 um comparator switches, a load that the
       switches bench does not have: the unit input switch rose from 267 to 319 ohm at
       ss_1p08V_m40C (limit 480 ohm).
     - row input_switch ran without the real load
     - not landed

The reviewer found no fault in the order of the phases, the ladder taps' recovery (within
0.43 mV at ss_1p08V_m40C and 0.53 mV at ff_1p32V_85C when PH2 falls), the input pair's headroom
at seven corners, metastability (0.14 ns regeneration time constant), the input capacitors' size
and noise, or the wiring. It did not run the threshold search with mismatch, aperture, convert,
random or power.


Review of the drawn stage
-------------------------

The stage with its drawn array was reviewed by reading its layout script, extracted netlists,
decks and sign-off waveforms, with a clean-clone CI run and a seeded random-input conversion at
nine corners. Findings 25 to 28 are repaired, and the last column names the rows and runs that
cover them. The others are open, each in signoff/pending under the key in its last column until
its repair lands, and the run named there is the one that must then cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 24 26

   * - #
     - Failing case
     - Severity
     - Fix asked for
     - Test or run, pending key
   * - 25
     - Nothing is drawn on TopMetal2. A 2 um TopMetal2 line across one column of the extracted
       array couples 2.17 fF to SUMP; a 1.2 V step on it moves the residue about 2.6 LSB at the
       input.
     - the specification's enclosure on every metal; residue_error under a chip-level route
     - a VCM plane on TopMetal2 over the whole array, tied down through TopVia2
     - repaired: the TopMetal2 plane is drawn in strips tied through TopVia2. The row enclosure
       holds the extracted probe cell's 27 lines, one beside each edge on every metal, within
       40 aF of either summing node (3.0 aF in the array configuration's run). No line crosses
       the array, because it fills every metal, TopMetal2 included
   * - 26
     - On TopMetal1 each top plate sits 1.7 um from the other side's summing finger (12.4 fF
       between SUMP and SUMN), and 8.2 fF (SUMP) and 6.6 fF (SUMN) reach outside the shield.
       The P and N halves are one pitch apart, not on one centroid.
     - lowers the feedback factor, leaves the summing nodes open at the edge, a gain error
       under a bowl-shaped gradient
     - VCM shield between each top plate and any other net, fingers and buses inside the
       shield, both summing nodes brought out alike, P and N on one centroid
     - repaired: a TopMetal1 ring around each top plate, fingers between shield lines in the
       row gaps, both buses in shielded channels leaving north, P and N point-symmetric about
       one centre; no SUMP to SUMN coupling is extracted. Rows enclosure, unit_ratio (0.0088 %
       at most), centroid (0 um), and the stage's dnl
   * - 27
     - testmode.sp reads each MIM device alone and leaves out its extracted coupling, about
       0.83 fF net a unit, so a 1.1 fF layout error read correctly by the test mode would fail
       the row at about 0.24 LSB.
     - the testmode row does not compare with the extracted array's capacitances
     - each unit's capacitance from the extracted netlist in the same run, the device under the
       draw plus its coupling to its own summing node less that to the other
     - testmode and testmode_gain, which now compare with each unit's extracted capacitance
       (repaired)
   * - 28
     - The planted layout fault adds an if on one unit's name. Two entries of the unit map
       swapped, a feedback unit moved to the array's edge, pass every check today.
     - a plausible layout slip ships unseen
     - plant the swap; a row on the drawn array's systematic gain and ratio errors under a linear
       and a quadratic gradient, with the units' positions read from the layout
     - repaired: the fault feedback_unit_at_edge swaps PF with P5, leaving the array DRC- and
       LVS-clean with unit_ratio met; the row centroid, from the units' positions in Magic's
       extraction of the drawn GDS, reads 27.72 um against 1 um and fails. The array bench also
       prints the errors under a linear and a bowl gradient (0.354 LSB of DNL under the linear
       one with the swap, 0.003 without)
   * - 29
     - At ss_1p08V_m40C with the input common mode at 0.57 V the outer comparators' tails leave
       saturation: 14.5 to 16.9 mV of threshold shift, 14 of 32 mismatch samples of comparator
       14 past 18 mV. subadc runs at 0.6 V only.
     - threshold budget met at one common mode only
     - both preamplifier pairs at one common mode
     - subadc searches 0.57, 0.60 and 0.63 V at ss_1p08V_m40C and ff_1p32V_85C and 0.60 V at
       tt_1p20V_27C (rows subadc_budget and subadc_budget_typical), and ``make crossings`` runs
       the three common modes at the four crossings; subadc_budget fails at ss_1p08V_m40C and is
       pending. The comparator is not changed (comparator-common-mode): the fourth attempt was
       reviewed as findings 36 to 38, and neither it nor the fifth (branch c5) landed, mainly
       for their cost in CI
   * - 30
     - aperture_margin reads 26.05 against 25.75 mV at ff_1p32V_85C, but the code change is
       placed within a 4.8 mV step, so the margin lies anywhere from 23.6 to 28.5 mV; only
       comparators 7 and 8, no mismatch, 0.6 V.
     - a pass that is not evidence
     - code changes within 0.5 mV, an outer comparator, 0.57 and 0.63 V, one redundancy sum
     - aperture (rows aperture_margin and redundancy_sum); mismatch enters the sum through the
       limits of subadc_budget and stage_offset. Both rows are missed and pending, because
       comparator 1's static error moves with the input common mode (comparator-common-mode)
   * - 31
     - subadc.sp has ideal supplies, a typed 5 fF load on each output, a bench latch clock
       through a copy of the driver, and bias-line loads that do not match the stage's.
     - subadc_threshold and subadc_budget describe another circuit
     - the sub-ADC driven by the stage's clock generator and bias block with their real loads,
       loaded by the unit logic, supplies through their source impedance; then the ladder's
       kickback recovery
     - partly repaired: subadc has the bias block with the amplifier on its lines and the
       supplies and references through their source impedances with the stage's decoupling;
       the clock generator and the unit logic cost about eight times as much a cycle and run in
       ``make subadc-neighbours``, whose thresholds are recorded beside subadc's (bench-loads);
       the taps at their instants of use are the rows ladder_tap_error and
       ladder_tap_error_typical, met on 54 x 54 um tap capacitors after three recorded attempts
       except where a sample at ss_1p08V_m40C stops (subadc-stop)
   * - 32
     - The boosters' loops and the first stage's common-mode loop are never opened, and M5's
       drain-source voltage is GP less FOLDP, two unrelated gate-source voltages: 152 mV at
       ss_1p08V_m40C nominal, 95 mV with mismatch.
     - slow settling and ringing under mismatch, unseen
     - a break in each booster loop and in the first-stage common-mode loop (60 deg), FOLDP
       referred to GP, every cascode 150 mV plus three sigma from triode, a settling row over
       mismatch at ss_1p08V_m40C
     - stability and convert (amplifier-loops)
   * - 33
     - The output common-mode loop has 11 to 14.6 dB of gain: the output common mode sits 604
       to 609 mV at the five corners and 10.2 mV high at ss_1p32V_m40C, where stability gives
       no figure.
     - a crossing without a figure; the next stage's input common mode off
     - CMFB loop gain of 40 dB or more, output common mode within 5 mV of VCM at every corner
       and crossing
     - stability at the four crossings (crossings)
   * - 34
     - The convert deck with a +0.2 mV input for two cycles and then seeded random inputs stops
       at tt_1p20V_27C with a step too small on VDD at 102 ns.
     - a user's own inputs may not simulate
     - the cause found at that first clock edge and fixed where it lies
     - random at tt in CI and at every corner by make random-corners (convert-stop)
   * - 35
     - Lesser: D = +-7 at ss_1p08V_m40C is 0.55 LSB off 20 ns before the end of amplify; LAT
       rises 20 to 51 ps before PH1E falls; VCMI spans 236 to 526 mV while the top-plate switch
       is checked at 0.30 to 0.40 V only; values copied between decks; bias devices without
       reasons.
     - margins and upkeep
     - each with the repair of its block
     - the rows named above (review-lesser)

Review of the fourth comparator attempt
---------------------------------------

The fourth attempt at the comparator's input common mode (doc/failures.rst) samples the input and
the taps on capacitors, stores each pair's offset on its gates while tracking, and makes its
switch phases from LAT in a timing cell of its own, so the sub-ADC keeps its ports. Its commit
ca14248 on branch cmp went to one reviewer who had only the specification and the changed design,
and who worked cases with fifteen ngspice runs of its own (2,920 CPU-s). The change has not
landed, so no run of the project covers these cases yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 42

   * - #
     - Failing case
     - Severity
     - Status
   * - 36
     - The timing cell puts 14 gate stages between LAT and the latch's own clock, which rises
       2.15 ns after LAT at ss_1p08V_m40C and 1.41 ns at ff_1p32V_85C. The subadc bench prints
       decisions 3.16 to 3.40 ns after LAT at ss_1p08V_m40C over four mismatch samples, and in a
       deck with the clock generator and the unit logic unit 1's DN rose 4.69 ns after LAT,
       1.56 ns into amplify. The plates settle within 0.6 ns of the hold phase, so about 1.1 ns
       of the delay is not needed.
     - breaks the plan's 1 ns decision, takes settling time from amplify; no row reads it
     - not landed; the delay is to be cut to what the plates need and a row set on decision_ns
       against the time from LAT to PH2
   * - 37
     - The timing cell runs on VDD, the analog supply, while the corners give DVDD to the clock
       and switch logic. It draws 1.8 and 2.5 pC from VDD at LAT rising (ss_1p08V_m40C and
       ff_1p32V_85C), the array's sampling edge, and the latches another 1.2 and 1.6 pC.
     - breaks the supply plan; the effect on the residue is not shown
     - not landed; the cell is to move to DVDD through a new sub-ADC port, then convert at
       ss_1p08V_m40C and ff_1p32V_85C
   * - 38
     - The design's own subadc bench holds the input common mode at 0.6 V. In the reviewer's
       deck the design's thresholds moved 0.04 mV (ss_1p08V_m40C) and 0.02 mV (ff_1p32V_85C)
       from 0.57 to 0.63 V, so the design holds, but the requirement is untested.
     - the common-mode range is not a row
     - the search over three common modes (branch sab) covers it once both land

The reviewer found no fault in the order of the phases, the charge left from the previous sample
(comparator 7's gates agreed within 1 uV after a +500 mV and a -500 mV sample at both corners),
the nominal thresholds (within 1.5 mV at tt and ss_1p08V_m40C), the headroom of the tails and
gates, the ladder's recovery (within 0.6 mV 10 ns into tracking and 0.06 mV at 20 ns), or the
outputs and the unit logic's break-before-make. Over four mismatch samples the worst threshold
error was 9.5 mV at ss_1p08V_m40C and 13.5 mV at ff_1p32V_85C (sigma 5.1 mV), because the gain
from the input to the latch is only about 1.2. The design's subadc run cost 205 to 230 CPU-s, about
6,600 CPU-s for CI's 30 runs, which CI cannot carry. The reviewer did not run aperture, convert,
the two other corners, the crossings, power or noise, and estimated the clock phases' loads in
its deck; the input kickback at the sampling edge (up to 113 mV differential at ff_1p32V_85C
through 50 ohm with no array) was not checked with the array attached.
