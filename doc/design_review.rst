==========================================
First integrator: design review table
==========================================

1. Findings of the design review
================================

The findings R1 to R12 of the design review of the plan are each closed by a
test or a run. The table names that test and its state. A finding stays open
in signoff/pending (row ``unbuilt:review:Rn``) until its test has run.

.. list-table:: Findings R1 to R12
   :header-rows: 1
   :widths: 6 24 40 30

   * - No.
     - Finding
     - Test or run that shows it
     - State
   * - R1
     - Common-mode loop through cap1 is positive feedback
     - cm_loop bench (loop gain through cap1 with a Tian probe, 50 mV kick)
       and startup bench, five corners, schematic then extracted
     - closed: the loop through cap1 is negative with 98 deg to 133 deg of
       margin on the extracted integrator at five corners, the CMFB loop
       alone keeps 56.3 deg to 67.4 deg and a damping of 0.544 to 0.688
       after the zero of rz and cz, the 50 mV kick settles in 1.5 us at
       most, and start-up holds every bound, each a gating goal (cm_loop,
       startup, ``signoff run signoff/integrator.toml`` at 4d26670,
       doc/integrator.md sections 5 and 6)
   * - R2
     - Feedforward current too low for GBW and phase margin
     - ota_ac on the schematic with the feedforward current swept from 2 uA
       to 6 uA per side, gbw_mhz against 1.1 gmff / CL
     - closed on the schematic (benches/ota_sweep/run.sh, doc/ota.md
       section 7): below about 3.5 uA the margin falls under 60 deg; from
       4 uA to 6 uA the unity-gain frequency lies within 11 % of the hand
       figure
   * - R3
     - Modulator run on the extracted integrator cannot finish within CI
     - timing calibration of a synthetic netlist (doc/sim_budget.md), then a
       timed 256-clock run of the extracted integrator at tt
     - held: the extracted integrator (77 transistors, 32 resistors) would
       take 13.1 to 15.4 minutes a full run with the default solver and 6.9
       to 7.4 minutes with KLU, without room for the 25 % spread
       (doc/sim_budget.md section 8.7); the modulator bench itself takes
       13.4 to 14.7 minutes a run at five corners with KLU
       (doc/sim_budget.md section 10, 1978c15)
   * - R4
     - Current budget undercounts; forward-only bias cannot lower the current
     - sizing check of the device study (doc/devices.md sections 6 and 7),
       then modulator.current_ua at five corners with vbn and vbp flagged at
       a clamp
     - sizing check passes in the tests; extracted OTA at five corners:
       28.9 uA to 31.4 uA with both wells inside 0.05 V to 0.35 V of forward
       bias (ota_op, doc/ota.md sections 3 and 10), 42.4 uA with the reference and
       the DAC share of 10.8 uA at low resistors by hand; the modulator
       bench gives 37.9 uA to 43.3 uA at five corners with both wells
       inside their window, 1.8 % to 2.8 % above the hand sum, outside the
       sign-off run (doc/modulator.md section 8, 1978c15)
   * - R5
     - Short-form SNDR does not see flicker noise below about 1.5 kHz
     - static noise case at tt, white source against .noise within 0.5 dB;
       full form once within 1 dB of the short form
     - white source sized to the .noise integral over 20 Hz to 20 kHz:
       the static case reads +0.070 dB against .noise at tt
       (noise_static, ``signoff run signoff/integrator.toml`` at 871a8e9,
       doc/benches.md section 4); the full form with the shaped source
       reads 83.07 dB (run a) and 84.18 dB (run c) at tt against 84.21 dB
       for the short form; run a, 1.14 dB apart, is a listed miss of the
       1 dB (doc/modulator.md section 10)
   * - R6
     - OTA noise allowance costs more area than the limit
     - noise bench on the extracted integrator at every corner, 20 Hz to
       20 kHz and 1.46 kHz to 20 kHz
     - closed: the noise bench of the extracted integrator gives 21.29 to
       21.93 uVrms over 20 Hz to 20 kHz and 16.43 to 17.16 uVrms over
       1.46 kHz to 20 kHz at five corners, against the goal of 24.9 uVrms;
       at tt the four resistors give 8.062 uVrms against 8.072 uVrms by hand
       and the OTA 20.02 uVrms against twice ota_noise, 20.06 uVrms (noise,
       ``signoff run signoff/integrator.toml`` at 871a8e9, test
       noise_hand_extracted, doc/benches.md section 3)
   * - R7
     - Quarter-W input-pair fault does not fail the GBW row
     - the two quarter-W [[fault]] entries at tt, patched and unpatched
       gain_db and gbw_mhz side by side
     - closed: the faults input_pair_quarter_w_gain and
       input_pair_quarter_w_gbw are caught on the extracted OTA, 41.77 dB
       and 1.68 MHz at worst against 51.85 dB and 5.97 MHz unpatched
       (doc/ota.md section 8)
   * - R8
     - Halved cap1 can be absorbed by the one-bit quantiser
     - c1 sweep of the loop script from 0.5 to 2.5 with the swing limit;
       modulator bench on the patched copy
     - goals hold fu_khz between 150 kHz and 300 kHz (158.9 kHz to
       273.7 kHz extracted); the fault cap1_halved_fu_goal runs the window
       check on the patched copy (doc/integrator.md section 9); the c1 sweep
       of ``make model`` gives 36.7 dB at the patch's c1 for the reference
       loop (doc/loop.md section 6), but the patched copy reads 83.17 dB at
       ss_rchigh with the retuned loop (``signoff sim`` at 1978c15,
       doc/modulator.md section 8), so the SNDR entry would not catch it
       there: a listed miss; the entry is not added, for the CI time
   * - R9
     - Own deep n-well rule passes on its own planted fault
     - own guard-ring and deep n-well rule (checks/rings.lydrc) on the
       clean, deep-n-well-removed and ring-removed copies
       (tests/test_rings.sh, faults dnw_removed and guard_ring_removed)
     - run: only the clean copies pass; lvs does not see the removed deep
       n-well (fault dnw_removed_lvs, listed as a miss)
   * - R10
     - Replica current ratio moves with temperature
     - bias bench printing the OTA-to-reference current ratio at the five
       corners and the crossings
     - run: 144 to 157 times the reference at the five corners on the
       schematic (ota_op, doc/ota.md section 3), and 11.2 to 5,515 times at
       the crossings on the extracted OTA against 151.5 at 27 C
       (doc/crossings.md section 5); the ratio does not hold, as the finding
       expects, and the misses stand in signoff/pending
   * - R11
     - Forward-only body bias cannot hold the temperature crossings
     - crossing report with ota_ac and a 256-clock modulator run at the
       three crossings
     - open: the crossing report (doc/crossings.md, `make crossings`) gives
       ota_ac, ota_op, integ, cm_loop and startup at ten crossings with the
       current, the wells and the output common mode; the 256-clock
       modulator run is not made
   * - R12
     - Hand-over view comparison barely sees the OTA
     - view bench on a copy with the model's unity-gain frequency halved
     - closed: the view bench sets the model from the row of
       views/integrator_corners.txt alone and compares the model OTA's gain
       and unity-gain frequency with ota_ac and the model integrator's phase
       at 2 MHz and unity-gain frequency with integ at five corners (goals on
       spec.view_gain, spec.view_gbw, spec.view_phase, spec.view_fu); the
       fault view_gbw_halved and the case view_gbw_halved of
       tests/test_view.sh fail it (doc/datasheet.md section 6)

2. Findings of the review of the revised plan
=============================================

The review of the revised resistor and simulation plan raised the findings
R13 to R17. Each is closed by the test named below and stays in
signoff/pending until that test has run in full.

.. list-table:: Findings R13 to R17
   :header-rows: 1
   :widths: 6 24 40 30

   * - No.
     - Finding
     - Test or run that shows it
     - State
   * - R13
     - The 8-minute bound fails at the revised caps, and ten modulator runs
       overrun CI on two cores
     - timing bench at the long-unit plan, N = 120 at tt, ss and ff, each
       twice, against the 6.25 ns reference (doc/sim_budget.md section 8),
       then a timed 256-clock run of the extracted integrator
     - held: N = 120 takes 8.6 to 9.0 minutes on the slower repeat; the cap
       is set to 90 transistors (7.7 minutes at ss); the extracted
       integrator needs 15.4 minutes on the slower repeat, 7.4 minutes with
       KLU (doc/sim_budget.md section 8.7)
   * - R14
     - Dummy fingers would break the transistor cap
     - transistor-instance count of the extracted OTA and integrator,
       printed with their datasheets, against the cap
     - closed: the extracted integrator holds 77 transistors (53 in the
       OTA) against the cap of 90 and 32 kit resistors against 32
       (doc/integrator.md section 3, tests ota_count_extracted and
       integrator_count_extracted); the end dummies are poly stripes
   * - R15
     - A multiplier on a kit passive is silently dropped
     - ``make arrays`` simulates R1, every tap, the sense resistors and cap1
       from the extracted arrays within 1 % and counts the kit devices and
       any m= or mult= (benches/arrays, test arrays_run_real)
     - closed: 26 and 6 resistor devices, 102 tiles, no multiplier, R1
       49.0994 kOhm, cap1 15.409 pF and 15.415 pF (doc/tilers.md
       section 4)
   * - R16
     - The plan replaced the specified trnoise sources without saying so
     - trnoise at tt with one step a clock and the edges half a clock off
       the noise grid (doc/sim_budget.md section 8.4); static noise case and
       short-form modulator run with trnoise
     - trnoise ran without error, but its draws change between runs with a
       fixed seed (two static runs at tt read -0.28 dB and +0.96 dB), so the
       gated static case and short form use trrandom, stated as a deviation
       in doc/benches.md section 5; the test noise_static_repeat runs the
       static deck twice under one seed and finds the record unchanged; the
       full form with trnoise ran at tt and ss_rchigh, and one run at tt
       stopped where the noise grid met a register edge (kept as a listed
       case); the source now lies half a clock off the grid through a delay
       line, whose runs are open (doc/modulator.md section 10)
   * - R17
     - Unequal second-order distortion of the two R1 sides
     - terminal order of the p and n units in the extracted DAC array
       (res_dac_reversed of ``make arrays``), then thd_db of the integ bench
       at tt
     - closed: every unit has r0 on its _0 port and r1, the terminal that
       the substrate term reads, on the virtual-ground side; thd_db at tt is
       -67.4 dB on the extracted integrator (doc/integrator.md section 7)

3. Cases of the second review
=============================

A second reading of the plan raised three cases. Each was checked with the
shortest run that shows it, or, where the part is not built, its rule was
written into the description of the part and the case into signoff/pending.
The cases that held are listed below.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 30 8 32 30

   * - Case
     - Held
     - Run or rule
     - State
   * - 1. The 400-transistor cap does not meet the 8-minute modulator run
     - yes
     - timing calibration, ``bash benches/timing/run.sh``
       (doc/sim_budget.md sections 1 to 7)
     - superseded by the long-unit plan and R13
   * - 2. Common-mode stability and start-up are measured but have no pass
       limits
     - yes
     - [[goal]] bounds for cm_loop and startup at five corners
       (doc/benches.md section 2)
     - entered as stretch rows with goals, met at five corners on the
       extracted integrator (doc/integrator.md sections 5 and 6)
   * - 3. Integrator benches do not carry the specified output load
     - yes
     - 6 pF in parallel with 200 kOhm from each output to vcm on every
       integrator bench (doc/benches.md section 1)
     - carried by cm_loop, startup and integ; the noise and modulator
       benches are not built

Case 1 was run on a synthetic netlist with the planned counts of every device
kind. With the 378 short kit segments of the first plan a run took 150 to 220
minutes, so the plan moved to 32 long resistor devices. Section 8 of
doc/sim_budget.md holds the timing of that plan.

4. Findings of the review of the modulator bench plan
=====================================================

The review of the plan for the noise sizing, the static case, the modulator
bench and its budget raised the findings R18 to R22. Each stays in
signoff/pending until its test has run in full.

.. list-table:: Findings R18 to R22
   :header-rows: 1
   :widths: 6 24 40 30

   * - No.
     - Finding
     - Test or run that shows it
     - State
   * - R18
     - Loop with the integrator as built falls below 76 dB at the
       low-passive corners
     - loop script's corner table with the fitted lag and the RC spread;
       modulator bench SNDR at five corners
     - open: the corner table of ``make model`` gives 50.4 dB to 95.6 dB
       for the reference loop and 90.1 dB to 96.9 dB for the loop retuned
       once (doc/modulator.md section 3, 060483e); the bench's SNDR at five
       corners after extraction is not yet run
   * - R19
     - Static noise case cannot tell a correct source from one a factor of 2
       off
     - static case at tt, each bin referred to the input through
       ``|H(f)|^2``, eight records of 8192 clocks; a copy with the
       source doubled in power must fail
     - closed: the static case reads +0.070 dB against .noise with a
       scatter of 0.39 dB (115 effective bins), and the fault
       noise_source_doubled is caught at +3.08 dB (``signoff run
       signoff/integrator.toml`` at 871a8e9, doc/benches.md section 4)
   * - R20
     - Unclamped ideal states run away during start-up
     - modulator bench peak states at five corners and its run at ss_rchigh
     - open: the bench clamps and holds x2 and x3 and prints the peaks
       (0.205, 0.201 and 0.252 of full scale on the schematic at tt,
       doc/modulator.md section 7, 7ac897f); the five corners after
       extraction are not yet run
   * - R21
     - CI budget on two cores
     - a timed CI run on two cores, in the simulation-budget datasheet
     - open: CI without the modulator bench timed at 40.0 minutes on two
       cores at 5882ca6; its ten runs of 13 to 15 minutes would add about
       70 minutes, so the rows are not entered (doc/sim_budget.md
       section 10)
   * - R22
     - Short-form scatter and window
     - spectrum script's tests on synthetic records and the full-form
       comparison above 732 Hz
     - closed: the estimator's and the spectrum script's cases run in
       ``make test`` (doc/loop.md section 7, doc/modulator.md section 5),
       and the full form agrees with the short form above 732 Hz at tt and
       ss_rchigh within 2.86 dB, with measured offsets of 0.56 dB and
       1.70 dB against 1.47 dB and 1.42 dB expected from the flicker noise
       (benches/modulator/forms.tcl, doc/modulator.md section 10)

5. Findings of the review of the rival bias
===========================================

The review of the rival bias over temperature (plan section 12) raised the
findings R23 to R27. The rival is not built, so each finding is open in
signoff/pending.

.. list-table:: Findings R23 to R27
   :header-rows: 1
   :widths: 6 24 40 30

   * - No.
     - Finding
     - Test or run that shows it
     - State
   * - R23
     - Header and footer in series leave the output common mode no DC path
     - the rival's operating point and cm_loop at five corners and the
       crossings
     - not yet built
   * - R24
     - Headroom of the header with the constant reference
     - the rival's ota_ac and integ at the crossings, with the header's
       drain-source voltage
     - not yet built
   * - R25
     - Header bias mirror at the cold slow corner
     - the rival's ota_op at ss, -40 C, 1.14 V with the sink's drain voltage
     - not yet built
   * - R26
     - Well clamps against the supply rails
     - the rival's startup bench at the crossings, forward bias against the
       local rails
     - not yet built
   * - R27
     - CMFB drive against the p-well junctions
     - the rival's cm_loop at ss and fs with the CMFB output current
     - not yet built
