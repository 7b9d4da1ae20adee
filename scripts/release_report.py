#!/usr/bin/env python3
# =============================================================================
# release_report.py  Release report of a characterisation and sign-off run
# =============================================================================
"""Writes the release report from the run summaries of isocsm characterise
and from signoff's report.json.

Paths are relative to the project root, which must be the working folder,
because the configuration names its included files relative to it. A kit
corner is one whose lib the configuration places under build/check/, and
its kit median must be given by signoff, either as a figure or as a note
saying why it was not compared.
"""
import argparse
import json
import math
import os
import re
import sys
import textwrap
import tomllib

# Keep scripts/ free of a __pycache__ folder, which git would show as untracked
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from worst_arcs import ReportError, number, worst_items  # noqa: E402

ORDER = ["ss_0p63v_125c", "ss_0p63v_m40c", "tt_0p63v_125c", "tt_0p63v_m40c", "ff_0p63v_125c", "ff_0p63v_m40c",
         "tt_0p70v_25c", "ss_0p63v_100c", "ff_0p77v_0c"]
NOTE = re.compile(r"corner (\S+) was not compared: (.+)")
RUN_NAME = re.compile(r"([\w.+-]+)@([0-9a-f]{7,40}(-dirty)?)")
NAMES_WIDTH = 100


def fail(message):
    sys.exit("release_report: " + message)


def corner_order(corners):
    known = [corner for corner in ORDER if corner in corners]
    return known + sorted(corner for corner in corners if corner not in ORDER)


def load_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")


# -----------------------------------------------------------------------------
# Configuration
# -----------------------------------------------------------------------------

def read_config(path, corners, seen=()):
    if os.path.abspath(path) in seen:
        fail(f"{path} includes itself")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except (OSError, ValueError) as error:
        fail(f"{path}: {error}")

    include = table.get("include", [])
    names = [include] if isinstance(include, str) else include
    if not isinstance(names, list) or not all(isinstance(name, str) and name for name in names):
        fail(f"{path}: include is neither a file name nor a list of them")
    for name in names:
        read_config(name, corners, (*seen, os.path.abspath(path)))

    entries = table.get("corner", [])
    if not isinstance(entries, list):
        fail(f"{path}: corner is not a list of tables")
    for entry in entries:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            fail(f"{path}: a [[corner]] has no name")
        corner = corners.setdefault(entry["name"], {"characterised": False, "kit": False})
        if "process" in entry:
            corner["characterised"] = True
        libs = entry.get("lib", [])
        if not isinstance(libs, list) or not all(isinstance(lib, str) for lib in libs):
            fail(f"{path}: corner {entry['name']}: lib is not a list of paths")
        if any(lib.startswith("build/check/") for lib in libs):
            corner["kit"] = True
    return corners


# -----------------------------------------------------------------------------
# Run summaries
# -----------------------------------------------------------------------------

def count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def seconds(value):
    return number(value) and value >= 0


def field(path, data, key, valid, what, within=""):
    if key not in data:
        fail(f"{path}: field {within}{key} is missing")
    if not valid(data[key]):
        fail(f"{path}: {within}{key} is not {what}")
    return data[key]


def read_run(path):
    data = load_json(path)
    if not isinstance(data, dict):
        fail(f"{path}: not a JSON object")
    run = {}
    for key in ("config", "corner"):
        run[key] = field(path, data, key, lambda value: isinstance(value, str) and value, "a name")
    run["jobs"] = field(path, data, "jobs", lambda value: count(value) and value > 0, "a positive whole number")
    for key, parts in (("models", ("done", "total")), ("tables", ("done", "total")), ("checks", ("done", "total")),
                       ("decks", ("run", "cached", "failed"))):
        group = field(path, data, key, lambda value: isinstance(value, dict), "an object")
        run[key] = {part: field(path, group, part, count, "a whole number of at least 0", key + ".") for part in parts}
    for key in ("ngspice_seconds", "wall_seconds", "extraction_seconds"):
        run[key] = field(path, data, key, seconds, "a time of at least 0 s")
    for key in ("ngspice_peak_kb", "isocsm_peak_kb", "points_played"):
        run[key] = field(path, data, key, count, "a whole number of at least 0")

    cells = field(path, data, "cells", lambda value: isinstance(value, list), "a list")
    run["cells"] = []
    for index, cell in enumerate(cells):
        within = f"cells[{index}]."
        if not isinstance(cell, dict):
            fail(f"{path}: cells[{index}] is not an object")
        name = field(path, cell, "name", lambda value: isinstance(value, str) and value, "a name", within)
        written = field(path, cell, "written", lambda value: isinstance(value, bool), "true or false", within)
        quote = field(path, cell, "quote", lambda value: isinstance(value, str), "a string", within)
        if not written and not quote:
            fail(f"{path}: cell {name} is left out without a quote")
        if any(name == other["name"] for other in run["cells"]):
            fail(f"{path}: cell {name} is listed twice")
        run["cells"].append({"name": name, "written": written, "quote": quote})

    if os.path.basename(path) != f"run_{run['corner']}.json":
        fail(f"{path}: corner {run['corner']} is not the one that the file is named after")
    return run


# -----------------------------------------------------------------------------
# Sign-off report
# -----------------------------------------------------------------------------

def kit_medians(path, report):
    reference = report["checks"].get("reference")
    if not isinstance(reference, dict):
        fail(f"{path}: the report has no reference check")
    figures, notes = reference.get("figures"), reference.get("notes")
    if not isinstance(figures, dict):
        fail(f"{path}: the reference check has no figures")
    if not isinstance(notes, list) or not all(isinstance(note, str) for note in notes):
        fail(f"{path}: the reference check's notes are not a list of strings")

    medians, reasons = {}, {}
    for name, figure in figures.items():
        found = re.fullmatch(r"kit_median_error_(\S+)_plain_pct", name)
        if not found:
            continue
        if not isinstance(figure, dict) or not number(figure.get("value")):
            fail(f"{path}: checks.reference.figures.{name}.value is missing or not a number")
        medians[found.group(1)] = figure["value"]
    for note in notes:
        found = NOTE.fullmatch(note)
        if found:
            reasons[found.group(1)] = found.group(2)
    for corner in medians.keys() & reasons.keys():
        fail(f"{path}: corner {corner} has a kit median and a note that it was not compared")
    return medians, reasons


def read_report(path):
    report = load_json(path)
    if not isinstance(report, dict):
        fail(f"{path}: not a JSON object")
    for key in ("name", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            fail(f"{path}: field {key} is missing or not a string")
    if not isinstance(report.get("checks"), dict):
        fail(f"{path}: field checks is missing or not an object")
    try:
        worst = worst_items(report)
    except ReportError as error:
        fail(f"{path}: {error}")
    return report, worst, *kit_medians(path, report)


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------

def table(header, rows, right):
    widths = [max(len(row[k]) for row in [header, *rows]) for k in range(len(header))]
    lines = []
    for row in [header, *rows]:
        cells = [text.rjust(width) if k in right else text.ljust(width)
                 for k, (text, width) in enumerate(zip(row, widths))]
        lines.append("  ".join(cells).rstrip())
    return lines


def wrapped(label, width, words):
    text = " ".join(words) or "none"
    indent = " " * (width + 2)
    return textwrap.wrap(text, NAMES_WIDTH, initial_indent=label.ljust(width + 2), subsequent_indent=indent,
                         break_long_words=False, break_on_hyphens=False)


def write(path, lines):
    folder = os.path.dirname(path)
    part = path + ".part"
    try:
        if folder:
            os.makedirs(folder, exist_ok=True)
        with open(part, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        os.replace(part, path)
    except OSError as error:
        fail(f"{path}: {error}")


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="release_report.py")
    parser.add_argument("--run", required=True, help="CONFIG@COMMIT")
    parser.add_argument("--config", required=True, help="signoff/CONFIG.toml")
    parser.add_argument("--report", required=True, help="build/signoff/CONFIG/report.json")
    parser.add_argument("--out", default="reports/release.txt")
    parser.add_argument("runs", nargs="+", help="build/verify/run_CORNER.json")
    arguments = parser.parse_args()

    # Names of the run
    found = RUN_NAME.fullmatch(arguments.run)
    if not found:
        fail(f"--run {arguments.run}: not CONFIG@COMMIT")
    config = found.group(1)
    if os.path.splitext(os.path.basename(arguments.config))[0] != config:
        fail(f"{arguments.config}: not the configuration of run {arguments.run}")

    # Inputs
    corners = read_config(arguments.config, {})
    runs = {}
    for path in arguments.runs:
        run = read_run(path)
        if run["config"] != config:
            fail(f"{path}: config is {run['config']}, not that of run {arguments.run}")
        if run["corner"] in runs:
            fail(f"{path}: a second run file of corner {run['corner']}, after {runs[run['corner']]['path']}")
        if not corners.get(run["corner"], {}).get("characterised"):
            fail(f"{path}: corner {run['corner']} is not characterised by {arguments.config}")
        runs[run["corner"]] = run | {"path": path}
    for corner, entry in sorted(corners.items()):
        if entry["characterised"] and corner not in runs:
            fail(f"{arguments.config}: corner {corner} is given no run file")
    report, worst, medians, reasons = read_report(arguments.report)
    if report["name"] != config:
        fail(f"{arguments.report}: name is {report['name']}, not that of run {arguments.run}")
    order = corner_order(runs)

    # Worst arc of each corner
    worst_of = {}
    for (cell, corner), (share, item, error, percent) in sorted(worst.items()):
        if corner not in worst_of or share > worst_of[corner][0]:
            worst_of[corner] = (share, cell, item, error, percent)
    for corner in order:
        if corner not in worst_of and any(cell["written"] for cell in runs[corner]["cells"]):
            fail(f"{arguments.report}: the arcs check has no item at corner {corner}, where cells are written")

    lines = [f"Release report of run {arguments.run}, written by scripts/release_report.py",
             f"Sign-off {report['name']}: verdict {report['verdict']}", ""]

    # Run figures
    rows = []
    for corner in order:
        run = runs[corner]
        written = sum(cell["written"] for cell in run["cells"])
        decks = run["decks"]
        rows.append([corner, f"{written} of {len(run['cells'])}", f"{run['ngspice_seconds']:.1f}",
                     f"{run['wall_seconds']:.1f}", str(run["jobs"]), str(decks["run"]), str(decks["cached"]),
                     str(decks["failed"]), str(run["ngspice_peak_kb"])])
    lines += table(["Corner", "Cells", "ngspice s", "Wall s", "Jobs", "Decks run", "Cached", "Failed",
                    "ngspice peak kB"], rows, range(2, 9))
    lines.append("")

    # Worst arcs
    rows = []
    for corner in order:
        if corner in worst_of:
            share, cell, item, error, percent = worst_of[corner]
            rows.append([corner, cell, item, f"{error:.2f}", f"{percent:.2f}", f"{share:.2f}"])
        else:
            rows.append([corner, "no cell written", "", "", "", ""])
    lines += table(["Corner", "Worst arc cell", "Item", "Error ps", "Error %", "Share of allowance"], rows,
                   range(3, 6))
    lines.append("")

    # Kit medians
    rows = []
    for corner in order:
        if corner in medians:
            rows.append([corner, f"{medians[corner]:.2f}%"])
        elif corner in reasons:
            rows.append([corner, "not compared: " + reasons[corner]])
        elif corners[corner]["kit"]:
            fail(f"{arguments.report}: kit corner {corner} has neither a kit median figure nor a note")
        else:
            rows.append([corner, "not compared, and signoff gives no reason"])
    lines += table(["Corner", "Kit median error"], rows, ())
    lines.append("")

    # Cell lists
    width = max(len(corner) for corner in order)
    lines.append("Cells written")
    for corner in order:
        lines += wrapped(corner, width, [cell["name"] for cell in runs[corner]["cells"] if cell["written"]])
    lines.append("")
    left_out = [[corner, cell["name"], f'"{cell["quote"]}"'] for corner in order
                for cell in runs[corner]["cells"] if not cell["written"]]
    if left_out:
        lines.append("Cells left out")
        lines += table(["Corner", "Cell", "Quote"], left_out, ())
    else:
        lines.append("Cells left out: none")
    lines.append("")

    # Totals
    written = sum(cell["written"] for run in runs.values() for cell in run["cells"])
    attempted = sum(len(run["cells"]) for run in runs.values())
    ngspice = math.fsum(run["ngspice_seconds"] for run in runs.values())
    wall = math.fsum(run["wall_seconds"] for run in runs.values())
    lines.append(f"Total: {written} of {attempted} cells written at {len(runs)} corners, "
                 f"ngspice {ngspice:.1f} s, wall {wall:.1f} s")
    write(arguments.out, lines)


if __name__ == "__main__":
    main()
