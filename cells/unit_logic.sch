v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test select, minimum size: static inputs} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MPT l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=TEST}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=DVDD}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=TESTB}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=TEST}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=TESTB}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNSU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=TEST}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=SU}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=TUP}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPSU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=TESTB}
C {lab_pin.sym} 820 -30 0 0 {name=l14 lab=TUP}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=SU}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNSU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l17 lab=TESTB}
C {lab_pin.sym} 1020 -30 0 0 {name=l18 lab=SU}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=QH}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPSU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l21 lab=TEST}
C {lab_pin.sym} 1220 -30 0 0 {name=l22 lab=QH}
C {lab_pin.sym} 1220 30 0 0 {name=l23 lab=SU}
C {lab_pin.sym} 1220 0 0 0 {name=l24 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNSD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l25 lab=TEST}
C {lab_pin.sym} 1420 -30 0 0 {name=l26 lab=SD}
C {lab_pin.sym} 1420 30 0 0 {name=l27 lab=TDN}
C {lab_pin.sym} 1420 0 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPSD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l29 lab=TESTB}
C {lab_pin.sym} 1620 -30 0 0 {name=l30 lab=TDN}
C {lab_pin.sym} 1620 30 0 0 {name=l31 lab=SD}
C {lab_pin.sym} 1620 0 0 0 {name=l32 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNSD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l33 lab=TESTB}
C {lab_pin.sym} 1820 -30 0 0 {name=l34 lab=SD}
C {lab_pin.sym} 1820 30 0 0 {name=l35 lab=QL}
C {lab_pin.sym} 1820 0 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MPSD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l37 lab=TEST}
C {lab_pin.sym} 2020 -30 0 0 {name=l38 lab=QL}
C {lab_pin.sym} 2020 30 0 0 {name=l39 lab=SD}
C {lab_pin.sym} 2020 0 0 0 {name=l40 lab=DVDD}
T {vcm drive: ph2 with no request, or ph1 in test} 2160 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNC0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l41 lab=PH2B}
C {lab_pin.sym} 20 170 0 0 {name=l42 lab=CM}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=cm_n}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MNC1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l45 lab=SU}
C {lab_pin.sym} 220 170 0 0 {name=l46 lab=CM}
C {lab_pin.sym} 220 230 0 0 {name=l47 lab=cm_n}
C {lab_pin.sym} 220 200 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNC2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l49 lab=SD}
C {lab_pin.sym} 420 170 0 0 {name=l50 lab=CM}
C {lab_pin.sym} 420 230 0 0 {name=l51 lab=cm_n}
C {lab_pin.sym} 420 200 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNC3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l53 lab=PH1B}
C {lab_pin.sym} 620 170 0 0 {name=l54 lab=cm_n}
C {lab_pin.sym} 620 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l57 lab=TESTB}
C {lab_pin.sym} 820 170 0 0 {name=l58 lab=cm_n}
C {lab_pin.sym} 820 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l60 lab=VSS}
T {wide series pull-up: it drives both CM gates} 960 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPC0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l61 lab=SU}
C {lab_pin.sym} 1220 170 0 0 {name=l62 lab=DVDD}
C {lab_pin.sym} 1220 230 0 0 {name=l63 lab=cm_p0}
C {lab_pin.sym} 1220 200 0 0 {name=l64 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPC1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l65 lab=SD}
C {lab_pin.sym} 1420 170 0 0 {name=l66 lab=cm_p0}
C {lab_pin.sym} 1420 230 0 0 {name=l67 lab=cm_p1}
C {lab_pin.sym} 1420 200 0 0 {name=l68 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPC2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l69 lab=PH2B}
C {lab_pin.sym} 1620 170 0 0 {name=l70 lab=cm_p1}
C {lab_pin.sym} 1620 230 0 0 {name=l71 lab=CM}
C {lab_pin.sym} 1620 200 0 0 {name=l72 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MPC3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l73 lab=TESTB}
C {lab_pin.sym} 1820 170 0 0 {name=l74 lab=DVDD}
C {lab_pin.sym} 1820 230 0 0 {name=l75 lab=cm_p2}
C {lab_pin.sym} 1820 200 0 0 {name=l76 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MPC4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l77 lab=PH1B}
C {lab_pin.sym} 2020 170 0 0 {name=l78 lab=cm_p2}
C {lab_pin.sym} 2020 230 0 0 {name=l79 lab=CM}
C {lab_pin.sym} 2020 200 0 0 {name=l80 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=MPCB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l81 lab=CM}
C {lab_pin.sym} 2220 170 0 0 {name=l82 lab=DVDD}
C {lab_pin.sym} 2220 230 0 0 {name=l83 lab=CMB}
C {lab_pin.sym} 2220 200 0 0 {name=l84 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNCB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l85 lab=CM}
C {lab_pin.sym} 20 370 0 0 {name=l86 lab=CMB}
C {lab_pin.sym} 20 430 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l88 lab=VSS}
T {requests wait for CMB, the later vcm gate, at minimum size since they drive only the output stages} 160 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNE0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l89 lab=PH2}
C {lab_pin.sym} 420 370 0 0 {name=l90 lab=en_s}
C {lab_pin.sym} 420 430 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l93 lab=CMB}
C {lab_pin.sym} 620 370 0 0 {name=l94 lab=en}
C {lab_pin.sym} 620 430 0 0 {name=l95 lab=en_s}
C {lab_pin.sym} 620 400 0 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNU l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l97 lab=SU}
C {lab_pin.sym} 820 370 0 0 {name=l98 lab=upr}
C {lab_pin.sym} 820 430 0 0 {name=l99 lab=en}
C {lab_pin.sym} 820 400 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPU0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l101 lab=PH2}
C {lab_pin.sym} 1020 370 0 0 {name=l102 lab=DVDD}
C {lab_pin.sym} 1020 430 0 0 {name=l103 lab=upr}
C {lab_pin.sym} 1020 400 0 0 {name=l104 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPU1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l105 lab=CMB}
C {lab_pin.sym} 1220 370 0 0 {name=l106 lab=DVDD}
C {lab_pin.sym} 1220 430 0 0 {name=l107 lab=upr}
C {lab_pin.sym} 1220 400 0 0 {name=l108 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPU2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l109 lab=SU}
C {lab_pin.sym} 1420 370 0 0 {name=l110 lab=DVDD}
C {lab_pin.sym} 1420 430 0 0 {name=l111 lab=upr}
C {lab_pin.sym} 1420 400 0 0 {name=l112 lab=DVDD}
T {output stages sized for two switch gates, about 0.15 pF} 1560 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MPUO l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l113 lab=upr}
C {lab_pin.sym} 1820 370 0 0 {name=l114 lab=DVDD}
C {lab_pin.sym} 1820 430 0 0 {name=l115 lab=UP}
C {lab_pin.sym} 1820 400 0 0 {name=l116 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNUO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l117 lab=upr}
C {lab_pin.sym} 2020 370 0 0 {name=l118 lab=UP}
C {lab_pin.sym} 2020 430 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 400 0 0 {name=MPUB l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 400 0 0 {name=l121 lab=UP}
C {lab_pin.sym} 2220 370 0 0 {name=l122 lab=DVDD}
C {lab_pin.sym} 2220 430 0 0 {name=l123 lab=UPB}
C {lab_pin.sym} 2220 400 0 0 {name=l124 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNUB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l125 lab=UP}
C {lab_pin.sym} 20 570 0 0 {name=l126 lab=UPB}
C {lab_pin.sym} 20 630 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l128 lab=VSS}
T {DN yields to UP} 160 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l129 lab=SD}
C {lab_pin.sym} 420 570 0 0 {name=l130 lab=dnr}
C {lab_pin.sym} 420 630 0 0 {name=l131 lab=en}
C {lab_pin.sym} 420 600 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MPD0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l133 lab=PH2}
C {lab_pin.sym} 620 570 0 0 {name=l134 lab=DVDD}
C {lab_pin.sym} 620 630 0 0 {name=l135 lab=dnr}
C {lab_pin.sym} 620 600 0 0 {name=l136 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l137 lab=CMB}
C {lab_pin.sym} 820 570 0 0 {name=l138 lab=DVDD}
C {lab_pin.sym} 820 630 0 0 {name=l139 lab=dnr}
C {lab_pin.sym} 820 600 0 0 {name=l140 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPD2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l141 lab=SD}
C {lab_pin.sym} 1020 570 0 0 {name=l142 lab=DVDD}
C {lab_pin.sym} 1020 630 0 0 {name=l143 lab=dnr}
C {lab_pin.sym} 1020 600 0 0 {name=l144 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNDO0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l145 lab=dnr}
C {lab_pin.sym} 1220 570 0 0 {name=l146 lab=DN}
C {lab_pin.sym} 1220 630 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNDO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l149 lab=SU}
C {lab_pin.sym} 1420 570 0 0 {name=l150 lab=DN}
C {lab_pin.sym} 1420 630 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPDO1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l153 lab=SU}
C {lab_pin.sym} 1620 570 0 0 {name=l154 lab=DVDD}
C {lab_pin.sym} 1620 630 0 0 {name=l155 lab=dn_p}
C {lab_pin.sym} 1620 600 0 0 {name=l156 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPDO0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l157 lab=dnr}
C {lab_pin.sym} 1820 570 0 0 {name=l158 lab=dn_p}
C {lab_pin.sym} 1820 630 0 0 {name=l159 lab=DN}
C {lab_pin.sym} 1820 600 0 0 {name=l160 lab=DVDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MPDO l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=l161 lab=DN}
C {lab_pin.sym} 2020 570 0 0 {name=l162 lab=DVDD}
C {lab_pin.sym} 2020 630 0 0 {name=l163 lab=DNB}
C {lab_pin.sym} 2020 600 0 0 {name=l164 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MNDO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 600 0 0 {name=l165 lab=DN}
C {lab_pin.sym} 2220 570 0 0 {name=l166 lab=DNB}
C {lab_pin.sym} 2220 630 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 2220 600 0 0 {name=l168 lab=VSS}
C {capa.sym} 0 800 0 0 {name=cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 770 0 0 {name=l169 lab=UP}
C {lab_pin.sym} 0 830 0 0 {name=l170 lab=VSS}
C {capa.sym} 200 800 0 0 {name=cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 770 0 0 {name=l171 lab=UPB}
C {lab_pin.sym} 200 830 0 0 {name=l172 lab=VSS}
C {capa.sym} 400 800 0 0 {name=cw3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 770 0 0 {name=l173 lab=DN}
C {lab_pin.sym} 400 830 0 0 {name=l174 lab=VSS}
C {capa.sym} 600 800 0 0 {name=cw4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 0 {name=l175 lab=DNB}
C {lab_pin.sym} 600 830 0 0 {name=l176 lab=VSS}
C {capa.sym} 800 800 0 0 {name=cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 770 0 0 {name=l177 lab=CM}
C {lab_pin.sym} 800 830 0 0 {name=l178 lab=VSS}
C {capa.sym} 1000 800 0 0 {name=cw6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 770 0 0 {name=l179 lab=CMB}
C {lab_pin.sym} 1000 830 0 0 {name=l180 lab=VSS}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=QH}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=QL}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=TEST}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=TUP}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=TDN}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=PH1}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=PH1B}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=PH2}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=PH2B}
C {opin.sym} -400 -130 0 0 {name=p10 lab=UP}
C {opin.sym} -400 -100 0 0 {name=p11 lab=UPB}
C {opin.sym} -400 -70 0 0 {name=p12 lab=DN}
C {opin.sym} -400 -40 0 0 {name=p13 lab=DNB}
C {opin.sym} -400 -10 0 0 {name=p14 lab=CM}
C {opin.sym} -400 20 0 0 {name=p15 lab=CMB}
C {iopin.sym} -400 50 0 0 {name=p16 lab=DVDD}
C {iopin.sym} -400 80 0 0 {name=p17 lab=VSS}
