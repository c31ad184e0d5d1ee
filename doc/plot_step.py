#!/usr/bin/env python3
"""Code 0 to 255 step"""

import numpy as np

import plot_common as common

BAND_LSB = 0.5
TOLERANCE_US = 0.01
CODES = 256


def plot(run, png, command):
    folder = common.only_folder(run, "step_wave")
    data = common.table(folder / "step.txt", 3)
    time, current, final = data[:, 0], data[:, 1], data[:, 2]
    if np.any(np.diff(time) <= 0):
        raise common.PlotError(f"{folder}/step.txt has times out of order")
    if np.ptp(final) != 0 or not final[0] > 0:
        raise common.PlotError(f"{folder}/step.txt holds no single positive final value")

    # Take the edge from the deck and the settling time from the log
    edge = common.parameter(folder / "run.sp", "rise")
    settled_us = common.printed(folder, "time_us")
    full_scale = final[0]
    lsb = full_scale / (CODES - 1)
    after_us = (time - edge) * 1e6
    error_lsb = (current - full_scale) / lsb
    if after_us[0] >= 0 or after_us[-1] <= settled_us:
        raise common.PlotError(f"{folder}/step.txt runs from {after_us[0]:.2f} to {after_us[-1]:.2f} us about the edge, short of the step")

    # Check the waveform against the settling time that the testbench printed
    outside = np.flatnonzero(np.abs(error_lsb) > BAND_LSB)
    if outside.size == 0 or outside[-1] + 1 >= len(time):
        raise common.PlotError(f"{folder}/step.txt never settles into the band, or never leaves it")
    last = outside[-1]
    level = np.copysign(BAND_LSB, error_lsb[last])
    fraction = (level - error_lsb[last]) / (error_lsb[last + 1] - error_lsb[last])
    crossing_us = after_us[last] + fraction * (after_us[last + 1] - after_us[last])
    if abs(crossing_us - settled_us) > TOLERANCE_US:
        raise common.PlotError(f"step.txt settles {crossing_us:.3f} us after the edge, the testbench printed {settled_us:.3f} us")
    netlist = common.netlist_label(folder / "cells.spice")
    print(f"plot_step: {folder.name}, final value {full_scale * 1e6:.4f} uA, settled {settled_us:.3f} us after the edge")

    # Draw the current, then its error against the band
    title = f"Code 0 to 255 step into the amplifier's load, {common.conditions(folder)}, {netlist}"
    fig, (upper, lower) = common.figure(title, rows=2)
    upper.plot(after_us, current * 1e6, color="tab:blue", linewidth=1.2, label="output current")
    upper.axhline(full_scale * 1e6, color="0.3", linestyle="--", linewidth=0.9, label=f"DC final value {full_scale * 1e6:.3f} uA")
    upper.set_ylabel("Current (uA)")
    upper.legend(fontsize=8, loc="lower right")

    lower.axhspan(-BAND_LSB, BAND_LSB, color="tab:green", alpha=0.2, linewidth=0, label=f"+/-{BAND_LSB} LSB")
    lower.plot(after_us, error_lsb, color="tab:blue", linewidth=1.2)
    lower.axvline(settled_us, color="tab:red", linewidth=1.0, label=f"settled {settled_us:.2f} us")
    lower.set_ylim(-4, 4)
    lower.set_ylabel("Error (LSB)")
    lower.set_xlabel("Time after the code edge (us)")
    lower.set_xlim(-0.5, after_us[-1])
    lower.legend(fontsize=8, loc="lower right")
    common.save(fig, png, __file__, run, command)


if __name__ == "__main__":
    common.main(plot, __file__)
