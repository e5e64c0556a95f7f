v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input switch, about 170 ohm at ss cold against a 480 ohm budget} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIN l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=G}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=BP}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {long channels, because every switch below must pass 0.6 V at ss cold} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNA l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=UP}
C {lab_pin.sym} 620 -30 0 0 {name=l6 lab=BP}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=RA}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPA l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=UPB}
C {lab_pin.sym} 820 -30 0 0 {name=l10 lab=RA}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=BP}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNB l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l13 lab=DN}
C {lab_pin.sym} 1020 -30 0 0 {name=l14 lab=BP}
C {lab_pin.sym} 1020 30 0 0 {name=l15 lab=RB}
C {lab_pin.sym} 1020 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=DNB}
C {lab_pin.sym} 1220 -30 0 0 {name=l18 lab=RB}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=BP}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=DVDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNC l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l21 lab=CM}
C {lab_pin.sym} 1420 -30 0 0 {name=l22 lab=BP}
C {lab_pin.sym} 1420 30 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 1420 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPC l=0.3u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=CMB}
C {lab_pin.sym} 1620 -30 0 0 {name=l26 lab=VCM}
C {lab_pin.sym} 1620 30 0 0 {name=l27 lab=BP}
C {lab_pin.sym} 1620 0 0 0 {name=l28 lab=DVDD}
C {capa.sym} 1800 0 0 0 {name=cw1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 -30 0 0 {name=l29 lab=BP}
C {lab_pin.sym} 1800 30 0 0 {name=l30 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=BP}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VIN}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=G}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=RA}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=RB}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VCM}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=UP}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=UPB}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=DN}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=DNB}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=CM}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=CMB}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=DVDD}
C {iopin.sym} -400 -10 0 0 {name=p14 lab=VSS}
