#!/usr/bin/env python3
"""Writes ta_sinks.spice: the unit-sink array in its common-centroid order."""
import sys

ROWS, COLUMNS = 6, 11
UNIT = "w=8u l=10u"
CENTRE = {(2, 5): "A", (3, 5): "B"}


def plan():
    """Letters per site: X2A and X2B at the centre, IB1 groups 1 to 4 on point-symmetric pairs."""
    grid = dict(CENTRE)
    sites = [(r, c) for r in range(ROWS) for c in range(COLUMNS) if (r, c) not in CENTRE]
    seen = set()
    index = 0
    for r, c in sites:
        if (r, c) in seen:
            continue
        mate = (ROWS - 1 - r, COLUMNS - 1 - c)
        seen |= {(r, c), mate}
        grid[(r, c)] = grid[mate] = str(1 + index % 4)
        index += 1
    return grid


def label(grid, r, c):
    inside = 0 <= r < ROWS and 0 <= c < COLUMNS
    return grid.get((r, c), "D") if inside else "D"


def netlist(grid):
    lines = [".subckt ta_sinks X1 X2A X2B VBN VSS",
             "* Written by gen_sinks.py, so change the script rather than this file", "",
             "* Common-centroid plan, one letter per unit, D dummy, 1 to 4 the IB1 groups on X1",
             "* and A, B the IB2 units on X2A and X2B. Rows are listed top to bottom."]
    for r in range(-1, ROWS + 1):
        lines.append("*   " + " ".join(label(grid, r, c) for c in range(-1, COLUMNS + 1)))
    lines.append("")
    count = {name: 0 for name in "D1234AB"}
    for r in range(-1, ROWS + 1):
        lines.append(f"* ROW {r + 2}")
        for c in range(-1, COLUMNS + 1):
            letter = label(grid, r, c)
            count[letter] += 1
            if letter == "D":
                name, drain, gate, note = f"XMD{count['D']}", "VSS", "VSS", "dummy, off, a unit's size for matching at the array edge"
            elif letter in "AB":
                name, drain, gate, note = f"XM2{letter}", f"X2{letter}", "VBN", f"IB2{letter.lower()} unit, 5 uA, 80 um2 at Vov 0.2 V for offset and a low drain"
            else:
                name, drain, gate, note = f"XM1G{letter}U{count[letter]}", "X1", "VBN", f"IB1 group {letter}, 5 uA, 80 um2 at Vov 0.2 V for ratio accuracy and a low drain"
            lines.append(f"{name} {drain} {gate} VSS VSS sg13_lv_nmos {UNIT} ; {note}")
        lines.append("")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else "cells/ta_sinks.spice"
    with open(target, "w") as handle:
        handle.write(netlist(plan()))
