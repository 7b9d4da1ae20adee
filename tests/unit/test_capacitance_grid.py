#!/usr/bin/env python3
# =============================================================================
# test_capacitance_grid.py  Grid-study table of two small grids, worked figures
# =============================================================================
import os
import shutil
import subprocess
import sys
import tempfile

root, cases = sys.argv[1], sys.argv[2]
script = os.path.join(root, "scripts", "capacitance_grid.py")


def run(*folders):
    return subprocess.run([sys.executable, script, "isocsm"] + list(folders), capture_output=True, text=True)


def rows(text):
    return [[cell.strip() for cell in row.split("     - ")] for row in text.split("   * - ")[2:]]


# Reference g_16_13_7: INVx1 0.5 of 1 ps at ss_0p63v_125c; NAND3 C 2 of 1 ps
# into 2.88 fF (past), 1.0 of 1 ps into 0.36 fF (at the allowance, not past)
# and, at the slowest input and lightest load, 1.5 of max(3.5% of 61.5, 1.6)
# ps or 0.94. g_9_7_5: INVx1 0.90 at ss_0p63v_125c and 0.95 at ss_0p63v_m40c,
# listed in the other order; NAND3 C 2.5 (past in both, not new, grown by
# 0.5), 1.01 (new)
# and 1.7 of 2.15 ps or 0.79 at the slowest and lightest point, which the 2.5%
# or 1 ps allowance would put past as 1.10. AC runs: 2 x 16 and 3 x 12 a
# corner against 2 x 9 and 3 x 8.
reference, coarse = os.path.join(cases, "g_16_13_7"), os.path.join(cases, "g_9_7_5")
done = run(reference, coarse)
assert done.returncode == 0, done.stderr
expected = [
    ["2", "16", "0.50", "0", "none past", "INVx1_ASAP7_75t_SL A ss_0p63v_125c", "1.50%", "none", "96", "38"],
    ["3", "13", "2.00", "0", "+0.00", "NAND3xp33_ASAP7_75t_R C_A1_B1 ss_0p63v_125c", "2.50%", "none", "108", "38"],
    ["2", "9", "0.95", "0", "none past", "INVx1_ASAP7_75t_SL A ss_0p63v_m40c", "1.50%", "NAND3xp33_ASAP7_75t_R",
     "54", "38"],
    ["3", "7", "2.50", "1", "+0.50", "NAND3xp33_ASAP7_75t_R C_A1_B1 ss_0p63v_125c", "3.50%", "NAND3xp33_ASAP7_75t_R",
     "72", "38"],
]
assert rows(done.stdout) == expected, rows(done.stdout)

# the coarse grid as the reference counts nothing as new
done = run(coarse, reference)
assert done.returncode == 0, done.stderr
assert [row[3] for row in rows(done.stdout)] == ["0", "0", "0", "0"], rows(done.stdout)
assert [row[4] for row in rows(done.stdout)] == ["none past", "+0.00", "none past", "-0.01"], rows(done.stdout)


# a garbled check line, a missing check file, a missing extraction line and
# a check that the reference has and the grid does not each fail, and so
# does a folder of another name
def broken(change):
    scratch = tempfile.mkdtemp()
    try:
        folder = os.path.join(scratch, "g_9_7_5")
        shutil.copytree(coarse, folder)
        change(folder)
        return run(reference, folder)
    finally:
        shutil.rmtree(scratch)


def append(path, text):
    with open(path, "a") as handle:
        handle.write(text)


def drop_lines(path, word):
    with open(path) as handle:
        kept = [line for line in handle if word not in line]
    with open(path, "w") as handle:
        handle.writelines(kept)


verify = os.path.join("verify", "ss_0p63v_125c.txt")
for name, change in [
    ("garbled", lambda f: append(os.path.join(f, verify), "INVx1_ASAP7_75t_SL A output rising at five ps\n")),
    ("missing checks", lambda f: os.remove(os.path.join(f, verify))),
    ("missing extraction", lambda f: drop_lines(os.path.join(f, "tt_0p70v_25c.err"), "extraction")),
    ("lost check", lambda f: drop_lines(os.path.join(f, verify), "2.88 fF")),
]:
    failed = broken(change)
    assert failed.returncode != 0 and failed.stderr.startswith("capacitance_grid:"), (name, failed.stderr)

misnamed = subprocess.run([sys.executable, script, "isocsm", reference, os.path.join(cases, "..", "capacitance_grid")],
                          capture_output=True, text=True)
assert misnamed.returncode != 0 and "is not named" in misnamed.stderr, misnamed.stderr
print("capacitance_grid cases passed")
