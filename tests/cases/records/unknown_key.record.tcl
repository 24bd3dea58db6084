# ============================================================================
# valid.record.tcl : pa990 first-cut values, every limit met
# ============================================================================
design          pa990           -
f0              990e6           Hz
duty            0.5             -
duty_tol        0.02            -
vcc_nom         0.95            V
vdd_nom         3.3             V
r_load          50              ohm
sw_l            0.45            um
sw_wf           10              um
sw_nf0          14              fingers
sw_nf1          28              fingers
sw_nf2          56              fingers
drv_ln          0.45            um
drv_lp          0.40            um
drv_wf          5               um
drv0_wn         {1 2 8 35}      um
drv0_wp         {1 3 15 45}     um
drv1_wn         {1 4 18 70}     um
drv1_wp         {2 8 30 90}     um
drv2_wn         {2 9 35 140}    um
drv2_wp         {4 15 60 180}   um
lat_wn          0.6             um
lat_wp          1.0             um
csh_w           30              um
csh_l           27              um
csh_nn          3               units
ce_w            30              um
ce_l            30              um
ce_n            4               units
cp_w            30              um
cp_l            30              um
cp_n            3               units
lsh             3.7             nH
ls              9.22            nH
