"""Structure of the built and typed netlists"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["mirror_trim", "trim_unit", "gate_filter", "bias_cascode", "dac_unit", "switch_driver"]
KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\b")


def logical_lines(path):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line)}


def built(cell):
    path = ROOT / "build" / "cells" / f"{cell}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run 'make netlists' first")
    return path


@pytest.mark.parametrize("cell", CELLS)
def test_devices_within_model_range(cell):
    print(f"{cell}: every MOS within L 20.2 um, with junction areas")
    devices = [line for line in logical_lines(built(cell)) if KIT_MOS.search(line)]
    assert devices or cell == "gate_filter", f"{cell} has no MOS"
    for line in devices:
        values = parameters(line)
        assert float(values["l"]) <= 20.2, line
        for key in ("ad", "as", "pd", "ps"):
            assert float(values[key]) > 0, f"{key} missing in {line}"


def test_no_multiplier_on_own_subcircuits():
    print("no m= on an instance of the project's own subcircuits")
    own = {cell.lower() for cell in CELLS} | {"dac_array", "meanta"}
    for path in [ROOT / "spice" / "dac_array.spice", ROOT / "spice" / "meanta.spice"] + [built(cell) for cell in CELLS]:
        for line in logical_lines(path):
            words = line.split()
            if words[0][0].lower() == "x" and any(word.lower() in own for word in words[1:]):
                assert not re.search(r"(?i)\bm\s*=", line), f"{path.name}: {line}"


def test_array_groups_follow_their_bits():
    print("bit k drives exactly 2^k cells, each on D<k> and DB<k>")
    lines = logical_lines(ROOT / "spice" / "dac_array.spice")
    cells = [line.split() for line in lines if line.lower().startswith("x")]
    for bit in range(8):
        group = [words for words in cells if words[0].startswith(f"xb{bit}_")]
        assert len(group) == 2 ** bit
        assert all(words[3] == f"D{bit}" and words[4] == f"DB{bit}" for words in group)
    reference = [words for words in cells if words[0].startswith("xref_")]
    assert len(reference) == 32 and all(words[1] == "GREF" and words[5] == "GREF" for words in reference)


def test_top_drives_each_bit_from_its_own_pin():
    print("CODE<k> reaches the driver of bit k")
    lines = logical_lines(ROOT / "spice" / "meanta.spice")
    drivers = {words[0]: words[1:4] for words in map(str.split, lines) if words[0].startswith("xdrv")}
    assert drivers == {f"xdrv{bit}": [f"CODE{bit}", f"d{bit}", f"db{bit}"] for bit in range(8)}


def test_mirror_units_written_one_by_one():
    print("each branch of N trim units becomes N single units on the same nets, the rest unchanged")
    sys.path.insert(0, str(ROOT / "spice"))
    import mirror_trim_units

    text = ".subckt mirror_trim IREF VSS\nXMI IREF IREF VSS VSS trim_unit units=3\nXSN a b c VSS sky130_fd_pr__nfet_01v8 mult=54\n.ends\n"
    written = mirror_trim_units.units(text).splitlines()
    assert written[2:5] == [f"XMI_{index} IREF IREF VSS VSS trim_unit units=1" for index in range(3)]
    assert "XSN a b c VSS sky130_fd_pr__nfet_01v8 mult=54" in written
    with pytest.raises(SystemExit):
        mirror_trim_units.units(".subckt mirror_trim IREF VSS\n.ends\n")


def test_built_mirror_units_count():
    print("the drawn mirror's netlist holds 167 single trim units")
    path = ROOT / "build" / "cells" / "mirror_trim_units.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: run 'make netlists' first")
    units = [line for line in logical_lines(path) if line[0] in "xX" and line.split()[-2:] == ["trim_unit", "units=1"]]
    assert len(units) == 167
