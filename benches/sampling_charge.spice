* summing-node capacitance and top-plate switch resistance at the sampling-phase bias: CLK high,
* a differential ac charge through the top-plate switches' VCMI paths
alterparam clock_dc = $&clock_high
reset
alter vqp acmag = 1
alter vqn acmag = 1
alter vqn acphase = 180
op
let ph1_sum_mv = 1000 * (v(sump) + v(sumn)) / 2
let ph1_cm_mv = 500 * (v(voutp) + v(voutn))
echo "sampling phase: summing nodes $&ph1_sum_mv mV, output cm $&ph1_cm_mv mV"
let top_level = v(ck1e) / v(dvdd)
print top_level
if top_level < 0.9
  echo "the top-plate switches are off at the sampling-phase bias, no figure"
  quit 1
end
ac lin 1 $&charge_hz $&charge_hz
let summing_p = imag(-i(vqp) / v(sump)) / (2 * pi * charge_hz)
let summing_n = imag(-i(vqn) / v(sumn)) / (2 * pi * charge_hz)
let top_switch_p = real((v(vcmip) - v(sump)) / -i(vqp))
let top_switch_n = real((v(vcmin) - v(sumn)) / -i(vqn))
