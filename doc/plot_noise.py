#!/usr/bin/env python3
"""Output noise spectrum at code 255"""

import numpy as np

import plot_common as common
from meanta import ngspice, noise

TOLERANCE = 1e-4


def resistor_ohms(folder, tag):
    """Each filter resistor's corrected resistance: the kit's value that the bench's DC run logged, times the
    temperature correction that the bench printed as the ratio of its two totals."""
    logged = ngspice.figures(common.read_text(folder / f"resistors{tag}.log"))
    count = int(common.printed(folder, f"filter_resistors{tag}"))
    names = [f"resistor{index}_ohm" for index in range(count)]
    if any(name not in logged for name in names):
        raise common.PlotError(f"resistors{tag}.log in {folder} lacks a resistor of the {count} that the bench printed")
    factor = common.printed(folder, f"filter{tag}_mohm") / common.printed(folder, f"filter_model{tag}_mohm")
    return [logged[name] * factor for name in names]


def spectrum(folder, tag):
    """Output noise with each filter resistor's term, which .noise leaves out, put in for its probe as the bench does."""
    ohms = resistor_ohms(folder, tag)
    frequencies, total, probes = noise.probed_noise(folder / f"onoise{tag}.txt", len(ohms))
    devices = total ** 2 - sum(probe ** 2 for probe in probes)
    spectrum_power = devices + sum(noise.resistor_term(probe, value) for probe, value in zip(probes, ohms))

    # Check the sum against the figure that the bench printed
    at_1khz = noise.at_frequency(frequencies, np.sqrt(spectrum_power), 1e3) * 1e12
    reported = common.printed(folder, f"in_1khz{tag}_pa")
    if abs(at_1khz / reported - 1) > TOLERANCE:
        raise common.PlotError(f"output noise{tag} at 1 kHz comes to {at_1khz:.6g} pA/rtHz, the bench printed {reported:.6g}")
    return frequencies, np.sqrt(spectrum_power) * 1e12, reported


def plot(run, png, command):
    folder = common.only_folder(run, "noise")
    (limit,) = common.row("noise_1khz", "max")
    if not (folder / "schematic_cells.spice").is_file():
        raise common.PlotError(f"{folder}/schematic_cells.spice is missing")
    arrays = ((common.netlist_label(folder / "cells.spice"), "", "tab:blue", "-"),
              ("schematics", "_schematic", "tab:orange", "--"))
    print(f"plot_noise: {folder.name}, filter {common.printed(folder, 'filter_mohm'):.1f} MOhm in {int(common.printed(folder, 'filter_resistors'))} resistors")

    # Draw both arrays, then the limit at 1 kHz
    title = f"Output noise current at code 255, OUT at 0.9 V, {common.conditions(folder)}"
    fig, (axis,) = common.figure(title)
    for label, tag, color, style in arrays:
        frequencies, total, reported = spectrum(folder, tag)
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
