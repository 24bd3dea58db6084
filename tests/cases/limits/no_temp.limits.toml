# ============================================================================
# no_temp.limits.toml : limits with a corner that has no temperature
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
