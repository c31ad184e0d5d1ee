"""LEF of the hard macro"""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEF = ROOT / "build" / "layout" / "meanta" / "meanta.lef"
CASES = ROOT / "tests" / "cases" / "lef"
METALS = ["met1", "met2", "met3", "met4", "met5"]
INPUTS = ["IREF", "FAST"] + [f"CODE{bit}" for bit in range(8)] + [f"TRIM{bit}" for bit in range(5)]

# An opening in an obstruction must lie within this distance of a pin on that layer (um)
PIN_CLEARANCE = 2.0


def subckt_ports(path, name):
    """Ports of a subcircuit in a SPICE file, continuation lines joined."""
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return fields[2:]
    raise AssertionError(f"{path} holds no .subckt {name}")


def read_lef(text):
    """Size, pins (layer rectangles and antenna statements) and obstructions of a one-macro LEF."""
    size = None
    pins = {}
    obstructions = {}
    pin = None
    in_obs = False
    layer = None
    for line in text.splitlines():
        fields = line.replace(";", " ").split()
        if not fields:
            continue
        keyword = fields[0]
        if keyword == "SIZE":
            size = (float(fields[1]), float(fields[3]))
        elif keyword == "PIN":
            pin = fields[1]
            pins[pin] = {"rects": {}, "antenna": set()}
        elif keyword == "END" and len(fields) > 1 and fields[1] == pin:
            pin = None
        elif keyword == "OBS":
            in_obs = True
        elif keyword == "END" and len(fields) == 1 and in_obs:
            in_obs = False
        elif keyword.startswith("ANTENNA") and pin:
            pins[pin]["antenna"].add(keyword)
        elif keyword == "LAYER":
            layer = fields[1]
        elif keyword == "RECT":
            rect = tuple(float(value) for value in fields[1:5])
            if in_obs:
                obstructions.setdefault(layer, []).append(rect)
            elif pin:
                pins[pin]["rects"].setdefault(layer, []).append(rect)
    if size is None:
        raise AssertionError("the LEF has no SIZE")
    return size, pins, obstructions


def openings(size, rects):
    """Parts of the macro's box that no rectangle covers, as rectangles."""
    xs = sorted({0.0, size[0]} | {x for rect in rects for x in (rect[0], rect[2]) if 0 < x < size[0]})
    found = []
    for left, right in zip(xs, xs[1:]):
        spans = sorted((rect[1], rect[3]) for rect in rects if rect[0] <= left and rect[2] >= right)
        y = 0.0
        for bottom, top in spans:
            if bottom > y + 1e-6:
                found.append((left, y, right, bottom))
            y = max(y, top)
        if y < size[1] - 1e-6:
            found.append((left, y, right, size[1]))
    return found


def covered(opening, rects, clearance):
    """Whether rectangles grown by the clearance cover an opening whole."""
    x0, y0, x1, y1 = opening
    clipped = []
    for rect in rects:
        left, bottom = max(rect[0] - clearance, x0), max(rect[1] - clearance, y0)
        right, top = min(rect[2] + clearance, x1), min(rect[3] + clearance, y1)
        if left < right and bottom < top:
            clipped.append((left - x0, bottom - y0, right - x0, top - y0))
    return not openings((x1 - x0, y1 - y0), clipped)


def problems(text, ports):
    """Every way in which a LEF text fails the macro's delivery rules."""
    size, pins, obstructions = read_lef(text)
    found = []
    for port in ports:
        if port not in pins:
            found.append(f"port {port} is not a PIN")
        elif not any(layer in METALS for layer in pins[port]["rects"]):
            found.append(f"pin {port} has no shape on metal")
    for port in INPUTS:
        if port in pins and not pins[port]["antenna"]:
            found.append(f"input pin {port} states no antenna area")
    for layer in METALS:
        pin_rects = [rect for pin in pins.values() for rect in pin["rects"].get(layer, [])]
        for opening in openings(size, obstructions.get(layer, [])):
            if not covered(opening, pin_rects, PIN_CLEARANCE):
                found.append(f"{layer} is not obstructed over {opening}")
                break
    return found


def test_built_lef():
    print(f"reading {LEF}")
    assert LEF.is_file(), f"{LEF} is missing; run make layout first"
    ports = subckt_ports(ROOT / "spice" / "meanta.spice", "meanta")
    print(f"{len(ports)} ports in the macro's subcircuit, metal1 to metal5 obstructed outside the pins")
    assert problems(LEF.read_text(), ports) == []


def test_good_case():
    print("a small macro with every pin on the edge and every metal obstructed passes")
    ports = subckt_ports(ROOT / "spice" / "meanta.spice", "meanta")
    assert problems((CASES / "good.lef").read_text(), ports) == []


@pytest.mark.parametrize("case, expected", [
    ("met5_hole.lef", "met5 is not obstructed"),
    ("missing_pin.lef", "port FAST is not a PIN"),
])
def test_bad_case(case, expected):
    print(f"{case} must be rejected with: {expected}")
    ports = subckt_ports(ROOT / "spice" / "meanta.spice", "meanta")
    found = problems((CASES / case).read_text(), ports)
    print("\n".join(found))
    assert any(expected in problem for problem in found)
