v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P side: 8 sampling units and the feedback unit, drawn alike} -40 -110 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP1,CP2,CP3,CP4,CP5,CP6,CP7,CP8,CPF model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=lP1 lab=SUMP}
C {lab_pin.sym} 0 30 0 0 {name=lP2 lab=BPP1,BPP2,BPP3,BPP4,BPP5,BPP6,BPP7,BPP8,BPPF}
T {9.08 x 9.08 um: 125 fF with the perimeter term} 30 -10 0 0 0.2 0.2 {}
T {N side: 8 sampling units and the feedback unit, drawn alike} -40 190 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CN1,CN2,CN3,CN4,CN5,CN6,CN7,CN8,CNF model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=lN1 lab=SUMN}
C {lab_pin.sym} 0 330 0 0 {name=lN2 lab=BPN1,BPN2,BPN3,BPN4,BPN5,BPN6,BPN7,BPN8,BPNF}
T {9.08 x 9.08 um: 125 fF with the perimeter term} 30 290 0 0 0.2 0.2 {}
T {dummy ring: 22 units, both plates on the shield} -40 490 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CD1,CD2,CD3,CD4,CD5,CD6,CD7,CD8,CD9,CD10,CD11,CD12,CD13,CD14,CD15,CD16,CD17,CD18,CD19,CD20,CD21,CD22,CD23,CD24,CD25,CD26,CD27 model=cap_cmim w=9.08e-6 l=9.08e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=lD1 lab=SHIELD}
C {lab_pin.sym} 0 630 0 0 {name=lD2 lab=SHIELD}
C {iopin.sym} -400 -200 0 0 {name=io1 lab=SUMP}
C {iopin.sym} -400 -175 0 0 {name=io2 lab=SUMN}
C {iopin.sym} -400 -150 0 0 {name=io3 lab=BPP1}
C {iopin.sym} -400 -125 0 0 {name=io4 lab=BPP2}
C {iopin.sym} -400 -100 0 0 {name=io5 lab=BPP3}
C {iopin.sym} -400 -75 0 0 {name=io6 lab=BPP4}
C {iopin.sym} -400 -50 0 0 {name=io7 lab=BPP5}
C {iopin.sym} -400 -25 0 0 {name=io8 lab=BPP6}
C {iopin.sym} -400 0 0 0 {name=io9 lab=BPP7}
C {iopin.sym} -400 25 0 0 {name=io10 lab=BPP8}
C {iopin.sym} -400 50 0 0 {name=io11 lab=BPPF}
C {iopin.sym} -400 75 0 0 {name=io12 lab=BPN1}
C {iopin.sym} -400 100 0 0 {name=io13 lab=BPN2}
C {iopin.sym} -400 125 0 0 {name=io14 lab=BPN3}
C {iopin.sym} -400 150 0 0 {name=io15 lab=BPN4}
C {iopin.sym} -400 175 0 0 {name=io16 lab=BPN5}
C {iopin.sym} -400 200 0 0 {name=io17 lab=BPN6}
C {iopin.sym} -400 225 0 0 {name=io18 lab=BPN7}
C {iopin.sym} -400 250 0 0 {name=io19 lab=BPN8}
C {iopin.sym} -400 275 0 0 {name=io20 lab=BPNF}
C {iopin.sym} -400 300 0 0 {name=io21 lab=SHIELD}
