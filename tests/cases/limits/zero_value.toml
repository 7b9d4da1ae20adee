# =============================================================================
# zero_value.toml  Arc share of zero
# =============================================================================

[limits]
arc_error_pct = 0
arc_error_ps  = 2
