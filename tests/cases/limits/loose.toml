# =============================================================================
# loose.toml  Looser share and tighter floor than its includer
# =============================================================================

[limits]
arc_error_pct = 5
arc_error_ps  = 1.0
