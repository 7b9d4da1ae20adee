# =============================================================================
# sample.limits.toml  Corners of the release-report test configuration
# =============================================================================

kind = "models"
kit  = "asap7"

[[corner]]
name    = "ss_0p63v_m40c"
process = "ss"
vdd     = 0.63
temp    = -40

[[corner]]
name    = "tt_0p70v_25c"
process = "tt"
vdd     = 0.70
temp    = 25

[[corner]]
name    = "ff_0p77v_0c"
process = "ff"
vdd     = 0.77
temp    = 0
