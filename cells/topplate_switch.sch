v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {8 C_u x R_top of 0.2 ns or less at ss cold} -40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN1 l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=PH1E}
C {lab_pin.sym} 220 -30 0 0 {name=l2 lab=SUM}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=VCMI}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {dummy sized so that SUM keeps its common mode when the switch opens} 360 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=PH1EB}
C {lab_pin.sym} 620 -30 0 0 {name=l6 lab=SUM}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=SUM}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=SUM}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VCMI}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=PH1E}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=PH1EB}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=DVDD}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
