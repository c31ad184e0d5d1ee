#!/usr/bin/env python3
"""Trimmed INL and DNL over the mismatch samples"""

import re

import numpy as np

import plot_common as common
from meanta import linearity

SAMPLES = 30
SAMPLE_NAME = re.compile(r".+_sample_([0-9]+)")
TOLERANCE_LSB = 1e-4


def read_sample(folder):
    """Trimmed INL and DNL of one sample's codes.txt (code, untrimmed and trimmed current in A), checked against its log."""
    path = folder / "codes.txt"
    data = common.table(path, 3, rows=linearity.CODES)
    if not np.array_equal(data[:, 0], np.arange(linearity.CODES)):
        raise common.PlotError(f"{path} does not hold codes 0 to {linearity.CODES - 1} in order")
    inl = linearity.endpoint_inl(data[:, 2])
    dnl = linearity.dnl(data[:, 2])

    # Check the worst errors against the figures that the model printed
    for name, errors in (("inl_trimmed_lsb", inl), ("dnl_lsb", dnl)):
        printed = common.printed(folder, name)
        if abs(linearity.worst(errors) - printed) > TOLERANCE_LSB:
            raise common.PlotError(f"{path} gives {name} {linearity.worst(errors):.5f}, the model printed {printed:.5f}")
    return inl, dnl, common.printed(folder, "iref_ua"), common.conditions(folder)


def plot(run, png, command):
    (inl_limit,) = common.row("inl_trimmed", "max")
    (dnl_limit,) = common.row("dnl_all_codes", "max")

    # Collect every sample; the corner runs of the bench are not plotted
    samples = {}
    for folder in common.bench_folders(run, "model"):
        match = SAMPLE_NAME.fullmatch(folder.name)
        if not match:
            print(f"plot_linearity: {folder.name} is not a mismatch sample, left out")
            continue
        samples[int(match.group(1))] = read_sample(folder)
    numbers = sorted(samples)
    if numbers != list(range(1, len(numbers) + 1)) or len(numbers) < SAMPLES:
        raise common.PlotError(f"{run} holds {len(numbers)} model samples, expected samples 1 to {SAMPLES} or more without a gap")
    inl = np.array([samples[number][0] for number in numbers])
    dnl = np.array([samples[number][1] for number in numbers])
    settings = {(round(sample[2], 6), sample[3]) for sample in samples.values()}
    if len(settings) != 1:
        raise common.PlotError(f"the model samples in {run} differ in IREF or corner: {sorted(settings)}")
    ((iref_ua, conditions),) = settings
    print(f"plot_linearity: {len(samples)} samples at {conditions}, IREF {iref_ua:.2f} uA, "
          f"worst INL {linearity.worst(inl):.3f} LSB, worst DNL {linearity.worst(dnl):.3f} LSB")

    # Draw thin sample lines, the envelope and the limits
    codes = np.arange(linearity.CODES)
    title = f"Trimmed INL and DNL, model, {len(samples)} mismatch samples at {conditions}, IREF {iref_ua:.2f} uA"
    fig, (upper, lower) = common.figure(title, rows=2)
    panels = ((upper, codes, inl, inl_limit, "INL (LSB)"), (lower, codes[1:], dnl, dnl_limit, "DNL (LSB)"))
    for axis, x, errors, limit, label in panels:
        for values in errors:
            axis.plot(x, values, color="tab:blue", alpha=0.25, linewidth=0.5)
        axis.plot(x, errors.max(axis=0), color="navy", linewidth=1.0, label=f"envelope, worst {linearity.worst(errors):.2f} LSB")
        axis.plot(x, errors.min(axis=0), color="navy", linewidth=1.0)
        axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1.0, label=f"+/-{limit:g} LSB")
        axis.axhline(-limit, color="tab:red", linestyle="--", linewidth=1.0)
        span = max(1.25 * limit, 1.1 * linearity.worst(errors))
        axis.set_ylim(-span, span)
        axis.set_ylabel(label)
        axis.legend(fontsize=8, loc="upper right", ncol=2)
    lower.set_xlim(0, linearity.CODES - 1)
    lower.set_xticks(range(0, linearity.CODES, 32))
    lower.set_xlabel("Code CODE[7:0]")
    common.save(fig, png, __file__, run, command)


if __name__ == "__main__":
    common.main(plot, __file__)
