#!/usr/bin/env python3
# =============================================================================
# test_worst_arcs.py  Worst arc items of a small report, worked by hand
# =============================================================================
import os
import subprocess
import sys

root, cases = sys.argv[1], sys.argv[2]
script = os.path.join(root, "scripts", "worst_arcs.py")


def run(name):
    return subprocess.run([sys.executable, script, os.path.join(cases, name)], capture_output=True, text=True)


# AOI22: delay 25.0 against the slowest state's 25.5 ps is 0.25 of 2 ps, slew
# 40.0 against the largest state's 60.0 ps is 20 of 3 ps or 6.67, and 50.0
# between points against 60.0 ps is 10 of 3 ps or 3.33. INVx1: delay 0.5 of
# 2 ps is 0.25, slew 1 of 5 ps is 0.20, so the delay is its worst. NAND2: delay
# 0.5 of 2 ps is 0.25, slew 50.0 against the larger state's 51.0 ps is 1 of
# 2.55 ps or 0.39, listed as 49.0, 51.0 at tt and as 51.0, 49.0 at ss. Taking
# the slew against the range of the states would find no slew error inside it,
# so the delay would be the worst of both NAND2 corners.
done = run("arcs_report.json")
assert done.returncode == 0, done.stderr
expected = """   * - AOI22xp5_ASAP7_75t_L
     - tt_0p70v_25c
     - slew/A1-Y/fall
     - -20.00 ps (-33.33%)
     - 6.67
   * - INVx1_ASAP7_75t_SL
     - tt_0p70v_25c
     - delay/A-Y/rise
     - 0.50 ps (2.50%)
     - 0.25
   * - NAND2xp33_ASAP7_75t_R
     - ss_0p63v_125c
     - slew/A-Y/rise
     - -1.00 ps (-1.96%)
     - 0.39
   * - NAND2xp33_ASAP7_75t_R
     - tt_0p70v_25c
     - slew/A-Y/rise
     - -1.00 ps (-1.96%)
     - 0.39
"""
assert done.stdout == expected, done.stdout

# a garbled figure, a boolean for a figure and a missing arcs check fail
for name in ("arcs_garbled.json", "arcs_boolean.json", "arcs_missing.json", "no_such_report.json"):
    failed = run(name)
    assert failed.returncode != 0 and failed.stderr.startswith("worst_arcs:"), (name, failed.stderr)
print("worst_arcs cases passed")
