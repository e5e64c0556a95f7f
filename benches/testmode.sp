testmode: whole stage driven by the test sequencer, unit errors against the array's capacitances
.param period=100n
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10 rtest=100

.include ../spice/stage.spice
.include ../spice/subadc.spice
.include nextstage.spice
.include harness.spice
.include sequencer_timing.spice

* input held at the common mode
vsinp vinp_src 0 {vcm}
vsinn vinn_src 0 {vcm}

* tester: reset released in the first conversion, run raised in the second, so that the
* sequencer's two warm-up cycles put the offset in the fifth conversion and unit k in the fifth + k
vsrst rst_src 0 pwl(0 0 20n 0 20.2n {dvdd})
rrst rst_src rst_n {rtest}
vsrun run_src 0 pwl(0 0 150n 0 150.2n {dvdd})
rrun run_src run {rtest}

* test sequencer in Icarus, clocked by the stage's own PH1
cseqclk ph1 0 {seq_clock_load}
asequencer_in [ph1 rst_n run] [ph1_logic rst_n_logic run_logic] sequencer_in
asequencer [ph1_logic rst_n_logic run_logic]
+ [test_logic tup1_logic tup2_logic tup3_logic tup4_logic tup5_logic tup6_logic
+ tup7_logic tup8_logic tdn1_logic tdn2_logic tdn3_logic tdn4_logic tdn5_logic
+ tdn6_logic tdn7_logic tdn8_logic] sequencer
.model sequencer_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=1p fall_delay=1p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p

* output timing of the routed sequencer; each dac_bridge ramp starts at its event, so the buffer
* delay is the clock-to-output delay less half an edge
adelay_test test_logic test_delayed sequencer_delay
adelay_tup1 tup1_logic tup1_delayed sequencer_delay
adelay_tup2 tup2_logic tup2_delayed sequencer_delay
adelay_tup3 tup3_logic tup3_delayed sequencer_delay
adelay_tup4 tup4_logic tup4_delayed sequencer_delay
adelay_tup5 tup5_logic tup5_delayed sequencer_delay
adelay_tup6 tup6_logic tup6_delayed sequencer_delay
adelay_tup7 tup7_logic tup7_delayed sequencer_delay
adelay_tup8 tup8_logic tup8_delayed sequencer_delay
adelay_tdn1 tdn1_logic tdn1_delayed sequencer_delay
adelay_tdn2 tdn2_logic tdn2_delayed sequencer_delay
adelay_tdn3 tdn3_logic tdn3_delayed sequencer_delay
adelay_tdn4 tdn4_logic tdn4_delayed sequencer_delay
adelay_tdn5 tdn5_logic tdn5_delayed sequencer_delay
adelay_tdn6 tdn6_logic tdn6_delayed sequencer_delay
adelay_tdn7 tdn7_logic tdn7_delayed sequencer_delay
adelay_tdn8 tdn8_logic tdn8_delayed sequencer_delay
asequencer_out
+ [test_delayed tup1_delayed tup2_delayed tup3_delayed tup4_delayed tup5_delayed
+ tup6_delayed tup7_delayed tup8_delayed tdn1_delayed tdn2_delayed tdn3_delayed
+ tdn4_delayed tdn5_delayed tdn6_delayed tdn7_delayed tdn8_delayed]
+ [test_drive tup1_drive tup2_drive tup3_drive tup4_drive tup5_drive
+ tup6_drive tup7_drive tup8_drive tdn1_drive tdn2_drive tdn3_drive
+ tdn4_drive tdn5_drive tdn6_drive tdn7_drive tdn8_drive] sequencer_out
.model sequencer_delay d_buffer rise_delay={seq_rise_delay-seq_rise_time/2}
+ fall_delay={seq_fall_delay-seq_fall_time/2}
.model sequencer_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ t_rise={seq_rise_time} t_fall={seq_fall_time}

* into the stage's test pins
rtest test_drive test {rtest}
rtup1 tup1_drive tup1 {rtest}
rtup2 tup2_drive tup2 {rtest}
rtup3 tup3_drive tup3 {rtest}
rtup4 tup4_drive tup4 {rtest}
rtup5 tup5_drive tup5 {rtest}
rtup6 tup6_drive tup6 {rtest}
rtup7 tup7_drive tup7 {rtest}
rtup8 tup8_drive tup8 {rtest}
rtdn1 tdn1_drive tdn1 {rtest}
rtdn2 tdn2_drive tdn2 {rtest}
rtdn3 tdn3_drive tdn3 {rtest}
rtdn4 tdn4_drive tdn4 {rtest}
rtdn5 tdn5_drive tdn5 {rtest}
rtdn6 tdn6_drive tdn6 {rtest}
rtdn7 tdn7_drive tdn7 {rtest}
rtdn8 tdn8_drive tdn8 {rtest}
.save v(test) v(tup1) v(tup2) v(tup3) v(tup4) v(tup5) v(tup6) v(tup7) v(tup8)
.save v(tdn1) v(tdn2) v(tdn3) v(tdn4) v(tdn5) v(tdn6) v(tdn7) v(tdn8)

* two idle conversions before the sequence's own two warm-up cycles; a common-mode drift during
* the readings would shift them all alike
.include settled_start.spice

* reltol 1e-3 read one sample's unit errors within about 1 uV of a run at 1e-4 (agreement
* 0.00044 against 0.00031 LSB), far inside the row's 0.39 mV at the output
.options method=gear reltol=1e-3 klu abstol=1e-10

.control
set num_threads=1
* XSPICE bridges make ngspice drop trtol from 7 to 1, which cost 1.7 times the CPU here; this
* keeps the time-step control that the other whole-stage benches run with
set xtrtol=7
set numdgt=12
tran 0.1n 1205n 0 1n
set filetype=binary
write testmode.raw

* device values of this run's mismatch draw and their names; the post script adds each unit's
* extracted coupling from the run's netlist
.include ../build/layout/array_units.spice
setplot const
let caps = vector(18)
let index = 0
* a name that is missing must leave zero, which the post script refuses
foreach unit $array_units
  let value = 0
  let value = @c.xdut.xarr.{$unit}.c1[capacitance]
  let caps[index] = value
  let index = index + 1
end
print caps > testmode_caps.txt
echo $array_units > testmode_units.txt
.endc
.end
