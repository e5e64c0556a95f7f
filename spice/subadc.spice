.subckt subadc VINP VINN VRT VRB LAT VBCMP Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 VDD VSS

* reference taps
xladder VRT VRB T3 T5 T7 T9 T11 T13 T15 T17 T19 T21 T23 T25 T27 T29 VSS ladder

* comparator j trips at (2j - 15)/32 V
xcmp1 VINP VINN T3 T29 LAT VBCMP Q1 QB1 VDD VSS comparator
xcmp2 VINP VINN T5 T27 LAT VBCMP Q2 QB2 VDD VSS comparator
xcmp3 VINP VINN T7 T25 LAT VBCMP Q3 QB3 VDD VSS comparator
xcmp4 VINP VINN T9 T23 LAT VBCMP Q4 QB4 VDD VSS comparator
xcmp5 VINP VINN T11 T21 LAT VBCMP Q5 QB5 VDD VSS comparator
xcmp6 VINP VINN T13 T19 LAT VBCMP Q6 QB6 VDD VSS comparator
xcmp7 VINP VINN T15 T17 LAT VBCMP Q7 QB7 VDD VSS comparator
xcmp8 VINP VINN T17 T15 LAT VBCMP Q8 QB8 VDD VSS comparator
xcmp9 VINP VINN T19 T13 LAT VBCMP Q9 QB9 VDD VSS comparator
xcmp10 VINP VINN T21 T11 LAT VBCMP Q10 QB10 VDD VSS comparator
xcmp11 VINP VINN T23 T9 LAT VBCMP Q11 QB11 VDD VSS comparator
xcmp12 VINP VINN T25 T7 LAT VBCMP Q12 QB12 VDD VSS comparator
xcmp13 VINP VINN T27 T5 LAT VBCMP Q13 QB13 VDD VSS comparator
xcmp14 VINP VINN T29 T3 LAT VBCMP Q14 QB14 VDD VSS comparator

.ends subadc
