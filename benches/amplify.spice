* amplify-phase assembly of the stage from its leaf cells, for the ac, noise and model benches;
* CLK's dc level is low, so the clock generator holds ph2 for .op, .ac and .noise, and its
* waveform clocks the transient that sets the amplify-phase bias

* substrate of the rppd resistors
.global sub!
vsub sub! 0 0

* a 1 Tohm path on every node: without it the first operating point at ff_1p32V_m40C came out
* NaN once the cascode boosters were resized
.options rshunt=1e12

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

* clock, sampling first; clock_dc is the level for .op, .ac and .noise
vsclk clk_src 0 dc {clock_dc} pulse({dvdd} 0 50n 0.2n 0.2n 49.8n 100n)
rclk clk_src clk {rsrc}
xclk clk ck1 ck1b ck1e ck1eb ck2 ck2b ck2e ck2eb lat ph1 ph2 ph2e dvdd 0 clockgen

* the state of the phases that CLK's dc level asks for, as the operating points' first guess: at
* ff_1p32V_m40C every homotopy failed, and the transient fallback left the clock generator out of
* its state
.nodeset v(ck1)={clock_dc} v(ck1b)={dvdd-clock_dc} v(ck1e)={clock_dc} v(ck1eb)={dvdd-clock_dc}
+ v(ck2)={dvdd-clock_dc} v(ck2b)={clock_dc} v(ck2e)={dvdd-clock_dc} v(ck2eb)={clock_dc}

* start with the common-mode loop at its settled charge; the decks set start_dc
* The transient starts in ph1, where the summing nodes sit on VCMI. In ph2 they and the CMFB node
* have no dc path, and at ss_1p32V_m40C that start had no operating point. Until 0.1 ns bench
* switches hold CMFB at a copy of the replica node CMS and both outputs at VCM, which puts the
* settled loop's voltage (VCM - CMS, as on C5 and C6) on C3 and C4; then they open for good. They
* stand in for no block, and start_dc keeps them open in the operating point and the sweeps.
vsstart start 0 dc {start_dc} pwl(0 {dvdd} 0.1n {dvdd} 0.2n 0)
ecms cms_copy 0 xota.cms 0 1
sstartc cmfb_x cms_copy start 0 swstart
sstartp voutp vcm start 0 swstart
sstartn voutn vcm start 0 swstart
.model swstart sw vt={dvdd/2} vh=0.05 ron=10 roff=1e15

* input held at the common mode
vsin vin_src 0 {vcm}
rinp vin_src vinp {rsrc}
rinn vin_src vinn {rsrc}

* test mode at the offset reading: every unit samples VCM and stays there
vstest test_src 0 {dvdd}
rtest test_src test {rtest}
vslow low_src 0 0
rlow low_src low {rtest}

* bias and amplifier; the amplifier outputs and the CMFB node reach the loop through probes
xbias vbp vbpc vbn vbnc vcmi vbcmp vdd 0 bias
xota sumn sump outp_x outn_x vcm ck1 ck1b ck2 ck2b vbp vbpc vbn cmfb_x cmg vdd 0 ota
vprp voutp outp_x dc 0 ac 0
iprp 0 outp_x dc 0 ac 0
vprn voutn outn_x dc 0 ac 0
iprn 0 outn_x dc 0 ac 0
vprc cmg cmfb_x dc 0 ac 0
iprc 0 cmfb_x dc 0 ac 0

* top-plate switches; the sources in their VCMI paths carry the summing nodes' charge in ph1
xtopp sump vcmip ck1e ck1eb dvdd 0 topplate_switch
xtopn sumn vcmin ck1e ck1eb dvdd 0 topplate_switch
vqp vcmip vcmi dc 0 ac 0
vqn vcmin vcmi dc 0 ac 0
cwsump sump 0 10f
cwsumn sumn 0 10f

* array, shield on the common mode
xarr sump sumn bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bppf bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpnf vcm array

* input bootstraps
xbsp vinp gp ck1 ck1b test dvdd 0 bootstrap
xbsn vinn gn ck1 ck1b test dvdd 0 bootstrap

* units and their logic as in the stage, decisions low; the deck drives unit 1's test input
xlog1 low low test tup1 low ck1 ck1b ck2 ck2b up1 upb1 dn1 dnb1 cm1 cmb1 dvdd 0 unit_logic
xswp1 bpp1 vinp gp vrefp vrefn vcm up1 upb1 dn1 dnb1 cm1 cmb1 dvdd 0 unit_switch
xswn1 bpn1 vinn gn vrefn vrefp vcm up1 upb1 dn1 dnb1 cm1 cmb1 dvdd 0 unit_switch
xlog2 low low test low low ck1 ck1b ck2 ck2b up2 upb2 dn2 dnb2 cm2 cmb2 dvdd 0 unit_logic
xswp2 bpp2 vinp gp vrefp vrefn vcm up2 upb2 dn2 dnb2 cm2 cmb2 dvdd 0 unit_switch
xswn2 bpn2 vinn gn vrefn vrefp vcm up2 upb2 dn2 dnb2 cm2 cmb2 dvdd 0 unit_switch
xlog3 low low test low low ck1 ck1b ck2 ck2b up3 upb3 dn3 dnb3 cm3 cmb3 dvdd 0 unit_logic
xswp3 bpp3 vinp gp vrefp vrefn vcm up3 upb3 dn3 dnb3 cm3 cmb3 dvdd 0 unit_switch
xswn3 bpn3 vinn gn vrefn vrefp vcm up3 upb3 dn3 dnb3 cm3 cmb3 dvdd 0 unit_switch
xlog4 low low test low low ck1 ck1b ck2 ck2b up4 upb4 dn4 dnb4 cm4 cmb4 dvdd 0 unit_logic
xswp4 bpp4 vinp gp vrefp vrefn vcm up4 upb4 dn4 dnb4 cm4 cmb4 dvdd 0 unit_switch
xswn4 bpn4 vinn gn vrefn vrefp vcm up4 upb4 dn4 dnb4 cm4 cmb4 dvdd 0 unit_switch
xlog5 low low test low low ck1 ck1b ck2 ck2b up5 upb5 dn5 dnb5 cm5 cmb5 dvdd 0 unit_logic
xswp5 bpp5 vinp gp vrefp vrefn vcm up5 upb5 dn5 dnb5 cm5 cmb5 dvdd 0 unit_switch
xswn5 bpn5 vinn gn vrefn vrefp vcm up5 upb5 dn5 dnb5 cm5 cmb5 dvdd 0 unit_switch
xlog6 low low test low low ck1 ck1b ck2 ck2b up6 upb6 dn6 dnb6 cm6 cmb6 dvdd 0 unit_logic
xswp6 bpp6 vinp gp vrefp vrefn vcm up6 upb6 dn6 dnb6 cm6 cmb6 dvdd 0 unit_switch
xswn6 bpn6 vinn gn vrefn vrefp vcm up6 upb6 dn6 dnb6 cm6 cmb6 dvdd 0 unit_switch
xlog7 low low test low low ck1 ck1b ck2 ck2b up7 upb7 dn7 dnb7 cm7 cmb7 dvdd 0 unit_logic
xswp7 bpp7 vinp gp vrefp vrefn vcm up7 upb7 dn7 dnb7 cm7 cmb7 dvdd 0 unit_switch
xswn7 bpn7 vinn gn vrefn vrefp vcm up7 upb7 dn7 dnb7 cm7 cmb7 dvdd 0 unit_switch
xlog8 low low test low low ck1 ck1b ck2 ck2b up8 upb8 dn8 dnb8 cm8 cmb8 dvdd 0 unit_logic
xswp8 bpp8 vinp gp vrefp vrefn vcm up8 upb8 dn8 dnb8 cm8 cmb8 dvdd 0 unit_switch
xswn8 bpn8 vinn gn vrefn vrefp vcm up8 upb8 dn8 dnb8 cm8 cmb8 dvdd 0 unit_switch

* feedback units
xfbp bppf voutp vcm ck1 ck1b ck2 ck2b dvdd 0 fb_switch
xfbn bpnf voutn vcm ck1 ck1b ck2 ck2b dvdd 0 fb_switch

* next stage
vsnext vnext_src 0 {vcmi_next}
rnext vnext_src vcmi_next {rref}
xnextp voutp ntp nbp ph2 ph2e vcmi_next dvdd 0 nextstage
xnextn voutn ntn nbn ph2 ph2e vcmi_next dvdd 0 nextstage

* amplify-phase bias holds: open (1e15) in the transient, then 1 ohm in series with 1 TH, so the
* operating point takes the transient's values while the holds stay open at every frequency of the
* sweeps and the loops are read unloaded. Each summing node keeps its own value, so the operating
* point keeps the amplifier's offset under mismatch: with one common hold the loop was open at dc
* and the output sat at a rail.
rlsump sump lsump {hold_ohm} noisy=0
lhsump lsump hsump 1e12
vhsump hsump 0 {hold_sump}
rlsumn sumn lsumn {hold_ohm} noisy=0
lhsumn lsumn hsumn 1e12
vhsumn hsumn 0 {hold_sumn}
rlcmfb cmfb_x lcmfb {hold_ohm} noisy=0
lhcmfb lcmfb hcmfb 1e12
vhcmfb hcmfb 0 {hold_cmfb}
