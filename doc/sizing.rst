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
     - ``measure``, ``wopt``, ``driver``, ``step2``
     - built, section 3
   * - 3 Matching
     - ``step3``, ``all``
     - built, section 4; ``all`` runs steps 1 to 3 and writes the record
   * - 4 Optimisation
     - ``optimise``
     - outside level built, section 5; the macro level is not built yet
       (plan:step4 in signoff/pending)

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

``bin/classe-size study`` ends with one line for each check against the
slides (L_SH and C_SH within 1 %, the ideal-switch peak within 2 % of the
tabled 2017 mV) and exits 1 when one misses.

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

3. Step 2: switch and driver
============================

Sections 3.3 to 3.6 give step 2 as it ran at commit 2418ced, with the
inputs of the hand-sized stage (R_opt = 20.6 ohm, V_CC = 1.06 V, q = 1.05,
Q_L = 3, kept as the test input tests/cases/designs/pa990_hand.tcl), a
grid search for each segment and the plan's driver targets. Section 3.7
gives the changes made when step 2 became part of the pipeline of
section 4.3, and section 4.4 its figures for pa990.

3.1 a and b
-----------

Step 2 takes two figures of the switch device from ngspice runs with the
kit's models. a is the gate charge per width and volt of sg13_hv_nmos at
L = 0.45 um, from the charge that a slow ramp of the gate from 0 to V_DD
draws with drain and source at ground. b is the on-resistance times the
width at V_GS = V_DD and V_DS = 10 mV. Both are run on one 10 um finger with
the process section, temperature and V_DD of a corner of the specification.
``bin/classe-size measure --corner NAME`` prints them, and also a second
measurement of each: a from the small-signal gate capacitance integrated
over 24 gate bias points from 0 to V_DD, and b from the slope of a DC sweep
of the drain from 0 to 20 mV.

The figures at the three locked corners are given in the following table,
the output of ``bin/classe-size measure --corner NAME`` with ngspice-45.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 8 14 14 14 14

   * - Corner
     - Process
     - Temp. (C)
     - V_DD (V)
     - a (nF/m)
     - a, second (nF/m)
     - b (mohm m)
     - b, second (mohm m)
   * - tt
     - tt
     - 27
     - 3.3
     - 2.2472
     - 2.2474
     - 1.3962
     - 1.3985
   * - ss_hot_low
     - ss
     - 85
     - 3.0
     - 2.1184
     - 2.1189
     - 1.9018
     - 1.9060
   * - ff_cold_high
     - ff
     - -40
     - 3.6
     - 2.3847
     - 2.3864
     - 1.0038
     - 1.0049

The two methods agree within 0.3 %, and tests/switch.test holds them to
10 % at each corner. b is 36 % higher at ss_hot_low and 28 % lower at
ff_cold_high than at tt, so conduction loss at a given width changes by
nearly a factor of two across the corners.

3.2 W_opt
---------

W_opt balances the conduction loss I_Srms^2 b / W against the drive loss
alpha a W V_DD^2 f, which gives W_opt = (I_Srms / V_DD) sqrt(b / (alpha a f)).
alpha is the driver's supply charge over the switch's gate charge. I_Srms is
the rms switch current of step 1's waveform, isw_rms_ratio times I_DC.

The slides' width (section Study Case, Step 2 - Estimate the transistor
width, and table Study Case III, row Int. MOS W) is reproduced with their
inputs: a = 7.8 nF/m, b = 4.3 mohm m, V_DD = 1.8 V, 990 MHz and the study
case of section 2.2, where step 1 gives I_DC = 131.31 mA and
I_Srms = 200.69 mA. The results are given in the following table, the output
of ``bin/classe-size wopt --a 7.8 --b 4.3 --alpha ALPHA --vdd 1.8 --f 990e6
--duty 0.5 --q 1.05 --r 3.87 --vcc 0.535``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - alpha
     - W_opt (mm)
     - Slides (mm)
   * - 1.5
     - 2.148
     - 2.63
   * - 1.0
     - 2.631
     - 2.63

The slides state alpha = 1.5, but their 2.63 mm is the width at alpha = 1.
At alpha = 1.5 it would need V_DD = 1.47 V instead of 1.8 V. The slides'
figure therefore counts the switch's own gate charge only, with no allowance
for the driver's load.

3.3 Loss product and PAE ceiling
--------------------------------

Conduction loss c = k_c / W and drive loss d = k_d W, each as a share of the
VCC power, have a product that does not depend on the width:
c d = (I_Srms / I_DC)^2 alpha a b f V_DD^2 / V_CC^2. With no other loss,
PAE = (1 - c) / (1 + d) peaks at c = 1 / (1 + sqrt(1 + 1 / (c d))), at the
width W_opt / sqrt(PAE). That peak is the ceiling that the switch and driver
leave for the stage, whatever the network.

The design inputs are designs/pa990.tcl: 990 MHz, D = 0.5, q = 1.05,
V_CC = 1.06 V times each corner's vcc_scale, and R_opt = 20.6 ohm, which
gives step 1 the stage's tt supply current of 48.9 mA. The figures at each
corner are given in the following table, the output of
``bin/classe-size step2 designs/pa990.tcl``, with alpha taken from the
driver chains that the same run sized (section 3.5).

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 9 9 10 12 12 14

   * - Corner
     - V_CC (V)
     - I_DC (mA)
     - I_Srms (mA)
     - alpha
     - W_opt (mm)
     - Conduction width (mm)
     - c d
     - Ceiling (%)
   * - tt
     - 1.060
     - 48.88
     - 74.70
     - 3.04
     - 0.325
     - 1.003
     - 0.214
     - 40.9
   * - ss_hot_low
     - 0.954
     - 43.99
     - 67.23
     - 2.97
     - 0.392
     - 1.366
     - 0.274
     - 36.7
   * - ff_cold_high
     - 1.166
     - 53.76
     - 82.17
     - 3.21
     - 0.263
     - 0.721
     - 0.169
     - 44.9

At the slides' alpha = 1.5 the product at ss_hot_low would be 0.138 and
the ceiling 48.3 %. With the driver's own alpha the ceiling at ss_hot_low
lies 1.7 points above the 35 % row before any network, inductor or wiring
loss, and only at its own width of 0.65 mm. The
product is checked against one transistor run in tests/switch.test (case
switch-ceiling-transistor-run): the conduction and gate-drive losses of a
switch driven by an ideal gate source give a product 13.5 % below the
formula, inside the case's 15 % tolerance. The gap is the rise of R_on while
the gate moves, which the formula leaves out.

3.4 Start width and segments
----------------------------

Step 2 takes as its start width the larger of W_opt / sqrt(PAE target) at
ss_hot_low and the width whose conduction loss there is 15 % of the VCC
power, (I_Srms / I_DC)^2 I_DC b / (0.15 V_CC). With the targets of
designs/pa990.tcl (PAE 0.35, share 0.15), these are 0.662 mm and 1.366 mm,
so the conduction width sets the start. It is split into three binary
segments of whole 10 um fingers, with the unit nearest width / 70 um: 20,
40 and 80 fingers, 1.40 mm in all. The conduction width does not depend on
alpha, so the second round with the driver's own alpha repeats the
segments and the run ends there.

3.5 Driver
----------

Each segment has a NAND2 and an odd number of inverters, so that its gate
follows IN. The chain is sized at ss_hot_low so that the gate reaches 95 %
of VDD and falls from 90 % to 10 % of its high level in at most 100 ps.
Every device has fingers of at most 3.9 um, the width at which a
last-stage drain stripe on Metal2 alone was then taken to meet the rms
current rule (datasheet, section 7.3). Section 3.7 gives the 3.0 um limit
that replaced it.

The testbench (sizer/driver.tcl) holds one segment: the chain with its
enable tied high, a zero-volt probe in the gate line, and the switch
segment. IN is a 990 MHz pulse with 20 ps edges. A first run with the drain
at ground finds where the gate falls through VDD/2. A second run drives the
drain with step 1's ideal waveform times the corner's V_CC, turned off at
that instant, so that the drain rises through C_gd while the gate falls,
as in the stage. Each run lasts six or eight periods, and the figures of
the last period must repeat those of the one before. alpha is the VDD charge
over the gate charge of the last period, and the chain's power counts VDD
and the IN source.

The search runs every candidate of a fixed grid in parallel, one ngspice
thread each: 1 inverter with a taper of 8 to 24, 3 inverters with 2.5 to 5,
5 inverters with 2 to 3.6, a last-stage P/N ratio of 0.4 to 1.25 (1.5 in
the earlier stages), and a NAND of 0.7 to 5.6 um. It keeps the candidate of
least power that meets both limits, the earlier on a tie, and otherwise
the one nearest to them. A candidate whose gate never completes a falling
edge in the window fails its measure and is not taken. The chains chosen
for 20, 40 and 80 fingers are given in the following table, from the run
of section 3.3.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 50

   * - Segment
     - Inverters
     - Taper
     - Last P/N
     - NAND (um)
     - NMOS widths, NAND first (um)
   * - 0
     - 3
     - 3
     - 0.5
     - 2.8
     - 2.8, 8.4, 25.2, 75.6
   * - 1
     - 3
     - 3.5
     - 0.4
     - 5.6
     - 5.6, 19.62, 68.76, 240.56
   * - 2
     - 5
     - 3.2
     - 0.4
     - 1.4
     - 1.4, 4.48, 14.36, 45.96, 147.06, 470.69

Their figures on the testbench are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 18 14 14 14 14

   * - Segment
     - Corner
     - Gate high (%)
     - Fall (ps)
     - alpha
     - Power (mW)
   * - 0
     - ss_hot_low
     - 97.1
     - 98.3
     - 2.28
     - 8.37
   * - 0
     - tt
     - 101.4
     - 79.8
     - 2.28
     - 11.25
   * - 0
     - ff_cold_high
     - 102.2
     - 62.1
     - 2.32
     - 14.62
   * - 1
     - ss_hot_low
     - 98.7
     - 92.4
     - 2.91
     - 21.24
   * - 1
     - tt
     - 102.3
     - 70.1
     - 2.96
     - 28.99
   * - 1
     - ff_cold_high
     - 103.0
     - 50.4
     - 3.10
     - 38.59
   * - 2
     - ss_hot_low
     - 98.4
     - 89.6
     - 3.19
     - 43.92
   * - 2
     - tt
     - 102.4
     - 63.4
     - 3.28
     - 61.37
   * - 2
     - ff_cold_high
     - 103.4
     - 42.1
     - 3.50
     - 84.48

The gate high level is the maximum over the period, and it passes VDD
because the rising drain couples into the gate as it starts to fall. The
three chains draw 73.5 mW at ss_hot_low, with alpha near 3, where the
hand-sized chains of the record then committed draw 24.3 mW with alpha near 1.5.
The 100 ps fall needs a last-stage NMOS of about 0.6 times the switch
width, and the stages before it, so the driver carries more device width
than the switch.

The testbench was checked against the power bench of the whole stage.
``bin/classe-size driver --corner NAME`` runs it on the three chains of a
record. On the hand-sized record of commit a28fa6b, with 5 um driver
fingers, it gives 24.26, 33.89 and 44.93 mW at ss_hot_low, tt and
ff_cold_high, against P_VDD of 24.1, 34.2 and 45.5 mW from the power bench
on the schematic netlist of the same record (studies of the hand-sized
stage, section 2), within 1.3 %. On the hand-sized record of commit 2418ced, whose driver fingers
are 3.9 um, it gives 24.33, 33.96 and 45.05 mW.

3.6 Stage with step 2's sizing
------------------------------

Two records were built into the stage and run through ``signoff run
signoff/classe_pa.toml``, with the views rebuilt by ``make netlist views``.
Neither record was committed, so the runs were made on working copies
during the work that landed at commit 2418ced and have no commit of their
own. The power figures of this section take the whole load power as the
output, as the bench did before commit 790ce24, at the three corners of the
lock of that time. Attempt 3 is step 2's record,
designs/pa990.step2.record.tcl: the 1.40 mm switch of section 3.4 with the
chains of section 3.5 and every other key of the hand-sized record. Attempt
3b keeps the hand-sized 0.98 mm switch (14, 28 and 56 fingers) and takes
chains from the same search for that width (``tclsh sizer/driver.tcl size
14 FOLDER``), which separates the cost of the driver targets from that of
the width. The rc-extracted figures are given in the following table, with
those of attempt 2 (sign-off run of .ci/run at commit a28fa6b) for
comparison. The record committed at 2418ced is attempt 2 with driver
fingers of 3.9 um, and its sign-off run at that commit gives the same PAE
within 0.1 point.

.. list-table::
   :header-rows: 1
   :widths: 12 16 9 9 9 9 9 9 9 9

   * - Attempt
     - Corner
     - PAE (%)
     - Drain eff. (%)
     - P_out (dBm)
     - Peak (V)
     - P_VCC (mW)
     - P_VDD (mW)
     - Gate high (%)
     - Gate fall (ps)
   * - 2
     - tt
     - 37.4
     - 64.3
     - 15.23
     - 2.61
     - 51.8
     - 35.3
     - 95.1
     - 142
   * - 2
     - ss_hot_low
     - 33.6
     - 57.6
     - 13.38
     - 2.18
     - 37.8
     - 25.4
     - 84.1
     - 174
   * - 2
     - ff_cold_high
     - 40.0
     - 68.6
     - 16.66
     - 3.12
     - 67.6
     - 46.1
     - 99.9
     - 116
   * - 3
     - tt
     - 21.0
     - 54.9
     - 15.44
     - 2.72
     - 63.9
     - 97.0
     - 98.9
     - 70
   * - 3
     - ss_hot_low
     - 17.2
     - 46.5
     - 13.30
     - 2.32
     - 45.9
     - 72.3
     - 93.4
     - 86
   * - 3
     - ff_cold_high
     - 22.5
     - 61.1
     - 16.76
     - 3.14
     - 77.7
     - 126.2
     - 100.4
     - 57
   * - 3b
     - tt
     - 27.0
     - 60.3
     - 14.91
     - 2.57
     - 51.4
     - 59.6
     - 98.2
     - 71
   * - 3b
     - ss_hot_low
     - 21.3
     - 52.4
     - 12.40
     - 2.08
     - 33.2
     - 44.5
     - 89.7
     - 86
   * - 3b
     - ff_cold_high
     - 30.1
     - 65.7
     - 16.51
     - 3.09
     - 68.1
     - 76.4
     - 100.9
     - 58

Both attempts fall far short of attempt 2. The driver power explains most
of it: at ss_hot_low the chains of attempt 3b draw 19 mW more than the
hand-sized ones for the same switch, and those of attempt 3 a further 28 mW
for the wider switch. The closed-form model of section 3.3 predicts this. At
1.37 mm and alpha = 2.97 it gives a drive loss of 1.82 times the VCC power
and a PAE of at most 30 % before any other loss, where 0.65 mm would give
36.7 %. The faster turn-off does not return the cost. Drain efficiency
falls in both attempts, in attempt 3 to 46.5 % at ss_hot_low, under the
50 % row, and in attempt 3b to 52.4 %. The network was tuned by hand for
the hand-sized switch and driver, and the 0.42 mm of switch added in attempt
3 puts more capacitance on the drain, but these runs do not separate the
causes. On the extracted stage the gate reaches 93.4 % (attempt 3)
and 89.7 % (attempt 3b) of VDD at ss_hot_low, short of the 95 % that the
testbench gave, so the gate wiring and rail drop, which the testbench
leaves out, cost 4 to 7 points of gate level.

Attempt 3 misses drain efficiency, a row the stage met, so neither record
replaced the hand-sized one. The attempts are listed under spec:pae in
signoff/pending. Step 2's record of that run is no longer kept in the tree
(it is designs/pa990.step2.record.tcl at commit 2418ced), because the
record of section 4 replaces it as the start of step 4.

3.7 Changes for the pipeline
----------------------------

Six changes were made to step 2 while the pipeline was built. The runs
that showed the need were schematic power benches of trial records at the
three corners, with the drain wiring capacitance of the last extraction
added to C_SH. Those records are not kept in the tree.

* The driver targets are inputs of the design file (gate_min, fall_max and
  duty_min), and the plan's 95 % and 100 ps apply only where a design
  gives none. The gate duty is the gate's time above VDD/2 over the
  period. Chains that met the level and fall targets with a slow rise had
  a gate duty of 35 to 36 % at ss_hot_low on the testbench. The stage built
  with them drew 24.9 mW from VCC at ss_hot_low and gave 11.5 dBm there,
  under the 12 dBm row, where chains of the hand-sized kind (49 % duty)
  drew 32.4 mW and gave 12.9 dBm.
* The NAND's P/N ratio is 0.75, half that of the inverters before the last
  stage, because it pulls down through two NMOS in series.
* The grid is searched once, for the widest segment (4n fingers), at the
  sizing corner. The chains of the n and 2n segments are that chain
  scaled by 1/4 and 1/2, each stage keeping its finger width and taking
  the finger count times the factor, rounded up. Chains scaled by
  splitting the scaled width again were not equal. Scaled up from the
  smallest segment they fell 10 % slower with each doubling, and scaled
  down the smallest segment's gate reached 74.6 % of VDD at ss_hot_low,
  against 83.2 % when the finger width is kept. Later rounds of the width
  loop scale the first round's chain to the new width in place of a second
  search. A run of ``all`` for pa990 then takes 60 to 90 s on eight cores,
  where three searches took 212 s.
* The scaled chains of the n and 2n segments are run at the sizing corner
  for the ranked candidates in turn, at most twelve, and the first
  candidate whose smaller chains meet the targets as well is taken. Record
  C of section 4.5 took the least-power chain alone, and its segment 0
  reached 81.4 % of VDD with a 35 % gate duty at ss_hot_low. With the
  finger limit below, the least-power chain's segment 1 did not complete
  a falling edge on the testbench, which stopped the step.
* Driver fingers are at most 3.0 um, and the search's workers are given
  that limit. On record C, with last-stage PMOS fingers of 3.76 um,
  ``make metal-current`` gave 0.602 mA rms in one PMOS finger at
  ff_cold_high, so 1.20 mA in a Metal2 drain stripe shared by two fingers,
  111 % of its 1.08 mA rating (datasheet, section 7.1). With a limit of
  3.3 um, record D's NMOS fingers of 3.25 um carried 0.592 mA, so 1.184 mA
  in a drain stripe rated 1.18 mA. The current of a finger goes with its
  width.
* I_DC at each corner is step 1's lossless current times the design's
  current_ratio, the stage's measured supply current at ss_hot_low over
  the lossless one. The stage draws only 0.62 to 0.70 of the lossless
  current there, so the lossless current sized for a current the switch
  never carries. With it and a 30 % share the start width came out at
  1.22 to 1.31 mm, where trial runs showed that switches wider than about
  1.05 mm added driver power at ss_hot_low without adding PAE. With the
  measured current a 20 % share gives 1.09 mm at pout = 56.7 mW (record B)
  and 1.22 mm at 62 mW (record E).

Where no candidate of the first twelve has smaller chains that meet the
targets, step 2 takes the first whose chains ran and prints met 0 for the
segments that miss.

4. Step 3: output network
=========================

4.1 Method
----------

The 50 ohm load is brought down to R_opt by a low-pass L-section, with
shunt C_P at the load and series inductance L_m on the low side:
Q_m = sqrt(R_load / R_opt - 1), C_P = Q_m / (w R_load) and
L_m = Q_m R_opt / w. L_m is merged with step 1's series resonator L_0 into
L_s, and C_e carries the resonator capacitance and the excess reactance X,
1 / (w C_e) = (Q_L - KX) R_opt. The drain then sees R_opt + jX at f0. Step 3
refuses an R_opt at or above the load (key r_opt), because the low-pass
section cannot raise the resistance, and a Q_L not above KX (key q_loaded),
which would make C_e negative.

``bin/classe-size step3 DESIGN`` runs steps 1 and 3 from a design file,
which must give r_load, and prints L_s_nH, C_e_pF and C_P_pF with L_0, L_m
and Q_m. It also runs the network alone in an ngspice AC analysis at f0,
driven from the drain side, and prints the impedance it finds.

4.2 Hand-sized inputs
---------------------

The values for the hand-sized stage's inputs (R_opt = 20.6 ohm, Q_L = 3,
50 ohm load, tests/cases/designs/pa990_hand.tcl) are given in the following
table, the output of ``bin/classe-size step3`` on that file with ngspice-45,
beside the network of the hand-sized record.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Step 3
     - Committed hand-sized record
   * - L_s (nH)
     - 13.892
     - 6.41
   * - C_e (pF)
     - 3.324
     - 13.7
   * - C_P (pF)
     - 3.841
     - 4.12
   * - L_m (nH), Q_m
     - 3.956, 1.195
     - 3.899, 1.281
   * - Resistance at the drain side of the L-section (ohm)
     - 20.6
     - 18.9
   * - Drain impedance, AC run (ohm)
     - 20.600 + j13.429
     - not run

The AC run gives R_opt + jX to the four digits printed, and
tests/matching.test holds it to 1 % at this point and at R_opt = 5 ohm,
Q_L = 8. The same check misses a doubled C_P, a halved L_m and a C_e
computed with the sign of X swapped.

The hand-sized record's C_P transforms 50 ohm to 18.9 ohm, close to step
3's 20.6 ohm. Its series branch is far from step 3's. The 6.41 nH L_s
leaves 2.51 nH beside L_m, a loaded Q near 0.8, and with the 13.7 pF C_e
the branch adds 3.9 ohm of reactance, where step 1 asks for X = 13.4 ohm.
The hand-sized stage therefore ran well away from the nominal class-E point
of step 1, at a peak of 2.46 times V_CC at tt against step 1's 3.6, which
let it run at V_CC = 1.06 V.

4.3 Pipeline
------------

``bin/classe-size all DESIGN`` runs steps 1 to 3 and writes the design
record, by default beside the design file (designs/pa990.record.tcl for
designs/pa990.tcl). The design file gives the stage's targets and the
choices of the designer, listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Key
     - Use
   * - f0, r_load, pout
     - frequency, load and the output power of the lossless stage, which
       must carry the margin for the stage's own losses and the corners
   * - vpeak_max, peak_ratio
     - V_CC = vpeak_max / (peak_ratio x peak factor); peak_ratio is the
       measured extracted peak at ff_cold_high over step 1's peak
   * - duty, duty_tol, q, q_loaded
     - the class-E point of step 1 and the loaded Q of step 3
   * - sw_l, sw_wf, pae_target, conduction_share, current_ratio
     - the switch device and the start-width rules of step 2
   * - gate_min, fall_max, duty_min
     - driver targets at ss_hot_low
   * - vdd_nom, lat_wn, lat_wp
     - driver supply and the latch sizes, which no step sizes
   * - cap_w, drain_wiring
     - width of the MIM units, and DRAIN-to-VSS wiring capacitance a
       switch finger from the last extraction

Step 1 takes pout and V_CC and gives R_opt, L_SH and the total C_SH. Step
2 runs at that R_opt and V_CC (sections 3.1 to 3.5 and 3.7). The output
capacitance of the three switch segments is then measured at tt, each as
drawn (ng equal to its fingers), as the drain charge from 0 to step 1's
peak with the gate at 0 over that peak. For pa990 it comes to 0.37 pF/mm
over 0 to 3.04 V. The MIM part of C_SH is the total less that capacitance and the
wiring, and a part of zero or less stops the tool (key csh). Step 3 gives
L_s, C_e and C_P. Each capacitor is drawn as the fewest cap_cmim units of
width cap_w whose length stays within 30 um, with the length to 10 nm,
from the model's 1.5 fF/um2 and 0.04 fF/um of edge. L_SH and L_s are
written to 0.1 pH.

The design file is checked before any run: a missing key, a value that is
not a number, a negative one, a peak_ratio above 2 and an r_opt or vcc_nom
in the file (both are set by the pipeline) each stop the tool with the key
named, and the record is only written, by a rename, once every step has
passed. ``make record`` writes designs/pa990.record.tcl, and ``make
record-check`` writes the record again under build/size and compares it
with the committed one, which CI does on every run. Every key must be as
steps 1 to 3 give it, except vcc_nom, lsh and ls, which step 4 moves and
which are checked against its log (section 5.3). Every run has its own
folder and the results are taken in task order, so the number of workers
does not enter the record (section 4.4 gives a check).

4.4 pa990
---------

designs/pa990.tcl asks for 62 mW from the lossless stage, a peak of
3.15 V (the 3.3 V of both peak rows less 0.15 V for the layout) with a
measured peak ratio of 1.036, q = 1.2 and Q_L = 1.0. q = 1.2 and the low
Q_L were chosen in trial runs on the schematic bench, where they gave
32.0 % PAE at ss_hot_low against 31.4 % for q = 1.05 and Q_L = 1.5 at the
same peak. The results of ``make record``
(``bin/classe-size all designs/pa990.tcl``, ngspice-45, eight workers,
77 s, in the work that landed at commit 9d27949) are given in the
following table. A run with four workers wrote the same record, line for
line. The committed record keeps these values but V_CC, L_SH and L_s,
which the outside level of step 4 moved (section 5.4).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - Value
     - Step
   * - V_CC (V)
     - 0.8398
     - 1
   * - R_opt (ohm)
     - 12.922
     - 1
   * - Peak factor, analytic peak at tt (V)
     - 3.6205, 3.0405
     - 1
   * - L_SH (nH)
     - 2.9453
     - 1
   * - C_SH in all (pF)
     - 6.094
     - 1
   * - I_DC at ss_hot_low, lossless times 0.63 (mA)
     - 41.86
     - 2
   * - W_opt at ss_hot_low, alpha 1.64 (mm)
     - 0.501
     - 2
   * - Conduction width at ss_hot_low, 20 % share (mm)
     - 1.224
     - 2
   * - Segments (fingers of 10 um)
     - 17, 34, 68 (1.19 mm)
     - 2
   * - Loss product and PAE ceiling at ss_hot_low
     - 0.239, 38.9 %
     - 2
   * - Switch output capacitance at tt (pF)
     - 0.441
     - 2
   * - Drain wiring, 8.8 fF a finger (pF)
     - 1.047
     - 2
   * - C_SH, MIM part (pF)
     - 4.605, 4 units of 30 x 25.49 um
     - 2
   * - L_s (nH)
     - 5.5963
     - 3
   * - C_e (pF)
     - 22.262, 17 units of 30 x 29 um
     - 3
   * - C_P (pF)
     - 5.446, 5 units of 30 x 24.11 um
     - 3

The driver chain taken for the widest segment has three inverters with a
taper of 2.5 from a 5.6 um NAND and a last-stage P/N ratio of 0.8. It is
the second of the ranked candidates. The first, of less power, had a
segment 1 chain whose gate did not complete a falling edge on the
testbench. The figures of the three chains on the
testbench at ss_hot_low are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 22 14 14 14 12 12

   * - Segment
     - NMOS widths (um)
     - Gate high (%)
     - Fall (ps)
     - Duty (%)
     - Power (mW)
     - Met
   * - 0
     - 1.4, 5.6, 8.76, 23.36
     - 92.1
     - 155.3
     - 47.3
     - 4.79
     - yes
   * - 1
     - 2.8, 8.4, 17.52, 43.8
     - 93.3
     - 178.4
     - 51.7
     - 9.38
     - yes
   * - 2
     - 5.6, 14, 35.04, 87.6
     - 92.2
     - 198.2
     - 49.6
     - 17.92
     - yes

The chains draw 32.1 mW at ss_hot_low on the testbench, and alpha is 1.64.

4.5 Stage
---------

The stage was drawn from five records of the pipeline and run through
``signoff run signoff/classe_pa.toml``, with the views rebuilt by ``make
netlist views``. Records A to D were never committed, and their runs were
made on working copies during the work that landed at commit 9d27949.
Record E was committed there. Its sign-off run at commit 19a3964 gives the
table's whole load power, drain peak, supply powers and gate levels to the
last digit shown. The table takes the whole load power as the output, as
the bench did before commit 790ce24, at the three corners of the lock of
that time. Record E at the fundamental and at five corners is given in the
R and C rows of the classe_pa datasheet, section 6.2. Record A is the
first pipeline (the NAND with the inverters' P/N ratio, chains scaled by
splitting the scaled width, pout 56.7 mW, peak ratio 1.03, current ratio
0.62). Record B adds the NAND ratio of 0.75 and the scaling by whole
fingers of section 3.7. Record C raises pout to 62 mW for margin on the
output-power rows and takes the ratios measured on B. Record D adds a 3.3
um finger limit and the trial of the smaller segments' chains of section
3.7, because record C overloaded a PMOS drain stripe. Record E, the record
of section 4.4 and the start of step 4, has the 3.0 um limit, because
record D overloaded an NMOS drain stripe by 0.3 %. The rc-extracted
figures are given in the following table, power bench at the record's
duty.

.. list-table::
   :header-rows: 1
   :widths: 8 16 9 10 10 9 10 10 10

   * - Record
     - Corner
     - PAE (%)
     - Drain eff. (%)
     - P_out (dBm)
     - Peak (V)
     - P_VCC (mW)
     - P_VDD (mW)
     - Gate high (%)
   * - A
     - tt
     - 30.5
     - 63.8
     - 14.41
     - 2.58
     - 43.3
     - 43.8
     - 100.0
   * - A
     - ss_hot_low
     - 26.3
     - 60.0
     - 12.32
     - 2.03
     - 28.4
     - 33.2
     - 95.3
   * - A
     - ff_cold_high
     - 31.4
     - 64.9
     - 15.58
     - 3.18
     - 55.7
     - 55.4
     - 100.9
   * - B
     - tt
     - 30.7
     - 62.4
     - 14.16
     - 2.55
     - 41.7
     - 40.7
     - 89.7
   * - B
     - ss_hot_low
     - 27.8
     - 58.0
     - 12.24
     - 2.03
     - 28.9
     - 29.3
     - 82.1
   * - B
     - ff_cold_high
     - 31.7
     - 64.6
     - 15.50
     - 3.17
     - 54.9
     - 54.0
     - 96.9
   * - C
     - tt
     - 31.0
     - 62.0
     - 14.57
     - 2.53
     - 46.1
     - 43.7
     - 90.9
   * - C
     - ss_hot_low
     - 28.6
     - 57.5
     - 12.86
     - 2.05
     - 33.6
     - 31.8
     - 81.3
   * - C
     - ff_cold_high
     - 31.5
     - 63.8
     - 15.73
     - 3.13
     - 58.7
     - 57.1
     - 98.0
   * - D
     - tt
     - 31.3
     - 61.9
     - 14.75
     - 2.55
     - 48.2
     - 44.1
     - 97.2
   * - D
     - ss_hot_low
     - 28.4
     - 57.1
     - 13.02
     - 2.04
     - 35.1
     - 32.8
     - 91.0
   * - D
     - ff_cold_high
     - 31.6
     - 64.0
     - 15.74
     - 3.12
     - 58.6
     - 56.4
     - 100.1
   * - E
     - tt
     - 31.3
     - 62.1
     - 14.73
     - 2.55
     - 47.9
     - 43.9
     - 96.3
   * - E
     - ss_hot_low
     - 28.5
     - 57.8
     - 12.98
     - 2.04
     - 34.4
     - 32.6
     - 90.9
   * - E
     - ff_cold_high
     - 31.6
     - 64.0
     - 15.73
     - 3.12
     - 58.5
     - 56.3
     - 99.7

Every row that the hand-sized stage met is met by all five. For record E
the output power is 14.73 dBm at tt and 12.98 dBm at ss_hot_low, the
lowest of eight mismatch samples at tt is 14.72 dBm, drain efficiency is at
least 57.8 %, the peak at ff_cold_high is 3.121 V and 3.123 V at the
longest IN duty, the output power settles within 0.013 dB, the macro
covers 34966 um2 against 25893 um2 for the hand-sized stage, and both
planted faults are caught. PAE is 28.5 % at ss_hot_low, 31.3 % at tt and
31.6 % at ff_cold_high. It is 5 points under the hand-sized stage's 33.6 %
at ss_hot_low, and it is listed as attempt 4 under spec:pae in
signoff/pending. The schematic bench with the drain wiring capacitance
added to C_SH gave 31.3 % at ss_hot_low for record D, whose chains differ
from E's only by the finger limit, and the layout costs 2.9 points there.

The loss comes from the class-E point of step 1. Its peak factor of 3.6
holds V_CC to 0.84 V, where the hand-sized stage, with a series branch of
less reactance and twice the drain capacitance, peaked at 2.46 times V_CC
and ran at 1.06 V. Both loss shares of section 3.3 scale with 1 / V_CC^2
in their product, so the same switch and driver leave 1.6 times the loss
product. The driver draws nearly as much power as the drain supply at every corner
(32.6 against 34.4 mW at ss_hot_low). In trial runs on the schematic bench,
a series inductance 7 to 14 % under step 3's L_s lowered the peak ratio to
0.96 to 0.99, allowed V_CC of 0.88 to 0.90 V and gave about 1.5 points
more PAE at ss_hot_low. Moving the network off step 3's point was left to
step 4, whose outside level does it on the extracted stage (section 5.4).

The ratios in the design file were measured on record B: the extracted
peak at ff_cold_high over step 1's peak was 3.169 / 3.058 = 1.036, and the
supply current at ss_hot_low over the lossless one 37.98 / 60.41 mA =
0.629. On record E they are 3.123 / 3.040 = 1.027 and 45.49 / 66.44 mA =
0.685. A further round with these values would raise V_CC by 0.9 % and,
through the conduction width, take the segments up to about 19 fingers a
unit. It was not run, because step 4 moves both. The outside level sets
VCC on the extracted stage (section 5.4), and the segments are left to
the macro level, which is not built yet.

4.6 Checks
----------

tests/pipeline.test holds the checks of the pipeline, and tests/matching.test
those of the network. The MIM units are compared with an ngspice AC run of
the same units of cap_cmim at 0.5, 2.2 and 10.8 pF, each within 0.1 %, and
one unit of 30 x 30 um with the hand value of 1.3548 pF. The switch output
capacitance of 14 fingers is compared with the small-signal drain
capacitance integrated over the drain bias, within 2 %. V_CC from the peak
limit and the MIM part of C_SH are compared with hand calculations, and
the record's values with the step 1 and step 3 values they come from. The cases just inside and just past each edge are: one
unit of 30 x 30 um and 0.1 % more, a MIM part of 1 fF and of zero, a
drain_wiring of 0 and -0.1 fF, a current ratio above 1, driver targets of
85 % and 200 ps and 45 % duty with candidates 0.01 past each, and unequal
candidates in both orders. A design file with a missing key and a garbled
one each stop ``all`` before any run and leave the old record unchanged.
tests/matching.test also holds a case with whole-number resistances
(R_opt = 20 ohm into 50 ohm), which an integer division in Q_m got wrong
before it was found, and tests/driver.test and tests/pipeline.test the same
for a 14 um driver stage. Two cases fail and are listed in tests/known_misses.txt:
switch-step-run, whose single driver candidate no longer drives the widest
segment, and pipeline-chain-given, whose single-inverter chain does not
settle on the testbench, which stops the whole size step.

5. Step 4: outside level
========================

5.1 The route of the review
---------------------------

The second design review found that VCC x 1.40 with L_s x 0.64 raises PAE
at ss_hot_low and breaks the drain peak at the fast corners. Both were run
again on the rc-extracted stage of record E with the loss budget of the
classe_pa datasheet, section 6.1 (commit e72f433), and the metal-current
study of section 7.2, with the corner's own vcc_scale and ls_scale
multiplied by 1.40 and 0.64 through ``signoff sim --at``.

The power-bench figures and the loss budget at the route are given in the
following table, with record E's own point (VCC and L_s as steps 1 to 3
gave them) for comparison.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - ss_hot_low, record
     - ss_hot_low, route
     - ff_cold_high_bcs, record
     - ff_cold_high_bcs, route
   * - PAE (%)
     - 28.3
     - 33.9
     - 34.5
     - 40.5
   * - Drain efficiency (%)
     - 57.2
     - 55.4
     - 68.6
     - 67.0
   * - Output power (dBm)
     - 12.94
     - 14.87
     - 16.20
     - 17.95
   * - Peak drain voltage, longest duty (V)
     - 2.08
     - 2.70
     - 2.97
     - **3.72**
   * - Switch turn-on (% of P_VCC)
     - 13.1
     - 25.6
     - n/a
     - 14.5
   * - Drain voltage at turn-on (V)
     - 1.45
     - 2.31
     - n/a
     - 2.05
   * - Loss-budget parts against P_VCC (%)
     - +0.09
     - **+1.00, over the 1 % bound**
     - n/a
     - +0.74

PAE rises by 5.6 points at ss_hot_low, and the drain peaks at 3.72 V at
ff_cold_high_bcs at the longest duty, 0.42 V over the row. The shorter L_s
moves the stage further from zero-voltage switching: turn-on takes a
quarter of P_VCC at ss_hot_low, and the drain is at 2.3 V when the gate
starts to rise. The budget at ss_hot_low misses its own 1 % bound by
0.005 points there (55.999 mW of parts against 55.442 mW), so that split is
not exact to the bound, and what it leaves was not traced. The record's
own points were not run at ff_cold_high_bcs (n/a); the datasheet's
tables hold ss_hot_low and ff_cold_high.

The metal currents at the route at ff_cold_high_bcs (metal-current study,
codes 1 and 7, commit b7e369e) stay within every rating. The highest use is
the last-stage NMOS drain stripe at 91.0 %, which VCC does not move. The
switch fingers of segment 0 carry 2.79 mA rms at code 1 (78 % of 3.57 mA),
and the switch source return 103 mA rms at code 7 (86 % of the TopMetal1
spine's 120 mA, with the TopMetal2 plate beside it not counted).

5.2 VCC at the first row
------------------------

The drain peak rises almost in proportion to VCC. The power bench was
swept over VCC factors of 1.0 to 1.4 in steps of 0.1 with L_s x 0.64 at both
fast corners and both duties (``signoff sim`` on the views of commit
19a3964, which draw the same stage).
The peak at the longest duty of ff_cold_high_bcs binds first, as design
review Q1 expected.

Peak drain voltage and PAE over VCC, L_s x 0.64, are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 24 14 18 22 14

   * - Corner
     - VCC factor
     - Peak (V)
     - Peak, longest duty (V)
     - PAE (%)
   * - ff_cold_high
     - 1.0
     - 2.320
     - 2.388
     - 32.7
   * - ff_cold_high
     - 1.1
     - 2.541
     - 2.614
     - 35.5
   * - ff_cold_high
     - 1.2
     - 2.760
     - 2.839
     - 38.0
   * - ff_cold_high
     - 1.3
     - 2.979
     - 3.063
     - 40.2
   * - ff_cold_high
     - 1.4
     - 3.196
     - 3.285
     - 42.2
   * - ff_cold_high_bcs
     - 1.0
     - 2.613
     - 2.704
     - 29.6
   * - ff_cold_high_bcs
     - 1.1
     - 2.861
     - 2.960
     - 32.8
   * - ff_cold_high_bcs
     - 1.2
     - 3.107
     - 3.216
     - 35.6
   * - ff_cold_high_bcs
     - 1.3
     - 3.351
     - 3.469
     - 38.2
   * - ff_cold_high_bcs
     - 1.4
     - 3.594
     - 3.721
     - 40.5

At ff_cold_high_bcs the peak at the longest duty reaches 3.3 V at a VCC
factor of 1.233 (linear between the runs at 1.2 and 1.3), and at the
record's duty at 1.279. At ff_cold_high it is still 3.285 V at 1.4. The
first row that the route meets is therefore vdrain_peak_long_duty at
ff_cold_high_bcs, at VCC = 1.233 x 0.8398 V = 1.035 V with L_s x 0.64.
No metal rating binds before it.

At that bound (vcc_scale 1.11 at the slow corners, with L_s x 0.64), the
power bench on the rc-extracted stage (``signoff sim`` on the views of
commit c0c89c4) gives 30.9 % PAE, 55.5 % drain efficiency and 13.89 dBm at
ss_hot_low, and 31.3 % PAE, 50.5 % drain efficiency and 14.59 dBm at
ss_hot_low_wcs, where drain efficiency is 0.5 points above its row. The
outside level of step 4 was therefore built with the peak rows as its
first bound, which allow VCC at most 1.23 times the record's where L_s is
0.64 times it, and the drain-efficiency row at ss_hot_low_wcs as its
second. Both bind at its best point (section 5.4).

5.3 Method
----------

The outside level searches VCC, L_SH and L_s on the rc-extracted netlist
of the committed layout, where they are exact because they sit outside
the macro. ``bin/classe-size optimise designs/pa990.tcl --level outside``
starts from a record of steps 1 to 3 and from the power bench that
``signoff sim`` composes on the extracted views. Every candidate is a copy
of each composed deck with the candidate's design values in place of
benches/design.sp, run by ngspice with one thread in its own folder and
measured by the bench's own post script. The start point is run again in
this way, which times one run and checks the copy against signoff's own
runs.

A candidate is judged at 16 runs: the five locked corners at the record's
duty and at the longest duty, and the three inductor ends of each fast
corner that are not the corner's own (lsh_scale and ls_scale at 0.95 and
1.05, longest duty). Its objective is the lowest PAE of the five
nominal-duty runs. It is feasible when every binding row holds with the
margin of the following table, at every run where sign-off judges it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Row
     - Margin
     - Held within
   * - vdrain_peak, vdrain_peak_long_duty and the three inductor-end rows
     - 0.10 V
     - 3.20 V
   * - drain_efficiency
     - 0.5 points
     - 50.5 %
   * - pout_corners, pout_typical
     - 0.2 dB
     - 12.2 and 14.2 dBm
   * - pout_settled, pout_settled_long_duty
     - 0.005 dB
     - 0.015 dB either way

The peak margin leaves room for the code steps and start-up that the
switching row judges on top of the steady state. A failed run makes the
candidate failed, and a failed candidate is never best.

The search is a pattern search over the factors of L_SH (0.6 to 1.6) and
L_s (0.5 to 1.3) on the start point, with a first step of 20 %. It polls
each factor up and down, and after a better point it repeats the move once
(the pattern point) in place of the polls that would undo it. A poll with
no better point is followed by one of the four paired moves at the same
step, and then the step is halved. VCC is not polled, because PAE rises
with VCC on a fixed network while the peak rows couple VCC to L_s, so
that a poll along single axes stops on the edge of the peak row (review
T20). Each point is run first at the best point's VCC at the highest end
of each fast corner at the longest duty (ff_cold_high as it stands, and
ff_cold_high_bcs with ls_scale 1.05 and lsh_scale 0.95). VCC is then
scaled by 3.195 V over the higher of the two peaks, held to 0.9 to 1.6
times the start, and the two slow corners are run at that VCC. The points
whose screen beats the best so far are judged in full, best first, until
one is better. A full judgement whose only misses are peak rows scales VCC
once more by the worst peak and is judged again.

The evaluation count follows from a budget of core-hours after the start
point is timed: one evaluation costs its four screen runs and a quarter
of the fourteen further runs of a full judgement, as a poll holds up to
four points and at most one is judged in full unless it fails. Every evaluation is logged
with its level, the digest of the extracted netlist, its point, its stage
and the figures of its runs, and the log of the committed record is
doc/reports/pa990_outside.txt. The digest is taken over the netlist with
element names cut to their letter and nodes cut to their net, because
Magic numbers the pieces of a net differently from one extraction to the
next (review T21).

CI does not run the search. ``make record-check`` runs steps 1 to 3 again
and requires every key of the committed record but vcc_nom, lsh and ls to
be as they give it, their vcc_nom, lsh and ls to be the log's start, and
the record's vcc_nom, lsh and ls to be the log's best point among the
evaluations judged in full. After the sign-off run, ``make search-check``
requires the log's digest to be that of the netlist that the sign-off run
extracted, and the best point's figures at every run to agree with the
run's spec/values.csv, and the worst of each row with its report.json,
within the tolerances of the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Figure
     - Tolerance
   * - PAE, drain efficiency
     - 0.1 points
   * - Output power
     - 0.02 dB
   * - Peak drain voltage
     - 5 mV
   * - Output power drift
     - 0.003 dB

5.4 pa990
---------

The outside level was run on the views of commit 691d12f, which added the
power-up clear, a latch-clock buffer in each segment and a 9 um source
spine to the layout (datasheet, sections 4 and 10), with the power bench
at its 10 ps step cap, on six cores with ``--evaluations 21``, the count
of the run before. The start point took 159 s a run with six runs at
once; another ngspice run of this landing shared one of the six cores
for most of the search. The search used 138 ngspice runs in 82 minutes,
the composition of the power bench by signoff included.
The run before it, on the views of commit 5dc4474, followed the same path
to VCC 1.0575 V with the same inductors and 31.79 % PAE at its worst
corner.

The evaluations of the log are given in the following table. The factors
are on the start point (VCC 0.8398 V, L_SH 2.9453 nH, L_s 5.5963 nH), the
peak is that of the peak screen at the best point's VCC before VCC was
scaled, and the PAE is the lowest of the runs judged (the two slow corners
for a screened point, all five corners for a point judged in full).

.. list-table::
   :header-rows: 1
   :widths: 6 8 10 10 10 10 12 10 24

   * - No.
     - Round
     - VCC (V)
     - L_SH (nH)
     - L_s (nH)
     - Stage
     - Trial peak (V)
     - PAE (%)
     - Rows missed
   * - 0
     - 0
     - 0.8398
     - 2.945
     - 5.596
     - full
     - 
     - 24.9
     - drain efficiency
   * - 1
     - 1
     - 0.9154
     - 3.534
     - 5.596
     - screen
     - 2.931
     - 27.5
     - 
   * - 2
     - 1
     - 0.7853
     - 2.454
     - 5.596
     - screen
     - 3.417
     - 22.4
     - drain efficiency, output power
   * - 3
     - 1
     - 0.7951
     - 2.945
     - 6.716
     - screen
     - 3.375
     - 18.5
     - drain efficiency, output power
   * - 4
     - 1
     - 0.9427
     - 2.945
     - 4.664
     - full
     - 2.846
     - 30.1
     - 
   * - 5
     - 2
     - 1.0014
     - 2.945
     - 3.886
     - screen
     - 3.008
     - 30.7
     - 
   * - 6
     - 2
     - 1.0202
     - 3.534
     - 4.664
     - full
     - 2.952
     - 31.5
     - 
   * - 7
     - 2
     - 0.8594
     - 2.454
     - 4.664
     - screen
     - 3.505
     - 27.6
     - drain efficiency
   * - 8
     - 3
     - 1.0838
     - 4.241
     - 4.664
     - screen
     - 3.008
     - 31.4
     - 
   * - 9
     - 3
     - 1.0866
     - 3.534
     - 3.886
     - screen
     - 3.000
     - 30.9
     - drain efficiency
   * - 10
     - 4
     - 0.9674
     - 4.241
     - 5.596
     - screen
     - 3.369
     - 29.0
     - 
   * - 11
     - 4
     - 1.1540
     - 4.241
     - 3.886
     - screen
     - 2.825
     - 30.3
     - drain efficiency
   * - 12
     - 5
     - 1.0566
     - 3.888
     - 4.664
     - full
     - 3.085
     - 31.6
     - 
   * - 13
     - 5
     - 0.9833
     - 3.213
     - 4.664
     - screen
     - 3.315
     - 31.0
     - 
   * - 14
     - 5
     - 0.9599
     - 3.534
     - 5.130
     - screen
     - 3.396
     - 29.9
     - 
   * - 15
     - 5
     - 1.0641
     - 3.534
     - 4.240
     - screen
     - 3.063
     - 31.4
     - drain efficiency
   * - 16
     - 6
     - 1.0873
     - 4.277
     - 4.664
     - screen
     - 3.105
     - 31.5
     - 
   * - 17
     - 6
     - 1.0873
     - 4.277
     - 4.664
     - screen
     - 3.105
     - 31.5
     - 
   * - 18
     - 6
     - 0.9891
     - 3.888
     - 5.130
     - screen
     - 3.413
     - 30.6
     - 
   * - 19
     - 6
     - 1.1032
     - 3.888
     - 4.240
     - screen
     - 3.060
     - 31.4
     - drain efficiency
   * - 20
     - 7
     - 1.0164
     - 4.277
     - 5.130
     - screen
     - 3.321
     - 31.0
     - 

The best point is evaluation 12: VCC 1.0566 V (x 1.258), L_SH 3.8878 nH
(x 1.320) and L_s 4.6636 nH (x 0.833), with 31.6 % PAE at its worst corner
against 24.9 % at the start. A shorter L_s lowers the peak factor, so VCC
can rise, until drain efficiency at ss_hot_low_wcs falls under its margin
(evaluations 9, 11, 15 and 19), and a longer L_SH adds a little more. Past
round 3 no point gained more than 0.2 point, and the search stopped at its
count with the step at 5 %. Evaluations 16 and 17 are the pattern point
and a poll point that differ by 0.1 pH in L_SH after rounding, so one
evaluation of the 21 was spent twice.

The best point's runs are given in the following table (search run at
commit 691d12f). The peak rows hold 3.20 V, and the highest peak, 3.192 V
at ff_cold_high at the longest duty, is 108 mV under the row.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Run
     - PAE (%)
     - Drain efficiency (%)
     - Output power (dBm)
     - Peak (V)
     - Drift (dB)
   * - tt
     - 36.48
     - 59.12
     - 16.53
     - 2.562
     - -0.0009
   * - ss_hot_low
     - **31.58**
     - 52.72
     - 14.44
     - 2.157
     - +0.0004
   * - ss_hot_low_wcs
     - 32.28
     - 51.38
     - 14.84
     - 2.264
     - +0.0038
   * - ff_cold_high
     - 40.54
     - 64.02
     - 18.24
     - 3.153
     - +0.0108
   * - ff_cold_high_bcs
     - 38.42
     - 64.99
     - 17.59
     - 2.972
     - -0.0041
   * - tt, longest duty
     - 
     - 
     - 
     - 2.618
     - +0.0003
   * - ss_hot_low, longest duty
     - 
     - 
     - 
     - 2.264
     - +0.0009
   * - ss_hot_low_wcs, longest duty
     - 
     - 
     - 
     - 2.311
     - +0.0049
   * - ff_cold_high, longest duty (L_SH x 0.95, L_s x 1.05)
     - 
     - 
     - 
     - **3.192**
     - +0.0125
   * - ff_cold_high_bcs, longest duty (L_SH x 0.95, L_s x 0.95)
     - 
     - 
     - 
     - 3.055
     - -0.0033
   * - ff_cold_high, L_SH x 0.95, L_s x 0.95
     - 
     - 
     - 
     - 2.959
     - 
   * - ff_cold_high, L_SH x 1.05, L_s x 0.95
     - 
     - 
     - 
     - 2.875
     - 
   * - ff_cold_high, L_SH x 1.05, L_s x 1.05
     - 
     - 
     - 
     - 3.101
     - 
   * - ff_cold_high_bcs, L_SH x 1.05, L_s x 0.95
     - 
     - 
     - 
     - 2.957
     - 
   * - ff_cold_high_bcs, L_SH x 0.95, L_s x 1.05
     - 
     - 
     - 
     - 3.186
     - 
   * - ff_cold_high_bcs, L_SH x 1.05, L_s x 1.05
     - 
     - 
     - 
     - 3.080
     - 

PAE misses its 35 % row only at the slow corners, by 3.4 points at
ss_hot_low, 0.2 points more than on the views of commit 5dc4474: at that
corner the three latch-clock buffers and the clear raise P_VDD by about
0.13 mW and the IN power by 0.06 mW at every point of both logs. Both slow
corners run at 90 % of VCC with VDD at 3.0 V, where the gate reaches
about 91 % of VDD and P_VDD stays near 32.7 mW at every point searched
while P_VCC grows with VCC squared. The outside level can move only VCC,
L_SH and L_s on the fixed macro, and VCC stands at its peak bound, so the
rest belongs to the macro level.

5.5 Currents at the best point
------------------------------

The metal-current study ran at codes 1 and 7 at both fast corners at the
best point of the first run of this level (VCC 1.0569 V, with the same
inductors), on the layout with an 8 um source spine (``make
metal-current`` at commit 23546e4, classe_pa datasheet, section 7.2). The
switch source return at code 7 at ff_cold_high carried 126.3 mA rms,
105.2 % of the rating of its TopMetal1 spine taken alone, against 92.9 mA
on record E. Every other rated piece was under its rating, the highest at
90.5 % in a last-stage NMOS drain stripe. The search does not run the
study on its candidates, so the point was kept and the miss was listed in
signoff/pending. The spine was widened to 9 um (135 mA) in the layout
that section 5.4 searched, which landed at commit 29ae211. On the layout
of commit 5708323 at the committed record (VCC 1.0566 V), the study gave
126.31 mA rms at ff_cold_high, 93.6 % of the 9 um spine, and the highest
use of any piece was 90.4 %, so the row left signoff/pending.

6. Step 4: macro level
======================

6.1 Method
----------

The macro level moves six sizes of the macro, each as a factor on the
outside level's record, and keeps D at 0.5 (design review, finding V5).
The variables and their bounds are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 54 15 15

   * - Variable
     - Size
     - Low
     - High
   * - width
     - total switch fingers, split 1 : 2 : 4 into the segments
     - 0.6
     - 1.4
   * - last
     - last driver stage NMOS width
     - 0.6
     - 1.6
   * - ratio
     - last stage PMOS to NMOS width ratio
     - 0.5
     - 2.0
   * - early
     - every stage before the last
     - 0.4
     - 1.6
   * - csh
     - C_SH MIM capacitance
     - 0.7
     - 1.4
   * - ce
     - C_e MIM capacitance
     - 0.7
     - 1.4

A point becomes a candidate record (sizer/macro.tcl). The switch gets k,
2k and 4k fingers, k being the total over seven rounded to a whole number.
Driver widths stay whole fingers of the record's driver finger width, and
C_SH and C_e whole cap_cmim units of the record's width. Each candidate is
drawn by the layout generator and extracted by signoff in a copy of the
project's tracked files of its own, through the tool's worker pool, so no
estimate of scaled parasitics is used (design review, finding P3). One
drawing and extraction of the committed record took 17 s, pinned to two
cores at commit c850adf.

A candidate is judged on its own extraction at tt, at both slow corners
and at the peak cases (both fast corners at the longest duty, with their
inductor ends), at the record's L_SH and L_s and with the outside level's
rows and margins. VCC is set first: the peak screen runs at the start
point's VCC, VCC is scaled in proportion to put the worst peak 5 mV inside
the margin of the long-duty peak row, and after a second peak run the
secant of the two runs sets it. A peak that rises less than a tenth as
fast as in proportion gives no VCC, and the candidate fails. A candidate
whose record, drawing, extraction, VCC or any run fails is never best.
The best point is the highest worst-corner PAE among the feasible
candidates, and then the least area among those within 0.1 point of it.

6.2 State
---------

A short run of three evaluations (the code of commit e50aa48, eight
workers, 375 s) drew the start point again and judged it at 31.60 % worst
PAE (ss_hot_low) at VCC 1.0575 V, against 31.58 % at the committed 1.0566
V in the sign-off run of .ci/run at commit 38e297f. The first polls moved the switch
width: at x1.2 the worst PAE fell to 31.31 %, and at x0.83 it stayed at
31.58 % but drain efficiency at ss_hot_low_wcs fell under its row with the
margin, as the review's single-lever runs had found for a narrower switch.
The run shows that the level works end to end; it is not the search of
the issue, and its record was not committed.

The metal-current study at codes 1 and 7 at both fast corners and the
write of every EN bit at ss_hot_low are not yet run on each candidate
(design review, findings V3 and V4), and the outside level does not yet
run again at the macro level's best point. The level has not been run on
the committed record, so plan:step4 stays in signoff/pending.

