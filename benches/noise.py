#!/usr/bin/env python3
"""Meanta output noise bench"""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from meanta import cells, ngspice, noise  # noqa: E402


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # Measure the filter resistor at the corner
    print("noise: filter resistance at the corner", flush=True)
    model_resistance, resistance = noise.filter_resistance(folder, header, netlist, temp_c, os.environ.get("SIGNOFF_RES", "typ"))
    correction = noise.filter_correction(model_resistance, resistance)

    # Noise on the configured netlists, extracted where drawn, and on the schematic array with its estimated wiring
    figures = output_noise(folder, header, netlist, resistance, temp_c, "", correction)
    schematic = cells.schematic_cells(netlist, folder)
    figures.update(output_noise(folder, header, schematic, resistance, temp_c, "_schematic", correction, cells.ARRAY_WIRES))
    figures["filter_mohm"] = resistance / 1e6
    figures["filter_model_mohm"] = model_resistance / 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def output_noise(folder, header, netlist, resistance, temp_c, tag, correction, wires=None):
    """.noise and the transfer from a current across the filter resistor, code 255, OUT held at 0.9 V, with the resistor's term added."""
    print(f"noise: .noise and resistor transfer at code 255 on {netlist}", flush=True)
    deck = folder / f"noise{tag}.sp"
    deck.write_text(f"""* output noise at code 255
{noise.noise_circuit(netlist, header, correction, wires)}.control
set num_threads=1
noise v(sense) vinput dec 10 1 100k
setplot noise1
wrdata {folder}/onoise{tag}.txt onoise_spectrum
ac dec 10 1 100k
wrdata {folder}/transfer{tag}.txt mag(v(sense))
.endc
.end
""")
    ngspice.run(deck, folder)
    frequencies, onoise = noise.read_sweep(folder / f"onoise{tag}.txt")
    transfer_frequencies, transfer = noise.read_sweep(folder / f"transfer{tag}.txt")

    figures = {}
    for frequency, name in ((1e3, "1khz"), (10.0, "10hz")):
        simulated = noise.at_frequency(frequencies, onoise, frequency)
        gain = noise.at_frequency(transfer_frequencies, transfer, frequency)
        figures[f"in_{name}{tag}_pa"] = noise.with_resistor(simulated, gain, resistance, temp_c) * 1e12
        figures[f"devices_{name}{tag}_pa"] = simulated * 1e12
        figures[f"filter_{name}{tag}_pa"] = math.sqrt(noise.resistor_current_psd(resistance, temp_c)) * gain * 1e12
    return figures


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
