#!/usr/bin/env python3
"""Output noise split by block"""

import argparse
import json
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meanta import cells, netlist, ngspice, noise  # noqa: E402
from meanta.trim_yield import read_limits  # noqa: E402

FREQUENCIES = {"10hz": 10.0, "1khz": 1e3}
AGREEMENT = 0.03
LIMITS = ROOT / "signoff" / "meanta.limits.toml"
ROWS = {"10hz": "noise_10hz", "1khz": "noise_1khz"}

# Blocks in the order of the record, each with its parts
BLOCKS = [
    ("trim mirror", [
        ("trim_input", "reference input diode (66 units)"),
        ("trim_units", "base branch and selected trim branches"),
        ("trim_fold", "fold mirror (P1, P2, P5)"),
        ("trim_fold_cascode", "fold cascodes and their bias"),
        ("trim_other", "steering switches, cleared branches, trim inverters"),
    ]),
    ("gate filter", [
        ("filter_body", "resistor body, 4kT/R added by hand"),
        ("filter_heads", "resistor heads, FAST switch and its inverters, simulated"),
    ]),
    ("bias cascode", [
        ("bias_cascode", "bias diode M5"),
    ]),
    ("current array", [
        ("array_active", "active unit sources M2"),
        ("array_reference", "reference cell sources"),
        ("array_cascodes", "cascodes M4, active and reference"),
        ("array_switches", "switch pairs, active and reference"),
    ]),
    ("anything else", [
        ("drivers", "switch drivers"),
        ("other", "testbench sources and the rest"),
    ]),
]
GROUPS = [key for _, parts in BLOCKS for key, _ in parts]

# Groups that reach OUT through the gate filter's pole, and the MIM density for the capacitor estimate
FILTERED = ["trim_input", "trim_units", "trim_fold", "trim_fold_cascode", "trim_other", "filter_body", "filter_heads", "array_reference"]
MIM_FF_PER_UM2 = 2.0


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    configured = os.environ["SIGNOFF_NETLIST"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])

    # Split on the configured netlists, then on the schematic leaves with the array's estimated wiring
    res_corner = os.environ.get("SIGNOFF_RES", "typ")
    capacitor_corner = noise.cap_corner(header)
    kind, roles = array_roles(configured)
    cells_file, array_schematic = cells.configured_cells(configured, folder)
    runs = {"": split(folder, header, cells_file, temp_c, res_corner, capacitor_corner, "", roles, kind, cells.ARRAY_WIRES if array_schematic else None)}
    schematic = cells.schematic_cells(configured, folder)
    runs["_schematic"] = split(folder, header, schematic, temp_c, res_corner, capacitor_corner, "_schematic", {}, "schematic", cells.ARRAY_WIRES)
    resistance = runs[""]["resistance_mohm"] * 1e6

    (folder / "split.json").write_text(json.dumps(runs, indent=1) + "\n")
    print(f"filter_mohm = {resistance / 1e6:.6g}")
    for tag, run in runs.items():
        print(f"trim_code{tag} = {run['trim_code']:.0f}")
        for name, figures in run["frequencies"].items():
            print(f"total_{name}{tag}_pa = {figures['total_pa']:.6g}")
            print(f"split_{name}{tag}_pa = {figures['split_pa']:.6g}")
            for group in GROUPS:
                print(f"{group}_{name}{tag}_pa = {figures['groups'][group]['pa']:.6g}")


def array_roles(configured):
    """The netlist kind of the configured array, and for an extracted array each device's group by its nets.

    The extracted array numbers its devices anew, so a device is known by its gate (GLINE for an active
    source, GREF for a reference source, VCAS for a cascode, a switch line otherwise). A dummy has every
    terminal on VSS.
    """
    _, body = netlist.subckt(netlist.expanded(configured), "dac_array")
    devices = [line.split() for line in body if line[0].lower() == "x"]
    if any(words[-1].lower() == "dac_unit" for words in devices):
        return "schematic", {}
    roles = {}
    for words in devices:
        drain, gate, source = (word.upper() for word in words[1:4])
        if drain == gate == source == "VSS":
            role = "other"
        else:
            role = {"GLINE": "array_active", "GREF": "array_reference", "VCAS": "array_cascodes"}.get(gate, "array_switches")
        roles[words[0].lower()] = role
    missing = {"array_active", "array_reference", "array_cascodes"} - set(roles.values())
    if missing:
        raise RuntimeError(f"no device of the extracted dac_array falls in {', '.join(sorted(missing))}")
    return "extracted", roles


def group_of(path, selected, roles):
    """The group of one device, from its instance path."""
    rules = [
        (r"xdut\.xtrim\.xmi\.", "trim_input"),
        (r"xdut\.xtrim\.xmn\.", "trim_units"),
        (r"xdut\.xtrim\.xp[125]\.", "trim_fold"),
        (r"xdut\.xtrim\.x(p[346]|pk|mk)\.", "trim_fold_cascode"),
        (r"xdut\.xfilt\.", "filter_heads"),
        (r"xdut\.xbias\.", "bias_cascode"),
        (r"xdut\.xarr\.xb\d+_\d+\.xm2", "array_active"),
        (r"xdut\.xarr\.xref_\d+\.xm2", "array_reference"),
        (r"xdut\.xarr\.x(b\d+|ref)_\d+\.xm4\.", "array_cascodes"),
        (r"xdut\.xarr\.x(b\d+|ref)_\d+\.xm[od]\.", "array_switches"),
        (r"xdut\.xdrv\d\.", "drivers"),
    ]
    branch = re.match(r"xdut\.xtrim\.xmt(\d)\.", path)
    if branch:
        return "trim_units" if int(branch[1]) in selected else "trim_other"
    for pattern, group in rules:
        if re.match(pattern, path):
            return group
    extracted = re.match(r"xdut\.xarr\.(x\d+)\.", path)
    if extracted:
        if extracted[1] not in roles:
            raise RuntimeError(f"{path} is not a device of the configured array")
        return roles[extracted[1]]
    if path.startswith("xdut.xtrim."):
        return "trim_other"
    return "other"


def split(folder, header, cells_file, temp_c, res_corner, capacitor_corner, tag, roles, kind, wires=None):
    """.noise with per-device contributions at 10 Hz and 1 kHz, each filter resistor's term from its probe, and
    the transfer of a current across the whole filter, from which the gate line's pole is fitted."""
    ports, resistors = noise.filter_resistances(folder, header, cells_file, temp_c, res_corner, capacitor_corner, tag)
    resistance = sum(entry["ohms"] for entry in resistors)
    print(f"noise_split: per-device .noise at code 255 on {cells_file} ({kind})", flush=True)
    deck = folder / f"split{tag}.sp"
    deck.write_text(f"""* output noise at code 255 split by device
{noise.noise_circuit(cells_file, header, ports, resistors, wires)}iinject xdut.gref xdut.gline dc 0 ac 1
.control
set num_threads=1
op
let trim_code = v(trimcode)
let gline_v = v(xdut.gline)
let gref_v = v(xdut.gref)
print trim_code gline_v gref_v
ac dec 10 1 100k
wrdata {folder}/transfer{tag}.txt mag(v(sense))
noise v(sense) vinput lin 2 10 1k 1
setplot noise1
set filetype=ascii
write {folder}/split{tag}.raw
.endc
.end
""")
    log = ngspice.run(deck, folder)
    trim_code = ngspice.figure(log, "trim_code")
    gline, gref = ngspice.figure(log, "gline_v"), ngspice.figure(log, "gref_v")

    # Refuse a false operating point of the filter
    if not 0.3 < gref < 1.2 or abs(gline - gref) > 1e-3:
        raise RuntimeError(f"the filter sits at gref {gref:.4g} V and gline {gline:.4g} V")
    if trim_code != round(trim_code) or not 0 <= trim_code <= 31:
        raise RuntimeError(f"trim code {trim_code} is no code")
    selected = {bit for bit in range(5) if int(trim_code) >> bit & 1}

    # Read the generators at exactly 10 Hz and 1 kHz
    names, table = noise.read_raw(folder / f"split{tag}.raw")
    if names[0] != "frequency" or not np.allclose(table[:, 0], [10.0, 1e3]):
        raise RuntimeError(f"split{tag}.raw holds no sweep of 10 Hz and 1 kHz")
    totals = noise.device_noise(names, table)
    flicker = noise.device_noise(names, table, "1overf")

    # Take the probes out, and add each resistor's term through its own transfer
    probes = [totals.pop(f"rprobe{index}") for index in range(len(resistors))]
    for index in range(len(resistors)):
        flicker.pop(f"rprobe{index}")
    body_power = sum(noise.resistor_term(probe, entry["ohms"]) for probe, entry in zip(probes, resistors))
    simulated = np.sqrt(table[:, names.index("onoise_spectrum")] ** 2 - sum(probe ** 2 for probe in probes))

    # Sum each group's power
    power = {group: np.zeros(2) for group in GROUPS}
    flicker_power = {group: np.zeros(2) for group in GROUPS}
    for path, values in totals.items():
        group = group_of(path, selected, roles)
        power[group] += values ** 2
        flicker_power[group] += flicker[path] ** 2
    device_power = sum(power.values())

    # The generators must add up to the analysis' own total
    mismatch = np.abs(np.sqrt(device_power) / simulated - 1)
    if np.any(mismatch > 0.01):
        raise RuntimeError(f"the devices add up to {np.sqrt(device_power)} A/rtHz where .noise gives {simulated}")

    transfer_frequencies, transfer = noise.read_sweep(folder / f"transfer{tag}.txt")
    figures = {}
    for column, (name, frequency) in enumerate(FREQUENCIES.items()):
        swept = simulated[column]
        gain = noise.at_frequency(transfer_frequencies, transfer, frequency)
        body = body_power[column]
        total = math.sqrt(swept ** 2 + body)
        groups = {group: {"pa": math.sqrt(power[group][column]) * 1e12,
                          "flicker_pa": math.sqrt(flicker_power[group][column]) * 1e12} for group in GROUPS}
        groups["filter_body"] = {"pa": math.sqrt(body) * 1e12, "flicker_pa": 0.0}
        split_pa = math.sqrt(sum(entry["pa"] ** 2 for entry in groups.values()))

        # Check the split against the noise bench's way of taking the total
        if abs(split_pa / (total * 1e12) - 1) > AGREEMENT:
            raise RuntimeError(f"at {frequency:g} Hz the groups add up to {split_pa:.4g} pA/rtHz and the total is {total * 1e12:.4g}")
        top = sorted(totals, key=lambda path: -totals[path][column])[:12]
        figures[name] = {
            "frequency_hz": frequency,
            "total_pa": total * 1e12,
            "devices_pa": swept * 1e12,
            "split_pa": split_pa,
            "transfer": gain,
            "groups": groups,
            "top": [[path, group_of(path, selected, roles), float(totals[path][column]) * 1e12] for path in top],
        }
        print(f"noise_split: {frequency:g} Hz{tag}: groups {split_pa:.4g}, total {total * 1e12:.4g} pA/rtHz", flush=True)
    return {"netlist": str(cells_file), "kind": kind, "extracted": sorted(cells.extracted(netlist.expanded(cells_file))),
            "trim_code": trim_code, "resistance_mohm": resistance / 1e6,
            "simulated_mohm": sum(entry["model_ohms"] for entry in resistors) / 1e6,
            "temp_c": temp_c, "devices": len(totals), "transfer_1hz": noise.at_frequency(transfer_frequencies, transfer, 1.0),
            "frequencies": figures}


def read_runs(folders):
    """split.json of each corner in the run folders, by corner."""
    runs = {}
    for folder in folders:
        found = sorted(pathlib.Path(folder).glob("spec/noise_split/*/split.json"))
        if not found:
            raise RuntimeError(f"{folder} holds no noise_split run")
        for path in found:
            corner = path.parent.name
            if corner in runs:
                raise RuntimeError(f"corner {corner} appears in two runs")
            try:
                runs[corner] = json.loads(path.read_text())
                for tag in ("", "_schematic"):
                    if not isinstance(runs[corner][tag]["extracted"], list):
                        raise RuntimeError(f"{path} does not list the extracted leaves")
                    for name in FREQUENCIES:
                        if set(runs[corner][tag]["frequencies"][name]["groups"]) != set(GROUPS):
                            raise RuntimeError(f"{path} holds other groups than {', '.join(GROUPS)}")
            except (OSError, ValueError, KeyError, TypeError) as error:
                raise RuntimeError(f"{path} can't be read: {error}") from None
    if "tt" not in runs:
        raise RuntimeError("no run at tt")
    return {corner: runs[corner] for corner in sorted(runs, key=lambda corner: (corner != "tt", corner))}


def pole(run):
    """The gate filter's pole in Hz, a single pole fitted to the resistor's transfer at 1 and 10 Hz, and its error at 1 kHz."""
    low, mid = run["transfer_1hz"], run["frequencies"]["10hz"]["transfer"]
    high = run["frequencies"]["1khz"]["transfer"]
    if not low > mid > high > 0:
        raise RuntimeError(f"the resistor's transfer {low:.4g}, {mid:.4g}, {high:.4g} does not fall with frequency")
    corner = math.sqrt((100 * mid ** 2 - low ** 2) / (low ** 2 - mid ** 2))
    plateau = low * math.sqrt(1 + 1 / corner ** 2)
    error = plateau / math.sqrt(1 + (1e3 / corner) ** 2) / high - 1
    if abs(error) > 0.05:
        raise RuntimeError(f"a single pole at {corner:.3g} Hz misses the transfer at 1 kHz by {100 * error:.1f}%")
    return corner, error


def remedy(run, limit):
    """What meets the row at 10 Hz: the factor on C or on R alone, and on the area of the fold and reference cells with a silent resistor.

    Above the pole the resistor's term scales as 1/(sqrt(R) C) and the rest ahead of the filter as 1/(R C);
    the flicker power of a device scales as 1/(W L) at a fixed W/L.
    """
    groups = run["frequencies"]["10hz"]["groups"]
    power = {group: entry["pa"] ** 2 for group, entry in groups.items()}
    flicker = {group: entry["flicker_pa"] ** 2 for group, entry in groups.items()}
    resistor = power["filter_body"]
    ahead = sum(power[group] for group in FILTERED) - resistor
    beside = sum(power.values()) - resistor - ahead
    corner, error = pole(run)
    ratio = 10.0 / corner
    budget = limit ** 2

    def at_10hz(resistance_factor, capacitance_factor, upstream):
        passing = (1 + ratio ** 2) / (1 + (resistance_factor * capacitance_factor * ratio) ** 2)
        return (resistor * resistance_factor + upstream) * passing + beside

    def factor(noise_of):
        if noise_of(1.0) <= budget:
            return 1.0
        if noise_of(1e6) > budget:
            return math.inf
        low, high = 1.0, 1e6
        while high / low > 1.0001:
            middle = math.sqrt(low * high)
            low, high = (low, middle) if noise_of(middle) <= budget else (middle, high)
        return high

    # The pole belongs to the corrected R, which the deck puts across the filter
    capacitance = 1 / (2 * math.pi * run["resistance_mohm"] * 1e6 * corner)
    devices = sum(power.values()) - resistor
    fold_and_reference = ["trim_fold", "array_reference"]
    rest = devices - sum(flicker[group] for group in fold_and_reference)
    return {
        "corner_hz": corner, "pole_error": error, "ahead_pa": math.sqrt(ahead), "beside_pa": math.sqrt(beside),
        "capacitance_factor": factor(lambda k: at_10hz(1.0, k, ahead)),
        "capacitance_factor_silent": factor(lambda k: at_10hz(1.0, k, 0.0)),
        "resistance_factor": factor(lambda k: at_10hz(k, 1.0, ahead)),
        "capacitance_pf": capacitance * 1e12, "tau_ms": run["resistance_mohm"] * 1e6 * capacitance * 1e3,
        "devices_pa": math.sqrt(devices), "flicker_share": sum(flicker.values()) / devices,
        "fold_and_reference_share": sum(power[group] for group in fold_and_reference) / devices,
        "area_factor": sum(flicker[group] for group in fold_and_reference) / (budget - rest) if budget > rest else math.inf,
    }


def pa(value):
    return f"{value:.3g}" if value >= 0.01 else "< 0.01"


def share(value, total):
    percent = 100 * value ** 2 / total ** 2
    return f"{percent:.1f}%" if percent >= 0.1 else "< 0.1%"


def fraction(part, whole):
    return "" if whole == 0 else f"{100 * part ** 2 / whole ** 2:.0f}%"


def row_cells(run, keys, totals):
    """Noise, share, flicker part at 10 Hz, then noise and share at 1 kHz, of some groups together."""
    cells = []
    for name in FREQUENCIES:
        groups = run["frequencies"][name]["groups"]
        value = math.sqrt(sum(groups[key]["pa"] ** 2 for key in keys))
        cells += [pa(value), share(value, totals[name])]
        if name == "10hz":
            cells.append(fraction(math.sqrt(sum(groups[key]["flicker_pa"] ** 2 for key in keys)), value))
    return cells


def block_table(run):
    lines = ["| Block | Part | 10 Hz (pA/rtHz) | Share | Flicker part | 1 kHz (pA/rtHz) | Share |", "|---|---|---|---|---|---|---|"]
    totals = {name: run["frequencies"][name]["total_pa"] for name in FREQUENCIES}
    for block, parts in BLOCKS:
        lines.append(f"| {block} | all | {' | '.join(row_cells(run, [key for key, _ in parts], totals))} |")
        for key, title in parts:
            lines.append(f"| | {title} | {' | '.join(row_cells(run, [key], totals))} |")
    flicker = math.sqrt(sum(entry["flicker_pa"] ** 2 for entry in run["frequencies"]["10hz"]["groups"].values()))
    lines.append(f"| total | | {pa(totals['10hz'])} | 100% | {fraction(flicker, totals['10hz'])} | {pa(totals['1khz'])} | 100% |")
    return lines


def device_name(path):
    """xdut.xtrim.xp1.msky130_fd_pr__pfet_01v8 reads as xtrim.xp1."""
    return ".".join(part for part in path.split(".")[1:] if not part.startswith("msky130"))


def netlists_sentence(extracted):
    """Which leaves the configured run simulated extracted, and which on their schematics."""
    schematic = [leaf for leaf in cells.LEAVES if leaf not in extracted]
    if not extracted:
        return "Every leaf is simulated from its schematic."
    if not schematic:
        return f"Every leaf is extracted ({', '.join(extracted)})."
    return f"The leaves {', '.join(extracted)} are extracted, and {', '.join(schematic)} simulated from the schematic."


def report(runs, command, folders, limits):
    """The record in Markdown, its first line naming its generator."""
    limit = limits["10hz"]
    typical = runs["tt"][""]
    schematic = runs["tt"]["_schematic"]
    fix = remedy(typical, limit)
    ten = typical["frequencies"]["10hz"]
    groups = ten["groups"]
    kind = typical["kind"]
    lines = [
        "Generated by benches/noise_split.py (`make noise-split`) from the split.json of the noise_split testbench. Do not edit.",
        "",
        "# Output noise by block",
        "",
        "At code 255 the 255 active sources of the array take their gate voltage from GLINE, which is the reference's "
        "gate line GREF after the gate filter. Noise on GREF from the trim mirror, its fold and the 32 reference cells, and the "
        "filter resistor's own noise, therefore reach OUT through the filter's pole, while the active sources, their cascodes "
        "and switches and the bias cascode add theirs after it. The tables give each block's share of the output noise "
        "current at code 255 with OUT held at 0.9 V.",
        "",
        "## How the split is made",
        "",
        "The noise_split testbench runs ngspice's .noise with a summary point (its pts_per_summary argument), which keeps "
        "every noise generator of every device as a vector, at exactly 10 Hz and 1 kHz. Each device's contribution is "
        "summed in power into its block by its instance name. The drawn array is extracted and its devices are numbered "
        "anew, so there a device is sorted by its gate net instead (GLINE for an active source, GREF for a reference "
        "source, VCAS for a cascode, a switch line for a switch). The other drawn leaves are extracted too, and their "
        "devices are sorted by the leaf's instance. The same run repeats the split with every leaf on its schematic and "
        "the array's estimated wiring, which is sorted by name.",
        "",
        "The filter resistors' res_xhigh_po bodies are silent in .noise, so each resistor's 4kT/R is added through its own "
        "transfer to OUT, which a 1 TOhm probe resistor across it gives in the same .noise run, with R from a DC run at "
        "the corner and the kit's temperature coefficient applied, as in the noise testbench. The transfer of a 1 A AC "
        "current across the whole filter gives the filter's pole. A run fails when the devices do not add up to the .noise total within 1%, when the blocks "
        "with the resistor's term miss the noise testbench's total within 3%, or when any contribution is negative or not "
        "finite. The kit's models leave out the resistor's temperature coefficient, so the deck places a noiseless "
        "conductance across each resistor that brings it to its corrected R, and the filter's pole in these runs belongs "
        "to that R.",
    ]
    lines += [
        "",
        f"The figures come from `{command}`, run folder `{', '.join(str(folder) for folder in folders)}`, at trim code "
        f"{typical['trim_code']:.0f}. {netlists_sentence(typical['extracted'])}",
        "",
        f"## Noise at tt, {kind} array",
        "",
        *block_table(typical),
        "",
        "Share is the share of the output noise power at that frequency, and the flicker part is the share of a part's "
        "power at 10 Hz that its devices' 1/f generators give.",
        "",
        "## Totals",
        "",
        "| Corner | Array | 10 Hz (pA/rtHz) | 1 kHz (pA/rtHz) | Filter resistor at 10 Hz (pA/rtHz) | Devices at 10 Hz (pA/rtHz) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, run in runs.items():
        for tag in ("", "_schematic"):
            figures = run[tag]["frequencies"]
            lines.append(f"| {corner} | {run[tag]['kind']} | {pa(figures['10hz']['total_pa'])} | {pa(figures['1khz']['total_pa'])} "
                         f"| {pa(figures['10hz']['groups']['filter_body']['pa'])} | {pa(figures['10hz']['devices_pa'])} |")
    met = {name: [run[tag]["frequencies"][name]["total_pa"] <= limits[name] for run in runs.values() for tag in run] for name in FREQUENCIES}
    verdict = {name: "met in every run above" if all(met[name]) else "missed in every run above" if not any(met[name])
               else "missed in some runs above" for name in FREQUENCIES}
    lines += [
        "",
        f"The specification's stretch row allows at most {limits['10hz']:g} pA/rtHz at 10 Hz, which is {verdict['10hz']}, "
        f"and its binding row at most {limits['1khz']:g} pA/rtHz at 1 kHz, which is {verdict['1khz']}. The "
        "devices column is the .noise total without the resistor's term.",
    ]
    if schematic["frequencies"]["10hz"]["total_pa"] > typical["frequencies"]["10hz"]["total_pa"]:
        lines[-1] += (" The schematic array reads higher at 10 Hz because its estimated wiring puts less capacitance on "
                      "the gate line than the drawn array has.")
    lines += [
        "",
        "## Largest devices at 10 Hz",
        "",
        "| Device (schematic array) | Part | pA/rtHz |",
        "|---|---|---|",
    ]
    titles = {key: title for _, parts in BLOCKS for key, title in parts}
    for path, group, value in schematic["frequencies"]["10hz"]["top"][:4]:
        lines.append(f"| {device_name(path)} | {titles[group]} | {pa(value)} |")
    lines += [
        "",
        f"## Meeting {limit:g} pA/rtHz at 10 Hz",
        "",
        f"At tt the filter resistor gives {pa(groups['filter_body']['pa'])} of the {pa(ten['total_pa'])} pA/rtHz at 10 Hz "
        f"({share(groups['filter_body']['pa'], ten['total_pa'])} of the power), so no change of device area alone can meet "
        f"the row. The resistor's term and the noise of the trim mirror, its fold and the reference cells "
        f"({pa(fix['ahead_pa'])} pA/rtHz without the resistor) reach OUT through the filter's pole, which lies at "
        f"{fix['corner_hz']:.2g} Hz. The pole is a single pole fitted to the resistor's transfer at 1 and 10 Hz, and it "
        f"predicts the transfer at 1 kHz within {max(abs(100 * fix['pole_error']), 0.1):.1f}%. Only the active sources, the "
        f"cascodes, the switches and the bias cascode ({pa(fix['beside_pa'])} pA/rtHz) bypass it.",
        "",
        f"To meet the row, you must move the pole down. With R unchanged the gate line's capacitance must grow "
        f"{fix['capacitance_factor']:.1f} times, from about {fix['capacitance_pf']:.0f} pF to "
        f"{fix['capacitance_factor'] * fix['capacitance_pf']:.0f} pF, which is about "
        f"{(fix['capacitance_factor'] - 1) * fix['capacitance_pf'] / MIM_FF_PER_UM2 / 1e3:.2f} mm² more cap_mim_m3_1 at "
        f"{MIM_FF_PER_UM2:g} fF/µm². The lower pole quiets the fold and the reference cells too. Were they and the trim "
        f"mirror silent, the factor would still be {fix['capacitance_factor_silent']:.1f}, so their area is not the lever. "
        f"With C unchanged, R would have to grow {fix['resistance_factor']:.0f} times, because the resistor's term above "
        "the pole falls only as 1/sqrt(R). Note that the gate line's time constant grows with the capacitance, from "
        f"{fix['tau_ms']:.0f} ms to {fix['capacitance_factor'] * fix['tau_ms']:.0f} ms. The production trim's waits "
        "without FAST must grow with it. With FAST the gate line follows GREF in about 10 us, which would grow by the "
        "same factor and still lie far inside the 1 ms that FAST is held.",
        "",
        f"The devices alone give {pa(fix['devices_pa'])} pA/rtHz at 10 Hz, {100 * fix['flicker_share']:.0f}% of their "
        "power flicker noise, which falls as 1/(W L) at a fixed W/L. The fold mirror and the reference cells give "
        f"{100 * fix['fold_and_reference_share']:.0f}% of that power. With a silent resistor, the devices would meet the row if the "
        f"fold mirror and the reference cells grew their gate area {fix['area_factor']:.1f} times. The active sources' "
        f"{pa(groups['array_active']['pa'])} pA/rtHz bypass the filter and take "
        f"{share(groups['array_active']['pa'], limit)} of the row's power under any filter.",
    ]
    factors = {corner: remedy(run[""], limit) for corner, run in runs.items()}
    for corner, other in factors.items():
        if corner == "tt":
            continue
        lines += [
            "",
            f"At {corner} the filter resistor gives {pa(runs[corner]['']['frequencies']['10hz']['groups']['filter_body']['pa'])} "
            f"pA/rtHz at 10 Hz and the pole lies at {other['corner_hz']:.2g} Hz, so the capacitance must grow "
            f"{other['capacitance_factor']:.1f} times there, to about {other['capacitance_factor'] * other['capacitance_pf']:.0f} pF "
            "at that corner's capacitance.",
        ]
    if len(factors) > 1:
        worst = max(factors, key=lambda corner: factors[corner]["capacitance_factor"])
        lines[-1] += (f" A filter that meets the row at every corner run here must take the factor of {worst}, "
                      f"{factors[worst]['capacitance_factor']:.1f}.")
    return "\n".join(lines) + "\n"


def write_record(folders, output, command):
    print(f"noise_split: writing {output} from {', '.join(folders)}", flush=True)
    runs = read_runs(folders)
    rows = read_limits(LIMITS, list(ROWS.values()))
    limits = {name: rows[row]["max"] for name, row in ROWS.items()}
    pathlib.Path(output).write_text(report(runs, command, folders, limits))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Output noise split by block: the testbench, or with --record its record")
    parser.add_argument("--record", nargs=2, metavar=("OUTPUT", "COMMAND"), help="write the record of the runs to OUTPUT")
    parser.add_argument("folders", nargs="*", help="signoff sim run folders, with --record")
    arguments = parser.parse_args()
    try:
        if arguments.record:
            if not arguments.folders:
                parser.error("--record needs a run folder")
            write_record(arguments.folders, *arguments.record)
        else:
            main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"noise_split: {error}", file=sys.stderr)
        sys.exit(1)
