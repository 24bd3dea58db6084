=========================================
classe_pa design review
=========================================

1. Scope
========

This table follows every finding on the plan of the classe_pa stage and its
sizing tool, the failing case, what was done about it and the test or run
that covers it. Findings R1 to R7 come from the first review of the plan,
which worked by reading, hand calculation and schematic-level runs. Findings
S1 to S6 come from a second review, which worked by reading only; each was
checked here by the shortest simulation named in its row. Findings F1 to F4
come from the review of the first landing, which ran its extracted and
schematic netlists at the locked corners. Findings P1 to P5 come from a
reading of the plan's register, power-up clear and step 4 sections, and
findings Q1 to Q5 from a review of the two-level step 4, which ran record
E's rc-extracted netlist again before the plan was changed. Findings U1 to
U6 come from the same review, which tried the tool as a new user would on a
clean clone with an empty HOME. Findings V1 to V5 come from a review of CI
time, the drawn macro level of step 4 and the later blocks, which checked
V1 and V2 against the run folders of a sign-off run and ran V5 on the rc
extraction of commit 2f6a41f.
Findings T1 to T4 were found while step 1 of the tool was built and run,
T5 to T8 while step 2 was, T9 to T17 while step 3 and the pipeline of
steps 1 to 3 were, T18 while the five-corner lock was taken in, T19
while the loss budget was, T20 to T22 while the outside level of step 4
was, T23 to T25 while the register and the codes bench were, and T26
and T27 while the power-up clear was, T28 while the CI time was
cut, T29 to T31 while the runner, pool and readers were made one, T32
while the macro level of step 4 was begun, and T33 from runs of the
extracted macro outside the project's benches.
Findings W1 to W5 come from a review of the proposed input stage and
inductive-link design, which ran its own transients. A row
whose part is not built yet also stands in signoff/pending.

2. Findings
===========

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Inverting driver: code 7 with IN held low kept every gate at VDD, so
       VCC drove 0.36 to 0.50 A through L_SH and the first IN edge took the
       drain to 6.3 to 8.8 V. A step 0 to 7 and EN falling inside an
       on-phase also overshot.
     - high
     - IN to gate is non-inverting (gate = IN AND EN, a NAND and three
       inverters), and each EN passes a latch only while IN is low. The codes
       bench starts from rest with IN low, steps the codes 0 to 7 and back
       through the register, stops IN low and gives the largest VCC current
       over the last nanosecond, 10 ns after IN stops: 50 uA at tt and 170 uA
       at ff_cold_high on the extracted macro (.ci/run at commit e8b1e43).
     - tests/netlist.test counts the inversions from IN to each gate in the
       written netlist. spec:vdrain_peak_switching and the project row
       icc_rest (codes bench) in ``signoff run``.
   * - R2
     - PAE at ss_hot_low stays at 30 to 34 %, under the 35 % row, because the
       driver was sized at tt only.
     - high
     - Budgets at every corner; spec:pae is pending with each sizing run
       recorded as an attempt. Step 2 sizes the driver at ss_hot_low for a
       gate at 95 % of VDD and a 100 ps fall, and prints the loss product
       and PAE ceiling at each corner (36.7 % at ss_hot_low with the
       driver's own alpha). Finding T5 shows what those targets cost.
     - Power bench at the three corners on the rc-extracted netlist, in
       every ``signoff run``. Attempt 1 is the hand-sized record of the
       first landing: 33.3 % at ss_hot_low (studies of the hand-sized
       stage, section 2). Attempts 3 and 3b are step 2's sizings (sizing
       document, section 3.6), and attempt 4 the record of steps 1 to 3
       (section 4.5), at five corners in the classe_pa datasheet, section
       6.2 (rows R and C). tests/switch.test covers the ceiling (switch-ceiling-hand,
       its factor-of-2 and swapped-supply cases, and
       switch-ceiling-transistor-run) and tests/driver.test the driver
       choice.
   * - R3
     - The peak at ff_cold_high is 1.19 to 1.22 times tt, and the passive
       tolerances stacked at ff raise it further.
     - high
     - The locked corners stack wcs with L_SH x 0.95 and L_s x 1.05 at
       ff_cold_high. The pipeline sets V_CC from a 3.15 V peak target and
       the measured ratio of the extracted ff_cold_high peak to step 1's,
       and the record of steps 1 to 3 gives 3.121 V there and 3.123 V at
       the longest IN duty.
     - spec:vdrain_peak in ``signoff run``; fault csh_shrunk. The crossings
       are not run yet and are listed in signoff/pending.
   * - R4
     - W_opt (0.50 to 0.63 mm) leaves 30 % conduction loss and misses drain
       efficiency at ss_hot_low.
     - medium
     - Step 2 gives the start width, the larger of W_opt / sqrt(PAE target)
       and the width of a given conduction share at ss_hot_low, with the
       stage's measured supply current (T13). For pa990 (20 % share) it is
       1.22 mm, set by conduction, and drain efficiency at ss_hot_low is
       57.8 % on the extracted stage.
     - tests/switch.test, cases switch-start-width-* (the rule maximises PAE
       of the closed-form model, unequal coefficients in both orders) and
       switch-step-run.
   * - R5
     - Sign-off of per-finger extracted netlists with long transients took
       43 to 63 minutes on two cores.
     - medium
     - The power bench runs twelve periods. A preset current in L_SH skips
       the supply ramp, so the last four periods are settled (drift under
       0.01 dB in the first-landing run). Switch fingers are 10 um wide.
     - .ci/run prints the sign-off wall time; each landing note records it.
   * - R6
     - Inputs that pass one step and break the next (R_opt above the load,
       negative C_e, C_SH under the switch capacitance).
     - low
     - The record reader checks every key it needs, its unit and its range.
       Step 1 refuses D outside 0 to 1, q without a solution, KP under
       0.05, Q_L not above KX, and a missing, non-numeric or garbled key,
       naming the key and writing no record. Step 3 refuses R_opt at or
       above the load, and the pipeline refuses a MIM part of C_SH of zero
       or less after the switch output and wiring capacitance are taken
       off, and checks the whole design file before any run.
     - tests/record.test with the cases in tests/cases/records/;
       tests/designset.test with the design files in tests/cases/designs/,
       each check just inside and just past its edge (sizing document,
       section 2.4); tests/matching.test and tests/pipeline.test with the
       cases in tests/cases/pipeline/ (sizing document, section 4.6).
   * - R7
     - The switch gate sees 3.6 V at ff_cold_high.
     - low
     - None. The kit's own 3.3 V I/O cells see the same gate voltage at
       their fast corner.
     - classe_pa datasheet, section 8 (Device stress).
   * - S1
     - VDD and VCC come up while IN idles high. The latches are opaque and
       can wake at 1, so a segment conducts dc through L_SH. The same holds
       when EN is cleared in IN's last high phase and IN then stays high.
     - high
     - Fixed for power-up: a level-sensing clear in the macro holds every latch
       output at 0 while VDD is below about 1.4 V (datasheet, section 10).
       Before it, with IN held high while VDD ramped and EN at 0, VCC drew 73.6
       mA at tt and 290 mA at both fast corners through latches that woke at 1,
       and the drain rang to 6.42 V at ff_cold_high_bcs when IN fell (.ci/run
       at commit e8b1e43). With the clear, the same codes bench run kept every
       gate off at every corner, with at most 282 uA from VCC and 1.24 V on the
       drain (.ci/run at commit 29ae211), and the power-up deck kept every gate
       off through the DC sweep and both ramps (datasheet, section 10). Not
       fixed for a stop with IN high: the clear acts at power-up only, so the
       datasheet still requires a full low phase of IN after EN reaches 0
       before IN stops low, and the codes bench's main run follows that rule.
     - Project rows vdrain_peak_in_held_high and icc_in_held_high (codes
       bench), power_up_gates_off, power_up_icc and power_up_release
       (power-up deck) in ``signoff run``; the planted fault
       clear_two_segments; tests/cases/in_held_high.sp (schematic, tt).
   * - S2
     - The port table asked for a square wave, while the peak depends on the
       duty, and no duty tolerance was stated.
     - medium
     - Fixed: the record holds the duty and its tolerance (50 % +- 2 %), the
       datasheet states both, and a project row holds the steady-state peak
       at the longest duty. The codes bench runs at the longest duty by
       default, so vdrain_peak_switching is judged there.
     - spec:vdrain_peak_long_duty and spec:vdrain_peak_switching in
       ``signoff run``.
   * - S3
     - P_in as the average power of an ideal IN source is near zero, so
       driver power moved onto IN would vanish from PAE.
     - medium
     - Fixed in the measurement: P_in is VDD times the average of the
       current that the IN source pushes out. The extracted IN capacitance
       is about 62 fF, and the datasheet allows the source 80 fF.
     - tests/measure.test (measure-pin-both-ways) against the hand value.
   * - S4
     - Metal was budgeted at code 7, but at code 1 one segment carries the
       whole switch current.
     - medium
     - Fixed: every segment's stripes, vias and source metal are drawn for
       50 mA rms in segment 0's 14 fingers. A schematic run at ff_cold_high
       found at most 3.0 mA rms a finger, in segment 0 at code 1.
     - Schematic probe run of the first landing (studies of the hand-sized
       stage, section 3). It was not run again on record E, whose segments
       have 17, 34 and 68 fingers. The metal-current study at codes 1 and 7
       on the extracted stage took its place (finding Q3).
   * - S5
     - The segment register can load any code at once, and a reset jumps
       from 7 to 0, while the codes bench ramps the codes itself.
     - medium
     - Fixed: rtl/segment_register.v steps one LSB at a time, at least three
       IN periods apart, towards a loaded code and towards 0 on a reset while
       running. The codes bench loads 7 from 0 and resets from 7 through the
       register's Verilator model. A copy that jumps at once took the drain
       to 3.32 V at ff_cold_high and 3.42 V at ff_cold_high_bcs (codes bench
       on the uncommitted tree that became commit 7ef9227), against 3.19 V
       for the stepping register at ff_cold_high (.ci/run at commit
       e8b1e43), so the jump is planted as a fault.
     - tests/register.test (Icarus testbench tests/register_tb.v: every pair
       of codes, a reset from 7, a load during a step, strobes on both sides of
       IN's edge, and three mutants that must fail); the register_jump fault,
       caught by spec:vdrain_peak_switching.
   * - S6
     - Enable bits that change near IN's rising edge are latched as a wrong
       code, or give a short gate pulse.
     - medium
     - Fixed in the register: all three bits are launched together from
       IN's rising edge. The latch window was measured on the extracted macro
       (``make latch-window`` at commit 5dc4474): at ff_cold_high an EN0 edge
       from 280 ps to 40 ps before IN's rising crossing of VDD/2 gives a runt
       or late gate pulse when rising, and from 220 ps to 180 ps before it
       when falling. EN must therefore be settled 300 ps before IN rises and
       may change from 20 ps before it, so a launch from IN's rising edge that
       settles within IN's high phase (485 ps at the shortest duty) is inside
       the window. At ss_hot_low a rising EN0 is never taken in the sweep and a
       falling one only from 420 ps before the edge, outside it (T23).
     - ``make latch-window`` (studies/latch_window.tcl, classe_pa datasheet,
       section 9.2); tests/latch_window.test; tests/register.test (launch
       edge).
   * - F1
     - The same record gives 37.1 % PAE at ss_hot_low on the schematic,
       35.1 % with capacitance-only extraction and 33.3 % with rc
       extraction, so the layout costs more than the gap to the 35 % row.
     - high
     - Extraction-loss study by netlist and net group. The largest shares
       were the switch source return and the ground of the output
       capacitor, so the source now returns on a TopMetal2 plate over the
       switch and C_P's ground crosses the bank on a 24 um TopMetal2 strap.
       With the driver repair of F4, rc PAE at ss_hot_low rose from 33.3 %
       to 33.6 %. The rest of the wiring loss (1.2 points) is spread over
       the drain bus, the source stripes and the bands, and PAE stays in
       signoff/pending as attempt 2. Judging candidates with the layout's parasitics belongs
       to step 4, not built yet.
     - ``make extraction-loss`` (studies/extraction_loss.tcl), tables of
       the hand-sized stage in the studies of the hand-sized stage, section
       2, and of record E in the classe_pa datasheet, section 6.2;
       tests/extraction.test for the group
       shorting; spec:pae in every ``signoff run``.
   * - F2
     - The schematic alone puts the ff_cold_high peak above 3.3 V (3.40 V,
       3.44 V at the longest duty); the DRAIN wiring capacitance of the
       layout holds it at 3.19 V, so a layout change that removes it breaks
       the peak row.
     - high
     - The repair added DRAIN to VSS capacitance (TopMetal2 over the drain
       bus) and lowered the ff_cold_high peak, so VCC and C_SH were left as
       they were; the peak rows keep their margin. Per-finger parasitics in
       step 4 are not built yet.
     - spec:vdrain_peak and vdrain_peak_long_duty in every ``signoff run``;
       the extraction-loss table gives the schematic, capacitance-only and
       rc peaks at each corner.
   * - F3
     - pout_drift_db was printed and held by no row, so a deck that had not
       settled would have been judged as if it had.
     - medium
     - Project rows pout_settled and pout_settled_long_duty hold the drift
       between the last window and the four periods before within -0.02 and
       +0.02 dB at every corner.
     - Both rows in every ``signoff run``; tests/measure.test
       (the four measure-settled cases) with synthetic waveforms 0.0001 dB inside and
       past each bound, rising and falling.
   * - F4
     - The gate lines and the VDD rail carry the driver's peak currents, and
       neither DRC nor sign-off judges current density.
     - medium
     - The rms currents of the VDD rail, every last-stage finger and the
       gate straps, from the rc-extracted bench at ff_cold_high and the
       longest duty, were held against the SG13G2 Process Specification
       limits. The gate straps were over by up to 3.7 times, so the last
       stage's NMOS is split on either side of its PMOS, the Metal2 strap
       fills the space under the drivers and a 2.86 um Metal1 strap lies
       under it, and source stripes gained Metal4. The last-stage drain
       stripes were 22 to 27 % over on Metal2, and Metal3 there cost 0.46
       points of PAE, so the driver fingers were narrowed from 5 um to at
       most 3.9 um (commit 2418ced). The NMOS drain stripe now uses 99.8 %
       of its rating and the PMOS one 96 %, and PAE moved by less than 0.1
       point. The kit gives no peak-current limit, so the peaks stay
       unjudged in signoff/pending.
     - ``make metal-current`` (studies/metal_current.tcl), table in
       classe_pa datasheet, section 7.3; tests/extraction.test for the probes,
       the strap cuts and the current figures. The study runs outside CI.
   * - P1
     - With IN stopped low the latches are transparent, so a register that
       wakes at 7 switches every segment on at the first IN edge.
     - high
     - Fixed in the register: POR_N clears the outputs, the target, the step
       spacing and the synchronizers at once, with no IN edge. The codes
       bench's register model wakes at 7 and is cleared before IN starts, in
       every run.
     - tests/register.test (cases from X and from 7 with IN stopped); the
       codes bench in ``signoff run``.
   * - P2
     - One candidate on extracted views costs at least 450 core-seconds at
       three corners, so a search over 14 to 16 variables does not fit.
     - high
     - Not built yet. Step 4 searches at most eight variables on the
       schematic with parasitics, with an evaluation count from a stated
       core-hour budget.
     - Not built yet (plan:step4 in signoff/pending).
   * - P3
     - Lumped parasitics do not follow the width, so a narrower switch keeps
       wiring capacitance that its layout lacks.
     - medium
     - Not built yet. Parasitics per finger, and a redraw when the width
       moves by more than 5 %.
     - Not built yet (plan:step4 in signoff/pending).
   * - P4
     - The latch window cannot be measured with EN launched one bridge delay
       after IN's edge.
     - medium
     - Fixed: the codes bench states its launch (EN 100 ps after IN crosses
       VDD/2, 50 ps ramps), and a separate study sweeps an EN0 edge from 300
       ps before to 300 ps after IN's rising edge in 20 ps steps on the
       extracted macro at ss_hot_low and ff_cold_high. The allowed
       clock-to-output range at ff_cold_high is from -20 ps to 710 ps after
       IN's rising crossing. At ss_hot_low there was no range, because the
       latches could not be written (T23). The study has not been run again
       since the fix of T23, so the window at ss_hot_low is still to be
       measured.
     - ``make latch-window`` at commit 5dc4474 (classe_pa datasheet, section
       9.2).
   * - P5
     - A clear that acts through coupling works on a 10 ns supply ramp and
       not on a 1 ms ramp.
     - medium
     - Fixed: the clear senses the level of VDD through a diode-connected
       PMOS and a long NMOS, and the power-up deck holds IN high through a DC
       sweep of VDD from 0 to 3.6 V and ramps of 10 us and 1 ms on the
       extracted macro. Every gate stayed under 0.32 V and VCC under 0.6 uA, and
       the clear let go at 1.34 to 1.44 V (ngspice alone on the netlists of
       the sign-off runs at commits 29ae211 and fda8099; datasheet, section
       10.2).
     - Project rows power_up_gates_off, power_up_icc and power_up_release
       in ``signoff run``; tests/power_up.test for the deck's figures;
       tests/netlist.test (netlist-clear-every-latch).
   * - T1
     - The linear solve of step 1 without row exchanges (tcllib's
       solveGauss) returned a waveform that missed its own turn-on
       conditions at q = 0.5, D = 0.5, where a leading coefficient is zero.
     - medium
     - tcllib's solvePGauss, which exchanges rows (partial pivoting).
       The dc current is also taken from the inductor current and from the
       output power, and a solution whose two figures differ by more than
       1 ppm is refused.
     - tests/designset.test, case designset-conditions-met (five
       conditions at five points, q = 0.5 among them).
   * - T2
     - The closed form of the forced drain voltage divides by 1 - q^2, so
       q = 1 had no value.
     - medium
     - The resonant form is used within 1e-7 of q^2 = 1.
     - tests/designset.test, case designset-resonance-continuous.
   * - T3
     - Above q = 2.43 at D = 0.5 the equations still solve, but the drain
       swings below ground (to -9.25 V_CC at q = 2.8), where the switch's
       body diode would conduct.
     - low
     - Step 1 refuses a waveform that falls below ground off the switch.
     - tests/designset.test, case designset-file-refuses-negative_drain at
       q = 2.44.
   * - T4
     - The analytic peak assumes a sinusoidal load current. At Q_L = 6 it
       lies 4.6 % under the ideal-switch run of the same circuit, so a
       design sized to its peak limit by the set alone overshoots it.
     - medium
     - No change to the set. The sizing document states the allowance, and
       steps 3 and 4 judge the peak by simulation.
     - tests/designset.test, case designset-study-ideal-run; sizing
       document, section 2.2.
   * - T5
     - The driver targets of R2 (95 % of VDD and a 100 ps fall at
       ss_hot_low) need a last-stage NMOS of about 0.6 times the switch
       width and raise alpha from 1.5 to about 3. At step 2's 1.40 mm
       start width the chains draw 72 mW at ss_hot_low on the extracted
       stage, against 25 mW for the hand-sized chains, and PAE falls to
       17.2 %. The wider switch with the hand-tuned network also takes drain
       efficiency at ss_hot_low under its 50 % row.
     - high
     - The driver targets became inputs of the design file (T12). pa990
       asks for 85 % of VDD, a 200 ps fall and a 45 % gate duty at
       ss_hot_low, and step 4 must trade these against width and network.
     - Sign-off runs of attempts 3 and 3b on copies of this tree, sizing
       document, section 3.6; spec:pae in signoff/pending.
   * - T6
     - The slides' W_opt of 2.63 mm holds at alpha = 1, not at their stated
       alpha = 1.5 (2.15 mm), or at V_DD = 1.47 V.
     - low
     - W_opt is computed with the alpha of the driver's own load. The
       sizing document states what the slides' figure implies.
     - tests/switch.test, cases switch-wopt-slides and switch-wopt-command.
   * - T7
     - The driver search started its workers before it had checked every
       run folder, so a clash on a later folder left earlier workers
       running, and the next search could read their results as its own.
     - low
     - Every folder is checked before the first worker starts.
     - tests/workers.test, case workers-folder-exists-later (the pool moved
       into sizer/workers.tcl).
   * - T8
     - The driver testbench has an ideal drain waveform and no layout, so
       its power could differ from the stage's.
     - low
     - Checked against the power bench on the hand-sized record of commit
       a28fa6b: 24.26, 33.89 and 44.93 mW against P_VDD of 24.1, 34.2 and
       45.5 mW from its schematic netlist at the three corners. On step 2's record the
       extracted stage drew 72.3 mW at ss_hot_low against 73.5 mW on the
       testbench, and its gate reached 93.4 % of VDD against 97 to 99 %.
     - ``bin/classe-size driver --corner NAME``; sizing document, sections
       3.5 and 3.6.
   * - T9
     - The hand-sized network sits far from step 1's class-E point: its
       series branch adds 3.9 ohm of reactance where step 1 asks for
       13.4 ohm, with a loaded Q near 0.8 against the design file's 3, and
       its L_SH is 4.1 nH against 7.95 nH. A record written by steps 1 to 3
       is therefore a different stage, and any met row may move.
     - medium
     - The record of ``bin/classe-size all`` replaced the hand-sized one
       after its sign-off run met every row the hand-sized stage met. Its
       PAE is lower (T14).
     - Sizing document, sections 4.2 and 4.5; ``make record-check`` in CI.
   * - T10
     - Tcl divides whole numbers as integers. Q_m = sqrt(R_load / R_opt - 1)
       gave Q_m = 1 for R_opt = 18 ohm into 50 ohm, with a wrong C_P, L_m
       and L_s, and a driver stage of 14 um scaled or split into five
       fingers came out as 10 um.
     - medium
     - The divisions are in floating point.
     - tests/matching.test, case matching-whole-numbers; tests/driver.test,
       case driver-width-whole-number; tests/pipeline.test, case
       pipeline-scaled-whole-number.
   * - T11
     - The netlist wrote widths to four digits, so a driver PMOS of
       109.62 um was written 109.6 um while the layout drew 109.62 um. LVS
       passed within its size tolerance.
     - low
     - Widths are written to six digits.
     - tests/netlist.test, cases netlist-width-digits and
       netlist-layout-rows.
   * - T12
     - Driver chains that met the gate level and fall targets with a slow
       rise cut the gate duty to 35 or 36 % at ss_hot_low, and the stage
       built with them gave 11.5 dBm there, under the 12 dBm row, on the
       schematic bench.
     - high
     - The driver testbench measures the gate duty at VDD/2, and the design
       file gives a duty target with the level and fall targets. The NAND
       has a P/N ratio of 0.75, half the inverters', because its NMOS are
       in series.
     - tests/driver.test, case driver-figures-hand; tests/pipeline.test,
       cases ``pipeline-targets-duty-*``; sign-off runs of records A to E,
       sizing document, section 4.5.
   * - T13
     - The start width used step 1's lossless supply current, while the
       stage draws 0.62 to 0.70 of it at ss_hot_low, so the width rules
       sized for a current the switch never carries (1.22 to 1.31 mm).
     - medium
     - I_DC in step 2 is the lossless current times the design's
       current_ratio, measured on the extracted stage. The measured value
       moves with the stage, and the record's ratio is one round behind.
     - tests/switch.test, cases switch-figures-current-ratio and
       ``switch-step-current-ratio-*``; sizing document, section 4.5.
   * - T14
     - The stage drawn from step 1's nominal class-E point gives 28.5 % PAE
       at ss_hot_low, 5 points under the hand-sized stage. Its peak factor
       of 3.6 holds V_CC to 0.84 V, where the hand-sized network peaked at
       2.46 times V_CC and ran at 1.06 V.
     - high
     - None in step 3, which builds the nominal point as the plan states.
       Trial runs show that a series inductance 7 to 14 % under step 3's
       lowers the peak ratio and gains about 1.5 points, and step 4 must
       search the network off the nominal point.
     - Sign-off run of record E, sizing document, section 4.5; spec:pae in
       signoff/pending, attempt 4.
   * - T15
     - The chains of the smaller segments are scaled from the widest
       segment's and did not always meet the targets: segment 0 of record C
       reached 81.4 % of VDD with a 35 % duty at ss_hot_low, and with 3.3 um
       fingers the least-power chain's segment 1 did not run, which stopped
       step 2.
     - medium
     - The scaled chains are run for the ranked candidates in turn, and the
       first whose smaller chains meet the targets is taken. A chain given
       from an earlier round is not tried again, and one that fails there
       still stops step 2.
     - Output of ``bin/classe-size all`` (every segment met for pa990);
       sizing document, sections 3.7 and 4.4; tests/pipeline.test, case
       pipeline-chain-given (listed miss).
   * - T16
     - The planted fault csh_shrunk is a patch of the record's lines, so
       every new record of the pipeline needs the patch written again.
     - low
     - The patch names the record's values, and a patch that no longer
       applies fails the fault check in sign-off, so a stale patch cannot
       pass.
     - ``signoff run``, check faults.
   * - T17
     - With last-stage PMOS fingers of 3.76 um, a PMOS drain stripe of
       record C carried 1.20 mA rms at ff_cold_high, 111 % of its 1.08 mA
       rating on Metal2, and with NMOS fingers of 3.25 um an NMOS drain
       stripe of record D carried 1.184 mA against 1.18 mA.
     - medium
     - Driver fingers are at most 3.0 um, and the driver search passes the
       limit to its workers, which used their own default before.
     - ``make metal-current`` on the committed record, datasheet, section
       7.3.
   * - T18
     - .ci/run must end within 45 minutes on eight cores and 100 minutes on
       two, and a run past 120 minutes never lands. At commit 2f6a41f a
       clean clone with an empty HOME took 2456 s on eight cores, 2311 s
       of it in the sign-off (spec rows 918 s, planted faults 1392 s), and
       earlier runs pinned to two cores were stopped in the planted faults
       after 63 minutes (commit 8f9d4ec) and 71 minutes (commit fda8099).
       The spec rows made 41 runs of 6428 run-seconds, and each simulated
       fault ran its row at all five corners: register_jump's five codes
       runs took 431 to 479 s each on the two slots that the sign-off gives
       a fault on eight cores, and on two cores they would pass the
       sign-off's 60-minute time-out (findings V1 and V2).
     - high
     - Four changes were taken, each shown by the same runs before and
       after (section 3). Each simulated fault is judged on a project row
       that repeats its locked row at the one corner of its catch, so it
       costs one run in place of five. The inductor-end rows no longer
       repeat each fast corner's own ends, which the long-duty row already
       runs (26 power runs become 24). The power and codes benches run on
       KLU with a 1 TOhm shunt on every node (finding T28), about four
       times as fast with no row figure moved by more than 0.72 mV or
       0.003 points, and the codes bench starts IN 1.5 ns sooner. A shorter
       rest phase of the codes bench, a power bench started nearer its
       steady state and a shorter power run were tried and not taken, and
       a split of the codes run was weighed without a run, for the reasons
       in section 3. On two cores at commit
       f7a595e the spec rows cost 1941 run-seconds and the faults 369.
     - .ci/run on a clean clone with an empty HOME at commit aa2de9c: 770 s
       on eight cores and 1677 s pinned to two cores (taskset -c 0,1);
       section 3 gives the phases and every run.
   * - T19
     - The loss budget split P_VCC by element and missed P_VCC by +2.25 %
       at VCC x 1.40 with L_s x 0.64 at ss_hot_low, where the drain is at
       2.3 V when the switch turns on, though it closed within 0.6 % on the
       record.
     - low
     - The power that enters the switch fingers through their gates, which
       the gate-to-drain capacitance hands to the channel and which P_VDD
       already counts with the gate charge, is taken off the switch's share.
       The record then closes within +0.09 % and -0.65 %, and the route
       misses the 1 % bound by 0.005 points. The rest was not traced.
     - tests/budget.test (``budget-parts-hand`` with the gate-fed power);
       ``make loss-budget`` at commit e72f433 and the route runs of the
       sizing document, section 5.1.
   * - T20
     - A pattern search that polls VCC, L_SH and L_s along their axes
       stops on the edge of the peak rows: VCC up breaks the peak, L_s down
       alone lowers PAE, and the peak couples the two. On the same shape in
       closed form it stopped far from the optimum, and on x y under
       x + y <= 2 at (1.49, 0.51).
     - high
     - The outside level polls L_SH and L_s only and sets VCC at each
       point from the highest peak of the fast corners at the longest duty,
       because PAE rises with VCC on a fixed network and the peak is close
       to proportional to it. A full judgement whose only misses are peak
       rows scales VCC once more and is judged again.
     - tests/optimise.test: optimise-ridge-projected; optimise-ridge-both
       and optimise-closed-form-bound are listed misses of the search on
       its own.
   * - T21
     - Two extractions of one GDS by signoff number the pieces of DRAIN
       differently (842 lines of 10421 differ, with the same 9157 wire
       resistors and the same values), so a digest of the netlist file
       differs from one sign-off run to the next.
     - medium
     - The digest is taken over the netlist with element names cut to
       their letter and nodes cut to their net, lines sorted. Five
       extractions of the views of commits 19a3964 to a414da2 gave one
       digest.
     - tests/optimise.test (optimise-digest-renumbered,
       optimise-digest-value, optimise-digest-empty).
   * - T22
     - The inductor-end row gives every fast corner several composed runs
       at the longest duty, and the loss-budget and metal-current studies,
       which took the only one, stopped.
     - low
     - The studies leave out the runs with lsh_scale in their name.
     - tests/extraction.test (loss-composed-inductor-ends).
   * - T23
     - At ss_hot_low and ss_hot_low_wcs the enable latches of the
       extracted macro cannot be written: EN steps through every code and
       no switch gate rises. The INB clock of the three latches came from
       one 1.2/2 um inverter, and on the rc-extracted INB wire it swung
       from -0.97 V after IN fell to about 2.2 V before IN rose and lagged
       IN by 200 to 330 ps, against 50 to 60 ps on the schematic, so the
       latch's input stage lost to its feedback within IN's low phase. The
       schematic held every code at the same corner, and the power bench,
       whose EN is at VDD from the operating point, never writes a latch.
     - high
     - Fixed: each segment has its own 1.2/2 um IN buffer at the head of its
       rows, so INB runs only inside its column. The codes bench then held all
       seven codes at all five corners, both slow corners included (.ci/run at
       commit 29ae211). The outside level of step 4 was run again on the new
       extraction. The codes bench reads the code from the switch gates, and
       the project row codes_held requires all seven codes.
     - Project row codes_held (codes bench) in ``signoff run``;
       tests/codes.test (codes-gates-never-on).
   * - T24
     - ``make search-check`` failed on the netlist digest: the search's own
       extraction gave 4b6d895f twice, and every ``signoff run`` gave
       ea72baad for the same GDS. The two differ only in the wire
       resistors of the driver nets D0S0 to D1S2 of segments 0 and 1 (14
       against 13 pieces on D0S2, other values), which Magic splits
       differently from one extraction to the next, while every device and
       capacitor is the same. The best point's figures were 0.001 points of
       PAE and 0.1 mV of peak apart.
     - medium
     - The digest keeps every device and capacitor with its values and
       counts a resistor between two pieces of one net only by its net. A
       wider or moved wire also moves its capacitance, which the digest
       still sees, but a change of a wire's resistance alone is no longer
       seen (listed miss optimise-digest-value). The search was run again
       at the 10 ps step cap of the power bench and its log replayed from
       its runs with the new digest.
     - tests/optimise.test (optimise-digest-split, -capacitance, -device,
       -renumbered); ``make search-check`` in CI.
   * - T25
     - The register holds each code for three IN periods, which do not
       settle the stage: PAE over the third period at tt went 42.7 % at
       code 4 and 36.3 % at code 5.
     - low
     - The codes bench gives those figures as ramp figures only. With
       steady = 1 it drives EN itself for a given number of periods at
       each code and gives the settled power, efficiency and drift over
       the last four periods, for the datasheet's power-against-code table.
     - tests/codes.test (``codes-settled-*`` and ``codes-ramp-*`` cases).
   * - T26
     - The power-up deck's DC sweep of VDD on the rc-extracted macro found
       latches at 1 above the release at ff_cold_high (all three gates at
       VDD from 2.8 V, 562 mA from VCC), where both ramps kept them at 0.
       ngspice failed to converge at a few points of the sweep and fell
       back to gmin stepping from scratch, which lost the latches' state.
       Raising the iteration limit, gmin or abstol did not help (a run with
       2 mV steps was stopped before it ended). KLU kept the branch on one
       extraction, but on the next one it met a singular matrix at a piece
       of a driver net and stopped the sweep at its first point in .ci/run
       at commit 29ae211. The schematic sweep kept the latches at 0.
     - medium
     - The sweep runs on ngspice's default solver in two parts: up to 1.0
       V as it was, and from 1.0 V, where the clear is still on and the
       operating point is unique, with a shunt of 1 TOhm on every node (1
       pA at 1 V), which kept the branch at all five corners on the
       netlists of that run. With a 1 TOhm shunt from VDD = 0 the first
       operating point was not found (KLU stopped; the default solver was
       still searching when it was stopped after about 10 minutes), and a
       1 GOhm shunt changed the leakage below 0.5 V. The ramps run before
       the shunt is set, because with the shunt set first the 10 us ramp
       stopped on a time step too small at ff_cold_high.
     - Project row power_up_gates_off in ``signoff run``.
   * - T27
     - The power-up deck's 1 ms ramp at a 1 us step stopped on a time step
       too small at VDD = 0.52 V at ff_cold_high in .ci/run at commit
       5708323, so the three power_up rows gave no value and the fault
       clear_two_segments could not be judged. Magic's resistance network
       of the extracted macro differs from run to run (13 different
       netlists in 21 extractions of one layout); the same stop came back
       on 2 of 8 runs (4 netlists at both fast corners), always at the
       same instant and at a piece of segment 2's driver net, and stayed
       with Gear integration, a raised iteration limit, a larger gmin, a
       tighter abstol, reltol or vntol, KLU and a shunt capacitance on
       every node. At a 50
       ns step the 10 us ramp stopped in the same way at VDD = 0.70 V on 3
       of 26 runs. Earlier, a deck that ramped at 100 ns and 10 us steps
       stopped in the 1 ms ramp at ff_cold_high_bcs on the netlist that the
       sign-off run of .ci/run at commit fda8099 extracted (ngspice alone).
       The sign-off run of .ci/run at commit cb8a8d8, at 20 ns and 2 us steps,
       met the stop again in the planted fault clear_two_segments, whose
       own extraction stopped the 1 ms ramp at ff_cold_high at VDD = 0.59
       V. That fault gave no value and the run ended SIGNOFF FAIL, while
       the deck's spec runs at all five corners ran through.
     - medium
     - The ramps step at 20 ns and 2 us: all 26 runs (13 netlists at both
       fast corners) ran through, and the 1 ms ramp at 2 us also ran
       through on all 65 runs of the 13 netlists at five corners, in a
       deck whose 10 us ramp stepped at 50 ns. The stop
       is at one bias point of the step sequence, not a fault of the
       circuit (the same run went through at 0.9, 1.1, 1.5 and 2 us
       steps), so a new extraction can still meet one; no cause in the
       model or the solver was found. After the stop in the planted fault,
       the 1 ms ramp at 2 us ran on 24 extractions of the committed layout
       and of its copy with the fault (19 different netlists) at both fast
       corners: it stopped on none of the 24 clean runs and on 4 of the 24
       fault runs, whose segment-2 latch flipped during the ramp on 5 of
       the first 11 that ran through. Gear integration stopped 9 of 12 runs, a damped
       trapezoidal rule (xmu 0.4) 2 of 48, trtol 1 one of 24, and shunts
       of 100 TOhm and 1 POhm 3 and 13 of 48; a 1 TOhm shunt ran all 24
       through but kept every latch of the fault at 0, so it would hide
       the fault in that run. The deck therefore runs the 1 ms ramp alone
       (slow_ramp = 1) with rows of its own, so that a stop in it leaves
       the DC sweep and the 10 us ramp whole, and the fault's row is
       judged on the DC sweep and the 10 us ramp, where the DC sweep
       caught it on all six fault netlists tried (22.8 mA at 1.0 V, 363
       mA above it).
     - The ramp runs of commit 5708323's layout in the sign-off run of
       .ci/run; the 26 and 65 runs, and the runs of the 24 extractions of
       commit cb8a8d8's layout, are ngspice alone on saved netlists;
       planted fault clear_two_segments in .ci/run.
   * - T28
     - KLU alone cannot run the rc-extracted stage. On the extraction of
       commit 2f6a41f it warned of a singular matrix at the noise node
       (NOI) of a PSP device, finished the operating point by gmin
       stepping and had not ended the power bench at tt after 15 minutes,
       against 113 s on the default solver; an earlier extraction stopped
       it before the transient at the internal drain node of a driver
       PMOS. PSP103 ties the noise node to ground only through 1/mig,
       which vanishes while the device is off, and KLU has no absolute
       pivot tolerance to pass such a row.
     - medium
     - The power and codes benches set ``option klu`` and
       ``option rshunt=1e12`` (1 pA at 1 V on every node) before their
       transients. The power bench at tt then took 24 s, and the 36 runs
       of the spec rows on the extraction of commit 2f6a41f gave every row
       figure within 0.72 mV of drain peak, 0.003 points of PAE, 0.0003 dB
       of output power and 0.0003 dB of drift of the default solver's,
       with codes_held unchanged. The power-up deck stays on the default
       solver, because its DC sweep from VDD = 0 found no operating point
       with a shunt on every node (T26).
     - The 36 runs on eight saved extractions of one layout (288 runs,
       eight different netlists of ten extractions), all through with no
       singular-matrix, time-step or error line; ngspice alone on the saved
       netlists, in decks composed as the sign-off composes them.
   * - Q1
     - Once the network leaves the nominal class-E point, ff_cold_high
       (cap_cmim wcs) is no longer the highest drain peak: with VCC x 1.40
       and L_s x 0.64, ff with cap_cmim bcs peaked at 3.52 to 3.72 V. At
       ss_hot_low, cap_cmim wcs with L_SH x 0.95 and L_s x 1.05 lost about
       3 points of PAE.
     - high
     - The lock gained ss_hot_low_wcs and ff_cold_high_bcs, the extreme
       corners with the passives turned the other way, and every row is
       judged at five corners. On record E every row that was met stays
       met. PAE is worst at ss_hot_low_wcs (25.2 %), drain efficiency
       there is 50.8 % and the output power 12.50 dBm, and ff_cold_high_bcs
       peaks at 2.95 V against 3.12 V at ff_cold_high. The project rows
       hold the peak at the four inductor-end combinations of both fast
       corners at the longest duty (the corner's own ends under
       vdrain_peak_long_duty, the three others under
       vdrain_peak_inductor_ends and the two rows named after the fast
       corners), and the outside level of step 4 judges every candidate
       there.
     - Every ``signoff run`` (five corners and the inductor ends);
       classe_pa datasheet, section 5.2.
   * - Q2
     - A search that judges the drain peak only at the record's duty walks
       past a point whose peak at the longest duty is 15 mV from the limit.
     - high
     - Every candidate of the outside level is judged in full at the
       record's duty and at the longest duty allowed, at all five corners
       and at the four inductor ends of both fast corners, with 0.10 V of
       margin on each peak row. VCC is set from the highest end of each
       fast corner at the longest duty.
     - tests/optimise.test (optimise-long-duty-only, optimise-one-end-only,
       optimise-peak-inside); the outside level's log, sizing document,
       section 5.4. The codes bench runs at the committed record in every
       ``signoff run`` (classe_pa datasheet, section 9.4).
   * - Q3
     - Higher VCC raises the switch currents on a fixed layout, and at code
       1 segment 0 carries the whole switch current in its own fingers. No
       check sees either.
     - high
     - The metal-current study runs at codes 1 and 7 at both fast corners
       with a probe in every switch finger's drain and source, and prints
       the use of every rated piece and the highest. On record E no piece
       was over its rating. At the first outside level's point (VCC 1.0569 V) the
       switch source return at code 7 at ff_cold_high carries 126.3 mA rms,
       105.2 % of the spine taken alone, while segment 0's fingers use 87 % at
       code 1. The search does not run the study on its candidates, so the
       miss was listed in signoff/pending with its figure (plan:vss_spine_current)
       and a wider spine waited for the next run of the outside level.
       Since commit 29ae211 the spine is 9 um (135 mA); on that layout the
       study gave 126.3 mA rms, 93.6 %, at code 7 at ff_cold_high, and the
       row left signoff/pending.
     - ``make metal-current`` at commit 23546e4, and
       studies/metal_current.tcl at codes 1 and 7 on the layout of commit
       5708323; classe_pa datasheet,
       section 7.2; tests/extraction.test (the ``current-switch-*``,
       ``current-code-*`` and ``current-rating-*`` cases).
   * - Q4
     - P_out, drain efficiency and PAE averaged the whole load power,
       harmonics included. Record E at tt put 0.8 % of its load power in
       harmonics (14.731 dBm in all, 14.696 dBm at the fundamental).
     - high
     - P_out is the power of the fundamental in the load, over the same
       whole periods, and drain efficiency, PAE and the settling drift use
       it. The whole load power is printed as pload_total_dbm.
     - tests/measure.test: measure-fundamental-harmonics (hand Fourier sum
       with second and third harmonics), measure-fundamental-pure-sine,
       measure-fundamental-odd-samples (499 samples a period), the two
       measure-fundamental-drift cases and measure-pout on the resistive
       deck; sign-off run at commit 19a3964.
   * - Q5
     - A CI check of the record against a search log would compare a
       schematic estimate with an extraction, and would not see a layout
       change made after the search.
     - medium
     - Every log row names its level and the digest of the extracted
       netlist it was judged on. The best point is taken only from rows
       judged in full on the netlist that the sign-off run of CI extracted,
       the record must hold it, and its figures at every run must agree
       with that sign-off run's within the tolerances of the sizing
       document, section 5.3.
     - tests/optimise.test (the ``optimise-check-*`` and
       ``optimise-log-*`` cases: a garbled log, a stale digest, figures off
       in both senses just past their tolerance); ``make record-check`` and
       ``make search-check`` in CI.
   * - U1
     - Tcl reads 0x3E, 0b11 and 0o7 as numbers, 062 as octal 50 and 1e400
       as Inf. 062 as pout in a design file gave a complete 50 mW design
       with exit 0, csh_n 010 in a record wrote 8 capacitors, and 1e400
       reached the record as inf.
     - medium
     - One reader of numbers for the design file, the record, the limits
       file and every option: plain decimal and exponent forms within the
       double range, and whole numbers without sign or leading zero for
       counts. Step 1 and the record writer refuse a value that comes out
       infinite, with its key.
     - tests/record.test (the ``record-number-*`` cases), tests/designset.test and
       tests/pipeline.test (the ``number_*`` design cases, accepted 62.0 and
       6.2e1), tests/switch.test (switch-wopt-refuses-hex-a and the other
       option forms, switch-wopt-number-forms), tests/workers.test
       (the ``workers-count-*`` cases).
   * - U2
     - ``--record`` to a folder wrote DIR/DIR.tmp, and an unwritable place
       gave a Tcl stack trace.
     - low
     - step1, step2 and all check the record path before any run and stop
       with one line; the writer refuses a folder and removes its temporary
       file when a write fails, so an existing record stays as it was.
     - tests/designset.test (designset-record-folder, -under-file, -kept),
       tests/pipeline.test (pipeline-all-record-folder).
   * - U3
     - ``step1 designs/pa990.tcl``, as the README documents it, was refused,
       and no design file served both step1 and all.
     - low
     - step1 takes a design file of the pipeline's form (the peak limit and
       its ratio) and derives VCC as all does.
     - tests/designset.test, case designset-file-pipeline-form.
   * - U4
     - ``make test`` without PDK_ROOT failed 12 cases with Tcl traces, and
       ``make`` stopped in Magic.
     - low
     - The Makefile takes /opt/pdk when PDK_ROOT is not given, exports it,
       and stops with one line naming PDK_ROOT where the kit is not found.
       The README says where the results land and what a listed miss is.
     - tests/setup.test; ``make test`` on a clean clone with PDK_ROOT unset.
   * - U5
     - ``all`` printed nothing for 6.5 minutes on a loaded machine.
     - low
     - ``all`` and ``step2`` print a line on stderr as each step, corner and
       driver-search round ends, and at each tenth of the driver grid. The
       record does not change.
     - ``make record-check`` in CI (same record, line for line).
   * - U6
     - The process pool sat in sizer/driver.tcl though the command line used
       it too, and the segment weights were written in four places.
     - low
     - The pool is sizer/workers.tcl with its own tests. The weights are one
       list of the record package, from which the record check, step 2's
       segments, the driver search and the pipeline take them.
     - tests/workers.test; ``make record-check`` in CI.
   * - V1
     - The sign-off spent about 9500 run-seconds in its spec rows and about
       as much in its four planted faults at commit 2f6a41f, because each
       fault simulated its row at every corner, which on two cores is past
       the 120 minutes after which a .ci/run never lands. KLU met a
       singular matrix on that extraction.
     - high
     - Each simulated fault is judged on a project row at the one corner
       of its catch (vdrain_peak_ff_cold_high, vdrain_peak_switching_ff_cold_high_bcs,
       power_up_icc_ff_cold_high), and the locked rows keep every corner.
       KLU is taken with a shunt on every node, after it ran through on
       eight saved extractions (T28). Finding T18 gives the budget.
     - .ci/run pinned to two cores on a clean clone (T18).
   * - V2
     - Under the sign-off each fault gets max(1, cores / faults) run slots,
       so register_jump's five codes runs went in a chain on two slots on
       eight cores, and on two cores one after another past the
       sign-off's 60-minute time-out.
     - high
     - register_jump is judged at ff_cold_high_bcs alone, where the jump
       reached 3.531 V, so it makes one codes run.
     - Planted fault register_jump in ``signoff run``, caught in .ci/run
       on two cores at commits f7a595e and aa2de9c (3.531 and 3.532 V
       against 3.3 V).
   * - V3
     - The macro level of step 4 ranks candidates on power-bench runs at
       code 7, which give supply currents only, while segment 0's worst
       finger carries 87.6 % of its rating at code 1 and the source spine
       93.6 % at code 7 at ff_cold_high.
     - medium
     - Every macro candidate runs the metal-current study at codes 1 and 7
       at both fast corners, and a candidate over a rating is never best.
       Not built yet (plan:step4).
     - None yet; plan:step4 in signoff/pending.
   * - V4
     - The power bench holds EN at VDD from the operating point, so it
       never writes a latch, and the macro level moves the latch-clock
       wiring whose extraction stopped every write at both slow corners
       (T23).
     - medium
     - Every macro candidate runs one write of every EN bit at
       ss_hot_low, and a candidate that fails it is never best. Not built
       yet (plan:step4).
     - None yet; plan:step4 in signoff/pending.
   * - V5
     - The plan listed D as a variable of step 4, though a shorter duty
       lowers the fast-corner peak only a little.
     - low
     - D stays at 0.5 and is not searched. The review's runs on the rc
       extraction of commit 2f6a41f (not run again here) gave a worst
       fast-corner peak of 3.10 and 3.01 V at D = 0.45 and 0.40 against
       3.19 V, and with VCC raised by that ratio 30.5 and 26.8 % PAE at
       ss_hot_low against 31.6 %; D = 0.55 peaked at 3.38 V.
     - The review's runs, as recorded in this row.
   * - W1
     - An sg13_hv_pmos cross-coupled pair over sg13_lv_nmos inputs put 3.37
       V (tt) to 3.66 V (ff_cold_high) across the off input's drain against
       the 1.2 V device's 1.6 V model flags, and sg13_hv_nmos inputs at a
       0.4 to 0.8 V swing never toggled at any of five corners (the
       review's own transients on a schematic it sized).
     - high
     - The input stage restores a full 0 to 1.2 V swing in the 1.2 V domain
       first, then shifts with sg13_hv_nmos inputs, and the lv devices get
       a stress row. Not built yet (plan:pll_input_stage).
     - None yet; plan:pll_input_stage in signoff/pending.
   * - W2
     - Without trim the input stage gave 24.5 to 29.8 % duty at ss_hot_low
       and 40.2 to 44.2 % at ff_cold_high, and an RC average with ripple
       under a third of 2 % settles a 25-point error in about 96 periods,
       past the codes bench's 42. The fast-corner peak rises from 3.237 V
       at 54 % duty to 3.288 V at 56 %.
     - medium
     - An integrator forms the average, the register is held at code 0
       until classe_in flags its duty settled, and the codes bench runs
       once with classe_in driving IN at both fast corners. Not built yet
       (plan:pll_input_stage).
     - None yet; plan:pll_input_stage in signoff/pending.
   * - W3
     - With 4.66 and 10 nH coils of Q 30 the link presents 1.31 ohm at a
       coupling of 0.1, below R_opt (13.9 ohm), so step 3's check would stop
       the tool, and a network sized at 0.1 lets PAE fall from 43.7 to
       33.9 % at ff_cold_high and from 34.4 to 30.7 % at ss_hot_low across
       couplings of 0.05 to 0.2 (the review's runs on the committed stage's
       rc extraction).
     - high
     - Step 3 gains the step-up network (C_S in series, C_P across the
       primary) with the primary's loss, sized over both ends of the
       coupling range, and the rows are judged at both ends. Not built yet
       (plan:inductive_link_load).
     - None yet; plan:inductive_link_load in signoff/pending.
   * - W4
     - At a coupling of 0.05 the link passes 7.9 % of its input to a 50 ohm
       secondary load, so a drain efficiency taken at the secondary load
       read 5.1 % (ff) and 3.9 % (ss).
     - high
     - P_out, drain efficiency and PAE of pa990_link are taken at the
       primary's port, and the load power and link efficiency are printed
       as figures of their own. Not built yet (plan:inductive_link_load).
     - None yet; plan:inductive_link_load in signoff/pending.
   * - W5
     - At ff_cold_high the link's input power drifted +1.07 dB (coupling
       0.05) and +0.60 dB (0.2) after 12 periods against the 0.02 dB
       settling rows, and settled only after 36 and 24 periods.
     - high
     - The link bench presets its coil currents and capacitor voltages
       from a steady-state solve, and pa990_link is budgeted on two cores
       before its issue is filed. Not built yet (plan:inductive_link_load).
     - None yet; plan:inductive_link_load in signoff/pending.
   * - T29
     - Three ngspice runners failed a run by different rules. The
       optimiser's and the studies' runners looked only for "Error" or
       "error:" in the log, so a transient that stopped on a time step too
       small, was aborted or met a fatal line, which ngspice reports with
       exit 0 after writing its vectors up to the stop, would have been
       measured as a whole run, and a non-zero exit passed the studies'
       runner unseen.
     - medium
     - One runner (::classe::spice::run) serves the steps, the optimiser
       and every study, alone or through the one worker pool. A run fails
       on a non-zero exit or a log line holding error, fatal, failed or
       aborted, or a time step too small. One reader takes the "name =
       value" lines of logs and post scripts, refusing every garbled line
       of a post script, and one rewriter edits the decks that signoff
       composes.
     - tests/runner.test (a fatal line and a non-zero exit through every
       caller but the loss budget's and metal-current study's main, which
       need a composed deck from signoff sim); tests/spice.test (the
       ``spice-values-every-*``, ``spice-failure-*`` and
       ``spice-rewrite-*`` cases); ``make loss-budget`` at ss_hot_low
       before and after, same table.
   * - T30
     - Two readers of the sign-off TOML files differed: the corner reader
       split an inline table at every comma, so an array inside one (as in
       ``at = {ls_scale = [0.95, 1.05]}``) could not be read, and the row
       reader passed over any line it could not parse.
     - low
     - One reader (sizer/toml.tcl) for strings, numbers, booleans, arrays
       over one or more lines and nested inline tables, which refuses
       every other line and a key given twice. It returns strings and
       numbers alike, so a bound written as a string is taken as its
       number.
     - tests/toml.test; tests/optimise.test (optimise-bounds-garbled, and
       optimise-bounds-string, a listed miss).
   * - T31
     - Since the power bench took KLU (T28), the loss budget's probed deck
       (0 V probes in every switch gate lead and PMOS supply lead) stopped
       on a time step too small at 85 ps of its transient at ss_hot_low, on
       the extraction of commit cb8a8d8. The studies' runner of that commit
       reported only that the child process had exited abnormally, and the
       aborted run had still written its waveform file.
     - medium
     - The probed decks of the loss budget and the metal-current study
       run on the default solver (the line ``option klu`` is taken out,
       the 1 TOhm shunt stays). The saved probed deck then ran through in
       135 s with the shunt and 119 s without it (ngspice alone). The
       metal-current study was not run again.
     - tests/budget.test (budget-deck), tests/extraction.test
       (current-deck-default-solver); ``make loss-budget`` at ss_hot_low
       at commit cb8a8d8 with the same line taken out, and after the
       runner was made one.
   * - T32
     - The macro level's candidate record rounds each size to what the
       layout can hold: the switch width moves in steps of seven fingers
       (about 6 % at 119 fingers), a driver stage in whole fingers, and a
       driver factor just above 1 can split a stage's fingers again. Polls
       of the pattern search that are finer than these steps give the same
       record and spend a candidate's runs again.
     - low
     - None yet. A rounding of each point to the record it makes, as the
       outside level rounds VCC, L_SH and L_s, belongs with the rest of the
       macro level (plan:step4).
     - None yet; tests/macro.test gives the steps of the finger split.
   * - T33
     - The datasheet allowed VDD ramps with IN running and EN set, and
       claimed segments switch only between on-phases at slow corners.
     - medium
     - Reworded: EN 0 until VDD is in range; slow-corner steps may pass
       codes 0 or 7.
     - None.

3. Time table of finding T18
============================

Each .ci/run below ran on a clean clone with an empty HOME. The run at
commit 2f6a41f is the state before finding T18 was mended. Its spec rows ran
on an idle machine of eight cores, and its planted faults shared the machine
with one to six other ngspice runs from its 19th minute on. The two-core run
at commit f7a595e was pinned with taskset -c 0,1 while seven ngspice runs
of finding T28 shared the other six cores, and commit f7a595e differs from
aa2de9c only in the codes bench's start-up. The eight-core and two-core
runs at commit aa2de9c had the machine to themselves.

The phases of .ci/run are given in the following table, in wall seconds.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Phase
     - 2f6a41f, 8 cores
     - aa2de9c, 8 cores
     - f7a595e, 2 cores
     - aa2de9c, 2 cores
   * - make test
     - 77
     - 89
     - 85
     - 85
   * - record check
     - 58
     - 67
     - 213
     - 249
   * - views
     - 9
     - 12
     - 13
     - 12
   * - sign-off, in all
     - 2311
     - 601
     - 1293
     - 1330
   * - sign-off, spec rows
     - 918
     - 397
     - 1041
     - 1089
   * - sign-off, planted faults
     - 1392
     - 204
     - 251
     - 240
   * - search check
     - 1
     - 1
     - 0
     - 1
   * - .ci/run
     - 2456
     - 770
     - 1604
     - 1677

The two-core run at commit cb8a8d8, pinned with taskset -c 0,1, took 1424
s and ended SIGNOFF FAIL, because the planted fault clear_two_segments gave
no value: its 1 ms ramp stopped on a time step too small (T27). With the
1 ms ramp as a run of its own, .ci/run at commit 38e297f took 1442 s on two
cores (taskset -c 0,1: make test 88 s, record check 227 s, views 10 s,
sign-off 1116 s with 916 s of spec rows and 199 s of planted faults), and
at commit 07e5912 684 s on eight (taskset -c 0-7: 96, 77, 11 and 499 s,
with 350 and 148 s). Both ended SIGNOFF OPEN with every planted fault
caught (3.501 V, 3.531 V, 363422 uA and the LVS mismatch). The 1 ms ramps
took 25 to 27 s a run on two cores, and the runs of the DC sweep and the
10 us ramp 55 to 146 s.

The wall seconds of every bench run and every planted fault are given in the
following table. A run's seconds were read from its folder under
build/signoff/classe_pa: its run.log is created when the run is given its
core and last written when ngspice ends, so the post script is left out. A
fault's own line is its whole nested sign-off run, extraction included. A
dash is a run that the commit does not make.

================================================================  =======  =======  =======
Run                                                               2f6a41f  aa2de9c  f7a595e
================================================================  =======  =======  =======
codes ff_cold_high                                                532      140      116
codes ff_cold_high_bcs                                            548      145      137
codes ff_cold_high_bcs_in_hold_1                                  77       22       18
codes ff_cold_high_in_hold_1                                      80       20       20
codes ss_hot_low                                                  441      121      117
codes ss_hot_low_in_hold_1                                        65       23       20
codes ss_hot_low_wcs                                              425      123      107
codes ss_hot_low_wcs_in_hold_1                                    66       20       18
codes tt                                                          438      130      114
codes tt_in_hold_1                                                63       22       19
power ff_cold_high                                                124      26       23
power ff_cold_high_bcs                                            107      27       25
power ff_cold_high_bcs_duty_shift_1                               123      29       30
power ff_cold_high_bcs_duty_shift_1_ls_scale_0.95_lsh_scale_0.95  120      -        -
power ff_cold_high_bcs_duty_shift_1_ls_scale_0.95_lsh_scale_1.05  114      28       27
power ff_cold_high_bcs_duty_shift_1_ls_scale_1.05_lsh_scale_0.95  125      31       26
power ff_cold_high_bcs_duty_shift_1_ls_scale_1.05_lsh_scale_1.05  114      28       23
power ff_cold_high_duty_shift_1                                   118      34       23
power ff_cold_high_duty_shift_1_ls_scale_0.95_lsh_scale_0.95      121      30       23
power ff_cold_high_duty_shift_1_ls_scale_0.95_lsh_scale_1.05      127      28       27
power ff_cold_high_duty_shift_1_ls_scale_1.05_lsh_scale_0.95      128      -        -
power ff_cold_high_duty_shift_1_ls_scale_1.05_lsh_scale_1.05      120      31       29
power ss_hot_low                                                  108      26       23
power ss_hot_low_duty_shift_1                                     111      30       22
power ss_hot_low_wcs                                              112      28       22
power ss_hot_low_wcs_duty_shift_1                                 115      30       22
power tt                                                          113      27       24
power tt_duty_shift_1                                             122      28       24
power tt_sample_1                                                 107      29       26
power tt_sample_2                                                 105      31       26
power tt_sample_3                                                 101      30       28
power tt_sample_4                                                 115      33       27
power tt_sample_5                                                 110      30       29
power tt_sample_6                                                 113      31       27
power tt_sample_7                                                 132      27       26
power tt_sample_8                                                 125      29       24
power_up ff_cold_high                                             197      203      187
power_up ff_cold_high_bcs                                         177      187      191
power_up ss_hot_low                                               100      89       88
power_up ss_hot_low_wcs                                           95       99       93
power_up tt                                                       94       90       90
sum of the spec runs                                              6428     2135     1941
fault clear_two_segments                                          337      197      194
clear_two_segments: power_up ff_cold_high                         153      182      180
clear_two_segments: power_up ff_cold_high_bcs                     151      -        -
clear_two_segments: power_up ss_hot_low                           83       -        -
clear_two_segments: power_up ss_hot_low_wcs                       80       -        -
clear_two_segments: power_up tt                                   91       -        -
fault csh_shrunk                                                  285      40       43
csh_shrunk: power ff_cold_high                                    91       25       27
csh_shrunk: power ff_cold_high_bcs                                85       -        -
csh_shrunk: power ss_hot_low                                      98       -        -
csh_shrunk: power ss_hot_low_wcs                                  84       -        -
csh_shrunk: power tt                                              101      -        -
fault register_jump                                               1375     139      129
register_jump: codes ff_cold_high                                 450      -        -
register_jump: codes ff_cold_high_bcs                             479      124      114
register_jump: codes ss_hot_low                                   432      -        -
register_jump: codes ss_hot_low_wcs                               452      -        -
register_jump: codes tt                                           431      -        -
fault switch_half_width                                           3        3        3
================================================================  =======  =======  =======

The changes were tried as listed in the following table. Each was judged by
the same runs before and after at every corner against the tolerances of
the CI-time budget (2 mV of drain peak, 0.05 points of PAE or drain
efficiency, 0.01 dB of output power, no 0/1 figure changed). Core-seconds
are on two cores where the two-core run gives them (commit f7a595e) and
otherwise on eight.

.. list-table::
   :header-rows: 1
   :widths: 20 44 22 14

   * - Change
     - Runs before and after, and the largest figure moved
     - Core-seconds
     - Taken
   * - Fault rows at one corner
     - csh_shrunk, register_jump and clear_two_segments each make one run
       in place of five, and each is still caught with the figure of the
       run before: 3.501 V at ff_cold_high, 3.531 V at ff_cold_high_bcs
       (3.532 V at commit aa2de9c) and 363 mA at ff_cold_high, against
       3.3 V, 3.3 V and 1 mA.
     - faults 3261 to 321 run-seconds of ngspice
     - yes
   * - Inductor ends without a repeat
     - The ends that equal each fast corner's own scales were the long-duty
       row's run a second time (3.19228 against 3.1923 V at ff_cold_high,
       3.05533 V twice at ff_cold_high_bcs). 26 power runs become 24.
     - 248 at the default solver, about 50 on KLU
     - yes
   * - KLU with a 1 TOhm shunt on every node
     - On the 36 spec runs of one extraction: 0.72 mV of peak (codes bench,
       ss_hot_low_wcs), 0.16 mV in the power bench, 0.0027 points of PAE,
       0.0003 dB of output power and drift, codes_held unchanged
       (finding T28).
     - 24 power runs 2782 to 606, codes 2384 to 591, codes with IN held 351 to 95
     - yes
   * - Codes bench start-up from 6 ns to 4.5 ns
     - The start-up alone cost 8.4 s of a 117 s run at tt on KLU. At the
       ten codes runs the peak moved by at most 0.43 mV, the VCC current
       at rest by 0.004 uA and with IN held high by 0.05 uA.
     - about 3 a codes run, 18 in all
     - yes
   * - Codes bench rest cut
     - Read from the saved waveforms of commit 2f6a41f: the VCC current at
       rest, over the last nanosecond, still rings down after IN stops. At
       ff_cold_high it is 176 uA after 10 ns (the sign-off figure), and on
       the same waveform about 470 uA after 8 ns and 1430 uA after 6 ns,
       against the 1000 uA row.
     - about 20 a codes run for 2 ns
     - no, the rest row would lose most of its margin
   * - Codes bench split into parallel runs
     - Not run. The peak of the whole sequence falls at 20 to 30 ns, in the
       steps up and down, and a second part would first have to bring the
       register and the stage to code 7 (about 21 IN periods) on its own.
       On KLU a codes run is 107 to 145 s, no longer the longest pole of
       the spec rows on eight cores.
     - more on two cores, by the second part's lead-in
     - no
   * - Power bench started nearer its steady state
     - The L_SH preset at VCC over 10 ohm in place of 19 ohm (the current
       at IN's rising edge in steady state is VCC over 8.1 to 11.5 ohm) at
       tt, ss_hot_low, ff_cold_high and ff_cold_high_bcs settled no sooner:
       over 11 periods the drift was 0.023, 0.001, 0.032 and 0.027 dB
       against 0.004, -0.002, 0.020 and 0.012 dB with 19 ohm. The series
       tank's current and the capacitor voltages still start from the
       operating point, and the L_SH preset alone rang longer.
     - none
     - no
   * - Fewer power periods
     - Read from the saved waveforms of commit 2f6a41f at tt, ss_hot_low,
       ff_cold_high and ff_cold_high_bcs: cut to 10 periods, every figure
       of the last four periods but the drift stayed within tolerance (the
       peak moved by 1.5 mV at ff_cold_high), and cut to 9 the peak there
       moved by 8.2 mV. The drift row needs its two windows, and cut to 11
       periods the drift at ff_cold_high went from 0.011 to 0.020 dB,
       against its 0.02 dB limit.
     - about 2 a power run a period
     - no

The power-up deck is the largest cost left: 88 to 203 s a run, of which
113 s at ff_cold_high go to the first operating point of its DC sweep at VDD
= 0 (gmin stepping, source stepping and then the transient fallback), in a
timed copy of the deck. A start at that point that keeps the latches' state
would be the next cut.
