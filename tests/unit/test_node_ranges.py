#!/usr/bin/env python3
# =============================================================================
# test_node_ranges.py  Node range summary of two small corners
# =============================================================================
import os
import subprocess
import sys

root, cases = sys.argv[1], sys.argv[2]
script = os.path.join(root, "scripts", "node_ranges.py")


def run(*corners):
    return subprocess.run([sys.executable, script, cases] + list(corners), capture_output=True, text=True)


def picks(text):
    lines = [line.strip() for line in text.splitlines()]
    lines = [line[4:] if line.startswith("* - ") else line[2:] for line in lines]
    return {(lines[k], lines[k + 1]): (lines[k + 2], lines[k + 3]) for k in range(0, len(lines), 4)}


# the extremes are the same in both orders of the corners
for order in (("c1", "c2"), ("c2", "c1")):
    done = run(*order)
    assert done.returncode == 0, done.stderr
    found = picks(done.stdout)
    assert found[("output", "lowest")] == ("-0.1200", "CELLA A_B1 Y c2"), found
    assert found[("output", "highest")] == ("1.1000", "CELLA A_B1 Y c1"), found
    assert found[("output", "largest held-level gap")] == ("0.0010", "CELLA A_B1 Y c1"), found
    assert found[("stack", "lowest")] == ("-0.3000", "CELLA A_B1 XP c2"), found
    assert found[("stack", "highest")] == ("1.3000", "CELLB B_A0 XN c1"), found
    assert found[("stack", "largest gap")] == ("0.0800", "CELLB B_A0 XN c1"), found
    assert found[("stack", "largest held-level gap")] == ("0.0600", "CELLA A_B1 XP c2"), found
    assert ("stage", "lowest") not in found, found

# a short row, a number that is not finite, an unknown kind and a missing corner fail
for corner in ("short", "nan", "kind", "c3"):
    failed = run("c1", corner)
    assert failed.returncode != 0 and failed.stderr.startswith("node_ranges:"), (corner, failed.stderr)
print("node_ranges cases passed")
