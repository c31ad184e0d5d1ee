"""Shared parts of the datasheet plots"""

import argparse
import pathlib
import re
import sys
import tomllib
import warnings

try:
    import matplotlib

    matplotlib.use("Agg")

    import matplotlib.pyplot as plt
    import numpy as np
    from PIL import Image, PngImagePlugin
except ImportError as missing:
    raise SystemExit(f"plot: can't import {missing.name}; install the packages in requirements.txt") from None

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/meanta.limits.toml"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
LARGEST_BYTES = 60_000
COLORS = 64
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

sys.path.insert(0, str(ROOT))


class PlotError(Exception):
    pass


def spice_number(text):
    """A SPICE value such as 0.8u or 1.2meg."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def row(name, *keys):
    """Entries of one [[spec]] row of the locked limits."""
    try:
        with LIMITS.open("rb") as file:
            rows = [entry for entry in tomllib.load(file).get("spec", []) if entry.get("name") == name]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{LIMITS} can't be read: {error}") from None
    if len(rows) != 1:
        raise PlotError(f"{LIMITS} holds {len(rows)} rows named {name}")
    missing = [key for key in keys if key not in rows[0]]
    if missing:
        raise PlotError(f"row {name} of {LIMITS} has no {', '.join(missing)}")
    return [rows[0][key] for key in keys]


def bench_folders(run, bench):
    """The run folders of one bench, one for each corner, sample or parameter set."""
    parent = pathlib.Path(run) / "spec" / bench
    folders = sorted(path for path in parent.glob("*") if path.is_dir()) if parent.is_dir() else []
    if not folders:
        raise PlotError(f"{parent} holds no run of the {bench} bench")
    return folders


def only_folder(run, bench):
    folders = bench_folders(run, bench)
    if len(folders) != 1:
        names = ", ".join(folder.name for folder in folders)
        raise PlotError(f"expected one run of the {bench} bench in {run}, found {names}")
    return folders[0]


def read_text(path):
    if not pathlib.Path(path).is_file():
        raise PlotError(f"{path} is missing or not a file")
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"{path} can't be read: {error}") from None


def table(path, columns, rows=None):
    """The first columns of an ngspice wrdata file, every value finite."""
    if not pathlib.Path(path).is_file():
        raise PlotError(f"{path} is missing or not a file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path} can't be read: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < columns:
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, expected {columns} columns")
    if rows is not None and data.shape[0] != rows:
        raise PlotError(f"{path} holds {data.shape[0]} rows, expected {rows}")
    data = data[:, :columns]
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds a value that is not finite")
    return data


def printed(folder, name):
    """The last value that a run printed as 'name = number', in a deck's or a command's log."""
    logs = [pathlib.Path(folder) / log for log in ("run.log", "command.log")]
    log = next((path for path in logs if path.is_file()), None)
    if log is None:
        raise PlotError(f"{folder} holds neither run.log nor command.log")
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(log), flags=re.MULTILINE)
    if not values:
        raise PlotError(f"{log} prints no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise PlotError(f"{log} prints {name} = {values[-1]}, which is not a number") from None


def parameter(deck, name):
    """The value of a .param in a run's deck or header; the last definition wins, as in ngspice."""
    values = re.findall(rf"^\.param\b.*?\b{re.escape(name)}\s*=\s*([^\s{{}}]+)", read_text(deck), flags=re.MULTILINE | re.IGNORECASE)
    if not values:
        raise PlotError(f"{deck} sets no {name}")
    return spice_number(values[-1])


def conditions(folder):
    """Corner, supply and temperature of a run, from its deck or its header, as 'tt, 1.8 V, 27 C'."""
    for name in ("run.sp", "header.spice"):
        path = pathlib.Path(folder) / name
        if not path.is_file():
            continue
        text = read_text(path)
        corner = re.match(r"\*\s*(?:run at\s+)?([A-Za-z0-9_]+)", text)
        temps = re.findall(r"^\.temp\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
        if not corner or not temps:
            raise PlotError(f"{path} names no corner or sets no .temp")
        return f"{corner.group(1)}, {parameter(path, 'vdd'):g} V, {spice_number(temps[-1]):g} C"
    raise PlotError(f"{folder} holds neither run.sp nor header.spice")


def array_netlist(cells):
    """'extracted' or 'schematic': which netlist of the current array a run's cells file holds."""
    text = read_text(cells)
    match = re.search(r"^\*\s*dac_array,\s*(.*)\n\.subckt dac_array\b", text, flags=re.MULTILINE | re.IGNORECASE)
    if match and "extracted" in match.group(1).lower():
        return "extracted"
    if re.search(r"^\.subckt dac_array\b", text, flags=re.MULTILINE | re.IGNORECASE):
        return "schematic"
    raise PlotError(f"{cells} holds no dac_array")


def netlist_label(cells):
    """What a run's cells file simulates: 'extracted leaves' when every drawn leaf but the trim mirror is extracted
    there, 'schematics' when none is, and the extracted ones by name otherwise."""
    text = read_text(cells)
    extracted = re.findall(r"^\*\s*(\w+),\s*extracted\b", text, flags=re.MULTILINE | re.IGNORECASE)
    if not extracted:
        array_netlist(cells)
        return "schematics"
    if set(extracted) == {"dac_array", "gate_filter", "bias_cascode", "switch_driver"}:
        return "extracted leaves"
    return "extracted " + ", ".join(sorted(extracted))


def figure(title, rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    fig.suptitle(title, fontsize=10)
    for axis in axes[:, 0]:
        axis.grid(True, which="major", color="0.85", linewidth=0.6)
        axis.tick_params(labelsize=9)
    return fig, list(axes[:, 0])


def save(fig, png, script, run, command):
    """Write the PNG with the generator and the run named in its metadata, and check its size."""
    png = pathlib.Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout(pad=0.4)
    fig.canvas.draw()
    image = Image.frombuffer("RGBA", fig.canvas.get_width_height(), fig.canvas.buffer_rgba()).convert("RGB")
    title = fig.get_suptitle()
    plt.close(fig)

    # Quantize to a small palette, because antialiased lines otherwise make the file several times larger
    image = image.quantize(colors=COLORS, method=Image.Quantize.MEDIANCUT, dither=Image.Dither.NONE)
    generator = f"doc/{pathlib.Path(script).name}"
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"Generated by {generator} from the run in {run}, made by: {command}")
    info.add_text("Title", title)
    info.add_text("Software", generator)
    info.add_text("Source", command)
    image.save(png, optimize=True, pnginfo=info)
    size = png.stat().st_size
    print(f"{pathlib.Path(script).stem}: wrote {png}, {image.width} x {image.height} px, {size // 1024} kB")
    if size > LARGEST_BYTES:
        png.unlink()
        raise PlotError(f"{png} came out at {size} bytes, over {LARGEST_BYTES}, and was removed")


def main(plot, script):
    """Command line of every plot: SCRIPT RUN_FOLDER OUTPUT_PNG --command 'signoff ...'."""
    stem = pathlib.Path(script).stem
    parser = argparse.ArgumentParser(prog=pathlib.Path(script).name)
    parser.add_argument("run", type=pathlib.Path, help="signoff run folder (its --out)")
    parser.add_argument("png", type=pathlib.Path, help="PNG to write")
    parser.add_argument("--command", required=True, help="the signoff command that made the run, for the PNG's metadata")
    arguments = parser.parse_args()
    print(f"{stem}: reading {arguments.run}", flush=True)
    try:
        if not arguments.run.is_dir():
            raise PlotError(f"{arguments.run} is no run folder")
        plot(arguments.run, arguments.png, arguments.command)
    except (PlotError, OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"{stem}: {error}", file=sys.stderr)
        sys.exit(1)
