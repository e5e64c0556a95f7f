noise: input-referred noise of the stage, .noise of the amplify phase plus sampled kT/C
* an estimate: ngspice has no periodic noise analysis, so the amplify-phase noise comes from .noise
* about the amplify-phase bias and the sampling noise from kT/C on the summing node
.param vcm=0.6 vref=0.25 rref=10 vcmi_next=0.35
.param rsrc=50 rtest=100
.param clock_dc={dvdd} start_dc={dvdd} hold_ohm=1e15 hold_sump=0.37 hold_sumn=0.37 hold_cmfb={vdd-0.5}
.param fstart=1e5 fstop=1e11 fcharge=1e6
.csparam noise_start={fstart} noise_stop={fstop} charge_hz={fcharge} clock_high={dvdd}

.include nextstage.spice
.include amplify.spice

* unit 1's test input held low with the others
vtup1 tup1 low 0

.options method=gear reltol=1e-4

.control
set num_threads=1

.include amplify_bias.spice
let bias_sum_mv = 500 * (v(hsump) + v(hsumn))
let bias_vcmi_mv = 1000 * v(vcmi)
let bias_cm_mv = 500 * (v(voutp) + v(voutn))
let bias_vcm_mv = 1000 * v(vcm)
echo "bias: summing nodes $&bias_sum_mv mV against VCMI $&bias_vcmi_mv mV, output cm $&bias_cm_mv mV against VCM $&bias_vcm_mv mV"
let ph2_level = v(ck2) / v(dvdd)
let ph1_level = v(ck1) / v(dvdd)
if ph2_level < 0.9
  echo "noise: ph2 is not asserted at the operating point, no figure"
  quit 1
end
if ph1_level > 0.1
  echo "noise: ph1 is asserted at the operating point, no figure"
  quit 1
end
let sum_off = abs(bias_sum_mv - bias_vcmi_mv)
let cm_off = abs(bias_cm_mv - bias_vcm_mv)
if sum_off > 5
  echo "noise: summing nodes more than 5 mV from VCMI, no figure"
  quit 1
end
if cm_off > 10
  echo "noise: output common mode more than 10 mV from VCM, no figure"
  quit 1
end
let kelvin_now = @rvdd[temp] + 273.15
set kelvin = "$&kelvin_now"

* units of this run in the order p1 to p8, pf, n1 to n8, nf; a name that is missing leaves
* zero, which stops the deck below
.include ../build/layout/array_units.spice
setplot const
let caps = vector(18)
let index = 0
foreach unit $array_units
  let value = 0
  let value = @c.xarr.{$unit}.c1[capacitance]
  let caps[index] = value
  let index = index + 1
end
if vecmin(caps) <= 0
  echo "noise: a unit of the drawn array was not found, no figure"
  quit 1
end
let cs_p = caps[0] + caps[1] + caps[2] + caps[3] + caps[4] + caps[5] + caps[6] + caps[7]
let cf_p = caps[8]
let cs_n = caps[9] + caps[10] + caps[11] + caps[12] + caps[13] + caps[14] + caps[15] + caps[16]
let cf_n = caps[17]
let sampling_ff = 1e15 * (cs_p + cs_n) / 2
let stage_gain = (cs_p / cf_p + cs_n / cf_n) / 2
set gain = "$&stage_gain"
set sampling = "$&sampling_ff"
let feedback_ff = 1e15 * (cf_p + cf_n) / 2
set feedback = "$&feedback_ff"

* amplify-phase noise at the output, referred to the input by the stage gain. The summing nodes
* float, as in amplify; below fstart they would integrate leakage noise that the reset of every
* cycle removes, so the integral starts there. The probe source only names an input for .noise.
alter vprp acmag = 1
noise v(voutp, voutn) vprp dec 20 $&noise_start $&noise_stop
let amplify_uv = 1e6 * onoise_total / $gain
set amplify = "$&amplify_uv"

.include sampling_charge.spice
let summing_p_ff = 1e15 * summing_p
let summing_n_ff = 1e15 * summing_n
let parasitic_ff = (summing_p_ff + summing_n_ff) / 2 - $sampling - $feedback

* sampled kT/C of both summing nodes, referred to the input through the sampling units
let sampled_uv = 1e6 * sqrt(1.380649e-23 * $kelvin * (summing_p + summing_n)) / (1e-15 * $sampling)
set summing_p = "$&summing_p_ff"
set summing_n = "$&summing_n_ff"
set parasitic = "$&parasitic_ff"

let amplify_uv = $amplify
let input_noise_uv = sqrt(amplify_uv^2 + sampled_uv^2)
echo "sampling units $sampling fF a side, stage gain $gain, summing nodes $summing_p and $summing_n fF, of which $parasitic fF parasitic"
print amplify_uv sampled_uv input_noise_uv
.endc
.end
