# jerkfree_sigmadelta datasheet

## 1 Description

jerkfree_sigmadelta is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for IHP SG13G2. It samples at 512 kHz with an oversampling ratio of 128 and reads a bridge sensor through the chip's instrumentation amplifier. The loop is the low-distortion feed-forward form with delaying integrators of gain a1 = a2 = 1/4, so the quantizer input is y = u + 8·x1 + 16·x2, the noise transfer function is (1 − z⁻¹)² and the signal transfer function is 1. The small integrator gains keep x1 near 0.11 V and x2 below about 0.2 V a side from −6 to −0.5 dBFS, which both folded cascodes carry with their gain at 1.08 V. The ones-density of the bitstream D is 0.5 + u/(1 V).

At start-up the integrators are reset (RSTI), the sampling inputs are shorted to VCM (CAL), and the calibration logic searches the 6-bit trim code that cancels the front-end offset. After CAL is released the bitstream is handed over. The calibration logic sdm_cal runs this sequence from the logic clock CLKD. The sinc3 decimator sdm_dec turns the bitstream into 24-bit words at one of eight output rates from 8 kS/s to 10 S/s. Both form the digital block sdm_logic, which goes through the PDK's stock OpenROAD flow.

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

The decimator sdm_dec has the ports below. In the digital block sdm_logic it shares CLKD, RSTN and D with sdm_cal, and READY comes from sdm_cal.

| port | direction | description |
|---|---|---|
| CLKD | input | clock, rising early in phase 1 |
| RSTN | input | active low, asserted asynchronously, released after two CLKD edges |
| D | input | bitstream, 1 for +1 and 0 for −1, sampled on the rising edge of CLKD |
| READY | input | from sdm_cal, the filter runs while it is 1 |
| RATE[2:0] | input | decimation R as in section 4.4, a static setting synchronous to CLKD |
| DOUT[23:0] | output | two's-complement word, held between words, 0 in reset and from a change of RATE until the next DRDY |
| DRDY | output | 1 for one CLKD cycle with each new word |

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

Each active trim unit has its top plate at VCMI in phase 1 and on the summing node in phase 2. Its bottom plate moves from VCM to VTN (P side) or VTP (N side) for a positive trim. While bit 5 is off, the units of bit 4 join the summing node in phase 2 even when they do not step, with their bottom plates held at VCM. A joined unit carries the first OTA's offset into the integrator as well as its step, and this halves that offset's share in the bit weights (design notes, section 9, item 13). The noise at code 32 lies between the figure without joined units and the full-trim figure. The trim code c runs from 0 to 63 and adds (c − 32) × 0.5 mV to the input.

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

### 4.4 Decimator

sdm_dec is a third-order cascaded integrator-comb filter on D mapped to ±1. The integrators run at CLKD and the combs once every R samples, with every register 48 bits wide in wrap-around arithmetic. For a power-of-two R the sum S of a word lies between −R³ and +R³, which needs 3·log2(R) + 2 bits, so 48 bits hold every rate. The word is S shifted to 24 bits (left at R = 64 and 128, right with the sign kept above), so ±0.5 V at the input maps to ±2^23. DOUT saturates at +2^23 − 1, because an input held at plus full scale would otherwise read as negative full scale. At R = 51,200 the shift is 24 bits and the gain R³/2^47 = 0.954, so full scale reads ±8,000,000. The rates are given in the table below. The droop at the band edge fs/(2R) is 11.77 dB at every rate, and the −3 dB frequency is 0.26 times the output rate, both computed from the filter's own taps by `make rates` (section 6.5).

| RATE | R | output rate | band fs/(2R) | −3 dB frequency | shift of S | full scale |
|---|---|---|---|---|---|---|
| 0 | 64 | 8 kS/s | 4 kHz | 2092 Hz | left 5 | ±2^23 |
| 1 | 128 | 4 kS/s | 2 kHz | 1046 Hz | left 2 | ±2^23 |
| 2 | 256 | 2 kS/s | 1 kHz | 523 Hz | right 1 | ±2^23 |
| 3 | 512 | 1 kS/s | 500 Hz | 261.5 Hz | right 4 | ±2^23 |
| 4 | 1024 | 500 S/s | 250 Hz | 130.8 Hz | right 7 | ±2^23 |
| 5 | 2048 | 250 S/s | 125 Hz | 65.4 Hz | right 10 | ±2^23 |
| 6 | 4096 | 125 S/s | 62.5 Hz | 32.7 Hz | right 13 | ±2^23 |
| 7 | 51,200 | 10 S/s | 5 Hz | 2.6 Hz | right 24 | ±8,000,000 |

At 10 S/s the notches of the sinc3 fall on every multiple of 10 Hz, so 50 and 60 Hz mains are rejected together. The signal band of the modulator is 2 kHz, so the rates above 4 kS/s pass noise that the loop has not shaped away, and a sensor is read at the lowest rate that its bandwidth allows.

While RSTN or READY is low the filter, its counter and DOUT are cleared. The first rising edge with READY high takes the first sample, and DOUT and DRDY change on the edge that takes the last sample of each block of R. The first three words after READY rises, after a reset or after a change of RATE are withheld, since a sinc3 needs three output periods to settle, so the first DRDY comes 4R samples after the first sample and every word with DRDY is valid. A change of RATE clears the filter and DOUT on the edge that sees it, and that edge takes no sample. A released RSTN spends two edges in the synchroniser.

## 5 Blocks

Each leaf is one hand-written subcircuit in circuit/. The table gives the main choice of each block; the sizes and their reasons are beside the devices. The ota1 current is the figure idd_ua of bench ota1 at tt in the CI run of section 6 (extracted), and the logic's cell count and area come from its flow bench in the same run.

| block | MOS | design |
|---|---|---|
| bias | 9 | constant-gm core in weak inversion with an rppd, start-up kick, PMOS mirrors of 4/8 µm units for low flicker, 10 µA (IB1) and 5 µA (IB2) |
| ladder | 0 | five rppd segments of 44.4 kΩ in all between VREFP and VREFN, 5 to 20 pF cmim on each tap |
| clkgen | 36 | open-loop chain of two weak-inverter delay stages; phases from NAND and NOR gates, PHC from PH1E, CLKD from PH1B |
| ota1 | 21 | folded cascode, PMOS pair 1440/1.6 µm in weak inversion for flicker, PMOS sources at L = 8 µm and cascoded NMOS sinks at L = 16 µm, CMC devices 24/8 µm, 80 µA at tt |
| int1_sc | 57 | Cs1 2.5 pF (4 units of 0.625 pF) and Ci1 10 pF (16 units) a side, input transmission gates of 8/0.13 µm NMOS with 16/0.13 µm PMOS, DAC pair between VREFP and VREFN, CAL and RSTI switches, SC CMFB (Cc 250 fF, Cr 60 fF) |
| trim | 84 | 63 units of 27.8 fF a side, one TSIGN-selected tap a side, shared top and bottom plate nodes |
| ota2 | 22 | folded cascode like ota1 at about a third of its current |
| int2_sc | 35 | Cs2 0.25 pF and Ci2 1 pF a side, SC CMFB (Cc 100 fF, Cr 50 fF) |
| summer | 28 | 60 fF units, 1 : 8 : 16 a side, top plate reset to VCM on PH2E |
| comparator | 27 | StrongARM with reset on every internal node and 25 fF on its regeneration nodes, two inverters from each regeneration node to a NAND set-reset latch, so each node sees the same load whatever D holds |
| sdm_logic | standard cells | sdm_cal (synchronised RSTN, reset, search and hold counters) and sdm_dec (three 48-bit integrators and combs, rate counter, word register), 5,310 cells, 69,945 µm² of cells at 35.5 % of the core |

## 6 Electrical characteristics

The rows below are judged by `signoff run signoff/modulator.toml` at the three corners of section 3. ota1 and int1_sc are simulated from their extracted layouts (capacitance only, the parallel fingers of ota1 joined), every other block from its schematic. The model rows (sndr, sndr_stretch, residual_offset) come from the behavioural model of section 8, whose parameters the same bench simulates at the corner being judged. The noise figure is an estimate from .noise of the charge that leaves the first summing nodes in phase 2, plus kT/C of the netlist's own capacitors, because ngspice has no periodic noise analysis. It is judged at code 32 and at full trim (32 units). The whole-circuit benches (mod_dc, handover, supply and the transistor part of agree) run each deck in one analysis with breakpoint sources after every clock edge. A run that still stops goes on from its last mid-phase-2 state, and the stops are printed, as the design notes explain.

<!-- results: generated by python3 -m jerkfree.tables from spec/table.md of a signoff run -->

The table is signoff's own, from the clean-clone run of `make test` on commit 0bce32f (signoff run signoff/modulator.toml, verdict SIGNOFF PASS). The source column says whether a figure comes from the model, the RTL or the transistors, and names the drawn cells that its bench simulated from their extracted layouts; every other cell was simulated from its schematic, which signoff's status words refer to. Rows whose item stands in signoff/pending are marked.

| Name | Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Pending | Source |
|---|---|---|---|---|---|---|---|---|---|---|
| sndr | SNDR at -6 dBFS in the 2 kHz band; model with parameters from this corner's block benches | at least 80 | 80.142 | dB | ff_hot | 80.142 | 81.469 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| sndr_stretch | stretch: SNDR at -6 dBFS in the 2 kHz band; model | at least 84 | 80.142 | dB | ff_hot | 80.142 | 81.469 | missed on the schematic (stretch) | | model, blocks with ota1 and int1_sc extracted |
| agreement | \|model - transistors\| ones-density at a DC input of +1/4 full scale over 512 cycles | at most 0.5 | 0 | % | tt | 0 | 0 | met on the schematic | | model and transistors, blocks with ota1 and int1_sc extracted |
| noise | input-referred in-band noise, 1 Hz to 2 kHz, estimated from .noise plus kT/C | at most 12 | 11.246 | uVrms | ff_hot temp=85 | 9.6474 | 11.246 | met on the schematic | | ota1 and int1_sc extracted |
| settling | first integrator output error at the end of its integrating phase, worst step | at most 0.1 | 0.011454 | % | ff_hot | 0.0037692 | 0.011454 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_gain | first OTA DC gain | at least 60 | 72.454 | dB | ff_hot | 72.454 | 75.355 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_pm | first OTA differential loop phase margin, integrating-phase feedback configuration | at least 60 | 72.193 | deg | ff_hot | 72.193 | 77.183 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_cm_pm | first OTA common-mode loop (SC CMFB) phase margin, integrating phase | at least 45 | 80.369 | deg | ff_hot | 80.369 | 81.415 | met on the schematic | | ota1 and int1_sc extracted |
| ota2_pm | second OTA differential loop phase margin, integrating-phase feedback configuration | at least 45 | 85.892 | deg | ff_hot | 85.892 | 107.42 | met on the schematic | | schematic |
| ota2_cm_pm | second OTA common-mode loop (SC CMFB) phase margin, integrating phase | at least 45 | 90.457 | deg | ff_hot | 90.457 | 102.16 | met on the schematic | | schematic |
| bias_startup | constant-gm bias within 10% of its final current at most 20 us after VDD reaches 90%, for 1 us and 1 ms ramps from 0 V | at most 20 | 2.0595 | us | ss_cold | 1.0579 | 2.0595 | met on the schematic | | schematic |
| function | whole modulator on transistors: \|ones-density - 0.625\| at +1/4 full scale DC over 512 cycles | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic | | ota1 and int1_sc extracted |
| handover | whole modulator on transistors: inputs shorted, then released; \|ones-density - 0.375\| at -1/4 full scale over the 512 cycles after hand-over | at most 1 | 0 | % | tt | 0 | 0 | met on the schematic | | ota1 and int1_sc extracted |
| supply | mean VDD current of the whole modulator with clock generator, from a transient | at most 250 | 125.69 | uA | tt | 125.69 | 125.69 | met on the schematic | | ota1 and int1_sc extracted |
| residual_offset | \|input-referred offset\| after the SAR calibration; transistor mismatch offset, model calibration | at most 0.5 | 0.26184 | mV | ff_hot sample 12 | 0.0063562 | 0.26184 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| offset_before | reported: input-referred front-end offset before calibration, against the trim span | at least -16, at most 15.5 | 0.44217 | mV | ss_cold sample 19 | -0.44633 | 0.44217 | met on the schematic (stretch) | | ota1 and int1_sc extracted |
| logic_bench | mismatches of the SAR state machine against the model | at most 0 | 0 |  | tt | 0 | 0 | met | | RTL in Icarus |
| logic_cases | model-driven calibrations the bench completed | at least 8 | 18 |  | tt | 18 | 18 | met | | RTL in Icarus |
| logic_reset | outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | | RTL in Icarus |
| flow_routing | violations left after detailed routing in the kit's stock OpenROAD flow | at most 0 | 0 |  | tt | 0 | 0 | met | | RTL through the OpenROAD flow |
| flow_setup | worst setup slack over the slow and fast corners, 5% derate | at least 0 | 19.632 | ns | tt | 19.632 | 19.632 | met | | RTL through the OpenROAD flow |
| flow_hold | worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.1234 | ns | tt | 0.1234 | 0.1234 | met | | RTL through the OpenROAD flow |
| ota1_hold_pm | first OTA differential loop phase margin, hold configuration of phase 1 | at least 45 | 68.693 | deg | ff_hot | 68.693 | 70.705 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_hold_cm_pm | first OTA common-mode loop phase margin, hold configuration of phase 1 | at least 45 | 69.475 | deg | tt | 69.475 | 70.434 | met on the schematic | | ota1 and int1_sc extracted |
| ota2_hold_pm | second OTA differential loop phase margin, hold configuration of phase 1 | at least 45 | 92.912 | deg | ff_hot | 92.912 | 104.21 | met on the schematic | | schematic |
| ota2_hold_cm_pm | second OTA common-mode loop phase margin, hold configuration of phase 1 | at least 45 | 96.121 | deg | ff_hot | 96.121 | 116.44 | met on the schematic | | schematic |
| trim_step | trim at the input per code, positive when a higher code adds a positive input | at least 0.45, at most 0.55 | 0.48694 | mV | ss_cold | 0.48694 | 0.4891 | met on the schematic | | ota1 and int1_sc extracted |
| trim_weights | largest error of a single bit's weight against its binary value, both signs, in steps | at most 0.25 | 0.12877 |  | ff_hot | 0.018431 | 0.12877 | met on the schematic | | ota1 and int1_sc extracted |
| trim_step_samples | trim at the input per code on every mismatch sample, from the trim deck that the cal bench runs | at least 0.45, at most 0.55 | 0.48483 | mV | ss_cold sample 13 | 0.48483 | 0.49636 | met on the schematic | | ota1 and int1_sc extracted |
| trim_weights_samples | largest bit weight error on every mismatch sample, in steps, from the trim deck that the cal bench runs | at most 0.25 | 0.22902 |  | ff_hot sample 10 | 0.009608 | 0.22902 | met on the schematic | | ota1 and int1_sc extracted |
| trim_vcmi_shift | shift of the first OTA's input common mode from code 32 to code 0 | at most 5 | 0.0565 | mV | ff_hot | 0 | 0.0565 | met on the schematic | | ota1 and int1_sc extracted |
| settle_sample | input sampling error on Cs1 at the end of phase 1, worst over 0.35 to 0.85 V a side after both DAC levels (17 bits) | at most 0.00076 | 0.00023096 | % | ff_hot | 3.4745e-05 | 0.00023096 | met on the schematic | | ota1 and int1_sc extracted |
| settle_cal_sample | sampling error of the CAL short to VCM on Cs1 at the end of phase 1, after both DAC levels (17 bits) | at most 0.00076 | 2.2786e-05 | % | ff_hot | 6.6203e-06 | 2.2786e-05 | met on the schematic | | ota1 and int1_sc extracted |
| settle2_sample | sampling error of x1 on Cs2 at the end of phase 1, worst over 0.45 to 0.75 V a side | at most 0.00076 | 0.00024993 | % | ff_hot | 6.151e-06 | 0.00024993 | met on the schematic | | schematic |
| bias_ib1 | IB1 at the end of both supply ramps, live state 10 uA within 50 % | at least 5, at most 15 | 14.064 | uA | ff_hot | 6.2301 | 14.064 | met on the schematic | | schematic |
| bias_ib2 | IB2 at the end of both supply ramps, live state 5 uA within 50 % | at least 2.5, at most 7.5 | 7.0352 | uA | ff_hot | 3.1168 | 7.0352 | met on the schematic | | schematic |
| clkgen_gap | non-overlap gap of both phase edges | at least 10, at most 60 | 16.11 | ns | ff_hot | 16.11 | 29.607 | met on the schematic | | schematic |
| clkgen_lead | early phases fall before their phase | at least 4 | 6.3163 | ns | ff_hot | 6.3163 | 11.905 | met on the schematic | | schematic |
| comparator_decide | comparator decision for 1 mV, before the summer reset in phase 2 | at most 20 | 9.97 | ns | ss_cold | 2.5 | 9.97 | met on the schematic | | schematic |
| comparator_wrong | wrong decisions at +1 mV and -1 mV | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | | schematic |
| ladder_vtap | trim tap VTP - VTN | at least 44.5, at most 45.5 | 44.955 | mV | ss_cold | 44.955 | 45.027 | met on the schematic | | schematic |
| settle2_error | second integrator output error at the end of phase 2, largest step | at most 0.5 | 0.0015097 | % | ff_hot | 0 | 0.0015097 | met on the schematic | | schematic |
| settle2_w_x1 | summer weight of x1 against u, 2/a1 = 8 within 5 % | at least 7.6, at most 8.4 | 8 |  | tt | 8 | 8 | met on the schematic | | schematic |
| settle2_w_x2 | summer weight of x2 against u, 1/(a1 a2) = 16 within 5 % | at least 15.2, at most 16.8 | 16 |  | tt | 16 | 16 | met on the schematic | | schematic |
| comparator_toggles | D transitions at alternating +-1 mV; any other count is a flip while holding | at least 6, at most 6 | 6 |  | tt | 6 | 6 | met on the schematic | | schematic |
| clkgen_phc | PHC rises after PH1E falls and early in the gap | at least 0, at most 10 | 5.9684 | ns | ss_cold | 5.262 | 5.9684 | met on the schematic | | schematic |
| ota1_out_cm | first OTA output common mode against VCM with CMC at its settled level | at least -25, at most 25 | 16.863 | mV | ss_cold | -6.7793 | 16.863 | met on the schematic | | ota1 and int1_sc extracted |
| settle_vcmi_dev | peak excursion of the first OTA input common mode in phase 2, worst step | at most 80 | 60.241 | mV | ss_cold | 11.123 | 60.241 | met on the schematic | | ota1 and int1_sc extracted |
| trim_vcmi | first OTA input common mode with the trim array connected | at least 380, at most 420 | 401.27 | mV | ff_hot | 400.6 | 401.27 | met on the schematic | | ota1 and int1_sc extracted |
| offset_span | first integrator offset before calibration, as the input that cancels it, within the trim span | at least -16, at most 15.5 | 0.44217 | mV | ss_cold sample 19 | -0.44633 | 0.44217 | met on the schematic | | ota1 and int1_sc extracted |
| offset_sigma | spread of the first integrator offset before calibration | at most 3 | 0.20934 | mV | ss_cold, sigma of 20 samples | 0.18982 | 0.20934 | met on the schematic | | ota1 and int1_sc extracted |
| offset_known | offset bench reading of a known 4 mV input applied after CAL | at least 3.8, at most 4.2 | 3.9431 | mV | ff_hot | 3.9431 | 3.9861 | met on the schematic | | ota1 and int1_sc extracted |
| offset_a1 | first integrator gain a1 from the DAC steps, Cs1/Ci1 = 1/4 within 10 % | at least 0.225, at most 0.275 | 0.25123 |  | tt | 0.25117 | 0.25123 | met on the schematic | | ota1 and int1_sc extracted |
| ota1_swing_gain | first OTA incremental DC gain at +-200 mV a side, at least 10 % above the model's largest x1 | at least 60 | 66.374 | dB | ss_cold | 66.374 | 69.166 | met on the schematic | | ota1 and int1_sc extracted |
| ota2_swing_gain | second OTA incremental DC gain at +-200 mV a side, at least 10 % above the model's largest x2 | at least 40 | 44.956 | dB | ff_hot | 44.956 | 52.227 | met on the schematic | | schematic |
| x1_peak | largest x1 a side in the model over eight tones from -6 to -0.5 dBFS, 10 % below the swing of ota1_swing_gain | at most 181 | 162.09 | mV | ff_hot | 154.91 | 162.09 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| x2_peak | largest x2 a side in the model over eight tones from -6 to -1 dBFS, 10 % below the swing of ota2_swing_gain | at most 181 | 168.75 | mV | ss_cold | 150.26 | 168.75 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| recovery_cycles | cycles after 2,000 cycles at +0.6 V until x1 and x2 stay inside their -6 dBFS peaks; model with swing limits | at most 128 | 17 |  | tt | 17 | 17 | met on the schematic | | model, blocks with ota1 and int1_sc extracted |
| comparator_hysteresis | signed hysteresis of the comparator on a slow ramp up and down, rising minus falling threshold | at least -0.25, at most 0.25 | 0.046555 | mV | ss_cold | 0.030608 | 0.046555 | met on the schematic | | schematic |
| dec_bench | sdm_dec against its reference at every rate: words wrong, missing or extra, DRDY off its edge or longer than one cycle, DOUT changed without DRDY | at most 0 | 0 |  | tt | 0 | 0 | met | | RTL in Icarus |
| dec_cases | cases of the sdm_dec bench with words compared, at the rate with the fewest | at least 8 | 8 |  | tt | 8 | 8 | met | | RTL in Icarus |
| dec_transistor | sdm_dec words at R = 64 on the bits of the whole circuit on transistors, against the Python reference | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | | RTL in Icarus on the transistor bits, blocks with ota1 and int1_sc extracted |
| dec_transistor_words | words of sdm_dec from the 512 transistor bits at R = 64, the first three withheld | at least 5 | 5 |  | tt | 5 | 5 | met on the schematic | | RTL in Icarus on the transistor bits, blocks with ota1 and int1_sc extracted |

<!-- results end -->

The run took 67.8 minutes on a quiet machine, and both configurations ended SIGNOFF PASS. All five planted faults were caught: the trim polarity slip (trim_step), Ci1 drawn at half size (offset_a1), the threshold compared the wrong way in sdm_cal (logic_bench), the registers of sdm_dec one bit too narrow (dec_bench) and, in the configuration of the drawn cells, a Cs1 unit wired to the other side's summing node (LVS). The stretch row sndr_stretch is missed at every corner (80.14 to 81.47 dB against 84). The whole run took longer than the 30 minutes that CI aims at (design notes, section 3).

### 6.1 Whole circuit

The whole circuit runs once a corner in the same CI run, one thread a run. The agree bench simulates mod_dc.sp first and leaves its bits and its supply charge probe in its run folder. The mod_dc bench judges the bits of that run at its corner and the supply bench the charge at tt, so the four whole-circuit runs are the agree bench's three and the hand-over run. The agree bench then simulates its blocks and compares the ones-density with the model's over the same cycles. The table below gives the figures with the stops met on the way and the CPU time that ngspice reported over every attempt.

| row | figure | corner | run | stops | CPU s | s a cycle |
|---|---|---|---|---|---|---|
| function, agreement | 0.000 % (density 0.625000, model 0.625) | tt | agree, 528 cycles | 5 | 2013 | 3.81 |
| function, agreement | 0.000 % (density 0.625000, model 0.625) | ss_cold | agree, 528 cycles | 0 | 1617 | 3.06 |
| function, agreement | 0.000 % (density 0.625000, model 0.625) | ff_hot | agree, 528 cycles | 0 | 1688 | 3.20 |
| handover | 0.000 % (density 0.375000; 0.500000 in the last 8 cycles of CAL) | tt | handover, 616 cycles | 0 | 2299 | 3.73 |
| supply | 125.7 µA over cycles 16 to 79 | tt | charge probe of the agree run at tt | 5 | | |

### 6.2 SNDR

The model bench simulates every parameter of the loop at the corner (ota1 and ota2 AC, the settle, comparator_offset and trim decks, the noise estimate and the netlist's capacitors) and then runs the spectrum of section 8. The table below gives its figures from the CI run of section 6. The noise terms are the in-band input-referred estimate at the corner's own temperature, and the judged sndr_db is the lowest of the 16 records.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| white noise, code 32 and full trim (µVrms) | 8.70 and 9.33 | 7.36 and 8.01 | 9.96 and 10.70 |
| flicker noise, code 32 and full trim (µVrms) | 2.90 and 3.32 | 2.77 and 3.24 | 3.03 and 3.46 |
| a1 (trim deck) | 0.2512 | 0.2512 | 0.2512 |
| slew rate of x1 (V/µs, settle deck) | 2.28 | 1.30 | 3.60 |
| comparator offset and hysteresis (mV) | −0.00003 and 0.037 | +0.00005 and 0.037 | +0.00005 and 0.037 |
| SNDR, seed 1, code 32 and full trim (dB) | 83.21 and 81.93 | 83.18 and 82.81 | 81.71 and 81.63 |
| SNDR, mean of 8 seeds, code 32 and full trim (dB) | 81.99 and 81.96 | 82.72 and 82.41 | 81.44 and 81.00 |
| sndr_db, lowest record (dB) | 80.71 | 81.47 | 80.14 |
| x1 and x2 at −6 dBFS and 523 Hz, a side (mV) | 115 and 49 | 112 and 49 | 112 and 50 |
| largest x1 (to −0.5 dBFS) and x2 (to −1 dBFS) over eight tones, a side (mV) | 157 and 150 | 155 and 169 | 162 and 153 |

The margin to 80 dB is small. The ideal single-bit loop alone reaches 82.9 dB in one record, because its quantization error is larger than a linear quantizer's and its third harmonic lies at −87.7 dBc, so the circuit noise of 8 to 11 µVrms leaves 1 to 3 dB. With a1 = a2 = 1/4 the largest integrator peaks over eight tones stay below 181 mV a side, and the swing benches hold ota1 at 66 dB or more and ota2 at 44 dB or more at ±200 mV a side (rows ota1_swing_gain and ota2_swing_gain). The model now carries each integrator's gain against swing, its swing limits and the input sampling error (section 8). With them the lowest record at ff_hot is 80.14 dB, against 80.45 dB without them in the run on commit e4e5d68, and the model recovers from 2,000 cycles at +0.6 V differential in 17 cycles at every corner (row recovery_cycles).

### 6.3 Offset and calibration

The cal bench runs the trim deck on int1 (with ota1 and int1_sc extracted) for each of 20 fixed-seed mismatch samples at each corner, and takes from it the front-end offset, a1 and the twelve bit weights. The model then runs the search of section 4.3 in CAL on that offset with those weights, 16,384 cycles a step. The offset is given as the input that cancels it. The table below gives the figures of the CI run of section 6.

| corner | offset before, least to greatest (mV) | mean and sigma (mV) | final codes | worst residual (mV) | trim step (mV) | worst weight error (steps) |
|---|---|---|---|---|---|---|
| tt | −0.378 to +0.392 | −0.010 and 0.191 | 31, 32, 33 | 0.241 | 0.4862 to 0.4950 | 0.119 |
| ss_cold | −0.433 to +0.442 | −0.015 and 0.209 | 31, 32, 33 | 0.243 | 0.4848 to 0.4943 | 0.192 |
| ff_hot | −0.446 to +0.295 | −0.071 and 0.190 | 31, 32, 33 | 0.262 | 0.4872 to 0.4964 | 0.229 |

The offset bench reads a known 4 mV input after CAL is released (3.943 to 3.986 mV over the corners) and a1 from the DAC steps (0.2512 at every corner). The worst bit weight error is 0.229 step at ff_hot, within the project row's 0.25 step, since the units of bit 4 join at code 32 (section 4.2). The offsets include the share of the OTA offset that those 16 joined units carry, so their spread is wider than before that change (sigma 0.16 to 0.17 mV).

### 6.4 Logic

The logic bench (cocotb on Icarus) runs 18 calibrations of sdm_cal with D from the model, 7 at the product count of 16,384 cycles a step and 11 at 4,096 with the margin scaled to keep the threshold at +0.244 mV. It compares every output at every CLKD edge with the cycle reference and every final code with the step-by-step search, and counted no mismatch. The cases hold R2's boundaries, counts exactly at the threshold, the ends of the span and beyond, one bit weight 10 % off for each sign, RSTN asserted during the search, and random or stuck bits while RSTN is held low.

The same bench runs sdm_dec in eight cases at each of the eight rates: a −6 dBFS tone at an eighth of the output rate and a DC input, both from the model's bitstream, all ones, all zeros, alternating bits, RATE changed mid-stream, RSTN pulsed mid-stream, and READY falling and rising. It compares every word and the edge of every DRDY with the cycle model of the decimator (jerkfree/decimator.py), whose words in turn match the plain sinc3 of the same streams. In the CI run of section 6 it compared 866 words with no failure (rows dec_bench and dec_cases), and took 197 s. The Icarus reset tests of sdm_cal and sdm_dec found no unknown output bit in 7,690 checks. With the registers of sdm_dec planted one bit too narrow for R = 4096 (37 bits) the bench fails.

The digital block sdm_logic went through the PDK's stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners with a 5 % derate, with the results below (flow bench of the CI run of section 6).

| item | slow | fast |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack (ns) | 19.63 | 19.85 |
| worst hold slack (ns) | 0.291 | 0.123 |

The worst setup path is the 20 ns bound on RSTN into the synchroniser, and D and the outputs keep 834 ns or more. The block has 5,310 cells with 69,945 µm² of cells at 35.5 % of the core.

In CI the agree bench passes the bits of its whole-circuit run (+1/4 full scale, from cycle 16, 512 bits) to sdm_dec in Icarus at R = 64, and the five words that follow the three withheld ones are held bit for bit against the Python reference at every corner (rows dec_transistor and dec_transistor_words). In the CI run of section 6 all fifteen words matched, and they lie just above the 2^21 = 2,097,152 of an exact quarter of full scale, as the table below gives.

| corner | words of sdm_dec at R = 64 | input (mV) |
|---|---|---|
| tt | 2,098,560, 2,097,664, 2,098,048, 2,098,752, 2,097,600 | +125.03 to +125.10 |
| ss_cold | 2,098,304, 2,097,984, 2,098,816, 2,097,408, 2,098,624 | +125.02 to +125.10 |
| ff_hot | 2,097,920, 2,098,944, 2,097,216, 2,099,008, 2,098,368 | +125.00 to +125.11 |

`make cosim` ran the whole circuit on transistors (schematic, tt) with sdm_logic in Icarus through d_cosim, the search shortened to steps of 36 cycles and sdm_dec at R = 64. It ran 756 cycles with no stop, and the outputs of sdm_cal matched the cycle reference in every cycle. A count of 32 cycles cannot resolve the offset, so the search climbed to code 61, which adds +14.5 mV at the input. Over the 512 cycles from 8 cycles after READY the ones-density was 0.3887 against the 0.3895 that −0.125 V plus that trim gives, an error of 0.08 % (1.37 % against the untrimmed 0.375). The five words of sdm_dec read −110.57 to −110.60 mV and matched the cycle model bit for bit. doc/cosim.md holds the record.

### 6.5 Words against output rate

The table below gives the words of sdm_dec at each rate from the behavioural model, with the full-trim parameters of the model bench at ff_hot (the corner of the lowest SNDR) in the CI run of section 6. It was made by `make rates` (python3 -m jerkfree.rates, seed 1, 122 s of CPU). Each rate runs two records of 128 valid words after 1,024 lead cycles, with the trim code that the search found on the same model (code 1, which leaves a residual offset of 288 to 290 µV). The SNR is taken at −6 dBFS from a least-squares fit of a coherent tone and its second and third harmonics. The noise is the rms of the words about their mean with the inputs shorted after calibration, given at the input and as effective resolution log2(1 V/rms) and noise-free resolution log2(1 V/(6.6·rms)). The flicker is made over each whole record and reaches down to the frequency given. With 128 words each figure scatters by about ±0.5 dB.

| R | output rate | −3 dB (Hz) | SNR at −6 dBFS (dB) | noise (µVrms) | noise (LSB) | effective (bit) | noise-free (bit) | record (samples) | flicker from (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| 64 | 8 kS/s | 2092 | 73.8 | 24.96 | 418.7 | 15.29 | 12.57 | 9,408 | 3.91 |
| 128 | 4 kS/s | 1046 | 85.0 | 9.40 | 157.8 | 16.70 | 13.98 | 17,792 | 3.91 |
| 256 | 2 kS/s | 523 | 89.1 | 6.03 | 101.1 | 17.34 | 14.62 | 34,560 | 3.91 |
| 512 | 1 kS/s | 261.5 | 92.3 | 4.23 | 71.0 | 17.85 | 15.13 | 68,096 | 3.91 |
| 1024 | 500 S/s | 130.8 | 93.5 | 3.57 | 59.9 | 18.10 | 15.37 | 135,168 | 3.79 |
| 2048 | 250 S/s | 65.4 | 95.9 | 2.69 | 45.1 | 18.50 | 15.78 | 269,312 | 1.90 |
| 4096 | 125 S/s | 32.7 | 96.3 | 2.58 | 43.2 | 18.57 | 15.84 | 537,600 | 0.95 |
| 51,200 | 10 S/s | 2.6 | 94.8 | 3.04 | 48.7 | 18.33 | 15.60 | 6,708,224 | 0.076 |

At 8 kS/s the band reaches 4 kHz, above the modulator's 2 kHz, where the shaped quantization noise rises, so that rate suits only fast, coarse readings. From 125 S/s down the flicker of the first integrator sets the noise, and 10 S/s is chosen for its rejection of 50 and 60 Hz rather than for lower noise. At 10 S/s the word carries the gain of 0.954, so its noise in LSB is 0.954 times the figure at the input.

## 7 Curves

The curves below come from the model bench at ff_hot, the corner of the lowest SNDR, in the CI run of section 6, drawn by `make plots` (python3 -m jerkfree.plots). The spectrum is the full-trim record of seed 1, at −6 dBFS with 65,536 samples and a Blackman-Harris window. The SNDR against input level is the model at code 32 with the same parameters, swing limits, gain compression and input sampling error included, one record a level from −100 to 0 dBFS.

![output spectrum at -6 dBFS](spectrum.png)

![SNDR against input level](sndr_levels.png)

The noise estimate below is the input-referred density of the charge that leaves the first summing nodes in phase 2 (.noise of int1 with its trim, summer and ladder, extracted ota1 and int1_sc, 85 C), before sampling folds it into the band.

![noise estimate against frequency](noise.png)

The settling curve is the settle deck's largest step (DAC and input together) in the last phase 2, with ota1 and int1_sc extracted. Its error at the end of the phase is 0.0115 % against 0.1 %.

![int1 settling](settling.png)

The calibration trace is the model's search on a front-end offset of +5.3 mV with the weights that the trim deck measured at ff_hot. The bars give N1 − 8192 for each trial, green where the bit was kept.

![calibration trace](calibration.png)

The figure below shows the hand-over bench at tt (ota1 and int1_sc extracted, 616 cycles, from the CI run of section 6): int1's differential output sampled in each phase 2, and the running ones-density from the start of the measured window, which settles at 0.375 for −1/4 full scale. It is written by `python3 -m jerkfree.demo` from the bench's cycle file, as `make handover` does.

![hand-over run at tt](handover.png)

## 8 Behavioural model

The model (jerkfree/model.py) steps the loop once a clock period. In phase 1 the summer forms y = (Cu·u + C1·x1 + C2·x2)/Ctot and the comparator decides, and v is +0.5 V when y lies above the comparator threshold and −0.5 V otherwise. In phase 2 both integrators take their charge.

```
x1[n+1] = p1·x1[n] + a1·(u1[n] − v[n])
x2[n+1] = p2·x2[n] + a2·x1[n]
u1      = u + n − offset + t(c)        (u replaced by 0 in CAL)
```

With Cu : C1 : C2 = 1 : 8 : 16 and a1 = a2 = 1/4 the sum is proportional to u + (2/a1)·x1 + (1/(a1·a2))·x2, which gives NTF = (1 − z⁻¹)² and a ones-density of 0.5 + u/(1 V). RSTI holds both states at zero. The error mechanisms and the sources of their parameters are listed below. Every parameter is simulated by the model bench at the corner being judged, through the same netlist as the other benches.

| mechanism | model | parameter source | reference |
|---|---|---|---|
| finite OTA DC gain | leaky integrator, p = (1 + (1 + Cp/Ci)/A)/(1 + (1 + (Cs + Cp)/Ci)/A), gain Cs/Ci over the same denominator | ota1 and ota2 decks (dc_gain_db), netlist capacitors | SIMSIDES User Guide, section 2.3.1 |
| settling and slew | a step Δ settles with τ = 1/(2π·fc) in 949.5 ns, and slews for \|Δ\|/SR − τ first when \|Δ\| > SR·τ; fc follows the feedback factor Ci1/(Ci1 + Cs1 + Cp1 + Ct) | ota1 and ota2 decks (ugf_mhz), settle deck (slew_v_per_us) | SIMSIDES User Guide, section 2.3.1 |
| capacitor ratios | a1 measured; a2 = Cs2/Ci2 with its gain error; summer weights from the capacitors on the summer top plate | trim deck (a1), netlist capacitors at the corner temperature | SIMSIDES User Guide, section 2.3.1 |
| sampled and OTA noise | white, σ = n_white·√OSR a sample; flicker as seeded 1/f noise whose 1 Hz to 2 kHz integral is n_flicker², in blocks of 131,072 samples or over the whole run when it is longer, down to 1/(its length) | noise estimate of the noise bench (code 32 or full trim) | SIMSIDES User Guide, section 2.3.1 |
| comparator offset and hysteresis | threshold at the comparator input, moved by half the hysteresis toward the last decision, which a negative hysteresis moves away from it | comparator_offset deck | SIMSIDES User Guide, section 2.6 |
| front-end offset and trim | −offset + t(c) at the first integrator input, t(c) from the measured weight of each bit and sign | trim deck (offset_mv, w0p_mv to w5n_mv) | section 4.2 |
| gain against swing | the leak of each integrator uses the OTA's incremental gain at its present output a side, the lower of the two polarities, interpolated in the swing table; for int1 only the change from zero swing is applied, since a1 holds the rest | swing1 and swing2 decks (gain against swing a side) | SIMSIDES User Guide, section 2.3.1, Table 2.2 |
| output swing limit | each state is clipped to the swing a side where the OTA's gain first falls below 20 dB, or to the end of the swing table | swing1 and swing2 decks | SIMSIDES User Guide, section 2.3.1, Table 2.3 |
| input sampling error | the sampled input falls short by the settle deck's largest sampling error at that input level (after either DAC level), not in CAL | settle deck (sampling error from 0.35 to 0.85 V a side) | SIMSIDES User Guide, section 2.3.1, Table 2.2 |

For int1 the measured a1 already holds the gain error of finite gain, so only its pole comes from the formula. The second integrator settles linearly, because its slew is not measured. The swing decks sweep to ±250 mV a side for ota1 and ±350 mV for ota2, and both OTAs keep more than 20 dB there, so the limits sit at the ends of the tables and are lower than the OTAs' true limits. Capacitor voltage coefficients and clock jitter are not modelled.

The model bench also runs one noisy record of each of eight tones (131 Hz to 1.9 kHz) at levels from −6 to −0.5 dBFS and prints the largest x1 a side up to −0.5 dBFS and the largest x2 a side up to −1 dBFS (rows x1_peak and x2_peak), which the swing benches hold against the OTAs' gain at ±200 mV a side.

The model bench runs the spectrum at −6 dBFS (0.25 V differential at 523 Hz, coherent) over 65,536 samples with a Blackman-Harris window, at code 32 and at full trim (a part whose offset takes the whole trim, with the noise of the full-trim case). One record scatters by about 1 dB with its noise seed, so each case is run with 8 seeds and the judged figure sndr_db is the lowest of the 16 records.

At code 32 the model bench also prints one record at each level from −60 to 0 dBFS, and runs an overload: 2,000 cycles at +0.6 V differential, then the −6 dBFS tone. recovery_cycles counts the cycles after the overload until x1 and x2 stay inside the largest −6 dBFS peaks of the eight seed records widened by 10 %, and a project row holds it at 128 cycles or fewer, one output word at R = 128. Without the swing limits the integrators of the model diverge above full scale and never recover.

## 9 Verification of the logic

Every output of sdm_cal is compared with its cycle reference (jerkfree/calibration.py), which also serves the model's search in the cal bench, so the logic and the judged calibration run the same rule. The Icarus reset test checks three start-ups (RSTN low from time zero, unknown, or high before it is asserted) with D unknown or random. sdm_dec is compared word by word and edge by edge with the cycle model of the decimator, which is checked against a plain sinc3 of the same streams, and the reference's own tests hold exact words for DC inputs, full scale at every rate and the withheld words after a change of RATE. The reset test of sdm_dec checks the same three start-ups for unknown DOUT and DRDY bits. The flow bench runs the stock OpenROAD flow on sdm_logic from one script, times the final database one corner at a time with its own Liberty and OpenRCX wire parasitics scaled by 1.11 (slow) and 0.89 (fast), and reads the detailed router's last violation count.

## 10 Drawn core

The first integrator's cells ota1 and int1_sc are drawn by one Magic script (layout/int1.tcl) from the PDK's device generators, with every placement and wire written out. The matching choices are listed in the table below.

| part | arrangement |
|---|---|
| Cs1 and Ci1 | one unit of 0.625 pF (20.36 µm square), Cs1 4 units and Ci1 16 units a side in an 8 × 5 core, Cs1 in the middle row (CP CN CN CP CN CP CP CN) and Ci1 in a P/N checkerboard above and below it, so that the four groups share the array's centre, a ring of 30 dummy units with both plates on VSS |
| P and N wiring | every P net's track, spine and tab mirrors its N net's, with equal track lengths between VSS tracks and each side's switches in a row of their own, so that no mirrored pair of wire capacitances differs by more than 1 fF |
| input pair XM1 and XM2 | split into quarters, A B B A over B A A B, in two wells on TAIL |
| fold sinks XM10 and XM11 | halved and crossed, A B over B A |
| mirror and cascode pairs | side by side in the same orientation |

signoff/int1.toml signs off the two cells on their own. Both have no violation in the PDK's KLayout deck and match their schematics in LVS, and the first OTA's DC gain is judged on Magic's extraction at every corner. The figure below shows ota1 (left, 45,354 µm²) and int1_sc (right, 59,480 µm²), with the areas from signoff's LVS of the CI run of section 6, plotted by layout/plot.py.

![drawn ota1 and int1_sc](int1_layout.png)
