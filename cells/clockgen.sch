v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock input} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPI0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=DVDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=CLKB0}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=CLKB0}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=CLKB0}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=DVDD}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=CLK0}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=CLKB0}
C {lab_pin.sym} 820 -30 0 0 {name=l14 lab=CLK0}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
T {ph1 waits for the other phase to fall, sensed where its driver starts, through an rc delay} 960 -70 0 0 0.2 0.2 {}
T {nmos gate as the delay capacitor, because its smaller value at ss offsets the slower gates there} 1160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MPG10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l17 lab=b3_0}
C {lab_pin.sym} 1420 -30 0 0 {name=l18 lab=DVDD}
C {lab_pin.sym} 1420 30 0 0 {name=l19 lab=g1_a}
C {lab_pin.sym} 1420 0 0 0 {name=l20 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MNG10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l21 lab=b3_0}
C {lab_pin.sym} 1620 -30 0 0 {name=l22 lab=g1_a}
C {lab_pin.sym} 1620 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RG1 w=0.5u l=18.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=g1_a}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=g1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MCG1 l=0.7u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l27 lab=g1_b}
C {lab_pin.sym} 2020 -30 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 2020 30 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MPG11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 0 0 0 {name=l31 lab=g1_b}
C {lab_pin.sym} 2220 -30 0 0 {name=l32 lab=DVDD}
C {lab_pin.sym} 2220 30 0 0 {name=l33 lab=FB1}
C {lab_pin.sym} 2220 0 0 0 {name=l34 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNG11 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=g1_b}
C {lab_pin.sym} 20 170 0 0 {name=l36 lab=FB1}
C {lab_pin.sym} 20 230 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPA10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=CLK0}
C {lab_pin.sym} 220 170 0 0 {name=l40 lab=DVDD}
C {lab_pin.sym} 220 230 0 0 {name=l41 lab=REQ1B}
C {lab_pin.sym} 220 200 0 0 {name=l42 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MPA11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=FB1}
C {lab_pin.sym} 420 170 0 0 {name=l44 lab=DVDD}
C {lab_pin.sym} 420 230 0 0 {name=l45 lab=REQ1B}
C {lab_pin.sym} 420 200 0 0 {name=l46 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNA10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=CLK0}
C {lab_pin.sym} 620 170 0 0 {name=l48 lab=REQ1B}
C {lab_pin.sym} 620 230 0 0 {name=l49 lab=a1_s0}
C {lab_pin.sym} 620 200 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNA11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=FB1}
C {lab_pin.sym} 820 170 0 0 {name=l52 lab=a1_s0}
C {lab_pin.sym} 820 230 0 0 {name=l53 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l54 lab=VSS}
T {ph1 falls an rc delay after ph1e and rises with it} 960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPD10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l55 lab=REQ1B}
C {lab_pin.sym} 1220 170 0 0 {name=l56 lab=DVDD}
C {lab_pin.sym} 1220 230 0 0 {name=l57 lab=d1_a}
C {lab_pin.sym} 1220 200 0 0 {name=l58 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MND10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l59 lab=REQ1B}
C {lab_pin.sym} 1420 170 0 0 {name=l60 lab=d1_a}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=VSS}
C {lab_pin.sym} 1420 200 0 0 {name=l62 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=RD1 w=0.5u l=18.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l63 lab=d1_a}
C {lab_pin.sym} 1600 230 0 0 {name=l64 lab=d1_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=MCD1 l=0.7u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l65 lab=d1_b}
C {lab_pin.sym} 1820 170 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1820 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1820 200 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPD11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l69 lab=d1_b}
C {lab_pin.sym} 2020 170 0 0 {name=l70 lab=DVDD}
C {lab_pin.sym} 2020 230 0 0 {name=l71 lab=LATE1B}
C {lab_pin.sym} 2020 200 0 0 {name=l72 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MND11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l73 lab=d1_b}
C {lab_pin.sym} 2220 170 0 0 {name=l74 lab=LATE1B}
C {lab_pin.sym} 2220 230 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2220 200 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPO10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l77 lab=REQ1B}
C {lab_pin.sym} 20 370 0 0 {name=l78 lab=DVDD}
C {lab_pin.sym} 20 430 0 0 {name=l79 lab=PH1T}
C {lab_pin.sym} 20 400 0 0 {name=l80 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPO11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l81 lab=LATE1B}
C {lab_pin.sym} 220 370 0 0 {name=l82 lab=DVDD}
C {lab_pin.sym} 220 430 0 0 {name=l83 lab=PH1T}
C {lab_pin.sym} 220 400 0 0 {name=l84 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNO10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l85 lab=REQ1B}
C {lab_pin.sym} 420 370 0 0 {name=l86 lab=PH1T}
C {lab_pin.sym} 420 430 0 0 {name=l87 lab=o1_s0}
C {lab_pin.sym} 420 400 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNO11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l89 lab=LATE1B}
C {lab_pin.sym} 620 370 0 0 {name=l90 lab=o1_s0}
C {lab_pin.sym} 620 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l92 lab=VSS}
T {ph2 waits for the other phase to fall, sensed where its driver starts, through an rc delay} 760 330 0 0 0.2 0.2 {}
T {nmos gate as the delay capacitor, because its smaller value at ss offsets the slower gates there} 960 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPG20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l93 lab=b1_0}
C {lab_pin.sym} 1220 370 0 0 {name=l94 lab=DVDD}
C {lab_pin.sym} 1220 430 0 0 {name=l95 lab=g2_a}
C {lab_pin.sym} 1220 400 0 0 {name=l96 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNG20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l97 lab=b1_0}
C {lab_pin.sym} 1420 370 0 0 {name=l98 lab=g2_a}
C {lab_pin.sym} 1420 430 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RG2 w=0.5u l=18.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l101 lab=g2_a}
C {lab_pin.sym} 1600 430 0 0 {name=l102 lab=g2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MCG2 l=0.7u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l103 lab=g2_b}
C {lab_pin.sym} 1820 370 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1820 430 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1820 400 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=MPG21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l107 lab=g2_b}
C {lab_pin.sym} 2020 370 0 0 {name=l108 lab=DVDD}
C {lab_pin.sym} 2020 430 0 0 {name=l109 lab=FB2}
C {lab_pin.sym} 2020 400 0 0 {name=l110 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=MNG21 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 400 0 0 {name=l111 lab=g2_b}
C {lab_pin.sym} 2220 370 0 0 {name=l112 lab=FB2}
C {lab_pin.sym} 2220 430 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 2220 400 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l115 lab=CLKB0}
C {lab_pin.sym} 20 570 0 0 {name=l116 lab=DVDD}
C {lab_pin.sym} 20 630 0 0 {name=l117 lab=REQ2B}
C {lab_pin.sym} 20 600 0 0 {name=l118 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPA21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l119 lab=FB2}
C {lab_pin.sym} 220 570 0 0 {name=l120 lab=DVDD}
C {lab_pin.sym} 220 630 0 0 {name=l121 lab=REQ2B}
C {lab_pin.sym} 220 600 0 0 {name=l122 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNA20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l123 lab=CLKB0}
C {lab_pin.sym} 420 570 0 0 {name=l124 lab=REQ2B}
C {lab_pin.sym} 420 630 0 0 {name=l125 lab=a2_s0}
C {lab_pin.sym} 420 600 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNA21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l127 lab=FB2}
C {lab_pin.sym} 620 570 0 0 {name=l128 lab=a2_s0}
C {lab_pin.sym} 620 630 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 620 600 0 0 {name=l130 lab=VSS}
T {ph2 falls an rc delay after ph2e and rises with it} 760 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPD20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l131 lab=REQ2B}
C {lab_pin.sym} 1020 570 0 0 {name=l132 lab=DVDD}
C {lab_pin.sym} 1020 630 0 0 {name=l133 lab=d2_a}
C {lab_pin.sym} 1020 600 0 0 {name=l134 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MND20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l135 lab=REQ2B}
C {lab_pin.sym} 1220 570 0 0 {name=l136 lab=d2_a}
C {lab_pin.sym} 1220 630 0 0 {name=l137 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=RD2 w=0.5u l=18.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 0 {name=l139 lab=d2_a}
C {lab_pin.sym} 1400 630 0 0 {name=l140 lab=d2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MCD2 l=0.7u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l141 lab=d2_b}
C {lab_pin.sym} 1620 570 0 0 {name=l142 lab=VSS}
C {lab_pin.sym} 1620 630 0 0 {name=l143 lab=VSS}
C {lab_pin.sym} 1620 600 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPD21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l145 lab=d2_b}
C {lab_pin.sym} 1820 570 0 0 {name=l146 lab=DVDD}
C {lab_pin.sym} 1820 630 0 0 {name=l147 lab=LATE2B}
C {lab_pin.sym} 1820 600 0 0 {name=l148 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MND21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l149 lab=d2_b}
C {lab_pin.sym} 2020 570 0 0 {name=l150 lab=LATE2B}
C {lab_pin.sym} 2020 630 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 2020 600 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MPO20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 600 0 0 {name=l153 lab=REQ2B}
C {lab_pin.sym} 2220 570 0 0 {name=l154 lab=DVDD}
C {lab_pin.sym} 2220 630 0 0 {name=l155 lab=PH2T}
C {lab_pin.sym} 2220 600 0 0 {name=l156 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPO21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l157 lab=LATE2B}
C {lab_pin.sym} 20 770 0 0 {name=l158 lab=DVDD}
C {lab_pin.sym} 20 830 0 0 {name=l159 lab=PH2T}
C {lab_pin.sym} 20 800 0 0 {name=l160 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNO20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l161 lab=REQ2B}
C {lab_pin.sym} 220 770 0 0 {name=l162 lab=PH2T}
C {lab_pin.sym} 220 830 0 0 {name=l163 lab=o2_s0}
C {lab_pin.sym} 220 800 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNO21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l165 lab=LATE2B}
C {lab_pin.sym} 420 770 0 0 {name=l166 lab=o2_s0}
C {lab_pin.sym} 420 830 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l168 lab=VSS}
T {final buffers for about 0.5 pF of switch gates} 560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPB10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l169 lab=PH1T}
C {lab_pin.sym} 820 770 0 0 {name=l170 lab=DVDD}
C {lab_pin.sym} 820 830 0 0 {name=l171 lab=b1_0}
C {lab_pin.sym} 820 800 0 0 {name=l172 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNB10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l173 lab=PH1T}
C {lab_pin.sym} 1020 770 0 0 {name=l174 lab=b1_0}
C {lab_pin.sym} 1020 830 0 0 {name=l175 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPB11 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l177 lab=b1_0}
C {lab_pin.sym} 1220 770 0 0 {name=l178 lab=DVDD}
C {lab_pin.sym} 1220 830 0 0 {name=l179 lab=PH1}
C {lab_pin.sym} 1220 800 0 0 {name=l180 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNB11 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l181 lab=b1_0}
C {lab_pin.sym} 1420 770 0 0 {name=l182 lab=PH1}
C {lab_pin.sym} 1420 830 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 1420 800 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPB20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l185 lab=PH1T}
C {lab_pin.sym} 1620 770 0 0 {name=l186 lab=DVDD}
C {lab_pin.sym} 1620 830 0 0 {name=l187 lab=b2_0}
C {lab_pin.sym} 1620 800 0 0 {name=l188 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 800 0 0 {name=MNB20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l189 lab=PH1T}
C {lab_pin.sym} 1820 770 0 0 {name=l190 lab=b2_0}
C {lab_pin.sym} 1820 830 0 0 {name=l191 lab=VSS}
C {lab_pin.sym} 1820 800 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPB21 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l193 lab=b2_0}
C {lab_pin.sym} 2020 770 0 0 {name=l194 lab=DVDD}
C {lab_pin.sym} 2020 830 0 0 {name=l195 lab=b2_1}
C {lab_pin.sym} 2020 800 0 0 {name=l196 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MNB21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 800 0 0 {name=l197 lab=b2_0}
C {lab_pin.sym} 2220 770 0 0 {name=l198 lab=b2_1}
C {lab_pin.sym} 2220 830 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 2220 800 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPB22 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l201 lab=b2_1}
C {lab_pin.sym} 20 970 0 0 {name=l202 lab=DVDD}
C {lab_pin.sym} 20 1030 0 0 {name=l203 lab=PH1B}
C {lab_pin.sym} 20 1000 0 0 {name=l204 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=MNB22 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l205 lab=b2_1}
C {lab_pin.sym} 220 970 0 0 {name=l206 lab=PH1B}
C {lab_pin.sym} 220 1030 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 220 1000 0 0 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=MPB30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l209 lab=PH2T}
C {lab_pin.sym} 420 970 0 0 {name=l210 lab=DVDD}
C {lab_pin.sym} 420 1030 0 0 {name=l211 lab=b3_0}
C {lab_pin.sym} 420 1000 0 0 {name=l212 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNB30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l213 lab=PH2T}
C {lab_pin.sym} 620 970 0 0 {name=l214 lab=b3_0}
C {lab_pin.sym} 620 1030 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=MPB31 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1000 0 0 {name=l217 lab=b3_0}
C {lab_pin.sym} 820 970 0 0 {name=l218 lab=DVDD}
C {lab_pin.sym} 820 1030 0 0 {name=l219 lab=PH2}
C {lab_pin.sym} 820 1000 0 0 {name=l220 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MNB31 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l221 lab=b3_0}
C {lab_pin.sym} 1020 970 0 0 {name=l222 lab=PH2}
C {lab_pin.sym} 1020 1030 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=MPB40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l225 lab=PH2T}
C {lab_pin.sym} 1220 970 0 0 {name=l226 lab=DVDD}
C {lab_pin.sym} 1220 1030 0 0 {name=l227 lab=b4_0}
C {lab_pin.sym} 1220 1000 0 0 {name=l228 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1000 0 0 {name=MNB40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1000 0 0 {name=l229 lab=PH2T}
C {lab_pin.sym} 1420 970 0 0 {name=l230 lab=b4_0}
C {lab_pin.sym} 1420 1030 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 1420 1000 0 0 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1000 0 0 {name=MPB41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1000 0 0 {name=l233 lab=b4_0}
C {lab_pin.sym} 1620 970 0 0 {name=l234 lab=DVDD}
C {lab_pin.sym} 1620 1030 0 0 {name=l235 lab=b4_1}
C {lab_pin.sym} 1620 1000 0 0 {name=l236 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MNB41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l237 lab=b4_0}
C {lab_pin.sym} 1820 970 0 0 {name=l238 lab=b4_1}
C {lab_pin.sym} 1820 1030 0 0 {name=l239 lab=VSS}
C {lab_pin.sym} 1820 1000 0 0 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1000 0 0 {name=MPB42 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1000 0 0 {name=l241 lab=b4_1}
C {lab_pin.sym} 2020 970 0 0 {name=l242 lab=DVDD}
C {lab_pin.sym} 2020 1030 0 0 {name=l243 lab=PH2B}
C {lab_pin.sym} 2020 1000 0 0 {name=l244 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MNB42 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1000 0 0 {name=l245 lab=b4_1}
C {lab_pin.sym} 2220 970 0 0 {name=l246 lab=PH2B}
C {lab_pin.sym} 2220 1030 0 0 {name=l247 lab=VSS}
C {lab_pin.sym} 2220 1000 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPB50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l249 lab=REQ1B}
C {lab_pin.sym} 20 1170 0 0 {name=l250 lab=DVDD}
C {lab_pin.sym} 20 1230 0 0 {name=l251 lab=b5_0}
C {lab_pin.sym} 20 1200 0 0 {name=l252 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNB50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l253 lab=REQ1B}
C {lab_pin.sym} 220 1170 0 0 {name=l254 lab=b5_0}
C {lab_pin.sym} 220 1230 0 0 {name=l255 lab=VSS}
C {lab_pin.sym} 220 1200 0 0 {name=l256 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPB51 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l257 lab=b5_0}
C {lab_pin.sym} 420 1170 0 0 {name=l258 lab=DVDD}
C {lab_pin.sym} 420 1230 0 0 {name=l259 lab=b5_1}
C {lab_pin.sym} 420 1200 0 0 {name=l260 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNB51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l261 lab=b5_0}
C {lab_pin.sym} 620 1170 0 0 {name=l262 lab=b5_1}
C {lab_pin.sym} 620 1230 0 0 {name=l263 lab=VSS}
C {lab_pin.sym} 620 1200 0 0 {name=l264 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPB52 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l265 lab=b5_1}
C {lab_pin.sym} 820 1170 0 0 {name=l266 lab=DVDD}
C {lab_pin.sym} 820 1230 0 0 {name=l267 lab=PH1E}
C {lab_pin.sym} 820 1200 0 0 {name=l268 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNB52 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l269 lab=b5_1}
C {lab_pin.sym} 1020 1170 0 0 {name=l270 lab=PH1E}
C {lab_pin.sym} 1020 1230 0 0 {name=l271 lab=VSS}
C {lab_pin.sym} 1020 1200 0 0 {name=l272 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPB60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l273 lab=REQ1B}
C {lab_pin.sym} 1220 1170 0 0 {name=l274 lab=DVDD}
C {lab_pin.sym} 1220 1230 0 0 {name=l275 lab=b6_0}
C {lab_pin.sym} 1220 1200 0 0 {name=l276 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNB60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l277 lab=REQ1B}
C {lab_pin.sym} 1420 1170 0 0 {name=l278 lab=b6_0}
C {lab_pin.sym} 1420 1230 0 0 {name=l279 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=l280 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPB61 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l281 lab=b6_0}
C {lab_pin.sym} 1620 1170 0 0 {name=l282 lab=DVDD}
C {lab_pin.sym} 1620 1230 0 0 {name=l283 lab=PH1EB}
C {lab_pin.sym} 1620 1200 0 0 {name=l284 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNB61 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=l285 lab=b6_0}
C {lab_pin.sym} 1820 1170 0 0 {name=l286 lab=PH1EB}
C {lab_pin.sym} 1820 1230 0 0 {name=l287 lab=VSS}
C {lab_pin.sym} 1820 1200 0 0 {name=l288 lab=VSS}
T {latch clock} 1960 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1200 0 0 {name=MPB70 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1200 0 0 {name=l289 lab=REQ1B}
C {lab_pin.sym} 2220 1170 0 0 {name=l290 lab=DVDD}
C {lab_pin.sym} 2220 1230 0 0 {name=l291 lab=b7_0}
C {lab_pin.sym} 2220 1200 0 0 {name=l292 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNB70 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1400 0 0 {name=l293 lab=REQ1B}
C {lab_pin.sym} 20 1370 0 0 {name=l294 lab=b7_0}
C {lab_pin.sym} 20 1430 0 0 {name=l295 lab=VSS}
C {lab_pin.sym} 20 1400 0 0 {name=l296 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=MPB71 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1400 0 0 {name=l297 lab=b7_0}
C {lab_pin.sym} 220 1370 0 0 {name=l298 lab=DVDD}
C {lab_pin.sym} 220 1430 0 0 {name=l299 lab=LAT}
C {lab_pin.sym} 220 1400 0 0 {name=l300 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MNB71 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1400 0 0 {name=l301 lab=b7_0}
C {lab_pin.sym} 420 1370 0 0 {name=l302 lab=LAT}
C {lab_pin.sym} 420 1430 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l304 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1400 0 0 {name=MPB80 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1400 0 0 {name=l305 lab=REQ2B}
C {lab_pin.sym} 620 1370 0 0 {name=l306 lab=DVDD}
C {lab_pin.sym} 620 1430 0 0 {name=l307 lab=b8_0}
C {lab_pin.sym} 620 1400 0 0 {name=l308 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MNB80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1400 0 0 {name=l309 lab=REQ2B}
C {lab_pin.sym} 820 1370 0 0 {name=l310 lab=b8_0}
C {lab_pin.sym} 820 1430 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 820 1400 0 0 {name=l312 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1400 0 0 {name=MPB81 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1400 0 0 {name=l313 lab=b8_0}
C {lab_pin.sym} 1020 1370 0 0 {name=l314 lab=DVDD}
C {lab_pin.sym} 1020 1430 0 0 {name=l315 lab=b8_1}
C {lab_pin.sym} 1020 1400 0 0 {name=l316 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1400 0 0 {name=MNB81 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1400 0 0 {name=l317 lab=b8_0}
C {lab_pin.sym} 1220 1370 0 0 {name=l318 lab=b8_1}
C {lab_pin.sym} 1220 1430 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1400 0 0 {name=MPB82 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1400 0 0 {name=l321 lab=b8_1}
C {lab_pin.sym} 1420 1370 0 0 {name=l322 lab=DVDD}
C {lab_pin.sym} 1420 1430 0 0 {name=l323 lab=PH2E}
C {lab_pin.sym} 1420 1400 0 0 {name=l324 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1400 0 0 {name=MNB82 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1400 0 0 {name=l325 lab=b8_1}
C {lab_pin.sym} 1620 1370 0 0 {name=l326 lab=PH2E}
C {lab_pin.sym} 1620 1430 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 1620 1400 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPB90 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1400 0 0 {name=l329 lab=REQ2B}
C {lab_pin.sym} 1820 1370 0 0 {name=l330 lab=DVDD}
C {lab_pin.sym} 1820 1430 0 0 {name=l331 lab=b9_0}
C {lab_pin.sym} 1820 1400 0 0 {name=l332 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MNB90 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1400 0 0 {name=l333 lab=REQ2B}
C {lab_pin.sym} 2020 1370 0 0 {name=l334 lab=b9_0}
C {lab_pin.sym} 2020 1430 0 0 {name=l335 lab=VSS}
C {lab_pin.sym} 2020 1400 0 0 {name=l336 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MPB91 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1400 0 0 {name=l337 lab=b9_0}
C {lab_pin.sym} 2220 1370 0 0 {name=l338 lab=DVDD}
C {lab_pin.sym} 2220 1430 0 0 {name=l339 lab=PH2EB}
C {lab_pin.sym} 2220 1400 0 0 {name=l340 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MNB91 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l341 lab=b9_0}
C {lab_pin.sym} 20 1570 0 0 {name=l342 lab=PH2EB}
C {lab_pin.sym} 20 1630 0 0 {name=l343 lab=VSS}
C {lab_pin.sym} 20 1600 0 0 {name=l344 lab=VSS}
T {copies for the next stage} 160 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPC10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1600 0 0 {name=l345 lab=PH1B}
C {lab_pin.sym} 420 1570 0 0 {name=l346 lab=DVDD}
C {lab_pin.sym} 420 1630 0 0 {name=l347 lab=PH1_OUT}
C {lab_pin.sym} 420 1600 0 0 {name=l348 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1600 0 0 {name=MNC10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l349 lab=PH1B}
C {lab_pin.sym} 620 1570 0 0 {name=l350 lab=PH1_OUT}
C {lab_pin.sym} 620 1630 0 0 {name=l351 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=MPC20 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l353 lab=p2d}
C {lab_pin.sym} 820 1570 0 0 {name=l354 lab=DVDD}
C {lab_pin.sym} 820 1630 0 0 {name=l355 lab=PH2_OUT}
C {lab_pin.sym} 820 1600 0 0 {name=l356 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1600 0 0 {name=MNC20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1600 0 0 {name=l357 lab=p2d}
C {lab_pin.sym} 1020 1570 0 0 {name=l358 lab=PH2_OUT}
C {lab_pin.sym} 1020 1630 0 0 {name=l359 lab=VSS}
C {lab_pin.sym} 1020 1600 0 0 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1600 0 0 {name=MPC30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1600 0 0 {name=l361 lab=PH2EB}
C {lab_pin.sym} 1220 1570 0 0 {name=l362 lab=DVDD}
C {lab_pin.sym} 1220 1630 0 0 {name=l363 lab=PH2E_OUT}
C {lab_pin.sym} 1220 1600 0 0 {name=l364 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNC30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1600 0 0 {name=l365 lab=PH2EB}
C {lab_pin.sym} 1420 1570 0 0 {name=l366 lab=PH2E_OUT}
C {lab_pin.sym} 1420 1630 0 0 {name=l367 lab=VSS}
C {lab_pin.sym} 1420 1600 0 0 {name=l368 lab=VSS}
C {capa.sym} 1600 1600 0 0 {name=cw10 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1570 0 0 {name=l369 lab=CLK}
C {lab_pin.sym} 1600 1630 0 0 {name=l370 lab=VSS}
C {capa.sym} 1800 1600 0 0 {name=cw1 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1570 0 0 {name=l371 lab=PH1}
C {lab_pin.sym} 1800 1630 0 0 {name=l372 lab=VSS}
C {capa.sym} 2000 1600 0 0 {name=cw2 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1570 0 0 {name=l373 lab=PH1B}
C {lab_pin.sym} 2000 1630 0 0 {name=l374 lab=VSS}
C {capa.sym} 2200 1600 0 0 {name=cw3 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 1570 0 0 {name=l375 lab=PH2}
C {lab_pin.sym} 2200 1630 0 0 {name=l376 lab=VSS}
C {capa.sym} 0 1800 0 0 {name=cw4 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1770 0 0 {name=l377 lab=PH2B}
C {lab_pin.sym} 0 1830 0 0 {name=l378 lab=VSS}
C {capa.sym} 200 1800 0 0 {name=cw5 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1770 0 0 {name=l379 lab=PH1E}
C {lab_pin.sym} 200 1830 0 0 {name=l380 lab=VSS}
C {capa.sym} 400 1800 0 0 {name=cw6 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1770 0 0 {name=l381 lab=PH1EB}
C {lab_pin.sym} 400 1830 0 0 {name=l382 lab=VSS}
C {capa.sym} 600 1800 0 0 {name=cw7 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1770 0 0 {name=l383 lab=LAT}
C {lab_pin.sym} 600 1830 0 0 {name=l384 lab=VSS}
C {capa.sym} 800 1800 0 0 {name=cw8 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1770 0 0 {name=l385 lab=PH2E}
C {lab_pin.sym} 800 1830 0 0 {name=l386 lab=VSS}
C {capa.sym} 1000 1800 0 0 {name=cw9 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1770 0 0 {name=l387 lab=PH2EB}
C {lab_pin.sym} 1000 1830 0 0 {name=l388 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {opin.sym} -400 -370 0 0 {name=p2 lab=PH1}
C {opin.sym} -400 -340 0 0 {name=p3 lab=PH1B}
C {opin.sym} -400 -310 0 0 {name=p4 lab=PH1E}
C {opin.sym} -400 -280 0 0 {name=p5 lab=PH1EB}
C {opin.sym} -400 -250 0 0 {name=p6 lab=PH2}
C {opin.sym} -400 -220 0 0 {name=p7 lab=PH2B}
C {opin.sym} -400 -190 0 0 {name=p8 lab=PH2E}
C {opin.sym} -400 -160 0 0 {name=p9 lab=PH2EB}
C {opin.sym} -400 -130 0 0 {name=p10 lab=LAT}
C {opin.sym} -400 -100 0 0 {name=p11 lab=PH1_OUT}
C {opin.sym} -400 -70 0 0 {name=p12 lab=PH2_OUT}
C {opin.sym} -400 -40 0 0 {name=p13 lab=PH2E_OUT}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=DVDD}
C {iopin.sym} -400 20 0 0 {name=p15 lab=VSS}
T {next-stage ph2 follows ph2e by two slow inverters, so its bottom plate is open before the dac and feedback switches release} 160 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1800 0 0 {name=MPD1 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 1800 0 0 {name=lq11 lab=PH2EB}
C {lab_pin.sym} 220 1770 0 0 {name=lq12 lab=DVDD}
C {lab_pin.sym} 220 1830 0 0 {name=lq13 lab=p2a}
C {lab_pin.sym} 220 1800 0 0 {name=lq14 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MND1 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=lq15 lab=PH2EB}
C {lab_pin.sym} 420 1770 0 0 {name=lq16 lab=p2a}
C {lab_pin.sym} 420 1830 0 0 {name=lq17 lab=VSS}
C {lab_pin.sym} 420 1800 0 0 {name=lq18 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1800 0 0 {name=MPD2 l=0.4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=lq21 lab=p2a}
C {lab_pin.sym} 620 1770 0 0 {name=lq22 lab=DVDD}
C {lab_pin.sym} 620 1830 0 0 {name=lq23 lab=p2d}
C {lab_pin.sym} 620 1800 0 0 {name=lq24 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MND2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=lq25 lab=p2a}
C {lab_pin.sym} 820 1770 0 0 {name=lq26 lab=p2d}
C {lab_pin.sym} 820 1830 0 0 {name=lq27 lab=VSS}
C {lab_pin.sym} 820 1800 0 0 {name=lq28 lab=VSS}
