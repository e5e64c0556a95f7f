v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first stage} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=DL}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=CSA}
T {input pairs at L 0.5u and 4 um2 for a 5 mV offset} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=REFP}
C {lab_pin.sym} 220 0 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 -30 0 0 {name=l7 lab=DR}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=CSA}
T {each pair takes a signal and a reference of equal level} 140 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 420 -30 0 0 {name=l11 lab=DR}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=CSB}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=REFN}
C {lab_pin.sym} 620 0 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=DL}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=CSB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=LAT}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 820 -30 0 0 {name=l19 lab=CSA}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=TAILA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 lab=VBCMP}
C {lab_pin.sym} 1020 0 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 lab=TAILA}
C {lab_pin.sym} 1020 30 0 0 {name=l24 lab=VSS}
T {tail at 4x the bias diode per pair, kept low against kickback} 940 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=LAT}
C {lab_pin.sym} 1220 0 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 lab=CSB}
C {lab_pin.sym} 1220 30 0 0 {name=l28 lab=TAILB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M19 l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 lab=VBCMP}
C {lab_pin.sym} 1420 0 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 lab=TAILB}
C {lab_pin.sym} 1420 30 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 lab=LAT}
C {lab_pin.sym} 1620 0 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l36 lab=DL}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 lab=LAT}
C {lab_pin.sym} 1820 0 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l40 lab=DR}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l41 lab=VBCMP}
C {lab_pin.sym} 0 230 0 0 {name=l42 lab=VSS}
T {local decoupling, since the tails kick VBCMP at every latch edge} -60 250 0 0 0.2 0.2 {}
T {second stage} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M9 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l43 lab=DL}
C {lab_pin.sym} 220 200 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 220 170 0 0 {name=l45 lab=OP}
C {lab_pin.sym} 220 230 0 0 {name=l46 lab=VSS}
T {holds the outputs low until the first stage has gained, 0.26u for matching} 140 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M10 l=0.26u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l47 lab=DR}
C {lab_pin.sym} 420 200 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 420 170 0 0 {name=l49 lab=ON}
C {lab_pin.sym} 420 230 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M11 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l51 lab=ON}
C {lab_pin.sym} 620 200 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 620 170 0 0 {name=l53 lab=OP}
C {lab_pin.sym} 620 230 0 0 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M12 l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l55 lab=OP}
C {lab_pin.sym} 820 200 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 820 170 0 0 {name=l57 lab=ON}
C {lab_pin.sym} 820 230 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=M13 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l59 lab=ON}
C {lab_pin.sym} 1020 200 0 0 {name=l60 lab=VDD}
C {lab_pin.sym} 1020 170 0 0 {name=l61 lab=PT}
C {lab_pin.sym} 1020 230 0 0 {name=l62 lab=OP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M14 l=0.26u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l63 lab=OP}
C {lab_pin.sym} 1220 200 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1220 170 0 0 {name=l65 lab=PT}
C {lab_pin.sym} 1220 230 0 0 {name=l66 lab=ON}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l67 lab=LATB}
C {lab_pin.sym} 1420 200 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} 1420 170 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1420 230 0 0 {name=l70 lab=PT}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l71 lab=LAT}
C {lab_pin.sym} 1620 200 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 1620 170 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1620 230 0 0 {name=l74 lab=LATB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l75 lab=LAT}
C {lab_pin.sym} 1820 200 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1820 170 0 0 {name=l77 lab=LATB}
C {lab_pin.sym} 1820 230 0 0 {name=l78 lab=VSS}
T {set-reset latches} -400 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l79 lab=OP}
C {lab_pin.sym} 20 400 0 0 {name=l80 lab=VDD}
C {lab_pin.sym} 20 370 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 20 430 0 0 {name=l82 lab=XP1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} 220 400 0 0 {name=l84 lab=VDD}
C {lab_pin.sym} 220 370 0 0 {name=l85 lab=XP1}
C {lab_pin.sym} 220 430 0 0 {name=l86 lab=SBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l87 lab=OP}
C {lab_pin.sym} 420 400 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 420 370 0 0 {name=l89 lab=SBP}
C {lab_pin.sym} 420 430 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l91 lab=OUTP}
C {lab_pin.sym} 620 400 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 620 370 0 0 {name=l93 lab=SBP}
C {lab_pin.sym} 620 430 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M24 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l95 lab=LATB}
C {lab_pin.sym} 820 400 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 820 370 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 820 430 0 0 {name=l98 lab=XP2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=M25 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l99 lab=SBP}
C {lab_pin.sym} 1020 400 0 0 {name=l100 lab=VDD}
C {lab_pin.sym} 1020 370 0 0 {name=l101 lab=XP2}
C {lab_pin.sym} 1020 430 0 0 {name=l102 lab=XP3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=M26 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1220 400 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1220 370 0 0 {name=l105 lab=XP3}
C {lab_pin.sym} 1220 430 0 0 {name=l106 lab=OUTP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l107 lab=LATB}
C {lab_pin.sym} 1420 400 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1420 370 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 1420 430 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l111 lab=SBP}
C {lab_pin.sym} 1620 400 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 1620 370 0 0 {name=l113 lab=OUTP}
C {lab_pin.sym} 1620 430 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l115 lab=OUTN}
C {lab_pin.sym} 1820 400 0 0 {name=l116 lab=VSS}
C {lab_pin.sym} 1820 370 0 0 {name=l117 lab=OUTP}
C {lab_pin.sym} 1820 430 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l119 lab=ON}
C {lab_pin.sym} 20 600 0 0 {name=l120 lab=VDD}
C {lab_pin.sym} 20 570 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 20 630 0 0 {name=l122 lab=XN1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l123 lab=OUTN}
C {lab_pin.sym} 220 600 0 0 {name=l124 lab=VDD}
C {lab_pin.sym} 220 570 0 0 {name=l125 lab=XN1}
C {lab_pin.sym} 220 630 0 0 {name=l126 lab=SBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l127 lab=ON}
C {lab_pin.sym} 420 600 0 0 {name=l128 lab=VSS}
C {lab_pin.sym} 420 570 0 0 {name=l129 lab=SBN}
C {lab_pin.sym} 420 630 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l131 lab=OUTN}
C {lab_pin.sym} 620 600 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 620 570 0 0 {name=l133 lab=SBN}
C {lab_pin.sym} 620 630 0 0 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M34 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l135 lab=LATB}
C {lab_pin.sym} 820 600 0 0 {name=l136 lab=VDD}
C {lab_pin.sym} 820 570 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 820 630 0 0 {name=l138 lab=XN2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=M35 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l139 lab=SBN}
C {lab_pin.sym} 1020 600 0 0 {name=l140 lab=VDD}
C {lab_pin.sym} 1020 570 0 0 {name=l141 lab=XN2}
C {lab_pin.sym} 1020 630 0 0 {name=l142 lab=XN3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M36 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 600 0 0 {name=l143 lab=OUTP}
C {lab_pin.sym} 1220 600 0 0 {name=l144 lab=VDD}
C {lab_pin.sym} 1220 570 0 0 {name=l145 lab=XN3}
C {lab_pin.sym} 1220 630 0 0 {name=l146 lab=OUTN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 600 0 0 {name=l147 lab=LATB}
C {lab_pin.sym} 1420 600 0 0 {name=l148 lab=VSS}
C {lab_pin.sym} 1420 570 0 0 {name=l149 lab=OUTN}
C {lab_pin.sym} 1420 630 0 0 {name=l150 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l151 lab=SBN}
C {lab_pin.sym} 1620 600 0 0 {name=l152 lab=VSS}
C {lab_pin.sym} 1620 570 0 0 {name=l153 lab=OUTN}
C {lab_pin.sym} 1620 630 0 0 {name=l154 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l155 lab=OUTP}
C {lab_pin.sym} 1820 600 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1820 570 0 0 {name=l157 lab=OUTN}
C {lab_pin.sym} 1820 630 0 0 {name=l158 lab=VSS}
T {wiring} -400 -80 0 0 0.2 0.2 {}
C {capa.sym} 0 800 0 0 {name=cw1 value=2f}
C {lab_pin.sym} 0 770 0 0 {name=l159 lab=DL}
C {lab_pin.sym} 0 830 0 0 {name=l160 lab=VSS}
C {capa.sym} 200 800 0 0 {name=cw2 value=2f}
C {lab_pin.sym} 200 770 0 0 {name=l161 lab=DR}
C {lab_pin.sym} 200 830 0 0 {name=l162 lab=VSS}
C {capa.sym} 400 800 0 0 {name=cw3 value=2f}
C {lab_pin.sym} 400 770 0 0 {name=l163 lab=OP}
C {lab_pin.sym} 400 830 0 0 {name=l164 lab=VSS}
C {capa.sym} 600 800 0 0 {name=cw4 value=2f}
C {lab_pin.sym} 600 770 0 0 {name=l165 lab=ON}
C {lab_pin.sym} 600 830 0 0 {name=l166 lab=VSS}
C {capa.sym} 800 800 0 0 {name=cw5 value=2f}
C {lab_pin.sym} 800 770 0 0 {name=l167 lab=CSA}
C {lab_pin.sym} 800 830 0 0 {name=l168 lab=VSS}
C {capa.sym} 1000 800 0 0 {name=cw6 value=2f}
C {lab_pin.sym} 1000 770 0 0 {name=l169 lab=CSB}
C {lab_pin.sym} 1000 830 0 0 {name=l170 lab=VSS}
C {capa.sym} 1200 800 0 0 {name=cw7 value=2f}
C {lab_pin.sym} 1200 770 0 0 {name=l171 lab=OUTP}
C {lab_pin.sym} 1200 830 0 0 {name=l172 lab=VSS}
C {capa.sym} 1400 800 0 0 {name=cw8 value=2f}
C {lab_pin.sym} 1400 770 0 0 {name=l173 lab=OUTN}
C {lab_pin.sym} 1400 830 0 0 {name=l174 lab=VSS}
C {ipin.sym} -400 0 0 0 {name=p175 lab=INP}
C {ipin.sym} -400 30 0 0 {name=p176 lab=INN}
C {ipin.sym} -400 60 0 0 {name=p177 lab=REFP}
C {ipin.sym} -400 90 0 0 {name=p178 lab=REFN}
C {ipin.sym} -400 120 0 0 {name=p179 lab=LAT}
C {ipin.sym} -400 150 0 0 {name=p180 lab=VBCMP}
C {opin.sym} -400 180 0 0 {name=p181 lab=OUTP}
C {opin.sym} -400 210 0 0 {name=p182 lab=OUTN}
C {iopin.sym} -400 240 0 0 {name=p183 lab=VDD}
C {iopin.sym} -400 270 0 0 {name=p184 lab=VSS}
