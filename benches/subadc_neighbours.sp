sub-ADC thresholds at three input common modes among the stage's own neighbours

.param tper=20n tchange=6n tedge=150p rsrc=50 rref=10
.param vcm=0.6 vref=0.25 cm_low=0.57 cm_high=0.63
.param resolution=1m max_cycles=400
.csparam tper={tper} tchange={tchange} tedge={tedge} vref={vref}
.csparam cm_mid={vcm} cm_low={cm_low} cm_high={cm_high} resolution={resolution} max_cycles={max_cycles}
* decisions are read 0.2 ns before the latch resets, and the run stops 0.3 ns before each input step;
* LAT falls up to 3.4 ns after CLK rises (ss_1p08V_m40C)
.csparam tread_lead=0.2n tlead=0.3n
* steps of 0.2 ns at most: with 1 ns the run at ss_1p08V_m40C stopped with a step too small on VDD
.csparam tmax=0.2n
* taps are judged where the comparators use them: at the latch edge (tap_edge 1) for the
* preamplified latch, as LAT falls (tap_edge -1) for a front end that lands on the taps during LAT
.csparam tap_edge=1 tap_delay=0

* substrate of the rppd resistors
.global sub!
vsub sub! 0 0

* supplies through their source impedances, with the stage's own decoupling
vsvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vsdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1
xdecap1 vdd 0 cap_cmim w=40u l=40u m=1
xdecap2 vdd 0 cap_cmim w=40u l=40u m=1
xdecap3 dvdd 0 cap_cmim w=40u l=40u m=1
xdecap4 dvdd 0 cap_cmim w=40u l=40u m=1

* common mode and the ladder's references
vsvcm vcm_src 0 {vcm}
rvcm vcm_src vcm {rref}
vsrefpl vrefpl_src 0 {vcm+vref}
rrefpl vrefpl_src vrefp_ladder {rref}
vsrefnl vrefnl_src 0 {vcm-vref}
rrefnl vrefnl_src vrefn_ladder {rref}

* clock, sampling first; the comparators latch as ck1e falls
vsclk clk_src 0 pulse({dvdd} 0 {tper/2} 0.2n 0.2n {tper/2-0.2n} {tper})
rclk clk_src clk {rsrc}
xclk clk ck1 ck1b ck1e ck1eb ck2 ck2b ck2e ck2eb lat ph1 ph2 ph2e dvdd 0 clockgen

* input through its source impedance; the search writes both sources
vsinp vinp_src 0 pwl(0 {vcm})
vsinn vinn_src 0 pwl(0 {vcm})
rinp vinp_src vinp {rsrc}
rinn vinn_src vinn {rsrc}

* bias block with the amplifier on its lines, inputs at VCMI as the top-plate switches hold them
xbias vbp vbpc vbn vbnc vcmi vbcmp vdd 0 bias
xota vcmi vcmi outp outn vcm ck1 ck1b ck2 ck2b vbp vbpc vbn cmfb cmfb vdd 0 ota

xsubadc vinp vinn vrefp_ladder vrefn_ladder lat vbcmp q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 vdd 0 subadc

* unit logic on the outputs, as in the stage: unit u takes Q(7+u) and QB(8-u)
rtest test 0 1k
xlog1 q8 qb7 test 0 0 ck1 ck1b ck2 ck2b up1 upb1 dn1 dnb1 cm1 cmb1 dvdd 0 unit_logic
xlog2 q9 qb6 test 0 0 ck1 ck1b ck2 ck2b up2 upb2 dn2 dnb2 cm2 cmb2 dvdd 0 unit_logic
xlog3 q10 qb5 test 0 0 ck1 ck1b ck2 ck2b up3 upb3 dn3 dnb3 cm3 cmb3 dvdd 0 unit_logic
xlog4 q11 qb4 test 0 0 ck1 ck1b ck2 ck2b up4 upb4 dn4 dnb4 cm4 cmb4 dvdd 0 unit_logic
xlog5 q12 qb3 test 0 0 ck1 ck1b ck2 ck2b up5 upb5 dn5 dnb5 cm5 cmb5 dvdd 0 unit_logic
xlog6 q13 qb2 test 0 0 ck1 ck1b ck2 ck2b up6 upb6 dn6 dnb6 cm6 cmb6 dvdd 0 unit_logic
xlog7 q14 qb1 test 0 0 ck1 ck1b ck2 ck2b up7 upb7 dn7 dnb7 cm7 cmb7 dvdd 0 unit_logic

.include ../spice/subadc.spice

* abstol 1e-9 as in subadc; with 1e-10 the run at ff_1p32V_m40C stopped with a step too small on VDD
.options method=gear reltol=1e-3 klu abstol=1e-9
.include subadc_saves.spice
.include subadc_search.spice
.end
