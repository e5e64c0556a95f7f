Design failures
===============

Each failure met while the stage was designed, with its cause and its fix: first the first cut,
then the second pass that closed the corners and drew the array.

Clock generator and switch logic
--------------------------------

LAT had the wrong polarity
   Its driver had three stages, so LAT rose with ph1e instead of when ph1e fell. The driver now
   has two stages.

Device names clashed in the unit logic
   An inverter and the VCM gate both produced a device named MPC0, and ngspice stopped. The VCM
   gate's devices were renamed.

Floating rppd body
   The rppd body ``sub!`` floated in benches that did not declare it, and every operating point
   quietly became a transient one. Every bench now declares ``.global sub!`` and ties it to
   ground.

Timestep too small at the clock edge
   The 50 ohm CLK source drove only a few femtofarads, and the transient stopped at the CLK
   edge. A 20 fF wire load was added on CLK in the clock generator.

Operating point failed at ss cold with both bootstraps
   The clocks bench now starts from a 5 ns supply ramp and takes its figures in the second
   cycle.

Non-overlap gap spread over corners
   An rppd and cap_cmim delay gave gaps from 0.96 ns (ff_1p32V_m40C) to 2.02 ns
   (ss_1p08V_m40C). An NMOS gate capacitor in place of the cap_cmim cut the spread to 1.18 to
   1.77 ns.

VCM switch to DN margin too small
   Interlocking DN directly on CMB left only 23 ps between the VCM switch opening and DN
   turning on. Two more inverters give at least 115 ps at the corners run.

Late UP race in the lighter unit logic
   In the 42-device unit logic, UPB was first gated directly by CMB, so a late comparator
   decision turned UP on 22 ps after the VCM switch was off. UPB now comes two stages after CMB,
   which gives 81 to 197 ps.

Bootstrap cascode above DVDD at the hold edge
   With its gate at DVDD, the discharge cascode conducts only once its source is below DVDD
   less a threshold, so discharging G from VIN + 0.9 DVDD put 1.29 to 1.33 V across it. The
   discharge device now returns to the bottom plate instead of VSS.

Bootstrap gate stuck high
   After that change a 4 um bottom-plate device lost against the input device, and G needed
   9 ns to turn off at ss. The bottom-plate device is 12 um and the gate-node pull-up 0.5 um.

Bootstrap bottom plate below VSS
   At ss cold the bottom plate fell to -0.4 V at the start of track, because it floated
   between the bottom-plate device turning off and the input device turning on. HOLD now falls
   slowly, so the bottom plate is released only after the input device has taken it.

Bootstrap cascode node kicked above DVDD
   A separate fast HOLD inverter kicked the floating cascode node to 1.43 V. The devices now
   share the one slow-fall HOLD, at the cost of about 80 mV of boost (ron_in 121 to 150 ohm at
   tt).

Next stage sampled through the release glitch
   The exported PH2 fell 0.2 ns after the internal ph2, so the feedback switch's charge kicked
   the output by 90 mV while the next stage's input switch was still on, and the held residue
   moved by 3.8 mV (0.48 LSB) through the parasitics of the floating top plate. PH2 for the next
   stage now follows ph2e through two slow inverters and falls 0.56 to 0.81 ns before the
   internal ph2 (clocks prints ``release_after_ph2_out_ns``; row next_stage_release).

Comparators and ladder
----------------------

One tail for all four inputs
   A difference between the reference and input common modes moved the thresholds by up to the
   31.5 mV search limit, and the ladder taps had not recovered from kickback by the next latch
   edge. Each input pair now compares a signal with the reference of the same level on its own
   tail, so a common shift of the references cancels.

Input kickback through the source resistance
   With 100 uA tails the input gates drew so much charge at the latch edge that VINN dipped
   28 mV behind the 50 ohm source, widening the thresholds by about 5 %. Each pair's tail is
   limited to four times the bias diode, and the systematic error fell to 4.5 mV at tt.

VBCMP kicked by the tails
   The 28 tail devices kicked VBCMP from 0.42 V to 0.49 V at every latch edge. Each comparator
   has 200 fF of cap_cmim on VBCMP.

Latch firing before the first stage had gained
   The second stage fired while the first-stage drains were still near 1.07 V, so its
   minimum-size devices set the offset, up to 31 mV in a mismatch run. Stronger reset devices
   against a lighter latch hold the outputs until the first stage has gained; the worst of three
   samples fell to 16.5 mV.

A comparison that wrote a file
   Inside an ngspice ``let``, ``>`` redirects output, so the threshold search's comparisons
   wrote files and returned their left operand. The bench uses ``gt``.

Maximum time step tied to the output step
   ngspice takes the output step as the largest internal step when none is given. A 20 ps
   output step cost the sub-ADC bench 8.7 CPU minutes, and a 0.1 ns step held the convert bench
   at 41,000 time points. Every transient names its largest step.

Latch held at mid-rail
   At ff with an input almost exactly at a threshold, the gear solver held a latch at mid-rail
   for the whole phase. The search counts such a comparator as undecided, which is below, and
   costs at most one search step.

Amplifier and bias
------------------

First-stage common mode unset
   A two-stage amplifier with an inverting second stage cannot share one CMFB for both stages.
   A replica of the second-stage input devices now sets the first stage's common mode through
   a mirror onto a trim part of the fold sinks.

Slow first-stage common-mode loop
   With all of the fold sinks on the mirror node, the common-mode phase margin fell to 14 deg.
   The sinks were split into a fixed part on VBN and a small trim part on the mirror.

CMFB reference
   Referenced to VBP, the SC CMFB left the output common mode 30 to 45 mV off. It now
   refreshes against the replica diode node that the second-stage loads mirror.

Residual output after the ph1 short
   Shorting the outputs alone left 0.31 V differential at the end of ph1, because the first
   stage kept its amplify-phase state. A ph1 switch between the first-stage outputs was added.

CMFB loop not broken at the outputs
   The CMFB senses the amplifier's own output nets, so a probe at OUTP and OUTN did not break
   that loop. The amplifier has CMFB and CMG ports, joined in the parent, as the break point.

NMOS cascode in triode at ff_1p32V_85C
   The diode that sets the cascode bias now has a short channel, so it tracks the
   second-stage device threshold.

Amplifier noise over the limit
   The first cut gave 204 uV input-referred at tt and 85 C, with the input pair 61 % of the
   noise power. A larger input pair (224/0.25 um), smaller fold sinks and long-channel top
   sources brought it to 167 uV at tt and 199 uV at ff_1p32V_85C.

Output common mode moving with the supply
   The SC CMFB copies its reference from replicas whose drains followed VDD, while the output
   devices sit at the output common mode, so the output settled 16 to 17 mV high at ff.
   Stacked replicas copy the fold device without following the supply.

Gate leakage through the bench hold
   The leakage of the CMG-driven loads through the 10 Mohm hold moved the held CMFB node by
   about 1 mV, which a large CMG device turned into a 16 to 20 mV output common-mode error in the
   amplify-phase operating point. The CMG-driven share of the load was kept small.

Fold trim devices in triode
   Shrinking the trim part of the fold sinks put it in triode and raised the second-stage
   current by 28 %. It was sized back up, with more headroom from VBNC.

Reverse short-channel effect on the VBNC diode
   Lengthening the diode from 0.2 um to 0.3 um lowered VBNC by 7 mV instead of raising it; at
   1 um the fold cascode went into triode. 0.5 um was kept.

Benches and the stage parent
----------------------------

1 Tohm bias holds
   With 1 Tohm paths, picoampere leakage and ngspice's gmin of 1e-12 moved the held summing
   and CMFB nodes by up to 0.4 V. The amplify-phase holds are 10 Mohm and noiseless, and they
   are open during the transient that sets their values.

Operating point at ss_1p08V_m40C
   The whole stage's operating point did not converge at ss_1p08V_m40C: gmin and source
   stepping failed on the nodes that only capacitors reach. The conversion benches' harness sets
   ``rshunt=1e12``, a 1 Tohm path on every node, which moves a summing node by about 20 uV in a
   phase.

CMFB start for mismatch samples
   Started with the CMFB node at its typical value, one mismatch sample's output common mode
   began 190 mV low and was still settling during the test-mode readings, which then missed the
   computed unit errors by a common 90 uV (fitted gain 0.885). The conversion benches now run
   ten cycles first, take the CMFB node's settled value and start again from it.

Aperture between the comparators and the array
   The comparators take the input 0.9 ns (ss_1p08V_m40C) and 0.5 ns (ff_1p32V_85C) after the
   array, so the code changes 14.3 and 8.8 mV from the threshold. Delaying only the edge of ph1e
   and ph1 that ends sampling, by eight inverters of 0.3 um channel length while the latch clock
   keeps the early edge, brought the error to 1.7 mV or less at both corners, but the conversion
   at tt then showed a residue error of about 2 LSB a code (14.9 LSB at the ends), cause not
   found. The change was not kept, and the aperture row stays open.

Interpolated raw output
   With ``.options interp`` and a largest step above the output step, ngspice wrote samples
   at the wrong times and extrapolated them to kilovolts, which looked like a diverging
   simulation. The decks write the simulator's own time points, and the post scripts
   interpolate.

Internal phases shorted to the buffered phase outputs
   The stage parent named its internal phases ph1, ph2 and ph2e, and ngspice folds case, so
   they were the ports PH1, PH2 and PH2E, each driven by two buffers. The internal phases are
   now ck1 to ck2eb, and tests/test_parents.py fails on any net that differs from a port by
   case alone.

Summing-node common mode in amplify
   With a half-size dummy on the top-plate switch, the summing nodes sat 6.6 mV above VCMI in
   amplify at tt (the stability bench stops beyond 5 mV). The dummy was resized by simulation
   (15, 11 and 8 um gave +6.6, +3.1 and -0.2 mV) to 8 um.

Second pass
-----------

Bootstrap gate oxide above DVDD at the start of track
   TRACK rises in about 60 ps, and the overlap capacitance of MXK and MXU kicked X, the gate of
   MTOP, to 1.358 V at ff_1p32V_m40C while only the turning-off MXU held it. A 5 x 5 um
   cap_cmim from X to VSS holds it, and it also adds about 40 mV of boost.

Bootstrap gate ahead of its bottom plate at the hold edge
   At ss_1p08V_m40C the wide MBOT pulled the bottom plate down faster than G could discharge
   through MCAS and MDIS, so 1.129 V stood across MIN's gate oxide. MDIS is now 12 um and MCAS
   16 um. The larger junctions on G cost boost, so the input switch's on-resistance rose from
   228 to 315 ohm at ss_1p08V_85C, still under its 480 ohm row.

Next stage's load lagging the output
   The 0.13 um transmission gates of the next stage's input were near threshold at mid-rail at
   ss_1p08V_m40C. Its bottom plate followed the last of the output's settling with a time
   constant of about 8 ns and lagged it by 0.5 to 0.8 mV. The load now uses long-channel gates
   like the stage's own common-mode switches.

Oversized load switch
   A first long-channel load of 20 um devices kicked the output by 3.5 mV when PH2 started to
   fall. 10 um devices, like one unit's common-mode switch, have 0.4 ns with the 250 fF and
   half the kick.

End of amplify read after the load had kicked the output
   The next stage samples on its top plate, so its held charge stops following the output when
   PH2E falls. The figure compared the held residue with the output when PH2 starts to fall,
   after the next stage's own top-plate and input switches had kicked the output by up to 2 mV.
   It now takes the output just before PH2E starts to fall.

Array drawn: MIM via spacing
   The bottom-plate Via4 was 0.70 um from the MIM, under the 0.81 um rule (MIM.i). The Metal5
   plate now extends on the south side and the via sits 0.84 um away.

Array drawn: shield planes without slits
   Shield planes on Metal1 to Metal3 wider than 30 um need slits (Slt.c). They are now strips
   one unit row high.

Array drawn: ideal wire loads in the schematic
   The schematic's cw* capacitors cannot be drawn, so LVS refused them. They were removed once
   the array was extracted.

Array drawn: row-dependent ratio error
   A unit in the middle row saw a unit of its own net above and below, one at the ring saw a
   dummy on the shield, which gave 0.032 % between rows. A TopMetal1 shield line between rows
   brought the largest error to 0.005 %.

Array bench: coupling counted with the wrong sign
   Summing the charge into both summing nodes counted the coupling to the other side's node
   with the wrong sign for differential operation. Each unit's capacitance is now the charge
   into its own summing node less that into the other.

Probe names in an ngspice loop
   ``@c.xdut.xarr.$unit.c1[capacitance]`` inside ``foreach`` silently kept the previous value
   and needs ``{$unit}``, and backquote substitution in ``foreach`` crashed ngspice. The deck
   zeroes the value before each read, so a device that is not found fails the post script.

Coarse settling run stopped on VDD
   Run at reltol 1e-2 to save time, the ten-cycle settling run of one test-mode sample stopped
   at the fifth clock edge with a step too small on VDD, with or without KLU and with 1 ohm in
   the supply. At reltol 1e-3 with a largest step of 2 ns it ran there, but the random-input
   deck's settling run then stopped the same way at ff_1p32V_m40C (at 702 ns, a ph1 edge) and
   at ss_1p08V_m40C, with or without KLU. With steps of at most 1 ns it runs, so every
   conversion deck keeps reltol 1e-3 and 1 ns.

Noise from a typed sampled term
   noise.sp took kT/C from 9 x 125 fF + 260 fF, while the 224/0.25 um input pair put about
   0.9 pF on each summing node. The units now come from the array's instances and the summing
   node's total from an ac charge in the same run, and the input pair is 96/0.15 um (about
   0.24 pF).

Loop gain limited by the NMOS cascodes
   The folded cascode's NMOS side gave a cascode gain of about 20, so the loop gain was 52 dB
   at tt and 47 dB at ff_1p32V_85C. Each NMOS cascode has a common-source booster, and the
   sinks are twice as wide.

Phase margin lost to the faster loop
   The boosters and the smaller input capacitance raised the crossover, and the margin fell to
   46 to 54 deg. The Miller capacitors are 19 um a side and the nulling resistors 7 squares.

Sinks in triode at ff hot, top sources in triode at ss cold
   Under the booster-set fold node the sinks had 0.249 V against a Vdsat of 0.27 to 0.30 V at
   ff_1p32V_85C, and M7/M8 had 0.125 V against 0.136 V at ss_1p08V_m40C. The sinks are twice as
   wide with the bias mirrors scaled, and the bias's M11 is 1/3 um, which lowers VBPC.

Output common mode high at ff hot
   The output sat 12.4 mV above VCM at ff_1p32V_85C: a supply-dependent replica current, a weak
   CMFB share and a start that did not settle. The CMFB devices now carry half the output
   current and the CMFB node starts at VDD - 0.5 V. A 2.4 um replica cut the supply spread but
   added 27 mV over temperature, and 0.8 um output loads made the spread worse.

Leakage noise on floating summing nodes
   With holds that no longer load the loops, .noise integrated the leakage of the floating
   summing nodes as 1/f^2 noise (149 uV against 105 uV above 1 MHz at ff hot), which every
   cycle's reset removes. The integral starts at 100 kHz.

Amplify-phase operating point out of ph2
   From the transient's last state the operating point at ss and ff cold had the clock
   generator out of its amplify state, and the loop read -123 dB. The deck resets before the
   operating point and refuses a figure unless ph2 is asserted.

Plot numbers in a charge measurement
   ngspice numbers its plots across all analyses, so the noise deck's charge measurement read
   the wrong plot. The values are passed in shell variables.

Double-tail comparators kicking the tracking array
   With the array's edge delayed behind the latch edge, the double-tail input devices fell into
   deep triode after the latch edge and drew their channel charge from VIN while the array
   still tracked: 228 fC more from VINP than from VINN at +0.45 V, an input 3 % small and
   2 LSB of residue error a code. The comparator is now a static preamplifier and a StrongARM
   latch, which draws 1.8 fC.

Sub-ADC bench through the whole clock generator
   Driving the latch clock through the whole clock generator cost 229 s a run, because every
   clock edge costs time steps. The bench drives a copy of the clock generator's own latch-clock
   driver.

First preamplifier sizing
   A gain of 1.8 and very small latch devices gave offsets up to 31.5 mV at ff (sigma 10.8 mV),
   and in the stage a step too small on VDD at the start of ph1. 16 kohm loads (gain about 3), a
   16 um input pair, a 4/0.5 um latch pair and 0.26 um cross-coupled devices give a sigma of
   4 mV, and the stage runs.

Faster sub-ADC search
   A 3 ns first step and 2 ns largest steps ran a sub-ADC bench in 46 s but stopped with a
   step too small on the bias block's VN node in 2 of 30 runs. The bench keeps 10 ns and 1 ns.

Start-up bench on the output step
   The 100 us ramp ran with the 10 ns output step as its largest step, 11,000 time points. A
   largest step of 100 ns on that ramp gave the same figures in a quarter of the time.

Noise deck probing the schematic's capacitor names
   Written against the schematic array, the noise deck read @c.xarr.xcp1.c1 and so on, which
   the extracted array does not have, so the first whole run gave no noise figure at any corner.
   It now reads the drawn units by their extracted names, which ``make layout`` writes from the
   extracted netlist into one fragment for both decks, and stops if one is missing.

Amplify-phase operating point at ff cold
   With the mended bootstrap, the next stage's new load and the extracted array, every homotopy
   of the amplify-phase operating point failed at ff_1p32V_m40C and the transient fallback left
   the clock generator out of ph2. A node set of the phases' amplify state guides it there.

Test-mode readings during common-mode settling
   With six warm-up conversions from VDD - 0.5 V in place of the ten-cycle settling run, the
   output common mode of one mismatch sample still moved during the readings, and every unit
   read about 40 uV high (fitted gain 0.927). Twelve warm-up conversions settle it.

Common-mode settling in test mode
   The switched-capacitor CMFB keeps 0.60 to 0.61 of its error each cycle, and its settled voltage
   moves by about 20 mV with the mismatch draw, so a fixed start leaves the output common mode 130
   to 205 mV off after the first cycle. Test mode's offset reading at cycle 12 then still drifts
   by 0.4 to 0.7 mV (waveforms of testmode at tt_1p20V_27C and ss_1p08V_m40C, two samples each).
   A larger charge-transfer capacitor was tried and reverted, because stability found no operating
   point at ff_1p32V_m40C with it. The conversion decks now start with the loop settled
   (benches/settled_start.spice): until 0.1 ns, bench switches hold CMFB at the replica node CMS
   and the outputs at VCM, which is the charge that C3 and C4 settle to. At tt_1p20V_27C the
   output common mode then sits within 0.8 mV of its final value after the first conversion, and
   the differential output drifts by less than 1 uV from the third.

Cascode out of saturation at ss cold
   The settled start did not mend the test-mode failure at ss_1p08V_m40C: sample 8 still read
   every unit about 145 uV low (fitted gain 0.920) with the common mode settled. Its waveforms
   showed a differential output still ringing at the end of amplify (204 uV in the last 9 ns,
   against 1 to 4 uV in the other samples), so the reading with every unit at VCM and the unit
   readings, which start amplify from different outputs, ended at different points of the ring.
   The booster's gate-source voltage sets FOLDP, the second stage's sets GP, and there the folded
   cascode had only 35 mV between them, so the cascode was in triode and the booster loop slow.
   Boosters at 16/0.5 um with 24/1 um loads (twice the current) and cascodes at 0.5 um length
   give it 95 mV in that sample and a faster booster loop, and all ten samples pass (worst fitted gain
   0.987). Wider boosters (32 and 64 um) gave more headroom but cost loop gain and phase margin at
   ff_1p32V_85C (66.3 dB and 62.8 deg at 32 um, a gain error of 0.17 % at 64 um).

Amplify-phase operating point after the booster change
   With the resized boosters the stability bench's first operating point at ff_1p32V_m40C came
   out NaN. A 1 Tohm path on every node (rshunt, as in the conversion decks) mends it, and it
   also gives the crossing ss_1p32V_m40C an operating point.

Step too small on VDD at ff
   After the booster change, one test-mode mismatch sample at ff_1p32V_85C, the random inputs at
   ff_1p32V_85C and the supply ramp at ff_1p32V_m40C stopped with a step too small on VDD about
   1.9 ns after a clock edge. Without KLU the random run stopped at the same instant, and a
   maximum integration order of 2 did not help. The 0.1 ohm source with VDD's 4.8 pF of
   decoupling has a time constant of 0.5 ps; at 1 ohm all three runs finish with KLU. The next
   clean-clone CI still stopped twice in the same way, convert at ff_1p32V_m40C at 601.9 ns and
   aperture at ss_1p08V_m40C at 302.8 ns, both in the gap after ph2 while the open amplifier's
   booster nodes slewed. Both runs, cut short just past those instants, finished with abstol at
   1e-10 in place of 1e-12 and also with the trapezoidal method; the conversion decks now use
   abstol 1e-10, far below the switched charges. The CI run after that stopped aperture at
   ss_1p08V_m40C at 503 ns instead. With abstol at 1e-9 both aperture corners ran and gave the
   figures of the earlier runs (28.56 and 26.05 mV). The trapezoidal method also ran them but gave
   28.31 mV at ff_1p32V_85C, one decision of the 4.8 mV search step away, so the deck keeps Gear.

Comparator common mode, third attempt: switched-capacitor input (not landed)
   Each comparator sampled through 13 um cap_cmim input capacitors: the plates sat on the taps in
   ph2 while the gates were reset to VCM, the reset opened on ph2e, and the plates followed VIN in
   ph1 through NMOS switches on the stage's input bootstraps, so one pair saw every input at the
   same gate level. At ss_1p08V_m40C the thresholds were the same at 0.57, 0.60 and 0.63 V input
   common mode (2.5 mV without mismatch, against 14.5 mV at 0.57 V as drawn), and five mismatch
   samples stayed within 9.5 mV; aperture gave 28.9 and 28.8 mV and convert at tt met its rows.
   It was not landed for two reasons. Its subadc bench took 580 to 790 s a run instead of about
   50 s, because the comparators need the clock generator's full cycle and reltol 1e-4, so the
   30 runs of subadc_budget would have taken CI far past its time. Its review found that at
   ss_1p08V_m40C the gate reset, a small transmission gate nearly off at mid-rail (about 87 kohm),
   leaves the previous sample on the gates: after a full-scale sample the outer comparators'
   thresholds moved by about 8 mV, more than the redundancy has left. Its runs are recorded in
   doc/runs.rst.

Test sequencer and the planted circuit fault
--------------------------------------------

Test mode slower under the XSPICE sequencer
   With the sequencer in d_cosim and its bridges in the deck, ngspice lowered its timestep
   tolerance from 7 to 1, and a test-mode run took 146 s in place of 86 s. The deck sets
   ``xtrtol=7``, the value that the other whole-stage decks run at, and takes about 90 s again.

A missing sequencer image does not stop the deck
   When d_cosim cannot open its compiled image, ngspice prints a line, holds every output low and
   exits 0, and a port count that does not match is only a warning. The testmode post script
   now checks each conversion's pattern of test inputs at the end of amplify and their edges
   against ph2, and fails on either.

Bias slips in the amplifier stop the stability deck
   The first candidates for the second planted circuit fault were one amplifier bias device at
   half its width: the tail (M0) and one second-stage load (M15), and the bias block's cascode
   reference (M11). The first two moved the amplify-phase output common mode by 20 and 10 mV at
   ff_1p32V_85C, past the 10 mV that stability accepts, so the deck stopped with no figure, which
   is no catch. The third left every row met (77 dB, 79.9 deg at tt). The common-mode shift is
   the weak output common-mode loop of the drawn stage's review (signoff/pending, crossings). One
   Miller capacitor at half its width took the phase margin from 76.5 to 61.6 deg at ff_1p32V_85C
   and failed nothing. The planted fault is the top-plate switch at half its width, which the
   switches bench catches at ss_1p08V_m40C (445.7 ohm against 200).

One hold for both summing nodes
   ``make model-mismatch`` stopped at every one of ten samples: the amplify-phase operating point
   put the output common mode 42 to 49 mV above VCM and the output 1.1 V apart, and stability
   did the same over mismatch samples. The operating point held both summing nodes at one
   common value, so under mismatch the amplifier's input offset met an open loop at dc. Each
   summing node is now held at its own value from the bias transient. Over two samples at
   tt_1p20V_27C the output common mode then sat at 602.4 and 597.6 mV, the output 47 and 58 mV
   apart, and the phase margin was 79.2 to 80.0 deg; the nominal figures did not change.

Enclosed array
--------------

Probe cell drawn beside the array, not around it
   The probe cell placed the array with ``getcell``, which puts the subcell's lower-left corner
   at the box, so the array sat 32.5 um east and 29.8 um north of the lines drawn for it and
   KLayout found a TopMetal1 spacing error between a line and the moved array. The probe now
   places the array with its own origin on the probe's (``child 0 0 parent 0 0``).

Probe ports on the subcell only
   LVS and extraction of the probe refused it because the array's ports were labelled only inside
   the array. The port shapes are now painted and labelled in the probe's top cell as well.

Wide shield metal spacing and TopVia2 size
   Magic's check found the Metal1 to Metal4 shield strips 0.3 um apart, where metal wider than
   10 um needs 0.6 um (M1.f to M4.f), and TopVia2 drawn 0.9 um square, where Magic's via area
   includes the 0.5 um enclosures and must be 1.9 um. The strips are 0.6 um apart, the tracks
   0.6 um from their slots' edges, and each TopVia2 sits on a 1.9 um shield line.

Summing-node buses ending at the outline
   With the buses running to the outline, the probe's Metal5 line along the north edge coupled
   23.5 aF to each summing node and its TopMetal2 line 6.5 aF, through the bus ends that stood
   over the edge of the shield planes. The buses now end 3 um inside the outline, and the
   largest coupling of any line is 3.0 aF.

Aperture search
---------------

Time reversal in the search
   The first search raised its outputs 10 ns after each sampling edge with a delay inside the
   Verilog. d_cosim then cut the analog step back to that output, ngspice shortened the step
   further, and Icarus was left ahead of it: 7 time reversals at ff_1p32V_85C and 53 at
   ss_1p08V_m40C, each logged as an error, so signoff gave no figure. The search now changes its
   outputs only on a strobe that the bench drives 10 ns after its clock falls, and no reversal
   has been logged since.

Search closed outside its resolution
   Closing at 0.44 mV of probe level left 0.525 mV between the array's samples at ss_1p08V_m40C,
   because the sample read back from the residue lands up to 0.1 mV off the probe's level from
   probe to probe. The search now closes at 0.38 mV, which gave 0.440 and 0.476 mV.

Aperture margin missed at both corners
   With each change placed within 0.5 mV, comparator 1 probed at 0.57 and 0.63 V and comparator
   8 beside it, aperture_margin reads 23.68 mV at ff_1p32V_85C and 14.56 mV at ss_1p08V_m40C
   against 25.75 mV, and redundancy_sum 34.10 and 43.03 mV against 31.25 mV. The aperture part
   is 3.24 to 3.65 mV, within its 5.5 mV budget. The cause is comparator 1's static error and its
   dependence on the input common mode: -14.6 and +10.9 mV at 0.57 and 0.63 V at ss_1p08V_m40C,
   and +2.3 and +5.2 mV at 0.60 and 0.63 V at ff_1p32V_85C. It is the comparator common-mode
   fault of the design review. No circuit was changed here, because the comparator is being
   redesigned with a switched-capacitor front end, and both rows stand in signoff/pending.

Sub-ADC on its real neighbours
------------------------------

Real neighbourhood too costly for the mismatch runs
   The sub-ADC driven by the clock generator at 100 ns, with the idle amplifier on the bias block
   and the seven unit logics on the comparator outputs, cost 6.3 CPU-s a cycle at tt_1p20V_27C,
   against 0.45 s for the bench's own latch driver at 10 ns, because the clock generator's edges
   take about 220 time steps a cycle and the unit logic doubles the cost of a step. A 20 ns clock
   still cost 4.9 s a cycle, and ``trtol=30`` cut it to 1.6 s but moved thresholds by up to
   1.25 mV. A search needs about 5 decisions a comparator and common mode, so the 30 mismatch runs
   of subadc_budget over three common modes would need some 28,000 CPU-s on the real neighbours.
   The mismatch runs keep the bench's latch driver and output loads (signoff/pending,
   bench-loads), and the real neighbourhood is to run outside CI without mismatch.

Comparator common mode, fourth attempt (not landed yet)
   The comparator samples the input and its taps on capacitors and holds each pair's offset on
   its gates while tracking, with its switch phases made from LAT by a timing cell inside the
   sub-ADC, so no NMOS gate takes VIN and the sub-ADC keeps its ports. Without mismatch its
   thresholds stay within 2.5 mV at 0.57, 0.60 and 0.63 V at tt_1p20V_27C, ss_1p08V_m40C and
   ff_1p32V_85C, and its review found no charge left from the previous sample. It has not
   landed, because its review found the decision 3.2 to 3.4 ns after LAT at ss_1p08V_m40C and the
   timing cell on VDD (design review, findings 36 and 37), and because a subadc run costs 205 to
   230 CPU-s, about 6,600 CPU-s for CI's 30 runs at one common mode.

Comparator common mode, fifth attempt (not landed)
   One NMOS pair per comparator has its gates on the top plates of two input capacitors. While
   LAT is low the plates follow VINP and VINN through CMOS switches, the latch fires on LAT
   itself, and after the decision the plates go to the comparator's two taps while one 4 um PMOS
   shorts the two gates; the phases come from LAT on DVDD. It met what the fourth attempt missed:
   the thresholds moved by at most 1 mV between 0.57, 0.60 and 0.63 V at tt_1p20V_27C,
   ss_1p08V_m40C and ff_1p32V_85C, the decisions came 0.41 to 1.04 ns after LAT, a full-scale
   previous sample left at most 0.25 mV on the gates, and convert at tt_1p20V_27C met every row.
   It has not landed, for four reasons. A subadc run costs 2.5 to 2.7 CPU-s a cycle against 0.54,
   about 190 time points a cycle against 85 because the hold's switch edges follow each edge of
   LAT, so the 30 runs would take about 10,000 CPU-s. Its thresholds lie 1 to 2 % inside nominal
   (4.82, 7.68 and 3.69 mV without mismatch), of which about 0.4 % is the references' drop and
   the rest is not traced. Over three mismatch samples at ss_1p08V_m40C one reached 20.16 mV. The
   latch's reset kick lifts all taps together by 4.7 to 9.6 mV at the instant that the gates are
   released, which moves no threshold but is past the ladder's 1 mV. The design is on branch c5;
   its runs are in the record of runs and its own failures in that branch's design failures. It
   was not sent to a reviewer, because it did not meet the targets that landing needs.

Sub-ADC bench over the common-mode range
----------------------------------------

Thresholds that depended on the order of the trials
   With the input stepping 2.5 ns before each latch edge and the comparators taken in turn, the
   taps were still up to 1.8 mV from their quiet values at the latch edge, and comparators 9 to
   13 read up to 3 mV apart between tt runs whose trials came in another order. The input now
   steps 1 ns into the reset phase, and the thresholds of default and tight tolerances then
   agreed within 0.5 mV.

Trapezoidal integration at ss cold
   With ``method=trap`` the thresholds at tt agreed with those of tight tolerances within 0.25
   mV on 22 % fewer time points, but one of two mismatch samples at ss_1p08V_m40C stopped with a
   step too small on VDD, and with ``xmu=0.4`` both did. On the later search, with brackets of
   0.25 mV and no mismatch, it cost 22 % less than gear but read comparator 12 at 0.63 V at
   ss_1p08V_m40C 0.75 mV from the tight tolerances on the same number of cycles. The deck keeps
   gear.

Latch edge after the deck's stop through the clock generator
   Through the clock generator at a 10 ns period, LAT fell 2.25 ns after CLK rose at
   ff_1p32V_85C and later still at ss_1p08V_m40C, after the instant at which the search stops to
   read the decision, so the search found no latch edge. The neighbour deck runs at 20 ns with
   the input step 6 ns after CLK rises; LAT falls 3.4 ns after CLK at ss_1p08V_m40C.

Step too small on VDD in the neighbour deck
   With steps of up to 1 ns the neighbour deck stopped at ss_1p08V_m40C with a step too small on
   VDD at 63 ns. Its steps are 0.2 ns at most, as in the model's threshold search.

Step too small on VDD in the CI deck
   With ``abstol=1e-10`` mismatch sample 3 at tt_1p20V_27C stopped with a step too small on VDD
   at 1.24 us. With ``abstol=1e-9``, as in the aperture deck, it ran.

Step too small on VDD at the end of a latch decision
   The search that opens the outer common modes from their inward neighbours stops the transient
   28 to 39 times a run instead of 10 to 12. With steps of up to 0.5 ns, mismatch sample 10 at
   ss_1p08V_m40C stopped with a step too small on VDD at 1.426 us, 1.2 ns after LAT rose in the
   first cycle after a stop, and so it did with the default sparse solver and with ``itl4=50``.
   Steps of up to 0.25 ns ran that sample but stopped sample 2 at 916 ns, and steps of 0.25 ns
   with ``abstol=1e-8`` ran sample 2 but stopped samples 9 and 10 at 1.446 and 1.276 us. Every
   stop came about 1 ns after LAT rose at ss_1p08V_m40C, as the latches reached the rails, and
   not always in the first cycle after a stop of the search. Newton's iterations there failed
   down to steps of 1e-22 s, with the rppd models warning of voltages past their vmax. Neither
   change removed the stops, so the deck keeps 0.5 ns and ``abstol=1e-9``. The cause is not found
   yet, and one or two of the ten samples at ss_1p08V_m40C stop with any of these settings.

Stop at ss cold after the merge
   On the merged deck and ladder, sample 7 of the ten at ss_1p08V_m40C stopped at 1.936 us, after
   singular matrices reported at an internal node of a ladder resistor and, in other stops, at a
   PSP device's internal noise node, DL and the latch's XA. On hand copies of that sample's deck,
   ``gmin=1e-10`` stopped at the same instant, ``reltol=5e-4`` stopped at 116 ns, and
   ``rshunt=1e12`` over all ten samples moved the stop to sample 5. A 2 fF wire load on each of
   the latch's inner nodes XA, XB and XS, which alone had none, ran sample 7 through but stopped
   sample 10 at 0.696 us and the aperture deck at ss_1p08V_m40C at 1.003 us, so it was not kept.
   The stop is not mended.

Aperture deck stopped at ss cold on the larger tap capacitors
   In the sign-off run of commit dc1cb62 the aperture deck at ss_1p08V_m40C stopped with a step
   too small at 1.603 us, a singular matrix reported at comparator 4's XA. The same deck with the
   ladder's former 18 um capacitors ran through (aperture_margin 14.56 mV, as before the merge).
   On hand copies of the stopped deck, ``abstol=1e-10`` stopped at 1.203 us and ``xtrtol=5`` at
   0.851 us, while ``reltol=5e-4`` (14.54 mV) and steps of 0.5 ns at most (14.56 mV) ran through.
   The deck now takes steps of 0.5 ns at most.

Cost of the three-common-mode search
   The 30 runs of subadc_budget and ladder_tap_error took 3,157 CPU-s at 164 to 222 cycles a
   run, against the 1,500 that CI's 7,500 leaves them. The typical corner now searches 0.60 V
   only, the middle pairs widen from 2 mV, and the 0.57 and 0.63 V pairs start from a shift
   extrapolated from their inward neighbours. That cut the cycles to 50 to 68 a run at typical
   and 132 to 186 at the two other corners, about 3,700 for the 30 runs or about 2,050 CPU-s at
   the idle rate of 0.55 CPU-s a cycle, still past the budget. The remaining cycles are close to
   the search's floor (two a pair and about 4.5 for a middle pair under mismatch), and the
   per-cycle savings tried either moved thresholds past 0.5 mV (trapezoidal integration, looser
   ``trtol``) or saved little (steps of 1 ns, ``vntol``, a 6 ns cycle).

Tap error with the order of the trials
   The tap error is read at the latch edges of the search's own cycles, so it follows the input
   steps that the search happens to make. Without mismatch at ss_1p08V_m40C it read 0.56 mV on
   the old order and 1.19 mV on the new one, and on the new order the tight tolerances read
   0.65 mV where the default ones read 1.19 mV. The figure is therefore good to about 0.5 mV,
   and a tap row closer to its limit than that needs a fixed input sequence.


Ladder taps' recovery from kickback
-----------------------------------

Taps held down by the preamplifiers' recovery from the latch reset
   With 18 x 18 um capacitors on the used taps the taps were up to 2.31 mV below their quiet
   values at the latch edge at ff_1p32V_85C without mismatch, and 1.82 to 3.39 mV in three
   mismatch samples. Every tap moved the same way, the middle ones most (T21 -2.26 mV, T3
   -0.88 mV in the worst cycle), while each tap's time average equalled its quiet value within
   0.01 mV and the reference pins moved by 0.02 mV at most, so neither a static shift nor the
   reference sources' impedance was the cause. When LAT falls, each latch pair's common source
   rises from 0 to 1.08 V and lifts the preamplifier outputs (comparator 7's DL from 0.94 to
   1.31 V), which kicks the taps up by about 11 mV through the reference pairs. The outputs then
   recover through their 16 kohm loads over 2 to 3 ns, and a pair that the input has switched
   fully runs in triode, so its common source drifts too (comparator 1's by 40 mV between 2 and
   4.9 ns after the reset). That slow recovery pulls the taps down through the reference pairs'
   gate capacitance after the fast kick has decayed, and the ladder's slowest mode is too slow
   to return them by the edge: the taps sat near -2 mV from 3 ns after the input step until the
   edge, and the onset of the latch's own kick added 0.35 mV in the last 50 ps before LAT's
   mid-swing. Without the capacitors the taps were 6.41 mV off, and with twice the ladder current
   and the old capacitors 1.90 mV (hand runs).

Tap capacitors of 36 x 36 um (first attempt)
   Four times the capacitance on each used tap, 13,608 um2 more cap_cmim at the same 109 uA,
   brought the nominal run at ff_1p32V_85C to 0.86 mV, but three mismatch samples gave 0.98 to
   1.07 mV, with no margin. The worst taps moved out to T7 to T11, where the kick of the input
   step now decays over a slower mode.

Segments twice as wide (second attempt)
   Segments of 8 x 2.14 um (78 ohm) with the 36 x 36 um capacitors gave 0.66 mV without mismatch
   and 0.63 to 0.91 mV in three mismatch samples at ff_1p32V_85C, a 9 % margin. The ladder then
   draws 217 uA at ff_1p32V_85C, and the doubled drop in the 10 ohm reference sources narrows the
   span and moves every threshold, so the threshold error without mismatch went from 5.77 to
   7.52 mV at ff_1p32V_85C and from 6.62 to 8.22 mV at tt_1p20V_27C (14.51 to 13.03 mV at
   ss_1p08V_m40C). The segments went back to 4 x 2.14 um.

Tap capacitors of 54 x 54 um (third attempt, kept)
   Nine times the original capacitance, 4.4 pF on each used tap and 36,288 um2 more cap_cmim, at
   the original segments held the taps within 0.52 mV of their quiet values without mismatch at
   ff_1p32V_85C, 0.52 to 0.69 mV over the row's ten mismatch samples there and 0.48 to 0.69 mV
   over those at tt_1p20V_27C, and 0.22 mV without mismatch and 0.38 to 0.54 mV over nine
   samples at ss_1p08V_m40C, where the tenth stopped (below). The ladder current is unchanged
   (109 uA at ff_1p32V_85C), and the thresholds without mismatch stayed within one 1 mV bracket
   of the old ladder's. A kick now leaves a smaller step on each tap, and because the kicks of a cycle
   nearly cancel in charge (each tap's time average equals its quiet value), the tap stays near
   its average. Each capacitor is 2,916 um2, within the kit's 5,625 um2 for one MIM device.

Step too small on VDD at ss_1p08V_m40C with the 54 x 54 um capacitors (open)
   Mismatch sample 9 of the row's draw at ss_1p08V_m40C stopped with a step too small on VDD at
   206 ns, at a latch edge, so that run gave no value to ladder_tap_error, subadc_threshold or
   subadc_budget, and all three fail at that corner. By hand the same deck with the
   18 x 18 um capacitors ran to its end (taps 1.16 mV off, threshold error 16.52 mV), and with
   the deck's largest step at 0.25 ns in place of 0.5 ns it stopped the same way at 1.406 us.
   The nine other samples ran. The bench's step control was not changed here, since the deck
   is not this ladder's to edit, and the stop is not mended yet.
