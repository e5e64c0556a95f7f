* amplify phase for the error model: the bias transient of the stability bench with a full-scale
* test-mode step in its second cycle, then the loop, the noise and the summing-node capacitance
.param vcm=0.6 vref=0.25 rref=10 vcmi_next=0.35
.param rsrc=50 rtest=100
.param clock_dc={dvdd} start_dc={dvdd} hold_ohm=1e15 hold_sump=0.37 hold_sumn=0.37 hold_cmfb={vdd-0.5}
.csparam clock_high={dvdd} charge_hz=1e6

.include ../nextstage.spice
.include ../amplify.spice

* unit 1 up for one cycle, set 2 ns after ph1 starts as the test sequence does
vstup1 tup1_src 0 pwl(0 0 102n 0 102.2n {dvdd} 202n {dvdd} 202.2n 0)
rtup1 tup1_src tup1 {rtest}

.options method=gear reltol=1e-4

.control
set num_threads=1
set numdgt=10
.include ../amplify_bias.spice

* the step and the phases, from the transient
setplot tran1
set filetype=binary
write amplify_step.raw v(voutp) v(voutn) v(ck2) v(ph2e) v(vrefp) v(vrefn)
setplot op1
let bias_sum_mv = 500 * (v(hsump) + v(hsumn))
let bias_vcmi_mv = 1000 * v(vcmi)
let bias_cm_mv = 500 * (v(voutp) + v(voutn))
let bias_vcm_mv = 1000 * v(vcm)
let ph2_level = v(ck2) / v(dvdd)
let ph1_level = v(ck1) / v(dvdd)
let kelvin = @rvdd[temp] + 273.15
print bias_sum_mv bias_vcmi_mv bias_cm_mv bias_vcm_mv ph2_level ph1_level kelvin

* units of the drawn array, p1 to p8, pf, n1 to n8, nf; a missing name leaves zero
foreach unit $units
  let value = 0
  let value = @c.xarr.{$unit}.c1[capacitance]
  echo "unit_$unit = $&value"
end

* differential loop by Tian's method: voltage, then current injection at the outputs
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 40 1e3 1e10
let vx = (v(outp_x) - v(outn_x)) / 2
wrdata loop_voltage.txt vx
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 40 1e3 1e10
let ix = (i(vprp) - i(vprn)) / 2
wrdata loop_current.txt ix
alter iprp acmag = 0
alter iprn acmag = 0

* amplify-phase noise at the output; the probe source only names an input, and the integral
* starts at 100 kHz, below which the floating summing nodes would integrate leakage noise that
* every cycle's reset removes
alter vprp acmag = 1
noise v(voutp, voutn) vprp dec 20 1e5 1e11
print onoise_total

.include ../sampling_charge.spice
print summing_p summing_n top_switch_p top_switch_n
rusage traniter trantime
.endc
