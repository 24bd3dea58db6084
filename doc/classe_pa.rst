=========================================
classe_pa: 990 MHz class-E stage
=========================================

1. Description
==============

classe_pa is the switch, driver and capacitor macro of a single-ended
class-E power amplifier for 990 MHz in IHP SG13G2. It holds a 0.98 mm
sg13_hv_nmos switch (L = 0.45 um) in three binary segments, a tapered
non-inverting driver and an enable latch for each segment, and the MIM
capacitors C_SH, C_e and C_P of the load network. The dc-feed inductor L_SH,
the series inductor L_s and the 50 ohm load are placed outside the macro.
The design record designs/pa990.record.tcl holds every size. It is
hand-sized; the sizing steps of the tool replace it in later releases.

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
       about 62 fF (section 5); the driving source must allow 80 fF.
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
     - 140, 280 and 560 um, in 14, 28 and 56 fingers of 10 um (0.98 mm)
   * - Driver, segment 0
     - sg13_hv_nmos, sg13_hv_pmos
     - NAND2 0.7/0.7 um, inverters 1.4/1.4, 4.2/5.6 and 23/18.8 um (N/P)
   * - Driver, segment 1
     - sg13_hv_nmos, sg13_hv_pmos
     - NAND2 0.7/0.7 um, inverters 2.1/2.8, 8.4/10.5 and 42.3/35 um (N/P)
   * - Driver, segment 2
     - sg13_hv_nmos, sg13_hv_pmos
     - NAND2 1.4/1.4 um, inverters 4.2/5.6, 17.6/21 and 85/70 um (N/P)
   * - Enable latch (each)
     - sg13_hv_nmos, sg13_hv_pmos
     - two clocked inverters and an inverter, 0.6/1.0 um (N/P)
   * - IN buffer
     - sg13_hv_nmos, sg13_hv_pmos
     - 1.2/2.0 um (N/P)
   * - C_SH
     - cap_cmim
     - 4 units of 30 x 27 um, 4.95 pF
   * - C_e
     - cap_cmim
     - 10 units of 30 x 30 um, 13.7 pF, bottom plate on DRAIN
   * - C_P
     - cap_cmim
     - 3 units of 30 x 30 um, 4.12 pF

The capacitances are the kit's nominal 1.5 fF/um2 and 0.19 fF/um. The
extracted layout adds 0.83 pF of wiring capacitance from DRAIN to VSS, most
of it between the stacked drain and source stripes of the switch, so the
drain sees about 5.8 pF with the switch output capacitance left out.

The benches place the outside elements below, each as the lumped model
models/inductor_q.sp with a series resistance of 2 pi f0 L / Q at 990 MHz.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Element
     - Value
     - Notes
   * - L_SH
     - 4.1 nH, Q = 30
     - VCC to DRAIN, 5 % tolerance in the corners
   * - L_s
     - 6.41 nH, Q = 30
     - TANK to RFOUT, 5 % tolerance in the corners
   * - Load
     - 50 ohm
     - RFOUT to ground
   * - VCC
     - 1.06 V nominal
     - 0.9 and 1.1 times nominal at the extreme corners

5. Performance
==============

The figures below come from the first-landing sign-off run (``signoff run
signoff/classe_pa.toml`` under .ci/run, power bench on the netlist that Magic
extracts with wire resistance and capacitance). The power figures are averages
over the last four of twelve periods, with all segments enabled and IN at a
50 % duty. P_in is VDD times the average current that the IN source pushes
out, so charging the IN capacitance is counted.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt
     - ss_hot_low
     - ff_cold_high
     - Row
   * - Output power (dBm)
     - 15.13
     - 13.33
     - 16.51
     - at least 14 at tt, 12
   * - Drain efficiency (%)
     - 63.2
     - 56.9
     - 67.0
     - at least 50
   * - PAE (%)
     - 36.9
     - **33.3**
     - 39.1
     - at least 35, missed
   * - Peak drain voltage (V)
     - 2.63
     - 2.20
     - 3.15
     - at most 3.3
   * - Peak drain voltage at 52 % duty (V)
     - 2.68
     - 2.31
     - 3.19
     - at most 3.3
   * - Second harmonic (dBc)
     - -23.0
     - -21.8
     - -23.0
     - at most -30, stretch, missed
   * - VCC power (mW)
     - 51.6
     - 37.8
     - 66.8
     -
   * - VDD power (mW)
     - 35.0
     - 25.2
     - 45.7
     -
   * - IN power (mW)
     - 0.67
     - 0.53
     - 0.81
     -
   * - Gate high level (% of VDD)
     - 95.6
     - 85.2
     - 100.1
     -
   * - Gate fall time, 90 to 10 % (ps)
     - 141
     - 173
     - 116
     -

Under the eight mismatch samples at tt the output power lies between 15.09
and 15.15 dBm. The bounding box is 123 x 209.7 um, 25793 um2. The same run's
sign-off verdict is SIGNOFF OPEN: PAE at ss_hot_low and the drain peak
through code steps (no codes bench yet) stand in signoff/pending.

PAE misses at ss_hot_low, as the design review expected. The driver draws
two thirds of the VCC power there, and the gate reaches only 85 % of VDD,
because the extracted gate wiring and the weak hv PMOS slow the last stage.
Capacitance-only extraction of the same layout gives 35.1 %.

6. Current density
==================

The switch metal follows the kit's maximum current densities for 11 years at
105 C (SG13G2 Process Specification, section Maximum Current Densities),
taken for the rms current. The limits used are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Layer
     - Limit
   * - Metal1
     - 1 mA/um
   * - Metal2 to Metal5
     - 2 mA/um
   * - TopMetal1, TopMetal2
     - 15 and 16 mA/um
   * - Contact, Via1 to Via4
     - 0.3 and 0.4 mA a cut
   * - TopVia1, TopVia2
     - 1.4 and 10 mA a cut

Each segment's stripes are sized for that segment alone carrying the whole
switch current, because at codes 1, 2 and 4 one segment conducts alone. A
schematic run at ff_cold_high with IN at 52 % duty gave the currents below
(ngspice on the schematic netlist with a 0 V probe in each segment's drain).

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
into two source bands, tied by an 8 um TopMetal1 spine. The gate path and
the VDD rail are not budgeted yet.

7. Device stress
================

The switch gate and every driver gate see VDD, up to 3.6 V at ff_cold_high,
as the kit's own 3.3 V I/O cells do at their fast corner. The model card's
safe-operating flags read 3.0 V, but they are not ratings. The drain is held
to 3.3 V by the two steady-state peak rows and, once the codes bench exists,
by vdrain_peak_switching.
