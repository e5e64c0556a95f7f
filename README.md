# emmer-stage

emmer-stage is the first stage of a 10-bit, 10 MS/s pipeline ADC on IHP SG13G2, for the
received-power path of a burst-mode optical-link receiver. It is a 3.5-bit multiplying DAC with a
gain of 8: it samples a 1 Vpp differential input, resolves 15 codes with fourteen comparators and
hands an amplified residue to the next stage. The DAC uses merged-capacitor switching with
bottom-plate sampling and a bootstrapped input switch, the residue amplifier is a two-stage Miller
OTA with switched-capacitor CMFB, and the unit-capacitor array is drawn with the 3-D fully
symmetric technique of the reference design (see the references below). Everything runs from
1.2 V on sg13_lv devices, cap_cmim and rppd, and is specified from 1.08 to 1.32 V and -40 to
85 C.

## Block diagram

```
        CLK --> [clockgen] --> ck1, ck1e, ck2, ck2e, lat ------------> PH1, PH2, PH2E
                                 |
VINP/VINN --+--> [bootstrap x2] --> gates of the 8 input switches of each side
            |      [unit_switch x16] [fb_switch x2] <-- [unit_logic x8] <-- Q/QB, TEST, TUP, TDN
            |              | bottom plates
            |      [array, drawn: 2 x (8 + 1) units on one centroid, dummies, VCM shield]
            |              | summing nodes, [topplate_switch x2] to VCMI
            |      [ota + SC CMFB] --> VOUTP/VOUTN
            |
            +--> [subadc: ladder + 14 preamplifiers and latches] --> Q1..Q14
                 [bias: constant-gm, start-up, VCMI, VBCMP] --> ota, comparators
VREFP, VREFN, VCM --> unit switches, CMFB, shield       VREFP_LADDER, VREFN_LADDER --> ladder
```

## Results

Every figure below is from one run of `.ci/run` in a clean clone of commit 52e3b00 on 2026-12-23,
which ran `signoff run` on signoff/array.toml and signoff/stage.toml. The array configuration
ended in SIGNOFF PASS. The stage ended in SIGNOFF OPEN: every row that failed is in
signoff/pending, so the stage is not signed off. The array is drawn and extracted (capacitance
only), and every bench of the stage simulates it; the other cells are xschem schematics with
estimated wire loads, so signoff calls the stage's rows "met on the schematic" even where the
array in them is extracted. The model's rows come from the error model, built from block
simulations of the same cells at the same corner. Corners are tt_1p20V_27C, ss_1p08V_m40C,
ss_1p08V_85C, ff_1p32V_m40C and ff_1p32V_85C; rows with mismatch ran 10 fixed-seed samples of
the kit's mismatch models at tt_1p20V_27C, and subadc_budget and ladder_tap_error at
ss_1p08V_m40C and ff_1p32V_85C. doc/datasheet.rst gives every row with its least, typical and
greatest value.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| 10-bit output error, stage and ideal back end, typical | 1 LSB | 0 LSB | tt_1p20V_27C | schematic, extracted array | met |
| 10-bit output error, every corner | 1 LSB | 1 LSB | ss_1p08V_85C | schematic, extracted array | met (see below) |
| residue error at the end of amplify, input-referred | 0.5 LSB | 0.049 LSB | ff_1p32V_85C | schematic, extracted array | met |
| differential loop phase margin | 55 deg | 77.0 deg | ff_1p32V_85C | schematic, extracted array | met |
| common-mode loop phase margin | 55 deg | 81.1 deg | ff_1p32V_85C | schematic, extracted array | met |
| stage-induced DNL, step errors of the extracted array | 0.5 LSB | 0.188 LSB | tt, sample 9 | extracted array | met |
| sub-ADC threshold error | 25 mV | 11.4 mV | tt, sample 9 | schematic | met |
| input-referred noise at 85 C (.noise estimate plus kT/C) | 200 uV | 171.4 uV | ff_1p32V_85C | schematic, extracted array | met |
| power while converting | 4 mW | 1.94 mW | tt_1p20V_27C | schematic, extracted array | met |
| test-mode unit errors against the extracted array's capacitances | 0.05 LSB | 0.0023 LSB | tt, sample 2 | schematic, extracted array | met |
| bias start-up after a 1 us or 100 us supply ramp | 5 us | 2.66 us | ss_1p08V_m40C, 1 us | schematic | met |
| model residue against the transistors | 0.25 LSB | 0.043 LSB | ff_1p32V_85C | model against schematic | met |
| SNDR, near-Nyquist sine (stretch) | 57 dB | 60.6 dB | ff_1p32V_85C | model | met |
| SFDR, near-Nyquist sine (stretch) | 70 dB | 83.0 dB | tt_1p20V_27C | model | met |
| sequencer bench failures | 0 | 0 | | RTL | met |
| sequencer outputs unknown after reset | 0 | 0 | | RTL | met |
| sequencer setup slack, slow and fast, 5 % derate | 0 ns | 43.19 ns | slow | routed netlist | met |
| sequencer hold slack, slow and fast, 5 % derate | 0 ns | 0.218 ns | fast | routed netlist | met |
| sequencer routing and antenna violations | 0 | 0 | | routed netlist | met |

The output error of 1 LSB at ss_1p08V_85C comes from the input at -499 mV, 0.02 LSB of the
10-bit scale from a code boundary: an output offset of 0.2 mV, 0.025 LSB at the input, moves it
across. The residue error row removes the common offset, and its worst is 0.049 LSB.

The project's own rows, from the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| residue error, design margin | 0.35 LSB | 0.049 LSB | ff_1p32V_85C | met |
| noise, design margin | 180 uV | 171.4 uV | ff_1p32V_85C | met, not closed (below) |
| differential and common-mode phase margins, design margin | 60 deg | 77.0 deg | ff_1p32V_85C | met |
| aperture margin, near-Nyquist sine, comparators 8 and 1 at 0.57, 0.60 and 0.63 V | 25.75 mV | 14.56 mV | ss_1p08V_m40C | not met, pending |
| redundancy sum: threshold, aperture and offset errors | 31.25 mV | 42.91 mV | ss_1p08V_m40C | not met, pending |
| held residue against the output before the next stage samples | 0.05 LSB | 0.013 LSB | ff_1p32V_m40C | met |
| DAC release after the next stage's input switch is off | 0.1 ns | 0.32 ns | ff_1p32V_85C | met |
| sub-ADC threshold error, 0.60 V, 10 samples | 18 mV | 11.4 mV | tt, sample 9 | met |
| sub-ADC threshold error, 0.57, 0.60 and 0.63 V, 10 samples at two corners | 18 mV | 20.5 mV | ss_1p08V_m40C, sample 8 | not met, pending (sample 7 stops) |
| ladder tap error at the latch edge, 10 samples at tt (0.60 V) | 1 mV | 0.61 mV | tt, sample 10 | met |
| ladder tap error at the latch edge, 10 samples at two corners (three common modes) | 1 mV | 0.70 mV | ff_1p32V_85C, sample 9 | not met, pending (sample 7 at ss stops) |
| output error over 24 seeded random inputs | 1 LSB | 0 LSB | tt_1p20V_27C | met |
| residue error over the seeded random inputs | 0.5 LSB | 0.025 LSB | tt_1p20V_27C | met |
| fitted test-mode gain | 0.95 to 1.05 | 0.994 | tt, sample 8 | met |
| stage offset, three sigma of 10 samples | 7 mV | 5.20 mV | tt_1p20V_27C | met |
| input switch on-resistance | 480 ohm | 315 ohm | ss_1p08V_85C | met |
| reference and common-mode switch on-resistance | 3200 ohm | 1610 ohm | ss_1p08V_m40C | met |
| feedback switch on-resistance | 3000 ohm | 794 ohm | ss_1p08V_m40C | met |
| top-plate switch on-resistance | 200 ohm | 183 ohm | ss_1p08V_m40C | met, not closed (below) |
| bootstrap gate oxide over DVDD | 1.01 | 1.008 | ss_1p08V_m40C | met, not closed (below) |
| ph2e ahead of ph2 | 0.5 ns | 0.80 ns | ff_1p32V_85C | met |
| non-overlap of ph1 and ph2 | 1 ns | 1.17 ns | ff_1p32V_m40C | met |
| next stage's PH2 ahead of the DAC release | 0.3 ns | 0.44 ns | ff_1p32V_85C | met |
| largest unit-to-feedback ratio error of the extracted array, no mismatch (signoff/array.toml) | 0.15 % | 0.0088 % | ff_1p32V_85C | met |
| largest distance of a side's or a P/N pair's centroid from the array's, drawn units (signoff/array.toml) | 1 um | 0.000 um | every corner | met |
| largest coupling of a line beside the array to a summing node, extracted probe cell (signoff/array.toml) | 40 aF | 3.04 aF | every corner | met |

The sub-ADC's threshold search runs at 0.57, 0.60 and 0.63 V of input common mode at
ss_1p08V_m40C and ff_1p32V_85C. Its comparators compare each input with a tap near the other
reference, so at ss_1p08V_m40C their thresholds move with the input common mode: 14.5 to 20.5 mV
over the samples, sample 8 past the 18 mV budget, and the aperture bench's comparator 1 is
16.5 mV off at 0.57 V, which takes aperture_margin and redundancy_sum past their limits at both
corners. Five attempts at a comparator whose thresholds hold over the common mode are recorded
in doc/failures.rst; none has landed, the last two mainly for their cost in CI
(signoff/pending, comparator-common-mode). Mismatch sample 7 of the sub-ADC at ss_1p08V_m40C
stops with a step too small, a simulator stop whose cause is not found (subadc-stop), so
subadc_budget and ladder_tap_error have no value there; the other nine samples give the figures
above. The ladder's taps carry 54 x 54 um capacitors, the third of three recorded attempts at
their recovery from the comparators' kickback. The bootstrap's oxide row is met by 0.2 %, the
top-plate switch by 9 % and the noise margin by 4.8 %, and none of these is a closed margin
(thin-margins). The three planted faults of the stage were caught: unit3_references_swapped by
random_function (96 LSB), topplate_switch_half_width by topplate_switch (445.66 ohm at
ss_1p08V_m40C) and unit7_skipped by logic_bench (24 failures). The array's planted layout
fault, two entries of the unit map swapped so that the P feedback unit sits at the edge, was
caught by centroid (27.72 um); it is DRC- and LVS-clean and meets unit_ratio. signoff/pending
also lists the open parts that the review of the drawn stage found in the amplifier's inner
loops and common-mode gain and in a conversion deck that stopped on other inputs. The whole CI
took 7,535 CPU seconds, past the project's budget of 7,500 (ci-time), about 63 minutes
on a 2-core machine (doc/runs.rst gives each bench's share).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.2 V (1.08 to 1.32 V), and ground |
| DVDD | supply | clock generator and switch logic, same range as VDD |
| VINP, VINN | input | 1 Vpp differential, common mode 0.6 V |
| VREFP, VREFN, VCM | input | DAC references 0.85 V and 0.35 V and the common mode 0.6 V; they carry no DC current |
| VREFP_LADDER, VREFN_LADDER | input | the same references for the ladder alone |
| CLK | input | 10 MHz, 50 % duty; high samples, low amplifies |
| TEST | input | test mode: every unit samples VCM, and TUP/TDN drive the DAC |
| TUP1..TUP8, TDN1..TDN8 | input | test mode: unit k to the positive or the negative reference |
| VOUTP, VOUTN | output | residue, to be sampled on the falling edge of PH2E |
| Q1..Q14 | output | comparator outputs, thermometer code, valid during amplify |
| PH1, PH2, PH2E | output | buffered phases for the next stage; PH2E falls before the DAC releases |

## Operation

While CLK is high the top-plate switches hold both summing nodes at VCMI and every unit's
bottom plate tracks its input through its bootstrapped switch. The early phase ck1e falls first
and takes the sample; the comparators latch on the same edge. Each comparator is a static
preamplifier, whose signal and reference pairs compare the input with its ladder taps on rppd
loads, and a StrongARM latch; the preamplifier lags the input by about as much as the array does,
so both take nearly the same instant of a moving input. After a non-overlap gap the
feedback unit closes around the OTA and unit u (u = 1 to 7) goes to +Vref when comparator 7 + u
decides above, to -Vref when comparator 8 - u decides below, and stays at VCM otherwise, so an
undecided comparator costs one code inside the redundancy. The residue is 8 Vin - D x 0.5 V with
D from -7 to +7, and the thresholds lie at +-(2k + 1)/32 V. PH2E falls at least 0.5 ns before
the DAC and feedback switches release, so the next stage holds its sample first.

In test mode every unit samples VCM. With all units at VCM the output gives the stage offset,
and with unit k at the positive reference and unit 8 at the negative one it gives
-(C_k - C_8)/C_f x 0.5 V. The test sequencer (rtl/sequencer.sv) drives TEST, TUP and TDN from
flip-flops on the rising edge of PH1, so they change when ph2 is off: two warm-up cycles, the
offset reading, then units 1 to 7 in turn against unit 8, each reading held for HOLD cycles.

## Files

| Path | Content |
|---|---|
| cells/*.sch | leaf cells as xschem schematics, with the reasons for their sizes beside the devices; the cells that are not drawn carry estimated wire loads as cw* capacitors |
| layout/array.tcl | the Magic script that draws the unit-capacitor array and its probe cell (the array with a line beside each edge on every metal, a bench fixture) and writes the probe's schematic and bench fragments; layout/array_png.py makes doc/array_layout.png from its GDS |
| scripts/array_units.py | writes the array's unit instance names from the layout build for the decks that read them |
| spice/stage.spice, spice/subadc.spice | the hand-written parents |
| benches/*.sp | ngspice decks, one a bench; harness.spice, harness_core.spice, amplify.spice, nextstage.spice and idle_test.spice are shared by several, subadc_search.spice and subadc_saves.spice by the two sub-ADC decks, and make_random.py writes random.sp |
| emmer/ | measurement code that the decks' post scripts run, the error model (model.py, converter.py) and its bench (model_bench.py), with their tests in tests/ |
| benches/model/ | the model bench's deck fragments |
| rtl/sequencer.sv | the test sequencer; rtl/ also holds its Verilator bench with a model of the stage and its Icarus reset test |
| benches/testmode_sequencer.sv, benches/sequencer_timing.spice | the sequencer as the testmode bench runs it through d_cosim, and its routed drive timing, generated by `make sequencer-timing` |
| flow/ | the sequencer's stock OpenROAD flow on ihp-sg13g2 (run.sh) with its constraints and timing scripts |
| scripts/cpu_seconds.py | CPU seconds of a sign-off run, bench by bench, for doc/runs.rst |
| scripts/datasheet_plots.py, scripts/datasheet_table.py | the datasheet's curves and its characteristics table from a sign-off run (`make datasheet`) |
| signoff/stage.toml | the stage's sign-off configuration; it includes the locked limits in signoff/stage.limits.toml |
| signoff/array.toml | the drawn array's sign-off configuration: DRC, LVS and extraction of the array and its probe cell, and the ratio, centroid and enclosure rows |
| signoff/pending | every figure not met and every part not built yet, with its reason |
| sweeps/records.toml | the stage's configuration with the crossing corners and the supply-ramp bench, for the make targets whose results are recorded in doc/runs.rst |
| doc/ | the datasheet, the design and its budgets, the model, the design review, design failures and the record of runs |

## Use

The project needs the IHP SG13G2 kit under PDK_ROOT, ngspice with its XSPICE Icarus bridge,
xschem, Magic, Netgen, KLayout, Icarus Verilog, Verilator, Yosys, OpenROAD with OpenSTA and
OpenROAD-flow-scripts under FLOW_HOME, Python 3 with pip, and `signoff`, the project's sign-off
tool. `signoff run` prints its verdict
last, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands
in signoff/pending.

Build the netlists and the array layout, and run the main bench (the whole stage converting at
the typical corner):

    make sim

Run the tests of the measurement code:

    make test

`make sim BENCH=stability CORNER=ss_1p08V_m40C` runs another bench at another corner, and
`make signoff` runs the whole sign-off of the array and the stage, which takes a long time. CI
runs `.ci/run`, which runs `make test`, then `signoff run` on signoff/array.toml and
signoff/stage.toml, and prints signoff/pending.

Longer runs are make targets, and their results are recorded in doc/runs.rst, failures too:

| Target | Runs |
|---|---|
| `make random-corners` | the seeded random-input conversion at the five corners |
| `make crossings` | the shortest bench of each block at the crossings of the specification's ranges |
| `make mismatch-extremes` | the mismatch rows (array, subadc, testmode) at ss_1p08V_m40C and ff_1p32V_85C |
| `make ramp` | the whole stage converting after a supply ramp from zero, at the five corners |
| `make model-records` | the model bench at the five corners, then a 65536-point spectrum and the linearity of every code from each corner's model |
| `make model-mismatch` | the model bench over fixed-seed mismatch samples at tt_1p20V_27C (SAMPLES, 10 by default) |
| `make subadc-neighbours` | the subadc deck and the sub-ADC among the clock generator and the unit logic, without mismatch at the five corners, their thresholds side by side |
| `make testmode-layout-change` | the testmode bench at tt_1p20V_27C on this tree and on a copy with one unit's top-plate strip widened (tests/cases/unit3_strip_widened.patch), over SAMPLES samples |

`make sequencer-timing` reruns the sequencer's flow and writes its drive timing for the testmode
bench, and `make datasheet RUN="..."` makes the datasheet's curves and characteristics table from
the last sign-off run in build/signoff/stage, with RUN naming that run.

`JOBS=N` sets how many runs go in parallel (2 by default).

## References

- D.-H. Sa, H.-C. Choi, Y.-L. Kim, S.-H. Lee, "A 10b 250MS/s 1.8mm2 85mW 0.13um CMOS ADC Based
  on High-Accuracy Integrated Capacitors", Korean-language journal paper, 2006: section III.3
  and Fig. 5 for the 3-D fully symmetric capacitor array.
- S.-W. Hwang, S.-H. Lee, "An 8b 52 MHz CMOS Subranging A/D Converter Design for ISDN
  Applications", Korean-language journal paper: section III and Fig. 4 for the comparator.
