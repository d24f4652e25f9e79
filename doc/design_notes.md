# jerkfree_sigmadelta design notes

Each entry is a failure met while the modulator was built (transistors, drawn core, model and logic), with its cause and its fix. Figures are from ngspice runs at the corner named, of the schematic unless the entry says that the drawn cells were extracted.

## 1 Whole circuit

1. **RSTI dragged the ladder.** In the first assembly the operating point put VCM at 0.755 V instead of 0.600 V. RSTI ties both OTA outputs to VCM through switches, and at the operating point the SC common-mode feedback has no DC path, so CMC floated near 0.2 V and each OTA pushed its surplus current into the ladder (about 12 kΩ at the VCM tap). RSTI now also ties CMC to CMB in both integrators, which holds each OTA at its replica bias during reset and gives the operating point a defined CMC. The shift fell to 68 mV during reset and vanishes once RSTI is released.
2. **Nodes held by capacitors alone.** Idle trim plates, the summer top plate and the sampling plates in the gaps are held only by capacitors and open switches. Every whole-circuit deck sets `.option rshunt=1e12` (1 pA at 1 V), which is below the junction leakage of the switches and moves an idle 27.8 fF plate by less than 40 mV in a millisecond.
3. **Ladder nodes on resistor bodies alone.** The first ladder string had 22 unit rppd devices, and a whole-circuit operating point without rshunt warned of a singular matrix at a node between them, which only the resistor models' own small capacitances held. Each segment is now one rppd of the summed length (R(l) = 256.9 Ω/µm·l + 70 Ω, fitted at the typical corner), with the two matched units kept for VTP–VCM–VTN. The taps are unchanged (VTP − VTN 44.98 mV at tt, bench ladder) and 17 devices fewer are simulated. The warning was not seen again in runs with rshunt, with either ladder.
4. **Timestep too small at phase edges.** Plain whole-circuit runs stopped with 'timestep too small' at a phase edge every few tens of cycles, at a new cycle each time a setting changed. Ideal phases, the clock generator alone, an ideal ladder and references, KLU, reltol 1e-4, tmax 5 and 10 ns and backward Euler all moved the stop without removing it. The stop comes where the step has grown to a few ns just as an internal edge arrives (a delayed clock phase 25 to 39 ns after CLK rises, the comparator decision 3 to 8 ns after CLK falls), and the OSDI devices have no predictor, so each retry starts from a diverged iterate.
   The fix is eight breakpoint sources in benches/sdm_fixture.spice, PULSE sources that drive 1 MΩ and nothing else and put corners 2 to 56 ns after both clock edges, with `.option itl4=1000`. Without them a 32-cycle run at tt stopped at cycle 12.5. With them, and tmax 20 ns, 544 cycles at tt finished with no stop and a ones-density of exactly 0.625. At ss_cold and ff_hot the same runs still stopped once, at cycles 181 and 232, and the 656-cycle hand-over run at tt stopped at cycle 602.
5. **The segment driver ran every segment twice.** Its decks held .meas lines and a .control block with `run`, so `ngspice -b` simulated each segment again, and the CPU figures of the first design notes were 2 to 3 times too high. The segments are gone. `python3 -m jerkfree.wholerun` runs each whole-circuit deck in one analysis with every node saved on a quarter-period grid (`.option interp`). When ngspice stops, the run goes on from the last mid-phase-2 state (.ic on every node, PWL sources and the clock shifted) with a smaller tmax for 16 cycles and then with the plain setting again. The stops are counted and printed as `stops`, and every attempt is counted in `cpu_s_per_cycle`. A 40-cycle run at tt without breakpoints, which stopped at cycle 12.5 and went on from cycle 11.75, gave a ones-density of 0.625 over cycles 8 to 40.
6. **Supply charge.** A segment boundary once cut a cycle's supply charge in two. The supply bench now integrates the VSUP current on a charge probe beside the bench supply (a CCCS into 1 µF that starts at 1 V, so its own charge never sets the time step), and the mean current is the probe's rise over whole cycles.
7. **A printed stop voided a run.** The first driver's note on a stop quoted ngspice's own words ('Timestep too small'), and signoff took the bench's output as a failed simulation, so the ss_cold run of mod_dc gave no figure although it finished at 0.625. The note now gives the time and the restart point only, and ngspice's words stay in the run's log.

## 2 Blocks

### 2.1 ota1, int1_sc and trim

1. Plain NMOS fold sinks held the DC gain of ota1 to 48 to 58 dB, because the intrinsic gain of an sg13_lv NMOS is only 20 to 30. The sinks are now cascoded long devices (4 µm), which gives 67.7 to 73.5 dB over the corners (bench ota1).
2. The PMOS cascode bias sat at 0.1 V and left the cascodes in triode (48.7 dB). An rppd drop below the PMOS diode now sets VCP.
3. CMB missed the CMC level that balances the currents by 15 to 23 mV, because the bias mirrors ran at other drain voltages than the OTA. The bias diode is cascoded and the VCP mirror narrowed, which leaves 6 mV (8 mV at ss_cold).
4. A cascode on the VCP mirror made a stable zero-current state, and at ss_cold settle failed at 3.2 %. That cascode was removed.
5. The reset switches were too weak against the OTA output current and left x1 at −0.11 V at ss_cold. They were widened (SUM 2 µm, output gates 4/8 µm).
6. The operating point failed wherever a cap_cmim plate had no DC path, because the kit's 55 mΩ series resistor forms a floating island. Cc has its top plate on the output, idle trim top plates are held at VCMI, and the transient benches start in phase 1.
7. The first trim reference was spoiled by the common-mode feedback still settling after reset (45 mV, then 4.6 mV of input common-mode shift). The trim bench waits 8 idle cycles and takes the mean of the first and last code-32 states.
8. The first noise estimate integrated the summing-node voltage above 10 kHz. Its tail above 100 MHz never settles, and it left out the charge of the active trim units and the ladder's own noise. The estimate now takes the charge that leaves the summing nodes at the end of phase 2 (Cs1, the active trim units and the top-plate wires) over Cs1, swept to 10 GHz. Flicker is read from the same spectrum, so it carries 1 + Ct/Cs1 (1.352 simulated against 1.356). On the first-cut ota1 it gave 15.04 µV at code 32 and 19.29 µV at full trim (tt, 85 C, bench noise).
9. With the corrected estimate the noise missed at every code, and the input pair gave 76 % of the flicker. Eight attempts are summarised below (full trim, 85 C, schematic, bench noise). The pair is now 1440/1.6 µm, and the PMOS sources and NMOS sinks are four times longer at half the W/L, so their flicker and gm add little. Two thirds of the remaining sampled term is the switches' phase-2 kT/C of Cs1, which no OTA change removes, so with the phase-1 kT/C it sets a floor near 10.7 µV.

   | attempt | change | noise at full trim |
   |---|---|---|
   | A | pair 480/1.6 µm, fold devices at twice L | 12.11 µV at tt, missed |
   | B | pair 480/3.2 µm, fold devices at twice W and L of 8 and 16 µm | 11.89 µV at ff_hot |
   | C | A's pair with B's fold devices | 11.77 µV at tt |
   | D | pair 960/1.6 µm | 11.51 µV at ff_hot |
   | E | B with a 25 % larger tail | 11.80 µV at ff_hot, output common mode 41 mV off, dropped |
   | G | pair 1920/0.8 µm | 11.37 µV at ff_hot |
   | F | pair 1440/1.6 µm with B's fold devices | 11.23 µV at ff_hot, trim rows missed (item 10) |
   | H | F with the CMC devices at 24/8 µm | 10.41 to 11.28 µV, every row met |

10. With the CMC devices at the sinks' 16 µm length, trim_vcmi reached 423 mV at ss_cold and trim_vcmi_shift 5.2 mV at ff_hot. About 1540 µm² of gate on CMC, against the 250 fF CMFB capacitors, weakens the switched-capacitor CMFB. XM12 and XM13 are now 24/8 µm (the same ratio to the IB diode), which gives 399.9 to 402.3 mV and a shift of at most 0.78 mV.
11. With mismatch, every TSIGN = 0 weight came out a few percent high and every TSIGN = 1 weight as much low, in proportion to the front-end offset (sample 13 on the first-cut ota1: 0.67 steps on bit 5, bench trim with 20 samples at tt). The top plate of an active trim unit moves from VCMI to the summing node, so it also carries the OTA's own offset, about 0.71 steps on bit 5 for each mV. The trim stays monotonic, with a kink at code 32. The resized ota1 cut the offset sigma from 0.39 to 0.08 mV (0.15 mV at ss_cold, bench offset), and the worst weight error over 20 samples fell to 0.124.
12. After reset the OTA input common mode settles slowly (406.9 mV at cycle 11 and 399.7 mV at cycle 33 at ss_cold on the first-cut ota1), and a shortened trim order put 4.6 mV of that settling into trim_vcmi_shift. Code 0 is now the last state, and both common-mode readings are taken after cycle 33. The trim states start at cycle 5 with reltol 1e-4, which moves the figures by less than 1 µV and cuts a run from 160 s to about 105 s.
13. **NMOS stack of ota1 below saturation.** The NMOS side of ota1 stacks a sink, its cascode and the output cascode below an output at 0.6 V, and the sinks' drain sits at VCS less the Vgs of XM14, with VCS one diode (XM21) below VCN. Read device by device at the operating point of the ota1 deck in the integrating phase, outputs at rest with CMC bisected as the deck does, vds − vdss in mV is as below. The runs were `signoff sim signoff/modulator.toml ota1 --schematic` at each corner on commit 2af1940, then a copy of the deck's control block stopped at its last operating point and printing each device's ids, vds and the PSP vdss, run outside CI. They are on the schematic ota1, whose DC point the joined extraction shares.

   | devices | ss_cold | tt | ff_hot |
   |---|---|---|---|
   | XM10, XM11 sinks (64/16 µm) | −35 | −23 | −7 |
   | XM12, XM13 on CMC (24/8 µm) | −35 | −18 | +2 |
   | XM14, XM15 sink cascodes (32/1 µm) | −2 | −15 | −27 |
   | XM8, XM9 output cascodes (16/2 µm) | +318 | +189 | +51 |
   | XM16 bias diode (32/16 µm) | −27 | −20 | −12 |
   | XM17 bias cascode (9/1 µm) | +156 | +49 | −51 |
   | XM4, XM5 PMOS sources (32/8 µm) | +35 | +56 | +81 |
   | fold nodes FP, FN (V) | 0.20 | 0.28 | 0.38 |
   | ota1_gain, same runs (dB) | 75.4 | 75.0 | 72.5 |

   The sinks, the CMC devices and the sink cascodes run below vdss at every corner, and so does the bias diode that they copy, so the sink current still follows IB. No row fails: the gain rows above hold against 60 dB, and the gain at ±200 mV a side, the noise and the settling hold. Section 9 item 4 gives the reading at swing and a resize that did not help. The fix, a replica cascode bias that tracks threshold and current with wider sinks of lower vdsat, was not made. The logs of these runs carry OSDI debug warnings from r3_cmc that V(i1,c) exceeds vmax on XR1 to XR3 of ota1. The kit leaves vmax at 9.9e9 V, so they come from Newton iterates during the gmin stepping of each operating point, not from the solution.

14. **Fault patch on a commented line.** Adding the reason beside XMP2, XMP5 and XMP6 of trim.spice changed lines that the planted trim polarity fault's patch names or holds as context, so `git apply --check` refused it, and the fault would have failed to build rather than be caught. The patch was made again from the commented file with the same eight tap-select swaps, and every patch in tests/faults/ was checked to apply before the CI run.

### 2.2 ota2, int2_sc and summer

1. NMOS cascodes at 0.5 µm held ota2 to 48 dB through drain-induced barrier lowering. They are now 1 µm with a higher gate bias (about 50 dB).
2. The bias NMOS feeding the PMOS diode ran 24 % high at its 0.8 V drain, which raised every PMOS current. It was narrowed to 3.2 µm.
3. The CMB replica of ota2 missed the needed CMC by 28 to 50 mV. The replica was resized and the CMC pair cut to 2/1 µm, which leaves 2 to 17 mV.
4. Internal nets named inp and inn collided with the ports INP and INN, since SPICE ignores case. They are platep and platen.
5. With Cr at 25 fF the common mode of int2 was still 54 mV off four cycles after RSTI at ss_cold. Cr is 50 fF, half of Cc.
6. Weights sampled right on the PH1E edge caught a charge-injection spike (4.04 and 3.88). The settle2 bench samples them 20 ns before the edge.

### 2.3 bias, ladder, clkgen and comparator

1. The 1 µs ramp of the bias stopped with 'timestep too small' on the NMOS bias line during start-up. 340 fF of cmim on both bias lines cured it.
2. The start-up pull-down of the bias could not beat its pull-up once the core was widened, so start-up stayed on and the core drew 33 µA. The pull-down is now a copy of the core diode. Without the kick device the core sat at 0.2 nA at ss_cold, which shows that start-up is needed.
3. The first comparator's NAND latch loaded the two StrongARM outputs differently in its two states, which gave hysteresis and wrong decisions. The NMOS driven from the StrongARM was moved to the rail.
4. A 4 µm comparator input pair kicked the 540 fF summer plates hard enough to invert 1 mV decisions at ff_hot. The pair is 1 µm.
5. With reltol 1e-3 the solver took steps longer than the regeneration time constant of the 2 fF latch nodes, and 1 mV decisions came out inverted. The StrongARM nodes carry 25 fF of cmim, the tail is weaker, and every internal node is reset while PHC is low.
6. The RC-delayed ramp of the first clock generator crossed a gate threshold inside one 1.5 ns step, and the solver landed the held comparator in its other state. The clock generator is now an open-loop chain of two weak-inverter delay stages, so every internal edge coincides with a phase edge.
7. A long narrow weak NMOS (0.15/15 µm) in a delay stage stopped the transient at its ramp node. It is 0.15/4 µm with a larger cmim.
8. Removing the 25 fF from the StrongARM nodes was tried once breakpoints sat at the decision. With the whole circuit's eight breakpoint sources added to the comparator bench, 1 mV decisions stayed right at tt (2.11 ns) and ss_cold (4.34 ns), but all seven came out inverted at ff_hot, and again with tmax 0.5 ns, so the inversion is no step artefact. The capacitors stay, with the reason beside them. The cause of the inversion was not traced.
9. At the crossings the comparator bench missed at four of six corners (ff_hot_low, ss_hot_high, ss_fastrc_cold and ff_slowrc_hot, doc/crossings.md): decisions inverted or lost, and two runs stopped with a timestep error. Its 20 ns step limit without breakpoints let the solver step past the regeneration, while the whole circuit counted exactly 0.625 at all six. The bench now carries the whole circuit's eight breakpoint sources and itl4 = 1000, and every row is met at the three sign-off corners and the four crossings (2.40 to 11.65 ns, no wrong decision).

## 3 CPU time of the whole-circuit benches

The table gives the CPU time of one thread for runs of the whole modulator, as ngspice's `rusage` reports it. Each was one analysis of the mod_dc circuit with the breakpoint sources, run outside signoff with the kit's corner libraries, at tt unless named. The CPU time of one thread depends on how many runs share the machine, so the number of runs side by side is given.

| run | cycles | side by side | CPU s | Newton iterations | accepted points |
|---|---|---|---|---|---|
| tmax 10 ns | 32 | 3 | 73.5 | 52,201 | 14,085 |
| tmax 10 ns, ss_cold | 32 | 3 | 71.0 | 51,098 | 14,041 |
| tmax 10 ns, ff_hot | 32 | 3 | 69.9 | 50,501 | 13,942 |
| tmax 20 ns | 32 | 7 | 71.9 | 46,924 | 11,322 |
| tmax 40 ns | 32 | 7 | 72.0 | 45,606 | 10,012 |
| four breakpoint sources in place of eight | 32 | 7 | 77.5 | 47,667 | 9,637 |
| itl4 left at its default | 32 | 4 | 76.3 | 46,092 | 11,321 |
| 20 fewer MOS (trim and reset buffers left out) | 32 | 2 | 72.4 | 48,811 | 11,345 |
| the same circuit as built | 32 | 2 | 75.3 | 46,924 | 11,322 |
| tmax 20 ns | 16 | 2 | 35.1 | 23,774 | 5,614 |
| tmax 20 ns | 48 | 2 | 97.9 | 70,171 | 17,029 |
| tmax 20 ns, no stop, density 0.625000 | 544 | 6 | 1342.5 | 805,179 | |

The difference of the 48- and 16-cycle runs gives 1.96 s and about 1450 Newton iterations a cycle in steady state. 88 % of the time is spent loading the 310 PSP devices, about 1.35 ms an iteration with two runs on the machine and 1.67 ms with six. The step control moves the points but not the iterations: a longer tmax or fewer breakpoints take fewer points with more iterations each. abstol 1e-10, vntol 1e-5 and bypass left the iterations within 1 % in 24-cycle runs, and reltol 2e-3 and chgtol 1e-13 stopped at cycle 13. Dropping 20 control-buffer MOS saved 4 % and was not kept, since the buffers are part of the design.

So the budget of 1.6 s a cycle is missed. A 544-cycle run takes about 18 minutes of one thread on a quiet machine, against 15. In CI the whole-circuit runs share the machine with each other and with the block benches, and a cycle cost 2.33 to 2.46 s in one clean-clone run and 2.79 to 2.98 s in the next, on the same code. mod_dc then took 21 to 27 minutes and the 656-cycle hand-over run 26 to 31, against 20, and the whole CI run 31 and 35 minutes, against 30. The budget stays in signoff/pending with these figures. The datasheet gives the figures of the last CI run.

The trim bench runs with tmax 5 ns in place of 2 ns, because the planted fault reruns it at every corner after all other benches. At tt its figures moved by less than 0.001 step (weight error 0.0208 against 0.0205) and it took 190 s in place of 244 s.

The hand-over deck now holds 8 cycles of RSTI and search steps of 4 cycles (616 cycles in all), and mod_dc starts counting after 16 cycles (528 in all), which saves 40 and 16 cycles. One hand-over run at tt outside CI, with other runs on the machine, took 2.84 s a cycle and 29 minutes. In the last clean-clone CI run, with ota1 and int1_sc extracted, a cycle cost 2.55 to 2.93 s. mod_dc took 23 to 26 minutes of CPU, the hand-over run 28, and the whole CI run 34 minutes, so the CPU budget and the 30 minutes that CI aims at are still missed. The run printed 192 minutes of user time over 8 cores, and the block benches (among them 60 offset and 10 trim samples) had finished after 17 minutes, so the whole-circuit runs set the length of CI.

With the model built, every CI run holds eight whole-circuit runs (mod_dc and agree at three corners, handover and supply), as the plan foresaw. In the clean-clone CI run of the datasheet's section 6 they all started first and ran side by side on the 8 cores, at 3.05 to 3.44 s a cycle, so mod_dc took 27 to 30 minutes of CPU, agree 29 to 32 and handover 33. The 60 cal samples (about 2 minutes each, mostly the trim deck), the three model benches (about 5 minutes each) and the offset and trim benches could only start after them. The rows of modulator.toml took 48 minutes, its three planted faults 4.6 minutes, and the whole run 55 minutes with 391 minutes of user time. The cal bench replaced the offset bench's 60 samples and the trim bench's 10, since its trim deck gives the offset, the step and the weights of every sample, so the sample rows offset_span, offset_sigma, trim_step_samples and trim_weights_samples now hold 20 samples at every corner at no extra cost. The budget of 1.6 s a cycle and the 30 minutes of CI stay out of reach, and cpu_budget stays in signoff/pending with these figures.

After the block benches moved to the loop's conditions, the clean-clone CI run on commit 04e79fe took 67.5 minutes. signoff started the model, agree, noise and settle benches before mod_dc and the hand-over run, so the hand-over run (616 cycles at 3.21 s a cycle, four stops) began about 15 minutes in and set the end of the run together with the swing benches (4.5 to 9 minutes a corner) and the 60 cal samples.

signoff starts the benches in the order of the locked rows (model, agree, noise, settle, the OTA and bias benches, mod_dc, handover, supply, the cal samples, then the project's rows), so the hand-over run cannot be moved first by the order of the configuration. The whole circuit now runs once a corner: the agree bench simulates mod_dc.sp first and writes its bits and charge probe to its run folder, and the mod_dc and supply benches of the same corner wait for that record and judge it (jerkfree/wholerun.py, `--reuse agree`). A bench run alone by `signoff sim` finds no such folder and simulates the deck itself. The waiting benches hold signoff slots without using a core, so `make test` gives signoff four slots beyond the cores (`-j`). The mod_dc deck carries the supply's charge probe, and the supply row reads it over the same cycles 16 to 79 of the same +1/4 full-scale input that the supply deck used. The agree run at tt was chosen over the hand-over run for it because it ends earlier and runs at the supply deck's own input.

In the clean-clone CI run on commit 0a5a552, on a quiet machine, the whole run took 72.9 minutes: about 4 minutes of set-up, extraction, pytest and the drawn cells' configuration, 65.4 minutes for the rows of modulator.toml and 3.5 minutes for its four planted faults. Within the rows, in minutes from their start:

| run | start | end | note |
|---|---|---|---|
| agree at three corners | 0 | 45.6 to 54.1 | whole run of 528 cycles at 3.89 to 4.60 s a cycle first, then the block decks and the model |
| model at three corners | 0 | 25.5 to 28.7 | the swing1 deck takes about a third |
| mod_dc at three corners, supply | 2.6 and 8.0 | 34.4 to 40.9 | waiting for the agree run of their corner |
| handover | 7.1 | 49.1 | 616 cycles at 4.09 s a cycle |
| 60 cal samples | 8.6 | 54.5 | about 2.5 minutes each |
| logic, flow and the remaining block benches | 51.1 | 65.3 | started after the cal samples; swing1 (9 to 11 minutes) and the flow (12 minutes) end last |

The hand-over run started after 7 minutes, against about 27 and 41 minutes in the runs on commits e4e5d68 and 042a843, and no longer sets the end. The end is now set by the cal samples and then the swing1 benches and the flow, which signoff starts last because their rows come last. The model bench repeats the block decks (swing1, settle, trim, comparator_offset) that the block benches also run, about 30 minutes of CPU a corner in all, and sharing those runs the same way is the next step toward 30 minutes. A second clean-clone run on commit 404048e, with the same benches on the same quiet machine, took 67.0 minutes. cpu_budget stays in signoff/pending with these figures. The clean-clone run on commit a757477, with the same benches on the same quiet machine, took 77.0 minutes (68.5 for the rows of modulator.toml), with agree at 52.7 to 59.6 minutes, mod_dc at 39.3 to 45.5 and the hand-over run at 48.5. The run on commit 0bce32f took 67.8 minutes (59.7 for the rows), with whole-circuit cycles at 3.06 to 3.81 s against 4.72 to 5.48 s in the run on a757477, agree at 38.9 to 47.8 minutes and the hand-over run from minute 6.3 to 44.7; its figures in the results table are the same to the last digit as those of the run on 0a5a552. The time-out of each command bench in modulator.toml is about twice its longest time in these four runs: agree 120 minutes (39 to 60), handover 95 (37 to 49), mod_dc 90 and supply 80 (25 to 46, most of it waiting for the agree run), model 65 (21 to 33), noise 3 (0.9 to 1.4, timed in the runs on a757477 and 0bce32f only), cal 10 a sample (1.6 to 4.7), flow 30 (10 to 14) and logic 15 (5 to 7). The run times of a757477 and 0bce32f are the span from each run folder's command file to its last written file.

## 4 Drawn core

ota1 and int1_sc are drawn by one Magic script (layout/int1.tcl) from the kit's generators. Every row of devices has a channel of metal3 tracks above it for the gates and one below it for sources, drains and bulk ties. Metal2 stubs drop from each terminal to its net's track, and metal4 spines on the left join the tracks of one net. The capacitors reach their tracks through metal5 tabs. Cs1 is four and Ci1 sixteen units of 0.625 pF a side in an 8 × 5 core, Cs1 in the middle row and Ci1 in a P/N checkerboard above and below it, so that each of the four groups has its centroid at the array's centre, inside a ring of dummy units. The tracks, spines and tabs of every P net mirror those of its N net (section 9, item 8). The input pair is split into quarters (A B B A over B A A B).

1. Magic refused to place a cell on an exact copy of itself when two devices had identical parameters. Each new device is placed apart from the others until its row is placed.
2. With the kit's gate vias, a 0.3 µm switch has its gate and drain metal2 about 0.1 µm apart, below the 0.21 µm minimum. The gate vias are left out, and the gate leaves on metal1 over a guard ring whose top side has no contact.
3. Dropping the bottom gate contact brought the ring within 0.3 µm of the gate (22 pSD.i and 35 pSD.j errors). The bottom gate contact is kept.
4. Ring metal drawn only over the contacts left small metal1 islands (20, then 77 M1.d errors). The ring now has contacts on its bottom side only, the lone bottom gate contact is widened, and the metal of each 0.3 µm source or drain contact is extended outward.
5. Magic writes rppd without its EXTBlock layer (111/0). layout/extblock.py adds it after the script has run.
6. The resized ota1 first came out at 109,600 µm² in very long rows. The rows are now kept near the length of the input pair rows, which gives 45,354 µm².
7. Magic exits with status 0 even when the Tcl script fails, so a broken script shows only as a missing or stale GDS. The layout tests and signoff's DRC and LVS then fail on it.
8. The long parallel metal3 tracks in the capacitor channels add 80 fF from SUMP to OUTP, 34 fF from OUTP to SUMN and 45 fF from TOPP to BOTP (the same on the N side). This moves the integrator gain by about 1.6 % and lowers the extracted unity-gain frequency of the ota1 bench from 7.54 to 6.29 MHz at tt. Every row still holds on the extracted cells, so the track pitch was left as drawn.
9. Magic extracts every finger of ota1 as a device of its own, 443 MOS in place of 21. The first mod_dc runs on that netlist, at ss_cold and ff_hot, had not finished after 32 minutes (the ff_hot run had also stopped once, at cycle 46) and were ended, since the MOS count more than doubles the cost of a cycle. `make extract` now has signoff extract ota1 and joins the fingers that share all four nets and their length into one device of the summed width, areas and perimeters with ng set to the number of fingers (python3 -m jerkfree.merge, with tests). The joined netlist gives the schematic's sizes and junctions exactly, and signoff checks it against the schematic and Magic's capacitance as the project's own extraction. signoff/int1.toml still simulates Magic's own netlist.

## 5 Crossings

`make crossings` ran every block bench and a 96-cycle whole-circuit run once at the six crossings of the ranges, and doc/crossings.md holds the result of each run. The block benches and the whole-circuit runs used the resized ota1 with the schematic int1_sc. The comparator and noise benches were run again at all six crossings after the comparator bench gained its breakpoints and the noise bench its corrected estimate, the noise runs on the extracted ota1 and int1_sc (worst 11.29 µV at ss_fastrc_cold, full trim). Every row was then met at every crossing. The first comparator runs missed at four crossings, as item 9 of section 2.3 records.

The settle bench was run again once at the six crossings after its sampling sweep was added, on the schematic ota1 and int1_sc with the bias block and ladder in place, before the bias mirrors were enlarged (`signoff sim benches/crossings.toml settle --corner X --samples 0 --schematic`). doc/crossings.md still holds the earlier runs. Every row was met, as the table below gives.

| crossing | settling (%) | sampling (%) | CAL short (%) | VCMI excursion (mV) | worst sample |
|---|---|---|---|---|---|
| ff_hot_low | 0.0219 | 1.72e-4 | 4.1e-6 | 33.1 | INP 0.85 V after VREFN |
| ss_hot_high | 0.00100 | 2.12e-4 | 6.2e-10 | 30.0 | INP 0.35 V after VREFN |
| sf_cold_low | 0.00112 | 1.88e-4 | 8.7e-10 | 44.6 | INP 0.65 V after VREFP |
| fs_cold_low | 0.00108 | 9.7e-5 | 6.5e-10 | 27.8 | INP 0.65 V after VREFP |
| ss_fastrc_cold | 0.00112 | 3.32e-4 | 1.9e-9 | 53.9 | INP 0.65 V after VREFP |
| ff_slowrc_hot | 0.00040 | 2.90e-4 | 2.9e-8 | 11.9 | INP 0.35 V after VREFN |

## 6 Behavioural model

1. Stepping warnings taken as failures. The first model bench stopped on "Dynamic gmin stepping failed" in the settle deck, although ngspice goes on after a failed gmin or source stepping. Only lines that start with "Error", a measure's "failed!" or "out of interval", "timestep too small", "no such vector", "singular matrix", "fatal" and "aborted" now void a deck.
2. int1_sc defined twice. The extracted int1_sc is flat, while its schematic file also holds int1_sc_inv and int1_sc_nor2, so the file was not taken for a copy of a netlist cell and ngspice warned of a redefinition, keeping the first (extracted) definition. The model benches and the whole-circuit driver now drop a circuit file whole when it defines any cell of the netlist.
3. Comparator memory. On a ±1.5 mV triangle (0.047 mV a cycle at the comparator input, tt) D repeats its last decision below 0.3 mV and alternates every cycle between 0.3 and about 0.8 mV, on both slopes. The same pattern is seen with tmax 2 ns, so it is not a step artefact. One threshold a slope cannot be read from such a record, so the comparator_offset deck reads the threshold comparator that explains the most decisions: an offset of −0.0015 mV and a hysteresis of 1.07 mV at tt with 24 of 121 decisions unexplained, and 0.20 mV with 12 unexplained at ff_hot. The cause inside the StrongARM and its latch was not traced.
4. Tone not coherent. The first spectra built the tone over the record plus its lead, so it did not repeat over the analysed record, and a 1 kHz tone read 39 dB. The tone now repeats exactly over the 65,536 analysed samples, with the lead placed in front.
5. Ideal loop below the linear estimate. The ideal single-bit loop gives 82.9 dB at −6 dBFS and 523 Hz, not the 88 dB of a linear quantizer of 1 V step. Its error variance is 0.14 V² and its third harmonic lies at −87.7 dBc. The in-band noise follows var(e)·π⁴/(5·OSR⁵) within 2 dB. Circuit noise dithers the harmonics away.
6. SNDR scatter with the noise seed. One 65,536-sample record scatters by 1 to 2 dB with its noise seed (8 seeds at ff_hot in the CI run of the datasheet: means of 81.7 and 81.3 dB at code 32 and full trim, lowest record 80.2 dB at code 32, against 82.6 and 82.1 dB for seed 1). The judged figure sndr_db is therefore the lowest of 8 records at code 32 and at full trim, not the record of one seed.
7. Leakage in the SNDR test. An off-bin test tone leaks −87 dBc into the band through the Blackman-Harris window, so an 80 dB test read 0.8 dB low. The test uses 70 and 64 dB on a 2¹⁹-sample record. The product tone is coherent and does not leak.
8. x1 swing. The first integrator swings 224 mV a side at −6 dBFS (216 mV with ideal parts), above the plan's ±0.2 V a side and inside the ±0.28 V that the folded cascode is expected to swing at 1.08 V. The model prints the swings and has no swing limit. The swing was not measured against ota1's linear range on transistors.
9. Ci1 fault. A Ci1 drawn at half size leaves the trim step and bit weights unchanged, because the trim bench divides by its own a1. The offset bench prints a1, and the project row offset_a1 (0.45 to 0.55) catches a1 = 0.986.
10. Architecture figures. The architecture's 6.9 µV of shaped quantization noise and 83.7 dB are not reached by the model (8 to 11 µV of quantization and circuit noise together, 80.2 to 83.3 dB a record), and the 84 dB stretch is missed at every corner.

## 7 Calibration logic

1. sdm_cal follows its cycle reference (jerkfree/calibration.py) edge for edge. The logic bench found no disagreement in 18 calibrations, 6 of them at the product count of 16,384 cycles a step.
2. Threshold direction. A strict comparison (N1 < threshold) was tried on a copy and gave 29,139 mismatches, because a count exactly at the threshold then drops its bit (code 31 where the search gives 32). The bench holds two cases whose count equals the threshold.
3. The logic fault threshold_direction (a bit kept when N1 ≥ threshold) sends every case to an end of the span (code 0 or 63), and the bench counts 802,639 mismatches.

## 8 Flow and run with the logic in the loop

1. The stock flow writes a capacitance file into make's own folder at its final report, so `python3 -m jerkfree.flow` starts make from its work folder with the flow's Makefile named, and never writes into $FLOW_HOME. The flow took about 3 minutes on two threads for sdm_cal alone (330 cells) and takes about 12 minutes for the digital block sdm_logic (5,310 cells, flow bench of the clean-clone CI run on commit 0a5a552). The detailed router kept one Metal3 spacing violation between the CLKD pin and the VDD ring from iteration 3 to iteration 18 and cleared it in iteration 19. Slack is timed again on the final database one corner at a time, with OpenRCX wire R and C scaled by 1.11 at slow and 0.89 at fast, because the PDK's extraction rules hold one nominal corner.
2. The Icarus shim of d_cosim counts VVP time in the design's own unit, and sdm_cal has no timescale, so the shim never advanced. A wrapper (now benches/sdm_logic_cosim.sv, around the whole digital block) sets 1 ns.
3. The operating point failed on the bridge node of D, because the comparator inputs are balanced at the operating point and D lands on either rail from one solve to the next. D and DB are held by .ic for the operating point only.
4. XSPICE cuts trtol to 1 once an A device is present, which costs 1.6 times the CPU time of trtol 7 (4.99 against 3.15 s a cycle over 22 cycles). With trtol 7 every run stopped with 'timestep too small' about 29 ns after CLK rose, at the CLKD edge: after 194 cycles with one bridge threshold, 69 with 100 ns bridge delays, 151 with a 10 ns largest step, and 194 again with two thresholds. With trtol 1 both whole runs finished, so `make cosim` keeps it. With 100 ns bridge delays the shim reported six time reversals, and with 10 ps delays none.
5. With a count of 32 cycles an idle pattern gives exactly half ones, which keeps the bit, so the shortened search in `make cosim` climbs to code 61 and the density after hand-over reads 0.3984 against 0.375 (0.3895 with the trim of code 61). The record in doc/cosim.md now judges the density after hand-over against the input plus the trim of the code that the logic chose. The real search is judged by the logic and cal benches.

## 9 Conditions of use

The block benches were brought to the conditions that the loop meets: the bias block's own current, mid-rail inputs on the sampling gates, the integrators' output swing and slowly moving comparator inputs. Unless a run is named, the figures below come from `signoff sim` runs of one bench at one corner outside CI, on the schematic or, where stated, on the extracted ota1 and int1_sc. The CI figures are in the datasheet.

1. **Integrator swing at a1 = 1/2.** At a1 = 1/2 x1 peaked at 216 to 230 mV a side at −6 dBFS, where the first ota1 kept only 53.9 to 63.1 dB (ideal 10 µA), and at 1.08 V a swing of ±0.25 V a side leaves about 116 mV for each of ota1's five stacked devices. a1 is now 1/4 (Ci1 10 pF a side, 16 units), which halves x1. With a2 left at 1/2 the ideal loop's x2 still reached 439 mV a side at −0.5 dBFS and 285 mV at −1 dBFS, more than a folded cascode carries at 1.08 V, so a2 is 1/4 as well (Ci2 1 pF a side) and the summer is 1 : 8 : 16 (60 : 480 : 960 fF a side). The bitstream of the ideal loop is the same for both scalings. The summer's x1 and x2 plate gates were doubled to 2/0.13 with 4/0.13 for the larger plates.
2. **Integrator peaks depend on the tone.** One record at 523 Hz gave x1 108 to 113 mV a side from −6 to −0.5 dBFS, but over eight tones from 131 Hz to 1.9 kHz x1 reaches 146 mV at tt and 157 mV at ff_hot at −0.5 dBFS (bench model, schematic). The model bench therefore takes the largest peak over eight tones, x1 up to −0.5 dBFS and x2 up to −1 dBFS, and the swing benches hold each OTA at ±200 mV a side, which leaves room for the ota2 and comparator offsets that the model leaves out. ota2 is held to 40 dB there, because the model loses nothing measurable with ota2 down to 30 dB and about 1.4 dB at 20 dB.
3. **Swing bench servo.** The swing decks force the differential output with a servo in the fixture. A hard limit on the servo stopped two or three operating points a run at ss_cold, and one failed bisection of CMC gave a false 56.6 dB point. A smooth tanh limit with a servo gain of 20 removed every failure, and the decks print no gain_db when the servo or the CMC bisection misses its target. On the schematic ota1 keeps 66.3 dB at ±200 mV a side at worst (ff_hot and ss_cold), and ota2 44.9 dB (ff_hot).
4. **ota1 stack below saturation.** Read device by device at 0 and ±140 mV a side, several NMOS devices of ota1 sit below their saturation voltage at every corner (sinks 35 mV below at ss_cold, output cascodes XM8 and XM9 87 mV below at ff_hot). VCN is set as VCS plus the drop of a current through XR3, so the fold nodes move from 0.20 V at ss_cold to 0.37 V at ff_hot, and no single cascode bias keeps both the sinks and the cascodes saturated. A resize with the sinks and CMC devices three times wider and the cascodes and PMOS mirrors twice wider gave the sinks 100 mV of margin at ff_hot but left XM8 and XM9 104 mV below. A replica cascode bias that tracks threshold and current is needed, and was not made. The gain row at swing holds with 6 dB to spare.
5. **Input gates at mid-rail.** The settle bench now samples each side from 0.35 to 0.85 V in 25 mV steps, once after each DAC level, and the CAL short after both levels. With the input gates four times the first cut (8/0.13 with 16/0.13) and the CAL gates 4/0.13 with 8/0.13, the worst sampling error on the schematic is 2.9e-4 % at the three corners and 3.3e-4 % at the six crossings (ss_fastrc_cold), against 7.6e-4 %. At the hot corners the error grows in proportion to the level, which is a small gain error rather than incomplete settling. int2's sampling of x1 needed no change (2.5e-4 % at worst).
6. **Six digits of a measure.** ngspice's `meas` keeps six digits, so a sampling error taken as the difference of two 0.5 V readings moved in steps of 2e-5 % of full scale. The settle decks now measure the difference between the plate and its source directly.
7. **Bias noise on the drawn integrator.** With the bias block in the noise bench, the estimate on the extracted ota1 and int1_sc rose to 12.10 µV at code 32 and 12.77 µV at full trim (ff_hot, 85 C), against 9.94 and 11.45 µV with an ideal source on the same extraction and 9.51 and 11.25 µV with the schematic int1_sc. The bias mirrors were 1/2 µm PMOS, whose flicker moved the common mode of the summing nodes by about 1.3 mV rms in band, and P/N differences of the drawn cell's wire capacitance (TOPP 43 fF and TOPN 11 fF to VSS, 28 fF from BOTP to TOPN against 1 fF the other way, 22 fF more from CMC to OUTN than to OUTP) turned it into differential charge. Balancing those capacitances in a copy of the extracted netlist gave 11.46 µV, and balancing one of them alone made it worse, so they partly cancelled. The bias mirrors are now 4/8 µm a unit, sixteen times the gate area, and the estimate on the same extraction is 10.15 and 11.57 µV. The bias start-up time rose from 0.32 to 2.06 µs at ss_cold (limit 20 µs).
8. **P/N wiring of the drawn int1_sc.** The differences of item 7 came from tracks that took their places in each channel in order of first use, spines in alphabetical order, capacitor tabs always on one side and P and N switches sharing rows unevenly. The layout script now places every P net's track, spine and tab as the mirror of its N net's, gives the two nets of a pair equal track lengths between VSS tracks, and gives each side's switches a row of their own. No mirrored pair of wire capacitances differs by more than 1 fF, with 485 fF more wiring in all. On that extraction the noise estimate was 9.59 and 11.25 µV (ff_hot, 85 C). The settle bench at ss_cold, run on both layouts with everything else the same, gave a settling error of 0.0037 % against 0.050 %, so the asymmetric wiring had also spoiled the settling, although the cause inside the cell was not traced.
9. **Noise allowance of the later stages.** kT/C of Cs2 reaches the input first-order shaped and divided by a1, so a1 = 1/4 doubles it to 1.41 µV at 85 C. The allowance for int2, the summer and the comparator in the noise estimate is 1.5 µV in place of 1.0 µV.
10. **Comparator memory.** The set PMOS of the output latch hung on the regeneration nodes, and their gate charge depended on the D that the latch held, which moved the threshold about 0.3 mV toward the last decision. Each regeneration node now drives two inverters and then a NAND set-reset latch, so each node sees a load that follows only itself. A slow ramp in the comparator bench (±2 mV, 64 decisions up and 64 down, loaded by the real summer) reads a signed hysteresis of +0.031, +0.047 and +0.046 mV at tt, ss_cold and ff_hot with no wrong decision. The comparator has 27 MOS in place of 17.
11. **Solver tolerance and the comparator.** At the whole-circuit reltol of 1e-3 the same ramp gets 8 of 128 decisions below 0.26 mV wrong (fit −0.244 mV of hysteresis) at tt, against none at 1e-4, so both comparator decks run at 1e-4. The ±1 mV alternation stays right at 1e-3. The whole-circuit decks stay at 1e-3 for their CPU time, so decisions within about 0.3 mV of the threshold are uncertain there. Such a decision is a quantizer error, which the loop shapes like any other, and the mod_dc runs still count exactly 0.625. Without the 25 fF on the regeneration nodes two 0.29 mV decisions came out wrong at tt at reltol 1e-4 and right at 1e-5, so the capacitors stay.
12. **Whole-circuit stops after the comparator change.** With the new comparator and summer, mod_dc on the schematic stopped 3 times at ss_cold and 5 times at ff_hot. The three stops at ss_cold came about 12 ns after CLK falls, where the decision passes the new inverters. The driver went on from the last mid-phase-2 state each time, the density was exactly 0.625 at both corners, and a cycle cost 2.57 and 2.68 s with two runs on the machine. In the clean-clone CI run on commit 04e79fe, with ota1 and int1_sc extracted, mod_dc and agree stopped twice each at tt and never at ss_cold or ff_hot, and the hand-over run four times, with every density exact.
13. **Trim weights on the mismatch samples.** In the clean-clone CI run on commit 04e79fe the largest bit weight error over the 20 mismatch samples reached 0.337 steps at ss_cold and 0.308 at ff_hot (0.247 at tt), against the project row's 0.25 and 0.19 before the changes above. In sample 9 at ss_cold the two signs of bit 5 measured 15.83 and −15.57 mV against 32 steps of 0.489 mV, a split of 1.7 % that the other bits shared in proportion. Cause: a trim unit that joins the summing node in phase 2 carries the OTA's own offset as well as its tap step, so each joined unit adds −Cu·Vos to the charge whatever the sign, and the weights of the two signs part by 2·Vos/(VTP − VTN). Read at the end of phase 2 in copies of those samples' trim decks with the summing nodes measured, the summing nodes differed by +0.345 mV (ss_cold sample 9) and −0.22 mV (ff_hot sample 6), which gives splits of 1.5 % and 1.0 % on the 45 mV tap; with 32 units on bit 5 that is about 0.7 steps of error for each mV of OTA offset. Running the same two decks at reltol 1e-5 in place of 1e-4 changed the errors by less than 0.004 steps, so it is not solver error. The row was met at 0.19 before the bias block's current came to the block benches (6.2 µA at ss_cold) and int1_sc was redrawn, which changed the samples' OTA offsets; which of the two moved them most was not traced. Fix: while bit 5 is off, the units of bit 4 join the summing node in phase 2 even when they do not step, with their bottom plates held at VCM, so a code of one bit alone differs from code 32 by at most 16 joined units in place of 32. The trim gains a NAND2, a NOR2 and two inverters, and a transmission gate a side (schematic only, the trim block is not drawn). Two counts were tried on the mismatch samples with the cal bench (`signoff sim` at one corner, 20 samples each). With the idle units of bits 0 to 4 all joining, so that 31 or 32 units join at every code, the worst error fell to 0.163 steps at ss_cold and 0.174 at ff_hot, but the noise estimate at code 32 rose from 9.59 to 11.12 µV (ff_hot, 85 C), the full-trim figure, and the model's lowest SNDR record at ff_hot fell from 80.46 to 80.06 dB because the code-32 records then carry full-trim noise as well. With bit 4 alone joining, the worst error is 0.119 steps at tt, 0.192 at ss_cold and 0.229 at ff_hot (ff_hot sample 10), and the estimate at code 32 is 10.41 µV, while full trim stays at 11.25 µV and still sets the noise row. The second was kept, because it meets the row at every sample for half the noise cost in use. Both the residual offset (0.262 mV at worst) and the trim step stay met, and the model bench at ff_hot gives the same lowest SNDR record as before (80.46 dB, full trim). The front-end offset now includes the 16 joined units' share of the OTA offset, which the search cancels like the rest.
14. **Where the OTA offset comes from.** An operating-point Monte Carlo of the schematic ota1 (unity-gain fixture with a 0.2 V level shift and an ideal common-mode servo, bias block in place, 400 samples, run once outside the project's benches, with the kit's mismatch models) gave an input offset sigma of 0.140 mV at ss_cold, 0.131 mV at tt and 0.132 mV at ff_hot. With mismatch left on one device pair at a time at ss_cold, the input pair gave 0.069 mV, the CMC devices XM12/XM13 0.071 mV, the sink cascodes XM14/XM15 0.068 mV, the sinks XM10/XM11 0.041 mV and the PMOS sources XM4/XM5 0.015 mV. The cascodes count this much because the sinks below them sit below saturation (item 4), so a cascode's threshold moves the sink's current. At ff_hot half of the input pair's share (0.064 of 0.087 mV) comes from the kit's length mismatch, which the model applies once to the whole 144-finger device. Sinks and CMC devices at 2.25 times the area and cascodes at 64/2 µm cut the sigma to 0.099, 0.104 and 0.110 mV at the three corners in the same Monte Carlo, but that resize was not taken: it moves the drawn ota1 and would cut the offset's share in the trim weights by only about a quarter.

## 10 Model at the conditions of use

The model now takes each integrator's gain against output swing and its swing limits from the swing1 and swing2 decks, and the input sampling error from the settle deck, at the corner it judges (datasheet, section 8). The failures met on the way are below.

1. **Peak reference of the recovery count.** The first recovery count took the normal x1 and x2 peaks from one −6 dBFS record of 65,536 samples. A settled loop after the overload passed that record's x1 peak by chance with one of eight noise seeds, which read as 4,075 cycles instead of 17 at ff_hot. The normal peaks were then taken as the largest over all eight seed records, with 2,048 cycles watched after the overload. In the clean-clone CI run on commit d2b9ee8 the count still read 1,243 cycles at ff_hot: the loop had settled by cycle 17, and in cycle 1,242 x2 reached 49.46 mV a side against the largest record's 49.18 mV. The peak of a noisy loop is a tail figure, so the normal bounds are now the largest record's peaks widened by 10 %, the margin of the transistor overload record, and the same parameters then give 17 cycles. In the clean-clone CI run on commit 042a843 the count is 17 cycles at every corner.
2. **Swing limits at the ends of the tables.** The swing decks sweep to ±250 mV a side for ota1 and ±350 mV for ota2, and both OTAs keep more than 20 dB there (61.4 and 40.7 dB at ff_hot), so the model clips x1 and x2 at the ends of the tables. The true limits lie further out, so the model clips earlier than the circuit does. In the transistor overload run at ss_cold x1 reached 481 mV and x2 561 mV a side.
3. **SNDR near full scale.** At ff_hot the model gives 70.6 dB at −1 dBFS and 46.8 dB at 0 dBFS with the new effects, and 70.9 and 43.7 dB without them, so the fall comes from the single-bit second-order loop overloading near full scale and not from the limits.
4. **Input sampling error.** The sampling shortfall at ff_hot is at most 4.55 ppm of the input and nearly proportional to it, so it leaves no visible mark on SNDR. The settle deck prints the size of each level's error without its sign or the DAC level before it, so the model applies the worst of the two as a shortfall.
5. **x1 common mode in the loop.** In both transistor runs at ss_cold the x1 output common mode sat 131 mV above VCM just after RSTI was released, settled to about 36 mV above VCM by cycle 50 and stayed there (285 mV above VCM during the overload), while the ota1 bench gives 16.9 mV at ss_cold with CMC at its settled level. The cause was not traced. It costs x1 about 36 mV of swing on one side in steady state, and the highest x1 side in the −6 dBFS run (192.8 mV, cycle 8) falls in the first cycle after the reset.
6. **SNDR margin and the stretch row.** The review of the signed-off modulator (design review, section 5, finding V6) found that the ideal loop alone gives 83.1 to 86.5 dB at −6 dBFS over 12 tones and 4 seeds (82.9 to 84.3 dB on the model's 523 Hz record), and that a perfect circuit with the estimated noise reaches 81.2 dB at 8.7 µV and 80.4 dB at 11.2 µV on that record. The sndr row is therefore in effect a test of the noise estimate, and any change that adds noise fails it. With the conditions of use in the model the lowest record at ff_hot is 80.14 dB in the clean-clone CI run on commit 042a843, against 80.45 dB without them on commit e4e5d68. The 84 dB stretch would need about 4.9 µV of noise at the median tone, below kT/C of a 2.5 pF Cs1, so sndr_stretch stays printed as missed.

## 11 Decimator and the digital block

sdm_dec joins sdm_cal in the digital block sdm_logic (datasheet, section 4.4). Unless a run is named, the figures below come from runs of the logic bench, the flow and the model outside CI.

1. **Saturation compare.** The first cut compared the signed, scaled sum with a cast of an unsigned constant, which made the compare unsigned, so every negative word would have saturated to +2^23 − 1. It was found by reading before any run. The limit is now a signed 48-bit constant, and the bench's all-zeros streams give −2^23 at every power-of-two rate.
2. **Icarus and the word select.** Icarus warned on a constant part-select of a variable read back in the same always_comb that assigns it. The 24-bit word is now taken by a separate assign. In the stream bench `$isunknown` on a concatenation called an all-zeros value unknown, so the bench tests for x and z with a reduction XOR.
3. **Bench length at 10 S/s.** The first bench stopped with no word to compare at R = 51,200, because a change of RATE costs one edge and a reset two synchroniser edges, so a stream of exactly 4R samples gave three words. A stream after a change of RATE gets one more edge and after a reset two. The bench runs eight cases at each rate and takes about 2 minutes of one core (`python3 -m jerkfree.logicrun`, 866 words compared).
4. **Planted fault.** With every register 37 bits wide (tests/faults/dec_narrow.patch, one bit short of the 38 that R = 4096 needs) the bench counts 10 failures: all ones at R = 4096 sums to +2^36, which 37 bits read as −2^36, and six of the eight cases at R = 51,200 wrap.
5. **Flow of the digital block.** Yosys merges the reset synchronisers of sdm_cal and sdm_dec into one pair of flip-flops, because both take RSTN and CLKD, so timing paths run from decimator.sync[0] to calibration.sync[1]. Both blocks leave reset on the same edge either way. The block routes with no violation on the settings of sdm_cal alone (35 % utilisation, density 0.6), and the flow takes about 10 minutes on two threads, 7 of them in detailed routing, against 3 minutes for sdm_cal alone. The flow bench's time-out is 30 minutes.
6. **Flicker in blocks.** The model made its flicker in independent blocks of 131,072 samples, so nothing existed below 3.9 Hz, and a word at R = 51,200 spans more than a block. The shorted-input noise of the words at 10 S/s read 0.70 µV. The model now makes the flicker of a run longer than one block over the whole run, down to 1/(run length), and the same record reads 3.04 µV against 2.58 µV at 125 S/s, so below 125 S/s the flicker sets the noise. Runs of one block or less draw the same noise to the last bit, and no figure of the model bench moved.
7. **SNR of the words.** The first estimate of the words' SNR took the noise from the mean of the windowed bins clear of DC, the tone and its harmonics, as the model's SNDR does. At 128 words those bins lie low in the band, where the sinc3 passes more noise than at its edge, so the estimate read the noise about 2.3 dB low and gave up to 6.7 dB more SNR than the shorted-input noise implies (101.5 against 94.8 dB at 10 S/s). The SNR now comes from a least-squares fit of the coherent tone and its second and third harmonics, with everything else but DC counted as noise.
8. **Words on the transistor bitstream.** The agree bench passes the 512 bits of its whole-circuit run from cycle 16 to sdm_dec in Icarus at R = 64 (benches/sdm_dec_stream.sv). In the clean-clone CI run on commit 0a5a552 the five words at each corner matched the reference bit for bit and read +125.00 to +125.11 mV for the +125 mV input.
9. **The digital block in the loop.** `make cosim` now runs sdm_logic, with sdm_dec at R = 64, and counts 512 cycles after the hand-over (756 cycles, 3,608 s of CPU, 4.77 s a cycle, no stop, no time reversal of the Icarus shim). The shortened search chose code 61 as before, the density of 0.3887 lies 0.08 % from the 0.3895 that the input and the trim of code 61 give, and the five words matched the cycle model of the decimator on the run's own decisions, RSTN and READY. The Icarus wrapper writes the words to a file between clock edges, because DOUT and DRDY have no analog load, and a test drives the wrapper in Icarus alone to hold its edge count to the cycle model.
