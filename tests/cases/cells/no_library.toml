# A configuration without [library] cells
[limits]
arc_error_pct = 5
