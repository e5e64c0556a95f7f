switch on-resistance at 0.35, 0.6 and 0.85 V

.param itest=5u
.param edge=100p

vdvdd dvdd 0 {dvdd}
vvss vss 0 0

* phases, static except ph1: hold, track from 20 ns, hold again from 61 ns
vph1 ph1_src 0 pulse(0 {dvdd} 20n {edge} {edge} 41n 2u)
vph1b ph1b_src 0 pulse({dvdd} 0 20n {edge} {edge} 41n 2u)
rph1 ph1_src ph1 50
rph1b ph1b_src ph1b 50
vtest test 0 0

* levels
vl1 lvl1 0 0.35
vl2 lvl2 0 0.6
vl3 lvl3 0 0.85
vl4 lvl4 0 0.3
vl5 lvl5 0 0.4

.include input_branch.spice

* the other switches, gates at the logic levels of dvdd and every other terminal at the level
.subckt others lvl dvdd vss
xa bpa lvl vss lvl lvl lvl dvdd vss vss dvdd vss dvdd dvdd vss unit_switch
ia 0 bpa {itest}
xb bpb lvl vss lvl lvl lvl vss dvdd dvdd vss vss dvdd dvdd vss unit_switch
ib 0 bpb {itest}
xc bpc lvl vss lvl lvl lvl vss dvdd vss dvdd dvdd vss dvdd vss unit_switch
ic 0 bpc {itest}
xfb bpf lvl lvl vss dvdd dvdd vss dvdd vss fb_switch
ifb 0 bpf {itest}
xtop sum lvl dvdd vss dvdd vss topplate_switch
itop 0 sum {itest}
.ends

xin1 lvl1 ph1 ph1b test dvdd vss inbranch
xin2 lvl2 ph1 ph1b test dvdd vss inbranch
xin3 lvl3 ph1 ph1b test dvdd vss inbranch
xot1 lvl1 dvdd vss others
xot2 lvl2 dvdd vss others
xot3 lvl3 dvdd vss others

* the top-plate switch only ever passes VCMI, so its worst case is taken over 0.3 to 0.4 V
xtop4 sum4 lvl4 dvdd vss dvdd vss topplate_switch
itop4 0 sum4 {itest}
xtop5 sum5 lvl5 dvdd vss dvdd vss topplate_switch
itop5 0 sum5 {itest}

.options method=gear reltol=1e-5

.control
set num_threads=1
save v(dvdd) v(xin3.xboot.top) v(xin3.xboot.bot) v(xin3.xboot.x) v(xin3.xboot.y) v(lvl1) v(lvl2) v(lvl3) v(lvl4) v(lvl5) v(sum4) v(sum5) v(xin1.bp) v(xin2.bp) v(xin3.bp) v(xot1.bpa) v(xot2.bpa) v(xot3.bpa) v(xot1.bpb) v(xot2.bpb) v(xot3.bpb) v(xot1.bpc) v(xot2.bpc) v(xot3.bpc) v(xot1.bpf) v(xot2.bpf) v(xot3.bpf) v(xot1.sum) v(xot2.sum) v(xot3.sum) v(xin1.g) v(xin3.g)
tran 50p 70n

* bootstrap stress at the top of the range, across gate oxides and across channels (BP is left to the test current in hold, so it is not used)
let oxide = vector(6)
let oxide[0] = vecmax(abs(v(xin3.xboot.top) - v(xin3.xboot.x)))
let oxide[1] = vecmax(abs(v(xin3.g) - v(xin3.xboot.x)))
let oxide[2] = vecmax(abs(v(xin3.g) - v(xin3.xboot.top)))
let oxide[3] = vecmax(abs(v(xin3.g) - v(xin3.xboot.bot)))
let oxide[4] = vecmax(abs(v(xin3.g) - v(dvdd)))
let oxide[5] = vecmax(abs(v(xin3.g) - v(lvl3)))
let channel = vector(3)
let channel[0] = vecmax(abs(v(xin3.g) - v(xin3.xboot.y)))
let channel[1] = vecmax(abs(v(xin3.xboot.top) - v(dvdd)))
let channel[2] = vecmax(abs(v(xin3.xboot.bot) - v(lvl3)))
let boot_oxide_v = vecmax(oxide)
let boot_channel_v = vecmax(channel)
echo "boot_oxide_v = $&boot_oxide_v"
echo "boot_channel_v = $&boot_channel_v"
let boot_oxide_over_dvdd = boot_oxide_v / v(dvdd)[0]
echo "boot_oxide_over_dvdd = $&boot_oxide_over_dvdd"

* values at 59 ns, late in track, on a 50 ps grid
linearize
let last = 1180
let itest = 5u
let boot_0p35 = v(xin1.g)[last] - v(lvl1)[last]
let boot_0p85 = v(xin3.g)[last] - v(lvl3)[last]
echo "boot_overdrive_0p35_v = $&boot_0p35"
echo "boot_overdrive_0p85_v = $&boot_0p85"


let ron_in_0p35_ohm = (v(xin1.bp)[last] - v(lvl1)[last]) / itest
echo "ron_in_0p35_ohm = $&ron_in_0p35_ohm"
let ron_in_0p6_ohm = (v(xin2.bp)[last] - v(lvl2)[last]) / itest
echo "ron_in_0p6_ohm = $&ron_in_0p6_ohm"
let ron_in_0p85_ohm = (v(xin3.bp)[last] - v(lvl3)[last]) / itest
echo "ron_in_0p85_ohm = $&ron_in_0p85_ohm"
let ron_in_max = vector(3)
let ron_in_max[0] = ron_in_0p35_ohm
let ron_in_max[1] = ron_in_0p6_ohm
let ron_in_max[2] = ron_in_0p85_ohm
let ron_in_max = vecmax(ron_in_max)

let ron_ra_0p35_ohm = (v(xot1.bpa)[last] - v(lvl1)[last]) / itest
echo "ron_ra_0p35_ohm = $&ron_ra_0p35_ohm"
let ron_ra_0p6_ohm = (v(xot2.bpa)[last] - v(lvl2)[last]) / itest
echo "ron_ra_0p6_ohm = $&ron_ra_0p6_ohm"
let ron_ra_0p85_ohm = (v(xot3.bpa)[last] - v(lvl3)[last]) / itest
echo "ron_ra_0p85_ohm = $&ron_ra_0p85_ohm"
let ron_ra_max = vector(3)
let ron_ra_max[0] = ron_ra_0p35_ohm
let ron_ra_max[1] = ron_ra_0p6_ohm
let ron_ra_max[2] = ron_ra_0p85_ohm
let ron_ra_max = vecmax(ron_ra_max)

let ron_rb_0p35_ohm = (v(xot1.bpb)[last] - v(lvl1)[last]) / itest
echo "ron_rb_0p35_ohm = $&ron_rb_0p35_ohm"
let ron_rb_0p6_ohm = (v(xot2.bpb)[last] - v(lvl2)[last]) / itest
echo "ron_rb_0p6_ohm = $&ron_rb_0p6_ohm"
let ron_rb_0p85_ohm = (v(xot3.bpb)[last] - v(lvl3)[last]) / itest
echo "ron_rb_0p85_ohm = $&ron_rb_0p85_ohm"

let ron_cm_0p35_ohm = (v(xot1.bpc)[last] - v(lvl1)[last]) / itest
echo "ron_cm_0p35_ohm = $&ron_cm_0p35_ohm"
let ron_cm_0p6_ohm = (v(xot2.bpc)[last] - v(lvl2)[last]) / itest
echo "ron_cm_0p6_ohm = $&ron_cm_0p6_ohm"
let ron_cm_0p85_ohm = (v(xot3.bpc)[last] - v(lvl3)[last]) / itest
echo "ron_cm_0p85_ohm = $&ron_cm_0p85_ohm"
let ron_cm_max = vector(3)
let ron_cm_max[0] = ron_cm_0p35_ohm
let ron_cm_max[1] = ron_cm_0p6_ohm
let ron_cm_max[2] = ron_cm_0p85_ohm
let ron_cm_max = vecmax(ron_cm_max)

let ron_fb_0p35_ohm = (v(xot1.bpf)[last] - v(lvl1)[last]) / itest
echo "ron_fb_0p35_ohm = $&ron_fb_0p35_ohm"
let ron_fb_0p6_ohm = (v(xot2.bpf)[last] - v(lvl2)[last]) / itest
echo "ron_fb_0p6_ohm = $&ron_fb_0p6_ohm"
let ron_fb_0p85_ohm = (v(xot3.bpf)[last] - v(lvl3)[last]) / itest
echo "ron_fb_0p85_ohm = $&ron_fb_0p85_ohm"
let ron_fb_max = vector(3)
let ron_fb_max[0] = ron_fb_0p35_ohm
let ron_fb_max[1] = ron_fb_0p6_ohm
let ron_fb_max[2] = ron_fb_0p85_ohm
let ron_fb_max = vecmax(ron_fb_max)

let ron_top_0p35_ohm = (v(xot1.sum)[last] - v(lvl1)[last]) / itest
echo "ron_top_0p35_ohm = $&ron_top_0p35_ohm"
let ron_top_0p6_ohm = (v(xot2.sum)[last] - v(lvl2)[last]) / itest
echo "ron_top_0p6_ohm = $&ron_top_0p6_ohm"
let ron_top_0p85_ohm = (v(xot3.sum)[last] - v(lvl3)[last]) / itest
echo "ron_top_0p85_ohm = $&ron_top_0p85_ohm"
let ron_top_0p3_ohm = (v(sum4)[last] - v(lvl4)[last]) / itest
echo "ron_top_0p3_ohm = $&ron_top_0p3_ohm"
let ron_top_0p4_ohm = (v(sum5)[last] - v(lvl5)[last]) / itest
echo "ron_top_0p4_ohm = $&ron_top_0p4_ohm"
let ron_top_max = vector(3)
let ron_top_max[0] = ron_top_0p3_ohm
let ron_top_max[1] = ron_top_0p35_ohm
let ron_top_max[2] = ron_top_0p4_ohm
let ron_top_max = vecmax(ron_top_max)

let ron_ref_max = vector(4)
let ron_ref_max[0] = ron_rb_0p35_ohm
let ron_ref_max[1] = ron_rb_0p6_ohm
let ron_ref_max[2] = ron_rb_0p85_ohm
let ron_ref_max[3] = ron_ra_max
let ron_ref_max = vecmax(ron_ref_max)
echo "ron_in_max_ohm = $&ron_in_max"
echo "ron_ref_max_ohm = $&ron_ref_max"
echo "ron_cm_max_ohm = $&ron_cm_max"
echo "ron_fb_max_ohm = $&ron_fb_max"
echo "ron_top_max_ohm = $&ron_top_max"
.endc
.end
