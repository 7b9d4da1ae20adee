#!/usr/bin/env python3
# =============================================================================
# test_release_report.py  Release report of three small runs, worked by hand
# =============================================================================
import copy
import json
import math
import os
import shutil
import subprocess
import sys
import tempfile

root, cases = os.path.abspath(sys.argv[1]), os.path.abspath(sys.argv[2])
script = os.path.join(root, "scripts", "release_report.py")
scratch = tempfile.mkdtemp(prefix="release_report.")
out = os.path.join(scratch, "release.txt")
config = os.path.join(cases, "sample.toml")
report = os.path.join(cases, "report.json")
runs = [os.path.join(cases, "run_" + corner + ".json") for corner in ("ff_0p77v_0c", "ss_0p63v_m40c", "tt_0p70v_25c")]


def run(report=report, runs=runs, name="sample@abc1234", config=config):
    if os.path.exists(out):
        os.remove(out)
    # The configuration names its include relative to the project root
    return subprocess.run([sys.executable, script, "--run", name, "--config", config, "--report", report,
                           "--out", out] + list(runs), capture_output=True, text=True, cwd=root)


def load(path):
    with open(path) as handle:
        return json.load(handle)


def saved(name, data):
    path = os.path.join(scratch, name)
    with open(path, "w") as handle:
        json.dump(data, handle)
    return path


def output():
    with open(out) as handle:
        return handle.read()


# -----------------------------------------------------------------------------
# Good case
# -----------------------------------------------------------------------------
# Runs are given as ff, ss, tt and listed as ss_0p63v_m40c, tt_0p70v_25c,
# ff_0p77v_0c. Cells 2 + 3 + 1 = 6 of 3 + 3 + 2 = 8. ngspice 1234.56 + 0 +
# 45.0 = 1279.56 s, wall 456.72 + 12.34 + 30.04 = 499.10 s.
#
# ss_0p63v_m40c: INVx1 delay 21.6 - max(20.0, 20.5) = +1.10 ps, 5.37% of
# 20.5, allowance max(1.025, 2) = 2 ps, so 0.55 (against the smaller state
# 20.0 it would be 0.80). INVx1 slew -0.40 of 2.02 ps is 0.20. NAND2 delay
# 60.0 - max(61.0, 60.5) = -1.00 of 3.05 ps is 0.33. The larger share comes
# first in cell order, and INVx1 delay is the worst.
# tt_0p70v_25c: INVx1 -0.5 of 2 ps is 0.25, NAND2 0 of 2.5 ps is 0, NAND3
# delay -0.2 of 2 ps is 0.10 and NAND3 slew between 84.0 - max(80.0, 78.0) =
# +4.00 ps, 5.00%, of 4.0 ps is 1.00. The larger share comes last.
# ff_0p77v_0c: INVx1 11.0 - 12.0 = -1.00 ps, -8.33%, of 2 ps is 0.50. The
# NAND2 item at ss_0p63v_125c (share 6.67) has no run file and is not shown.
# Kit medians 2.3874 and 3.1449 print as 2.39% and 3.14%.
done = run()
assert done.returncode == 0, done.stderr
expected = """Release report of run sample@abc1234, written by scripts/release_report.py
Sign-off sample: verdict OPEN

Corner         Cells   ngspice s  Wall s  Jobs  Decks run  Cached  Failed  ngspice peak kB
ss_0p63v_m40c  2 of 3     1234.6   456.7     2        120       8       0            61440
tt_0p70v_25c   3 of 3        0.0    12.3     8          0      40       0                0
ff_0p77v_0c    1 of 2       45.0    30.0     4         10       0       1            51200

Corner         Worst arc cell         Item                   Error ps  Error %  Share of allowance
ss_0p63v_m40c  INVx1_ASAP7_75t_SL     delay/A-Y/rise             1.10     5.37                0.55
tt_0p70v_25c   NAND3xp33_ASAP7_75t_R  slew/C-Y/rise/between      4.00     5.00                1.00
ff_0p77v_0c    INVx1_ASAP7_75t_SL     delay/A-Y/fall            -1.00    -8.33                0.50

Corner         Kit median error
ss_0p63v_m40c  not compared: the kit ships none of its cells at ss, 0.63 V, -40 C
tt_0p70v_25c   2.39%
ff_0p77v_0c    3.14%

Cells written
ss_0p63v_m40c  INVx1_ASAP7_75t_SL NAND2xp33_ASAP7_75t_R
tt_0p70v_25c   INVx1_ASAP7_75t_SL NAND2xp33_ASAP7_75t_R NAND3xp33_ASAP7_75t_R
ff_0p77v_0c    INVx1_ASAP7_75t_SL

Cells left out
Corner         Cell                   Quote
ss_0p63v_m40c  NAND3xp33_ASAP7_75t_R  "C rising at 320 ps into 0.36 fF against transistors"
ff_0p77v_0c    NAND2xp33_ASAP7_75t_R  "its start deck with A high finds no operating point"

Total: 6 of 8 cells written at 3 corners, ngspice 1279.6 s, wall 499.1 s
"""
assert output() == expected, output()
assert not os.path.exists(out + ".part")

# New corners, then kit corners, then others by name
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.join(root, "scripts"))
import release_report  # noqa: E402

assert release_report.corner_order(["zz_0p70v_25c", "ff_0p77v_0c", "aa_0p70v_25c", "ss_0p63v_125c"]) == [
    "ss_0p63v_125c", "ff_0p77v_0c", "aa_0p70v_25c", "zz_0p70v_25c"]

# Names wrap at 100 characters under the first name
names = ["NAND2xp33_ASAP7_75t_R", "NAND3xp33_ASAP7_75t_R", "OAI21xp5_ASAP7_75t_SL", "XOR2xp5_ASAP7_75t_R"]
assert release_report.wrapped("tt_0p70v_25c", 13, names) == [
    "tt_0p70v_25c   NAND2xp33_ASAP7_75t_R NAND3xp33_ASAP7_75t_R OAI21xp5_ASAP7_75t_SL XOR2xp5_ASAP7_75t_R"]
assert release_report.wrapped("tt_0p70v_25c", 13, names + ["INVx1_ASAP7_75t_SL"]) == [
    "tt_0p70v_25c   NAND2xp33_ASAP7_75t_R NAND3xp33_ASAP7_75t_R OAI21xp5_ASAP7_75t_SL XOR2xp5_ASAP7_75t_R",
    "               INVx1_ASAP7_75t_SL"]

# A new corner without a figure or a note is not compared, without a reason
good = load(report)
quiet = copy.deepcopy(good)
quiet["checks"]["reference"]["notes"] = []
done = run(report=saved("quiet.json", quiet))
assert done.returncode == 0, done.stderr
assert "ss_0p63v_m40c  not compared, and signoff gives no reason\n" in output(), output()

# -----------------------------------------------------------------------------
# Failures of the sign-off report
# -----------------------------------------------------------------------------
failures = []


def report_case(name, change, says):
    data = copy.deepcopy(good)
    change(data)
    failures.append((name, {"report": saved(name + ".json", data)}, says))


def items(data):
    return data["checks"]["arcs"]["items"]


def figures(data):
    return data["checks"]["reference"]["figures"]


report_case("no_reference", lambda data: data["checks"].pop("reference"), "no reference check")
report_case("no_arcs", lambda data: data["checks"].pop("arcs"), "no arcs check")
report_case("no_arc_items", lambda data: data["checks"]["arcs"].update(items=[]), "no delay or slew item")
report_case("table_string", lambda data: items(data)[1].update(table_ps="21.6"), "delay/A-Y/rise: table_ps")
report_case("ngspice_boolean", lambda data: items(data)[1].update(ngspice_ps=[True, 20.5]),
            "delay/A-Y/rise: ngspice_ps")
report_case("median_string", lambda data: figures(data)["kit_median_error_tt_0p70v_25c_plain_pct"].update(value="2.39"),
            "kit_median_error_tt_0p70v_25c_plain_pct.value")
report_case("median_nan", lambda data: figures(data)["kit_median_error_ff_0p77v_0c_plain_pct"].update(value=math.nan),
            "kit_median_error_ff_0p77v_0c_plain_pct.value")
report_case("kit_unjudged", lambda data: figures(data).pop("kit_median_error_ff_0p77v_0c_plain_pct"),
            "kit corner ff_0p77v_0c has neither")
report_case("median_and_note", lambda data: data["checks"]["reference"]["notes"].append(
    "corner tt_0p70v_25c was not compared: the kit ships none of its cells at tt, 0.70 V, 25 C"),
    "corner tt_0p70v_25c has a kit median and a note")
report_case("no_ff_arcs", lambda data: data["checks"]["arcs"].update(
    items=[item for item in items(data) if "/ff_0p77v_0c/" not in item["name"]]),
    "no item at corner ff_0p77v_0c")
report_case("other_name", lambda data: data.update(name="other"), "name is other")
report_case("no_verdict", lambda data: data.pop("verdict"), "field verdict")

garbled = os.path.join(scratch, "garbled.json")
with open(garbled, "w") as handle:
    handle.write('{"name": "sample", "checks": {"arcs": ')
failures.append(("report_garbled", {"report": garbled}, "garbled.json"))
failures.append(("report_missing", {"report": os.path.join(scratch, "no_such_report.json")}, "no_such_report.json"))

# -----------------------------------------------------------------------------
# Failures of the run files
# -----------------------------------------------------------------------------
# A time just below zero fails, where the cached run's 0 s above passes


def run_case(name, change, says, corner="ss_0p63v_m40c"):
    path = os.path.join(cases, "run_" + corner + ".json")
    data = load(path)
    change(data)
    folder = os.path.join(scratch, name)
    os.makedirs(folder)
    changed = os.path.join(folder, os.path.basename(path))
    with open(changed, "w") as handle:
        json.dump(data, handle)
    failures.append((name, {"runs": [changed if other == path else other for other in runs]}, says))


run_case("no_peak", lambda data: data.pop("ngspice_peak_kb"), "field ngspice_peak_kb is missing")
run_case("no_cells", lambda data: data.pop("cells"), "field cells is missing")
run_case("ngspice_string", lambda data: data.update(ngspice_seconds="1234.56"), "ngspice_seconds is not")
run_case("ngspice_negative", lambda data: data.update(ngspice_seconds=-0.001), "ngspice_seconds is not")
run_case("wall_nan", lambda data: data.update(wall_seconds=math.nan), "wall_seconds is not")
run_case("jobs_boolean", lambda data: data.update(jobs=True), "jobs is not")
run_case("jobs_zero", lambda data: data.update(jobs=0), "jobs is not")
run_case("decks_negative", lambda data: data["decks"].update(run=-1), "decks.run is not")
run_case("written_string", lambda data: data["cells"][0].update(written="yes"), "cells[0].written is not")
run_case("no_quote", lambda data: data["cells"][2].update(quote=""), "NAND3xp33_ASAP7_75t_R is left out without a quote")
run_case("other_config", lambda data: data.update(config="isocsm"), "config is isocsm")
run_case("wrong_corner", lambda data: data.update(corner="tt_0p70v_25c"), "not the one that the file is named after")

copied = os.path.join(scratch, "copied")
os.makedirs(copied)
shutil.copy(runs[1], copied)
failures.append(("twice", {"runs": runs + [os.path.join(copied, os.path.basename(runs[1]))]},
                 "a second run file of corner ss_0p63v_m40c"))
failures.append(("one_short", {"runs": runs[1:]}, "corner ff_0p77v_0c is given no run file"))
failures.append(("run_missing", {"runs": runs + [os.path.join(scratch, "run_ff_0p63v_125c.json")]},
                 "run_ff_0p63v_125c.json: [Errno 2]"))
unknown = load(runs[1])
unknown["corner"] = "ss_0p63v_125c"
failures.append(("unknown_corner", {"runs": runs + [saved("run_ss_0p63v_125c.json", unknown)]},
                 "corner ss_0p63v_125c is not characterised"))

# -----------------------------------------------------------------------------
# Failures of the arguments
# -----------------------------------------------------------------------------
failures.append(("run_unnamed", {"name": "sample"}, "not CONFIG@COMMIT"))
failures.append(("run_other", {"name": "other@abc1234"}, "not the configuration of run other@abc1234"))
failures.append(("config_missing", {"config": os.path.join(scratch, "sample.toml")}, "sample.toml"))

for name, arguments, says in failures:
    failed = run(**arguments)
    assert failed.returncode != 0 and failed.stderr.startswith("release_report:"), (name, failed.stderr)
    assert says in failed.stderr, (name, says, failed.stderr)
    assert not os.path.exists(out), name

shutil.rmtree(scratch)
print("release_report cases passed")
