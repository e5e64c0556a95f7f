clock phases and unit switch drive order

.param tclk=100n
.param edge=150p
.param rsrc=50
.param vin=0.6
.param vcm=0.6 vref=0.25 vcmi_next=0.35

* the run starts from a supply ramp, because the operating point with both bootstraps fails at ss cold
vdvdd dvdd 0 pwl(0 0 5n {dvdd})
vvdd vdd 0 pwl(0 0 5n {vdd})
vvss vss 0 0
.global sub!
vsub sub! 0 0

* clock and levels
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_src clk {rsrc}
vin_p vin_src 0 {vin}
rvin vin_src vin {rsrc}
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10

* decisions: unit 1 up before ph2, unit 2 down late in ph2, the others undecided
vqh1 qh1_src 0 pulse(0 {dvdd} {tclk+1.6n} {edge} {edge} {tclk/2-0.6n} {10*tclk})
rqh1 qh1_src qh1 {rsrc}
vql2 ql2_src 0 pulse(0 {dvdd} {tclk+6n} {edge} {edge} {tclk/2-5n} {10*tclk})
rql2 ql2_src ql2 {rsrc}

* test inputs, ignored until TEST rises: unit 1 up, unit 3 asks for both references
vtest test_src 0 0
rtest test_src test {rsrc}
vtup tup_src 0 {dvdd}
rtup tup_src tup {rsrc}
vtdn tdn_src 0 {dvdd}
rtdn tdn_src tdn {rsrc}

xclk clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat ph1_out ph2_out ph2e_out dvdd vss clockgen

* every load of the phases is the stage's own cell: the extracted array, the amplifier and its
* bias, the sub-ADC on LAT and the next stage on the buffered outputs; units 1 to 3 take their
* decisions from bench sources, so that the drive order can be timed, and units 4 to 8 from the
* sub-ADC as in the stage
xbias vbp vbpc vbn vbnc vcmi vbcmp vdd vss bias
xota sumn sump voutp voutn vcm ph1 ph1b ph2 ph2b vbp vbpc vbn cmfb cmfb vdd vss ota
xtopp sump vcmi ph1e ph1eb dvdd vss topplate_switch
xtopn sumn vcmi ph1e ph1eb dvdd vss topplate_switch
cwsump sump vss 10f
cwsumn sumn vss 10f
xarr sump sumn bp1p bp2p bp3p bp4p bp5p bp6p bp7p bp8p bpfp bp1n bp2n bp3n bp4n bp5n bp6n bp7n bp8n bpfn vcm array
xfbp bpfp voutp vcm ph1 ph1b ph2 ph2b dvdd vss fb_switch
xfbn bpfn voutn vcm ph1 ph1b ph2 ph2b dvdd vss fb_switch
xbootp vin gp ph1 ph1b test dvdd vss bootstrap
xbootn vin gn ph1 ph1b test dvdd vss bootstrap

* units 1 to 3 on bench decisions
xl1 qh1 vss test tup vss ph1 ph1b ph2 ph2b up1 upb1 dn1 dnb1 cm1 cmb1 dvdd vss unit_logic
xl2 vss ql2 test vss vss ph1 ph1b ph2 ph2b up2 upb2 dn2 dnb2 cm2 cmb2 dvdd vss unit_logic
xl3 vss vss test tup tdn ph1 ph1b ph2 ph2b up3 upb3 dn3 dnb3 cm3 cmb3 dvdd vss unit_logic
xs1p bp1p vin gp vrefp vrefn vcm up1 upb1 dn1 dnb1 cm1 cmb1 dvdd vss unit_switch
xs1n bp1n vin gn vrefn vrefp vcm up1 upb1 dn1 dnb1 cm1 cmb1 dvdd vss unit_switch
xs2p bp2p vin gp vrefp vrefn vcm up2 upb2 dn2 dnb2 cm2 cmb2 dvdd vss unit_switch
xs2n bp2n vin gn vrefn vrefp vcm up2 upb2 dn2 dnb2 cm2 cmb2 dvdd vss unit_switch
xs3p bp3p vin gp vrefp vrefn vcm up3 upb3 dn3 dnb3 cm3 cmb3 dvdd vss unit_switch
xs3n bp3n vin gn vrefn vrefp vcm up3 upb3 dn3 dnb3 cm3 cmb3 dvdd vss unit_switch

* units 4 to 8 as in the stage, at VCM in the test run
xl4 q11 qb4 test vss vss ph1 ph1b ph2 ph2b up4 upb4 dn4 dnb4 cm4 cmb4 dvdd vss unit_logic
xl5 q12 qb3 test vss vss ph1 ph1b ph2 ph2b up5 upb5 dn5 dnb5 cm5 cmb5 dvdd vss unit_logic
xl6 q13 qb2 test vss vss ph1 ph1b ph2 ph2b up6 upb6 dn6 dnb6 cm6 cmb6 dvdd vss unit_logic
xl7 q14 qb1 test vss vss ph1 ph1b ph2 ph2b up7 upb7 dn7 dnb7 cm7 cmb7 dvdd vss unit_logic
xl8 vss vss test vss vss ph1 ph1b ph2 ph2b up8 upb8 dn8 dnb8 cm8 cmb8 dvdd vss unit_logic
xs4p bp4p vin gp vrefp vrefn vcm up4 upb4 dn4 dnb4 cm4 cmb4 dvdd vss unit_switch
xs4n bp4n vin gn vrefn vrefp vcm up4 upb4 dn4 dnb4 cm4 cmb4 dvdd vss unit_switch
xs5p bp5p vin gp vrefp vrefn vcm up5 upb5 dn5 dnb5 cm5 cmb5 dvdd vss unit_switch
xs5n bp5n vin gn vrefn vrefp vcm up5 upb5 dn5 dnb5 cm5 cmb5 dvdd vss unit_switch
xs6p bp6p vin gp vrefp vrefn vcm up6 upb6 dn6 dnb6 cm6 cmb6 dvdd vss unit_switch
xs6n bp6n vin gn vrefn vrefp vcm up6 upb6 dn6 dnb6 cm6 cmb6 dvdd vss unit_switch
xs7p bp7p vin gp vrefp vrefn vcm up7 upb7 dn7 dnb7 cm7 cmb7 dvdd vss unit_switch
xs7n bp7n vin gn vrefn vrefp vcm up7 upb7 dn7 dnb7 cm7 cmb7 dvdd vss unit_switch
xs8p bp8p vin gp vrefp vrefn vcm up8 upb8 dn8 dnb8 cm8 cmb8 dvdd vss unit_switch
xs8n bp8n vin gn vrefn vrefp vcm up8 upb8 dn8 dnb8 cm8 cmb8 dvdd vss unit_switch

* references
vvrefp vrefp_src 0 {vcm+vref}
rvrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 {vcm-vref}
rvrefn vrefn_src vrefn 10
vvrefpl vrefpl_src 0 {vcm+vref}
rvrefpl vrefpl_src vrefp_ladder 10
vvrefnl vrefnl_src 0 {vcm-vref}
rvrefnl vrefnl_src vrefn_ladder 10

* sub-ADC on LAT; with both inputs at VCM it leaves units 4 to 7 undecided. Its outputs to
* units 1 to 3 are left open, because those units take bench decisions.
xsub vin vin vrefp_ladder vrefn_ladder lat vbcmp q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 vdd vss subadc

* next stage on the buffered phases
vvnext vnext_src 0 {vcmi_next}
rvnext vnext_src vcmi_next 10
xnextp voutp ntp nbp ph2_out ph2e_out vcmi_next dvdd vss nextstage
xnextn voutn ntn nbn ph2_out ph2e_out vcmi_next dvdd vss nextstage
cwph1out ph1_out vss 20f

.include ../spice/subadc.spice
.include nextstage.spice

.ic v(cmfb)={vdd-0.5}
.options method=gear reltol=1e-3 klu

.control
set num_threads=1
save v(clk) v(ph1) v(ph1e) v(ph2) v(ph2e) v(lat) v(ph2_out) v(ph2e_out) v(gp) v(vin) v(dvdd)
+ v(up1) v(upb1) v(cm1) v(cmb1) v(dn2) v(dnb2) v(cm2) v(cmb2) v(up3) v(upb3) v(dn3) v(dnb3) v(cm3) v(cmb3)
tran 20p 160n 0 100p uic

* levels: half swing for the phases, a quarter swing for switch gates
let dv = v(dvdd)[length(time) - 1]
let vh = dv/2
let vlo = dv/4
let vhi = 3*dv/4
let vg = v(vin)[0] + dv/4
let t12 = 100n
let t21 = 150n

* phases around ph1 to ph2 (t12) and ph2 to ph1 (t21)
meas tran ph1e_f when v(ph1e)=$&vh fall=1 td=$&t12
meas tran ph1_f when v(ph1)=$&vh fall=1 td=$&t12
meas tran ph2_r when v(ph2)=$&vh rise=1 td=$&t12
meas tran lat_r when v(lat)=$&vh rise=1 td=$&t12
meas tran ph2e_f when v(ph2e)=$&vh fall=1 td=$&t21
meas tran ph2_f when v(ph2)=$&vh fall=1 td=$&t21
meas tran ph1_r when v(ph1)=$&vh rise=1 td=$&t21
meas tran lat_f when v(lat)=$&vh fall=1 td=$&t21
meas tran ph2eo_f when v(ph2e_out)=$&vh fall=1 td=$&t21
meas tran ph2o_f when v(ph2_out)=$&vh fall=1 td=$&t21
let gap12_ns = (ph2_r - ph1_f)*1e9
let gap21_ns = (ph1_r - ph2_f)*1e9
let gap_min_ns = gap12_ns
if gap21_ns < gap12_ns
  let gap_min_ns = gap21_ns
end
let gap_max_ns = gap12_ns + gap21_ns - gap_min_ns
let ph1e_lead_ns = (ph1_f - ph1e_f)*1e9
let ph2e_lead_ns = (ph2_f - ph2e_f)*1e9
let ph2e_out_lead_ns = (ph2o_f - ph2eo_f)*1e9
let release_after_ph2_out_ns = (ph2_f - ph2o_f)*1e9
let lat_delay_ns = (lat_r - ph1e_f)*1e9
let lat_fall_after_ph2_ns = (lat_f - ph2_f)*1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "ph1e_lead_ns = $&ph1e_lead_ns"
echo "ph2e_lead_ns = $&ph2e_lead_ns"
echo "ph2e_out_lead_ns = $&ph2e_out_lead_ns"
echo "release_after_ph2_out_ns = $&release_after_ph2_out_ns"
echo "lat_delay_ns = $&lat_delay_ns"
echo "lat_fall_after_ph2_ns = $&lat_fall_after_ph2_ns"

* unit 1, decided before ph2: input switch off before UP, UP off before the input switch
meas tran g_off when v(gp)=$&vg fall=1 td=$&t12
meas tran g_on when v(gp)=$&vg rise=1 td=$&t21
meas tran u1_on_n when v(up1)=$&vlo rise=1 td=$&t12
meas tran u1_on_p when v(upb1)=$&vhi fall=1 td=$&t12
meas tran u1_off_n when v(up1)=$&vlo fall=1 td=$&t21
meas tran u1_off_p when v(upb1)=$&vhi rise=1 td=$&t21
meas tran cm1_max max v(cm1) from=$&t12 to=$&t21
let overlap_in_up_ns = (g_off - min(u1_on_n, u1_on_p))*1e9
let overlap_up_in_ns = (max(u1_off_n, u1_off_p) - g_on)*1e9

* unit 2, decided late in ph2: VCM switch off before DN
meas tran c2_off_n when v(cm2)=$&vlo fall=1 td=$&t12
meas tran c2_off_p when v(cmb2)=$&vhi rise=1 td=$&t12
meas tran d2_on_n when v(dn2)=$&vlo rise=1 td=$&t12
meas tran d2_on_p when v(dnb2)=$&vhi fall=1 td=$&t12
let overlap_cm_dn_ns = (max(c2_off_n, c2_off_p) - min(d2_on_n, d2_on_p))*1e9

* unit 3, undecided: VCM switch and input switch never together
meas tran c3_on_n when v(cm3)=$&vlo rise=1 td=$&t12
meas tran c3_on_p when v(cmb3)=$&vhi fall=1 td=$&t12
meas tran c3_off_n when v(cm3)=$&vlo fall=1 td=$&t21
meas tran c3_off_p when v(cmb3)=$&vhi rise=1 td=$&t21
let overlap_in_cm_ns = (g_off - min(c3_on_n, c3_on_p))*1e9
let overlap_cm_in_ns = (max(c3_off_n, c3_off_p) - g_on)*1e9
echo "overlap_in_up_ns = $&overlap_in_up_ns"
echo "overlap_up_in_ns = $&overlap_up_in_ns"
echo "overlap_cm_dn_ns = $&overlap_cm_dn_ns"
echo "overlap_in_cm_ns = $&overlap_in_cm_ns"
echo "overlap_cm_in_ns = $&overlap_cm_in_ns"
echo "cm_decided_max_v = $&cm1_max"
let normal = vector(5)
let normal[0] = overlap_in_up_ns
let normal[1] = overlap_up_in_ns
let normal[2] = overlap_cm_dn_ns
let normal[3] = overlap_in_cm_ns
let normal[4] = overlap_cm_in_ns
let overlap_normal_ns = vecmax(normal)
set overlap_normal = $&overlap_normal_ns

* test mode: units sample VCM, unit 1 goes up, unit 3 asks for both and gets UP alone
alter vtest dc = $&dv
tran 20p 160n 0 100p uic
let dv = v(dvdd)[length(time) - 1]
let vlo = dv/4
let vhi = 3*dv/4
let t12 = 100n
let t21 = 150n
meas tran gt_max max v(gp) from=20n to=160n
meas tran t1c_off_n when v(cm1)=$&vlo fall=1 td=$&t12
meas tran t1c_off_p when v(cmb1)=$&vhi rise=1 td=$&t12
meas tran t1u_on_n when v(up1)=$&vlo rise=1 td=$&t12
meas tran t1u_on_p when v(upb1)=$&vhi fall=1 td=$&t12
meas tran t1u_off_n when v(up1)=$&vlo fall=1 td=$&t21
meas tran t1u_off_p when v(upb1)=$&vhi rise=1 td=$&t21
meas tran t1c_on_n when v(cm1)=$&vlo rise=1 td=$&t21
meas tran t1c_on_p when v(cmb1)=$&vhi fall=1 td=$&t21
meas tran dn3_max max v(dn3) from=$&t12 to=$&t21
meas tran up3_max max v(up3) from=$&t12 to=$&t21
meas tran dn2_max max v(dn2) from=$&t12 to=$&t21
let overlap_test_cm_up_ns = (max(t1c_off_n, t1c_off_p) - min(t1u_on_n, t1u_on_p))*1e9
let overlap_test_up_cm_ns = (max(t1u_off_n, t1u_off_p) - min(t1c_on_n, t1c_on_p))*1e9
echo "overlap_test_cm_up_ns = $&overlap_test_cm_up_ns"
echo "overlap_test_up_cm_ns = $&overlap_test_up_cm_ns"
echo "test_gate_max_v = $&gt_max"
echo "test_both_dn_v = $&dn3_max"
echo "test_both_up_v = $&up3_max"
echo "test_comparator_dn_v = $&dn2_max"

let overlaps = vector(3)
let overlaps[0] = $overlap_normal
let overlaps[1] = overlap_test_cm_up_ns
let overlaps[2] = overlap_test_up_cm_ns
let overlap_ns = vecmax(overlaps)
echo "overlap_ns = $&overlap_ns"
.endc
.end
