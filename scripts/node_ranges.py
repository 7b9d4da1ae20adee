#!/usr/bin/env python3
# =============================================================================
# node_ranges.py  Node excursions and gaps of each kind over corners
# =============================================================================
"""Reads build/verify/nodes_CORNER.txt of the given corners and prints, for
each kind of CSM node, the lowest and highest playback excursion, the least
margin left to the table, the largest gap to the transistor-level node and
the largest held-level gap, each in shares of VDD with its cell, state,
node and corner, as the rows of an RST list-table.

usage: node_ranges.py FOLDER CORNER [CORNER ...]
"""
import os
import sys

FIELDS = 11
KINDS = ("output", "stage", "stack")


def fail(message):
    sys.exit("node_ranges: " + message)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail("%s: not a number '%s'" % (where, text))
    if value != value or value in (float("inf"), float("-inf")):
        fail("%s: not a finite number '%s'" % (where, text))
    return value


def rows_of(folder, corner):
    path = os.path.join(folder, "nodes_%s.txt" % corner)
    if not os.path.isfile(path):
        fail("missing " + path)
    rows = []
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            where = "%s:%d" % (path, count)
            if len(fields) != FIELDS or fields[3] not in KINDS:
                fail("%s: not a node row" % where)
            values = [number(text, where) for text in fields[4:]]
            rows.append({"at": "%s %s %s %s" % (fields[0], fields[1], fields[2], corner), "kind": fields[3],
                         "low": values[0], "high": values[1], "margin": values[4], "gap": values[5],
                         "held": values[6]})
    if not rows:
        fail(path + " holds no node")
    return rows


def main():
    if len(sys.argv) < 3:
        fail(__doc__.strip().split("\n\n")[1])
    rows = []
    for corner in sys.argv[2:]:
        rows += rows_of(sys.argv[1], corner)
    for kind in KINDS:
        mine = [row for row in rows if row["kind"] == kind]
        if not mine:
            continue
        picks = [("lowest", min(mine, key=lambda row: row["low"]), "low"),
                 ("highest", max(mine, key=lambda row: row["high"]), "high"),
                 ("least margin", min(mine, key=lambda row: row["margin"]), "margin"),
                 ("largest gap", max(mine, key=lambda row: row["gap"]), "gap"),
                 ("largest held-level gap", max(mine, key=lambda row: row["held"]), "held")]
        for name, row, field in picks:
            print("   * - %s\n     - %s\n     - %.4f\n     - %s" % (kind, name, row[field], row["at"]))


if __name__ == "__main__":
    main()
