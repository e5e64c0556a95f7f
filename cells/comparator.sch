v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamplifier} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=DL}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=CSA}
T {16u x 0.5u for the offset budget} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=REFP}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=DR}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=CSA}
T {each pair takes a signal and a reference of equal level} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=DR}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=CSB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=REFN}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=DL}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=CSB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=VBCMP}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=CSA}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=VSS}
T {twice the bias diode, always on} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=VBCMP}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=CSB}
C {lab_pin.sym} 1020 30 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5e-6 l=30.8e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=DL}
T {16 kohm, so the output node lags VIN as much as the array's sample does} 1140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R2 w=0.5e-6 l=30.8e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1400 30 0 0 {name=l28 lab=DR}
C {sg13g2_pr/cap_cmim.sym} 1600 0 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l29 lab=VBCMP}
C {lab_pin.sym} 1600 30 0 0 {name=l30 lab=VSS}
T {local decoupling of the bias line} 1540 50 0 0 0.2 0.2 {}
T {latch} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l31 lab=LAT}
C {lab_pin.sym} 20 200 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=XS}
C {lab_pin.sym} 20 230 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M8 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l35 lab=DL}
C {lab_pin.sym} 220 200 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 220 170 0 0 {name=l37 lab=XA}
C {lab_pin.sym} 220 230 0 0 {name=l38 lab=XS}
T {4u x 0.5u, its offset divided by the preamplifier gain} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M9 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l39 lab=DR}
C {lab_pin.sym} 420 200 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=XB}
C {lab_pin.sym} 420 230 0 0 {name=l42 lab=XS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l43 lab=SN}
C {lab_pin.sym} 620 200 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=SP}
C {lab_pin.sym} 620 230 0 0 {name=l46 lab=XA}
T {0.26u cross pairs for matching} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M11 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l47 lab=SP}
C {lab_pin.sym} 820 200 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=SN}
C {lab_pin.sym} 820 230 0 0 {name=l50 lab=XB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M12 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l51 lab=SN}
C {lab_pin.sym} 1020 200 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1020 230 0 0 {name=l54 lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M13 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l55 lab=SP}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1220 170 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 230 0 0 {name=l58 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l59 lab=LAT}
C {lab_pin.sym} 1420 200 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1420 170 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1420 230 0 0 {name=l62 lab=SP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l63 lab=LAT}
C {lab_pin.sym} 1620 200 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1620 170 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l66 lab=SN}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l67 lab=LAT}
C {lab_pin.sym} 1820 200 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1820 170 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1820 230 0 0 {name=l70 lab=XA}
T {inner nodes reset too, so no decision is remembered} 1740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l71 lab=LAT}
C {lab_pin.sym} 2020 200 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 2020 170 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 2020 230 0 0 {name=l74 lab=XB}
T {outputs} -400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l75 lab=SN}
C {lab_pin.sym} 20 400 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l78 lab=OUTP}
T {low switching point, so the common fall of both latch nodes is not passed on} -60 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l79 lab=SN}
C {lab_pin.sym} 220 400 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 220 370 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 220 430 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l83 lab=SP}
C {lab_pin.sym} 420 400 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 420 370 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 420 430 0 0 {name=l86 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l87 lab=SP}
C {lab_pin.sym} 620 400 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 620 370 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 620 430 0 0 {name=l90 lab=VSS}
T {wiring} -400 -80 0 0 0.2 0.2 {}
C {capa.sym} 0 600 0 0 {name=cw1 value=2f}
C {lab_pin.sym} 0 570 0 0 {name=l91 lab=DL}
C {lab_pin.sym} 0 630 0 0 {name=l92 lab=VSS}
C {capa.sym} 200 600 0 0 {name=cw2 value=2f}
C {lab_pin.sym} 200 570 0 0 {name=l93 lab=DR}
C {lab_pin.sym} 200 630 0 0 {name=l94 lab=VSS}
C {capa.sym} 400 600 0 0 {name=cw3 value=2f}
C {lab_pin.sym} 400 570 0 0 {name=l95 lab=SP}
C {lab_pin.sym} 400 630 0 0 {name=l96 lab=VSS}
C {capa.sym} 600 600 0 0 {name=cw4 value=2f}
C {lab_pin.sym} 600 570 0 0 {name=l97 lab=SN}
C {lab_pin.sym} 600 630 0 0 {name=l98 lab=VSS}
C {capa.sym} 800 600 0 0 {name=cw5 value=2f}
C {lab_pin.sym} 800 570 0 0 {name=l99 lab=CSA}
C {lab_pin.sym} 800 630 0 0 {name=l100 lab=VSS}
C {capa.sym} 1000 600 0 0 {name=cw6 value=2f}
C {lab_pin.sym} 1000 570 0 0 {name=l101 lab=CSB}
C {lab_pin.sym} 1000 630 0 0 {name=l102 lab=VSS}
C {capa.sym} 1200 600 0 0 {name=cw7 value=2f}
C {lab_pin.sym} 1200 570 0 0 {name=l103 lab=OUTP}
C {lab_pin.sym} 1200 630 0 0 {name=l104 lab=VSS}
C {capa.sym} 1400 600 0 0 {name=cw8 value=2f}
C {lab_pin.sym} 1400 570 0 0 {name=l105 lab=OUTN}
C {lab_pin.sym} 1400 630 0 0 {name=l106 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 30 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 60 0 0 {name=p3 lab=REFP}
C {ipin.sym} -400 90 0 0 {name=p4 lab=REFN}
C {ipin.sym} -400 120 0 0 {name=p5 lab=LAT}
C {ipin.sym} -400 150 0 0 {name=p6 lab=VBCMP}
C {opin.sym} -400 180 0 0 {name=p7 lab=OUTP}
C {opin.sym} -400 210 0 0 {name=p8 lab=OUTN}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VSS}
