sub-adc threshold search by successive approximation

.param tper=10n tfirst=10n tstep=2.5n tedge=150p rsource=50 rref=10
.param vcm=0.6 vrefp=0.85 vrefn=0.35 cload=5f
.param d1=-0.40625 d2=-0.34375 d3=-0.28125 d4=-0.21875 d5=-0.15625 d6=-0.09375 d7=-0.03125
.param d8=0.03125 d9=0.09375 d10=0.15625 d11=0.21875 d12=0.28125 d13=0.34375 d14=0.40625

* supplies
vdd vdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vss vss 0 0
* rppd bodies sit on the global substrate node
.global sub!
vsub sub! 0 0

* bias block, its amplifier outputs loaded by the gates that they drive in the stage
xbias vbp vbpc vbn vbnc vcmi vbcmp vdd vss bias
xloadtail vdd vbp vdd vdd sg13_lv_pmos w=96u l=0.4u ng=24
xloadtopp vdd vbp vdd vdd sg13_lv_pmos w=18u l=1u ng=4
xloadtopn vdd vbp vdd vdd sg13_lv_pmos w=18u l=1u ng=4
xloadcasp vdd vbpc vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4
xloadcasn vdd vbpc vdd vdd sg13_lv_pmos w=12u l=0.2u ng=4
xloadfoldp vss vbn vss vss sg13_lv_nmos w=28u l=2u ng=7
xloadfoldn vss vbn vss vss sg13_lv_nmos w=28u l=2u ng=7
xloadcasfp vss vbnc vss vss sg13_lv_nmos w=24u l=1u ng=4
xloadcasfn vss vbnc vss vss sg13_lv_nmos w=24u l=1u ng=4

* ladder references
vrefp refp 0 {vrefp}
vrefn refn 0 {vrefn}
rrefp refp vrt {rref}
rrefn refn vrb {rref}

* latch clock from a bench pulse through the clock generator's own latch-clock driver, rising
* at tfirst + tper/2 + (j - 1) tper for comparator j
vlatch latch_source 0 pulse(0 {dvdd} {tfirst+tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
rlatch latch_source latch_request {rsource}
xdrvp lat_b latch_request dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xdrvn lat_b latch_request vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xlatp lat lat_b dvdd dvdd sg13_lv_pmos w=16u l=0.13u ng=4
xlatn lat lat_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4
* the clock generator's wire estimate on its latch clock
cwlat lat vss 50f

* input steps early in each reset phase
vinp inp_source 0 pwl(
+ 0 {vcm+d1/2} {tfirst+1*tper+tstep} {vcm+d1/2} {tfirst+1*tper+tstep+tedge} {vcm+d2/2}
+ {tfirst+2*tper+tstep} {vcm+d2/2} {tfirst+2*tper+tstep+tedge} {vcm+d3/2} {tfirst+3*tper+tstep} {vcm+d3/2} {tfirst+3*tper+tstep+tedge} {vcm+d4/2}
+ {tfirst+4*tper+tstep} {vcm+d4/2} {tfirst+4*tper+tstep+tedge} {vcm+d5/2} {tfirst+5*tper+tstep} {vcm+d5/2} {tfirst+5*tper+tstep+tedge} {vcm+d6/2}
+ {tfirst+6*tper+tstep} {vcm+d6/2} {tfirst+6*tper+tstep+tedge} {vcm+d7/2} {tfirst+7*tper+tstep} {vcm+d7/2} {tfirst+7*tper+tstep+tedge} {vcm+d8/2}
+ {tfirst+8*tper+tstep} {vcm+d8/2} {tfirst+8*tper+tstep+tedge} {vcm+d9/2} {tfirst+9*tper+tstep} {vcm+d9/2} {tfirst+9*tper+tstep+tedge} {vcm+d10/2}
+ {tfirst+10*tper+tstep} {vcm+d10/2} {tfirst+10*tper+tstep+tedge} {vcm+d11/2} {tfirst+11*tper+tstep} {vcm+d11/2} {tfirst+11*tper+tstep+tedge} {vcm+d12/2}
+ {tfirst+12*tper+tstep} {vcm+d12/2} {tfirst+12*tper+tstep+tedge} {vcm+d13/2} {tfirst+13*tper+tstep} {vcm+d13/2} {tfirst+13*tper+tstep+tedge} {vcm+d14/2} )
vinn inn_source 0 pwl(
+ 0 {vcm-d1/2} {tfirst+1*tper+tstep} {vcm-d1/2} {tfirst+1*tper+tstep+tedge} {vcm-d2/2}
+ {tfirst+2*tper+tstep} {vcm-d2/2} {tfirst+2*tper+tstep+tedge} {vcm-d3/2} {tfirst+3*tper+tstep} {vcm-d3/2} {tfirst+3*tper+tstep+tedge} {vcm-d4/2}
+ {tfirst+4*tper+tstep} {vcm-d4/2} {tfirst+4*tper+tstep+tedge} {vcm-d5/2} {tfirst+5*tper+tstep} {vcm-d5/2} {tfirst+5*tper+tstep+tedge} {vcm-d6/2}
+ {tfirst+6*tper+tstep} {vcm-d6/2} {tfirst+6*tper+tstep+tedge} {vcm-d7/2} {tfirst+7*tper+tstep} {vcm-d7/2} {tfirst+7*tper+tstep+tedge} {vcm-d8/2}
+ {tfirst+8*tper+tstep} {vcm-d8/2} {tfirst+8*tper+tstep+tedge} {vcm-d9/2} {tfirst+9*tper+tstep} {vcm-d9/2} {tfirst+9*tper+tstep+tedge} {vcm-d10/2}
+ {tfirst+10*tper+tstep} {vcm-d10/2} {tfirst+10*tper+tstep+tedge} {vcm-d11/2} {tfirst+11*tper+tstep} {vcm-d11/2} {tfirst+11*tper+tstep+tedge} {vcm-d12/2}
+ {tfirst+12*tper+tstep} {vcm-d12/2} {tfirst+12*tper+tstep+tedge} {vcm-d13/2} {tfirst+13*tper+tstep} {vcm-d13/2} {tfirst+13*tper+tstep+tedge} {vcm-d14/2} )
rinp inp_source vinp {rsource}
rinn inn_source vinn {rsource}

xsubadc vinp vinn vrt vrb lat vbcmp q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 vdd vss subadc

* unit logic inputs
cq1 q1 0 {cload}
cqb1 qb1 0 {cload}
cq2 q2 0 {cload}
cqb2 qb2 0 {cload}
cq3 q3 0 {cload}
cqb3 qb3 0 {cload}
cq4 q4 0 {cload}
cqb4 qb4 0 {cload}
cq5 q5 0 {cload}
cqb5 qb5 0 {cload}
cq6 q6 0 {cload}
cqb6 qb6 0 {cload}
cq7 q7 0 {cload}
cqb7 qb7 0 {cload}
cq8 q8 0 {cload}
cqb8 qb8 0 {cload}
cq9 q9 0 {cload}
cqb9 qb9 0 {cload}
cq10 q10 0 {cload}
cqb10 qb10 0 {cload}
cq11 q11 0 {cload}
cqb11 qb11 0 {cload}
cq12 q12 0 {cload}
cqb12 qb12 0 {cload}
cq13 q13 0 {cload}
cqb13 qb13 0 {cload}
cq14 q14 0 {cload}
cqb14 qb14 0 {cload}

.include ../spice/subadc.spice

.options method=gear reltol=1e-3 klu
.save v(lat) v(vdd) i(vrefp) v(q1) v(qb1) v(q2) v(qb2) v(q3) v(qb3) v(q4) v(qb4) v(q5) v(qb5) v(q6) v(qb6) v(q7) v(qb7) v(q8) v(qb8) v(q9) v(qb9) v(q10) v(qb10) v(q11) v(qb11) v(q12) v(qb12) v(q13) v(qb13) v(q14) v(qb14)

.control
set num_threads=1

* search window and clock, as in the .param lines
let span = 64m
let halvings = 6
let tper = 10n
let tfirst = 10n

* search state, made before the first run so that it stays in the constant plot
let nominal = (2*vector(14) - 13)/32
let trial = nominal
let decision = vector(14)*0
* pass, step and undecided count, indexed so that later plots update them in place
let search = vector(3)*0
let search[1] = span/4
let tstop = tfirst + 14*tper + tper/2

while search[0] < halvings
  let k = 0
  while k < 14
    let j = k + 1
    let value = trial[k]
    alterparam d$&j = $&value
    let k = k + 1
  end
  reset
  tran 50p $&tstop 0 1n
  let half = 0.5*v(vdd)[0]

  let k = 0
  while k < 14
    let j = k + 1
    let n = 14*search[0] + j
    let tlatch = tfirst + tper/2 + k*tper
    let tsample = tlatch + tper/2 - 0.5n
    meas tran up$&n find v(q$&j) at=$&tsample > /dev/null
    meas tran down$&n find v(qb$&j) at=$&tsample > /dev/null
    let high = up$&n gt half
    let low = down$&n gt half
    * an undecided comparator counts as below, since it sits within one step of its threshold
    if high eq low
      let search[2] = search[2] + 1
      let pass = search[0] + 1
      echo "undecided: pass $&pass, comparator $&j"
    end
    if search[0] = halvings - 1
      if high ne low
        let tfrom = tlatch - 1n
        let sum$&j = v(q$&j) + v(qb$&j)
        meas tran lag$&j trig v(lat) val=$&half rise=1 td=$&tfrom targ sum$&j val=$&half rise=1 td=$&tfrom > /dev/null
        let decision[k] = lag$&j
      end
    end
    if high
      let trial[k] = trial[k] - search[1]
    else
      let trial[k] = trial[k] + search[1]
    end
    let k = k + 1
  end
  let search[1] = search[1]/2
  let search[0] = search[0] + 1
end
meas tran ladder_current avg i(vrefp) from=$&tfirst to=$&tstop > /dev/null

* results
let error = (trial - nominal)*1e3
let k = 0
while k < 14
  let j = k + 1
  let value = trial[k]*1e3
  echo "threshold_mv_$&j = $&value"
  let k = k + 1
end
let worst = vecmax(abs(error))
let undecided = search[2]
echo "threshold_error_mv = $&worst"
let slowest = vecmax(decision)*1e9
echo "decision_ns = $&slowest"
echo "undecided = $&undecided"
let ladder = -ladder_current*1e6
echo "ladder_ua = $&ladder"
.endc
.end
