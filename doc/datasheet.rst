emmer-stage
===========

First stage of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2
-----------------------------------------------------------

emmer-stage samples a 1 Vpp differential input, resolves it into fifteen codes with fourteen
comparators, and hands the next stage a residue amplified by 8. It is a 3.5-bit multiplying DAC
with merged-capacitor switching and bottom-plate sampling. The input switches are bootstrapped
NMOS devices, the residue amplifier is a two-stage Miller amplifier with a folded-cascode first
stage and switched-capacitor common-mode feedback, and the comparators are static preamplifiers
with StrongARM latches on an rppd ladder. The unit-capacitor array is drawn with the 3-D fully
symmetric technique of Sa, Choi, Kim and Lee ("A 10b 250MS/s 1.8mm2 85mW 0.13um CMOS ADC Based
on High-Accuracy Integrated Capacitors", section III.3), so that every unit sees the same
parasitics. The stage runs from 1.2 V on sg13_lv devices, cap_cmim and rppd, without trim or
calibration. A SystemVerilog sequencer drives a production test mode that reads each unit's
error against a reference unit.

Block diagram
-------------

::

            CLK --> [clockgen] --> ck1, ck1e, ck2, ck2e, lat --------------> PH1, PH2, PH2E
                                     |
   VINP/VINN --+--> [bootstrap x2] --> gates of the 8 input switches of each side
               |      [unit_switch x16] [fb_switch x2] <-- [unit_logic x8] <-- Q/QB, TEST, TUP, TDN
               |              | bottom plates
               |      [array: 2 x (8 + 1) units on one centroid, dummies, VCM shield]
               |              | summing nodes, [topplate_switch x2] to VCMI
               |      [ota + SC CMFB] --> VOUTP/VOUTN
               |
               +--> [subadc: ladder + 14 preamplifiers and latches] --> Q1..Q14
                    [bias: constant-gm, start-up, VCMI, VBCMP] --> ota, comparators

   PH1 --> [sequencer] --> TEST, TUP1..TUP8, TDN1..TDN8       (production test only)

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - analog supply and ground
   * - DVDD
     - supply
     - clock generator and switch logic
   * - VINP, VINN
     - input
     - 1 Vpp differential input at a common mode of 0.6 V
   * - VREFP, VREFN, VCM
     - input
     - DAC references of 0.85 and 0.35 V and the common mode of 0.6 V, carrying no DC current
   * - VREFP_LADDER, VREFN_LADDER
     - input
     - the same references for the ladder alone
   * - CLK
     - input
     - 10 MHz at 50 % duty; high samples, low amplifies
   * - TEST
     - input
     - test mode: every unit samples VCM, and TUP and TDN drive the DAC
   * - TUP1..TUP8, TDN1..TDN8
     - input
     - test mode: unit k to the positive or the negative reference
   * - VOUTP, VOUTN
     - output
     - residue, to be sampled on the falling edge of PH2E
   * - Q1..Q14
     - output
     - comparator outputs, thermometer code, valid during amplify
   * - PH1, PH2, PH2E
     - output
     - buffered phases for the next stage; PH2E falls before the DAC releases

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD, DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - -40
     - 27
     - 85
     - C
   * - input common mode
     - 0.57
     - 0.6
     - 0.63
     - V
   * - differential input
     - -0.5
     -
     - 0.5
     - V
   * - VREFP - VREFN
     -
     - 0.5
     -
     - V
   * - sample rate
     -
     - 10
     -
     - MS/s

The corners of verification are typical (tt, 1.2 V, 27 C), slow at 1.08 V with slow passives at
-40 and 85 C, and fast at 1.32 V with fast passives at -40 and 85 C.

Operation
---------

While CLK is high the top-plate switches hold both summing nodes at VCMI and every unit's bottom
plate tracks the input through its bootstrapped switch. The feedback unit's bottom plate sits at
VCM. The early phase ph1e falls first and takes the sample, and the comparators latch on the
same edge. After a non-overlap gap, ph2 closes the feedback unit around the amplifier, and unit
u (u = 1 to 7) goes to the positive reference when comparator 7 + u decides above, to the
negative reference when comparator 8 - u decides below, and stays at VCM otherwise. Unit 8
stays at VCM. The residue is

   Vout = 8 Vin - D x 0.5 V,  D = -7 ... +7,

with the thresholds at +-(2k + 1)/32 V for k = 0 to 6. An undecided comparator leaves its unit
at VCM, which costs one code inside the redundancy. The thresholds move with the input common
mode at the slow cold corner: without mismatch the outer ones sit 16.2 mV off at 0.57 V at
ss_bcs_1p08V_m40C against 2.0 mV at 0.60 V, and over mismatch at ss_1p08V_m40C the worst
reaches 20.5 mV against the sub-ADC's 18 mV share of the redundancy, which is open in
signoff/pending. At the end of amplify PH2E falls and the next
stage holds its sample on its top plate. ph2 then releases the DAC and feedback switches, so
their charge never reaches the held residue.

Timing
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Phase
     - Function
   * - ph1
     - CLK high: the input is tracked on the units' bottom plates
   * - ph1e
     - falls ahead of ph1 and takes the sample on the top plates; the latch clock rises with
       its fall
   * - gap
     - non-overlap of ph1 and ph2, 1 ns or more (row phase_gap)
   * - ph2
     - CLK low: amplify, DAC switches and feedback switch closed
   * - ph2e, PH2E
     - falls 0.5 ns or more ahead of ph2 (row release_order); the next stage samples on it
   * - PH2
     - the next stage's input switch opens 0.3 ns or more before the DAC releases (row
       next_stage_release)

Test mode
---------

With TEST asserted every unit samples VCM, so the input is held at the common mode inside the
stage. The sequencer first holds the offset reading with every unit at VCM, then drives unit k
(k = 1 to 7) to the positive reference and the reference unit 8 to the negative one, with the
rest at VCM. Each residue is -(C_k - C_8)/C_f x 0.5 V, a few millivolts. The tester subtracts the
offset, fits one common gain over the seven readings by least squares, and compares each
reading with the error computed from the extracted array's capacitances (row testmode).

Each unit's capacitance in that comparison is its cap_cmim device under the run's mismatch draw,
plus its bottom plate's extracted coupling to its own summing node, less that to the other
summing node, all read from the run's own netlist. In the sign-off run of commit 52e3b00, on the
schematic cells with the extracted array, the ten mismatch samples agreed within 0.0023 LSB
(sample 2) with fitted gains of 0.994 to 1.003. A copy of the array with one unit's top-plate
strip drawn 6 um wider moved that unit's reading and its computed error together by 392 uV
(doc/runs.rst, runs of the enclosed array).

The sequencer (rtl/sequencer.sv) runs on PH1, and each of its outputs is a flip-flop on the
rising edge of PH1, so no DAC input moves while ph2 is asserted.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - ph1
     - input
     - the stage's PH1
   * - rst_n
     - input
     - asynchronous reset, active low
   * - run
     - input
     - starts a sequence; a new one starts after run falls and rises again
   * - test
     - output
     - to TEST, asserted from the first warm-up cycle to the last reading
   * - tup[8:1], tdn[8:1]
     - output
     - to TUP1..TUP8 and TDN1..TDN8
   * - reading[2:0]
     - output
     - 0 for the offset reading, k for unit k
   * - valid
     - output
     - asserted while a reading is held
   * - done
     - output
     - asserted after the last reading until run falls

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Description
   * - WARMUP
     - 2
     - PH1 cycles in test mode before the offset reading
   * - HOLD
     - 4
     - PH1 cycles that each reading is held for the tester

Electrical characteristics
--------------------------

Every figure of this section and of the curves below comes from the clean-clone sign-off run of
commit 52e3b00 on 2026-12-23 (doc/runs.rst), unless its caption names another run. The table
gives each row of the specification and of the project over the corners, with
mismatch samples where the row has them. Min and Max are over every corner and sample that the
row runs, Typ is the value at tt_1p20V_27C. Source says whether the figure comes from the model,
the schematic cells with the extracted array, or the schematic alone.

.. include:: characteristics.rst

subadc_budget and ladder_tap_error have no value in the table, because mismatch sample 7 at
ss_1p08V_m40C stopped with a step too small and signoff keeps no value of a row with a stopped
run. Their other nineteen runs gave threshold errors of 6.8 to 13.8 mV at ff_1p32V_85C and 14.5
to 20.5 mV at ss_1p08V_m40C, and tap errors of 0.32 to 0.70 mV (Record of runs, sign-off run).

Curves
------

.. figure:: residue.png

   Held residue against the input at tt_1p20V_27C, from the convert bench of the same sign-off
   run (schematic cells with the extracted array).

.. figure:: loop_gain.png

   Loop gain and phase of the amplify-phase differential loop at tt_1p20V_27C, from the
   stability bench of the same sign-off run (schematic cells with the extracted array).

.. figure:: model_linearity.png

   DNL and INL of the 10-bit converter made of the stage and an ideal back end, from the model
   at the corner where its SNDR is lowest, with the parameters that the model bench of the same
   sign-off run took from its block simulations. Without mismatch the stage adds little of
   either. The same model over ten mismatch samples gave up to 0.18 LSB of DNL and 0.25 LSB of
   INL (doc/runs.rst, records of the model).

.. figure:: model_spectrum.png

   Spectrum of a full-scale sine near fs/2 through the same model, 4096 points with its seeded
   noise.

Layout
------

The unit-capacitor array is drawn by layout/array.tcl in Magic as 9 x 5 tiles of 13.86 x
20.16 um. The 18 active units fill three rows of seven columns around a centre column of dummies,
and a ring of dummies closes the array. Each unit is a 9.08 x 9.08 um cap_cmim, its bottom plate
on Metal5 and its top plate reached on TopMetal1, and every dummy is drawn like an active unit
with both plates on the shield. The outline is 148.1 x 102.9 um, and every metal within it
belongs to the array.

.. list-table:: Enclosure of a unit, by layer
   :header-rows: 1
   :widths: 18 82

   * - Layer
     - Drawn
   * - Metal1 to Metal3
     - shield strips one row high, 0.6 um apart under the summing-node fingers
   * - Metal4
     - shield strips one column wide; each bottom-plate track runs south in its own slot
       between shield strips, which are tied to Metal3 and Metal5 at both ends
   * - Metal5
     - bottom plates, each in its own hole of the shield plane
   * - TopMetal1
     - top plates, each inside a shield ring broken only where its strip leaves for its own
       side's finger; fingers in the row gaps between two shield lines; buses in shielded
       channels at the west (SUMN) and east (SUMP) edges
   * - TopMetal2
     - shield plane over the whole outline in seven strips at most 30 um wide (Slt.c), with
       5 um gaps over TopMetal1 shield lines, tied down through TopVia2

The shield is VCM. The row gaps carry SUMP, SUMN, SUMP and SUMN from the bottom, so every unit
has a finger of its own side above or below it, and no top plate faces the other side's net on
any layer. Both buses end 3 um inside the outline at the north edge, and the bottom-plate tracks
leave at the south edge.

.. list-table:: Unit map, column 0 at the west, the centre tile is column 3 of row 1
   :header-rows: 1
   :widths: 10 10 10 10 10 10 10 10

   * - Row
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - 2
     - P6
     - N4
     - N7
     - dummy
     - P2
     - P8
     - N1
   * - 1
     - N5
     - P3
     - PF
     - dummy
     - NF
     - N3
     - P5
   * - 0
     - P1
     - N8
     - N2
     - dummy
     - P7
     - P4
     - N6

Each N unit sits point-symmetric to its P unit about the centre tile. Both sides and every P/N
pair therefore share the array's centroid, and the feedback units flank it. A linear gradient
of the unit capacitance cancels in every differential ratio, and only a gradient of second
order remains.

.. list-table:: Array ports
   :header-rows: 1
   :widths: 20 18 62

   * - Port
     - Layer
     - Place
   * - SUMP, SUMN
     - TopMetal1
     - north edge, at the top of the east and west channels
   * - BPP1 to BPPF, BPN1 to BPNF
     - Metal4
     - south edge, one track each
   * - SHIELD
     - TopMetal2
     - north-west corner

The array configuration (signoff/array.toml) checks the array and its probe cell for DRC and
LVS and holds four rows on the extracted netlists. The probe cell is a bench fixture, not part of
the stage: the array with a line beside each of its four edges on every metal, 27 lines, since no
route can cross the array. The figures below come from the extracted layout in the array
configuration's part of the clean-clone sign-off run of commit 52e3b00 (the same figures as
its first run on commit 9a211db), the same at the three corners but where noted.

.. list-table:: Array figures, extracted layout
   :header-rows: 1
   :widths: 44 20 16 20

   * - Figure
     - Result
     - Limit
     - Row
   * - largest error of a sampling unit against its side's feedback unit
     - 0.0065 to 0.0088 %
     - 0.15 %
     - unit_ratio
   * - largest coupling of a probe line to a summing node
     - 3.0 aF
     - 40 aF
     - enclosure
   * - largest distance of a side's or a pair's centroid from the array's
     - 0.000 um
     - 1 um
     - centroid
   * - capacitance of a unit with its own coupling
     - 126.157 to 126.166 fF (tt)
     -
     -
   * - coupling between SUMP and SUMN
     - none extracted
     -
     -
   * - coupling of a bottom plate to the other side's summing node
     - 1.5 to 1.7 aF
     -
     -
   * - shield to each summing node
     - 164.3 fF
     -
     -

The array bench also prints the errors of the drawn units under a gradient of the unit
capacitance. The kit gives no gradient, so the bench applies stresses of 1 % over 100 um: a
linear gradient of 100 ppm/um in twelve directions, and a bowl about the array's centroid that
reaches 1 % at 100 um. Under the linear gradient the differential ratios change by at most
0.2 ppm, while each side alone changes by up to 0.56 %, which the differential stage rejects.
Under the bowl the gain changes by 0.11 % and the DNL is 0.127 LSB, because the outer units sit
farther from the centre than the feedback units.

.. figure:: array_layout.png

   The array as drawn by layout/array.tcl: the bottom-plate tracks among the Metal4 shield
   strips, the top plates with their TopMetal1 rings, fingers and buses, and the TopMetal2 plane
   with its TopVia2 ties.

Error model
-----------

A Python model of the stage (emmer/model.py) takes its parameters from block simulations at
each corner and completes a 10-bit converter with an ideal back end. doc/model.rst gives its
equations.
