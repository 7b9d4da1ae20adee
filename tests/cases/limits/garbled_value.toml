# =============================================================================
# garbled_value.toml  Arc floor written as a word
# =============================================================================

[limits]
arc_error_pct = 3
arc_error_ps  = "two"
