#!/usr/bin/env python3
# =============================================================================
# capacitance_grid.py  Table of the capacitance-grid study
# =============================================================================
"""Prints the capacitance-grid study as an RST list-table.

Each argument is the folder of one characterisation of the CI sample at one
capacitance grid, named g_N2_N3_N4 after its points an axis in two, three
and four dimensions. A folder holds verify/CORNER.txt (the transistor
checks), models/CORNER/CELL/ARC.json or .model, misses.txt and CORNER.err
(the standard error of the run). For each grid and each kind of
capacitance table (two, three and four axes) the table gives the worst
transistor-check error as a share of the CSM allowance, the number of
points newly past it, the worst trajectory error, the cells left out, the
AC runs of its tables and the ngspice time of the run's extraction, which
holds only the decks that the cache did not. A point past the allowance counts
only where it was within it at the grid of the first folder, the reference,
and the largest growth of the share of a point that was already past it there
is given apart.

The CSM allowance is 2.5% or 1 ps, whichever is larger, and 3.5% or 1.6 ps
for an input behind a stack node at the slowest input and lightest load of
its cell, as the plan's accuracy budget books it.
"""
import json
import os
import re
import subprocess
import sys

CORNERS = ("ss_0p63v_125c", "ss_0p63v_m40c", "tt_0p70v_25c")
SHARE, FLOOR_PS = 0.025, 1.0
INNER_SHARE, INNER_FLOOR_PS = 0.035, 1.6

POINT = re.compile(
    r"^(\S+) (\S+) output (rising|falling) at ([0-9.eE+-]+) ps, ([0-9.eE+-]+) fF: "
    r"delay ([0-9.eE+-]+) ps against ([0-9.eE+-]+) ps \([^)]*\), "
    r"transition ([0-9.eE+-]+) ps against ([0-9.eE+-]+) ps \([^)]*\)$")
TRAJECTORY = re.compile(r"^(\S+) (\S+) (\S+) input (rising|falling) trajectory: .*, ([0-9.eE+-]+)% of the largest")
EXTRACTION = re.compile(r"^(\S+) (\S+): extraction ([0-9.eE+-]+) s of ngspice for (\d+) models?$")
GRID = re.compile(r"^g_(\d+)_(\d+)_(\d+)$")


def fail(message):
    sys.exit("capacitance_grid: " + message)


def read_lines(path):
    if not os.path.isfile(path):
        fail("missing " + path)
    with open(path) as handle:
        return [line.rstrip("\n") for line in handle]


def model_view(path, isocsm):
    if path.endswith(".json"):
        with open(path) as handle:
            return json.load(handle)
    done = subprocess.run([isocsm, "model", "show", path], capture_output=True, text=True)
    if done.returncode != 0:
        fail("isocsm model show " + path + ": " + done.stderr.strip())
    return json.loads(done.stdout)


# Axes of each model's capacitance table and whether a stack node lies
# behind its input, by cell and arc label
def model_kinds(folder, corner, isocsm):
    root = os.path.join(folder, "models", corner)
    if not os.path.isdir(root):
        fail("missing " + root)
    kinds = {}
    for cell in sorted(os.listdir(root)):
        for name in sorted(os.listdir(os.path.join(root, cell))):
            stem, extension = os.path.splitext(name)
            if extension not in (".json", ".model"):
                continue
            view = model_view(os.path.join(root, cell, name), isocsm)
            nodes = view.get("nodes")
            if not isinstance(nodes, list) or not nodes:
                fail("model " + os.path.join(root, cell, name) + " without nodes")
            stacked = any(node.startswith("X") for node in nodes[:-1])
            try:
                axes = view["capacitance"][0][0]["axes"]
                runs = len(axes)
                for axis in axes:
                    runs *= len(axis)
            except (KeyError, IndexError, TypeError):
                fail("model " + os.path.join(root, cell, name) + " without a capacitance table")
            if len(axes) != len(nodes) + 1:
                fail("model " + os.path.join(root, cell, name) + ": capacitance axes do not match its nodes")
            kinds[(cell, stem)] = (len(nodes) + 1, stacked, runs)
    if not kinds:
        fail("no models under " + root)
    return kinds


def allowance(reference_ps, inner):
    if inner:
        return max(INNER_SHARE * abs(reference_ps), INNER_FLOOR_PS)
    return max(SHARE * abs(reference_ps), FLOOR_PS)


# Share of the CSM allowance of every transistor-check point, by key
def transistor_shares(lines, kinds, path, corner):
    points = []
    for line in lines:
        if not line.strip():
            continue
        match = POINT.match(line)
        if not match:
            fail(path + ": unparsed line '" + line + "'")
        cell, arc = match.group(1), match.group(2)
        if (cell, arc) not in kinds:
            fail(path + ": no model for " + cell + " " + arc)
        values = [float(match.group(k)) for k in range(4, 10)]
        points.append((cell, arc, match.group(3), values))
    if not points:
        fail(path + ": no transistor checks")

    slowest, lightest = {}, {}
    for cell, _, _, (slew, load, *_rest) in points:
        slowest[cell] = max(slowest.get(cell, slew), slew)
        lightest[cell] = min(lightest.get(cell, load), load)

    shares = {}
    for cell, arc, edge, (slew, load, delay, delay_ref, transition, transition_ref) in points:
        dimensions, stacked, _ = kinds[(cell, arc)]
        inner = stacked and slew == slowest[cell] and load == lightest[cell]
        share = max(abs(delay - delay_ref) / allowance(delay_ref, inner),
                    abs(transition - transition_ref) / allowance(transition_ref, inner))
        key = (corner, cell, arc, edge, slew, load)
        if key in shares:
            fail(path + ": two checks of " + " ".join(map(str, key)))
        shares[key] = (dimensions, share)
    return shares


def trajectory_figures(lines, kinds):
    worst = {}
    for line in lines:
        match = TRAJECTORY.match(line)
        if not match:
            continue
        key = (match.group(2), match.group(3))
        if key not in kinds:
            continue
        dimensions = kinds[key][0]
        worst[dimensions] = max(worst.get(dimensions, 0.0), float(match.group(5)))
    return worst


def extraction_seconds(lines, path):
    total, found = 0.0, False
    for line in lines:
        match = EXTRACTION.match(line)
        if match:
            total += float(match.group(3))
            found = True
    if not found:
        fail(path + ": no extraction line")
    return total


# The first folder is the reference grid; a point past the allowance there
# is not counted against a coarser grid
def study(folders, isocsm):
    rows, reference = [], None
    for folder in folders:
        grid = GRID.match(os.path.basename(os.path.normpath(folder)))
        if not grid:
            fail(folder + " is not named g_N2_N3_N4")
        counts = {2: int(grid.group(1)), 3: int(grid.group(2)), 4: int(grid.group(3))}
        misses = [line.split()[2] for line in read_lines(os.path.join(folder, "misses.txt")) if line.strip()]
        shares, trajectory, seconds, runs = {}, {}, 0.0, {}
        for corner in CORNERS:
            kinds = model_kinds(folder, corner, isocsm)
            for dimensions, _, count in kinds.values():
                runs[dimensions] = runs.get(dimensions, 0) + count
            path = os.path.join(folder, "verify", corner + ".txt")
            shares.update(transistor_shares(read_lines(path), kinds, path, corner))
            err = os.path.join(folder, corner + ".err")
            lines = read_lines(err)
            for dimensions, value in trajectory_figures(lines, kinds).items():
                trajectory[dimensions] = max(trajectory.get(dimensions, 0.0), value)
            seconds += extraction_seconds(lines, err)
        if reference is None:
            reference = shares
        for key in reference:
            if key not in shares:
                fail(folder + ": no check of " + " ".join(map(str, key)))
        for dimensions in sorted({value[0] for value in shares.values()}):
            mine = {key: share for key, (kind, share) in shares.items() if kind == dimensions}
            worst_key = max(mine, key=lambda key: (mine[key], key))
            new_misses = sum(1 for key, share in mine.items() if share > 1 and reference[key][1] <= 1)
            growth = max([share - reference[key][1] for key, share in mine.items() if reference[key][1] > 1],
                         default=None)
            rows.append((counts[dimensions], dimensions, mine[worst_key], new_misses, growth,
                         " ".join(str(part) for part in worst_key[1:3]) + " " + worst_key[0],
                         trajectory.get(dimensions), sorted(set(misses)), runs[dimensions], seconds))
    return rows


def main():
    if len(sys.argv) < 3:
        fail("usage: capacitance_grid.py ISOCSM FOLDER...")
    print(".. list-table::\n   :header-rows: 1\n")
    for title in ("axes", "points an axis", "worst share of the CSM allowance", "new points past it",
                  "growth of points past at the reference", "worst at",
                  "worst trajectory error", "cells left out", "AC runs, three corners",
                  "ngspice time of the run (s)"):
        print(("   * - " if title == "axes" else "     - ") + title)
    for points, dimensions, share, past, growth, where, trajectory, misses, runs, seconds in study(sys.argv[2:],
                                                                                                  sys.argv[1]):
        cells = ", ".join(misses) if misses else "none"
        print("   * - %d\n     - %d\n     - %.2f\n     - %d\n     - %s\n     - %s\n     - %s\n     - %s\n     - %d\n"
              "     - %.0f"
              % (dimensions, points, share, past, "none past" if growth is None else "%+.2f" % growth, where,
                 "%.2f%%" % trajectory if trajectory is not None else "not printed", cells, runs, seconds))


if __name__ == "__main__":
    main()
