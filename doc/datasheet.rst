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
               |      [array: 2 x (8 + 1) units, dummy ring, VCM shield]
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
at VCM, which costs one code inside the redundancy. At the end of amplify PH2E falls and the next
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
summing node, all read from the run's own netlist. In ``signoff sim signoff/stage.toml testmode
--corner tt_1p20V_27C`` of commit 6d71927, on the schematic cells with the extracted array, the
ten mismatch samples agreed within 0.0012 LSB (sample 1) with fitted gains of 0.997 to 1.006.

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
commit 56c907a on 2026-12-22 (doc/runs.rst), unless its caption names another run. The table
gives each row of the specification and of the project over the corners, with
mismatch samples where the row has them. Min and Max are over every corner and sample that the
row runs, Typ is the value at tt_1p20V_27C. Source says whether the figure comes from the model,
the schematic cells with the extracted array, or the schematic alone.

.. include:: characteristics.rst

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

.. figure:: array_layout.png

   The unit-capacitor array as drawn by layout/array.tcl.

Error model
-----------

A Python model of the stage (emmer/model.py) takes its parameters from block simulations at
each corner and completes a 10-bit converter with an ideal back end. doc/model.rst gives its
equations.
