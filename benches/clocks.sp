clock phases and unit switch drive order

.param tclk=100n
.param edge=150p
.param rsrc=50
.param vin=0.6
.param vcmi=0.35
.param vcm=0.6

* the run starts from a supply ramp, because the operating point with both bootstraps fails at ss cold
vdvdd dvdd 0 pwl(0 0 5n {dvdd})
vvss vss 0 0
.global sub!
vsub sub! 0 0

* clock and levels
vclk clk_src 0 pulse(0 {dvdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_src clk {rsrc}
vin_p vin_src 0 {vin}
rvin vin_src vin {rsrc}
vvcmi vcmi_src 0 {vcmi}
rvcmi vcmi_src vcmi 10
vvcm vcm_src 0 {vcm}
rvcm vcm_src vcm 10
vvout vout_src 0 {vcm}
rvout vout_src vout 10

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

* stage loads: top plates, feedback units, bootstraps
xtopp sump vcmi ph1e ph1eb dvdd vss topplate_switch
xtopn sumn vcmi ph1e ph1eb dvdd vss topplate_switch
csump sump 0 1.4p
csumn sumn 0 1.4p
xfbp bpfp vout vcm ph1 ph1b ph2 ph2b dvdd vss fb_switch
xfbn bpfn vout vcm ph1 ph1b ph2 ph2b dvdd vss fb_switch
cbpfp bpfp 0 125f
cbpfn bpfn 0 125f
xbootp vin gp ph1 ph1b test dvdd vss bootstrap
xbootn vin gn ph1 ph1b test dvdd vss bootstrap

* units 1 to 3 drive real switches on both sides
xl1 qh1 vss test tup vss ph1 ph1b ph2 ph2b up1 upb1 dn1 dnb1 cm1 cmb1 dvdd vss unit_logic
xl2 vss ql2 test vss vss ph1 ph1b ph2 ph2b up2 upb2 dn2 dnb2 cm2 cmb2 dvdd vss unit_logic
xl3 vss vss test tup tdn ph1 ph1b ph2 ph2b up3 upb3 dn3 dnb3 cm3 cmb3 dvdd vss unit_logic
xs1p bp1p vin gp vrefp vrefn vcm up1 upb1 dn1 dnb1 cm1 cmb1 dvdd vss unit_switch
xs1n bp1n vin gn vrefn vrefp vcm up1 upb1 dn1 dnb1 cm1 cmb1 dvdd vss unit_switch
xs2p bp2p vin gp vrefp vrefn vcm up2 upb2 dn2 dnb2 cm2 cmb2 dvdd vss unit_switch
xs2n bp2n vin gn vrefn vrefp vcm up2 upb2 dn2 dnb2 cm2 cmb2 dvdd vss unit_switch
xs3p bp3p vin gp vrefp vrefn vcm up3 upb3 dn3 dnb3 cm3 cmb3 dvdd vss unit_switch
xs3n bp3n vin gn vrefn vrefp vcm up3 upb3 dn3 dnb3 cm3 cmb3 dvdd vss unit_switch
cbp1p bp1p 0 125f
cbp1n bp1n 0 125f
cbp2p bp2p 0 125f
cbp2n bp2n 0 125f
cbp3p bp3p 0 125f
cbp3n bp3n 0 125f
vvrefp vrefp_src 0 0.85
rvrefp vrefp_src vrefp 10
vvrefn vrefn_src 0 0.35
rvrefn vrefn_src vrefn 10

* units 4 to 8 as the capacitance of their logic inputs and input-switch gates
cu1 ph1 0 50f
cu1b ph1b 0 75f
cu2 ph2 0 100f
cu2b ph2b 0 75f
cgp gp 0 75f
cgn gn 0 75f

* latch clock: the gates that it drives in the 14 comparators
xlatn1 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp1 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq1 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr1 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats1 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn2 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp2 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq2 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr2 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats2 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn3 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp3 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq3 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr3 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats3 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn4 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp4 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq4 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr4 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats4 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn5 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp5 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq5 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr5 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats5 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn6 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp6 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq6 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr6 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats6 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn7 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp7 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq7 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr7 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats7 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn8 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp8 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq8 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr8 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats8 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn9 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp9 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq9 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr9 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats9 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn10 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp10 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq10 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr10 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats10 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn11 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp11 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq11 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr11 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats11 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn12 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp12 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq12 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr12 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats12 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn13 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp13 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq13 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr13 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats13 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatn14 vss lat vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp14 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatq14 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlatr14 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1
xlats14 dvdd lat dvdd dvdd sg13_lv_pmos w=1u l=0.13u ng=1

* ota switches and the next stage, as gate capacitance
cota1 ph1 0 100f
cota1b ph1b 0 180f
cota2 ph2 0 40f
cota2b ph2b 0 60f
cout1 ph1_out 0 50f
cout2 ph2_out 0 50f
cout3 ph2e_out 0 50f

.options method=gear reltol=1e-3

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
