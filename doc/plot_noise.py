#!/usr/bin/env python3
"""Output noise spectrum at code 255"""

import re

import numpy as np

import plot_common as common
from meanta import noise

TOLERANCE = 1e-4


def temperature(folder):
    """The .temp of the header that the bench's decks include."""
    header = folder / "header.spice"
    values = re.findall(r"^\.temp\s+(\S+)", common.read_text(header), flags=re.MULTILINE | re.IGNORECASE)
    if len(values) != 1:
        raise common.PlotError(f"{header} sets .temp {len(values)} times")
    return common.spice_number(values[0])


def spectrum(folder, tag, resistance, temp_c):
    """Output noise with the filter resistor's term, which .noise leaves out, added as the bench adds it."""
    frequencies, devices = noise.read_sweep(folder / f"onoise{tag}.txt")
    transfer_frequencies, transfer = noise.read_sweep(folder / f"transfer{tag}.txt")
    if frequencies.shape != transfer_frequencies.shape or not np.allclose(frequencies, transfer_frequencies, rtol=1e-9):
        raise common.PlotError(f"onoise{tag}.txt and transfer{tag}.txt in {folder} do not share their frequencies")
    total = np.sqrt(devices ** 2 + noise.resistor_current_psd(resistance, temp_c) * transfer ** 2)

    # Check the sum against the figure that the bench printed
    at_1khz = noise.with_resistor(noise.at_frequency(frequencies, devices, 1e3), noise.at_frequency(frequencies, transfer, 1e3),
                                  resistance, temp_c) * 1e12
    reported = common.printed(folder, f"in_1khz{tag}_pa")
    if abs(at_1khz / reported - 1) > TOLERANCE:
        raise common.PlotError(f"output noise{tag} at 1 kHz comes to {at_1khz:.6g} pA/rtHz, the bench printed {reported:.6g}")
    return frequencies, total * 1e12, reported


def plot(run, png, command):
    folder = common.only_folder(run, "noise")
    (limit,) = common.row("noise_1khz", "max")
    temp_c = temperature(folder)
    resistance = common.printed(folder, "filter_mohm") * 1e6
    if not (folder / "schematic_cells.spice").is_file():
        raise common.PlotError(f"{folder}/schematic_cells.spice is missing")
    arrays = ((f"{common.array_netlist(folder / 'cells.spice')} array", "", "tab:blue", "-"),
              ("schematic array", "_schematic", "tab:orange", "--"))
    print(f"plot_noise: {folder.name}, {temp_c:g} C, filter resistor {resistance / 1e6:.1f} MOhm")

    # Draw both arrays, then the limit at 1 kHz
    title = f"Output noise current at code 255, OUT at 0.9 V, {common.conditions(folder)}"
    fig, (axis,) = common.figure(title)
    for label, tag, color, style in arrays:
        frequencies, total, reported = spectrum(folder, tag, resistance, temp_c)
        print(f"plot_noise: {label}, {reported:.3f} pA/rtHz at 1 kHz")
        axis.loglog(frequencies, total, color=color, linestyle=style, linewidth=1.4, label=f"{label}, {reported:.2f} pA/rtHz at 1 kHz")
    axis.hlines(limit, 500, 2000, color="tab:red", linewidth=1.4)
    axis.plot([1e3], [limit], marker="v", color="tab:red", markersize=7, linestyle="none",
              label=f"limit {limit:g} pA/rtHz at 1 kHz")
    axis.grid(True, which="minor", color="0.93", linewidth=0.4)
    axis.set_xlim(frequencies[0], frequencies[-1])
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(r"Noise current (pA/$\sqrt{\mathrm{Hz}}$)")
    axis.legend(fontsize=8, loc="upper right")
    common.save(fig, png, __file__, run, command)


if __name__ == "__main__":
    common.main(plot, __file__)
