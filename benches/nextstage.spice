* the next stage's sampling network, one side: bottom-plate sampling on ph2e
.subckt nextstage out top bottom ph2 ph2e vcmi dvdd vss
xinvp ph2b ph2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xinvn ph2b ph2 vss vss sg13_lv_nmos w=1u l=0.13u
xswn out ph2 bottom vss sg13_lv_nmos w=4u l=0.13u
xswp out ph2b bottom dvdd sg13_lv_pmos w=8u l=0.13u
* 250 fF sampling capacitor
xcs top bottom cap_cmim w=12.85u l=12.85u
xtop top ph2e vcmi vss sg13_lv_nmos w=4u l=0.13u
* 100 fF of its sub-ADC
xcsub out vss cap_cmim w=8.1u l=8.1u
cwout out vss 20f
.ends nextstage
