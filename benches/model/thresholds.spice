* sub-ADC threshold search for the error model: the sub-ADC, the bias block and the amplifier
* that shares it, and the clock generator at 100 MHz; the script writes the input, one
* comparator a cycle
* The unit logic is left off the decisions: each comparator drives it through its own output
* inverters, after the latch has decided, and the logic would double the cost of a cycle.
.param vcm=0.6 vref=0.25 rref=10 rsrc=50
.param period=10n

* substrate of the rppd resistors
.global sub!
vsub sub! 0 0

* supplies and references through their source impedances, as in the stage's harness
vsvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vsdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1

* the stage's own supply decoupling, 4.8 pF on each supply; without it the search at
* ff_1p32V_85C stopped with a step too small on VDD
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
vsclk clk_src 0 pulse({dvdd} 0 {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clk {rsrc}
xclk clk ck1 ck1b ck1e ck1eb ck2 ck2b ck2e ck2eb lat ph1 ph2 ph2e dvdd 0 clockgen

* input through its source impedance
rinp vinp_src vinp {rsrc}
rinn vinn_src vinn {rsrc}

xbias vbp vbpc vbn vbnc vcmi vbcmp vdd 0 bias
xsub vinp vinn vrefp_ladder vrefn_ladder lat vbcmp q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 vdd 0 subadc

* the amplifier on the bias lines, its inputs at VCMI as the top-plate switches hold them
xota vcmi vcmi outp outn vcm ck1 ck1b ck2 ck2b vbp vbpc vbn cmfb cmfb vdd 0 ota

.include ../../spice/subadc.spice

.options method=gear reltol=1e-3 klu abstol=1e-10
.save v(lat) v(vinp_src) v(vinn_src) v(vrefp_ladder) v(vrefn_ladder) v(vrefpl_src) v(vrefnl_src)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
.save v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8) v(qb9) v(qb10) v(qb11) v(qb12) v(qb13) v(qb14)
