# =============================================================================
# three_pct.toml  Arc bound of 3% over a looser included file
# =============================================================================

include = "tests/cases/limits/loose.toml"

[limits]
arc_error_pct = 3
arc_error_ps  = 4
