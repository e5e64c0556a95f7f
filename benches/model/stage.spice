* whole stage for the error model: DC conversions into the next stage's sampling network; the
* script writes the input sources and the control block
.param period=100n
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10

.include ../../spice/stage.spice
.include ../../spice/subadc.spice
.include ../nextstage.spice
.include ../harness.spice
.include ../idle_test.spice
.include ../settled_start.spice

* abstol as in the convert bench, which stopped with a step too small on VDD at the default
.options method=gear reltol=1e-3 klu abstol=1e-10
