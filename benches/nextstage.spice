* the next stage's sampling network, one side: bottom-plate sampling, its top plate released on ph2e
.subckt nextstage out top bottom ph2 ph2e vcmi dvdd vss

* local phase inverters
xip2 ph2b ph2 dvdd dvdd sg13_lv_pmos w=4u l=0.13u ng=1
xin2 ph2b ph2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xipe ph2eb ph2e dvdd dvdd sg13_lv_pmos w=2u l=0.13u ng=1
xine ph2eb ph2e vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* input switch: long channels, as in the stage's own common-mode switches, because short ones are
* near threshold at mid-rail at ss cold
xswn out ph2 bottom vss sg13_lv_nmos w=10u l=0.5u ng=2
xswp out ph2b bottom dvdd sg13_lv_pmos w=10u l=0.3u ng=2

* 250 fF sampling capacitor
xcs top bottom cap_cmim w=12.85u l=12.85u

* top-plate switch and its half-size dummy, small because their charge splits with the input
* gate's signal-dependent resistance into a gain error of the held sample (0.14 % with 6 um)
xtop top ph2e vcmi vss sg13_lv_nmos w=2u l=0.13u ng=1
xdum top ph2eb top vss sg13_lv_nmos w=1u l=0.13u ng=1

* 100 fF of its sub-ADC
xcsub out vss cap_cmim w=8.1u l=8.1u
cwout out vss 20f
.ends nextstage
