=========================================
classe_pa: 990 MHz class-E stage
=========================================

1. Description
==============

classe_pa is the switch, driver and capacitor macro of a single-ended
class-E power amplifier for 990 MHz in IHP SG13G2. It holds a 1.19 mm
sg13_hv_nmos switch (L = 0.45 um) in three binary segments, a tapered
non-inverting driver and an enable latch for each segment, and the MIM
capacitors C_SH, C_e and C_P of the load network. The dc-feed inductor L_SH,
the series inductor L_s and the 50 ohm load are placed outside the macro.
The design record designs/pa990.record.tcl holds every size. Steps 1 to 3
of the sizing tool write it from the design file designs/pa990.tcl, and
the outside level of step 4 sets VCC, L_SH and L_s in it on the extracted
stage (sizing document, section 5.4).

The switch conducts while IN is high. Each segment's gate is IN AND its
latched enable, so a stopped IN that rests low leaves every segment off. An
enable passes its latch only while IN is low, so at tt and at the fast
corners a segment turns on or off between on-phases only. At the slow
corners a newly enabled segment can start with a short pulse, and a rising
EN2 can take effect one period late, so a step between codes 3 and 4 can
pass through code 0 or code 7 for one period (section 9.4). A power-up
clear in the macro holds every latch at 0 while VDD is below about 1.4 V,
so that no segment conducts while VDD ramps with IN held high (section
10); section 3 gives the rule for a ramp with IN running.

2. Ports
========

The macro ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - IN
     - input
     - 990 MHz pulse, 0 to VDD, high for 50 % +- 2 % of the period (505 +- 20
       ps). The switch conducts while IN is high. The input capacitance is
       about 96 fF, from the IN power of 1.03 mW at tt in the
       sign-off run of section 5.2 (89 fF before each segment had its own
       latch-clock buffer), against 62 fF for the hand-sized stage; the
       driving source must allow 100 fF.
   * - EN0, EN1, EN2
     - input
     - segment enables, weights 1, 2 and 4, latched while IN is high
   * - VDD
     - supply
     - driver and latch supply, 3.3 V nominal, 3.0 to 3.6 V
   * - VSS
     - ground
     - switch source, substrate and driver ground
   * - DRAIN
     - inout
     - switch drain and top plate of C_SH, fed from VCC through L_SH
   * - TANK
     - inout
     - top plate of C_e, to the series inductor L_s
   * - RFOUT
     - inout
     - top plate of C_P, to the 50 ohm load

3. Operating rules
==================

The rules below are meant to keep the switch off whenever IN cannot clock
the latches or the drivers cannot follow IN.

* VDD may ramp with IN low or held high, and VCC may be applied before
  VDD. The power-up clear holds every latch at 0 until VDD reaches about
  1.4 V (section 10). The benches show VDD ramps of 2 ns (codes bench,
  with IN low in its main run and held high in its second), 10 us and 1 ms
  and a DC sweep from 0 to 3.6 V (power-up deck, with IN held high and VCC
  on from the start); a ramp faster than 2 ns is not shown.
* With IN running, EN must be 0 (the register cleared by POR_N or held in
  RST) until VDD is within its range. With EN set, a ramp of VDD, or a drop
  of VDD and its return, with IN running takes the drain above the 3.3 V of
  the peak rows (vdrain_peak, vdrain_peak_switching). No bench of the
  project ramps VDD with IN running.
* Before IN stops, EN must be 0 and IN must complete one low phase after
  that. IN must then stop low. The clear acts at power-up only: a latch
  that holds 1 when IN stops high keeps its segment on, and VCC then drives
  dc through L_SH.
* EN must come from the segment-enable register of section 9 or follow its
  timing: all three bits change together after IN's rising edge and are
  settled while IN is high, by one LSB at a time at least three IN periods
  apart.

With IN held high while VDD ramps in 2 ns and EN at 0, every switch gate
of the extracted macro stays off at every corner and VCC draws at most
282 uA (codes bench with in_hold = 1, section 9.4); without the clear, on
the layout before, VCC drew 290 mA at both fast corners. The power-up
deck keeps every gate off through a DC sweep of VDD and ramps of 10 us
and 1 ms (section 10). A register that jumps from 0 to 7 at once took the
drain to 3.42 V at ff_cold_high_bcs on the layout before, against the 3.3 V
row, which is why the register steps.

4. Devices
==========

The devices of the macro are listed in the following table. Widths are
totals over the fingers. Every MOS device is a thick-oxide kit device, NMOS at
L = 0.45 um and PMOS at L = 0.40 um.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Device
     - Kit element
     - Size
   * - Switch segment 0, 1, 2
     - sg13_hv_nmos
     - 170, 340 and 680 um, in 17, 34 and 68 fingers of 10 um (1.19 mm)
   * - Driver, segment 0
     - sg13_hv_nmos, sg13_hv_pmos
     - NAND2 1.4/1.05 um, inverters 5.6/6, 8.76/14.6 and 23.36/17.52 um
       (N/P)
   * - Driver, segment 1
     - sg13_hv_nmos, sg13_hv_pmos
     - NAND2 2.8/2.1 um, inverters 8.4/12, 17.52/26.28 and 43.8/35.04 um
       (N/P)
   * - Driver, segment 2
     - sg13_hv_nmos, sg13_hv_pmos
     - NAND2 5.6/4.2 um, inverters 14/21, 35.04/52.56 and 87.6/70.08 um
       (N/P)
   * - Enable latch (each)
     - sg13_hv_nmos, sg13_hv_pmos
     - two clocked inverters and an inverter, 0.6/1.0 um (N/P), and a
       1.2 um NMOS that clears the latch output
   * - IN buffer (each segment)
     - sg13_hv_nmos, sg13_hv_pmos
     - 1.2/2.0 um (N/P), the latch clock INB of its own segment
   * - Power-up clear
     - sg13_hv_nmos, sg13_hv_pmos
     - VDD sense: diode-connected PMOS 2.0/0.4 um and NMOS 0.6/10 um;
       inverters 0.6/1.0, 0.6/1.0 and 1.2/2.0 um (N/P)
   * - C_SH
     - cap_cmim
     - 4 units of 30 x 25.49 um, 4.61 pF
   * - C_e
     - cap_cmim
     - 17 units of 30 x 29 um, 22.27 pF, bottom plate on DRAIN
   * - C_P
     - cap_cmim
     - 5 units of 30 x 24.11 um, 5.45 pF

Driver devices have fingers of at most 3.0 um. The capacitances are the
kit's nominal 1.5 fF/um2 and 0.04 fF/um of edge (the hand-sized release's
datasheet gave 0.19 fF/um, which is not the model's figure). The extracted
layout (rc extraction of commit 19a3964) adds 1.07 pF of wiring capacitance
from DRAIN to VSS (9.0 fF a switch finger, against the 8.8 fF that the
design file takes from the hand-sized layout), most of it between the
stacked drain and source stripes of the switch and under the TopMetal2
source plate. With the switch output capacitance of 0.44 pF, the drain sees
6.1 pF, step 1's C_SH. The last stage of each driver is drawn with its NMOS
in two halves on either side of its PMOS.

The benches place the outside elements below, each as the lumped model
models/inductor_q.sp with a series resistance of 2 pi f0 L / Q at 990 MHz.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Element
     - Value
     - Notes
   * - L_SH
     - 3.8878 nH, Q = 30
     - VCC to DRAIN, 5 % tolerance in the corners
   * - L_s
     - 4.6636 nH, Q = 30
     - TANK to RFOUT, 5 % tolerance in the corners
   * - Load
     - 50 ohm
     - RFOUT to ground
   * - VCC
     - 1.0566 V nominal
     - 0.9 and 1.1 times nominal at the extreme corners

5. Performance
==============

5.1 Corners
-----------

The stage is judged at the five corners of the specification, listed in
the following table. VCC is the record's 1.0566 V times the corner's
factor. Each extreme corner comes twice, with the MIM and inductor
tolerances turned both ways, because the direction that raises the drain
peak or lowers PAE changes once the network leaves the nominal class-E
point. Every inductor has Q = 30.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 14 12 12

   * - Corner
     - Process
     - VDD (V)
     - VCC
     - Temp (C)
     - cap_cmim
     - L_SH
     - L_s
   * - tt
     - tt
     - 3.3
     - 1.0 x
     - 27
     - typical
     - 1.0 x
     - 1.0 x
   * - ss_hot_low
     - ss
     - 3.0
     - 0.9 x
     - 85
     - bcs
     - 1.05 x
     - 0.95 x
   * - ss_hot_low_wcs
     - ss
     - 3.0
     - 0.9 x
     - 85
     - wcs
     - 0.95 x
     - 1.05 x
   * - ff_cold_high
     - ff
     - 3.6
     - 1.1 x
     - -40
     - wcs
     - 0.95 x
     - 1.05 x
   * - ff_cold_high_bcs
     - ff
     - 3.6
     - 1.1 x
     - -40
     - bcs
     - 0.95 x
     - 0.95 x

5.2 Figures
-----------

The figures below come from the sign-off run of .ci/run at commit 29ae211,
on the record that the outside level of step 4 wrote for the layout with
the power-up clear (VCC 1.0566 V, sizing document, section 5.4), with the
power bench at its 10 ps step cap on ngspice's default solver. The bench
has run on KLU since commit f7a595e, which on the extraction of commit
2f6a41f moved no row figure by more than 0.72 mV or 0.003 points (design
review, finding T28). The run at commit 29ae211 was stopped after its spec
rows, because the power-up deck of that commit failed (design review,
finding T26); its power and codes runs are those given here. The search's
best point agrees with this table to 0.01 points of PAE and 1 mV of drain
peak, and ``make search-check`` holds each sign-off run of CI to it. The
power bench runs on the netlist that Magic extracts with wire resistance
and capacitance. The power figures are averages over the last four of
twelve periods, with all segments enabled and IN at a 50 % duty. The
output power is the power of the fundamental in the 50 ohm load, and drain
efficiency and PAE are taken with it. The whole load power, harmonics
included, is given on its own line. P_in is VDD times the average current
that the IN source pushes out, so charging the IN capacitance is counted.

.. list-table::
   :header-rows: 1
   :widths: 28 11 11 11 11 11 17

   * - Figure
     - tt
     - ss_hot_low
     - ss_hot_low_wcs
     - ff_cold_high
     - ff_cold_high_bcs
     - Row
   * - Output power at the fundamental (dBm)
     - 16.53
     - 14.44
     - 14.84
     - 18.24
     - 17.59
     - at least 14 at tt, 12
   * - Whole load power (dBm)
     - 16.55
     - 14.47
     - 14.86
     - 18.26
     - 17.63
     - 
   * - Drain efficiency (%)
     - 59.1
     - 52.7
     - 51.4
     - 64.0
     - 65.0
     - at least 50
   * - PAE (%)
     - 36.5
     - **31.6**
     - 32.3
     - 40.5
     - 38.4
     - at least 35, missed
   * - Peak drain voltage (V)
     - 2.56
     - 2.16
     - 2.26
     - 3.15
     - 2.97
     - at most 3.3
   * - Peak drain voltage at 52 % duty (V)
     - 2.62
     - 2.26
     - 2.31
     - 3.19
     - 3.06
     - at most 3.3
   * - Output power drift, last window (dB)
     - -0.0009
     - +0.0004
     - +0.0038
     - +0.0108
     - -0.0041
     - within +-0.02
   * - Output power drift at 52 % duty (dB)
     - +0.0003
     - +0.0009
     - +0.0049
     - +0.0125
     - -0.0033
     - within +-0.02
   * - Second harmonic (dBc)
     - -23.4
     - -21.1
     - -23.7
     - -23.5
     - -21.0
     - at most -30, stretch, missed
   * - VCC power (mW)
     - 76.1
     - 52.7
     - 59.4
     - 104.2
     - 88.4
     - 
   * - VDD power (mW)
     - 44.4
     - 32.7
     - 32.6
     - 57.3
     - 57.9
     - 
   * - IN power (mW)
     - 1.03
     - 0.81
     - 0.81
     - 1.24
     - 1.25
     - 
   * - Gate high level (% of VDD)
     - 96.0
     - 90.4
     - 91.1
     - 99.3
     - 99.2
     - 
   * - Gate fall time, 90 to 10 % (ps)
     - 126
     - 154
     - 154
     - 105
     - 105
     - 

The drift is the output power of the last four periods over that of the
four periods before, so a deck that had not settled would fail the two
settling rows.

The drain peak is also held at the four ends of the L_SH and L_s
tolerance at both fast corners, at the longest duty, as given in the
following table (same run, volts).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - L_SH x 0.95, L_s x 0.95
     - L_SH x 0.95, L_s x 1.05
     - L_SH x 1.05, L_s x 0.95
   * - ff_cold_high
     - 2.959
     - **3.192**
     - 2.875
   * - ff_cold_high_bcs
     - 3.055
     - 3.186
     - 2.957

The fourth end, both inductors at 1.05, gives 3.101 V at ff_cold_high and
3.080 V at ff_cold_high_bcs. The highest peak of every row is 3.192 V, at
ff_cold_high with its own inductor ends at the longest duty, 108 mV under
the row. The search's best point (sizing document, section 5.4) gave the
same figures to the last digit printed.

PAE misses its row at both slow corners, most at ss_hot_low (31.6 %), and
meets it at tt and both fast corners. Both slow corners run at 90 % of VCC
with VDD at 3.0 V, where the gate reaches about 90 % of VDD and the driver
draws 32.7 mW against 52.7 mW for the drain supply at ss_hot_low. Drain
efficiency is lowest at ss_hot_low_wcs (51.4 %), 1.4 points above its
row, and it is that row which holds L_s from going shorter.

Under the eight mismatch samples at tt the output power is at least
16.51 dBm. The macro covers 34966 um2. The run was stopped before its
verdict and its planted faults (see above).

The record of steps 1 to 3 sits at the nominal class-E point, whose peak
factor holds VCC to 0.84 V and gave 25.2 % PAE at ss_hot_low_wcs (sign-off
run at commit 19a3964). The outside level raised VCC to 1.0566 V with
L_SH longer and L_s shorter, which lowers the peak factor, for 6.4 points
more at the worst corner.

6. Losses
=========

6.1 Loss budget
---------------

The supply powers of the extracted stage were split by where they are
dissipated. ``make loss-budget`` (studies/loss_budget.tcl) runs the power
bench's own deck, as ``signoff sim`` composes it for the corner at the
record's duty, on the rc-extracted netlist with a 0 V probe in the gate
lead of every switch finger and in the supply lead of every PMOS. It saves
the channel and junction currents of every switch finger and the power of
every resistor, and averages over the same four periods as the power bench.
The tables below come from that study at commit e72f433, on record E
(sizing document, section 4.5), the record of steps 1 to 3 that was
committed then. They were not run again on the committed record, the
outside level's best point of section 5.2.

The switch power is split by the gate of its own segment: turn-on while
the gate rises between 10 % and 90 % of its high level, conduction above
90 %, turn-off while it falls between 90 % and 10 %, and off below 10 %.
Wiring is the power in the extracted wire resistors of the drain, switch
source and output net groups of section 6.2. The study fails when its parts
miss the power bench's P_VCC or P_VDD by more than 1 %.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - P_VCC part
     - ss_hot_low (mW)
     - (%)
     - ff_cold_high (mW)
     - (%)
   * - Output, fundamental
     - 19.68
     - 57.2
     - 37.15
     - 63.5
   * - Load, harmonics
     - 0.18
     - 0.5
     - 0.30
     - 0.5
   * - L_SH series resistance
     - 1.98
     - 5.8
     - 4.08
     - 7.0
   * - L_s series resistance
     - 1.52
     - 4.4
     - 4.25
     - 7.2
   * - Switch, conduction
     - 3.67
     - 10.7
     - 5.83
     - 9.9
   * - Switch, turn-on
     - 4.50
     - 13.1
     - 1.11
     - 1.9
   * - Switch, turn-off
     - 1.70
     - 5.0
     - 1.70
     - 2.9
   * - Switch, off
     - 0.00
     - 0.0
     - 0.00
     - 0.0
   * - Switch, power fed through its gate (taken off)
     - -0.17
     - -0.5
     - 0.19
     - 0.3
   * - Wiring, drain
     - 0.36
     - 1.0
     - 0.88
     - 1.5
   * - Wiring, switch source
     - 0.90
     - 2.6
     - 2.46
     - 4.2
   * - Wiring, TANK and RFOUT
     - 0.05
     - 0.1
     - 0.14
     - 0.2
   * - MIM series resistance
     - 0.02
     - 0.1
     - 0.07
     - 0.1
   * - Sum of the parts, against P_VCC
     - 34.41
     - +0.09
     - 58.16
     - -0.65

P_VDD is split by the load that each PMOS supply lead serves. The charge
into the switch gates is VDD times the average of the current that flows
into the switch fingers' gates, and the rest of the last stages' supply
current covers their own drains, the gate wiring and the current that
crosses them while both devices conduct.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - P_VDD part
     - ss_hot_low (mW)
     - (%)
     - ff_cold_high (mW)
     - (%)
   * - Charge into the switch gates
     - 17.73
     - 54.4
     - 32.84
     - 58.3
   * - Last stages, the rest
     - 4.30
     - 13.2
     - 5.25
     - 9.3
   * - Second inverters
     - 5.88
     - 18.0
     - 10.16
     - 18.1
   * - First inverters
     - 3.09
     - 9.5
     - 5.31
     - 9.4
   * - NANDs
     - 1.23
     - 3.8
     - 2.16
     - 3.8
   * - Latches
     - 0.00
     - 0.0
     - 0.00
     - 0.0
   * - IN buffer
     - 0.37
     - 1.1
     - 0.58
     - 1.0
   * - Sum of the parts, against P_VDD
     - 32.61
     - +0.00
     - 56.29
     - +0.01

The two corners differ most in turn-on. At ss_hot_low the drain is still
at 1.45 V when the gate of segment 2 passes 10 % of its high level on the
way up, and turn-on takes 13.1 % of P_VCC, against 0.36 V and 1.9 % at
ff_cold_high. At turn-off the switch carries 90.6 mA at
ss_hot_low and 157.9 mA at ff_cold_high as its gate leaves 90 %. More than
half of P_VDD charges the switch gates at both corners.

The switch's channel also dissipates power that enters its fingers
through the gates, because the gate-to-drain capacitance couples the
drain swing into the gate line. That power is counted with the gate
charge under P_VDD and is taken off the switch's share of P_VCC: 0.17 mW
into the switch at ss_hot_low and 0.19 mW out of it at ff_cold_high. The
listed parts of P_VCC then add up to 0.09 % more than P_VCC at ss_hot_low
and 0.65 % less at ff_cold_high, inside the 1 % bound. The rest was not
traced further. It may hold the VSS wiring that the switch current shares
with the drivers, which section 6.2 counts in the ground group.

6.2 Extraction loss
-------------------

The layout costs PAE in two ways. Wiring capacitance loads the gates and
detunes the drain, and wiring resistance dissipates part of the switch and
load currents. The power bench was run on three netlists of record E
(sizing document, section 4.5), the record of steps 1 to 3 that was
committed then, at the five locked corners: the schematic, the layout
extracted with capacitance only, and the layout extracted with resistance
and capacitance, which is the netlist that sign-off judges. The tables
below were made by ``make extraction-loss`` (studies/extraction_loss.tcl)
at commit 19a3964, which simulates each netlist through ``signoff sim``
with the sign-off corners and the nominal and longest IN duty. The output
power is the fundamental, and the R and C rows agree to the last digit
shown with the sign-off run of record E at the same commit. The study was
not run again on the committed record, the outside level's best point of
section 5.2.

.. list-table::
   :header-rows: 1
   :widths: 14 12 7 7 7 7 7 7 7 7 7

   * - Netlist
     - Corner
     - PAE (%)
     - Drain eff. (%)
     - P_out (dBm)
     - Peak (V)
     - Peak, long duty (V)
     - P_VCC (mW)
     - P_VDD (mW)
     - Gate high (%)
     - Gate fall (ps)
   * - Schematic
     - tt
     - 34.4
     - 62.2
     - 15.33
     - 2.89
     - 2.90
     - 54.9
     - 42.6
     - 97.7
     - 151
   * - Schematic
     - ss_hot_low
     - 31.5
     - 58.4
     - 13.52
     - 2.34
     - 2.38
     - 38.5
     - 31.6
     - 92.7
     - 186
   * - Schematic
     - ff_cold_high
     - 34.5
     - 63.6
     - 16.36
     - 3.52
     - 3.50
     - 68.1
     - 55.4
     - 100.4
     - 116
   * - Schematic
     - ss_hot_low_wcs
     - 27.9
     - 51.1
     - 13.09
     - 2.48
     - 2.50
     - 39.9
     - 31.6
     - 93.2
     - 187
   * - Schematic
     - ff_cold_high_bcs
     - 38.0
     - 69.1
     - 16.87
     - 3.43
     - 3.44
     - 70.4
     - 55.6
     - 100.2
     - 116
   * - C only
     - tt
     - 33.5
     - 64.9
     - 15.11
     - 2.60
     - 2.62
     - 50.0
     - 44.2
     - 96.9
     - 122
   * - C only
     - ss_hot_low
     - 30.0
     - 59.6
     - 13.30
     - 2.08
     - 2.12
     - 35.9
     - 33.0
     - 91.5
     - 151
   * - C only
     - ff_cold_high
     - 34.0
     - 67.7
     - 16.13
     - 3.19
     - 3.20
     - 60.5
     - 56.4
     - 100.0
     - 100
   * - C only
     - ss_hot_low_wcs
     - 27.1
     - 53.8
     - 12.91
     - 2.27
     - 2.29
     - 36.3
     - 33.0
     - 92.1
     - 151
   * - C only
     - ff_cold_high_bcs
     - 37.1
     - 72.1
     - 16.60
     - 3.01
     - 3.04
     - 63.4
     - 56.7
     - 99.9
     - 100
   * - R and C
     - tt
     - 31.1
     - 61.6
     - 14.70
     - 2.55
     - 2.57
     - 47.9
     - 43.9
     - 96.3
     - 126
   * - R and C
     - ss_hot_low
     - 28.3
     - 57.2
     - 12.94
     - 2.04
     - 2.08
     - 34.4
     - 32.6
     - 90.9
     - 154
   * - R and C
     - ff_cold_high
     - 31.3
     - 63.5
     - 15.70
     - 3.12
     - 3.12
     - 58.5
     - 56.3
     - 99.7
     - 104
   * - R and C
     - ss_hot_low_wcs
     - 25.2
     - 50.8
     - 12.50
     - 2.22
     - 2.24
     - 35.0
     - 32.6
     - 91.5
     - 154
   * - R and C
     - ff_cold_high_bcs
     - 34.5
     - 68.6
     - 16.20
     - 2.95
     - 2.97
     - 60.8
     - 56.6
     - 99.5
     - 104

At ss_hot_low the layout costs 3.2 points of PAE, 1.5 of them in capacitance
(schematic to capacitance-only) and 1.7 in resistance. The schematic alone
peaks at 3.52 V at ff_cold_high, above the 3.3 V row, and the DRAIN wiring
capacitance of the layout (1.07 pF, section 4) brings the extracted stage to
3.12 V, so a layout change that removes that capacitance must be followed by
a new C_SH or VCC.

The wiring resistance was split by net group at ss_hot_low. Each rc-GROUP
netlist is the rc netlist with every wire resistor of that group shorted and
every capacitance kept, so its gain over rc is the group's share of the loss.
The groups are the switch drain (DRAIN), the switch source (VSS wires whose
middle lies at most 6.3 um above the switch fingers, which holds the source
stripes, both source bands, the spine below the upper band and the output
capacitor's ground), the ground (the other VSS wires: driver and latch
sources, the VSS rail and the spine above the band), the three gate lines,
VDD, the output nets TANK and RFOUT, and the logic (every other net). The
shares overlap and do not add up to 100 %, because a shorted group changes
the currents in the others. Shorting every group gives the capacitance-only
figures to the last digit, which checks the method.

.. list-table::
   :header-rows: 1
   :widths: 14 9 9 10 9 9 9 9 9 9

   * - Netlist
     - PAE (%)
     - PAE gained
     - Share of rc PAE loss (%)
     - Drain eff. (%)
     - Drain eff. gained
     - P_out (dBm)
     - P_VDD (mW)
     - Gate high (%)
     - Gate fall (ps)
   * - rc
     - 28.26
     - +0.00
     - 0
     - 57.24
     - +0.00
     - 12.94
     - 32.6
     - 90.9
     - 154
   * - rc-drain
     - 28.73
     - +0.47
     - 27
     - 57.92
     - +0.68
     - 13.03
     - 32.6
     - 90.9
     - 154
   * - rc-source
     - 29.36
     - +1.10
     - 63
     - 58.99
     - +1.74
     - 13.14
     - 32.7
     - 90.9
     - 152
   * - rc-ground
     - 28.90
     - +0.64
     - 37
     - 58.18
     - +0.94
     - 13.07
     - 32.7
     - 90.9
     - 154
   * - rc-gates
     - 28.27
     - +0.01
     - 0
     - 57.26
     - +0.02
     - 12.94
     - 32.6
     - 91.0
     - 153
   * - rc-vdd
     - 28.23
     - -0.03
     - -2
     - 57.30
     - +0.06
     - 12.94
     - 32.7
     - 91.2
     - 154
   * - rc-output
     - 28.34
     - +0.08
     - 4
     - 57.37
     - +0.12
     - 12.95
     - 32.6
     - 90.9
     - 154
   * - rc-logic
     - 28.31
     - +0.05
     - 3
     - 56.94
     - -0.30
     - 12.99
     - 32.7
     - 91.2
     - 153
   * - rc-all
     - 30.00
     - +1.74
     - 100
     - 59.63
     - +2.39
     - 13.30
     - 33.0
     - 91.5
     - 151
   * - c
     - 30.00
     - +1.74
     - 100
     - 59.63
     - +2.39
     - 13.30
     - 33.0
     - 91.5
     - 151

The switch source takes about two thirds of the resistive loss (1.10
points), the driver and rail grounds 0.64 points and the drain bus 0.47
points, as on the hand-sized stage, whose tables are given in the studies
of the hand-sized stage, section 2. The gate lines, VDD and the output
nets cost less than 0.1 point each.

7. Current density
==================

7.1 Limits
----------

The kit's layout rules (SG13G2 Layout Rules, Rev. 0.4) hold no
current-density rule. The SG13G2 Process Specification (Rev. 1.2, section
2.15, Maximum Current Densities) gives the limits below for 11 years at
105 C, measured by electromigration. They are held here against the rms
current, which is stricter than the average for the unidirectional pulses
of the driver and the bidirectional switch currents. Neither document gives
a peak or pulsed-current limit, so the peak currents below are reported and
not judged, and the peak table stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Layer
     - Limit
   * - Metal1
     - 1 mA/um (0.36 mA up to 0.36 um wide)
   * - Metal2 to Metal5
     - 2 mA/um (0.6 mA up to 0.3 um wide)
   * - TopMetal1, TopMetal2
     - 15 and 16 mA/um
   * - Contact, Via1 to Via4
     - 0.3 and 0.4 mA a cut
   * - TopVia1, TopVia2
     - 1.4 and 10 mA a cut

Where layers run in parallel, joined by vias along their length, the
current divides by sheet conductance, with the sheet resistances of the same
specification (section 2.13: 110 mOhm/sq for Metal1, 88 mOhm/sq for Metal2
to Metal5 and 18 mOhm/sq for TopMetal1). The stack is rated at the current
where its first layer reaches its own limit.

7.2 Switch, buses and drivers at codes 1 and 7
----------------------------------------------

Each segment's stripes are drawn for that segment alone carrying the whole
switch current, because at codes 1, 2 and 4 one segment conducts alone.
Every finger's stripes are drawn for 3.57 mA rms, or 7.14 mA in a drain
stripe shared by two fingers: 29 contacts, Metal2 to Metal4 stripes of 0.59
um stacked with 21 to 24 vias a level, into a Metal5 plate under each
segment. The plates reach the TopMetal1 drain bus through 136, 272 and 544
TopVia1, eight a finger (counted in the GDS of commit 19a3964). Source
stripes leave at both ends into two source bands, tied by a TopMetal1 spine
and by the TopMetal2 source plate over the switch.

The currents at codes 1 and 7 at both fast corners, at the longest IN
duty, are given in the following table. They come from ``make
metal-current`` (studies/metal_current.tcl) at commit 23546e4, on the
record that the outside level of step 4 wrote, which runs the power
bench's deck at the code on the rc-extracted netlist with a 0 V probe at
the drain and source of every switch finger and every last-stage finger.
At code 1 only EN0 is high, so segment 0's 17 fingers carry the whole
switch current. A row gives the worst finger of every segment, and a
driver stripe between two fingers carries both, so its current is twice
the worst finger's. The drain bus is 14 um of TopMetal1 (measured in the
GDS of commit 19a3964). The switch source returns on the TopMetal2 plate
and the 8 um TopMetal1 spine, and the table rates the return by the spine
alone.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 15 15

   * - Path
     - Rated (mA)
     - ff_cold_high, code 1, rms mA (use %)
     - ff_cold_high_bcs, code 1, rms mA (use %)
     - ff_cold_high, code 7, rms mA (use %)
     - ff_cold_high_bcs, code 7, rms mA (use %)
   * - Switch finger drain, worst segment
     - 3.57
     - 3.11 (87.2)
     - 2.82 (79.0)
     - 1.12 (31.3)
     - 0.93 (26.0)
   * - Switch finger source, worst segment
     - 3.57
     - 3.11 (87.2)
     - 2.83 (79.3)
     - 1.11 (31.1)
     - 0.95 (26.7)
   * - Drain bus, TopMetal1 14 um
     - 210
     - 52.49 (25.0)
     - 47.27 (22.5)
     - 126.69 (60.3)
     - 105.12 (50.1)
   * - Switch source return, TopMetal1 spine 8 um
     - 120
     - 52.49 (43.7)
     - 47.65 (39.7)
     - **126.26 (105.2)**
     - 108.37 (90.3)
   * - VDD rail at its port
     - 53.6
     - 3.23 (6.0)
     - 3.26 (6.1)
     - 20.66 (38.5)
     - 20.79 (38.8)
   * - Gate strap, worst segment
     - 6.9
     - 1.78 (25.8)
     - 1.80 (26.1)
     - 5.19 (75.3)
     - 5.20 (75.3)
   * - Last-stage NMOS drain stripe (2 fingers)
     - 1.18
     - 1.01 (85.3)
     - 1.01 (86.0)
     - 1.07 (90.5)
     - 1.07 (90.5)
   * - Last-stage PMOS drain stripe (2 fingers)
     - 1.08
     - 0.84 (77.6)
     - 0.84 (78.0)
     - 0.87 (80.7)
     - 0.88 (81.4)
   * - Last-stage NMOS source stripe (2 fingers)
     - 2.36
     - 1.10 (46.6)
     - 1.11 (46.9)
     - 1.16 (49.0)
     - 1.16 (49.0)
   * - Last-stage PMOS source stripe (2 fingers)
     - 2.16
     - 0.87 (40.2)
     - 0.87 (40.4)
     - 0.90 (41.7)
     - 0.91 (42.0)

The switch source return at code 7 at ff_cold_high carries 126.3 mA rms,
105.2 % of the rating of the 8 um spine taken alone; it stood in
signoff/pending as plan:vss_spine_current until the run below. The TopMetal2 plate over the
switch returns part of that current too, so the use of the whole return
path is lower, but it is not rated here. Every other piece is under its
rating. The highest of them is 90.5 % in a last-stage NMOS drain stripe
at code 7, and the switch fingers use 87 % of their stripes at code 1 at
ff_cold_high, against 31 % at code 7. At record E (VCC 0.84 V, commit
b7e369e) the spine carried 92.9 mA at the same corner and code. A wider
spine changes the extracted netlist, so it went with the next run of the
outside level: since commit 29ae211 the spine is 9 um wide, rated 135 mA,
on which 126.3 mA would be 93.6 %. The table above is of the 8 um spine.
``studies/metal_current.tcl`` at code 7 on the 9 um spine (the layout of
commit 5708323, record VCC 1.0566 V, run from a clean clone of that
commit) gave 126.31 mA rms at ff_cold_high, 93.6 % of the 135 mA
rating, and 108.52 mA, 80.4 %, at ff_cold_high_bcs, so the row left
signoff/pending. In the same runs the drain bus carried 126.83 and
105.36 mA (60.4 and 50.2 %), the VDD rail 20.69 and 20.82 mA (38.6 and
38.8 %), and the highest use of any piece was 90.4 %, a last-stage NMOS
drain stripe of segment 1 at ff_cold_high_bcs. At code 1 the same
script gave 52.69 and 47.89 mA in the spine (39.0 and 35.5 %) and 3.13
and 2.84 mA in segment 0's worst switch finger drain (87.6 and 79.4 %).

7.3 Driver and supply rail
--------------------------

The currents below come from ``make metal-current``
(studies/metal_current.tcl) on record E (sizing document, section 4.5),
the record of steps 1 to 3 with VCC 0.8398 V, L_SH 2.9453 nH and L_s
5.5963 nH, which was the committed record when the study ran at commit
19a3964. They were not run again on the committed record, the outside
level's best point (VCC 1.0566 V, L_SH 3.8878 nH, L_s 4.6636 nH). Section
7.2 gives the VDD rail, the worst gate strap and the last-stage stripes at
codes 1 and 7 at the outside level's point. The study runs the power
bench's own deck, as ``signoff sim`` composes it for ff_cold_high at the
longest IN duty (52 %), on the rc-extracted netlist with a 0 V probe at
the drain and source of every last-stage finger. The gate strap current is
the largest rms, over the last four periods and over every line drawn
across the strap, of the summed wire currents that cross that line. The
VDD rail current without probes is 20.56 mA rms. A stripe between two
fingers carries both, so its current is taken as twice the worst finger's.

.. list-table::
   :header-rows: 1
   :widths: 26 30 11 11 11 11

   * - Path
     - Metal
     - rms (mA)
     - Peak (mA)
     - Rated (mA)
     - Use (%)
   * - VDD rail at its port
     - Metal3 to Metal5, 3.0 um, and TopMetal1, 3.64 um
     - 20.6
     - 43.3
     - 53.6
     - 38
   * - Gate strap, segment 0
     - Metal2, 3.25 um, over Metal1, 2.86 um
     - 1.86
     - 6.5
     - 6.9
     - 27
   * - Gate strap, segment 1
     - Metal2, 3.25 um, over Metal1, 2.86 um
     - 3.27
     - 10.8
     - 6.9
     - 47
   * - Gate strap, segment 2
     - Metal2, 3.25 um, over Metal1, 2.86 um
     - 5.21
     - 16.0
     - 6.9
     - 75
   * - Last-stage NMOS source stripe
     - Metal3 and Metal4, 0.59 um, below the finger
     - 1.16
     - 3.8
     - 2.36
     - 49
   * - Last-stage PMOS source stripe
     - Metal3 and Metal4, 0.54 um, above the finger
     - 0.89
     - 2.1
     - 2.16
     - 41
   * - Last-stage NMOS drain stripe
     - Metal2, 0.59 um
     - 1.07
     - 3.7
     - 1.18
     - 91
   * - Last-stage PMOS drain stripe
     - Metal2, 0.54 um
     - 0.86
     - 2.0
     - 1.08
     - 80
   * - Stripe vias
     - Via1 to Via3, 7 cuts a level along a 2.92 um finger
     - 1.16
     - 3.8
     - 2.8
     - 42

Every last-stage finger is 2.92 um wide, because driver fingers are at most
3.0 um, and each drain stripe meets its rule on Metal2 alone with 9 % margin
at the NMOS. Two records of steps 1 to 3 with wider fingers overloaded a
drain stripe (sizing document, section 3.7), and Metal3 on the drain stripes
would load the gate lines (studies of the hand-sized stage, section 4). The
gate straps fill the space between the switch and the drivers on Metal2
over a 2.86 um Metal1 strap, and every source stripe has Metal4 beside its
Metal3. The via rating counts the cuts that Magic's via arrays (0.19 um cuts
at 0.22 um spacing) place along a 2.92 um finger.

8. Device stress
================

The switch gate and every driver gate see VDD, up to 3.6 V at ff_cold_high,
as the kit's own 3.3 V I/O cells do at their fast corner. The model card's
safe-operating flags read 3.0 V, but they are not ratings. The drain is held
to 3.3 V by the steady-state peak rows and, through start-up and every code
step, by vdrain_peak_switching (section 9.4).

9. Segment-enable register
==========================

The register rtl/segment_register.v sets the code EN2..EN0 of the macro.
It sits outside the macro, in the digital supply domain of the chip, and
is clocked by the stage's own IN. A code is shifted in on SCLK and SDI and
taken on a LOAD strobe as the target, and the outputs then step towards
it by one LSB on IN's rising edge, at least three IN periods apart. A
reset steps them back to 0 the same way, and POR_N clears them at once.

9.1 Ports
---------

The register's ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - IN
     - input
     - the stage's IN; every step is launched from its rising edge
   * - SCLK
     - input
     - serial clock; SDI is shifted in on its rising edge
   * - SDI
     - input
     - serial code, EN2's bit first
   * - LOAD
     - input
     - a rising edge makes the shifted code the target. It passes two
       flops clocked by IN, so SCLK must stay still from LOAD's rise
       until three IN periods later.
   * - RST
     - input
     - while high, the target is 0 and the outputs step down to it. It
       passes two flops clocked by IN and wins over LOAD.
   * - POR_N
     - input
     - asynchronous clear, active low: the outputs, the target, the step
       spacing and both synchronizers go to 0 at once, with IN running or
       stopped
   * - EN[2:0]
     - output
     - to EN2, EN1 and EN0 of the macro

9.2 Timing
----------

The register's timing is given in the following table, in IN periods
(1.01 ns at 990 MHz) where no unit is given.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - Step size
     - one LSB, all three bits launched together from IN's rising edge
   * - Spacing of two steps
     - at least 3
   * - LOAD or RST rise to the first step
     - the third rising edge of IN after it, or later where the spacing
       holds the step
   * - LOAD of 7 at code 0 to EN at 7
     - 21 rising edges of IN, at the earliest
   * - POR_N low to EN at 0
     - no IN edge needed
   * - Clock-to-output, IN's rising crossing of VDD/2 to EN at VDD/2
     - 0 to 0.48 ns, so that EN settles within IN's shortest high phase

The clock-to-output range comes from the window of the enable latches,
which ``make latch-window`` measured on the rc-extracted macro at commit
5dc4474 by sweeping an EN0 edge across IN's rising edge in 20 ps steps.
It is given in the following table, in ps before IN's rising crossing of
VDD/2, with the other two segments enabled.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - EN0 edge
     - Runt or late pulse
     - Clean
   * - ff_cold_high
     - rising
     - 280 to 40
     - 300 and earlier (taken), 20 and later (held)
   * - ff_cold_high
     - falling
     - 220 to 180
     - 240 and earlier (taken), 160 and later (held)
   * - ss_hot_low
     - rising
     - none taken
     - 300 to 0 before and every later shift (held); never taken
   * - ss_hot_low
     - falling
     - 300 and 280
     - 260 and later (held); no shift of the sweep is taken

At ff_cold_high, EN may change from 20 ps before IN's rising crossing and
must be settled 300 ps before the next one, so any clock-to-output delay
from 0 to 0.71 ns works there; the table above keeps EN inside IN's high
phase, as the plan asks. At ss_hot_low a rising EN0 is not taken at any
shift of the sweep, and runs outside the study took a falling EN0 only
when it came 420 ps or more before IN's rising crossing, because INB
lagged IN by about 200 to 330 ps there on the extracted netlist of that
commit (design review, finding T23). Each segment now has its own IN
buffer, and the codes bench holds every code at both slow corners
(section 9.4), but the study has not been run on the new layout, so the
table above is of the old one and no clock-to-output range is given at
ss_hot_low yet.

9.3 Codes bench
---------------

The codes bench (benches/codes.sp) runs the register as a Verilator model
through ngspice's d_cosim on the rc-extracted macro with the outside
inductors and the 50 ohm load, at every corner of section 5.1, with IN at
the longest duty allowed (52 %). IN is read by a bridge at half of VDD.
The model launches EN 100 ps after IN crosses half of VDD, and each EN
bridge ramps in 50 ps to VDD. The model wakes at 7, the worst state a
register can wake in, so every run goes through its clear. The run is as
follows.

#. From rest, VDD ramps to its corner value in 2 ns and VCC in the 2 ns
   after the first, with IN low. EN stands at 7 until POR_N clears the
   register at 2 ns.
#. Code 7 is shifted in and loaded 0.3 ns before IN starts at 4.5 ns, and
   the register steps from 0 to 7.
#. RST rises half a period after code 7 is launched, and the register
   steps back to 0. Its last step falls in IN's last high phase, IN
   completes one low phase and stops low.
#. After 10 ns at rest, the largest VCC current over the last nanosecond
   is taken.

A second run at every corner holds IN high while VDD ramps, with POR_N
asserted from the start so that EN is 0, lets IN fall after 9 ns and
runs 4 ns more. It gives the largest VCC current over the nanosecond
before IN falls.
The code held in each IN period is read from the switch gates, not from
EN, and a project row requires the latches to hold each of codes 1 to 7
for a whole period.

9.4 Results at the corners
--------------------------

The codes bench's figures at the five corners are given in the following
table. They come from the sign-off run of .ci/run at commit 29ae211, on
the rc-extracted macro with the power-up clear and a latch-clock buffer in
each segment (section 5.2 says why that run was stopped after its spec
rows). The codes bench of that commit started IN at 6 ns and ran on
ngspice's default solver, and the table was not taken again with the bench
of section 9.3.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_hot_low
     - ss_hot_low_wcs
     - ff_cold_high
     - ff_cold_high_bcs
   * - Peak drain voltage, start-up and code steps (V)
     - 2.623
     - 2.359
     - 2.358
     - **3.195**
     - 3.072
   * - Codes held by the latches
     - 7
     - 7
     - 7
     - 7
     - 7
   * - VCC current at rest, IN stopped (uA)
     - 52.9
     - 13.6
     - 73.6
     - 176
     - 30.7
   * - IN held high: peak drain voltage (V)
     - 1.132
     - 1.019
     - 1.010
     - 1.240
     - 1.243
   * - IN held high: VCC current (uA)
     - 188
     - 77.9
     - 237
     - 282
     - 97.5

The peak through start-up and every code step is 3.195 V at ff_cold_high,
105 mV under the row and 3 mV above the steady-state peak at the longest
duty in the same run (3.192 V), so the stepping register adds almost
nothing to the drain stress. Every corner now holds all seven codes: on
the layout before (.ci/run at commit e8b1e43) both slow corners held
none, because their latches could not be written (design review, finding
T23), and their peaks of about 1.02 V did not test the code steps.
The held-codes row counts only codes held for a whole period, so it does
not see a step at the slow corners that passes through code 0 or code 7
for one period, or that starts with a short pulse (section 1).
A copy of the register that jumps from 0 to 7 and back at once took the
drain to 3.321 V at ff_cold_high and 3.423 V at ff_cold_high_bcs on the
layout before (signoff sim of the codes bench on a patched copy of the
uncommitted tree that became commit 7ef9227), and that copy is the planted
fault register_jump. The VCC current at rest is the largest magnitude
over the last nanosecond, 10 ns after IN stops, and is mostly what is
left of the ring of L_SH with the drain capacitance.

With IN held high while VDD ramps, the power-up clear keeps every latch at
0 at every corner: the drain stays under 1.25 V and VCC draws at most
282 uA over the nanosecond before IN falls, under the 1 mA row; where
that current goes was not traced. On the layout before, without the clear, VCC drew
73.6 mA at tt and 290 mA at both fast corners through latches that woke
at 1, and the drain rang to 6.42 V at ff_cold_high_bcs when IN fell
(.ci/run at commit e8b1e43).

9.5 Power against code
----------------------

The output power, drain efficiency and PAE at each settled code at tt are
given in the following table, for the layout before the power-up clear
and the latch-clock buffers (VCC 1.0569 V); the table was not run again
on the present layout. They come from the codes bench with
steady = 1 at the record's duty, in which the bench drives EN itself for
12 IN periods at each code and takes the last four of them (``signoff
sim signoff/classe_pa.toml codes --corner tt --at steady=1 --at
duty_shift=0`` on the extracted macro, commit 7ef9227, run again with
ngspice alone after signoff's 30-minute limit stopped it on a loaded
machine). The drift is the output power of those four periods over the
four before.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Code
     - Output power (dBm)
     - Drain efficiency (%)
     - PAE (%)
     - Drift (dB)
   * - 1
     - 7.98
     - 25.1
     - 17.2
     - -0.006
   * - 2
     - 12.37
     - 38.7
     - 28.7
     - -0.008
   * - 3
     - 14.08
     - 46.7
     - 33.4
     - -0.003
   * - 4
     - 15.02
     - 51.5
     - 35.8
     - -0.014
   * - 5
     - 15.67
     - 54.8
     - 36.4
     - -0.002
   * - 6
     - 16.18
     - 57.5
     - 37.0
     - -0.003
   * - 7
     - 16.51
     - 59.3
     - 36.7
     - -0.001

At code 7 the codes bench gives 16.51 dBm, 59.3 % and 36.7 %, against
16.52 dBm, 59.3 % and 36.7 % from the power bench at tt on the same record
(sign-off run at commit 23546e4), so the two benches agree. The output
power spans 8.5 dB from code 1 to code 7, and PAE is highest at code 6.
The register's own ramp holds each code for three periods only, which do
not settle the stage, so the figures that the main run prints over the
third period (pae_ramp_code1_pct and so on) are not used here.

10. Power-up clear
==================

10.1 Circuit
------------

The clear senses the level of VDD, not its ramp, so that with IN held high
it acts the same on the ramps shown, from the codes bench's 2 ns ramp to the
power-up deck's 1 ms ramp and DC sweep (design review, finding P5). With IN
running it was seen not to hold the latches on a fast ramp of VDD, in runs
outside the project's benches (section 3 gives the rule for that case;
design review, finding T33). A diode-connected PMOS (2.0/0.4 um) holds the
node PORX one PMOS threshold under VDD, and a long NMOS (0.6/10 um) whose
gate is VDD pulls PORX down. While VDD is below about a PMOS and an NMOS
threshold together, PORX stays under the first inverter's threshold, and
three inverters drive CLR to VDD. CLR turns on a 1.2 um NMOS on each latch
output LQ, so each segment's NAND holds its gate at 0 and, with IN high,
each latch's own feedback takes the cleared state. Above that level CLR
falls to 0 and the latches follow EN while IN is low. The clear has no port.
The long NMOS passes its current through the diode while VDD is up, and the
first inverter's PMOS mirrors part of it: the clear draws about 45 uA from
VDD at 3.3 V and 55 uA at 3.6 V (operating point of the schematic at ff,
-40 C, with IN low, against well under 1 nA for the macro without the clear;
not judged by a row).

10.2 Power-up deck
------------------

The power-up deck (benches/power_up.sp) ties IN to VDD, so that the
latches are opaque for the whole run, holds EN0 to EN2 at 0 and applies
VCC from the start, with the outside inductors and the 50 ohm load. It runs
twice at every corner. With slow_ramp = 0 it sweeps VDD from 0 to 3.6 V in
10 mV steps and ramps VDD from 0 to the corner's value in 10 us, and with
slow_ramp = 1 it ramps VDD in 1 ms, the time step capped at 0.2 % of each
ramp (20 ns and 2 us). benches/power_up.tcl takes, over the runs of each
setting, the largest magnitude of the three switch gate voltages, the
largest VCC current, and the VDD at which CLR last falls through half of
VDD. Six project rows judge them at every corner, three for each setting:
every gate under 0.4 V, at which the whole switch draws under 10 uA at
every corner (it draws 10 uA at 0.47 V at tt, at ss and 85 C and at ff and
-40 C, in a DC sweep of the 1190 um device alone at 1.2 V drain); the VCC
current under 1 mA; and the release under 2.7 V, below the lowest VDD of
the corners. The 1 ms ramp runs alone because ngspice stopped it on a time
step too small on some extractions where a latch flips during the ramp,
and such a stop voids every figure of its run (design review, finding
T27).

The DC sweep runs in two parts. Up to 1.0 V the solver finds the
operating point at VDD = 0, where nothing conducts. From 1.0 V, where CLR
holds every latch at 0 so that the operating point is unique, the sweep
runs with a shunt of 1 TOhm on every node (1 pA at 1 V): without it the
solver lost the sweep's branch at a few points above the release on the
extracted macro, where gmin stepping from scratch set latches at 1 that
both ramps keep at 0 (design review, finding T26).

The deck's figures are given in the following table, from the sign-off
run of .ci/run at commit 38e297f on two cores.

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure
     - tt
     - ss_hot_low
     - ss_hot_low_wcs
     - ff_cold_high
     - ff_cold_high_bcs
   * - Largest switch gate voltage, DC sweep and 10 us ramp (V)
     - 0.096
     - 0.115
     - 0.115
     - 0.319
     - 0.319
   * - Largest switch gate voltage, 1 ms ramp (V)
     - 0.074
     - 0.057
     - 0.057
     - 0.065
     - 0.065
   * - Largest VCC current, DC sweep and 10 us ramp (uA)
     - 2.60
     - 2.82
     - 2.82
     - 1.94
     - 1.94
   * - Largest VCC current, 1 ms ramp (uA)
     - 0.005
     - 0.003
     - 0.003
     - 0.019
     - 0.019
   * - Release, DC sweep and 10 us ramp (V)
     - 1.39, 1.40
     - 1.41, 1.43
     - 1.41, 1.43
     - 1.34, 1.35
     - 1.34, 1.35
   * - Release, 1 ms ramp (V)
     - 1.39
     - 1.41
     - 1.41
     - 1.33
     - 1.33

The largest gate voltage at the fast corners comes from the DC sweep at
VDD of about 0.32 V, where every gate follows VDD on leakage before the
clear has enough supply to act; the switch draws nA there. In both ramps
every gate stays under 0.12 V. The largest VCC current comes from the
10 us ramp at every corner.
