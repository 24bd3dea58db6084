# Hand-sized record of pa990: no classe-size step has written it yet
# ============================================================================
# pa990.record.tcl : design record of the 990 MHz class-E stage
# ============================================================================
# One value a line: key, value, unit. The values started from the first-cut
# study. VCC, C_SH, L_SH and the driver scale were then set by a coarse grid
# of extracted power-bench runs at the three corners, outside the tool. The
# sizing steps replace them.

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------
design          pa990                  -
origin          hand                   -
f0              990e6                  Hz
duty            0.5                    -
duty_tol        0.02                   -
vcc_nom         1.06                   V
vdd_nom         3.3                    V
r_load          50                     ohm

# ----------------------------------------------------------------------------
# Switch, sg13_hv_nmos, weights 1 : 2 : 4
# ----------------------------------------------------------------------------
sw_l            0.45                   um
sw_wf           10                     um
sw_nf0          14                     fingers
sw_nf1          28                     fingers
sw_nf2          56                     fingers

# ----------------------------------------------------------------------------
# Driver chains, one a segment: NAND2, then three inverters
# ----------------------------------------------------------------------------
# Widths are totals over the fingers. The NAND's NMOS pair is in series,
# so each of its devices gets the listed width. Fingers are at most 3.9 um,
# so that a last-stage drain stripe on Metal2 meets its rms current rule,
# and the last-stage widths were moved by at most 0.08 um to whole fingers.
drv_ln          0.45                   um
drv_lp          0.40                   um
drv_wf          3.9                    um
drv0_wn         {0.7 1.4 4.2 22.98}    um
drv0_wp         {0.7 1.4 5.6 18.8}     um
drv1_wn         {0.7 2.1 8.4 42.35}    um
drv1_wp         {0.7 2.8 10.5 35.01}   um
drv2_wn         {1.4 4.2 17.6 84.92}   um
drv2_wp         {1.4 5.6 21 70.02}     um

# ----------------------------------------------------------------------------
# Enable latches and IN buffer
# ----------------------------------------------------------------------------
lat_wn          0.6                    um
lat_wp          1.0                    um

# ----------------------------------------------------------------------------
# MIM capacitors, cap_cmim units of w x l
# ----------------------------------------------------------------------------
csh_w           30                     um
csh_l           27                     um
csh_n           4                      units
ce_w            30                     um
ce_l            30                     um
ce_n            10                     units
cp_w            30                     um
cp_l            30                     um
cp_n            3                      units

# ----------------------------------------------------------------------------
# Outside inductors, for the benches
# ----------------------------------------------------------------------------
lsh             4.1                    nH
ls              6.41                   nH
