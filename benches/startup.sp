startup: bias start-up from a supply ramp, loaded by the whole stage
.param ramp_us=1
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10
.param tolerance_mv=0.5

.include ../spice/stage.spice
.include ../spice/subadc.spice

* substrate of the rppd resistors
.global sub!
vsub sub! 0 0

* every supply, reference and level ramps together from 100 ns
.param tstart=100n tramp={ramp_us*1u}
vsvdd vdd_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rvdd vdd_src vdd 10
vsdvdd dvdd_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {dvdd})
rdvdd dvdd_src dvdd 10
vsrefp vrefp_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vcm+vref})
rrefp vrefp_src vrefp {rref}
vsrefn vrefn_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vcm-vref})
rrefn vrefn_src vrefn {rref}
vsvcm vcm_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vcm})
rvcm vcm_src vcm {rref}
rrefpl vrefp_src vrefp_ladder {rref}
rrefnl vrefn_src vrefn_ladder {rref}

* clock held high, so the stage rests in the sampling phase; input at the common mode
rclk dvdd_src clk {rsrc}
rinp vcm_src vinp {rsrc}
rinn vcm_src vinn {rsrc}
rtest test 0 1k

xdut vdd 0 dvdd vinp vinn vrefp vrefn vcm vrefp_ladder vrefn_ladder clk test
+ test test test test test test test test
+ test test test test test test test test
+ voutp voutn q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 ph1 ph2 ph2e stage

* next stage
vsnext vnext_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vcmi_next})
rnext vnext_src vcmi_next {rref}
xnextp voutp ntp nbp ph2 ph2e vcmi_next dvdd 0 nextstage
xnextn voutn ntn nbn ph2 ph2e vcmi_next dvdd 0 nextstage

.include nextstage.spice

* floating nodes of the held sampling phase (the CMFB node) need a path for the operating point
.options rshunt=1e12
.options method=gear reltol=1e-4

* largest step 10 ns on the fast ramp and 100 ns on the slow one; without it ngspice takes the
* 10 ns output step as the largest step and spends 11,000 points on the slow ramp
.param tmax={ramp_us > 10 ? 100n : 10n}
.tran 10n {100n + ramp_us*1u + 10u} 0 {tmax}
.csparam ramp_end={tstart+tramp} tolerance={tolerance_mv*1e-3}

.control
set num_threads=1
echo "startup: bias loaded by the real amplifier, top-plate switches, array and the fourteen comparators of the sub-ADC, stage held in the sampling phase"
save v(vdd) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.vbnc) v(xdut.vcmi) v(xdut.vbcmp)
run
let npts = length(time)
let tstop = time[npts-1]

* a dead core leaves the PMOS gates at VDD and the NMOS gates at ground
let vdd_end = v(vdd)[npts-1]
let vbp_end = v(xdut.vbp)[npts-1]
let vbn_end = v(xdut.vbn)[npts-1]
let vbcmp_end = v(xdut.vbcmp)[npts-1]
if vdd_end - vbp_end < 0.2
  echo start-up failed: VBP at $&vbp_end V
  quit 1
end
if vbn_end < 0.2
  echo start-up failed: VBN at $&vbn_end V
  quit 1
end
if vbcmp_end < 0.2
  echo start-up failed: VBCMP at $&vbcmp_end V
  quit 1
end

* each bias line within tolerance_mv of its final value; 0.5 mV holds the mirrored currents to 1%
* up to gm/Id = 20
let error_vbp = abs(v(xdut.vbp) - vbp_end)
let error_vbpc = abs(v(xdut.vbpc) - v(xdut.vbpc)[npts-1])
let error_vbn = abs(v(xdut.vbn) - vbn_end)
let error_vbnc = abs(v(xdut.vbnc) - v(xdut.vbnc)[npts-1])
let error_vcmi = abs(v(xdut.vcmi) - v(xdut.vcmi)[npts-1])
let error_vbcmp = abs(v(xdut.vbcmp) - vbcmp_end)
let worst = error_vbp
let worst = (worst + error_vbpc + abs(worst - error_vbpc)) / 2
let worst = (worst + error_vbn + abs(worst - error_vbn)) / 2
let worst = (worst + error_vbnc + abs(worst - error_vbnc)) / 2
let worst = (worst + error_vcmi + abs(worst - error_vcmi)) / 2
let worst = (worst + error_vbcmp + abs(worst - error_vbcmp)) / 2
let tcheck = tstop - 2u
meas tran drift max worst from=$&tcheck to=$&tstop
if drift > tolerance
  echo not settled: bias lines move $&drift V in the last 2 us
  quit 1
end
meas tran tlast when worst=$&tolerance fall=last
let settle = tlast - ramp_end
if settle < 0
  let settle = 0
end
let settle_us = settle * 1e6
print settle_us
.endc
.end
