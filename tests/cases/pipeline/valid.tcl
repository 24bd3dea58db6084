# ============================================================================
# valid.tcl : design file of the pipeline cases
# ============================================================================

design           case                   -
f0               990e6                  Hz
duty             0.5                    -
duty_tol         0.02                   -
q                1.05                   -
q_loaded         1.5                    -
r_load           50                     ohm
pout             50                     mW
vpeak_max        3.3                    V
peak_ratio       0.95                   -
current_ratio    0.62                   -
vdd_nom          3.3                    V
sw_l             0.45                   um
sw_wf            10                     um
pae_target       0.35                   -
conduction_share 0.25                   -
gate_min         85                     %
fall_max         200                    ps
duty_min         45                     %
lat_wn           0.6                    um
lat_wp           1.0                    um
cap_w            30                     um
drain_wiring     8.8                    fF
