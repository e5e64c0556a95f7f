v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 100 0 0 {name=p0 lab=VBP}
C {opin.sym} -300 140 0 0 {name=p1 lab=VBPC}
C {opin.sym} -300 180 0 0 {name=p2 lab=VBN}
C {opin.sym} -300 220 0 0 {name=p3 lab=VBNC}
C {opin.sym} -300 260 0 0 {name=p4 lab=VCMI}
C {opin.sym} -300 300 0 0 {name=p5 lab=VBCMP}
C {iopin.sym} -300 340 0 0 {name=p6 lab=VDD}
C {iopin.sym} -300 380 0 0 {name=p7 lab=VSS}
T {constant-gm core} 200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=VN}
C {lab_pin.sym} 220 70 0 0 {name=l2 lab=VN}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=M2 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l5 lab=VN}
C {lab_pin.sym} 480 70 0 0 {name=l6 lab=VPG}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=NR}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rppd.sym} 720 100 0 0 {name=R1 w=1u l=38u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 70 0 0 {name=l9 lab=NR}
C {lab_pin.sym} 720 130 0 0 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 100 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 100 0 0 {name=l11 lab=VPG}
C {lab_pin.sym} 1000 70 0 0 {name=l12 lab=VDD}
C {lab_pin.sym} 1000 130 0 0 {name=l13 lab=VN}
C {lab_pin.sym} 1000 100 0 0 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 100 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 100 0 0 {name=l15 lab=VPG}
C {lab_pin.sym} 1260 70 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 1260 130 0 0 {name=l17 lab=VPG}
C {lab_pin.sym} 1260 100 0 0 {name=l18 lab=VDD}
T {start-up} 200 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 300 0 0 {name=M5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 220 270 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 220 330 0 0 {name=l21 lab=SU}
C {lab_pin.sym} 220 300 0 0 {name=l22 lab=VDD}
T {weak pull-up, off once the core runs} 160 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 300 0 0 {name=M6 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 300 0 0 {name=l23 lab=VN}
C {lab_pin.sym} 480 270 0 0 {name=l24 lab=SU}
C {lab_pin.sym} 480 330 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l27 lab=SU}
C {lab_pin.sym} 740 270 0 0 {name=l28 lab=VPG}
C {lab_pin.sym} 740 330 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 740 300 0 0 {name=l30 lab=VSS}
T {ota bias} 200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M8 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l31 lab=VN}
C {lab_pin.sym} 220 470 0 0 {name=l32 lab=VBP}
C {lab_pin.sym} 220 530 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 500 0 0 {name=M9 l=0.4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 500 0 0 {name=l35 lab=VBP}
C {lab_pin.sym} 480 470 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 480 530 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 480 500 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 500 0 0 {name=l39 lab=VN}
C {lab_pin.sym} 740 470 0 0 {name=l40 lab=VBPC}
C {lab_pin.sym} 740 530 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 740 500 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 500 0 0 {name=M11 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 500 0 0 {name=l43 lab=VBPC}
C {lab_pin.sym} 1000 470 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 1000 530 0 0 {name=l45 lab=VBPC}
C {lab_pin.sym} 1000 500 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 500 0 0 {name=M12 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 500 0 0 {name=l47 lab=VPG}
C {lab_pin.sym} 1260 470 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1260 530 0 0 {name=l49 lab=VBNC}
C {lab_pin.sym} 1260 500 0 0 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M13 l=0.5u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l51 lab=VBNC}
C {lab_pin.sym} 1520 470 0 0 {name=l52 lab=VBNC}
C {lab_pin.sym} 1520 530 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 1520 500 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 500 0 0 {name=M18 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 500 0 0 {name=l55 lab=VPG}
C {lab_pin.sym} 1780 470 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1780 530 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 1780 500 0 0 {name=l58 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 500 0 0 {name=M19 l=2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 500 0 0 {name=l59 lab=VBN}
C {lab_pin.sym} 2040 470 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} 2040 530 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 2040 500 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 200 730 0 0 {name=l64 lab=VBP}
T {decoupling} 160 630 0 0 0.2 0.2 {}
T {comparator bias} 200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M14 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l65 lab=VPG}
C {lab_pin.sym} 220 870 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 220 930 0 0 {name=l67 lab=VBCMP}
C {lab_pin.sym} 220 900 0 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=M15 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 900 0 0 {name=l69 lab=VBCMP}
C {lab_pin.sym} 480 870 0 0 {name=l70 lab=VBCMP}
C {lab_pin.sym} 480 930 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 480 900 0 0 {name=l72 lab=VSS}
T {input common mode, replica of the ota input pair} 200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=R2 w=1u l=67u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 200 1130 0 0 {name=l74 lab=SR}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1100 0 0 {name=M16 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1100 0 0 {name=l75 lab=VCMI}
C {lab_pin.sym} 480 1070 0 0 {name=l76 lab=SR}
C {lab_pin.sym} 480 1130 0 0 {name=l77 lab=VCMI}
C {lab_pin.sym} 480 1100 0 0 {name=l78 lab=SR}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1100 0 0 {name=M17 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1100 0 0 {name=l79 lab=VN}
C {lab_pin.sym} 740 1070 0 0 {name=l80 lab=VCMI}
C {lab_pin.sym} 740 1130 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 740 1100 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 980 1100 0 0 {name=C2 model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l83 lab=VCMI}
C {lab_pin.sym} 980 1130 0 0 {name=l84 lab=VSS}
T {absorbs the top-plate switch kick} 940 1030 0 0 0.2 0.2 {}
T {wiring} 200 940 0 0 0.2 0.2 {}
C {capa.sym} 200 1300 0 0 {name=cw1 value=5f}
C {lab_pin.sym} 200 1270 0 0 {name=l85 lab=VBP}
C {lab_pin.sym} 200 1330 0 0 {name=l86 lab=VSS}
C {capa.sym} 460 1300 0 0 {name=cw2 value=5f}
C {lab_pin.sym} 460 1270 0 0 {name=l87 lab=VBPC}
C {lab_pin.sym} 460 1330 0 0 {name=l88 lab=VSS}
C {capa.sym} 720 1300 0 0 {name=cw3 value=5f}
C {lab_pin.sym} 720 1270 0 0 {name=l89 lab=VBNC}
C {lab_pin.sym} 720 1330 0 0 {name=l90 lab=VSS}
C {capa.sym} 980 1300 0 0 {name=cw6 value=5f}
C {lab_pin.sym} 980 1270 0 0 {name=l91 lab=VBN}
C {lab_pin.sym} 980 1330 0 0 {name=l92 lab=VSS}
C {capa.sym} 1240 1300 0 0 {name=cw4 value=10f}
C {lab_pin.sym} 1240 1270 0 0 {name=l93 lab=VCMI}
C {lab_pin.sym} 1240 1330 0 0 {name=l94 lab=VSS}
C {capa.sym} 1500 1300 0 0 {name=cw5 value=10f}
C {lab_pin.sym} 1500 1270 0 0 {name=l95 lab=VBCMP}
C {lab_pin.sym} 1500 1330 0 0 {name=l96 lab=VSS}
