aperture: whole stage, 16 conversions of a full-scale sine just above fs/2
* the sine is chosen so that even samples rise through +1/32 V and odd samples fall through -1/32 V
* in steps of 4.8 mV near full slope; samples taken {warm} + 50.5 ns + 100 ns n, after two
* conversions at the bottom of the range
.param period=100n
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10
.param fin=5.0076558e6 phase=-90.10 warm=200n

.include ../spice/stage.spice
.include ../spice/subadc.spice
.include nextstage.spice
.include harness.spice

.include idle_test.spice

vsinp vinp_src 0 sin({vcm} 0.25 {fin} {warm} 0 {phase})
vsinn vinn_src 0 sin({vcm} -0.25 {fin} {warm} 0 {phase})

.include settled_start.spice

* abstol 1e-9: at 1e-10, as in convert, the run at ss_1p08V_m40C stopped with a step too small on
* VDD at 503 ns
.options method=gear reltol=1e-3 klu abstol=1e-9

.control
set num_threads=1
tran 0.1n 2005n 0 1n
set filetype=binary
write aperture.raw
.endc
.end
