.. ------------------------------------------------------------------------------
.. design_review.rst    review findings and the runs that cover them
.. ------------------------------------------------------------------------------

=======================================
jerkfree_sigmadelta design review table
=======================================

1 Findings of the plan review
=============================

The plan was reviewed against the specification before any circuit existed.
Each finding below was shown with a failing case. The table gives the case,
its severity, the fix taken into the plan and the test or run that covers it
in this project.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 24 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - R1
     - serious
     - The folded cascode's sampled thermal noise (noise factor about 1.6)
       was budgeted too low, so the total at full trim exceeded 12 µVrms
       while a bench at code 32 still passed.
     - Cs1 2.5 pF and Ci1 5 pF a side, trim unit 27.8 fF on a 45 mV tap,
       noise judged at full trim as well as at code 32.
     - Bench ``noise`` prints ``inband_uvrms`` at code 32 and at 32 trim
       units, both judged by the locked row ``noise`` at 85 C at every
       corner.
   * - R2
     - serious
     - A trim step is 4.1 counts of 8192, not 8.2, so the search threshold
       sat a whole step off and the residual reached 0.67 mV.
     - 16,384 cycles a step, threshold N1 ≤ 8192 + 4, residual budget
       0.34 mV.
     - Bench ``logic`` (cocotb on Icarus, the model in the loop) holds
       cases 0.1 mV either side of the threshold at the product count of
       16,384 (+3.35, +3.15, −3.15 and −3.35 mV, codes 39, 38, 26 and 25)
       and two cases whose count equals the threshold, and compares every
       output at every CLKD edge with the cycle reference (rows
       ``logic_bench`` and ``logic_cases``). tests/test_modelrun.py runs
       the model in CAL at 16,384 counts with offsets either side of each
       bit's decision, both signs. Bench ``cal`` runs the search on the 20
       mismatch samples of each corner (row ``residual_offset``).
   * - R3
     - serious
     - A trim bottom plate stepped in phase 2 enters with the DAC's sign.
       Wired the intuitive way, a +3 mV offset drives the search to code 0.
     - Polarity table of the trim: a positive trim takes the P-side bottom
       plate to VTN.
     - Bench ``trim`` prints ``step_mv`` with its sign at every corner, held
       by the project row ``trim_step`` (0.45 to 0.55 mV). The planted
       fault ``trim_polarity`` swaps the tap select and must fail it.
   * - R4
     - serious
     - Trim top plates resting at VCM moved common-mode charge into a
       summing node at VCMI, and a reset across Ci forced the OTA input to
       the output common mode.
     - Trim top plates rest at VCMI. RSTI ties Ci's input plate to VCMI and
       its output plate to VCM.
     - Bench ``trim`` prints the OTA input common mode and its shift from
       code 32 to code 0 (row ``trim_vcmi_shift``). Bench ``settle`` starts
       with RSTI at every corner, ss_cold included, and prints
       ``vcmi_dev_mv``. The hand-over bench runs RSTI at tt.
   * - R5
     - serious
     - The hold phase has a feedback factor near 0.93 against 0.63 in the
       integrating phase, so an OTA with 60° there has about 34° in hold.
     - Both OTAs are benched in the hold configuration too, with at least
       45°.
     - Benches ``ota1`` and ``ota2`` print ``hold_pm_deg`` and
       ``hold_cm_pm_deg``, held by the project rows ``ota1_hold_pm``,
       ``ota1_hold_cm_pm``, ``ota2_hold_pm`` and ``ota2_hold_cm_pm`` at
       every corner.
   * - R6
     - serious
     - The logic had no reset, so a slow supply ramp put invalid bits into
       the first count, and an Icarus reset test saw unknown outputs.
     - RSTN input, synchronised inside the logic, and 256 cycles of RSTI
       before CAL.
     - The Icarus reset test (row ``logic_reset``) holds three copies of
       sdm_cal with RSTN low from time zero, unknown, or high before it is
       asserted, with D unknown or random, and counts unknown output bits
       through assertion, 300 cycles low, 400 cycles after release and a
       second assertion during the search. Bench ``logic`` holds RSTN low
       for 300 cycles of random bits and of D stuck at 1 (cases
       ``garbage_random`` and ``garbage_stuck``), and both end on the code
       of the clean search.
   * - R7
     - serious
     - A hand-over deck holding the whole search would take about 22 hours,
       and the 64 cycles before READY were missing from its length.
     - The hand-over deck drives the logic's sequence, shortened, and
       counts every phase. The search is judged on the model.
     - Bench ``handover``: 8 cycles of RSTI, 32 of CAL with a shortened
       search, 64 after release and 512 measured, 616 in all (row
       ``handover``, at tt in CI). The search is judged on the model by
       benches ``logic`` and ``cal``. ``make cosim`` runs the whole circuit
       with sdm_cal in the loop through d_cosim (372 cycles, search
       shortened to 32 counts a step), recorded in doc/cosim.md.
   * - R8
     - serious
     - Eight whole-circuit runs go into each CI run, and at 1.5 times the
       assumed cost a cycle the hand-over run alone took 29 minutes.
     - Budget of 1.6 s a cycle, measured first at ss_cold, and the runs go
       side by side on 8 cores.
     - The cost a cycle, first tried with a 32-cycle run at ss_cold, and the
       CPU time of each whole-circuit run are recorded in the design notes,
       and the whole-circuit benches print ``cpu_s_per_cycle``. The eight
       runs go side by side in CI. The budget is missed (1.96 s a cycle at
       tt on a quiet machine, 3.05 to 3.44 s with the eight runs side by
       side in the last CI run, which took 55 minutes) and stands in the
       pending list as out of reach.
   * - R9
     - minor
     - The quantization term was underestimated, so the SNDR estimate fell
       to 83.1 dB and the 84 dB stretch is not expected.
     - SNDR re-estimated and the stretch stated as not expected.
     - Bench ``model`` at every corner (rows ``sndr`` and
       ``sndr_stretch``), judged on the lowest of 8 records at code 32 and
       at full trim. The model gives less than the linear estimate (the
       ideal single-bit loop reaches 82.9 dB a record), and the stretch is
       missed at every corner.
   * - R10
     - serious
     - Input transmission gates at ss_cold and mid-rail have little
       overdrive, and 2.5 pF must settle to 17 bits in phase 1.
     - Total series resistance held at 20 kΩ nominal and 32 kΩ at most.
     - Bench ``settle`` prints ``sample_err_pct`` for the largest input at
       every corner, held by the project row ``settle_sample``.
   * - R11
     - minor
     - The logic updated its outputs on CLK rising, while phase 2 was still
       falling, so a trim code could change on a connected unit.
     - The logic clocks on CLKD, a buffered copy of phase 1.
     - Benches ``trim`` and ``handover`` change every control input just
       after CLKD rises, early in phase 1. Bench ``logic`` counts every
       output change away from a rising CLKD edge while RSTN is high, and
       the flow's constraints hold every output settled 900 ns after CLKD.

2 Cases from the second review
==============================

Two more cases were found by reading the plan. Both held for the plan as
written and are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - id
     - case
     - fix
     - covering test or run
   * - S1
     - The start-up row measured the time to within 10 % of the current at
       the end of the run, so a bias stuck at zero current passed.
     - The final current is the live-state design value. The bias bench
       prints both output currents at the end of each ramp.
     - Project rows ``bias_ib1`` and ``bias_ib2`` hold IB1 and IB2 within
       their tolerance of 10 µA and 5 µA at the end of both ramps, at every
       corner.
   * - S2
     - Codes 0, 32 and 63 cannot show two binary weights swapped, which
       leaves a residual of 2 mV after the search.
     - The trim bench sets each TMAG bit alone for both signs, and the
       calibration model is to take the measured weights.
     - Project row ``trim_weights`` holds each measured weight within
       0.25 step of its binary value at every corner, and rows
       ``trim_step_samples`` and ``trim_weights_samples`` hold them on every
       mismatch sample. Bench ``cal`` passes the 12 measured weights of each
       sample to the model's search, which takes the weight of the sign in
       use.

3 Review of the first transistor modulator
==========================================

The first whole modulator on transistors was read as a design review, with
the noise estimate and the whole-circuit runs repeated at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 24 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - L1
     - serious
     - The noise estimate integrated the summing-node voltage, whose tail
       above 100 MHz never settles, left out the charge of the active trim
       units and the ladder's own noise.
     - The sampled term is the charge that leaves the summing nodes at the
       end of phase 2 (Cs1, the active trim units and the top-plate wires)
       over Cs1 and the OSR, swept to 10 GHz. Flicker comes from the same
       spectrum, so it carries 1 + Ct/Cs1 (1.352 simulated against 1.356).
       The ladder is in the noise bench, and the capacitances are read by
       net from the netlist, so unit arrays and extracted cells serve.
     - Bench ``noise`` at code 32 and full trim at every corner, on the
       extracted ota1 and int1_sc. Tests in tests/test_noise.py: kT/C of an
       RC, a 1/f spectrum of known in-band integral, capacitors of unit and
       extracted netlists, missing capacitors and garbled spectra. On the
       first-cut ota1 the corrected bench gave 15.04 and 19.29 µV at tt.
   * - L2
     - serious
     - Once estimated correctly the noise missed at every code, with the
       input pair's flicker the largest term.
     - The input pair of ota1 is 1440/1.6 µm (24 times the first cut's
       gate area), and the PMOS sources and NMOS sinks are four times
       longer at half the W/L. The CMC devices stay at 24/8 µm to keep the
       CMFB strong. Cs1 stays 2.5 pF, no chopping, 82 µA at tt.
     - Benches ``noise``, ``ota1``, ``settle`` and ``trim`` at every corner,
       ``mod_dc`` at every corner in CI. Two thirds of the remaining sampled
       term is the phase-2 kT/C of the switches, which no OTA change removes.
   * - L3
     - serious
     - The segment driver simulated every segment twice and added up a
       cumulative time, so the CPU figures were 2 to 3 times too high.
     - One analysis a run. ``python3 -m jerkfree.wholerun`` strips the
       deck's own analysis, measures and control block, and counts the
       analysis time of every attempt.
     - Test ``test_run_deck_holds_one_analysis`` and the restart tests in
       tests/test_wholerun.py. The benches print ``cpu_s_per_cycle``, and
       the design notes give the CPU table measured again.
   * - L4
     - serious
     - Plain whole-circuit runs stopped with 'timestep too small' when the
       step had grown to a few ns as an internal edge arrived.
     - Breakpoint sources after each clock edge in the fixture, itl4 = 1000,
       unsegmented runs. A stop that still comes is met by going on from the
       last mid-phase-2 state with a smaller tmax for 16 cycles, and is
       counted in the figure ``stops``.
     - Benches ``mod_dc`` at every corner and ``handover`` and ``supply`` at
       tt in CI, one analysis each unless a stop is printed.
   * - L5
     - minor
     - 25 fF on each StrongARM regeneration node slows the decision and
       widens the metastable window.
     - Kept, and its reason stated beside it. With the whole circuit's
       breakpoints added to the comparator bench and the 25 fF removed,
       1 mV decisions stayed right at tt (2.11 ns) and ss_cold (4.34 ns)
       but every one came out inverted at ff_hot, also with tmax 0.5 ns.
     - Bench ``comparator`` (rows ``comparator_wrong`` and
       ``comparator_decide``) at every corner, with the capacitors in place.
   * - L6
     - minor
     - ``make demo`` ran the 656-cycle hand-over deck, about 75 minutes.
     - ``make demo`` runs the model bench at tt (its block decks on
       transistors, then the model) and draws the datasheet curves, and
       ``make handover`` runs the whole hand-over deck.
     - ``make demo`` took 5 minutes 39 seconds on a clean build folder
       (layout, extraction, the model bench at tt and the plots), with a
       CI run on the machine.

4 Findings of the behavioural model
===================================

The model and its benches were read against the plan once they ran at every
corner. Each case below comes from the model bench or the comparator deck of
the CI run given in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 24 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - M1
     - serious
     - The plan expected 83.7 dB at code 32 from 6.9 µV of shaped
       quantization noise. The ideal single-bit loop reaches 82.9 dB in one
       record, and with the circuit noise one record ranges from 80.2 to
       83.3 dB with its noise seed, so a figure from one seed can pass by
       luck.
     - The judged ``sndr_db`` is the lowest of 8 records at code 32 and 8
       at full trim. No limit is eased; the margin (0.2 dB at ff_hot) is
       stated in the datasheet.
     - Bench ``model`` at every corner (rows ``sndr`` and
       ``sndr_stretch``), tests of the SNDR measure and of the ideal
       loop's in-band noise in tests/test_model.py.
   * - M2
     - minor
     - The first integrator peaks at about 225 mV a side at −6 dBFS, above
       the plan's ±0.2 V (216 mV with ideal parts).
     - None in the circuit. The folded cascode is expected to swing
       ±0.28 V at 1.08 V, and the whole-circuit runs at ±1/4 full scale
       keep their densities, but the swing was not measured against
       ota1's linear range on transistors.
     - Bench ``model`` prints ``x1_swing_mv`` and ``x2_swing_mv`` at every
       corner. No row holds them.
   * - M3
     - minor
     - The comparator repeats its last decision for inputs below about
       0.3 mV and alternates between 0.3 and 0.8 mV, which one threshold
       cannot describe.
     - The model takes the threshold and hysteresis that explain most
       decisions of a slow triangle (1.07 mV of hysteresis at tt), and the
       deck prints how many decisions the fit misses. The cause in the
       latch was not traced.
     - comparator_offset deck inside bench ``model`` at every corner.
   * - M4
     - minor
     - Read at the operating point of the ota1 deck with the outputs at
       rest, the NMOS sinks, CMC devices and sink cascodes of ota1 sit up
       to 35 mV below their saturation voltage at every corner, on fold
       nodes of 0.20 to 0.38 V. At 140 mV a side the output cascodes fall
       87 mV below at ff_hot.
     - None yet. A replica cascode bias with wider sinks of lower vdsat
       would give the stack its margin; a resize alone did not (design
       notes, section 9 item 4). No row fails (ota1_gain 72.5 dB at worst,
       ff_hot).
     - Bench ``ota1`` (rows ``ota1_gain`` and ``ota1_pm``) at every corner.
       The device table is in the design notes, section 2.1 item 13.

5 Review of the signed-off modulator
====================================

The modulator with every row met was read again against the loop's own
conditions: the integrators' output swing, mid-rail inputs on the sampling
gates, the bias block's current in every block bench and slowly moving
comparator inputs. Findings V4, V6 and V7 concern the behavioural model. W2
and W3 come from a reading of the plan for the conditions of use.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 24 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - V1
     - serious
     - ota1's gain falls with output swing (58.6 dB at ±225 mV a side at
       ss_cold, 53.9 dB at ff_hot, ideal 10 µA), while x1 peaked at 216 to
       230 mV a side at −6 dBFS, and ota1_gain was measured at zero swing
       only.
     - a1 and a2 are both 1/4 (Ci1 10 pF, Ci2 1 pF a side, summer
       1 : 8 : 16), which halves x1 and quarters x2. ota1's cascode biases
       were not re-centred, since no single bias of the present scheme keeps
       its NMOS stack saturated at every corner (design notes, section 9).
       The gain at swing holds without it.
     - Benches ``swing1`` and ``swing2`` (output forced through a feedback
       loop and swept, bias from the bias block) at every corner, rows
       ``ota1_swing_gain`` (at least 60 dB at ±200 mV a side) and
       ``ota2_swing_gain`` (at least 40 dB at ±200 mV a side). Bench
       ``model`` holds the largest x1 and x2 over eight tones below them
       (rows ``x1_peak`` and ``x2_peak``).
   * - V2
     - serious
     - The input gate (2/0.13 with 4/0.13) measured 48.5 kΩ at 0.55 V at
       ss_cold, and a mid-rail sample was 0.155 % short, while the settle
       bench sampled 0.85 V only.
     - The input gates are 8/0.13 NMOS with 16/0.13 PMOS and the CAL short
       gates 4/0.13 with 8/0.13. int2's gate needed no change.
     - Bench ``settle`` samples each side from 0.35 to 0.85 V in 25 mV steps
       after both DAC levels (row ``settle_sample``) and the CAL short after
       both levels (row ``settle_cal_sample``). Bench ``settle2`` samples x1
       from 0.45 to 0.75 V a side (row ``settle2_sample``). The settle bench
       was run once at the six crossings (design notes, section 9).
   * - V3
     - serious
     - ota1, settle, trim, offset and noise took IB from an ideal 10 µA
       source and their taps from bench sources, while the bias block gives
       6.3 to 14.4 µA over the corners.
     - Every block bench takes IB1 and IB2 from the bias block and the taps
       from the ladder. No ideal current source feeds a bias input. The
       bias block's flicker then raised the noise estimate on the drawn
       integrator over its limit, so its PMOS mirrors are sixteen times
       larger in gate area.
     - Every block row at tt, ss_cold and ff_hot in CI.
   * - V4
     - serious
     - The model has no integrator limit, and above full scale its
       integrators diverge and never recover.
     - The model takes each integrator's gain against swing and its swing
       limits from the swing1 and swing2 decks at the corner, and the input
       sampling error from the settle deck. The swing tables end at ±250
       and ±350 mV a side with both OTAs above 20 dB, so the limits sit
       there.
     - Bench ``model`` at every corner (rows ``sndr`` and
       ``recovery_cycles``, at most 128 cycles). ``make overload`` and
       ``make sixdb`` on transistors at ss_cold, outside CI, recorded in
       "Overload and -6 dBFS runs on transistors", sections 2 and 3.
   * - V5
     - serious
     - The comparator read 1.07 mV of hysteresis at tt with 36 of 121
       decisions wrong, 80 % of it from reltol 1e-3 and the rest from the
       latch's set devices loading sp and sn by the state of D. The ±1 mV
       alternation could not see it.
     - Two inverters from each regeneration node to a NAND set-reset latch,
       comparator decks at reltol 1e-4. The 25 fF on the regeneration nodes
       stays, because without it two 0.29 mV decisions went wrong at tt at
       reltol 1e-4.
     - Bench ``comparator`` adds a slow ramp of ±2 mV, 64 decisions up and
       64 down, with a signed fit (row ``comparator_hysteresis``, at most
       0.25 mV in magnitude) at every corner. tests/test_comparator.py and
       the threshold tests in tests/test_modelrun.py cover negative widths.
   * - V6
     - minor
     - SNDR had about 0.2 dB of real margin, and the 84 dB stretch needs
       less noise than the kT/C of a 2.5 pF Cs1.
     - None for the limit. The sndr row stays judged on the lowest record,
       now with the swing limits, compression and sampling error in.
     - Bench ``model`` at every corner.
   * - V7
     - minor
     - The model's tests miss a flipped, doubled or removed int1 leak, a
       second time constant off by 2 and a non-delaying second integrator.
     - Tests of the exact loop identity, of x1's leak with finite gain
       against the leaky-integrator formula, of the first step at code 0 and
       of x2's settling with a slow ota2.
     - tests/test_model.py, each test shown to fail on its slip by a patch
       in tests/faults applied to a copy of the model.
   * - V8
     - serious
     - The whole-circuit benches timed out at 35 minutes, and handover
       needed about 33 of them with eight runs on the machine.
     - Time-outs of about twice each run's measured time: mod_dc 65
       minutes, handover 70, agree 75.
     - The clean-clone CI run with each whole-circuit run's time (README,
       section 2). In that run the hand-over run took about 37 minutes and
       the whole run 67.5 minutes.
   * - W2
     - serious
     - A swing row at ±0.25 V a side cannot hold at 1.08 V with five stacked
       devices, and at a1 = 1/4 x1 never goes there.
     - a1 chosen first, then the swing rows written 10 % above the model's
       largest peaks.
     - Rows ``ota1_swing_gain``, ``ota2_swing_gain``, ``x1_peak`` and
       ``x2_peak``.
   * - W3
     - serious
     - Mid-rail cases at 0.55, 0.60 and 0.65 V miss the worst point below
       0.55 V.
     - Each side swept from 0.35 to 0.85 V in 25 mV steps.
     - Bench ``settle`` at every corner and at the crossings.

6 Review of the loop scaling
============================

Setting a2 to 1/4 as well as a1 changed the architecture, so the change was
reviewed against the specification and the plan alone, by hand and on the
ideal loop, with no circuit simulation. The bitstream of the ideal loop is
unchanged by the scaling, and the trim step, the calibration count and the
feedback factors were found sound. The findings and their handling are below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 24 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - F1
     - moderate
     - Peaks from one 523 Hz record understate the swing. Over 16 tones
       and 4 start points the noiseless ideal loop reaches x1 160 mV and x2
       281 mV a side at −0.5 dBFS, and offsets of ota2 and the comparator
       move the integrators' means, which the model leaves out.
     - The model bench takes the largest peak over eight tones from 131 Hz
       to 1.9 kHz, x1 up to −0.5 dBFS and x2 up to −1 dBFS, the level to
       which the plan asks ota2 to swing. Both swing rows sit at ±200 mV a
       side, with the peak rows at 181 mV.
     - Rows ``x1_peak`` and ``x2_peak`` of bench ``model``. The test
       ``test_peak_swings_take_the_worst_tone`` holds the tone sweep.
   * - F2
     - moderate
     - At +270 mV a side and 1.08 V, 85 C, ota2's two upper devices share
       210 mV, below 4kT/q each.
     - The x2 swing row is at ±200 mV, which leaves about 140 mV a device
       at 1.08 V.
     - Bench ``swing2`` takes the lower of the gains at +S and −S at every
       corner. The 1.08 V, 85 C crossing was not run for it.
   * - F3
     - minor
     - Gates four times the first cut scale to about 12 kΩ at 0.55 V at
       ss_cold, above the plan's 10 kΩ target.
     - Kept, because the settle bench shows the sampling error within
       17 bits over the whole sweep.
     - Bench ``settle`` (rows ``settle_sample`` and ``settle_cal_sample``)
       at every corner, and once at the six crossings.
   * - F4
     - minor
     - kT/C of Cs2 is referred to the input through a1, so a1 = 1/4
       doubles it to 1.41 µV at 85 C, more than the 1.0 µV allowance of
       the later stages.
     - The allowance is 1.5 µV.
     - Bench ``noise`` at every corner.
   * - F5
     - minor
     - In CAL x1 spans about 415 mV differential at a1 = 1/4, so the count
       error over a step is up to 0.10 mV, not the plan's 0.03 mV, and the
       residual budget is 0.41 mV.
     - None in the design. The residual is still within 0.5 mV.
     - Bench ``cal`` at every corner (row ``residual_offset``).

7 Change of the trim units
==========================

The architecture lets an inactive trim unit keep both plates at rest, so that
only stepping units add kT/C. The trim now joins the units of bit 4 while bit 5
is off, whether they step or not (design notes, section 9, item 13), which the
architecture did not foresee. The change was checked against the
specification and the architecture by hand and by the runs named below; no
separate review was held. The points raised and their handling are below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 24 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - G1
     - serious
     - Every joined unit carries the first OTA's offset, so with a count of
       joined units that follows the code the two signs of a bit part by
       2·Vos/(VTP − VTN). On the mismatch samples the worst bit weight error
       reached 0.337 steps against 0.25.
     - The units of bit 4 join with a zero step while bit 5 is off, so a
       code of one bit alone differs from code 32 by at most 16 joined
       units in place of 32.
     - Bench ``cal`` (row ``trim_weights_samples``) and bench ``trim``
       (row ``trim_weights``) at every corner.
   * - G2
     - moderate
     - 16 joined units at code 32 add their kT/C and raise the OTA noise
       gain, so the noise in use rises about halfway toward the full-trim
       figure (9.59 to 10.41 µV at ff_hot, 85 C). Joining all idle units
       would meet the row with more margin but gives the full-trim noise
       at every code.
     - Half the count was chosen. The noise row is judged at full trim,
       which is the worst case and is unchanged.
     - Bench ``noise`` at every corner, both cases; bench ``model`` judges
       the SNDR at code 32 and at full trim.
   * - G3
     - minor
     - The joined units enlarge the summing-node capacitance in phase 2 at
       code 32, which lowers the feedback factor there.
     - None in the design. The settle and ota1 benches run at code 32,
       so they now carry the 16 joined units.
     - Benches ``settle`` and ``ota1`` at every corner.
   * - G4
     - minor
     - The front-end offset grows by the joined units' share of the OTA
       offset.
     - None. The offsets stay far inside the trim span.
     - Bench ``cal`` (rows ``offset_span``, ``offset_sigma`` and
       ``residual_offset``) at every corner.

8 Review of the plan for the decimator
======================================

The plan for the sinc3 decimator, the logic on the transistor bitstream and
the CI time was read against the specification with small calculations and no
circuit runs. W2 and W3 of the same reading concern the conditions of use and
are in section 5. The other findings and their handling are below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 30 24 30

   * - id
     - severity
     - failing case
     - fix
     - covering test or run
   * - W1
     - serious
     - With D mapped to ±1 the sinc3 sum runs from −R³ to +R³, so
       3·log2(R) + 1 bits wrap at plus full scale, and +0.5 V maps to
       +2^23, which a 24-bit word cannot hold: an input held above full
       scale would read as negative full scale.
     - Registers of 48 bits (3·log2(R) + 2 or more at every rate) and DOUT
       saturating at +2^23 − 1.
     - Tests of the reference with all ones and all zeros at every rate;
       bench ``logic`` (rows ``dec_bench`` and ``dec_cases``) with both
       streams at every rate; the planted fault ``dec_narrow`` (registers
       of 37 bits) must fail ``dec_bench``.
   * - W4
     - serious
     - The model made its flicker in blocks of 131,072 samples with nothing
       below 3.9 Hz, and one word at R = 51,200 spans 153,600 samples, so
       the words' noise at 10 S/s read 0.70 µV.
     - Flicker over the whole record, down to 1/(record length), with the
       record length and lowest frequency beside each figure. Records of
       one block are unchanged to the last bit.
     - Tests of the flicker's spectrum and level over long records;
       ``make rates`` on the model bench's ff_hot folder gives the
       datasheet's noise table (3.04 µV at 10 S/s).
   * - W5
     - moderate
     - Four whole-circuit runs alone do not bring CI to 30 minutes, since
       the hand-over run is the critical path.
     - One whole-circuit run a corner, made by the agree bench and judged
       by mod_dc and supply as well. signoff starts the benches in the
       order of the locked rows, so the hand-over run cannot be moved
       first; signoff gets four slots beyond the cores for the benches
       that wait. The cal bench's trim deck was already the shortest that
       gives the offset, the step and all twelve weights.
     - Clean-clone CI with each run's share in the design notes, section 3.
       On commit 0bce32f the hand-over run ran from minute 6 to minute 45
       of the rows and the whole run took 67.8 minutes, so cpu_budget stays
       pending with that figure.
