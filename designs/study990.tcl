# ============================================================================
# study990.tcl : study case of the reference slides, step 1
# ============================================================================
# One half of the differential stage of the slides, with an ideal switch.
# Integrated CMOS Class-E Power Amplifier for Self-Sustaining Wireless Power
# Transfer system, section Study Case. Step 1 - Calculate Design space, and
# table Study Case III, row Ideal.

design          study990               -
f0              990e6                  Hz
duty            0.5                    -
q               1.05                   -
q_loaded        6                      -
r_opt           3.87                   ohm
vcc_nom         0.535                  V
