# =============================================================================
# bad_include.toml  Include given as a number
# =============================================================================

include = 3

[limits]
arc_error_pct = 3
arc_error_ps  = 1
