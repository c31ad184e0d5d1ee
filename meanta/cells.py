"""Cells files of the command benches"""

import pathlib

from meanta import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC_ARRAY = ROOT / "build" / "cells" / "dac_array.spice"
ARRAY_WIRES = ROOT / "benches" / "array_wires.spice"


def schematic_cells(configured, folder):
    """A cells file with the configured array, drawn or not, replaced by the schematic array.

    ngspice keeps the first definition of a subcircuit, so the configured one is taken out
    rather than overridden. The deck must also include ARRAY_WIRES, the array's estimated wiring.
    """
    text, removed = netlist.without_subckts(netlist.expanded(configured), ["dac_array", "dac_unit"])
    if not removed:
        raise RuntimeError(f"{configured} defines no dac_array to replace")
    if not SCHEMATIC_ARRAY.exists():
        raise RuntimeError(f"{SCHEMATIC_ARRAY} is missing: run make first")
    path = pathlib.Path(folder) / "schematic_cells.spice"
    path.write_text(f"* Cells with the schematic array\n{text}.include {SCHEMATIC_ARRAY}\n")
    return path
