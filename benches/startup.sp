bias start-up from a supply ramp

.param ramp_us=1
.global sub!
vsub sub! 0 0

* supply ramp through the source resistance
vsup vsupply 0 pwl(0 0 100n 0 {100n + ramp_us*1u} {vdd})
rsup vsupply vdd 10

xbias vbp vbpc vbn vbnc vcmi vbcmp vdd 0 bias

* ota loads: tail copy carries the measured current
xtail vdd vbp mirror vdd sg13_lv_pmos w=80u l=0.4u ng=20 m=1
vmeas mirror 0 0
xtop vdd vbp vdd vdd sg13_lv_pmos w=24u l=0.4u ng=8 m=1
xcasp vdd vbpc vdd vdd sg13_lv_pmos w=24u l=0.2u ng=8 m=1
xfold 0 vbn 0 0 sg13_lv_nmos w=128u l=2u ng=32 m=1
xcasn 0 vbnc 0 0 sg13_lv_nmos w=48u l=1u ng=8 m=1
xtopplate 0 vcmi 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
ccmi vcmi 0 1.4p

* comparator mirrors
xcomp 0 vbcmp 0 0 sg13_lv_nmos w=28u l=1u ng=14 m=1

.tran 10n {100n + ramp_us*1u + 10u}
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vsupply) v(vdd) i(vmeas) v(vcmi)
run
let npts = length(time)
let ifinal = i(vmeas)[npts-1]
let vfinal = v(vsupply)[npts-1]
let tstop = time[npts-1]
let vramp = 0.999*vfinal
meas tran tramp when v(vsupply)=vramp rise=1
let tcheck = tstop - 2u
meas tran icheck find i(vmeas) at=tcheck
let drift = abs(icheck/ifinal - 1)
let err = abs(i(vmeas)/ifinal - 1)
meas tran tlast when err=0.01 fall=last
* a dead or runaway core ends far outside 80 to 600 uA at every corner
if ifinal < 80u
  echo start-up failed: mirror current $&ifinal
  quit 1
end
if ifinal > 600u
  echo runaway: mirror current $&ifinal
  quit 1
end
if drift > 0.002
  echo not settled: drift $&drift in the last 2 us
  quit 1
end
let settle = tlast - tramp
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6
let mirror_ua = ifinal*1e6
print mirror_ua settle_us
.endc
.end
