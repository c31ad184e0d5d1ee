"""Reading SPICE netlists"""

import pathlib
import re

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkg])?f?$", re.I)


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def value(word):
    """A SPICE number with its scale suffix (2.5f, 1.2e-15, 3meg)."""
    match = NUMBER.match(word.strip())
    if not match:
        raise ValueError(f"'{word}' is no SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def subckt(text, name):
    """Port names and body lines of one subcircuit. A missing or repeated definition fails."""
    found = []
    inside = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise ValueError(f"subcircuit {words[1]} opens inside {inside[0]}")
            inside = (words[1], [word for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            if inside is None:
                raise ValueError(".ends with no open subcircuit")
            if inside[0].lower() == name.lower():
                found.append((inside[1], inside[2]))
            inside = None
        elif inside is not None:
            inside[2].append(line)
    if len(found) != 1:
        raise ValueError(f"the netlist defines subcircuit {name} {len(found)} times")
    return found[0]


def without_subckts(text, names):
    """The netlist's text with the named subcircuits' definitions taken out, and how many were."""
    names = {name.lower() for name in names}
    kept, removed, skipping = [], 0, False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping, removed = True, removed + 1
        elif skipping and keyword == ".ends":
            skipping = False
        elif not skipping:
            kept.append(line)
    if skipping:
        raise ValueError("a subcircuit is not closed by .ends")
    return "\n".join(kept) + "\n", removed


def capacitors(lines):
    """(node, node, farads) of every capacitor line. A line that can't be read fails."""
    found = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line '{line}' is incomplete")
        found.append((words[1], words[2], value(words[3])))
    return found


def expanded(path, depth=0):
    """A netlist file's text with its .include files read in, so that every definition is seen."""
    path = pathlib.Path(path)
    if depth > 8:
        raise ValueError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise ValueError(f"{path}: .include names no file")
            included = pathlib.Path(words[1].strip().strip("'\""))
            lines.append(expanded(included if included.is_absolute() else path.parent / included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"
