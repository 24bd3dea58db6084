# ============================================================================
# pa990_hand.tcl : steps 1 to 3 inputs at the hand-sized stage
# ============================================================================
# r_opt gives the supply current of the hand-sized stage's tt power bench,
# 48.9 mA at 1.06 V (sign-off run of .ci/run at commit a28fa6b). The step 2
# and step 3 cases keep these inputs.

design           pa990                  -
f0               990e6                  Hz
duty             0.5                    -
q                1.05                   -
q_loaded         3                      -
r_opt            20.6                   ohm
r_load           50                     ohm
vcc_nom          1.06                   V
sw_l             0.45                   um
sw_wf            10                     um
pae_target       0.35                   -
conduction_share 0.15                   -
