#!/usr/bin/env python3
"""Meanta full scale after production trim"""

import logging
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meanta import cells, netlist as netlists, ngspice  # noqa: E402
from meanta.trim import TrimError, TrimProcedure  # noqa: E402

TRIM_TEMP_C = 27.0
TRIM_VDD = 1.8



def corner_conditions(text):
    """The temperature and supply that a corner's header sets."""
    temps = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    supplies = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise RuntimeError(f"the header holds {len(temps)} .temp and {len(supplies)} vdd lines, not one of each")
    return float(temps[0]), float(supplies[0])


def trim_header(text):
    """The corner's model header moved to the trim conditions, 27 C and 1.8 V, with its process kept."""
    corner_conditions(text)
    text = re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {TRIM_TEMP_C:g}", text)
    return re.sub(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={TRIM_VDD:g}", text)


def deck_text(header, netlist, root, flat=False):
    """The session's deck, with no control section. The header comes last, so that the corner's and the
    row's parameters override the bench defaults. The flat macro brings its own top level."""
    top = f".include {root}/benches/macro_flat.spice" if flat else f".include {root}/benches/macro.spice"
    return f"""* full scale at code 255, OUT held at 0.9 V
.include {netlist}
{top}
.include {root}/benches/code255.spice
vhold out 0 0.9
.include {header}
.end
"""


def reading_lines(name):
    """Commands of one operating point that print the current into OUT as NAME = uA. Old plots are
    destroyed first, so a failed operating point leaves no current to read."""
    return ["destroy all", "op", "let current = -i(vhold) * 1e6", f'echo "{name} = $&current"']


def corner_lines(temp, vdd, code):
    """Commands that move the session from the trim conditions to the corner's, with the trim code held.
    The pins' sources take the supply as a parameter, so the circuit is set up again with the corner's,
    and reset returns every source to the deck's value."""
    return [f"alterparam vdd={vdd:g}", "reset", f"option temp={temp:g}", f"alter vtrimcode dc={code}"]


def main():
    root = pathlib.Path(__file__).resolve().parents[1]
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    logging.basicConfig(level=logging.INFO, format="fullscale: %(message)s", stream=sys.stdout)
    flat = "meanta" in cells.extracted(netlists.expanded(netlist))

    # Start one session at the trim conditions, 27 C and 1.8 V, for the corner's process
    print(f"fullscale: trim conditions {TRIM_TEMP_C:g} C, {TRIM_VDD:g} V{', flat macro' if flat else ''}", flush=True)
    temp, vdd = corner_conditions(header.read_text())
    trimmed = folder / "trim_header.spice"
    trimmed.write_text(trim_header(header.read_text()))
    deck = folder / "fullscale.sp"
    deck.write_text(deck_text(trimmed, netlist, root, flat))
    with ngspice.Session(deck, folder) as session:
        reference = ngspice.figure(session.send(["let reference = @iref[dc] * 1e6", 'echo "iref_ua = $&reference"']), "iref_ua")

        # Trim the simulated part, reading each code once, since a DC reading is settled and repeats exactly
        readings = {}
        state = {"code": None, "programmed": None}

        def measure():
            code = state["code"]
            if code not in readings:
                text = session.send([f"alter vtrimcode dc={code}"] + reading_lines("reading"))
                readings[code] = ngspice.figure(text, "reading")
            return readings[code]

        result = TrimProcedure().run(
            measure=measure,
            apply=lambda code: state.update(code=code),
            program=lambda code: state.update(programmed=code),
            wait=lambda seconds: None,
        )
        print(f"fullscale: {len(readings)} codes read: {', '.join(str(code) for code in readings)}", flush=True)

        # Hold the programmed code at the corner's supply and temperature
        print(f"fullscale: code {result.code} held at {temp:g} C, {vdd:g} V", flush=True)
        text = session.send(corner_lines(temp, vdd, result.code) + reading_lines("fs_ua"))
        full_scale = ngspice.figure(text, "fs_ua")

    print(f"iref_ua = {reference:.6g}")
    print(f"trim_code = {result.code}")
    print(f"fs_trim_ua = {result.full_scale_ua:.6g}")
    print(f"fs_ua = {full_scale:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, TrimError, KeyError, ValueError) as error:
        print(f"fullscale: {error}", file=sys.stderr)
        sys.exit(1)
