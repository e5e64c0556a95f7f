convert: whole stage, 32 DC conversions into the next stage's sampling network
.param period=100n
.param vcm=0.6 vref=0.25 vcmi_next=0.35
.param rsrc=50 rref=10
.param warm=0

.include ../spice/stage.spice
.include ../spice/subadc.spice
.include nextstage.spice
.include harness.spice

.include idle_test.spice

* input: each threshold +-7.3 mV, both ends, 0.05 mV above threshold 8, mid-scale
vsinp vinp_src 0 pwl(0 0.600200
+ 60n 0.600200 62n 0.600200
+ 160n 0.600200 162n 0.393225
+ 260n 0.393225 262n 0.424475
+ 360n 0.424475 362n 0.455725
+ 460n 0.455725 462n 0.486975
+ 560n 0.486975 562n 0.518225
+ 660n 0.518225 662n 0.549475
+ 760n 0.549475 762n 0.580725
+ 860n 0.580725 862n 0.611975
+ 960n 0.611975 962n 0.643225
+ 1060n 0.643225 1062n 0.674475
+ 1160n 0.674475 1162n 0.705725
+ 1260n 0.705725 1262n 0.736975
+ 1360n 0.736975 1362n 0.768225
+ 1460n 0.768225 1462n 0.799475
+ 1560n 0.799475 1562n 0.350500
+ 1660n 0.350500 1662n 0.615650
+ 1760n 0.615650 1762n 0.400525
+ 1860n 0.400525 1862n 0.431775
+ 1960n 0.431775 1962n 0.463025
+ 2060n 0.463025 2062n 0.494275
+ 2160n 0.494275 2162n 0.525525
+ 2260n 0.525525 2262n 0.556775
+ 2360n 0.556775 2362n 0.588025
+ 2460n 0.588025 2462n 0.619275
+ 2560n 0.619275 2562n 0.650525
+ 2660n 0.650525 2662n 0.681775
+ 2760n 0.681775 2762n 0.713025
+ 2860n 0.713025 2862n 0.744275
+ 2960n 0.744275 2962n 0.775525
+ 3060n 0.775525 3062n 0.806775
+ 3160n 0.806775 3162n 0.849500
+ 3260n 0.849500 3262n 0.600200) td={warm}
vsinn vinn_src 0 pwl(0 0.599800
+ 60n 0.599800 62n 0.599800
+ 160n 0.599800 162n 0.806775
+ 260n 0.806775 262n 0.775525
+ 360n 0.775525 362n 0.744275
+ 460n 0.744275 462n 0.713025
+ 560n 0.713025 562n 0.681775
+ 660n 0.681775 662n 0.650525
+ 760n 0.650525 762n 0.619275
+ 860n 0.619275 862n 0.588025
+ 960n 0.588025 962n 0.556775
+ 1060n 0.556775 1062n 0.525525
+ 1160n 0.525525 1162n 0.494275
+ 1260n 0.494275 1262n 0.463025
+ 1360n 0.463025 1362n 0.431775
+ 1460n 0.431775 1462n 0.400525
+ 1560n 0.400525 1562n 0.849500
+ 1660n 0.849500 1662n 0.584350
+ 1760n 0.584350 1762n 0.799475
+ 1860n 0.799475 1862n 0.768225
+ 1960n 0.768225 1962n 0.736975
+ 2060n 0.736975 2062n 0.705725
+ 2160n 0.705725 2162n 0.674475
+ 2260n 0.674475 2262n 0.643225
+ 2360n 0.643225 2362n 0.611975
+ 2460n 0.611975 2462n 0.580725
+ 2560n 0.580725 2562n 0.549475
+ 2660n 0.549475 2662n 0.518225
+ 2760n 0.518225 2762n 0.486975
+ 2860n 0.486975 2862n 0.455725
+ 2960n 0.455725 2962n 0.424475
+ 3060n 0.424475 3062n 0.393225
+ 3160n 0.393225 3162n 0.350500
+ 3260n 0.350500 3262n 0.599800) td={warm}

.include settled_start.spice

* abstol 1e-10: at the default 1e-12 runs at ff_1p32V_m40C and ss_1p08V_m40C stopped with a step
* too small on VDD in the gap after ph2, while the open amplifier's booster nodes slew
.options method=gear reltol=1e-3 klu abstol=1e-10

.control
set num_threads=1
tran 0.1n 3405n 0 1n
set filetype=binary
write convert.raw
rusage traniter tranpoints trantime
.endc
.end
