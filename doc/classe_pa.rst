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
       about 31 fF (section 5); the driving source must allow 50 fF.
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
* EN must change only while IN is high, and one LSB at a time at least three
  IN periods apart.

A latch that held 1 with IN high drew 358 mA from VCC at tt, and the drain
rang to 8.24 V at the next fall of IN (tests/cases/in_held_high.sp, run with
ngspice on the schematic netlist). The macro has no asynchronous clear of the
latches yet, so these rules are binding.
