"""MIM edge check (capm.10) on drawn cases"""

import os
import pathlib
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "capm_check.py"
CASES = ROOT / "tests" / "cases" / "capm"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)
CHECKED = ["nwell", "diff", "tap", "poly", "li1", "met1"]
LAYERS = {
    "capm": (89, 44), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "li1": (67, 20), "met1": (68, 20), "met3": (70, 20), "met4": (71, 20),
}


def write_gds(case, folder):
    """Draw a case's boxes in a top cell of the case's name."""
    spec = tomllib.loads(case.read_text())
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case.stem)
    for name, boxes in spec.items():
        if name == "fails":
            continue
        layer = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(layer).insert(db.DBox(*box))
    path = folder / f"{case.stem}.gds"
    layout.write(str(path))
    return path, spec["fails"]


def run(*paths):
    result = subprocess.run([PYTHON, str(CHECK), *map(str, paths)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def counts(stdout, path):
    """Read one file's count of each layer from the check's printout."""
    for line in stdout.splitlines():
        if line.startswith(f"capm10: {path} "):
            listed = line.split(": ", 2)[2].split(", ")
            return {item.split()[0]: int(item.split()[1]) for item in listed if item.split()[0] in CHECKED}
    raise AssertionError(f"no line for {path}")


@pytest.mark.parametrize("case", sorted(CASES.glob("*.toml")), ids=lambda case: case.stem)
def test_case(case, tmp_path):
    gds, fails = write_gds(case, tmp_path)
    print(f"case {case.stem}: expected to fail on {fails or 'nothing'}")
    result = run(gds)
    found = counts(result.stdout, gds)
    assert {layer for layer, count in found.items() if count} == set(fails)
    assert (result.returncode != 0) == bool(fails)


def test_straddle_fails_beside_a_clean_file(tmp_path):
    print("a clean file first, then the straddle: the run must still fail")
    clean, _ = write_gds(CASES / "field.toml", tmp_path)
    bad, _ = write_gds(CASES / "poly_li1_straddle.toml", tmp_path)
    result = run(clean, bad)
    assert result.returncode != 0
    assert sum(counts(result.stdout, clean).values()) == 0 and sum(counts(result.stdout, bad).values()) > 0


def test_no_capm_passes_and_says_so(tmp_path):
    print("a cell with poly and no capm")
    layout = db.Layout()
    top = layout.create_cell("plain")
    top.shapes(layout.layer(66, 20)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "plain.gds"
    layout.write(str(path))
    result = run(path)
    assert result.returncode == 0 and f"capm10: {path} (plain): no capm, pass" in result.stdout


def test_unusable_files_fail(tmp_path):
    print("a missing file, a file that is not GDS and a GDS without a top cell")
    garbage = tmp_path / "garbage.gds"
    garbage.write_text("not a layout\n")
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    for path in (tmp_path / "missing.gds", garbage, empty):
        result = run(path)
        assert result.returncode != 0 and f"capm10: {path}: " in result.stdout and "FAIL" in result.stdout
    assert run().returncode != 0
