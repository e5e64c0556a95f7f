* p units join SUMP first, n units their bottom plate first
.subckt unit_cell SUMP BPP1
X0 SUMP BPP1 cap_cmim l=9.08u w=9.08u
C0 SUMP BPP1 9f
.ends

.subckt array SUMP SUMN BPP1 BPP2 BPP3 BPP4 BPP5 BPP6 BPP7 BPP8 BPPF BPN1 BPN2 BPN3
+ BPN4 BPN5 BPN6 BPN7 BPN8 BPNF SHIELD
X0 BPN4 SUMN cap_cmim l=9.08u w=9.08u
X1 SHIELD SHIELD cap_cmim l=9.08u w=9.08u
X2 SUMP BPP5 cap_cmim l=9.08u w=9.08u
X3 BPNF SUMN cap_cmim l=9.08u w=9.08u
X4 SUMP BPP2 cap_cmim l=9.08u w=9.08u
X5 BPN1 SUMN cap_cmim l=9.08u w=9.08u
X6 SUMP BPP4 cap_cmim l=9.08u w=9.08u
X7 SUMP BPP8 cap_cmim l=9.08u w=9.08u
X8 SUMP BPP6 cap_cmim l=9.08u w=9.08u
X9 BPN6 SUMN cap_cmim l=9.08u w=9.08u
X10 BPN8 SUMN cap_cmim l=9.08u w=9.08u
X11 BPN3 SUMN cap_cmim l=9.08u w=9.08u
X12 SUMP BPPF cap_cmim l=9.08u w=9.08u
X13 SUMP BPP3 cap_cmim l=9.08u w=9.08u
X14 BPN2 SUMN cap_cmim l=9.08u w=9.08u
X15 SUMP BPP1 cap_cmim l=9.08u w=9.08u
X16 BPN5 SUMN cap_cmim l=9.08u w=9.08u
X17 SHIELD SHIELD cap_cmim l=9.08u w=9.08u
X18 SUMP BPP7 cap_cmim l=9.08u w=9.08u
X19 BPN7 SUMN cap_cmim l=9.08u w=9.08u
Cw0 BPP3 SUMP 0.6f
Cw1 SUMP BPP3 4e-16
Cw2 BPP3 SUMN 0.2f
Cw3 SUMN BPN3 1.4e-15
Cw4 BPN3 SUMP 0.3fF
Cw5 BPPF SUMP 0.5f
Cw6 BPNF SUMP 0.25f
Cw7 BPP3 BPN3 2f
Cw8 BPP3 SHIELD 30f
Cw9 SHIELD SUMP 85f
Cw10 BPP1 untied_substrate 0.16f
.ends
