.subckt stage VDD VSS DVDD VINP VINN VREFP VREFN VCM VREFP_LADDER VREFN_LADDER CLK TEST
+ TUP1 TUP2 TUP3 TUP4 TUP5 TUP6 TUP7 TUP8
+ TDN1 TDN2 TDN3 TDN4 TDN5 TDN6 TDN7 TDN8
+ VOUTP VOUTN Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 PH1 PH2 PH2E

* clocks; the internal phases are ck*, apart from the buffered PH1, PH2 and PH2E ports
xclk CLK ck1 ck1b ck1e ck1eb ck2 ck2b ck2e ck2eb lat PH1 PH2 PH2E DVDD VSS clockgen

* supply decoupling, 4.8 pF on each supply; without it a clock edge can draw its charge through
* the supply's source resistance alone, and the transient stopped on VDD with a step too small
xdecap1 VDD VSS cap_cmim w=40u l=40u m=1
xdecap2 VDD VSS cap_cmim w=40u l=40u m=1
xdecap3 DVDD VSS cap_cmim w=40u l=40u m=1
xdecap4 DVDD VSS cap_cmim w=40u l=40u m=1

* bias and amplifier
xbias vbp vbpc vbn vbnc vcmi vbcmp VDD VSS bias
* SUMP rises, VOUTP falls: the P summing node is the inverting input
xota SUMN SUMP VOUTP VOUTN VCM ck1 ck1b ck2 ck2b vbp vbpc vbn cmfb cmfb VDD VSS ota
xtopp SUMP vcmi ck1e ck1eb DVDD VSS topplate_switch
xtopn SUMN vcmi ck1e ck1eb DVDD VSS topplate_switch
cwsump SUMP VSS 10f
cwsumn SUMN VSS 10f

* array, shield on the common mode
xarr SUMP SUMN bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bppf bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpnf VCM array

* input bootstraps
xbsp VINP gp ck1 ck1b TEST DVDD VSS bootstrap
xbsn VINN gn ck1 ck1b TEST DVDD VSS bootstrap

* unit k: up on comparator 7+k, down on comparator 8-k; unit 8 is the test reference
xlog1 Q8 qb7 TEST TUP1 TDN1 ck1 ck1b ck2 ck2b up1 upb1 dn1 dnb1 cm1 cmb1 DVDD VSS unit_logic
xswp1 bpp1 VINP gp VREFP VREFN VCM up1 upb1 dn1 dnb1 cm1 cmb1 DVDD VSS unit_switch
xswn1 bpn1 VINN gn VREFN VREFP VCM up1 upb1 dn1 dnb1 cm1 cmb1 DVDD VSS unit_switch
xlog2 Q9 qb6 TEST TUP2 TDN2 ck1 ck1b ck2 ck2b up2 upb2 dn2 dnb2 cm2 cmb2 DVDD VSS unit_logic
xswp2 bpp2 VINP gp VREFP VREFN VCM up2 upb2 dn2 dnb2 cm2 cmb2 DVDD VSS unit_switch
xswn2 bpn2 VINN gn VREFN VREFP VCM up2 upb2 dn2 dnb2 cm2 cmb2 DVDD VSS unit_switch
xlog3 Q10 qb5 TEST TUP3 TDN3 ck1 ck1b ck2 ck2b up3 upb3 dn3 dnb3 cm3 cmb3 DVDD VSS unit_logic
xswp3 bpp3 VINP gp VREFP VREFN VCM up3 upb3 dn3 dnb3 cm3 cmb3 DVDD VSS unit_switch
xswn3 bpn3 VINN gn VREFN VREFP VCM up3 upb3 dn3 dnb3 cm3 cmb3 DVDD VSS unit_switch
xlog4 Q11 qb4 TEST TUP4 TDN4 ck1 ck1b ck2 ck2b up4 upb4 dn4 dnb4 cm4 cmb4 DVDD VSS unit_logic
xswp4 bpp4 VINP gp VREFP VREFN VCM up4 upb4 dn4 dnb4 cm4 cmb4 DVDD VSS unit_switch
xswn4 bpn4 VINN gn VREFN VREFP VCM up4 upb4 dn4 dnb4 cm4 cmb4 DVDD VSS unit_switch
xlog5 Q12 qb3 TEST TUP5 TDN5 ck1 ck1b ck2 ck2b up5 upb5 dn5 dnb5 cm5 cmb5 DVDD VSS unit_logic
xswp5 bpp5 VINP gp VREFP VREFN VCM up5 upb5 dn5 dnb5 cm5 cmb5 DVDD VSS unit_switch
xswn5 bpn5 VINN gn VREFN VREFP VCM up5 upb5 dn5 dnb5 cm5 cmb5 DVDD VSS unit_switch
xlog6 Q13 qb2 TEST TUP6 TDN6 ck1 ck1b ck2 ck2b up6 upb6 dn6 dnb6 cm6 cmb6 DVDD VSS unit_logic
xswp6 bpp6 VINP gp VREFP VREFN VCM up6 upb6 dn6 dnb6 cm6 cmb6 DVDD VSS unit_switch
xswn6 bpn6 VINN gn VREFN VREFP VCM up6 upb6 dn6 dnb6 cm6 cmb6 DVDD VSS unit_switch
xlog7 Q14 qb1 TEST TUP7 TDN7 ck1 ck1b ck2 ck2b up7 upb7 dn7 dnb7 cm7 cmb7 DVDD VSS unit_logic
xswp7 bpp7 VINP gp VREFP VREFN VCM up7 upb7 dn7 dnb7 cm7 cmb7 DVDD VSS unit_switch
xswn7 bpn7 VINN gn VREFN VREFP VCM up7 upb7 dn7 dnb7 cm7 cmb7 DVDD VSS unit_switch
xlog8 VSS VSS TEST TUP8 TDN8 ck1 ck1b ck2 ck2b up8 upb8 dn8 dnb8 cm8 cmb8 DVDD VSS unit_logic
xswp8 bpp8 VINP gp VREFP VREFN VCM up8 upb8 dn8 dnb8 cm8 cmb8 DVDD VSS unit_switch
xswn8 bpn8 VINN gn VREFN VREFP VCM up8 upb8 dn8 dnb8 cm8 cmb8 DVDD VSS unit_switch

* feedback units
xfbp bppf VOUTP VCM ck1 ck1b ck2 ck2b DVDD VSS fb_switch
xfbn bpnf VOUTN VCM ck1 ck1b ck2 ck2b DVDD VSS fb_switch

* sub-ADC on the stage input
xsub VINP VINN VREFP_LADDER VREFN_LADDER lat vbcmp Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 VDD VSS subadc
.ends stage
