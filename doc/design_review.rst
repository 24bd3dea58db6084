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
checked here by the shortest simulation named in its row. A row whose part
is not built yet also stands in signoff/pending.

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
       inverters), and each EN passes a latch only while IN is low.
     - tests/netlist.test counts the inversions from IN to each gate in the
       written netlist. The codes bench (start-up, code steps, VCC current at
       rest) is not built yet and is listed in signoff/pending.
   * - R2
     - PAE at ss_hot_low stays at 30 to 34 %, under the 35 % row, because the
       driver was sized at tt only.
     - high
     - Budgets at every corner; spec:pae is pending with each sizing run
       recorded as an attempt. Driver sizing at ss_hot_low and the PAE
       ceiling belong to step 2, not built yet.
     - Power bench at the three corners on the extracted netlist, in every
       ``signoff run``. Attempt 1 is the hand-sized record of the first
       landing (doc/classe_pa.rst, section 4).
   * - R3
     - The peak at ff_cold_high is 1.19 to 1.22 times tt, and the passive
       tolerances stacked at ff raise it further.
     - high
     - The locked corners stack wcs with L_SH x 0.95 and L_s x 1.05 at
       ff_cold_high. The record keeps 130 mV of margin there on the
       schematic.
     - spec:vdrain_peak in ``signoff run``; fault csh_shrunk. The crossings
       are not run yet and are listed in signoff/pending.
   * - R4
     - W_opt (0.50 to 0.63 mm) leaves 30 % conduction loss and misses drain
       efficiency at ss_hot_low.
     - medium
     - The stage keeps 0.98 mm. The start-width rule belongs to step 2, not
       built yet.
     - Not built yet (signoff/pending).
   * - R5
     - Sign-off of per-finger extracted netlists with long transients took
       43 to 63 minutes on two cores.
     - medium
     - The power bench runs twelve periods. A preset current in L_SH skips
       the supply ramp, so the last four periods are settled (drift under
       0.01 dB). Switch fingers are 10 um wide.
     - .ci/run prints the sign-off wall time; each landing note records it.
   * - R6
     - Inputs that pass one step and break the next (R_opt above the load,
       negative C_e, C_SH under the switch capacitance).
     - low
     - The record reader checks every key it needs, its unit and its range.
       The step checks belong to steps 1 to 3, not built yet.
     - tests/record.test with the cases in tests/cases/.
   * - R7
     - The switch gate sees 3.6 V at ff_cold_high.
     - low
     - None. The kit's own 3.3 V I/O cells see the same gate voltage at
       their fast corner.
     - doc/classe_pa.rst, section on device stress.
