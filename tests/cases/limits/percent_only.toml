# =============================================================================
# percent_only.toml  Arc share alone
# =============================================================================

[limits]
arc_error_pct = 4
