* supplies through their source impedances; at 0.1 ohm the source and VDD's decoupling had a
* 0.5 ps time constant, and runs at ff stopped with a step too small on VDD just after a clock edge
vsvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 1
vsdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1

.include harness_core.spice
