sub-ADC thresholds at one or three input common modes

* cm_low and cm_high are left out of the search while they equal vcm; the rows of the slow and
* fast corners set them to 0.57 and 0.63 V
.param tper=10n tchange=1n tedge=150p rsrc=50 rref=10
.param vcm=0.6 vref=0.25 cm_low={vcm} cm_high={vcm}
.param resolution=1m max_cycles=400
.csparam tper={tper} tchange={tchange} tedge={tedge} vref={vref}
.csparam cm_mid={vcm} cm_low={cm_low} cm_high={cm_high} resolution={resolution} max_cycles={max_cycles}
* decisions are read 0.2 ns before the latch resets, and the run stops 0.3 ns before each input step
.csparam tread_lead=0.2n tlead=0.3n
* steps of 0.5 ns at most: with 1 ns one mismatch sample at ss_1p08V_m40C stopped with a step
* too small on VDD at the first latch edge after a stop of the search
.csparam tmax=0.5n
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

* The clock generator and the unit logic on the outputs cost about eight times as much a cycle, so
* the latch clock comes through a copy of the generator's own LAT driver and the outputs carry
* only their own wire; make subadc-neighbours runs the real ones and records the difference.
vlatch latch_source 0 pulse(0 {dvdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rlatch latch_source latch_request {rsrc}
xdrvp lat_b latch_request dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdrvn lat_b latch_request 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xlatp lat lat_b dvdd dvdd sg13_lv_pmos w=16u l=0.13u ng=4
xlatn lat lat_b 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
* the clock generator's wire estimate on its latch clock
cwlat lat 0 50f

* input through its source impedance; the search writes both sources
vsinp vinp_src 0 pwl(0 {vcm})
vsinn vinn_src 0 pwl(0 {vcm})
rinp vinp_src vinp {rsrc}
rinn vinn_src vinn {rsrc}

* bias block with the amplifier on its lines, inputs at VCMI and its switches held in the
* sampling phase
xbias vbp vbpc vbn vbnc vcmi vbcmp vdd 0 bias
vph1 ph1 0 {dvdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {dvdd}
xota vcmi vcmi outp outn vcm ph1 ph1b ph2 ph2b vbp vbpc vbn cmfb cmfb vdd 0 ota

xsubadc vinp vinn vrefp_ladder vrefn_ladder lat vbcmp q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 vdd 0 subadc

.include ../spice/subadc.spice

* abstol 1e-9: at 1e-10 one mismatch sample at tt_1p20V_27C stopped with a step too small on VDD
.options method=gear reltol=1e-3 klu abstol=1e-9
.include subadc_saves.spice
.include subadc_search.spice
.end
