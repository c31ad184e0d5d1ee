"""Cells files of the command benches"""

import pathlib
import re

from meanta import netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATICS = ROOT / "build" / "cells"
ARRAY_WIRES = ROOT / "benches" / "array_wires.spice"

# Each leaf of the macro, with the subcircuits that its schematic netlist defines
LEAVES = {
    "dac_array": ["dac_array", "dac_unit"],
    "mirror_trim": ["mirror_trim", "trim_unit"],
    "gate_filter": ["gate_filter"],
    "bias_cascode": ["bias_cascode"],
    "switch_driver": ["switch_driver"],
}

# signoff heads each extracted subcircuit with this comment
EXTRACTED = re.compile(r"^\*\s*(\w+), extracted\b", re.I | re.M)


def defined(text):
    """Lower-case names of the subcircuits that a netlist's text defines."""
    return {line.split()[1].lower() for line in netlist.logical_lines(text) if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def extracted(text):
    """Lower-case names of the subcircuits that signoff marks as extracted."""
    return {name.lower() for name in EXTRACTED.findall(text)}


def leaf_schematic(leaf):
    path = SCHEMATICS / f"{leaf}.spice"
    if not path.exists():
        raise RuntimeError(f"{path} is missing: run make first")
    return path


def missing_leaves(text):
    """The schematic netlists of the leaves that a cells file's text does not define."""
    kept = defined(text)
    return [leaf_schematic(leaf) for leaf in LEAVES if leaf not in kept]


def schematic_cells(configured, folder):
    """A cells file with every drawn leaf put back on its schematic, and the leaves that the configuration
    leaves out added on theirs.

    ngspice keeps the first definition of a subcircuit, so the extracted ones are taken out rather than
    overridden. The deck must also include ARRAY_WIRES, the schematic array's estimated wiring. The file
    fails if an extracted subcircuit is still in it.
    """
    text = netlist.expanded(configured)
    drawn = extracted(text)
    unknown = drawn - set(LEAVES)
    if unknown:
        raise RuntimeError(f"{configured} holds extracted {', '.join(sorted(unknown))}, which has no schematic to swap in")
    removed_names = [name for leaf in drawn for name in LEAVES[leaf]]
    text, _ = netlist.without_subckts(text, removed_names)
    text = EXTRACTED.sub("*", text)
    includes = missing_leaves(text)
    written = "* Cells on their schematics\n" + text + "".join(f".include {path}\n" for path in includes)
    check_schematic(written, configured)
    path = pathlib.Path(folder) / "schematic_cells.spice"
    path.write_text(written)
    return path


def check_schematic(text, source="the cells"):
    """Fail where a cells file still holds an extracted leaf, or lacks one on its schematic."""
    whole = text
    for line in text.splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include":
            whole += netlist.expanded(words[1].strip().strip("'\""))
    left = extracted(whole)
    if left:
        raise RuntimeError(f"schematic cells from {source} still hold extracted {', '.join(sorted(left))}")
    missing = set(LEAVES) - defined(whole)
    if missing:
        raise RuntimeError(f"schematic cells from {source} define no {', '.join(sorted(missing))}")


def configured_cells(configured, folder):
    """The configured cells, with every leaf that the configuration does not list added on its schematic.

    A leaf's own configuration lists that leaf alone, so the bench brings in the rest of the macro. The
    second value says whether the array is on its schematic, in which case the deck includes ARRAY_WIRES.
    """
    text = netlist.expanded(configured)
    includes = missing_leaves(text)
    if not includes:
        return pathlib.Path(configured), "dac_array" not in extracted(text)
    path = pathlib.Path(folder) / "configured_cells.spice"
    path.write_text(f"* Configured cells, and the others on their schematics\n.include {configured}\n" + "".join(f".include {include}\n" for include in includes))
    return path, "dac_array" not in extracted(text)
