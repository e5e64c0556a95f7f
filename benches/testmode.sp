testmode: whole stage driven by the test sequence, unit errors against the array's capacitances
.param period=100n
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10 rtest=100
.param warm=200n

.include ../spice/stage.spice
.include ../spice/subadc.spice
.include nextstage.spice
.include harness.spice

* input held at the common mode
vsinp vinp_src 0 {vcm}
vsinn vinn_src 0 {vcm}

* sequence, changing 2 ns after ph1 starts: two warm-up cycles and the offset with every unit at
* the common mode, then unit k up with unit 8 down, k = 1 to 7
vstest test_src 0 {dvdd}
rtest test_src test {rtest}
vstup1 tup1_src 0 pwl(0 0 302n 0 302.2n {dvdd} 402n {dvdd} 402.2n 0) td={warm}
rtup1 tup1_src tup1 {rtest}
vstup2 tup2_src 0 pwl(0 0 402n 0 402.2n {dvdd} 502n {dvdd} 502.2n 0) td={warm}
rtup2 tup2_src tup2 {rtest}
vstup3 tup3_src 0 pwl(0 0 502n 0 502.2n {dvdd} 602n {dvdd} 602.2n 0) td={warm}
rtup3 tup3_src tup3 {rtest}
vstup4 tup4_src 0 pwl(0 0 602n 0 602.2n {dvdd} 702n {dvdd} 702.2n 0) td={warm}
rtup4 tup4_src tup4 {rtest}
vstup5 tup5_src 0 pwl(0 0 702n 0 702.2n {dvdd} 802n {dvdd} 802.2n 0) td={warm}
rtup5 tup5_src tup5 {rtest}
vstup6 tup6_src 0 pwl(0 0 802n 0 802.2n {dvdd} 902n {dvdd} 902.2n 0) td={warm}
rtup6 tup6_src tup6 {rtest}
vstup7 tup7_src 0 pwl(0 0 902n 0 902.2n {dvdd} 1002n {dvdd} 1002.2n 0) td={warm}
rtup7 tup7_src tup7 {rtest}
vstup8 tup8_src 0 0
rtup8 tup8_src tup8 {rtest}
vstdn1 tdn1_src 0 0
rtdn1 tdn1_src tdn1 {rtest}
vstdn2 tdn2_src 0 0
rtdn2 tdn2_src tdn2 {rtest}
vstdn3 tdn3_src 0 0
rtdn3 tdn3_src tdn3 {rtest}
vstdn4 tdn4_src 0 0
rtdn4 tdn4_src tdn4 {rtest}
vstdn5 tdn5_src 0 0
rtdn5 tdn5_src tdn5 {rtest}
vstdn6 tdn6_src 0 0
rtdn6 tdn6_src tdn6 {rtest}
vstdn7 tdn7_src 0 0
rtdn7 tdn7_src tdn7 {rtest}
vstdn8 tdn8_src 0 pwl(0 0 302n 0 302.2n {dvdd}) td={warm}
rtdn8 tdn8_src tdn8 {rtest}

* two idle conversions before the sequence's own two; a common-mode drift during the readings
* would shift them all alike
.include settled_start.spice

* reltol 1e-3 read one sample's unit errors within about 1 uV of a run at 1e-4 (agreement
* 0.00044 against 0.00031 LSB), far inside the row's 0.39 mV at the output
.options method=gear reltol=1e-3 klu abstol=1e-10

.control
set num_threads=1
set numdgt=12
tran 0.1n 1205n 0 1n
set filetype=binary
write testmode.raw

* capacitances of this run's mismatch draw, p1 to p8, pf, n1 to n8, nf
* device names of the extracted array, which change when it is redrawn, so tests/test_array_post.py
* checks them against build/layout/array_magic.spice
setplot const
let caps = vector(18)
let index = 0
* a name that is missing must leave zero, which the post script refuses
foreach unit x37 x9 x34 x17 x3 x20 x5 x19 x33 x13 x35 x27 x0 x16 x24 x2 x26 x7
  let value = 0
  let value = @c.xdut.xarr.{$unit}.c1[capacitance]
  let caps[index] = value
  let index = index + 1
end
print caps > testmode_caps.txt
.endc
.end
