#!/usr/bin/env python3
# =============================================================================
# worst_arcs.py  Worst arc item of each cell and corner from signoff's report
# =============================================================================
"""Prints the worst delay or slew item of each cell and corner of a signoff
report.json as the rows of an RST list-table.

Each item's error is its table value against ngspice, as a share of the arc
allowance of 5% or 2 ps, whichever is larger. Where signoff lists several
ngspice values (the side states that a group without `when` allows), the
delay and the slew are both taken against the largest. The group without
`when` holds at each point the largest delay and, taken separately, the
largest transition over the states, so that is the value each must match.
"""
import json
import math
import sys

SHARE = 0.05
FLOOR_PS = 2.0


class ReportError(Exception):
    pass


def fail(message):
    sys.exit("worst_arcs: " + message)


# JSON true and false load as int, and are no figure
def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def reference(values):
    if number(values):
        values = [values]
    if not isinstance(values, list) or not values or not all(number(v) for v in values):
        return None
    return max(values)


def worst_items(report):
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise ReportError("the report has no arcs check with items") from None
    if not isinstance(items, list):
        raise ReportError("the arcs check's items are not a list")
    worst = {}
    for item in items:
        if not isinstance(item, dict):
            raise ReportError("an arcs item is not an object")
        name = item.get("name", "")
        if not isinstance(name, str):
            raise ReportError("an arcs item's name is not a string")
        parts = name.split("/")
        if len(parts) < 4 or parts[2] not in ("delay", "slew"):
            continue
        cell, corner = parts[0], parts[1]
        table = item.get("table_ps")
        if not number(table):
            raise ReportError(name + ": table_ps is missing or not a number")
        spice = reference(item.get("ngspice_ps"))
        if spice is None:
            raise ReportError(name + ": ngspice_ps is missing or not a number")
        error = table - spice
        allowance = max(SHARE * abs(spice), FLOOR_PS)
        share = abs(error) / allowance
        key = (cell, corner)
        if key not in worst or share > worst[key][0]:
            worst[key] = (share, "/".join(parts[2:]), error, 100 * error / spice if spice else float("inf"))
    if not worst:
        raise ReportError("the arcs check holds no delay or slew item")
    return worst


def main():
    if len(sys.argv) != 2:
        fail("usage: worst_arcs.py build/signoff/NAME/report.json")
    try:
        with open(sys.argv[1]) as handle:
            report = json.load(handle)
    except (OSError, ValueError) as error:
        fail(str(error))
    try:
        worst = worst_items(report)
    except ReportError as error:
        fail(str(error))
    for (cell, corner), (share, item, error, percent) in sorted(worst.items()):
        print("   * - " + cell)
        print("     - " + corner)
        print("     - " + item)
        print("     - %.2f ps (%.2f%%)" % (error, percent))
        print("     - %.2f" % share)


if __name__ == "__main__":
    main()
