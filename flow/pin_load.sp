pin loads of the stage's test inputs while PH1 is high, for the sequencer's timing
.include models.spice
.include ../build/cells/unit_logic.spice
.include ../build/cells/bootstrap.spice

vdvdd dvdd 0 {dvdd}
vph1 ph1 0 {dvdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {dvdd}
vlow low 0 0
vin vin 0 0.6

* test: every unit logic and both bootstraps, the unit drives low
vtest test 0 pwl(0 0 1n 0 1.2n {dvdd} 20n {dvdd} 20.2n 0)
xa1 low low test low low ph1 ph1b ph2 ph2b upa1 upba1 dna1 dnba1 cma1 cmba1 dvdd 0 unit_logic
xa2 low low test low low ph1 ph1b ph2 ph2b upa2 upba2 dna2 dnba2 cma2 cmba2 dvdd 0 unit_logic
xa3 low low test low low ph1 ph1b ph2 ph2b upa3 upba3 dna3 dnba3 cma3 cmba3 dvdd 0 unit_logic
xa4 low low test low low ph1 ph1b ph2 ph2b upa4 upba4 dna4 dnba4 cma4 cmba4 dvdd 0 unit_logic
xa5 low low test low low ph1 ph1b ph2 ph2b upa5 upba5 dna5 dnba5 cma5 cmba5 dvdd 0 unit_logic
xa6 low low test low low ph1 ph1b ph2 ph2b upa6 upba6 dna6 dnba6 cma6 cmba6 dvdd 0 unit_logic
xa7 low low test low low ph1 ph1b ph2 ph2b upa7 upba7 dna7 dnba7 cma7 cmba7 dvdd 0 unit_logic
xa8 low low test low low ph1 ph1b ph2 ph2b upa8 upba8 dna8 dnba8 cma8 cmba8 dvdd 0 unit_logic
xbp vin gp ph1 ph1b test dvdd 0 bootstrap
xbn vin gn ph1 ph1b test dvdd 0 bootstrap

* one unit's up and down drives in test mode
vtup tup 0 pwl(0 0 1n 0 1.2n {dvdd} 20n {dvdd} 20.2n 0)
vtdn tdn 0 pwl(0 0 40n 0 40.2n {dvdd} 60n {dvdd} 60.2n 0)
xb low low dvdd tup tdn ph1 ph1b ph2 ph2b upb upbb dnb dnbb cmb cmbb dvdd 0 unit_logic

.options method=gear

.control
set num_threads=1
tran 20p 80n
meas tran swing find v(dvdd) at=10n
meas tran test_rise integ i(vtest) from=0.5n to=15n
meas tran test_fall integ i(vtest) from=19.5n to=35n
meas tran up_rise integ i(vtup) from=0.5n to=15n
meas tran up_fall integ i(vtup) from=19.5n to=35n
meas tran down_rise integ i(vtdn) from=39.5n to=55n
meas tran down_fall integ i(vtdn) from=59.5n to=75n

* charge drawn on the rising edge and returned on the falling one, averaged
let test_load = (test_fall - test_rise) / 2 / swing * 1e15
let up_load = (up_fall - up_rise) / 2 / swing * 1e15
let down_load = (down_fall - down_rise) / 2 / swing * 1e15
let unit_load = up_load
if down_load > up_load
  let unit_load = down_load
end
echo "test_load_ff = $&test_load"
echo "unit_load_ff = $&unit_load"
.endc
.end
