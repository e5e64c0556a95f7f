aperture: whole stage, 16 conversions of a full-scale sine just above fs/2
* the sine is chosen so that even samples rise through +1/32 V and odd samples fall through -1/32 V
* in steps of 4.8 mV near full slope; samples taken 50.5 ns + 100 ns n
.param period=100n
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10
.param fin=5.0076558e6 phase=-90.10

.include ../spice/stage.spice
.include ../spice/subadc.spice
.include nextstage.spice
.include harness.spice

* test inputs held low
rtest test 0 1k
rtup1 tup1 0 1k
rtdn1 tdn1 0 1k
rtup2 tup2 0 1k
rtdn2 tdn2 0 1k
rtup3 tup3 0 1k
rtdn3 tdn3 0 1k
rtup4 tup4 0 1k
rtdn4 tdn4 0 1k
rtup5 tup5 0 1k
rtdn5 tdn5 0 1k
rtup6 tup6 0 1k
rtdn6 tdn6 0 1k
rtup7 tup7 0 1k
rtdn7 tdn7 0 1k
rtup8 tup8 0 1k
rtdn8 tdn8 0 1k

vsinp vinp_src 0 sin({vcm} 0.25 {fin} 0 0 {phase})
vsinn vinn_src 0 sin({vcm} -0.25 {fin} 0 0 {phase})

* start in ph1 with the CMFB node where ten cycles of a first run settle it, because its
* settled value moves with the corner and the mismatch
.param cmfb_start=0.67
.ic v(xdut.cmfb)={cmfb_start}

.options method=gear reltol=1e-3

.control
set num_threads=1
tran 0.1n 1000n 0 1n
meas tran cmfb_settled find v(xdut.cmfb) at=925n
alterparam cmfb_start = $&cmfb_settled
reset
tran 0.1n 1805n 0 1n
set filetype=binary
write aperture.raw
.endc
.end
