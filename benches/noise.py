#!/usr/bin/env python3
"""Meanta output noise bench"""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meanta import cells, ngspice, noise  # noqa: E402

FREQUENCIES = {"1khz": 1e3, "10hz": 10.0}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    res_corner = os.environ.get("SIGNOFF_RES", "typ")
    capacitor_corner = noise.cap_corner(header)

    # Noise on the configured netlists, extracted where drawn, with the leaves that the configuration leaves out on their schematics
    configured, array_schematic = cells.configured_cells(os.environ["SIGNOFF_NETLIST"], folder)
    figures = output_noise(folder, header, configured, temp_c, res_corner, capacitor_corner, "", cells.ARRAY_WIRES if array_schematic else None)

    # Noise with every leaf on its schematic, the array with its estimated wiring
    schematic = cells.schematic_cells(os.environ["SIGNOFF_NETLIST"], folder)
    figures.update(output_noise(folder, header, schematic, temp_c, res_corner, capacitor_corner, "_schematic", cells.ARRAY_WIRES))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def output_noise(folder, header, cells_file, temp_c, res_corner, capacitor_corner, tag, wires=None):
    """.noise at code 255 with OUT held at 0.9 V, each filter resistor's 4kT/R added through its own transfer."""
    print(f"noise: filter resistors at the corner on {cells_file}", flush=True)
    ports, resistors = noise.filter_resistances(folder, header, cells_file, temp_c, res_corner, capacitor_corner, tag)

    print(f"noise: .noise with a probe across each of {len(resistors)} filter resistors", flush=True)
    probes = " ".join(f"onoise_rprobe{index}" for index in range(len(resistors)))
    deck = folder / f"noise{tag}.sp"
    deck.write_text(f"""* output noise at code 255
{noise.noise_circuit(cells_file, header, ports, resistors, wires)}.control
set num_threads=1
noise v(sense) vinput dec 10 1 100k 1
setplot noise1
wrdata {folder}/onoise{tag}.txt onoise_spectrum {probes}
.endc
.end
""")
    ngspice.run(deck, folder)
    frequencies, total, probe_noise = noise.probed_noise(folder / f"onoise{tag}.txt", len(resistors))

    figures = {}
    for name, frequency in FREQUENCIES.items():
        probes_power = sum(noise.at_frequency(frequencies, probe, frequency) ** 2 for probe in probe_noise)
        devices_power = noise.at_frequency(frequencies, total, frequency) ** 2 - probes_power
        terms = [noise.resistor_term(noise.at_frequency(frequencies, probe, frequency), entry["ohms"])
                 for probe, entry in zip(probe_noise, resistors)]
        figures[f"in_{name}{tag}_pa"] = math.sqrt(devices_power + sum(terms)) * 1e12
        figures[f"devices_{name}{tag}_pa"] = math.sqrt(devices_power) * 1e12
        figures[f"filter_{name}{tag}_pa"] = math.sqrt(sum(terms)) * 1e12
        figures[f"filter_first_{name}{tag}_pa"] = math.sqrt(terms[0]) * 1e12
        figures[f"filter_last_{name}{tag}_pa"] = math.sqrt(terms[-1]) * 1e12
    figures[f"filter{tag}_mohm"] = sum(entry["ohms"] for entry in resistors) / 1e6
    figures[f"filter_model{tag}_mohm"] = sum(entry["model_ohms"] for entry in resistors) / 1e6
    figures[f"filter_resistors{tag}"] = len(resistors)
    figures[f"filter_sidewall{tag}_pf"] = sum(entry["sidewall_farads"] for entry in resistors) * 1e12
    return figures


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
