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
step 4 will replace it.

The switch conducts while IN is high. Each segment's gate is IN AND its
latched enable, so a stopped IN that rests low leaves every segment off. An
enable passes its latch only while IN is low, so a segment turns on or off
between on-phases only.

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
       about 89 fF, from the IN power of 0.96 mW at tt in the
       sign-off run of section 5, against 62 fF for the hand-sized stage;
       the driving source must allow 100 fF.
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

The rules below keep the switch off whenever IN cannot clock the latches.

* IN must rest low while VDD ramps and until VCC is applied, or run. A latch
  that wakes while IN is high can hold 1, and then its segment conducts dc
  from VCC through L_SH.
* Before IN stops, EN must be 0 and IN must complete one low phase after
  that. IN must then stop low.
* EN must change only while IN is high, so that the latches see settled
  bits when they open, and by one LSB at a time at least three IN periods
  apart.

A latch that held 1 with IN high drew 358 mA from VCC at tt, and the drain
rang to 8.24 V at the next fall of IN (tests/cases/in_held_high.sp, run with
ngspice on the schematic netlist). The macro has no asynchronous clear of the
latches yet, so these rules are binding.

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
     - two clocked inverters and an inverter, 0.6/1.0 um (N/P)
   * - IN buffer
     - sg13_hv_nmos, sg13_hv_pmos
     - 1.2/2.0 um (N/P)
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
datasheet gave 0.19 fF/um, which is not the model's figure). The
extracted layout adds 1.07 pF of wiring capacitance from DRAIN to VSS (9.0 fF
a switch finger, against the 8.8 fF that the design file takes from the
hand-sized layout), most of it between the stacked drain and source stripes
of the switch and under the TopMetal2 source plate. With the switch output
capacitance of 0.44 pF, the drain sees 6.1 pF, step 1's C_SH. The last stage of each driver is drawn with its
NMOS in two halves on either side of its PMOS.

The benches place the outside elements below, each as the lumped model
models/inductor_q.sp with a series resistance of 2 pi f0 L / Q at 990 MHz.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Element
     - Value
     - Notes
   * - L_SH
     - 2.9453 nH, Q = 30
     - VCC to DRAIN, 5 % tolerance in the corners
   * - L_s
     - 5.5963 nH, Q = 30
     - TANK to RFOUT, 5 % tolerance in the corners
   * - Load
     - 50 ohm
     - RFOUT to ground
   * - VCC
     - 0.8398 V nominal
     - 0.9 and 1.1 times nominal at the extreme corners

5. Performance
==============

The figures below come from the sign-off run of the committed record
(``signoff run signoff/classe_pa.toml`` on a copy of this tree, record E of
the sizing document, section 4.5), power bench on the netlist that Magic
extracts with wire resistance and capacitance. The power figures are
averages over the last four of twelve periods, with all segments enabled
and IN at a 50 % duty. P_in is VDD times the average current that the IN
source pushes out, so charging the IN capacitance is counted.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - Row
   * - Output power (dBm)
     - 14.73
     - 12.98
     - 15.73
     - at least 14 at tt, 12
   * - Drain efficiency (%)
     - 62.1
     - 57.8
     - 64.0
     - at least 50
   * - PAE (%)
     - 31.3
     - **28.5**
     - 31.6
     - at least 35, missed
   * - Peak drain voltage (V)
     - 2.55
     - 2.04
     - 3.12
     - at most 3.3
   * - Peak drain voltage at 52 % duty (V)
     - 2.57
     - 2.08
     - 3.12
     - at most 3.3
   * - Output power drift, last window (dB)
     - +0.0040
     - +0.0009
     - +0.0128
     - within +-0.02
   * - Output power drift at 52 % duty (dB)
     - +0.0053
     - +0.0022
     - +0.0126
     - within +-0.02
   * - Second harmonic (dBc)
     - -21.0
     - -20.3
     - -21.0
     - at most -30, stretch, missed
   * - VCC power (mW)
     - 47.9
     - 34.4
     - 58.5
     - 
   * - VDD power (mW)
     - 43.9
     - 32.6
     - 56.3
     - 
   * - IN power (mW)
     - 0.96
     - 0.75
     - 1.18
     - 
   * - Gate high level (% of VDD)
     - 96.3
     - 90.9
     - 99.7
     - 
   * - Gate fall time, 90 to 10 % (ps)
     - 126
     - 154
     - 104
     - 

The drift is the output power of the last four periods over that of the
four periods before, so a deck that had not settled would fail the two
settling rows.

Under the eight mismatch samples at tt the output power is at least
14.72 dBm. The macro covers 34966 um2 and its wiring capacitance is
1771 fF. The same run's verdict is SIGNOFF OPEN: PAE and the drain peak
through code steps (no codes bench yet) stand in signoff/pending, and both
planted faults are caught.

The hand-sized record of the release before (sign-off run of .ci/run at
commit 2418ced) gave 37.4, 33.6 and 40.0 % PAE and 64.2, 57.5 and 68.5 %
drain efficiency at tt, ss_hot_low and ff_cold_high, with 15.24, 13.42 and
16.66 dBm and a peak of 3.12 V at ff_cold_high. Its network sat far from
the nominal class-E point and ran at VCC = 1.06 V. The record of steps 1 to
3 sits at that point, whose peak factor holds VCC to 0.84 V, and it gives 5
points less PAE at ss_hot_low (sizing document, section 4.5). The driver
draws nearly as much as the drain supply at every corner.

6. Extraction loss
==================

The study of this section was run on the hand-sized stage (commits 9a56155
and a28fa6b) and not again on the record of steps 1 to 3. On that record,
the schematic power bench with the drain wiring capacitance added to C_SH
gave 31.3 % PAE at ss_hot_low for record D against 28.4 % after rc
extraction, and record E, committed, gives 28.5 % (sizing document, section
4.5).

The layout costs PAE in two ways. Wiring capacitance loads the gates and
detunes the drain, and wiring resistance dissipates part of the switch and
load currents. The power bench was run on three netlists of the same record
at the three locked corners: the schematic, the layout extracted with
capacitance only, and the layout extracted with resistance and capacitance,
which is the netlist that sign-off judges. The tables below were made by
``make extraction-loss`` (benches/extraction_loss.tcl), which simulates each
netlist through ``signoff sim`` with the sign-off corners and the nominal and
longest IN duty.

The first table is the layout of the first landing, run on its geometry
(commit 9a56155, which draws exactly the first landing's GDS) with the study
script of this release.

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
     - 41.0
     - 66.9
     - 15.68
     - 2.83
     - 2.88
     - 55.3
     - 34.2
     - 95.8
     - 168
   * - Schematic
     - ss_hot_low
     - 37.1
     - 61.4
     - 13.64
     - 2.34
     - 2.43
     - 37.6
     - 24.1
     - 84.0
     - 203
   * - Schematic
     - ff_cold_high
     - 43.5
     - 70.8
     - 17.18
     - 3.40
     - 3.44
     - 73.8
     - 45.5
     - 99.7
     - 132
   * - C only
     - tt
     - 39.4
     - 66.4
     - 15.53
     - 2.66
     - 2.72
     - 53.9
     - 35.3
     - 96.2
     - 137
   * - C only
     - ss_hot_low
     - 35.1
     - 59.4
     - 13.66
     - 2.23
     - 2.34
     - 39.1
     - 25.5
     - 86.0
     - 170
   * - C only
     - ff_cold_high
     - 42.4
     - 71.1
     - 16.98
     - 3.19
     - 3.23
     - 70.1
     - 45.7
     - 100.3
     - 111
   * - R and C
     - tt
     - 36.9
     - 63.2
     - 15.13
     - 2.63
     - 2.68
     - 51.6
     - 35.0
     - 95.6
     - 141
   * - R and C
     - ss_hot_low
     - 33.3
     - 56.9
     - 13.33
     - 2.20
     - 2.31
     - 37.8
     - 25.2
     - 85.2
     - 173
   * - R and C
     - ff_cold_high
     - 39.1
     - 67.0
     - 16.51
     - 3.15
     - 3.19
     - 66.8
     - 45.7
     - 100.1
     - 116

The second table is the repaired layout at commit a28fa6b, whose driver
fingers were 5 um. Its R and C rows agree with the sign-off figures of this
release (section 5) within 0.04 dB and about 0.1 point of PAE and drain
efficiency.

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
     - 41.0
     - 66.9
     - 15.68
     - 2.83
     - 2.88
     - 55.3
     - 34.2
     - 95.8
     - 168
   * - Schematic
     - ss_hot_low
     - 37.1
     - 61.4
     - 13.64
     - 2.34
     - 2.43
     - 37.6
     - 24.1
     - 84.0
     - 203
   * - Schematic
     - ff_cold_high
     - 43.5
     - 70.8
     - 17.18
     - 3.40
     - 3.44
     - 73.8
     - 45.5
     - 99.7
     - 132
   * - C only
     - tt
     - 39.1
     - 66.2
     - 15.51
     - 2.65
     - 2.71
     - 53.7
     - 35.6
     - 95.7
     - 138
   * - C only
     - ss_hot_low
     - 34.8
     - 59.1
     - 13.62
     - 2.22
     - 2.33
     - 39.0
     - 25.7
     - 84.9
     - 171
   * - C only
     - ff_cold_high
     - 42.1
     - 71.0
     - 16.96
     - 3.18
     - 3.22
     - 69.9
     - 46.1
     - 100.2
     - 112
   * - R and C
     - tt
     - 37.4
     - 64.3
     - 15.23
     - 2.61
     - 2.66
     - 51.8
     - 35.3
     - 95.1
     - 142
   * - R and C
     - ss_hot_low
     - 33.6
     - 57.6
     - 13.38
     - 2.18
     - 2.29
     - 37.8
     - 25.4
     - 84.1
     - 174
   * - R and C
     - ff_cold_high
     - 40.0
     - 68.6
     - 16.66
     - 3.12
     - 3.16
     - 67.6
     - 46.1
     - 99.9
     - 116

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

The first group table is the first landing's layout.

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
     - 33.31
     - +0.00
     - 0
     - 56.94
     - +0.00
     - 13.33
     - 25.2
     - 85.2
     - 173
   * - rc-drain
     - 33.69
     - +0.38
     - 21
     - 57.43
     - +0.50
     - 13.39
     - 25.2
     - 85.2
     - 173
   * - rc-source
     - 34.62
     - +1.31
     - 73
     - 58.95
     - +2.01
     - 13.52
     - 25.3
     - 85.0
     - 172
   * - rc-ground
     - 33.81
     - +0.50
     - 28
     - 57.55
     - +0.61
     - 13.43
     - 25.3
     - 85.4
     - 173
   * - rc-gates
     - 33.32
     - +0.01
     - 1
     - 56.97
     - +0.03
     - 13.33
     - 25.3
     - 85.2
     - 173
   * - rc-vdd
     - 33.28
     - -0.02
     - -1
     - 57.09
     - +0.16
     - 13.31
     - 25.3
     - 85.3
     - 173
   * - rc-output
     - 33.34
     - +0.03
     - 2
     - 56.99
     - +0.05
     - 13.33
     - 25.2
     - 85.2
     - 173
   * - rc-logic
     - 33.35
     - +0.04
     - 2
     - 56.71
     - -0.22
     - 13.38
     - 25.3
     - 85.7
     - 173
   * - rc-all
     - 35.10
     - +1.79
     - 100
     - 59.36
     - +2.42
     - 13.66
     - 25.5
     - 86.0
     - 170
   * - c
     - 35.10
     - +1.79
     - 100
     - 59.36
     - +2.42
     - 13.66
     - 25.5
     - 86.0
     - 170

The second group table is the repaired layout.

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
     - 33.60
     - +0.00
     - 0
     - 57.60
     - +0.00
     - 13.38
     - 25.4
     - 84.1
     - 174
   * - rc-drain
     - 33.98
     - +0.38
     - 32
     - 58.10
     - +0.50
     - 13.44
     - 25.4
     - 84.1
     - 174
   * - rc-source
     - 34.33
     - +0.73
     - 61
     - 58.71
     - +1.11
     - 13.49
     - 25.5
     - 84.0
     - 173
   * - rc-ground
     - 34.08
     - +0.48
     - 40
     - 58.20
     - +0.60
     - 13.48
     - 25.5
     - 84.3
     - 173
   * - rc-gates
     - 33.61
     - +0.01
     - 0
     - 57.61
     - +0.01
     - 13.38
     - 25.4
     - 84.2
     - 174
   * - rc-vdd
     - 33.57
     - -0.03
     - -2
     - 57.77
     - +0.17
     - 13.36
     - 25.5
     - 84.2
     - 173
   * - rc-output
     - 33.64
     - +0.03
     - 3
     - 57.65
     - +0.05
     - 13.38
     - 25.4
     - 84.1
     - 174
   * - rc-logic
     - 33.64
     - +0.04
     - 3
     - 57.36
     - -0.24
     - 13.43
     - 25.5
     - 84.6
     - 174
   * - rc-all
     - 34.80
     - +1.20
     - 100
     - 59.11
     - +1.51
     - 13.62
     - 25.7
     - 84.9
     - 171
   * - c
     - 34.80
     - +1.20
     - 100
     - 59.11
     - +1.51
     - 13.62
     - 25.7
     - 84.9
     - 171

In the first landing, the switch source took about three quarters of the
resistive loss. A map of the power dissipated in each wire resistor of the
rc netlist at ss_hot_low, made once with a script outside the project,
showed most of it in two places: the horizontal run
of the source bands from the far segments to the spine at the left edge, and
the ground of C_P, which crossed the capacitor bank on a 6 um TopMetal2
strap and met it through a TopMetal1 landing with TopVia2 at one end only.
The repair puts a TopMetal2 plate over the switch and both bands, tied to
the upper band and the spine along their whole length, and brings C_P's
ground up on a 24 um strap from a landing whose TopVia1 and TopVia2 rows
each run the group's full width. Together they raised rc PAE at ss_hot_low
from 33.3 % to 33.8 % in a run of the same study on that intermediate
layout, which was not committed. The driver repair of section 7 then took
back 0.17 points, to 33.6 %.

The layout cannot take back a further point. What is left of the wiring
resistance costs 1.2 points at ss_hot_low, spread over the drain bus (0.38),
the source stripes and bands (0.73) and the driver and rail grounds (0.48),
none of them in one strap that a wider or doubled metal would relieve. The
larger part of the layout's cost is capacitance (2.3 points from schematic
to capacitance-only at ss_hot_low). The drain wiring capacitance holds the
ff_cold_high peak (3.40 V on the schematic, 3.12 V extracted), and the gate
wiring capacitance is the driver's load, which step 2 sizes for.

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

7.2 Switch
----------

Each segment's stripes are sized for that segment alone carrying the whole
switch current, because at codes 1, 2 and 4 one segment conducts alone. A
schematic run at ff_cold_high with IN at 52 % duty gave the currents below
(ngspice on the schematic netlist with a 0 V probe in each segment's drain,
first landing, 14, 28 and 56 fingers at VCC = 1.06 V). It was not run again
on the record of steps 1 to 3, whose segments have 17, 34 and 68 fingers at
VCC = 0.84 V and draw 63 mA dc from VCC at ff_cold_high with all segments
on, against 65.3 mA in the table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Case
     - dc (mA)
     - rms (mA)
     - rms a finger (mA)
   * - Segment 0 alone (code 1)
     - 29.0
     - 42.0
     - 3.0
   * - Segment 1 alone (code 2)
     - 46.3
     - 65.4
     - 2.3
   * - Segment 2 alone (code 4)
     - 59.2
     - 83.4
     - 1.5
   * - All segments (code 7)
     - 65.3
     - 93.9
     - 0.89 to 0.98

Every finger's stripes are drawn for 3.57 mA rms, or 7.14 mA in a drain
stripe shared by two fingers: 29 contacts, Metal2 to Metal4 stripes of 0.59
um stacked with 21 to 24 vias a level, into a Metal5 plate under each
segment. The plates reach the 14 um TopMetal1 drain bus through 112, 224
and 448 TopVia1. The bus is rated 210 mA. Source stripes leave at both ends
into two source bands, tied by an 8 um TopMetal1 spine and by the TopMetal2
source plate over the switch.

7.3 Driver and supply rail
--------------------------

The currents below come from ``make metal-current``
(benches/metal_current.tcl) on the committed record (record E of the
sizing document, section 4.5, on the same copy of the tree as its sign-off
run). It runs the power bench's own deck, as ``signoff sim`` composes it for
ff_cold_high at the longest IN duty (52 %), on the rc-extracted netlist with
a 0 V probe at the drain and source of every last-stage finger. The gate
strap current is the largest rms, over the last four periods and over every
line drawn across the strap, of the summed wire currents that cross that
line. The VDD rail current without probes is 20.56 mA rms. A stripe between
two fingers carries both, so its current is taken as twice the worst
finger's.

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
     - 1.91
     - 6.6
     - 6.9
     - 28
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
at the NMOS. The limit was 3.9 um for the hand-sized stage, whose NMOS drain
stripe used 99.8 % of its rating (commit 2418ced). Two records of steps 1
to 3 with wider fingers overloaded a drain stripe: 3.76 um PMOS fingers
carried 1.20 mA in a PMOS drain stripe (111 %), and 3.25 um NMOS fingers
1.184 mA in an NMOS drain stripe (100.3 %), both in runs of this study on
copies of the tree (sizing document, section 3.7). Metal3 on the drain
stripes would cost PAE, because its coupling to the source lines beside it
loads the gate lines, and a variant with it on 5 um fingers lost 0.46
points at ss_hot_low (power bench through ``signoff sim`` on the rc netlist
of that variant, which was not committed).

The gate straps were 1.0 um of Metal2 over 0.66 um of Metal1 in the first
landing, rated 1.9 mA, with the last stage's NMOS and PMOS side by side, so
the gate charge crossed half the segment sideways. The same study on that
layout (commit 9a56155) gave up to 6.99 mA rms in a strap. The repair draws
the NMOS in two halves on either side of the PMOS, fills the space between
the switch and the drivers with the Metal2 strap and lays a 2.86 um Metal1
strap under it, and gives every source stripe Metal4 beside its Metal3. The
via rating counts the cuts that Magic's via arrays (0.19 um cuts at 0.22 um
spacing) place along a 2.92 um finger.

8. Device stress
================

The switch gate and every driver gate see VDD, up to 3.6 V at ff_cold_high,
as the kit's own 3.3 V I/O cells do at their fast corner. The model card's
safe-operating flags read 3.0 V, but they are not ratings. The drain is held
to 3.3 V by the two steady-state peak rows and, once the codes bench exists,
by vdrain_peak_switching.
