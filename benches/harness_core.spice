* substrate of the rppd resistors
.global sub!
vsub sub! 0 0

* a 1 Tohm path on every node: without it the nodes that only capacitors reach keep the
* operating point at ss_1p08V_m40C from converging
.options rshunt=1e12

* references through their source impedances
vsrefp vrefp_src 0 {vcm+vref}
rrefp vrefp_src vrefp {rref}
vsrefn vrefn_src 0 {vcm-vref}
rrefn vrefn_src vrefn {rref}
vsvcm vcm_src 0 {vcm}
rvcm vcm_src vcm {rref}
vsrefpl vrefpl_src 0 {vcm+vref}
rrefpl vrefpl_src vrefp_ladder {rref}
vsrefnl vrefnl_src 0 {vcm-vref}
rrefnl vrefnl_src vrefn_ladder {rref}

* clock: sampling first, 200 ps edges
vsclk clk_src 0 pulse({dvdd} 0 50n 0.2n 0.2n 49.8n {period})
rclk clk_src clk {rsrc}

* input through its source impedance
rinp vinp_src vinp {rsrc}
rinn vinn_src vinn {rsrc}

xdut vdd 0 dvdd vinp vinn vrefp vrefn vcm vrefp_ladder vrefn_ladder clk test
+ tup1 tup2 tup3 tup4 tup5 tup6 tup7 tup8
+ tdn1 tdn2 tdn3 tdn4 tdn5 tdn6 tdn7 tdn8
+ voutp voutn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ph1 ph2 ph2e stage

* next stage
vsnext vnext_src 0 {vcmi_next}
rnext vnext_src vcmi_next {rref}
xnextp voutp ntp nbp ph2 ph2e vcmi_next dvdd 0 nextstage
xnextn voutn ntn nbn ph2 ph2e vcmi_next dvdd 0 nextstage

.save v(vinp_src) v(vinn_src) v(vinp) v(vinn) v(xdut.cmfb) v(xdut.ck1e) v(ph2e) v(ph2) v(xdut.ck2)
.save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14)
.save v(voutp) v(voutn) v(nbp) v(nbn) v(ntp) v(ntn) v(vrefp) v(vrefn) v(xnextp.ph2b)
.save v(xdut.up1) v(xdut.up2) v(xdut.up3) v(xdut.up4) v(xdut.up5) v(xdut.up6) v(xdut.up7) v(xdut.up8)
.save v(xdut.dn1) v(xdut.dn2) v(xdut.dn3) v(xdut.dn4) v(xdut.dn5) v(xdut.dn6) v(xdut.dn7) v(xdut.dn8)
.save v(vdd_src) v(dvdd_src) v(vrefp_src) v(vrefn_src) v(vcm_src) v(vrefpl_src) v(vrefnl_src)
.save i(vsvdd) i(vsdvdd) i(vsrefp) i(vsrefn) i(vsvcm) i(vsrefpl) i(vsrefnl)
