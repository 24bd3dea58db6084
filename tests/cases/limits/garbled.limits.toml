# ============================================================================
# garbled.limits.toml : limits with a corner line that does not parse
# ============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3,3
temp    = 27
