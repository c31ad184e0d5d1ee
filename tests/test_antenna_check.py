"""Antenna check on drawn cases"""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "antenna.sh"
CASES = ROOT / "tests" / "cases" / "antenna" / "gate_lines.tcl"
MAGICRC = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw the three gate cells once, in a folder of their own."""
    folder = tmp_path_factory.mktemp("antenna_cases")
    print(f"drawing the antenna cases in {folder}")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(CASES)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert "antenna cases: drawn" in result.stdout, result.stdout[-2000:]
    for cell in ("antenna_long_line", "antenna_diode", "antenna_short_line"):
        assert (folder / f"{cell}.mag").is_file()
    return folder


def check(folder, cell, *extra):
    result = subprocess.run(["sh", str(CHECK), str(folder / "out"), cell, str(folder), *map(str, extra)],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_long_line_on_a_minimum_gate_fails(drawn):
    print("100 um of metal1 on a W 0.42 L 0.15 gate")
    result = check(drawn, "antenna_long_line")
    count = re.search(r"^antenna: antenna_long_line count (\d+)$", result.stdout, re.M)
    assert result.returncode != 0 and count and int(count.group(1)) > 0
    assert "Antenna error at plane metal1" in result.stdout


@pytest.mark.parametrize("cell", ["antenna_diode", "antenna_short_line"])
def test_protected_or_short_line_passes(drawn, cell):
    print(f"{cell}: the same gate with the kit's diode on its line, or with 5 um of line")
    result = check(drawn, cell)
    assert result.returncode == 0 and f"antenna: {cell} count 0" in result.stdout


def test_cell_that_cannot_be_read_fails(drawn, tmp_path):
    print("a cell that is not there, and a cell whose device cells are missing")
    assert check(drawn, "antenna_missing").returncode != 0
    (tmp_path / "antenna_long_line.mag").write_text((drawn / "antenna_long_line.mag").read_text())
    result = check(tmp_path, "antenna_long_line")
    assert result.returncode != 0 and "failed to read" in result.stdout
