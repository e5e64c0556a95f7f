v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {track enable} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNEN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=PH1B}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=TRACK}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNEN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=TRACK}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPEN0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=PH1B}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=DVDD}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=en_s0}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPEN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=TEST}
C {lab_pin.sym} 820 -30 0 0 {name=l14 lab=en_s0}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=TRACK}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=DVDD}
T {hold drive: slow fall so that MIN takes the bottom plate over before MBOT lets go of it} 960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPENB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=TRACK}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=DVDD}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=HOLD}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNENB l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l21 lab=TRACK}
C {lab_pin.sym} 1420 -30 0 0 {name=l22 lab=HOLD}
C {lab_pin.sym} 1420 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=VSS}
T {bootstrap capacitor, about 1.6 pF against 0.2 pF on the gate net} 1560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CB model=cap_cmim w=33u l=33u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=TOP}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=BOT}
T {charge to DVDD in hold} 1960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MCHG l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l27 lab=G}
C {lab_pin.sym} 2220 -30 0 0 {name=l28 lab=TOP}
C {lab_pin.sym} 2220 30 0 0 {name=l29 lab=DVDD}
C {lab_pin.sym} 2220 0 0 0 {name=l30 lab=TOP}
T {wide MBOT pulls BOT down against MIN at the hold edge} -40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MBOT l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l31 lab=HOLD}
C {lab_pin.sym} 220 170 0 0 {name=l32 lab=BOT}
C {lab_pin.sym} 220 230 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 220 200 0 0 {name=l34 lab=VSS}
T {track} 360 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MTOP l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l35 lab=X}
C {lab_pin.sym} 620 170 0 0 {name=l36 lab=TOP}
C {lab_pin.sym} 620 230 0 0 {name=l37 lab=G}
C {lab_pin.sym} 620 200 0 0 {name=l38 lab=TOP}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MIN l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l39 lab=G}
C {lab_pin.sym} 820 170 0 0 {name=l40 lab=BOT}
C {lab_pin.sym} 820 230 0 0 {name=l41 lab=VIN}
C {lab_pin.sym} 820 200 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MXG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l43 lab=G}
C {lab_pin.sym} 1020 170 0 0 {name=l44 lab=X}
C {lab_pin.sym} 1020 230 0 0 {name=l45 lab=BOT}
C {lab_pin.sym} 1020 200 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MXK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l47 lab=TRACK}
C {lab_pin.sym} 1220 170 0 0 {name=l48 lab=X}
C {lab_pin.sym} 1220 230 0 0 {name=l49 lab=BOT}
C {lab_pin.sym} 1220 200 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MXU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l51 lab=TRACK}
C {lab_pin.sym} 1420 170 0 0 {name=l52 lab=DVDD}
C {lab_pin.sym} 1420 230 0 0 {name=l53 lab=X}
C {lab_pin.sym} 1420 200 0 0 {name=l54 lab=DVDD}
T {gate pull-down, its cascode node held at DVDD in track so that MCAS sees only VIN there} 1560 130 0 0 0.2 0.2 {}
T {MDIS returns to BOT, so the cascode node falls no faster than the bottom plate and G stays within DVDD of it; MDIS and MCAS are wide so that G keeps up with BOT at the hold edge at ss cold} 1760 130 0 0 0.2 0.2 {}
T {X pull-up weaker than MXG, so MTOP lets G follow TOP down at the hold edge} 1960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MCAS l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l55 lab=DVDD}
C {lab_pin.sym} 2220 170 0 0 {name=l56 lab=G}
C {lab_pin.sym} 2220 230 0 0 {name=l57 lab=Y}
C {lab_pin.sym} 2220 200 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MDIS l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l59 lab=HOLD}
C {lab_pin.sym} 20 370 0 0 {name=l60 lab=Y}
C {lab_pin.sym} 20 430 0 0 {name=l61 lab=BOT}
C {lab_pin.sym} 20 400 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPY l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l63 lab=HOLD}
C {lab_pin.sym} 220 370 0 0 {name=l64 lab=DVDD}
C {lab_pin.sym} 220 430 0 0 {name=l65 lab=Y}
C {lab_pin.sym} 220 400 0 0 {name=l66 lab=DVDD}
C {capa.sym} 400 400 0 0 {name=cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 370 0 0 {name=l67 lab=G}
C {lab_pin.sym} 400 430 0 0 {name=l68 lab=VSS}
C {capa.sym} 600 400 0 0 {name=cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 370 0 0 {name=l69 lab=TOP}
C {lab_pin.sym} 600 430 0 0 {name=l70 lab=VSS}
C {capa.sym} 800 400 0 0 {name=cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 370 0 0 {name=l71 lab=BOT}
C {lab_pin.sym} 800 430 0 0 {name=l72 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 -370 0 0 {name=p2 lab=G}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PH1}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PH1B}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=TEST}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=DVDD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=VSS}
T {X held against the TRACK kick at the start of track, which put MTOP's gate 38 mV above DVDD at ff cold} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=CX model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=lcx1 lab=X}
C {lab_pin.sym} 1000 430 0 0 {name=lcx2 lab=VSS}
