v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 100 0 0 {name=p0 lab=INP}
C {ipin.sym} -300 140 0 0 {name=p1 lab=INN}
C {opin.sym} -300 180 0 0 {name=p2 lab=OUTP}
C {opin.sym} -300 220 0 0 {name=p3 lab=OUTN}
C {ipin.sym} -300 260 0 0 {name=p4 lab=VCM}
C {ipin.sym} -300 300 0 0 {name=p5 lab=PH1}
C {ipin.sym} -300 340 0 0 {name=p6 lab=PH1B}
C {ipin.sym} -300 380 0 0 {name=p7 lab=PH2}
C {ipin.sym} -300 420 0 0 {name=p8 lab=PH2B}
C {ipin.sym} -300 460 0 0 {name=p9 lab=VBP}
C {ipin.sym} -300 500 0 0 {name=p10 lab=VBPC}
C {ipin.sym} -300 540 0 0 {name=p11 lab=VBN}
C {iopin.sym} -300 620 0 0 {name=p13 lab=CMFB}
C {ipin.sym} -300 660 0 0 {name=p14 lab=CMG}
C {iopin.sym} -300 700 0 0 {name=p15 lab=VDD}
C {iopin.sym} -300 740 0 0 {name=p16 lab=VSS}
T {first stage} 200 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 100 0 0 {name=M0 l=0.4u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 220 70 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 220 130 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 220 100 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 100 0 0 {name=M1 l=0.15u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 100 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 480 70 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 480 130 0 0 {name=l7 lab=FOLDP}
C {lab_pin.sym} 480 100 0 0 {name=l8 lab=TAIL}
T {small gate area keeps the summing-node load and the sampled kT/C low, body on source for tail headroom at ss cold} 420 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 100 0 0 {name=M2 l=0.15u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 100 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 740 70 0 0 {name=l10 lab=TAIL}
C {lab_pin.sym} 740 130 0 0 {name=l11 lab=FOLDN}
C {lab_pin.sym} 740 100 0 0 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 100 0 0 {name=M3 l=2u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 100 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1000 70 0 0 {name=l14 lab=FOLDP}
C {lab_pin.sym} 1000 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1000 100 0 0 {name=l16 lab=VSS}
T {long against noise, wide to stay saturated under the boosted FOLDP at ff hot} 940 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 100 0 0 {name=M4 l=2u w=56u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 100 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 1260 70 0 0 {name=l18 lab=FOLDN}
C {lab_pin.sym} 1260 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1260 100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=M24 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l21 lab=CMT}
C {lab_pin.sym} 1520 70 0 0 {name=l22 lab=FOLDP}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=VSS}
T {trim share of the fold current keeps CMT fast} 1460 30 0 0 0.2 0.2 {}
T {short, so the boosters drive a small gate} 1980 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 100 0 0 {name=M25 l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 100 0 0 {name=l25 lab=CMT}
C {lab_pin.sym} 1780 70 0 0 {name=l26 lab=FOLDN}
C {lab_pin.sym} 1780 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1780 100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 100 0 0 {name=M5 l=0.5u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 100 0 0 {name=l29 lab=BNP}
C {lab_pin.sym} 2040 70 0 0 {name=l30 lab=GP}
C {lab_pin.sym} 2040 130 0 0 {name=l31 lab=FOLDP}
C {lab_pin.sym} 2040 100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M6 l=0.5u w=36u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l33 lab=BNN}
C {lab_pin.sym} 220 270 0 0 {name=l34 lab=GN}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=FOLDN}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=M7 l=1u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 300 0 0 {name=l37 lab=VBP}
C {lab_pin.sym} 480 270 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 480 330 0 0 {name=l39 lab=TOPP}
C {lab_pin.sym} 480 300 0 0 {name=l40 lab=VDD}
T {long channel: low flicker noise} 420 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 300 0 0 {name=M8 l=1u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 300 0 0 {name=l41 lab=VBP}
C {lab_pin.sym} 740 270 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 740 330 0 0 {name=l43 lab=TOPN}
C {lab_pin.sym} 740 300 0 0 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=M9 l=0.2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 300 0 0 {name=l45 lab=VBPC}
C {lab_pin.sym} 1000 270 0 0 {name=l46 lab=TOPP}
C {lab_pin.sym} 1000 330 0 0 {name=l47 lab=GP}
C {lab_pin.sym} 1000 300 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 300 0 0 {name=M10 l=0.2u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 300 0 0 {name=l49 lab=VBPC}
C {lab_pin.sym} 1260 270 0 0 {name=l50 lab=TOPN}
C {lab_pin.sym} 1260 330 0 0 {name=l51 lab=GN}
C {lab_pin.sym} 1260 300 0 0 {name=l52 lab=VDD}
T {first-stage common mode} 200 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M11 l=0.8u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l53 lab=GP}
C {lab_pin.sym} 220 470 0 0 {name=l54 lab=CMS}
C {lab_pin.sym} 220 530 0 0 {name=l55 lab=SCP}
C {lab_pin.sym} 220 500 0 0 {name=l56 lab=VSS}
T {stacked replicas of M13 and M14 for a copy that does not follow the supply} 160 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 500 0 0 {name=M12 l=0.8u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 500 0 0 {name=l57 lab=GN}
C {lab_pin.sym} 480 470 0 0 {name=l58 lab=CMS}
C {lab_pin.sym} 480 530 0 0 {name=l59 lab=SCN}
C {lab_pin.sym} 480 500 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=M26 l=0.8u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 500 0 0 {name=l61 lab=GP}
C {lab_pin.sym} 740 470 0 0 {name=l62 lab=SCP}
C {lab_pin.sym} 740 530 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 740 500 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 500 0 0 {name=M27 l=0.8u w=1.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 500 0 0 {name=l65 lab=GN}
C {lab_pin.sym} 1000 470 0 0 {name=l66 lab=SCN}
C {lab_pin.sym} 1000 530 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1000 500 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 500 0 0 {name=M21 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 500 0 0 {name=l69 lab=CMS}
C {lab_pin.sym} 1260 470 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 1260 530 0 0 {name=l71 lab=CMS}
C {lab_pin.sym} 1260 500 0 0 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=M22 l=0.4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l73 lab=CMS}
C {lab_pin.sym} 1520 470 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1520 530 0 0 {name=l75 lab=CMT}
C {lab_pin.sym} 1520 500 0 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 500 0 0 {name=M23 l=2u w=12.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 500 0 0 {name=l77 lab=CMT}
C {lab_pin.sym} 1780 470 0 0 {name=l78 lab=CMT}
C {lab_pin.sym} 1780 530 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1780 500 0 0 {name=l80 lab=VSS}
T {second stage} 200 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 700 0 0 {name=M13 l=0.8u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l81 lab=GP}
C {lab_pin.sym} 220 670 0 0 {name=l82 lab=OUTP}
C {lab_pin.sym} 220 730 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 220 700 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 700 0 0 {name=M14 l=0.8u w=20u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 700 0 0 {name=l85 lab=GN}
C {lab_pin.sym} 480 670 0 0 {name=l86 lab=OUTN}
C {lab_pin.sym} 480 730 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 480 700 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 700 0 0 {name=M15 l=0.4u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 700 0 0 {name=l89 lab=CMS}
C {lab_pin.sym} 740 670 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 740 730 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 740 700 0 0 {name=l92 lab=VDD}
T {M15 to M18 copy M21 ten times over, so the output current tracks the first-stage common mode} 680 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 700 0 0 {name=M16 l=0.4u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 700 0 0 {name=l93 lab=CMS}
C {lab_pin.sym} 1000 670 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1000 730 0 0 {name=l95 lab=OUTN}
C {lab_pin.sym} 1000 700 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 700 0 0 {name=M17 l=0.4u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 700 0 0 {name=l97 lab=CMG}
C {lab_pin.sym} 1260 670 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1260 730 0 0 {name=l99 lab=OUTP}
C {lab_pin.sym} 1260 700 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=M18 l=0.4u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 700 0 0 {name=l101 lab=CMG}
C {lab_pin.sym} 1520 670 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1520 730 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1520 700 0 0 {name=l104 lab=VDD}
T {miller compensation} 200 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 900 0 0 {name=R1 w=1u l=7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l105 lab=GP}
C {lab_pin.sym} 200 930 0 0 {name=l106 lab=ZP}
C {sg13g2_pr/rppd.sym} 460 900 0 0 {name=R2 w=1u l=7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 460 870 0 0 {name=l107 lab=GN}
C {lab_pin.sym} 460 930 0 0 {name=l108 lab=ZN}
C {sg13g2_pr/cap_cmim.sym} 720 900 0 0 {name=C1 model=cap_cmim w=19.0e-6 l=19.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l109 lab=ZP}
C {lab_pin.sym} 720 930 0 0 {name=l110 lab=OUTP}
C {sg13g2_pr/cap_cmim.sym} 980 900 0 0 {name=C2 model=cap_cmim w=19.0e-6 l=19.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l111 lab=ZN}
C {lab_pin.sym} 980 930 0 0 {name=l112 lab=OUTN}
T {switched-capacitor common-mode feedback} 200 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=C3 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l113 lab=OUTP}
C {lab_pin.sym} 200 1130 0 0 {name=l114 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 460 1100 0 0 {name=C4 model=cap_cmim w=8.1e-6 l=8.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 1070 0 0 {name=l115 lab=OUTN}
C {lab_pin.sym} 460 1130 0 0 {name=l116 lab=CMFB}
C {sg13g2_pr/cap_cmim.sym} 720 1100 0 0 {name=C5 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 1070 0 0 {name=l117 lab=RPT}
C {lab_pin.sym} 720 1130 0 0 {name=l118 lab=RPB}
C {sg13g2_pr/cap_cmim.sym} 980 1100 0 0 {name=C6 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l119 lab=RNT}
C {lab_pin.sym} 980 1130 0 0 {name=l120 lab=RNB}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=M31 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1300 0 0 {name=l121 lab=PH1}
C {lab_pin.sym} 220 1270 0 0 {name=l122 lab=RPT}
C {lab_pin.sym} 220 1330 0 0 {name=l123 lab=VCM}
C {lab_pin.sym} 220 1300 0 0 {name=l124 lab=VSS}
T {small and balanced, because their charge lands on CMFB} 160 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1300 0 0 {name=M32 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1300 0 0 {name=l125 lab=PH1B}
C {lab_pin.sym} 480 1270 0 0 {name=l126 lab=VCM}
C {lab_pin.sym} 480 1330 0 0 {name=l127 lab=RPT}
C {lab_pin.sym} 480 1300 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=M33 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1300 0 0 {name=l129 lab=PH1}
C {lab_pin.sym} 740 1270 0 0 {name=l130 lab=RPB}
C {lab_pin.sym} 740 1330 0 0 {name=l131 lab=CMS}
C {lab_pin.sym} 740 1300 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1300 0 0 {name=M34 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1300 0 0 {name=l133 lab=PH1B}
C {lab_pin.sym} 1000 1270 0 0 {name=l134 lab=CMS}
C {lab_pin.sym} 1000 1330 0 0 {name=l135 lab=RPB}
C {lab_pin.sym} 1000 1300 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1300 0 0 {name=M35 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1300 0 0 {name=l137 lab=PH2}
C {lab_pin.sym} 1260 1270 0 0 {name=l138 lab=RPT}
C {lab_pin.sym} 1260 1330 0 0 {name=l139 lab=OUTP}
C {lab_pin.sym} 1260 1300 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1300 0 0 {name=M36 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l141 lab=PH2B}
C {lab_pin.sym} 1520 1270 0 0 {name=l142 lab=OUTP}
C {lab_pin.sym} 1520 1330 0 0 {name=l143 lab=RPT}
C {lab_pin.sym} 1520 1300 0 0 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1300 0 0 {name=M37 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1300 0 0 {name=l145 lab=PH2}
C {lab_pin.sym} 1780 1270 0 0 {name=l146 lab=RPB}
C {lab_pin.sym} 1780 1330 0 0 {name=l147 lab=CMFB}
C {lab_pin.sym} 1780 1300 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1300 0 0 {name=M38 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1300 0 0 {name=l149 lab=PH2B}
C {lab_pin.sym} 2040 1270 0 0 {name=l150 lab=CMFB}
C {lab_pin.sym} 2040 1330 0 0 {name=l151 lab=RPB}
C {lab_pin.sym} 2040 1300 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M39 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l153 lab=PH1}
C {lab_pin.sym} 220 1470 0 0 {name=l154 lab=RNT}
C {lab_pin.sym} 220 1530 0 0 {name=l155 lab=VCM}
C {lab_pin.sym} 220 1500 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1500 0 0 {name=M40 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1500 0 0 {name=l157 lab=PH1B}
C {lab_pin.sym} 480 1470 0 0 {name=l158 lab=VCM}
C {lab_pin.sym} 480 1530 0 0 {name=l159 lab=RNT}
C {lab_pin.sym} 480 1500 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1500 0 0 {name=M41 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1500 0 0 {name=l161 lab=PH1}
C {lab_pin.sym} 740 1470 0 0 {name=l162 lab=RNB}
C {lab_pin.sym} 740 1530 0 0 {name=l163 lab=CMS}
C {lab_pin.sym} 740 1500 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1500 0 0 {name=M42 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1500 0 0 {name=l165 lab=PH1B}
C {lab_pin.sym} 1000 1470 0 0 {name=l166 lab=CMS}
C {lab_pin.sym} 1000 1530 0 0 {name=l167 lab=RNB}
C {lab_pin.sym} 1000 1500 0 0 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1500 0 0 {name=M43 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1500 0 0 {name=l169 lab=PH2}
C {lab_pin.sym} 1260 1470 0 0 {name=l170 lab=RNT}
C {lab_pin.sym} 1260 1530 0 0 {name=l171 lab=OUTN}
C {lab_pin.sym} 1260 1500 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=M44 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l173 lab=PH2B}
C {lab_pin.sym} 1520 1470 0 0 {name=l174 lab=OUTN}
C {lab_pin.sym} 1520 1530 0 0 {name=l175 lab=RNT}
C {lab_pin.sym} 1520 1500 0 0 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 1500 0 0 {name=M45 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 1500 0 0 {name=l177 lab=PH2}
C {lab_pin.sym} 1780 1470 0 0 {name=l178 lab=RNB}
C {lab_pin.sym} 1780 1530 0 0 {name=l179 lab=CMFB}
C {lab_pin.sym} 1780 1500 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 1500 0 0 {name=M46 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 1500 0 0 {name=l181 lab=PH2B}
C {lab_pin.sym} 2040 1470 0 0 {name=l182 lab=CMFB}
C {lab_pin.sym} 2040 1530 0 0 {name=l183 lab=RNB}
C {lab_pin.sym} 2040 1500 0 0 {name=l184 lab=VDD}
T {output and first-stage shorts in ph1} 200 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1700 0 0 {name=M47 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1700 0 0 {name=l185 lab=PH1}
C {lab_pin.sym} 220 1670 0 0 {name=l186 lab=OUTP}
C {lab_pin.sym} 220 1730 0 0 {name=l187 lab=OUTN}
C {lab_pin.sym} 220 1700 0 0 {name=l188 lab=VSS}
T {long channel: mid-rail at ss cold} 160 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1700 0 0 {name=M48 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1700 0 0 {name=l189 lab=PH1B}
C {lab_pin.sym} 480 1670 0 0 {name=l190 lab=OUTN}
C {lab_pin.sym} 480 1730 0 0 {name=l191 lab=OUTP}
C {lab_pin.sym} 480 1700 0 0 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1700 0 0 {name=M49 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 1700 0 0 {name=l193 lab=PH1}
C {lab_pin.sym} 740 1670 0 0 {name=l194 lab=GP}
C {lab_pin.sym} 740 1730 0 0 {name=l195 lab=GN}
C {lab_pin.sym} 740 1700 0 0 {name=l196 lab=VSS}
T {clears the first stage, which the output short alone cannot pull back} 680 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1700 0 0 {name=M50 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1700 0 0 {name=l197 lab=PH1B}
C {lab_pin.sym} 1000 1670 0 0 {name=l198 lab=GN}
C {lab_pin.sym} 1000 1730 0 0 {name=l199 lab=GP}
C {lab_pin.sym} 1000 1700 0 0 {name=l200 lab=VDD}
T {wiring} 200 1740 0 0 0.2 0.2 {}
C {capa.sym} 200 1900 0 0 {name=cw1 value=3f}
C {lab_pin.sym} 200 1870 0 0 {name=l201 lab=GP}
C {lab_pin.sym} 200 1930 0 0 {name=l202 lab=VSS}
C {capa.sym} 460 1900 0 0 {name=cw2 value=3f}
C {lab_pin.sym} 460 1870 0 0 {name=l203 lab=GN}
C {lab_pin.sym} 460 1930 0 0 {name=l204 lab=VSS}
C {capa.sym} 720 1900 0 0 {name=cw3 value=5f}
C {lab_pin.sym} 720 1870 0 0 {name=l205 lab=OUTP}
C {lab_pin.sym} 720 1930 0 0 {name=l206 lab=VSS}
C {capa.sym} 980 1900 0 0 {name=cw4 value=5f}
C {lab_pin.sym} 980 1870 0 0 {name=l207 lab=OUTN}
C {lab_pin.sym} 980 1930 0 0 {name=l208 lab=VSS}
C {capa.sym} 1240 1900 0 0 {name=cw5 value=2f}
C {lab_pin.sym} 1240 1870 0 0 {name=l209 lab=CMFB}
C {lab_pin.sym} 1240 1930 0 0 {name=l210 lab=VSS}
T {CMFB and CMG are joined in the stage and kept apart only to break the common-mode loop} -300 60 0 0 0.2 0.2 {}
C {capa.sym} 1500 1900 0 0 {name=cw6 value=3f}
C {lab_pin.sym} 1500 1870 0 0 {name=l211 lab=FOLDP}
C {lab_pin.sym} 1500 1930 0 0 {name=l212 lab=VSS}
C {capa.sym} 1760 1900 0 0 {name=cw7 value=3f}
C {lab_pin.sym} 1760 1870 0 0 {name=l213 lab=FOLDN}
C {lab_pin.sym} 1760 1930 0 0 {name=l214 lab=VSS}
C {capa.sym} 2020 1900 0 0 {name=cw8 value=3f}
C {lab_pin.sym} 2020 1870 0 0 {name=l215 lab=TAIL}
C {lab_pin.sym} 2020 1930 0 0 {name=l216 lab=VSS}
T {cascode boosters} 200 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MB1 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l217 lab=FOLDP}
C {lab_pin.sym} 220 2070 0 0 {name=l218 lab=BNP}
C {lab_pin.sym} 220 2130 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 220 2100 0 0 {name=l220 lab=VSS}
T {its gate-source voltage sets FOLDP, low enough to keep the cascode saturated at ss cold under mismatch} 160 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 2100 0 0 {name=MB2 l=0.5u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2100 0 0 {name=l221 lab=FOLDN}
C {lab_pin.sym} 480 2070 0 0 {name=l222 lab=BNN}
C {lab_pin.sym} 480 2130 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 480 2100 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2100 0 0 {name=MB3 l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 700 2100 0 0 {name=l225 lab=VBP}
C {lab_pin.sym} 740 2070 0 0 {name=l226 lab=VDD}
C {lab_pin.sym} 740 2130 0 0 {name=l227 lab=BNP}
C {lab_pin.sym} 740 2100 0 0 {name=l228 lab=VDD}
T {about 30 uA keeps the booster loops above the main crossover} 680 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 2100 0 0 {name=MB4 l=1u w=24u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2100 0 0 {name=l229 lab=VBP}
C {lab_pin.sym} 1000 2070 0 0 {name=l230 lab=VDD}
C {lab_pin.sym} 1000 2130 0 0 {name=l231 lab=BNN}
C {lab_pin.sym} 1000 2100 0 0 {name=l232 lab=VDD}
