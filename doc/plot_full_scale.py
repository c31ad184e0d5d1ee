#!/usr/bin/env python3
"""Full scale against trim code"""

import numpy as np

import plot_common as common

CODES = 32
TOLERANCE_PCT = 1e-3


def sweep_figures(currents):
    """Span either side of the middle and the largest step, in %, as the trim testbench computes them."""
    middle = (currents[15] + currents[16]) / 2
    return {
        "span_down_pct": 100 * (1 - currents[0] / middle),
        "span_up_pct": 100 * (currents[-1] / middle - 1),
        "step_max_pct": 100 * np.max(np.abs(np.diff(currents))) / middle,
    }


def read_sweep(folder):
    data = common.table(folder / "trim_sweep.txt", 2, rows=CODES)
    if not np.array_equal(data[:, 0], np.arange(CODES)):
        raise common.PlotError(f"{folder}/trim_sweep.txt does not hold trim codes 0 to {CODES - 1} in order")
    currents = data[:, 1]
    if not np.all(currents > 0):
        raise common.PlotError(f"{folder}/trim_sweep.txt holds a current that is not positive")

    # Check the sweep against the figures that the testbench printed
    for name, value in sweep_figures(currents).items():
        printed = common.printed(folder, name)
        if abs(value - printed) > TOLERANCE_PCT:
            raise common.PlotError(f"trim_sweep.txt in {folder} gives {name} {value:.5f}, the testbench printed {printed:.5f}")
    return currents * 1e6


def plot(run, png, command):
    low, high = common.row("full_scale", "min", "max")
    target = (low + high) / 2

    # Read each reference's sweep
    sweeps = []
    for folder in common.bench_folders(run, "trim"):
        iref = common.parameter(folder / "run.sp", "iref")
        full_scale = read_sweep(folder)
        conditions = common.conditions(folder)
        netlist = common.netlist_label(folder / "cells.spice")
        print(f"plot_full_scale: {folder.name}, IREF {iref * 1e6:.2f} uA, {full_scale[0]:.3f} to {full_scale[-1]:.3f} uA")
        sweeps.append((iref, full_scale, conditions, netlist))
    if len({(sweep[2], sweep[3]) for sweep in sweeps}) != 1:
        raise common.PlotError(f"the trim runs in {run} differ in corner or netlist")

    # Draw the band, then one line per reference
    title = f"Full scale at code 255 against trim code, OUT at 0.9 V, {conditions}, {netlist}"
    fig, (axis,) = common.figure(title)
    axis.axhspan(low, high, color="0.5", alpha=0.25, linewidth=0, label=f"limits {low:.2f} to {high:.2f} uA")
    axis.axhline(target, color="0.2", linewidth=1.0, linestyle="--", label=f"target {target:.2f} uA")
    for iref, full_scale, _, _ in sorted(sweeps, key=lambda sweep: sweep[0]):
        axis.plot(np.arange(CODES), full_scale, marker="o", markersize=3, linewidth=1.2, label=f"IREF {iref * 1e6:.2f} uA")
    axis.set_xlim(-0.5, CODES - 0.5)
    axis.set_xticks(range(0, CODES, 4))
    axis.set_xlabel("Trim code TRIM[4:0]")
    axis.set_ylabel("Full scale (uA)")
    axis.legend(fontsize=8, loc="upper left")
    common.save(fig, png, __file__, run, command)


if __name__ == "__main__":
    common.main(plot, __file__)
