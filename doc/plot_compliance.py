#!/usr/bin/env python3
"""Output current against OUT voltage"""

import numpy as np

import plot_common as common

# The compliance row's window and the steps at which the compliance testbench reads it
WINDOW_V = (0.55, 1.4)
WINDOW_STEP_V = 0.05
HOLD_V = 0.9
TOLERANCE_PCT = 1e-4
CHANGE_SPAN_PCT = 0.1


def plot(run, png, command):
    folder = common.only_folder(run, "compliance_curve")
    data = common.table(folder / "compliance.txt", 2)
    voltage, current = data[:, 0], data[:, 1] * 1e6
    if np.any(np.diff(voltage) <= 0):
        raise common.PlotError(f"{folder}/compliance.txt has OUT voltages out of order")
    if voltage[0] > WINDOW_V[0] or voltage[-1] < WINDOW_V[1]:
        raise common.PlotError(f"{folder}/compliance.txt sweeps {voltage[0]} to {voltage[-1]} V, short of the window")
    (limit,) = common.row("compliance", "max")

    # Check the curve against the change that the compliance testbench printed, on its own steps
    steps = np.round(np.arange(WINDOW_V[0], WINDOW_V[1] + WINDOW_STEP_V / 2, WINDOW_STEP_V), 6)
    picked = np.isin(np.round(voltage, 6), steps)
    if picked.sum() != steps.size:
        raise common.PlotError(f"{folder}/compliance.txt misses some of the testbench's steps from {WINDOW_V[0]} to {WINDOW_V[1]} V")
    middle = float(np.interp(HOLD_V, voltage, current))
    change = (current[picked].max() - current[picked].min()) / middle * 100
    printed = common.printed(folder, "change_pct")
    if abs(change - printed) > TOLERANCE_PCT:
        raise common.PlotError(f"compliance.txt changes {change:.6f}% over the window, the testbench printed {printed:.6f}%")
    netlist = common.netlist_label(folder / "cells.spice")
    print(f"plot_compliance: {folder.name}, {voltage[0]:.2f} to {voltage[-1]:.2f} V, {middle:.4f} uA at {HOLD_V} V, change {printed:.4f}%")

    # Draw the current, then its change from the value at 0.9 V
    title = f"Code-255 output current against OUT voltage, {common.conditions(folder)}, {netlist}"
    fig, (upper, lower) = common.figure(title, rows=2)
    for axis in (upper, lower):
        axis.axvspan(*WINDOW_V, color="tab:green", alpha=0.15, linewidth=0)
    upper.plot(voltage, current, color="tab:blue", linewidth=1.4)
    upper.plot([HOLD_V], [middle], marker="o", markersize=4, color="tab:blue", linestyle="none")
    upper.annotate(f"{middle:.3f} uA at {HOLD_V} V", (HOLD_V, middle), xytext=(0, -16), textcoords="offset points",
                   ha="center", fontsize=8)
    upper.set_ylim(0, max(current) * 1.15)
    upper.set_ylabel("Current (uA)")

    lower.plot(voltage, (current / middle - 1) * 100, color="tab:blue", linewidth=1.4,
               label=f"change {printed:.3f}% from {WINDOW_V[0]:.2f} to {WINDOW_V[1]:.1f} V (limit {limit:g}%)")
    lower.set_ylim(-CHANGE_SPAN_PCT, CHANGE_SPAN_PCT)
    lower.set_ylabel("Change (%)")
    lower.set_xlim(voltage[0], voltage[-1])
    lower.set_xlabel("OUT voltage (V)")
    lower.legend(fontsize=8, loc="lower right")
    common.save(fig, png, __file__, run, command)


if __name__ == "__main__":
    common.main(plot, __file__)
