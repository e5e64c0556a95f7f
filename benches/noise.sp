noise: input-referred noise of the stage, .noise of the amplify phase plus sampled kT/C
* an estimate: ngspice has no periodic noise analysis, so the amplify-phase noise comes from .noise
* about the amplify-phase bias and the sampling noise from kT/C on the summing node
.param vcm=0.6 vref=0.25 rref=10 vcmi_next=0.35

.include nextstage.spice
.include amplify.spice

.ic v(cmfb_x)=0.65 v(sump)=0.37 v(sumn)=0.37
.options method=gear reltol=1e-4

.control
set num_threads=1

* bias: twenty clocked cycles from a rough start, read 3 ns before the end of the last amplify phase
tran 0.1n 2000n 0 1n
let sum_mean = (v(sump) + v(sumn)) / 2
meas tran hold_sum find sum_mean at=1996n
meas tran hold_cmfb find v(cmfb_x) at=1996n
alter vhsum dc = $&hold_sum
alter vhcmfb dc = $&hold_cmfb
alter rhsump resistance = 1e7
alter rhsumn resistance = 1e7
alter rhcmfb resistance = 1e7

op
let bias_sum_mv = 1000 * v(hsum)
let bias_vcmi_mv = 1000 * v(vcmi)
let bias_cm_mv = 500 * (v(voutp) + v(voutn))
let bias_vcm_mv = 1000 * v(vcm)
echo "bias: summing nodes $&bias_sum_mv mV against VCMI $&bias_vcmi_mv mV, output cm $&bias_cm_mv mV against VCM $&bias_vcm_mv mV"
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

* amplify-phase noise at the output from 1 kHz, referred to the input by the stage gain; the
* probe source only names an input for .noise
alter vprp acmag = 1
noise v(voutp, voutn) vprp dec 20 1e3 1e11
setplot noise2
let amplify_uv = 1e6 * onoise_total / 8

* sampled kT/C of each summing node, both sides: 8 units and the feedback unit of 125 fF and
* about 260 fF of parasitic, referred to the input through the 1 pF of sampling units
let csum = 9 * 125e-15 + 260e-15
let sampled_uv = 1e6 * sqrt(2 * 1.380649e-23 * op1.kelvin_now * csum) / (8 * 125e-15)
let input_noise_uv = sqrt(amplify_uv^2 + sampled_uv^2)
print amplify_uv sampled_uv input_noise_uv
.endc
.end
