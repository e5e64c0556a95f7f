v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output switch inside the amplify loop, about 0.8 kohm at 0.6 V at ss cold} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNO l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=PH2}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=BP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPO l=0.3u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=PH2B}
C {lab_pin.sym} 420 -30 0 0 {name=l6 lab=VOUT}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=BP}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=PH1}
C {lab_pin.sym} 620 -30 0 0 {name=l10 lab=BP}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPC l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l13 lab=PH1B}
C {lab_pin.sym} 820 -30 0 0 {name=l14 lab=VCM}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=BP}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=DVDD}
C {capa.sym} 1000 0 0 0 {name=cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 -30 0 0 {name=l17 lab=BP}
C {lab_pin.sym} 1000 30 0 0 {name=l18 lab=VSS}
C {capa.sym} 1200 0 0 0 {name=cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 -30 0 0 {name=l19 lab=VOUT}
C {lab_pin.sym} 1200 30 0 0 {name=l20 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BP}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=VCM}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PH1}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=PH1B}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=PH2}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=PH2B}
C {iopin.sym} -400 -190 0 0 {name=p8 lab=DVDD}
C {iopin.sym} -400 -160 0 0 {name=p9 lab=VSS}
