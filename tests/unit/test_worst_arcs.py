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


# AOI22: delay 25.0 against the slowest state's 25.5 ps is 0.25 of 2 ps; slew
# 40.0 against the range 41.0 to 60.0 ps is 1/2.05 = 0.49, and 50.0 inside
# the range 30.0 to 60.0 ps is no error. INVx1: delay 0.5 of 2 ps
# is 0.25, slew 1 of 5 ps is 0.20, so the delay is its worst.
done = run("arcs_report.json")
assert done.returncode == 0, done.stderr
expected = """   * - AOI22xp5_ASAP7_75t_L
     - tt_0p70v_25c
     - slew/A1-Y/fall
     - -1.00 ps (-2.44%)
     - 0.49
   * - INVx1_ASAP7_75t_SL
     - tt_0p70v_25c
     - delay/A-Y/rise
     - 0.50 ps (2.50%)
     - 0.25
"""
assert done.stdout == expected, done.stdout

# a garbled figure and a missing arcs check fail
for name in ("arcs_garbled.json", "arcs_missing.json", "no_such_report.json"):
    failed = run(name)
    assert failed.returncode != 0 and failed.stderr.startswith("worst_arcs:"), (name, failed.stderr)
print("worst_arcs cases passed")
