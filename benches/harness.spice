* supplies through their source impedances
vsvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vsdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1

.include harness_core.spice
