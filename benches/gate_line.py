#!/usr/bin/env python3
"""Meanta gate-line time constant"""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meanta import ngspice, noise  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Trim codes: 12 for power-up, 0 to 16 for the search's largest write, 0 and 31 for the full range
CODES = (12, 0, 16, 31)
SWEEP = "ac dec 2 100 10k"
POINTS = 5
ONE_KHZ = 2
BAND_LSB = 0.5

# Settle cases: figure name, trim code before (None for power-up from zero) and after
CASES = (("power_up", None, 12), ("write", 0, 16), ("full_up", 0, 31), ("full_down", 31, 0))


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # Measure the filter resistor and apply its temperature coefficient
    print("gate_line: filter resistance at the corner", flush=True)
    _, resistors = noise.filter_resistances(folder, header, netlist, temp_c, os.environ.get("SIGNOFF_RES", "typ"), noise.cap_corner(header))
    model_resistance = sum(entry["model_ohms"] for entry in resistors)
    resistance = sum(entry["ohms"] for entry in resistors)

    # Read the gate line at each trim code
    print("gate_line: operating points and gate-line admittance at code 255", flush=True)
    points = gate_line_points(folder, header, netlist)
    capacitance = points[12]["c"]
    tau = resistance * capacitance

    figures = {
        "filter_mohm": resistance / 1e6,
        "filter_model_mohm": model_resistance / 1e6,
        "c_gline_pf": capacitance * 1e12,
        "tau_ms": tau * 1e3,
        "gm_gline_us": points[12]["gm"] * 1e6,
    }
    for code in CODES:
        figures[f"fs_trim{code}_ua"] = points[code]["fs"] * 1e6

    # Turn each step into a settle time to 0.5 LSB
    print("gate_line: settle times from tau", flush=True)
    for name, start, end in CASES:
        change_lsb, tail_lsb = step_in_lsb(points, start, end)
        if start is not None:
            figures[f"{name}_lsb"] = change_lsb
        figures[f"settle_{name}_ms"] = tau * math.log(max(change_lsb, tail_lsb) / BAND_LSB) * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def gate_line_points(folder, header, netlist):
    """Full scale, gline, the gate line's capacitance and the array's gm from gline at each trim code, OUT held at 0.9 V.

    A 1 A AC current into gline gives its impedance. The imaginary part of the admittance is
    omega C, and the AC current into OUT per volt on gline is the array's transconductance.
    """
    steps = ""
    for code in CODES:
        names = " ".join(f"c{index}_trim{code}" for index in range(POINTS))
        steps += f"""
alter vtrimcode dc = {code}
op
let fs_trim{code} = -i(vhold)
let gline_trim{code} = v(xdut.gline)
print fs_trim{code} gline_trim{code}
{SWEEP}
let c = imag(1 / v(xdut.gline)) / (2 * pi * real(frequency))
let gm = mag(i(vhold) / v(xdut.gline))
""" + "".join(f"let c{index}_trim{code} = c[{index}]\n" for index in range(POINTS)) + f"""let gm_trim{code} = gm[{ONE_KHZ}]
print {names} gm_trim{code}
"""
    deck = folder / "gate_line.sp"
    deck.write_text(f"""* gate line at code 255
.include {netlist}
.include {ROOT}/benches/macro.spice
.include {ROOT}/benches/code255.spice
vhold out 0 0.9
iprobe 0 xdut.gline dc 0 ac 1
.include {header}
.control
set num_threads=1
{steps}.endc
.end
""")
    found = ngspice.figures(ngspice.run(deck, folder))

    points = {}
    for code in CODES:
        try:
            fs, gline, gm = (found[f"{name}_trim{code}"] for name in ("fs", "gline", "gm"))
            sweep = [found[f"c{index}_trim{code}"] for index in range(POINTS)]
        except KeyError as missing:
            raise RuntimeError(f"ngspice printed no {missing.args[0]}") from None
        if not (fs > 0 and gline > 0 and gm > 0 and min(sweep) > 0):
            raise RuntimeError(f"trim code {code}: full scale {fs} A, gline {gline} V, gm {gm} S, C {sweep} F")

        # Check that the reading is capacitive from 316 Hz to 3.16 kHz
        spread = (max(sweep[ONE_KHZ - 1:ONE_KHZ + 2]) - min(sweep[ONE_KHZ - 1:ONE_KHZ + 2])) / sweep[ONE_KHZ]
        if spread > 0.02:
            raise RuntimeError(f"trim code {code}: gate-line capacitance moves {100 * spread:.1f}% from 316 Hz to 3.16 kHz")
        points[code] = {"fs": fs, "gline": gline, "c": sweep[ONE_KHZ], "gm": gm}
    return points


def step_in_lsb(points, start, end):
    """Full-scale change of a trim write and the amplitude of its exponential tail, in LSB of the final full scale.

    The tail follows gline, so its amplitude is the final gm times gline's change. It exceeds the
    full-scale change on upward writes and at power-up, because the array's current grows faster
    than linearly with its gate. Power-up starts from gline at 0 V and zero current.
    """
    final = points[end]
    lsb = final["fs"] / 255
    before = points[start] if start is not None else {"fs": 0.0, "gline": 0.0}
    change = abs(final["fs"] - before["fs"])
    swing = abs(final["gline"] - before["gline"])
    return change / lsb, final["gm"] * swing / lsb


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"gate_line: {error}", file=sys.stderr)
        sys.exit(1)
