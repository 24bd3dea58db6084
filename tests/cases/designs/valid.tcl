# ============================================================================
# valid.tcl : step 1 design file that every check accepts
# ============================================================================

design          valid                  -
f0              990e6                  Hz
duty            0.5                    -
q               1.05                   -
q_loaded        6                      -
r_opt           3.87                   ohm
vcc_nom         0.535                  V
