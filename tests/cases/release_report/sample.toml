# =============================================================================
# sample.toml  Release-report test configuration, one new and two kit corners
# =============================================================================

include = "tests/cases/release_report/sample.limits.toml"

[[corner]]
name = "ss_0p63v_m40c"
lib  = ["build/lib/ss_0p63v_m40c/*.lib"]

[[corner]]
name = "tt_0p70v_25c"
lib  = ["build/check/tt_0p70v_25c/*.lib"]

[[corner]]
name = "ff_0p77v_0c"
lib  = ["build/check/ff_0p77v_0c/*.lib"]
