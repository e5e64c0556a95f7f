Design and budgets
==================

The stage samples a 1 Vpp differential input on eight unit capacitors a side, resolves it with
fourteen comparators into a code D from -7 to +7, and amplifies the residue 8 Vin - D x 0.5 V
onto one equal feedback unit. One LSB is 1 V / 1024 = 0.977 mV at the input and 7.8 mV at the
residue output. Each budget below is the design point that a block was sized to. The figures
that show it are in the datasheet, with the run that made each.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - Content
     - Budget
   * - array
     - 2 x 9 active cap_cmim units of about 125 fF (9.1 x 9.1 um) with 27 dummies, P and N on
       one centroid, every unit enclosed by VCM shields on every metal, drawn in Magic and
       extracted
     - sampling units against the feedback unit, systematic, 0.15 % or less
   * - unit switch
     - bootstrapped NMOS input switch, switches to VREFP, VREFN and VCM, a VCM switch for the
       test mode
     - input branch R_on x C_u of 60 ps or less, every switch in the amplify loop R x C of
       0.4 ns or less
   * - bootstrap
     - one a side, drives the eight input-switch gates
     - gate at Vin + 0.8 DVDD or more, no gate oxide above DVDD
   * - top-plate switch
     - NMOS on ph1e with a half-size dummy, holds the summing nodes at VCMI
     - 8 C_u x R_top of 0.2 ns or less
   * - feedback switch
     - connects the feedback unit's bottom plate to the output during amplify
     - 3 kohm or less over 0.35 to 0.85 V
   * - ota
     - PMOS-input folded cascode with boosted NMOS cascodes, NMOS common-source second stage,
       rppd nulling resistors, cap_cmim Miller capacitors, switched-capacitor CMFB, outputs
       shorted during ph1
     - dc gain 78 dB, unity-gain frequency 500 MHz at typical and 400 MHz at the slow corners,
       loop phase margin 60 deg, output 0.35 to 0.85 V a side
   * - comparator
     - static preamplifier with a signal pair and a reference pair on rppd loads, StrongARM
       latch on LAT
     - threshold error within 18 mV over the mismatch run, decision within 1 ns of the latch
       edge
   * - ladder
     - 32 equal rppd segments between VREFP_LADDER and VREFN_LADDER; comparator k takes taps
       16 +- (2k + 1), each decoupled by a 54 x 54 um cap_cmim (4.4 pF) against the
       preamplifiers' slow recovery from the latch reset
     - tap error below 1 mV, recovery from kickback within the cycle
   * - bias
     - constant-gm reference on rppd with a start-up path, mirrors for the ota and the
       comparators, VCMI from a replica of the input pair
     - 0.15 mW, settled within 5 us of any supply ramp
   * - clockgen
     - non-overlapping ph1 and ph2 from CLK, early ph1e and ph2e, the latch clock on the fall
       of ph1e, buffered PH1, PH2 and PH2E for the next stage, on DVDD
     - gaps of 1 to 2 ns, ph2e 0.5 ns or more ahead of ph2
   * - unit logic
     - per unit, decisions and test inputs to switch drives, break-before-make with ph2
     - no unit ever drives two references at once
   * - sequencer
     - SystemVerilog test sequencer on PH1, placed and routed with the kit's standard cells
     - 100 ns period with no negative slack at the slow and fast corners

Residue error
-------------

The residue error at the end of amplify is held to 0.5 LSB at the input, split as follows at a
0.5 V residue.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (LSB)
     - Design point
   * - finite loop gain
     - 0.10
     - 78 dB of amplifier gain with a feedback factor near 0.09
   * - incomplete settling
     - 0.05
     - loop crossover of 36 MHz or more with 60 deg at the slow corners, ten time constants in
       45 ns
   * - charge injection, switch resistance and the release order
     - 0.10
     - bottom-plate sampling, a bootstrapped input, ph2e ahead of ph2
   * - systematic capacitor error of the drawn array
     - 0.10
     - 0.15 % between the sampling units and the feedback unit
   * - reference span at the unit switches
     - 0.01
     - no DC current in the DAC references
   * - margin
     - 0.14
     -

A relative gain error e adds 64 e LSB of DNL at every transition of the stage's code, so 1 %
costs 0.64 LSB. That is why the feedback unit is drawn in the array like the sampling units.

Redundancy
----------

The redundancy of the 3.5-bit stage absorbs 31.25 mV of error at the comparators, shared as
18 mV of threshold error over the mismatch run, 5.5 mV of aperture (0.35 ns between the array's
sample and the comparators' decision on a full-scale 5 MHz sine) and 7 mV of stage offset at
three sigma.

The aperture bench checks the sum on the whole stage at ss_1p08V_m40C and ff_1p32V_85C. A search
in one transient places the code changes of comparators 8 and 1, for rising and falling inputs at
input common modes of 0.57, 0.60 and 0.63 V, within 0.5 mV. The static part of each comparator's
error, half the sum of its rising and falling errors, is added to the 18 mV that subadc_budget
holds over the mismatch run. The aperture part, half their difference, is taken as measured, and
the offset as the 7 mV that stage_offset holds over the test mode's mismatch run. Row
redundancy_sum holds the total to 31.25 mV, and row aperture_margin holds the redundancy left
after the worst code change to 25.75 mV.

Noise and power
---------------

At 85 C the sampled kT/C of both summing nodes (about 1.25 pF each) gives about 111 uV rms at
the input and the amplifier in amplify about 95 uV, about 150 uV in all against the 200 uV
limit. The power at typical was planned at about 1.5 mW against 4 mW: 1.1 mW in the ota,
0.15 mW in the bias, 0.1 mW in the comparators, 0.05 mW in the ladder and 0.1 mW in the clocks,
logic and bootstraps.

Headroom
--------

At ss, 1.08 V and -40 C the ota's PMOS input pair at VCMI of 0.35 V leaves about 0.17 V for its
tail, and an output swing of 0.35 to 0.85 V a side leaves 0.23 V for the PMOS loads. Switches
that pass a node near mid-rail use long channels or boosted gates, because a short-channel
device is near threshold there at that corner.
