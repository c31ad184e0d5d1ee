#!/usr/bin/env python3
"""Trim mirror netlist with every trim unit on its own"""

import pathlib
import re
import sys

# A branch of N trim units, as xschem writes it: one trim_unit instance passing units=N to its segments' mult
BRANCH = re.compile(r"^(X\S+)\s+(.*\btrim_unit)\s+units=(\d+)\s*$", re.I)


def units(text):
    """The netlist with each branch of N units written as N instances of one unit.

    The drawn mirror is a strip of 21 series segments for every unit, so each unit has inner nodes of
    its own. The schematic shares them between the N units of a branch, which simulates the same
    currents with a 21st of the devices, but LVS must see the drawn topology.
    """
    lines, branches = [], 0
    for line in text.splitlines():
        match = BRANCH.match(line)
        if match:
            branches += 1
            lines += [f"{match[1]}_{index} {match[2]} units=1" for index in range(int(match[3]))]
        else:
            lines.append(line)
    if branches == 0:
        raise SystemExit("mirror_trim_units: the netlist holds no trim_unit branch")
    return "* Trim mirror, every unit on its own: typed by mirror_trim_units.py from the schematic's netlist\n" + "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: mirror_trim_units.py SCHEMATIC.spice OUTPUT.spice")
    text = units(pathlib.Path(sys.argv[1]).read_text())
    pathlib.Path(sys.argv[2]).write_text(text)
    count = sum(1 for line in text.splitlines() if re.match(r"^X\S+.*\btrim_unit units=1", line, re.I))
    print(f"mirror_trim_units: {count} trim units written to {sys.argv[2]}")
