# jerkfree_sigmadelta datasheet

## 1 Description

jerkfree_sigmadelta is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for IHP SG13G2. It samples at 512 kHz with an oversampling ratio of 128 and reads a bridge sensor through the chip's instrumentation amplifier. The loop is the low-distortion feed-forward form with delaying integrators of gain a1 = a2 = 0.5, so the quantizer input is y = u + 4·x1 + 4·x2, the noise transfer function is (1 − z⁻¹)² and the signal transfer function is 1. The ones-density of the bitstream D is 0.5 + u/(1 V).

At start-up the integrators are reset (RSTI), the sampling inputs are shorted to VCM (CAL), and the calibration logic searches the 6-bit trim code that cancels the front-end offset. After CAL is released the bitstream is handed over. The calibration logic sdm_cal runs this sequence from the logic clock CLKD, and goes through the PDK's stock OpenROAD flow.

## 2 Pins

The top level sdm has the ports below.

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | input | 0.6 V common mode, ±0.25 V a side at full scale |
| VREFP, VREFN | input | reference from the bench, 0.85 V and 0.35 V |
| CLK | input | 512 kHz clock, high in phase 1 |
| CAL | input | 1 shorts the sampling inputs to VCM |
| RSTI | input | 1 resets Ci1 and Ci2 |
| TSIGN, TMAG0 to TMAG5 | input | trim sign and magnitude, 0.5 mV a unit |
| D | output | bitstream, valid from one comparator decision to the next |
| CLKD | output | logic clock, a buffered copy of phase 1 |

The calibration logic sdm_cal has the ports below. Every output is defined while RSTN is low.

| port | direction | description |
|---|---|---|
| CLKD | input | clock, rising early in phase 1 |
| RSTN | input | active low, asserted asynchronously, released after two CLKD edges |
| D | input | bitstream, sampled on the rising edge of CLKD |
| CAL | output | 1 during the search |
| RSTI | output | 1 while RSTN is low and for 256 cycles after the synchroniser releases |
| TSIGN, TMAG[5:0] | output | trim code as in section 4.2, code 32 while in reset |
| READY | output | 1 from 64 cycles after CAL falls until the next reset |

## 3 Operating conditions

The modulator is specified over the conditions below. Every row of section 6 is judged at the three corners given, which reach both ends of the supply and temperature ranges.

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | −40 to 85 C |
| sampling rate | 512 kHz, oversampling ratio 128, signal band 2 kHz |
| input | 0.6 V common mode, full scale ±0.5 V differential |
| reference | VREFP 0.85 V and VREFN 0.35 V from the bench, 10 Ω with 100 nF |
| corners | tt (1.2 V, 27 C), ss_cold (1.08 V, −40 C, worst-case passives), ff_hot (1.32 V, 85 C, best-case passives) |

## 4 Operation

### 4.1 Timing

CLK high is phase 1. The clock generator makes two non-overlapping phases with early copies for bottom-plate sampling, complements for every transmission gate, the comparator clock PHC and CLKD.

| event | phase | action |
|---|---|---|
| sampling | 1 | Cs1 samples u, Cs2 samples x1, the summer adds u, x1 and x2 on its floating top plate |
| decision | gap after phase 1 | PHC rises as PH1E falls and the comparator decides |
| integration | 2 | the DAC drives the Cs1 bottom plates to VREFP or VREFN, both integrators integrate, the summer top plate is reset to VCM |
| control update | early phase 1 | CAL, RSTI, TSIGN and TMAG change just after CLKD rises |

### 4.2 Offset trim

Each active trim unit has its top plate at VCMI in phase 1 and on the summing node in phase 2. Its bottom plate moves from VCM to VTN (P side) or VTP (N side) for a positive trim. The trim code c runs from 0 to 63 and adds (c − 32) × 0.5 mV to the input.

| code c | TSIGN | TMAG | trim at the input |
|---|---|---|---|
| 33 to 63 | 0 | c − 32 | +0.5 mV × TMAG |
| 32 | 0 | 0 | 0 |
| 0 to 31 | 1 | 32 − c | −0.5 mV × TMAG |

### 4.3 Calibration sequence

RSTN comes from the chip's power-on reset once VDD and the bias have settled. It resets sdm_cal at once and is released through two flip-flops. The logic then holds RSTI for 256 cycles and asserts CAL. It tests trim bits 5 to 0 starting from code 32. For each bit it waits 32 cycles and counts the ones of D over 16,384 cycles, and keeps the bit when the count is at most 8,196, so the search ends on the largest code whose net offset is at most +0.244 mV. CAL is then released with the final code applied, and READY is asserted 64 cycles later. The sequence is given below in rising CLKD edges after RSTN is released.

| phase | edges | CAL | RSTI | code | READY |
|---|---|---|---|---|---|
| synchroniser and integrator reset | 1 to 258 | 0 | 1 | 32 | 0 |
| search, 6 steps of 16,416 | 258 to 98,754 | 1 | 0 | trial | 0 |
| hold | 98,754 to 98,818 | 0 | 0 | final | 0 |
| ready | from 98,818 | 0 | 0 | final | 1 |

A calibration takes 98,818 cycles (193.0 ms at 512 kHz).

## 5 Blocks

Each leaf is one hand-written subcircuit in circuit/. The table gives the main choice of each block; the sizes and their reasons are beside the devices. The ota1 current is the figure idd_ua of bench ota1 at tt in the CI run of section 5 (extracted).

| block | MOS | design |
|---|---|---|
| bias | 9 | constant-gm core in weak inversion with an rppd, start-up kick, PMOS mirrors of 10 µA (IB1) and 5 µA (IB2) |
| ladder | 0 | five rppd segments of 44.4 kΩ in all between VREFP and VREFN, 5 to 20 pF cmim on each tap |
| clkgen | 36 | open-loop chain of two weak-inverter delay stages; phases from NAND and NOR gates, PHC from PH1E, CLKD from PH1B |
| ota1 | 21 | folded cascode, PMOS pair 1440/1.6 µm in weak inversion for flicker, PMOS sources at L = 8 µm and cascoded NMOS sinks at L = 16 µm, CMC devices 24/8 µm, 82 µA at tt |
| int1_sc | 57 | Cs1 2.5 pF (4 units of 0.625 pF) and Ci1 5 pF (8 units) a side, input transmission gates, DAC pair between VREFP and VREFN, CAL and RSTI switches, SC CMFB (Cc 250 fF, Cr 60 fF) |
| trim | 84 | 63 units of 27.8 fF a side, one TSIGN-selected tap a side, shared top and bottom plate nodes |
| ota2 | 22 | folded cascode like ota1 at about a third of its current |
| int2_sc | 35 | Cs2 0.25 pF and Ci2 0.5 pF a side, SC CMFB (Cc 100 fF, Cr 50 fF) |
| summer | 28 | 60 fF units, 1 : 4 : 4 a side, top plate reset to VCM on PH2E |
| comparator | 17 | StrongARM with reset on every internal node and 25 fF on its latch nodes, ratioed output latch |

## 5 Electrical characteristics

The rows below are judged by `signoff run signoff/modulator.toml` at the three corners (tt 1.2 V 27 C, ss_cold 1.08 V −40 C with worst-case passives, ff_hot 1.32 V 85 C with best-case passives). ota1 and int1_sc are simulated from their extracted layouts (capacitance only, the parallel fingers of ota1 joined), every other block from its schematic. The noise figure is an estimate from .noise of the charge that leaves the first summing nodes in phase 2, plus kT/C of the netlist's own capacitors, because ngspice has no periodic noise analysis. It is judged at code 32 and at full trim (32 units). The whole-circuit benches (mod_dc, handover, supply) run each deck in one analysis with breakpoint sources after every clock edge. A run that still stops goes on from its last mid-phase-2 state, and the stops are printed, as the design notes explain.

<!-- results: generated by python3 -m jerkfree.tables from spec/table.md of a signoff run -->

The table is signoff's own, from the clean-clone run of `make test` on commit 310b95f (signoff run signoff/modulator.toml, verdict SIGNOFF PASS). The source column says whether a figure comes from the model, the RTL or the transistors, and names the drawn cells that its bench simulated from their extracted layouts; every other cell was simulated from its schematic, which signoff's status words refer to. Rows whose item stands in signoff/pending are marked.

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Pending | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| sndr | SNDR at -6 dBFS in the 2 kHz band; model with parameters from this corner's block benches | at least 80 | 80.206 | dB | ff_hot | 80.206 | 81.842 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| sndr_stretch | stretch: SNDR at -6 dBFS in the 2 kHz band; model | at least 84 | 80.206 | dB | ff_hot | 80.206 | 81.842 | missed on the schematic (stretch) | | model, blocks with ota1 and int1_sc extracted |
| agreement | \|model - transistors\| ones-density at a DC input of +1/4 full scale over 512 cycles | at most 0.5 | 0 | % | tt | 0 | 0 | met on the schematic | | model and transistors, blocks with ota1 and int1_sc extracted |
| noise | input-referred in-band noise, 1 Hz to 2 kHz, estimated from .noise plus kT/C | at most 12 | 11.213 | uVrms | ff_hot temp=85 | 8.7098 | 11.213 | met on the schematic | | ota1 and int1_sc extracted |
| settling | first integrator output error at the end of its integrating phase, worst step | at most 0.1 | 0.0045018 | % | ff_hot | 0.0018394 | 0.0045018 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_gain | first OTA DC gain | at least 60 | 70.572 | dB | ff_hot | 70.572 | 78.039 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_pm | first OTA differential loop phase margin, integrating-phase feedback configuration | at least 60 | 73.056 | deg | ff_hot | 73.056 | 77.049 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_cm_pm | first OTA common-mode loop (SC CMFB) phase margin, integrating phase | at least 45 | 77.275 | deg | ss_cold | 77.275 | 77.741 | met on the schematic | | ota1 and int1_sc extracted |
| ota2_pm | second OTA differential loop phase margin, integrating-phase feedback configuration | at least 45 | 86.539 | deg | ff_hot | 86.539 | 108.21 | met on the schematic | | schematic |
| ota2_cm_pm | second OTA common-mode loop (SC CMFB) phase margin, integrating phase | at least 45 | 89.794 | deg | ff_hot | 89.794 | 100.58 | met on the schematic | | schematic |
| bias_startup | constant-gm bias within 10% of its final current at most 20 us after VDD reaches 90%, for 1 us and 1 ms ramps from 0 V | at most 20 | 0.31555 | us | ss_cold | 0.14623 | 0.31555 | met on the schematic | | schematic |
| function | whole modulator on transistors: \|ones-density - 0.625\| at +1/4 full scale DC over 512 cycles | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic | | ota1 and int1_sc extracted |
| handover | whole modulator on transistors: inputs shorted, then released; \|ones-density - 0.375\| at -1/4 full scale over the 512 cycles after hand-over | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic | | ota1 and int1_sc extracted |
| supply | mean VDD current of the whole modulator with clock generator, from a transient | at most 250 | 127.61 | uA | tt | 127.61 | 127.61 | met on the schematic | | ota1 and int1_sc extracted |
| residual_offset | \|input-referred offset\| after the SAR calibration; transistor mismatch offset, model calibration | at most 0.5 | 0.28736 | mV | tt sample 7 | 0.024008 | 0.28736 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| offset_before | reported: input-referred front-end offset before calibration, against the trim span | at least -16, at most 15.5 | 0.79583 | mV | ss_cold sample 6 | -0.43127 | 0.79583 | met on the schematic (stretch) | | model, blocks with ota1 and int1_sc extracted |
| logic_bench | mismatches of the SAR state machine against the model | at most 0 | 0 |  | tt | 0 | 0 | met | | RTL in Icarus |
| logic_cases | model-driven calibrations the bench completed | at least 8 | 18 |  | tt | 18 | 18 | met | | RTL in Icarus |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | | RTL in Icarus |
| flow_routing | violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | | RTL through the OpenROAD flow |
| flow_setup | worst setup slack over the slow and fast corners, 5% derate | at least 0 | 19.644 | ns | tt | 19.644 | 19.644 | met | | RTL through the OpenROAD flow |
| flow_hold | worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1272 | ns | tt | 0.1272 | 0.1272 | met | | RTL through the OpenROAD flow |
| ota1_hold_pm | first OTA differential loop phase margin, hold configuration of phase 1 | at least 45 | 70.266 | deg | ff_hot | 70.266 | 70.987 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_hold_cm_pm | first OTA common-mode loop phase margin, hold configuration of phase 1 | at least 45 | 64.647 | deg | tt | 64.647 | 66.665 | met on the schematic | | ota1 and int1_sc extracted |
| ota2_hold_pm | second OTA differential loop phase margin, hold configuration of phase 1 | at least 45 | 84.338 | deg | ff_hot | 84.338 | 92.89 | met on the schematic | | schematic |
| ota2_hold_cm_pm | second OTA common-mode loop phase margin, hold configuration of phase 1 | at least 45 | 92.666 | deg | ff_hot | 92.666 | 112.58 | met on the schematic | | schematic |
| trim_step | trim at the input per code, positive when a higher code adds a positive input | at least 0.45, at most 0.55 | 0.49201 | mV | ss_cold | 0.49201 | 0.49316 | met on the schematic | | ota1 and int1_sc extracted |
| trim_weights | largest error of a single bit's weight against its binary value, both signs, in steps | at most 0.25 | 0.073607 |  | ff_hot | 0.03489 | 0.073607 | met on the schematic | | ota1 and int1_sc extracted |
| trim_step_samples | trim at the input per code on every mismatch sample, from the trim deck that the cal bench runs | at least 0.45, at most 0.55 | 0.49103 | mV | ss_cold sample 6 | 0.49103 | 0.49357 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| trim_weights_samples | largest bit weight error on every mismatch sample, in steps, from the trim deck that the cal bench runs | at most 0.25 | 0.19255 |  | ff_hot sample 10 | 0.032428 | 0.19255 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| trim_vcmi_shift | shift of the first OTA's input common mode from code 32 to code 0 | at most 5 | 0.2184 | mV | ss_cold | 0.1146 | 0.2184 | met on the schematic | | ota1 and int1_sc extracted |
| settle_sample | input sampling error on Cs1 at the end of phase 1 for the largest input (17 bits) | at most 0.00076 | 0.00012 | % | ss_cold | 2e-05 | 0.00012 | met on the schematic | | ota1 and int1_sc extracted |
| bias_ib1 | IB1 at the end of both supply ramps, live state 10 uA within 50 % | at least 5, at most 15 | 14.372 | uA | ff_hot | 6.2981 | 14.372 | met on the schematic | | schematic |
| bias_ib2 | IB2 at the end of both supply ramps, live state 5 uA within 50 % | at least 2.5, at most 7.5 | 7.1938 | uA | ff_hot | 3.1533 | 7.1938 | met on the schematic | | schematic |
| clkgen_gap | non-overlap gap of both phase edges | at least 10, at most 60 | 16.11 | ns | ff_hot | 16.11 | 29.607 | met on the schematic | | schematic |
| clkgen_lead | early phases fall before their phase | at least 4 | 6.3163 | ns | ff_hot | 6.3163 | 11.905 | met on the schematic | | schematic |
| comparator_decide | comparator decision for 1 mV, before the summer reset in phase 2 | at most 20 | 11.65 | ns | ss_cold | 2.401 | 11.65 | met on the schematic | | schematic |
| comparator_wrong | wrong decisions at +1 mV and -1 mV | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | | schematic |
| ladder_vtap | trim tap VTP - VTN | at least 44.5, at most 45.5 | 44.955 | mV | ss_cold | 44.955 | 45.027 | met on the schematic | | schematic |
| settle2_error | second integrator output error at the end of phase 2, largest step | at most 0.5 | 0.0081387 | % | ff_hot | 0 | 0.0081387 | met on the schematic | | schematic |
| settle2_w_x1 | summer weight of x1 against u | at least 3.8, at most 4.2 | 4 |  | tt | 4 | 4 | met on the schematic | | schematic |
| settle2_w_x2 | summer weight of x2 against u | at least 3.8, at most 4.2 | 4.0001 |  | ff_hot | 4 | 4.0001 | met on the schematic | | schematic |
| comparator_toggles | D transitions at alternating +-1 mV; any other count is a flip while holding | at least 6, at most 6 | 6 |  | tt | 6 | 6 | met on the schematic | | schematic |
| clkgen_phc | PHC rises after PH1E falls and early in the gap | at least 0, at most 10 | 5.9684 | ns | ss_cold | 5.262 | 5.9684 | met on the schematic | | schematic |
| ota1_out_cm | first OTA output common mode against VCM with CMC at its settled level | at least -25, at most 25 | 6.928 | mV | ss_cold | 2.2467 | 6.928 | met on the schematic | | ota1 and int1_sc extracted |
| settle_vcmi_dev | peak excursion of the first OTA input common mode in phase 2, worst step | at most 80 | 30.522 | mV | ss_cold | 21.13 | 30.522 | met on the schematic | | ota1 and int1_sc extracted |
| trim_vcmi | first OTA input common mode with the trim array connected | at least 380, at most 420 | 402.31 | mV | ff_hot | 400.54 | 402.31 | met on the schematic | | ota1 and int1_sc extracted |
| offset_span | first integrator offset before calibration, as the input that cancels it, within the trim span | at least -16, at most 15.5 | 0.79583 | mV | ss_cold sample 6 | -0.43127 | 0.79583 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| offset_sigma | spread of the first integrator offset before calibration | at most 3 | 0.26443 | mV | ss_cold, sigma of 20 samples | 0.12463 | 0.26443 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| offset_known | offset bench reading of a known 4 mV input applied after CAL | at least 3.8, at most 4.2 | 4.0571 | mV | ff_hot | 4.0198 | 4.0571 | met on the schematic | | ota1 and int1_sc extracted |
| offset_a1 | first integrator gain a1 from the DAC steps, Cs1/Ci1 = 0.5 of the plan within 10 % | at least 0.45, at most 0.55 | 0.50103 |  | ss_cold | 0.50054 | 0.50103 | met on the schematic | | ota1 and int1_sc extracted |

<!-- results end -->

The whole-circuit rows ran in the same CI run, each deck in one analysis with ota1 and int1_sc extracted and one thread a run, side by side with the other benches on 8 cores. The table below gives their figures with the stops met on the way and the CPU time that ngspice reported over every attempt. At tt mod_dc ended early four times (cycles 250, 261, 261 and 500) and handover once (cycle 577), and each went on from the last mid-phase-2 state with a smaller tmax for 16 cycles, as the design notes describe. The whole CI run took 34 minutes (29 for the rows of modulator.toml, 2.4 for its planted fault, 3.5 for int1.toml with its fault, the rest for the layout, extraction and pytest), and a second clean-clone run on the final commit gave the same rows in 33 minutes (2.57 to 2.86 s a cycle). Both are over the 30 minutes that CI aims at, and the CPU budget of 1.6 s a cycle stays in signoff/pending (design notes, section 3).

| row | figure | limit | corner | bench | stops | CPU s | s a cycle |
|---|---|---|---|---|---|---|---|
| function | 0.000 % (density 0.625000) | at most 1 % | tt | mod_dc, 528 cycles | 4 | 1547 | 2.93 |
| function | 0.000 % (density 0.625000) | at most 1 % | ss_cold | mod_dc, 528 cycles | 0 | 1397 | 2.65 |
| function | 0.000 % (density 0.625000) | at most 1 % | ff_hot | mod_dc, 528 cycles | 0 | 1358 | 2.57 |
| handover | 0.000 % (density 0.375000; 0.500000 in the last 8 cycles of CAL) | at most 1 % | tt | handover, 616 cycles | 1 | 1674 | 2.72 |
| supply | 127.6 µA | at most 250 µA | tt | supply, 80 cycles | 0 | 204 | 2.55 |


The front-end offset before calibration is measured on int1 with the trim array at code 32 and its real load (bench offset), over 20 fixed-seed mismatch samples at each corner, with ota1 and int1_sc extracted. The figure is the input that cancels the offset, taken from the drift of x1 in CAL. The bench also reads a known 4 mV input after CAL is released (4.020 to 4.057 mV over the corners). Every sample lies well inside the trim span of −16 to +15.5 mV, as the table below shows (CI run of this section).

| corner | least (mV) | greatest (mV) | mean (mV) | sigma (mV) |
|---|---|---|---|---|
| tt | −0.206 | +0.217 | +0.039 | 0.125 |
| ss_cold | −0.440 | +0.794 | −0.027 | 0.266 |
| ff_hot | −0.209 | +0.254 | +0.037 | 0.130 |

The trim bench runs on 10 mismatch samples at tt as well (same CI run, extracted). Its step stayed within 0.4924 to 0.4930 mV and its worst bit weight error was 0.190 step (sample 5), against 0.25.

## 6 Curves

The figure below shows the hand-over bench at tt (ota1 and int1_sc extracted, 616 cycles, from the CI run of section 5): int1's differential output sampled in each phase 2, and the running ones-density from the start of the measured window, which settles at 0.375 for −1/4 full scale. It is written by `python3 -m jerkfree.demo` from the bench's cycle file, as `make handover` does.

![hand-over run at tt](handover.png)

## 7 Drawn core

The first integrator's cells ota1 and int1_sc are drawn by one Magic script (layout/int1.tcl) from the PDK's device generators, with every placement and wire written out. The matching choices are listed in the table below.

| part | arrangement |
|---|---|
| Cs1 and Ci1 | one unit of 0.625 pF (20.36 µm square), Cs1 4 units and Ci1 8 units a side, P and N units in a checkerboard whose four groups share the array's centre, a ring of 20 dummy units with both plates on VSS |
| input pair XM1 and XM2 | split into quarters, A B B A over B A A B, in two wells on TAIL |
| fold sinks XM10 and XM11 | halved and crossed, A B over B A |
| mirror and cascode pairs | side by side in the same orientation |

signoff/int1.toml signs off the two cells on their own. Both have no violation in the PDK's KLayout deck and match their schematics in LVS, and the first OTA's DC gain is judged on Magic's extraction at every corner. The figure below shows ota1 (left, 45,354 µm²) and int1_sc (right, 59,480 µm²), with the areas from signoff's LVS of the CI run of section 5, plotted by layout/plot.py.

![drawn ota1 and int1_sc](int1_layout.png)
