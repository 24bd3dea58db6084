# ============================================================================
# pa990.tcl : design inputs of the 990 MHz class-E stage
# ============================================================================
# VCC follows from vpeak_max over peak_ratio and step 1's peak factor, and
# R_opt from pout at that VCC. vpeak_max is the 3.3 V limit of both peak
# rows less 0.15 V for the layout. peak_ratio is the extracted ff_cold_high
# peak over step 1's peak, and current_ratio the stage's supply current at
# ss_hot_low over the lossless one, both measured on the sign-off run of the
# trial record B (sizing document, section 4.5). pout is the lossless
# power; the stage delivers about half of it into the load.

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
design           pa990                  -
f0               990e6                  Hz
r_load           50                     ohm
pout             62                     mW
vpeak_max        3.15                   V
peak_ratio       1.036                  -
current_ratio    0.63                   -
vdd_nom          3.3                    V

# ----------------------------------------------------------------------------
# Class-E waveform and network
# ----------------------------------------------------------------------------
duty             0.5                    -
duty_tol         0.02                   -
q                1.2                    -
q_loaded         1.0                    -

# ----------------------------------------------------------------------------
# Switch and driver
# ----------------------------------------------------------------------------
sw_l             0.45                   um
sw_wf            10                     um
pae_target       0.35                   -
conduction_share 0.20                   -
gate_min         85                     %
fall_max         200                    ps
duty_min         45                     %
lat_wn           0.6                    um
lat_wp           1.0                    um

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# drain_wiring is DRAIN-to-VSS wiring capacitance a switch finger, 0.86 pF
# over 98 fingers in the extraction of commit 2418ced.
cap_w            30                     um
drain_wiring     8.8                    fF
