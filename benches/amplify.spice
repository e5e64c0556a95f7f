* amplify-phase assembly of the stage from its leaf cells, for the ac and noise benches
* dc values of the phase sources are the amplify state; their waveforms clock the circuit in the
* transient that sets the amplify-phase bias

* substrate of the rppd resistors
.global sub!
vsub sub! 0 0

* supplies and references
vsvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.1
vsdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.1
vsrefp vrefp_src 0 {vcm+vref}
rrefp vrefp_src vrefp {rref}
vsrefn vrefn_src 0 {vcm-vref}
rrefn vrefn_src vrefn {rref}
vsvcm vcm_src 0 {vcm}
rvcm vcm_src vcm {rref}

* phases: ph1 0 to 49 ns, ph1e to 48 ns, ph2 51 to 99 ns, ph2e to 98.5 ns
vsph1 ph1 0 dc 0 pulse({dvdd} 0 49n 0.2n 0.2n 51n 100n)
vsph1b ph1b 0 dc {dvdd} pulse(0 {dvdd} 49n 0.2n 0.2n 51n 100n)
vsph1e ph1e 0 dc 0 pulse({dvdd} 0 48n 0.2n 0.2n 52n 100n)
vsph1eb ph1eb 0 dc {dvdd} pulse(0 {dvdd} 48n 0.2n 0.2n 52n 100n)
vsph2 ph2 0 dc {dvdd} pulse(0 {dvdd} 51n 0.2n 0.2n 48n 100n)
vsph2b ph2b 0 dc 0 pulse({dvdd} 0 51n 0.2n 0.2n 48n 100n)
vsph2e ph2e 0 dc {dvdd} pulse(0 {dvdd} 51n 0.2n 0.2n 47.5n 100n)

* every unit on the common mode in both phases, as in test mode at the offset reading
vson on 0 {dvdd}
vsoff off 0 0

* bias and amplifier; the amplifier outputs and the CMFB node reach the loop through probes
xbias vbp vbpc vbn vbnc vcmi vbcmp vdd 0 bias
xota sumn sump outp_x outn_x vcm ph1 ph1b ph2 ph2b vbp vbpc vbn vbnc cmfb_x cmg vdd 0 ota
vprp voutp outp_x dc 0 ac 0
iprp 0 outp_x dc 0 ac 0
vprn voutn outn_x dc 0 ac 0
iprn 0 outn_x dc 0 ac 0
vprc cmg cmfb_x dc 0 ac 0
iprc 0 cmfb_x dc 0 ac 0
xtopp sump vcmi ph1e ph1eb dvdd 0 topplate_switch
xtopn sumn vcmi ph1e ph1eb dvdd 0 topplate_switch
cwsump sump 0 10f
cwsumn sumn 0 10f

* array and switches
xarr sump sumn bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bppf bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpnf vcm array
xswp1 bpp1 vcm off vrefp vrefn vcm off on off on on off dvdd 0 unit_switch
xswn1 bpn1 vcm off vrefn vrefp vcm off on off on on off dvdd 0 unit_switch
xswp2 bpp2 vcm off vrefp vrefn vcm off on off on on off dvdd 0 unit_switch
xswn2 bpn2 vcm off vrefn vrefp vcm off on off on on off dvdd 0 unit_switch
xswp3 bpp3 vcm off vrefp vrefn vcm off on off on on off dvdd 0 unit_switch
xswn3 bpn3 vcm off vrefn vrefp vcm off on off on on off dvdd 0 unit_switch
xswp4 bpp4 vcm off vrefp vrefn vcm off on off on on off dvdd 0 unit_switch
xswn4 bpn4 vcm off vrefn vrefp vcm off on off on on off dvdd 0 unit_switch
xswp5 bpp5 vcm off vrefp vrefn vcm off on off on on off dvdd 0 unit_switch
xswn5 bpn5 vcm off vrefn vrefp vcm off on off on on off dvdd 0 unit_switch
xswp6 bpp6 vcm off vrefp vrefn vcm off on off on on off dvdd 0 unit_switch
xswn6 bpn6 vcm off vrefn vrefp vcm off on off on on off dvdd 0 unit_switch
xswp7 bpp7 vcm off vrefp vrefn vcm off on off on on off dvdd 0 unit_switch
xswn7 bpn7 vcm off vrefn vrefp vcm off on off on on off dvdd 0 unit_switch
xswp8 bpp8 vcm off vrefp vrefn vcm off on off on on off dvdd 0 unit_switch
xswn8 bpn8 vcm off vrefn vrefp vcm off on off on on off dvdd 0 unit_switch
xfbp bppf voutp vcm ph1 ph1b ph2 ph2b dvdd 0 fb_switch
xfbn bpnf voutn vcm ph1 ph1b ph2 ph2b dvdd 0 fb_switch

* next stage
vsnext vnext_src 0 {vcmi_next}
rnext vnext_src vcmi_next {rref}
xnextp voutp ntp nbp ph2 ph2e vcmi_next dvdd 0 nextstage
xnextn voutn ntn nbn ph2 ph2e vcmi_next dvdd 0 nextstage

* amplify-phase bias holds, open in the transient and set from it afterwards; 1 Tohm lets
* ngspice's gmin move the held nodes, so the holds close to 10 Mohm, noiseless
rhsump sump hsum 1e15 noisy=0
rhsumn sumn hsum 1e15 noisy=0
vhsum hsum 0 0
rhcmfb cmfb_x hcmfb 1e15 noisy=0
vhcmfb hcmfb 0 0
