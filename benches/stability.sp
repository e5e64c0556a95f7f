stability: amplify-phase loops of the stage, Tian's probes at the amplifier outputs and the CMFB node
.param vcm=0.6 vref=0.25 rref=10 vcmi_next=0.35
.param rsrc=50 rtest=100
.param clock_dc={dvdd} start_dc={dvdd} hold_ohm=1e15 hold_sump=0.37 hold_sumn=0.37 hold_cmfb={vdd-0.5}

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
let bias_dm_mv = 1000 * (v(voutp) - v(voutn))
echo "bias: summing nodes $&bias_sum_mv mV against VCMI $&bias_vcmi_mv mV, output cm $&bias_cm_mv mV against VCM $&bias_vcm_mv mV, output dm $&bias_dm_mv mV"
let ph2_level = v(ck2) / v(dvdd)
let ph1_level = v(ck1) / v(dvdd)
if ph2_level < 0.9
  echo "stability: ph2 is not asserted at the operating point, no figure"
  quit 1
end
if ph1_level > 0.1
  echo "stability: ph1 is asserted at the operating point, no figure"
  quit 1
end
let sum_off = abs(bias_sum_mv - bias_vcmi_mv)
let cm_off = abs(bias_cm_mv - bias_vcm_mv)
if sum_off > 5
  echo "stability: summing nodes more than 5 mV from VCMI, no figure"
  quit 1
end
if cm_off > 10
  echo "stability: output common mode more than 10 mV from VCM, no figure"
  quit 1
end

* differential loop: voltage then current injection, opposite on the two sides; the loop gain
* and the static gain error are read at 1 kHz, where the holds are open
alter vprp acmag = 1
alter vprn acmag = 1
alter vprn acphase = 180
ac dec 40 1e3 1e10
let vx = (v(outp_x) - v(outn_x)) / 2
let ix = (i(vprp) - i(vprn)) / 2
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
alter iprn acphase = 180
ac dec 40 1e3 1e10
let vx = (v(outp_x) - v(outn_x)) / 2
let ix = (i(vprp) - i(vprn)) / 2
let tv = -ac1.vx / (ac1.vx + 1)
let ti = -(1 + ix) / ix
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover_hz when loop_mag=1 fall=1
meas ac phase_at_crossover find loop_phase at=crossover_hz
let phase_margin_deg = 180 + phase_at_crossover
let crossover_mhz = crossover_hz / 1e6
let loop_gain_db = db(loop_mag[0])
let gain_error_pct = 100 / (1 + loop_mag[0])
print phase_margin_deg crossover_mhz loop_gain_db gain_error_pct
wrdata stability_loop.txt loop_mag loop_phase

* common-mode loop through the CMFB: voltage then current injection at its gate node
alter iprp acmag = 0
alter iprn acmag = 0
alter vprc acmag = 1
ac dec 40 1e3 1e10
let vx = v(cmfb_x)
alter vprc acmag = 0
alter iprc acmag = 1
ac dec 40 1e3 1e10
let ix = i(vprc)
let tv = -ac3.vx / (ac3.vx + 1)
let ti = -(1 + ix) / ix
let cm_loop = (tv * ti - 1) / (tv + ti + 2)
let cm_loop_mag = mag(cm_loop)
let cm_loop_phase = 180 / pi * cph(cm_loop)
meas ac cm_crossover_hz when cm_loop_mag=1 fall=1
meas ac cm_phase_at_crossover find cm_loop_phase at=cm_crossover_hz
let cm_phase_margin_deg = 180 + cm_phase_at_crossover
let cm_crossover_mhz = cm_crossover_hz / 1e6
let cm_loop_gain_db = db(cm_loop_mag[0])
print cm_phase_margin_deg cm_crossover_mhz cm_loop_gain_db
.endc
.end
