#!/usr/bin/env python3
"""Meanta crossings report"""

import argparse
import dataclasses
import hashlib
import itertools
import pathlib
import re
import sys
import tomllib

ELAPSED = re.compile(r"^elapsed (?P<seconds>\d+) s, exit (?P<status>\d+)$")
ROW = re.compile(r"^row (?P<name>\w+), (?P<status>[^:]+): (?P<detail>.*)$")
MEASURED = re.compile(r"^(?P<value>\S+)(?: (?P<unit>[^\s(]+))? \((?P<limit>[^)]+)\) at (?P<case>.+)$")
VERDICT = re.compile(r"^Not a sign-off\. .+; runs in \S+$")
PAIR = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")

ROOT = pathlib.Path(__file__).resolve().parents[1]
HEADROOM = [
    ("vds2_margin_mv", "M2, MSB cell"),
    ("vds4_margin_mv", "M4, MSB cell"),
    ("ref_vds2_margin_mv", "M2, reference cell"),
    ("ref_vds4_margin_mv", "M4, reference cell"),
    ("vds2_margin_0v9_mv", "M2, MSB cell, OUT 0.9 V"),
    ("vds4_margin_0v9_mv", "M4, MSB cell, OUT 0.9 V"),
    ("vcas_v", "vcas (V)"),
]


@dataclasses.dataclass
class Row:
    name: str
    case: str
    status: str
    value: str = ""
    unit: str = ""
    limit: str = ""

    @property
    def met(self):
        return self.status.startswith("met ")


@dataclasses.dataclass
class Run:
    bench: str
    corner: str
    command: str = ""
    seconds: int | None = None
    status: int | None = None
    netlists: dict = dataclasses.field(default_factory=dict)
    figures: dict = dataclasses.field(default_factory=dict)
    errors: list = dataclasses.field(default_factory=list)
    rows: list = dataclasses.field(default_factory=list)
    faults: list = dataclasses.field(default_factory=list)

    def problems(self, stretch=()):
        """Everything that fails the run: its faults, a bench that printed an error, an exit code and a missed row that gates."""
        missed = [f"row {row.name} {row.status}" for row in self.rows if not row.met and row.name not in stretch]
        exit_code = [f"exit {self.status}"] if self.status else []
        return self.faults + self.errors + missed + exit_code

    def simulated(self):
        """The cells simulated from their schematics and from an extracted layout, by the netlists that signoff wrote."""
        schematic = sorted(name.split(".")[0] for name in self.netlists if name.endswith(".schematic.spice"))
        extracted = sorted(name.split(".")[0] for name in self.netlists if not name.endswith(".schematic.spice"))
        return "; ".join(f"{kind} {', '.join(cells)}" for kind, cells in (("schematic", schematic), ("extracted", extracted)) if cells)


def read_run(log, bench, corner):
    """One run's record from its log: the command, signoff's printed figures and rows, and the time taken."""
    run = Run(bench, corner)
    if not log.is_file():
        run.faults.append(f"no log at {log}")
        return run
    benches = []
    for line in log.read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith("$ signoff sim "):
            run.command = line[2:]
            words = run.command.split()
            benches = list(itertools.takewhile(lambda word: not word.startswith("-"), words[3:]))
            named = words[words.index("--corner") + 1] if "--corner" in words[:-1] else None
            if named != corner:
                run.faults.append(f"the command runs corner {named}, not {corner}")
        elif match := ELAPSED.match(line):
            run.seconds, run.status = int(match["seconds"]), int(match["status"])
        elif match := ROW.match(line):
            run.rows.append(read_row(match, run))
        elif VERDICT.match(line):
            pass
        elif head := next((name for name in benches if line.startswith(f"{name} {corner}")), None):
            case, _, body = line[len(head) + 1:].partition(": ")
            pairs = [PAIR.match(item) for item in body.split(", ")]
            if all(pairs):
                run.figures[case] = {pair["name"]: pair["value"] for pair in pairs}
            else:
                run.errors.append(f"{head} {case}: {body}")
        else:
            run.faults.append(f"unread line: {line.strip()}")
    if not run.command:
        run.faults.append("the log names no command")
    if run.status is None:
        run.faults.append("the run did not finish")

    # Fingerprint the netlists that the run simulated
    for netlist in sorted((log.with_suffix("") / "netlists").glob("*.spice")):
        run.netlists[netlist.name] = hashlib.sha1(netlist.read_bytes()).hexdigest()[:8]
    if not run.netlists and run.status is not None:
        run.faults.append("signoff recorded no netlists for the run")
    return run


def changed_netlists(runs):
    """The netlists that differ between runs, each with the runs that simulated each version."""
    versions = {}
    for run in runs:
        for name, digest in run.netlists.items():
            versions.setdefault(name, {}).setdefault(digest, []).append(f"{run.bench}/{run.corner}")
    return {name: found for name, found in versions.items() if len(found) > 1}


def limit_text(row):
    """A row's limits in the words that signoff prints them, for a row that printed none."""
    bounds = [f"at least {row['min']:g}"] if "min" in row else []
    bounds += [f"at most {row['max']:g}"] if "max" in row else []
    return ", ".join(bounds)


def read_row(match, run):
    """A printed row: its value, unit, limit and case where measured, else the reason why not."""
    if match["status"] == "not measured":
        return Row(match["name"], run.corner, f"not measured: {match['detail']}")
    measured = MEASURED.match(match["detail"])
    if not measured or not re.match(r"(met|missed) ", match["status"]):
        run.faults.append(f"unread row: {match.group(0)}")
        return Row(match["name"], run.corner, "unread")
    return Row(match["name"], measured["case"], match["status"], measured["value"], measured["unit"] or "", measured["limit"])


def configuration(path):
    """Corners and rows of a configuration and of everything it includes, each corner with the file that holds it."""
    text = tomllib.loads((ROOT / path).read_text())
    corners, rows = [], {}
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = configuration(name)
        corners += more_corners
        rows.update(more_rows)
    corners += [dict(corner, file=path) for corner in text.get("corner", [])]
    rows.update({row["name"]: row for row in text.get("spec", [])})
    return corners, rows


def reach(crossing, configured):
    """The configured corners that reach a crossing by a row's at, written as 'CORNER with at = {...}'."""
    found = []
    for corner in configured:
        same = all(corner.get(key, "typical") == crossing.get(key, "typical") for key in ("process", "res", "cap"))
        if not same:
            continue
        moved = [f"{key} = {crossing[key]:g}" for key in ("vdd", "temp") if crossing[key] != corner[key]]
        found.append(f"{corner['name']} with at = {{{', '.join(moved)}}}" if moved else corner["name"])
    return found


def describe(corner):
    passives = f"{corner.get('res', 'typical')} R, {corner.get('cap', 'typical')} C"
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C | {passives} |"


def cell(text):
    return text.replace("|", "\\|")


def document(runs, crossings, configured, rows):
    stretch = {name for name, row in rows.items() if row.get("stretch")}
    lines = [
        "<!-- Generated by crossings/report.py from the logs of make crossings; do not edit -->",
        "# Meanta at the corner crossings",
        "",
        "Each block's shortest testbench is run once at every corner crossing that the supply and temperature ranges allow, "
        "outside CI, with `make crossings`. The crossings are corners of crossings/meanta.toml, which includes the sign-off "
        "configuration, so the cells, testbenches and limits are those of the sign-off. Every value, limit and result below is "
        "copied from the lines that `signoff sim` printed, which each run's log keeps. The netlists of a run are those that "
        "signoff wrote for it, from a schematic or from an extracted layout.",
        "",
        "| Crossing | Process | VDD | Temperature | Passives | Reached from a configured corner by |",
        "|---|---|---|---|---|---|",
    ]
    for corner in crossings:
        lines.append(f"{describe(corner)} {', '.join(f'`{text}`' for text in reach(corner, configured)) or 'none'} |")

    # Rows at every crossing
    lines += ["", "## Rows", "", "A stretch row gates nothing.", "",
              "| Row | Crossing | Value | Limit | Result | Netlists | Command |", "|---|---|---|---|---|---|---|"]
    judged = [(row, run) for run in runs if run.corner in {corner["name"] for corner in crossings} for row in run.rows]
    for name in dict.fromkeys(row.name for row, _ in judged):
        label = f"{name} (stretch)" if name in stretch else name
        for row, run in (pair for pair in judged if pair[0].name == name):
            value = f"{row.value} {row.unit}".strip() or "none"
            limit = row.limit or limit_text(rows.get(name, {}))
            lines.append(f"| {label} | {cell(row.case)} | {value} | {cell(limit)} | {cell(row.status)} | {run.simulated() or 'none'} | `{run.command}` |")

    # Margins of the array
    lines += ["", "## Headroom", "",
              "V_DS - V_DSAT in mV, and the cascode gate vcas, at code 255 with OUT at 0.55 V unless stated, from the headroom "
              "testbench on the schematic. For M2 it is the top segment of the series stack.", "",
              "| Corner | " + " | ".join(label for _, label in HEADROOM) + " |", "|---" * (len(HEADROOM) + 1) + "|"]
    for run in (run for run in runs if run.bench == "headroom"):
        figures = run.figures.get(run.corner, {})
        lines.append(f"| {run.corner} | " + " | ".join(figures.get(name, "none") for name, _ in HEADROOM) + " |")

    # Every run
    lines += ["", "## Runs", "", "| Testbench | Corner | Netlists | Time | Result |", "|---|---|---|---|---|"]
    for run in runs:
        seconds = f"{run.seconds} s" if run.seconds is not None else "none"
        problems = run.problems(stretch)
        result = "; ".join(problems) if problems else "passed"
        lines.append(f"| {run.bench} | {run.corner} | {run.simulated() or 'none'} | {seconds} | {cell(result)} |")

    # Netlists that changed while the runs went on
    changed = changed_netlists(runs)
    if changed:
        lines += ["", "## Netlists that changed between runs", "",
                  "These runs did not simulate one design, so their figures do not compare.", "",
                  "| Netlist | Version | Runs |", "|---|---|---|"]
        for name, versions in changed.items():
            for digest, names in versions.items():
                lines.append(f"| {name} | {digest} | {', '.join(names)} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="crossings/meanta.toml")
    parser.add_argument("--runs", required=True, help="each BENCH/CORNER, with spaces between them")
    parser.add_argument("folder", type=pathlib.Path)
    parser.add_argument("document", type=pathlib.Path)
    options = parser.parse_args()

    # Read the corners and rows
    corners, rows = configuration(options.config)
    crossings = [corner for corner in corners if corner["file"] == options.config]
    configured = [corner for corner in corners if corner["file"] != options.config]

    # Read every run's log
    runs = []
    for item in options.runs.split():
        bench, _, corner = item.partition("/")
        print(f"crossings: reading {bench} at {corner}", flush=True)
        runs.append(read_run(options.folder / bench / f"{corner}.log", bench, corner))

    options.document.write_text(document(runs, crossings, configured, rows))
    stretch = {name for name, row in rows.items() if row.get("stretch")}
    failed = [run for run in runs if run.problems(stretch)]
    changed = changed_netlists(runs)
    print(f"crossings: wrote {options.document}, {len(failed)} of {len(runs)} runs failed, "
          f"{len(changed)} netlists changed between runs", flush=True)
    return 1 if failed or changed else 0


if __name__ == "__main__":
    sys.exit(main())
