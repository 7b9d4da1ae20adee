#!/usr/bin/env python3
# =============================================================================
# worst_arcs.py  Worst arc item of each cell and corner from signoff's report
# =============================================================================
"""Prints the worst delay or slew item of each cell and corner of a signoff
report.json as the rows of an RST list-table.

Each item's error is its table value against ngspice, as a share of the arc
allowance of 5% or 2 ps, whichever is larger. Where signoff lists several
ngspice values (the side states that a group without `when` allows), the
delay is taken against the largest, which is the value that group must hold,
and the slew against the nearest end of their range, or zero inside it,
because that slew jumps where the slowest state changes.
"""
import json
import math
import sys

SHARE = 0.05
FLOOR_PS = 2.0


def fail(message):
    sys.exit("worst_arcs: " + message)


def reference(kind, table, values):
    if isinstance(values, (int, float)):
        values = [values]
    if not isinstance(values, list) or not values:
        return None
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        return None
    if kind == "delay":
        return max(values)
    return min(max(table, min(values)), max(values))


def worst_items(report):
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        fail("the report has no arcs check with items")
    worst = {}
    for item in items:
        name = item.get("name", "")
        parts = name.split("/")
        if len(parts) < 4 or parts[2] not in ("delay", "slew"):
            continue
        cell, corner, kind = parts[0], parts[1], parts[2]
        table = item.get("table_ps")
        if not isinstance(table, (int, float)) or not math.isfinite(table):
            fail(name + ": table_ps is missing or not a number")
        spice = reference(kind, table, item.get("ngspice_ps"))
        if spice is None:
            fail(name + ": ngspice_ps is missing or not a number")
        error = table - spice
        allowance = max(SHARE * abs(spice), FLOOR_PS)
        share = abs(error) / allowance
        key = (cell, corner)
        if key not in worst or share > worst[key][0]:
            worst[key] = (share, "/".join(parts[2:]), error, 100 * error / spice if spice else float("inf"))
    if not worst:
        fail("the arcs check holds no delay or slew item")
    return worst


def main():
    if len(sys.argv) != 2:
        fail("usage: worst_arcs.py build/signoff/NAME/report.json")
    try:
        with open(sys.argv[1]) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        fail(str(error))
    for (cell, corner), (share, item, error, percent) in sorted(worst_items(report).items()):
        print("   * - " + cell)
        print("     - " + corner)
        print("     - " + item)
        print("     - %.2f ps (%.2f%%)" % (error, percent))
        print("     - %.2f" % share)


if __name__ == "__main__":
    main()
