# =============================================================================
# missing_key.toml  Arc share without a floor in any file
# =============================================================================

include = ["tests/cases/limits/percent_only.toml"]

[limits]
arc_error_pct = 3
