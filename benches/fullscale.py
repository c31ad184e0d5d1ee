#!/usr/bin/env python3
"""Meanta full scale after production trim"""

import logging
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meanta import ngspice  # noqa: E402
from meanta.trim import TRIM_MAX, TrimError, TrimProcedure  # noqa: E402

TRIM_TEMP_C = 27.0
TRIM_VDD = 1.8


def trim_header(text):
    """The corner's model header moved to the trim conditions, 27 C and 1.8 V, with its process kept."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {TRIM_TEMP_C:g}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TRIM_VDD:g}", text)
    if temps != 1 or supplies != 1:
        raise RuntimeError(f"the header holds {temps} .temp and {supplies} vdd lines, not one of each")
    return text


def deck_text(header, netlist, root, control):
    """The deck of one run. The header comes last, so that the corner's and the row's parameters override the bench defaults."""
    return f"""* full scale at code 255, OUT held at 0.9 V
.include {netlist}
.include {root}/benches/macro.spice
.include {root}/benches/code255.spice
vhold out 0 0.9
.include {header}
.control
set num_threads=1
let reference = @iref[dc] * 1e6
echo "iref_ua = $&reference"
{control}
.endc
.end
"""


def sweep_control():
    """Control lines that print the full scale of every trim code as full_scale_K = uA."""
    lines = []
    for code in range(TRIM_MAX + 1):
        lines += [f"alter vtrimcode dc={code}", "op", "let current = -i(vhold) * 1e6", f'echo "full_scale_{code} = $&current"']
    return "\n".join(lines)


def main():
    root = pathlib.Path(__file__).resolve().parents[1]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    logging.basicConfig(level=logging.INFO, format="fullscale: %(message)s", stream=sys.stdout)

    # Measure every trim code at 27 C and 1.8 V for the corner's process
    print(f"fullscale: trim conditions {TRIM_TEMP_C:g} C, {TRIM_VDD:g} V", flush=True)
    trimmed = folder / "trim_header.spice"
    trimmed.write_text(trim_header(header.read_text()))
    deck = folder / "trim.sp"
    deck.write_text(deck_text(trimmed, netlist, root, sweep_control()))
    found = ngspice.figures(ngspice.run(deck, folder))
    table = [found[f"full_scale_{code}"] for code in range(TRIM_MAX + 1)]

    # Trim the simulated part; its DC readings are settled, so the procedure's waits cost nothing here
    state = {"code": None, "programmed": None}
    result = TrimProcedure().run(
        measure=lambda: table[state["code"]],
        apply=lambda code: state.update(code=code),
        program=lambda code: state.update(programmed=code),
        wait=lambda seconds: None,
    )

    # Measure the programmed code at the corner's supply and temperature
    print(f"fullscale: code {result.code} held at the corner", flush=True)
    deck = folder / "corner.sp"
    deck.write_text(deck_text(header, netlist, root, f"alter vtrimcode dc={result.code}\nop\nlet current = -i(vhold) * 1e6\necho \"fs_ua = $&current\""))
    corner = ngspice.figures(ngspice.run(deck, folder))
    full_scale = corner["fs_ua"]
    if abs(corner["iref_ua"] - found["iref_ua"]) > 1e-9:
        raise RuntimeError(f"the trim search ran at IREF {found['iref_ua']} uA and the corner at {corner['iref_ua']} uA")
    print(f"iref_ua = {corner['iref_ua']:.6g}")
    print(f"trim_code = {result.code}")
    print(f"fs_trim_ua = {result.full_scale_ua:.6g}")
    print(f"fs_ua = {full_scale:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, TrimError, KeyError, ValueError) as error:
        print(f"fullscale: {error}", file=sys.stderr)
        sys.exit(1)
