# =============================================================================
# garbled_include.toml  Usable limits over a garbled included file
# =============================================================================

include = ["tests/cases/limits/loose.toml", "tests/cases/limits/garbled_value.toml"]

[limits]
arc_error_pct = 3
arc_error_ps  = 1
