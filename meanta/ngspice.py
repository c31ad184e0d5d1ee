"""ngspice runs for command benches"""

import math
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def run(deck, folder, may_fail=()):
    """Run a deck in batch mode and return its log. Any error fails the run, but a failed measure named in may_fail."""
    folder = pathlib.Path(folder)
    log = folder / (pathlib.Path(deck).stem + ".log")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    log.write_text(text)
    allowed = [re.compile(rf"\s*Error: measure\s+{re.escape(name)}\s", re.I) for name in may_fail]
    # A redefined subcircuit is ignored with only a warning, so the run would simulate the first definition
    failed = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small|.*redefinition of \.subckt", line)
              and not any(pattern.match(line) for pattern in allowed)]
    if done.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {pathlib.Path(deck).name}: {(failed or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return text


def figures(text):
    """Every 'name = number' line of a log, the last value of each name. A value that is no finite number fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise RuntimeError(f"'{line.strip()}' holds no number") from None
        if not math.isfinite(value):
            raise RuntimeError(f"'{line.strip()}' is not finite")
        found[match[1].lower()] = value
    return found


def figure(text, name):
    """One named figure of a log."""
    found = figures(text)
    if name.lower() not in found:
        raise RuntimeError(f"ngspice printed no {name}")
    return found[name.lower()]
