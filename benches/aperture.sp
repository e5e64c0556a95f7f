aperture: whole stage, code changes of full-scale sine samples placed by a search in one transient
* Each probe is a full-scale sine at fs/2 that passes one comparator's threshold, rising or falling,
* at the sampling edge. The search in aperture_search.sv reads the decision on the strobe, 10 ns
* after the bench clock falls, and sets the next probe's phase and common mode, which ramp in the
* amplify phase. At fs/2 the slope at each threshold is the limit of a sine just under fs/2.
.param period=100n
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10
.param amplitude=0.5 cm_step=0.03 ramp=30n strobe=60n

.include ../spice/stage.spice
.include ../spice/subadc.spice
.include nextstage.spice
.include harness.spice

.include idle_test.spice

* search: the sampling edge, a strobe and the decisions in, the phase code, common mode and end out
vstrobe strobe 0 pulse(0 {dvdd} {strobe} 0.2n 0.2n 20n {period})
asearch_in [xdut.ck1e strobe q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14]
+ [sample_logic strobe_logic q1_logic q2_logic q3_logic q4_logic q5_logic q6_logic q7_logic q8_logic q9_logic
+ q10_logic q11_logic q12_logic q13_logic q14_logic] search_in
.model search_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
asearch [sample_logic strobe_logic q1_logic q2_logic q3_logic q4_logic q5_logic q6_logic q7_logic q8_logic
+ q9_logic q10_logic q11_logic q12_logic q13_logic q14_logic]
+ [phase23_logic phase22_logic phase21_logic phase20_logic phase19_logic phase18_logic
+ phase17_logic phase16_logic phase15_logic phase14_logic phase13_logic phase12_logic
+ phase11_logic phase10_logic phase9_logic phase8_logic phase7_logic phase6_logic phase5_logic
+ phase4_logic phase3_logic phase2_logic phase1_logic phase0_logic cm_up_logic cm_down_logic
+ done_logic] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/aperture_search.vvp"] delay=1p
asearch_out [phase23_logic phase22_logic phase21_logic phase20_logic phase19_logic phase18_logic
+ phase17_logic phase16_logic phase15_logic phase14_logic phase13_logic phase12_logic
+ phase11_logic phase10_logic phase9_logic phase8_logic phase7_logic phase6_logic phase5_logic
+ phase4_logic phase3_logic phase2_logic phase1_logic phase0_logic cm_up_logic cm_down_logic
+ done_logic]
+ [phase23 phase22 phase21 phase20 phase19 phase18 phase17 phase16 phase15 phase14 phase13
+ phase12 phase11 phase10 phase9 phase8 phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ cm_up cm_down done] search_out
.model search_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise={ramp} t_fall={ramp}

* input: phase in two's complement, 2 pi / 65536 a code
btheta theta 0 v = 2*pi/65536*(-8388608*v(phase23) + 4194304*v(phase22) + 2097152*v(phase21) +
+ 1048576*v(phase20) + 524288*v(phase19) + 262144*v(phase18) + 131072*v(phase17) +
+ 65536*v(phase16) + 32768*v(phase15) + 16384*v(phase14) + 8192*v(phase13) + 4096*v(phase12) +
+ 2048*v(phase11) + 1024*v(phase10) + 512*v(phase9) + 256*v(phase8) + 128*v(phase7) +
+ 64*v(phase6) + 32*v(phase5) + 16*v(phase4) + 8*v(phase3) + 4*v(phase2) + 2*v(phase1) +
+ 1*v(phase0))
bcm cm_in 0 v = {vcm} + {cm_step}*(v(cm_up) - v(cm_down))
bsinp vinp_src 0 v = v(cm_in) + {amplitude/2}*sin(pi*time/{period} + v(theta))
bsinn vinn_src 0 v = v(cm_in) - {amplitude/2}*sin(pi*time/{period} + v(theta))
.save v(xdut.lat) v(theta) v(cm_in) v(done)

.include settled_start.spice

* abstol 1e-9: at 1e-10, as in convert, the run at ss_1p08V_m40C stopped with a step too small on
* VDD at 503 ns
.options method=gear reltol=1e-3 klu abstol=1e-9

.control
set num_threads=1
* XSPICE bridges make ngspice drop trtol from 7 to 1; this keeps the whole-stage benches' value
set xtrtol=7
* the search raises done after its last probe's conversion; 120 conversions bound the run
stop when v(done) > 0.5
* steps of 0.5 ns at most: with 1 ns the run at ss_1p08V_m40C stopped with a step too small at
* 1.6 us once the ladder's taps carried 54 um capacitors
tran 0.1n 12000n 0 0.5n
set filetype=binary
write aperture.raw
.endc
.end
