v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {segments} -400 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=T1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VRB}
T {156 ohm for 100 uA over 0.5 V, wide for matching} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R2 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=T2}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=T1}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R3 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 0 {name=l5 lab=T3}
C {lab_pin.sym} 400 30 0 0 {name=l6 lab=T2}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R4 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=T4}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=T3}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R5 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=T5}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=T4}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R6 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l11 lab=T6}
C {lab_pin.sym} 1000 30 0 0 {name=l12 lab=T5}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R7 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=T7}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=T6}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R8 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l15 lab=T8}
C {lab_pin.sym} 1400 30 0 0 {name=l16 lab=T7}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R9 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=T9}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=T8}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R10 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l19 lab=T10}
C {lab_pin.sym} 1800 30 0 0 {name=l20 lab=T9}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R11 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l21 lab=T11}
C {lab_pin.sym} 0 230 0 0 {name=l22 lab=T10}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=R12 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l23 lab=T12}
C {lab_pin.sym} 200 230 0 0 {name=l24 lab=T11}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R13 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 0 {name=l25 lab=T13}
C {lab_pin.sym} 400 230 0 0 {name=l26 lab=T12}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=R14 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l27 lab=T14}
C {lab_pin.sym} 600 230 0 0 {name=l28 lab=T13}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=R15 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l29 lab=T15}
C {lab_pin.sym} 800 230 0 0 {name=l30 lab=T14}
C {sg13g2_pr/rppd.sym} 1000 200 0 0 {name=R16 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l31 lab=T16}
C {lab_pin.sym} 1000 230 0 0 {name=l32 lab=T15}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R17 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l33 lab=T17}
C {lab_pin.sym} 1200 230 0 0 {name=l34 lab=T16}
C {sg13g2_pr/rppd.sym} 1400 200 0 0 {name=R18 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 0 {name=l35 lab=T18}
C {lab_pin.sym} 1400 230 0 0 {name=l36 lab=T17}
C {sg13g2_pr/rppd.sym} 1600 200 0 0 {name=R19 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 0 {name=l37 lab=T19}
C {lab_pin.sym} 1600 230 0 0 {name=l38 lab=T18}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=R20 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l39 lab=T20}
C {lab_pin.sym} 1800 230 0 0 {name=l40 lab=T19}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R21 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=T21}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=T20}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=R22 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l43 lab=T22}
C {lab_pin.sym} 200 430 0 0 {name=l44 lab=T21}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R23 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l45 lab=T23}
C {lab_pin.sym} 400 430 0 0 {name=l46 lab=T22}
C {sg13g2_pr/rppd.sym} 600 400 0 0 {name=R24 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 370 0 0 {name=l47 lab=T24}
C {lab_pin.sym} 600 430 0 0 {name=l48 lab=T23}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=R25 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l49 lab=T25}
C {lab_pin.sym} 800 430 0 0 {name=l50 lab=T24}
C {sg13g2_pr/rppd.sym} 1000 400 0 0 {name=R26 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 370 0 0 {name=l51 lab=T26}
C {lab_pin.sym} 1000 430 0 0 {name=l52 lab=T25}
C {sg13g2_pr/rppd.sym} 1200 400 0 0 {name=R27 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 370 0 0 {name=l53 lab=T27}
C {lab_pin.sym} 1200 430 0 0 {name=l54 lab=T26}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=R28 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l55 lab=T28}
C {lab_pin.sym} 1400 430 0 0 {name=l56 lab=T27}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=R29 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l57 lab=T29}
C {lab_pin.sym} 1600 430 0 0 {name=l58 lab=T28}
C {sg13g2_pr/rppd.sym} 1800 400 0 0 {name=R30 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 370 0 0 {name=l59 lab=T30}
C {lab_pin.sym} 1800 430 0 0 {name=l60 lab=T29}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R31 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l61 lab=T31}
C {lab_pin.sym} 0 630 0 0 {name=l62 lab=T30}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R32 w=4e-6 l=2.14e-6 model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l63 lab=VRT}
C {lab_pin.sym} 200 630 0 0 {name=l64 lab=T31}
T {tap decoupling} -400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=C1 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l65 lab=T3}
C {lab_pin.sym} 400 630 0 0 {name=l66 lab=VSS}
T {4.4 pF, so the preamplifiers' recovery from the latch reset moves the tap by under 1 mV at the next latch edge} 340 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C2 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l67 lab=T5}
C {lab_pin.sym} 600 630 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C3 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l69 lab=T7}
C {lab_pin.sym} 800 630 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C4 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l71 lab=T9}
C {lab_pin.sym} 1000 630 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C5 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l73 lab=T11}
C {lab_pin.sym} 1200 630 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=C6 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l75 lab=T13}
C {lab_pin.sym} 1400 630 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=C7 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l77 lab=T15}
C {lab_pin.sym} 1600 630 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C8 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l79 lab=T17}
C {lab_pin.sym} 1800 630 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C9 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 770 0 0 {name=l81 lab=T19}
C {lab_pin.sym} 0 830 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C10 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l83 lab=T21}
C {lab_pin.sym} 200 830 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=C11 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l85 lab=T23}
C {lab_pin.sym} 400 830 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 800 0 0 {name=C12 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 770 0 0 {name=l87 lab=T25}
C {lab_pin.sym} 600 830 0 0 {name=l88 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C13 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l89 lab=T27}
C {lab_pin.sym} 800 830 0 0 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 800 0 0 {name=C14 model=cap_cmim w=54e-6 l=54e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 770 0 0 {name=l91 lab=T29}
C {lab_pin.sym} 1000 830 0 0 {name=l92 lab=VSS}
T {wiring} -400 -120 0 0 0.2 0.2 {}
C {capa.sym} 1200 800 0 0 {name=cw1 value=5f}
C {lab_pin.sym} 1200 770 0 0 {name=l93 lab=T3}
C {lab_pin.sym} 1200 830 0 0 {name=l94 lab=VSS}
C {capa.sym} 1400 800 0 0 {name=cw2 value=5f}
C {lab_pin.sym} 1400 770 0 0 {name=l95 lab=T5}
C {lab_pin.sym} 1400 830 0 0 {name=l96 lab=VSS}
C {capa.sym} 1600 800 0 0 {name=cw3 value=5f}
C {lab_pin.sym} 1600 770 0 0 {name=l97 lab=T7}
C {lab_pin.sym} 1600 830 0 0 {name=l98 lab=VSS}
C {capa.sym} 1800 800 0 0 {name=cw4 value=5f}
C {lab_pin.sym} 1800 770 0 0 {name=l99 lab=T9}
C {lab_pin.sym} 1800 830 0 0 {name=l100 lab=VSS}
C {capa.sym} 0 1000 0 0 {name=cw5 value=5f}
C {lab_pin.sym} 0 970 0 0 {name=l101 lab=T11}
C {lab_pin.sym} 0 1030 0 0 {name=l102 lab=VSS}
C {capa.sym} 200 1000 0 0 {name=cw6 value=5f}
C {lab_pin.sym} 200 970 0 0 {name=l103 lab=T13}
C {lab_pin.sym} 200 1030 0 0 {name=l104 lab=VSS}
C {capa.sym} 400 1000 0 0 {name=cw7 value=5f}
C {lab_pin.sym} 400 970 0 0 {name=l105 lab=T15}
C {lab_pin.sym} 400 1030 0 0 {name=l106 lab=VSS}
C {capa.sym} 600 1000 0 0 {name=cw8 value=5f}
C {lab_pin.sym} 600 970 0 0 {name=l107 lab=T17}
C {lab_pin.sym} 600 1030 0 0 {name=l108 lab=VSS}
C {capa.sym} 800 1000 0 0 {name=cw9 value=5f}
C {lab_pin.sym} 800 970 0 0 {name=l109 lab=T19}
C {lab_pin.sym} 800 1030 0 0 {name=l110 lab=VSS}
C {capa.sym} 1000 1000 0 0 {name=cw10 value=5f}
C {lab_pin.sym} 1000 970 0 0 {name=l111 lab=T21}
C {lab_pin.sym} 1000 1030 0 0 {name=l112 lab=VSS}
C {capa.sym} 1200 1000 0 0 {name=cw11 value=5f}
C {lab_pin.sym} 1200 970 0 0 {name=l113 lab=T23}
C {lab_pin.sym} 1200 1030 0 0 {name=l114 lab=VSS}
C {capa.sym} 1400 1000 0 0 {name=cw12 value=5f}
C {lab_pin.sym} 1400 970 0 0 {name=l115 lab=T25}
C {lab_pin.sym} 1400 1030 0 0 {name=l116 lab=VSS}
C {capa.sym} 1600 1000 0 0 {name=cw13 value=5f}
C {lab_pin.sym} 1600 970 0 0 {name=l117 lab=T27}
C {lab_pin.sym} 1600 1030 0 0 {name=l118 lab=VSS}
C {capa.sym} 1800 1000 0 0 {name=cw14 value=5f}
C {lab_pin.sym} 1800 970 0 0 {name=l119 lab=T29}
C {lab_pin.sym} 1800 1030 0 0 {name=l120 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p121 lab=VRT}
C {iopin.sym} -400 30 0 0 {name=p122 lab=VRB}
C {opin.sym} -400 60 0 0 {name=p123 lab=T3}
C {opin.sym} -400 90 0 0 {name=p124 lab=T5}
C {opin.sym} -400 120 0 0 {name=p125 lab=T7}
C {opin.sym} -400 150 0 0 {name=p126 lab=T9}
C {opin.sym} -400 180 0 0 {name=p127 lab=T11}
C {opin.sym} -400 210 0 0 {name=p128 lab=T13}
C {opin.sym} -400 240 0 0 {name=p129 lab=T15}
C {opin.sym} -400 270 0 0 {name=p130 lab=T17}
C {opin.sym} -400 300 0 0 {name=p131 lab=T19}
C {opin.sym} -400 330 0 0 {name=p132 lab=T21}
C {opin.sym} -400 360 0 0 {name=p133 lab=T23}
C {opin.sym} -400 390 0 0 {name=p134 lab=T25}
C {opin.sym} -400 420 0 0 {name=p135 lab=T27}
C {opin.sym} -400 450 0 0 {name=p136 lab=T29}
C {iopin.sym} -400 480 0 0 {name=p137 lab=VSS}
