ramp: whole stage converting after a supply ramp from zero, with no start values
.param period=100n
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10
.param ramp_us=1

* supplies ramping from zero through their source impedances
vsvdd vdd_src 0 pwl(0 0 100n 0 {100n + ramp_us*1u} {vdd})
rvdd vdd_src vdd 1
vsdvdd dvdd_src 0 pwl(0 0 100n 0 {100n + ramp_us*1u} {dvdd})
rdvdd dvdd_src dvdd 0.1

.include ../spice/stage.spice
.include ../spice/subadc.spice
.include nextstage.spice
.include harness_core.spice
.include idle_test.spice

* input: nine levels in turn, repeated from the start, both ends among them
vsinp vinp_src 0 pwl(0 0.6000
+ 60n 0.6000 62n 0.3932
+ 160n 0.3932 162n 0.4869
+ 260n 0.4869 262n 0.5807
+ 360n 0.5807 362n 0.6119
+ 460n 0.6119 462n 0.7057
+ 560n 0.7057 562n 0.7994
+ 660n 0.7994 662n 0.8495
+ 760n 0.8495 762n 0.3505
+ 860n 0.3505 862n 0.6000 900n 0.6000) r=0
vsinn vinn_src 0 pwl(0 0.6000
+ 60n 0.6000 62n 0.8068
+ 160n 0.8068 162n 0.7130
+ 260n 0.7130 262n 0.6193
+ 360n 0.6193 362n 0.5880
+ 460n 0.5880 462n 0.4943
+ 560n 0.4943 562n 0.4005
+ 660n 0.4005 662n 0.3505
+ 760n 0.3505 762n 0.8495
+ 860n 0.8495 862n 0.6000 900n 0.6000) r=0

.options method=gear reltol=1e-3 klu abstol=1e-10

.control
set num_threads=1
tran 0.1n 4605n 0 1n
set filetype=binary
write ramp.raw
rusage traniter tranpoints trantime
.endc
.end
