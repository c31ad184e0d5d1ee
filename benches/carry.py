#!/usr/bin/env python3
"""Meanta major carry on the schematic array"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meanta import cells, ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]

    # Swap the configured array for the schematic one, which the carry row is taken from
    print("carry: codes 127 and 128 at DC on the schematic array", flush=True)
    schematic = cells.schematic_cells(os.environ["SIGNOFF_NETLIST"], folder)
    deck = folder / "carry.sp"
    deck.write_text(f"""* major carry, codes 127 and 128 at DC
.include {schematic}
.include {ROOT}/benches/macro.spice
.include {cells.ARRAY_WIRES}
.include {ROOT}/benches/tia.spice
.include {ROOT}/benches/code255.spice
.include {header}
.include {ROOT}/benches/carry_measure.spice
.end
""")
    print(f"dnl_lsb = {ngspice.figure(ngspice.run(deck, folder), 'dnl_lsb'):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"carry: {error}", file=sys.stderr)
        sys.exit(1)
