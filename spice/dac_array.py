#!/usr/bin/env python3
"""Current array netlist generator"""

import pathlib
import sys

BITS = 8
REFERENCE_CELLS = 32


def lines():
    ports = ["OUT", "DUMP", *(f"D{bit}" for bit in range(BITS)), *(f"DB{bit}" for bit in range(BITS)), "GLINE", "GREF", "VCAS", "VSS"]
    yield "* Current array: typed by dac_array.py, do not edit"
    yield ""
    yield ".subckt dac_array " + " ".join(ports)

    # Give every cell its own instance so that each draws its own mismatch
    for bit in reversed(range(BITS)):
        yield f"* bit {bit}, {2 ** bit} cells"
        for index in range(2 ** bit):
            yield f"xb{bit}_{index} OUT DUMP D{bit} DB{bit} GLINE VCAS VSS dac_unit"

    # Reference cells: steered to GREF for good, their gates on GREF ahead of the filter
    yield f"* reference, {REFERENCE_CELLS} cells"
    for index in range(REFERENCE_CELLS):
        yield f"xref_{index} GREF DUMP DUMP VSS GREF VCAS VSS dac_unit"

    # Dummy cells are drawn in the layout only, with every terminal on VSS, and LVS drops them
    yield ".ends dac_array"


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else pathlib.Path(__file__).with_name("dac_array.spice"))
    target.write_text("\n".join(lines()) + "\n")
    print(f"wrote {target}")
