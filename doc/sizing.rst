=========================================
classe sizing tool
=========================================

1. Description
==============

The sizing tool is the Tcl package ``classe`` under sizer/ and its command
line bin/classe-size. It sizes a class-E stage with a finite dc-feed
inductance in four steps and writes one design record, from which the
netlist, the layout and the benches of classe_pa are built. Each step checks
its own results before it hands them on, names the key of any value it
refuses, exits non-zero and writes no record.

The steps and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Step
     - Command
     - State
   * - 1 Design set
     - ``designset``, ``study``, ``space``, ``step1``
     - built, section 2
   * - 2 Switch
     - ``measure``, ``wopt``
     - not built yet (plan:step2 in signoff/pending)
   * - 3 Matching
     - ``all``
     - not built yet (plan:step3 in signoff/pending)
   * - 4 Optimisation
     - ``optimise``
     - not built yet (plan:step4 in signoff/pending)

Every ngspice run of the tool has its own folder with its own .spiceinit,
which holds ngspice to one thread, and a HOME inside the folder, so that no
user .spiceinit is read. The tool reads ``name = value`` lines from the log.
An error line, a failed measure, a missing or non-numeric value, or a
non-zero exit of ngspice stops the step.

2. Step 1: design set
=====================

2.1 Method
----------

The design set follows Acar, Annema and Nauta, Analytical design equations
for class-E power amplifiers, for an ideal switch and a sinusoidal load
current (a high loaded Q). The switch conducts from wt = 0 to 2 pi D. The
load current is taken into the drain node as I_R sin(wt + phi), the
convention of the reference slides (section Model of the Class E PA with a
finite dc-feed inductance I and II), so phi is given in that convention.

Off the switch, the drain voltage is V_CC plus a free oscillation at q w and
a forced term at w, with two free constants. With the load current's
amplitude and phase and the inductor current at turn-on, that makes five
unknowns. They are fixed by five linear conditions: zero drain voltage at
turn-off, the capacitor current at turn-off, zero voltage and zero slope at
turn-on, and a mean drain voltage of V_CC. At q = 1 the forced term
resonates and its closed form changes, which the tool handles. The
fundamental of the drain voltage against the load current then gives R and
X, and from them the gains below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Output
     - Definition
   * - p
     - w L_SH I_R / V_CC
   * - phase_rad
     - phi of the load current, in radians
   * - KL, KC, KX
     - w L_SH / R, w C_SH R, X / R
   * - KP
     - P R / V_CC^2
   * - peak_factor
     - peak drain voltage over V_CC
   * - rdc_ratio
     - R_DC / R, with R_DC = V_CC / I_DC
   * - isw_rms_ratio
     - rms switch current over I_DC

The dc current is found twice, from the inductor current over the period and
from the output power of the lossless stage. A solution whose two figures
differ by more than 1 ppm is refused, as is one whose drain voltage falls
below ground off the switch (the switch's body diode would conduct), one
with R not positive, and one with KP under 0.05. The series branch is C_e,
L_0 and R, with w L_0 = Q_L R, and C_e takes both the resonator capacitance
and the excess reactance: 1 / (w C_e) = (Q_L - KX) R, so Q_L must be above
KX.

At q = 0.001 and D = 0.5 the set gives KC = 0.1836, KP = 0.5768, KX = 1.1525
and a peak of 3.562 V_CC, the closed forms of the stage with an infinite
choke (test designset-choke-limit). At D = 0.5 and q = 1.412, KX passes
through zero with KL = 0.733 and KC = 0.684.

2.2 Study case
--------------

The study case of the reference slides (section Study Case. Step 1 -
Calculate Design space, tables Study Case II and III, row Ideal) is one half
of a differential stage: 990 MHz, D = 0.5, q = 1.05, R_L = 3.87 ohm,
V_CC = 535 mV and Q_L = 6. Its inputs are the design file
designs/study990.tcl. ``bin/classe-size study`` computes the design and
runs the computed circuit in ngspice with an ideal switch (1 mohm on,
1 Gohm off), ideal L and C and the 3.87 ohm load, for 200 periods. That
bench is a check of the method and never part of the stage.

The results are compared with the slides in the following table. The
analytic and ideal-switch columns are the output of ``bin/classe-size study``
with ngspice-45. The slides give P_L for both halves.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Quantity
     - Slides, row Ideal
     - Analytic
     - Ideal-switch run
   * - L_SH (nH)
     - 1.5
     - 1.494
     - same circuit
   * - C_SH (pF)
     - 15.7
     - 15.686
     - same circuit
   * - C_e (pF)
     - 7.7
     - 7.767
     - same circuit
   * - L_0 (nH)
     - not given
     - 3.733
     - same circuit
   * - Peak drain voltage (mV)
     - 2017
     - 1929.0
     - 2022.5
   * - Output power for one half (mW)
     - 74 (148 for both)
     - 70.25
     - 73.41
   * - I_DC (mA)
     - 137
     - 131.31
     - 137.29
   * - R_DC (ohm)
     - 3.89
     - 4.074
     - 3.897
   * - Rms switch current (mA)
     - not given
     - 200.69
     - 206.95
   * - Load-current phase phi (rad)
     - not given
     - -0.3002
     - -0.3412

L_SH and C_SH agree with the slides within 0.4 %, and the ideal-switch peak
with the tabled 2017 mV within 0.3 %. The analytic peak is 4.6 % lower,
because at Q_L = 6 the load current carries harmonics that the design set
leaves out, and they also raise the power and the dc current by 4.5 %. The
slides' row Ideal is itself a simulation, and it agrees with the
ideal-switch run rather than with the analytic figures. A design whose peak
is its binding limit must therefore allow about 5 % above the analytic
peak at a loaded Q near 6.

The ideal-switch bench also checks a second point, D = 0.4 and q = 1.3
(KX = -0.247, capacitive) at Q_L = 20, R = 10 ohm and V_CC = 1 V. There the
drain is within 5 % of V_CC of zero at turn-on, peak, power, dc current
and rms switch current agree with the analytic figures within 3 %, and the
phase of the load current within 0.05 rad. The same check misses
when the sign of X is swapped, when C_SH is doubled and when L_SH is halved
(tests designset-second-method and its three variants).

2.3 Design space
----------------

``bin/classe-size space`` sweeps q (and R, given as a list) at a fixed
output power and prints every point with the limits it misses, then the
interval of q that meets all limits, with each edge bisected to 1e-10 in q
and named by the limit that binds there. The default inputs are those of
the slides: P_out = 70 mW for each half, R_L = 3.87 ohm, D = 0.5, and limits
of 150 mA on I_DC, 2 nH on L_SH and 2 V on the peak. V_CC follows from KP,
and I_DC is P_out / V_CC of the lossless stage.

The design space at those inputs is given in the following table, the output
of ``bin/classe-size space`` with its defaults.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 12 12 18

   * - q
     - KP
     - V_CC (V)
     - I_DC (mA)
     - L_SH (nH)
     - C_SH (pF)
     - Peak (V)
     - Missed
   * - 0.80
     - 0.7522
     - 0.6001
     - 116.6
     - 3.594
     - 11.24
     - 2.152
     - L_SH, peak
   * - 0.85
     - 0.7823
     - 0.5884
     - 119.0
     - 3.009
     - 11.89
     - 2.112
     - L_SH, peak
   * - 0.90
     - 0.8166
     - 0.5760
     - 121.5
     - 2.524
     - 12.64
     - 2.070
     - L_SH, peak
   * - 0.95
     - 0.8556
     - 0.5627
     - 124.4
     - 2.120
     - 13.51
     - 2.024
     - L_SH, peak
   * - 1.00
     - 0.8998
     - 0.5487
     - 127.6
     - 1.780
     - 14.52
     - 1.976
     - none
   * - 1.05
     - 0.9499
     - 0.5340
     - 131.1
     - 1.494
     - 15.69
     - 1.926
     - none
   * - 1.10
     - 1.0061
     - 0.5189
     - 134.9
     - 1.254
     - 17.04
     - 1.873
     - none
   * - 1.15
     - 1.0684
     - 0.5035
     - 139.0
     - 1.051
     - 18.59
     - 1.820
     - none
   * - 1.20
     - 1.1360
     - 0.4883
     - 143.3
     - 0.882
     - 20.35
     - 1.768
     - none
   * - 1.25
     - 1.2063
     - 0.4739
     - 147.7
     - 0.742
     - 22.30
     - 1.718
     - none
   * - 1.30
     - 1.2743
     - 0.4611
     - 151.8
     - 0.628
     - 24.37
     - 1.675
     - I_DC
   * - 1.35
     - 1.3307
     - 0.4512
     - 155.1
     - 0.537
     - 26.39
     - 1.642
     - I_DC
   * - 1.40
     - 1.3615
     - 0.4461
     - 156.9
     - 0.469
     - 28.10
     - 1.626
     - I_DC
   * - 1.45
     - 1.3495
     - 0.4480
     - 156.2
     - 0.423
     - 29.08
     - 1.636
     - I_DC
   * - 1.50
     - 1.2794
     - 0.4601
     - 152.1
     - 0.398
     - 28.89
     - 1.684
     - I_DC

The interval found is 0.9754 < q < 1.2771, bound by the 2 V peak below and
by the 150 mA dc current above. L_SH alone would allow q down to 0.9667
(``bin/classe-size space --vpeak-max 100``). The slides give 1 < q < 1.1,
bound by L_SH and the peak at q = 1 and by I_DC at q = 1.1, and chose
q = 1.05, which lies inside both intervals.

The lower edges agree within 2.5 % in q. Both involve the peak, which the
design set puts at 1.976 V at q = 1. The upper edges differ. The design
set's I_DC at q = 1.1 is 134.9 mA. The ideal-switch run at Q_L = 6 drew
4.5 % more than the analytic figure at q = 1.05, and the same share at
q = 1.1 would give 141 mA, still under 150 mA. The slides do not say how
their I_DC was found. A 150 mA current at q = 1.1 with 70 mW out would
take an 11 % larger dc power than the lossless stage draws (P_out / 0.9).
No test here is tuned to make the two intervals agree.

The interval moves with R as listed in the following table (``bin/classe-size
space --r 3,3.5,3.87,4.3,4.5``). An edge marked grid is the end of the
default sweep from q = 0.8 to 1.5, not a limit.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - R (ohm)
     - Lower edge of q
     - Upper edge of q
   * - 3.0
     - 0.8938 (L_SH)
     - 1.0634 (I_DC)
   * - 3.5
     - 0.9379 (L_SH)
     - 1.1921 (I_DC)
   * - 3.87
     - 0.9754 (peak)
     - 1.2771 (I_DC)
   * - 4.3
     - 1.0772 (peak)
     - 1.5 (grid)
   * - 4.5
     - 1.1176 (peak)
     - 1.5 (grid)

2.4 Checks
----------

Step 1 refuses the inputs and results in the following table. Each case has
a design file just inside and just past the edge where one exists, in
tests/cases/designs/, run through ``bin/classe-size step1 FILE --record
PATH`` by tests/designset.test. A refused case must name its key, exit
non-zero, leave an earlier record unchanged and write none at a fresh path.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - Check
     - Key
     - Cases
   * - D inside 0 to 1
     - duty
     - 0 and 1 refused, 0.1 and 0.99 accepted
   * - a class-E solution exists
     - q
     - q = 3 (no solution) and q = 2.44 (drain 0.004 V_CC below ground)
       refused
   * - KP at least 0.05
     - q
     - q = 2.012 (KP 0.0496) refused, q = 2.010 (KP 0.0503) accepted
   * - Q_L above KX
     - q_loaded
     - 0.6519 refused, 0.652 accepted (KX = 0.651908)
   * - two of r_opt, pout, vcc_nom
     - r_opt, pout
     - one or three given, refused
   * - every key present, numeric, with its unit, and known
     - the key
     - missing q and f0, q of 1,05, duty of half, kohm, an unknown key
   * - every line of key, value and unit
     - the line's key
     - a line without its unit, value and unit in one field

The drain-below-ground check has no accepted case at its edge, because at
D = 0.5 the drain first falls below ground between q = 2.42 and 2.44, and
the KP floor already refuses every q from 2.011 up to there.
