=========================================
Studies of the hand-sized stage
=========================================

1. Description
==============

The hand-sized stage is the classe_pa macro of the first landing and of its
repairs, sized by sweeps before the sizing tool existed. It had a 0.98 mm
switch in 14, 28 and 56 fingers, a network tuned by hand and VCC = 1.06 V.
Its record was replaced by the record of steps 1 to 3 at commit 9d27949,
and it is no longer built. The committed layout keeps the repairs that the
studies below led to: the TopMetal2 source plate, the wide ground strap of
C_P, the split last driver stage and the wider gate straps.

The best sign-off run of this stage (.ci/run at commit 2418ced, rc
extraction) gave 37.4, 33.6 and 40.0 % PAE and 64.2, 57.5 and 68.5 % drain
efficiency at tt, ss_hot_low and ff_cold_high, with 15.24, 13.42 and
16.66 dBm and a peak of 3.12 V at ff_cold_high. Those runs were judged at
the three corners of the lock of that time.

Every output power in this document is the whole load power, harmonics
included, because the power bench took it so until commit 790ce24. On the
record of steps 1 to 3 the fundamental lies 0.035 dB under the whole load
power at tt (sign-off run at commit 19a3964), and drain efficiency and PAE
fall in the same ratio. The hand-sized stage was not run again.

2. Extraction loss
==================

The layout costs PAE in two ways. Wiring capacitance loads the gates and
detunes the drain, and wiring resistance dissipates part of the switch and
load currents. The power bench was run on three netlists of the same record
at the three corners of the lock of that time: the schematic, the layout
extracted with capacitance only, and the layout extracted with resistance
and capacitance, which is the netlist that sign-off judges. The tables
below were made by ``make extraction-loss`` (studies/extraction_loss.tcl),
which simulates each netlist through ``signoff sim`` with the sign-off
corners and the nominal and longest IN duty.

The first table is the layout of the first landing, run on its geometry
(commit 9a56155, which draws exactly the first landing's GDS) with the study
script as it stood when the table was written (commit e2f9276).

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
fingers were 5 um. Its R and C rows agree with the sign-off run of .ci/run
at commit 2418ced (section 1) within 0.04 dB and about 0.1 point of PAE
and drain efficiency.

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
layout, which was not committed. The gate-strap repair of section 4 then
took back 0.17 points, to 33.6 %.

The layout cannot take back a further point. What is left of the wiring
resistance costs 1.2 points at ss_hot_low, spread over the drain bus (0.38),
the source stripes and bands (0.73) and the driver and rail grounds (0.48),
none of them in one strap that a wider or doubled metal would relieve. The
larger part of the layout's cost is capacitance (2.3 points from schematic
to capacitance-only at ss_hot_low). The drain wiring capacitance holds the
ff_cold_high peak (3.40 V on the schematic, 3.12 V extracted), and the gate
wiring capacitance is the driver's load, which step 2 sizes for.

3. Switch currents
==================

Each segment's stripes are sized for that segment alone carrying the whole
switch current, because at codes 1, 2 and 4 one segment conducts alone. A
schematic run at ff_cold_high with IN at 52 % duty gave the currents below
(ngspice on the schematic netlist of the first landing with a 0 V probe in
each segment's drain, 14, 28 and 56 fingers at VCC = 1.06 V).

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

4. Gate straps and driver stripes
=================================

The gate straps were 1.0 um of Metal2 over 0.66 um of Metal1 in the first
landing, rated 1.9 mA, with the last stage's NMOS and PMOS side by side, so
the gate charge crossed half the segment sideways. The metal-current study
on that layout (commit 9a56155) gave up to 6.99 mA rms in a strap. The
repair draws the NMOS in two halves on either side of the PMOS, fills the
space between the switch and the drivers with the Metal2 strap and lays a
2.86 um Metal1 strap under it, and gives every source stripe Metal4 beside
its Metal3.

The last-stage drain stripes of the first landing, on 5 um fingers, were
22 to 27 % over their Metal2 rating. Metal3 on the drain stripes cost 0.46
points of PAE at ss_hot_low, because its coupling to the source lines
beside it loads the gate lines (power bench through ``signoff sim`` on the
rc netlist of that variant, which was not committed), so the driver
fingers were narrowed to at most 3.9 um instead. At commit 2418ced the NMOS
drain stripe used 99.8 % of its rating and the PMOS one 96 %.
