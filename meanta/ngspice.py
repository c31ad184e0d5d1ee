"""ngspice runs for command benches"""

import math
import pathlib
import re
import subprocess

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def failures(text, may_fail=()):
    """Lines of a log that void a run: any error, but a failed measure named in may_fail."""
    allowed = [re.compile(rf"\s*Error: measure\s+{re.escape(name)}\s", re.I) for name in may_fail]
    # A redefined subcircuit is ignored with only a warning, so the run would simulate the first definition
    return [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small|.*redefinition of \.subckt", line)
            and not any(pattern.match(line) for pattern in allowed)]


def run(deck, folder, may_fail=()):
    """Run a deck in batch mode and return its log. Any error fails the run, but a failed measure named in may_fail."""
    folder = pathlib.Path(folder)
    log = folder / (pathlib.Path(deck).stem + ".log")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    text = done.stdout + done.stderr
    log.write_text(text)
    failed = failures(text, may_fail)
    if done.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {pathlib.Path(deck).name}: {(failed or ['exit code %d' % done.returncode])[0].strip()}; see {log}")
    return text


class Session:
    """One ngspice session in pipe mode, which keeps the circuit set up between commands.

    Every batch of commands ends with an echoed marker, and its output up to the marker is checked
    as a batch run's log is. The whole session is kept in DECK.log.
    """

    def __init__(self, deck, folder):
        self.deck = pathlib.Path(deck)
        self.log = pathlib.Path(folder) / (self.deck.stem + ".log")
        self.batches = 0
        self.process = subprocess.Popen(["ngspice", "-p", str(self.deck)], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.logfile = self.log.open("w")
        self.send([])

    def send(self, commands):
        """Run commands in order and return their output. Any error fails the session."""
        self.batches += 1
        marker = f"end of batch {self.batches}"
        try:
            for command in commands + [f'echo "{marker}"']:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"ngspice ended during {self.deck.name}; see {self.log}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.logfile.write("".join(lines))
                raise RuntimeError(f"ngspice ended during {self.deck.name}; see {self.log}")
            if line.strip() == marker:
                break
            lines.append(line)
        text = "".join(lines)
        self.logfile.write(text)
        self.logfile.flush()
        failed = failures(text)
        if failed:
            raise RuntimeError(f"ngspice failed on {self.deck.name}: {failed[0].strip()}; see {self.log}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                pass
            rest, _ = self.process.communicate()
            self.logfile.write(rest)
        self.logfile.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
        if exception[0] is None and self.process.returncode != 0:
            raise RuntimeError(f"ngspice exited with code {self.process.returncode} from {self.deck.name}; see {self.log}")


def operating_point(path):
    """Every vector of an operating point that ngspice wrote as an ASCII raw file, by lower-case name,
    node voltages by the node's name (v(xdut.n) as xdut.n). A file that is not one real point fails."""
    lines = pathlib.Path(path).read_text().splitlines()
    try:
        head = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in lines[:lines.index("Variables:")]}
        count, points = int(head["no. variables"]), int(head["no. points"])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except (ValueError, KeyError, IndexError):
        raise RuntimeError(f"{path} is no ngspice ASCII raw file") from None
    if points != 1 or head.get("flags") != "real" or values_at - start != count:
        raise RuntimeError(f"{path} holds {points} points of {count} {head.get('flags')} vectors, not one real operating point")
    names = [line.split()[1].lower() for line in lines[start:values_at]]
    values = [float(line.split()[-1]) for line in lines[values_at + 1:values_at + 1 + count]]
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise RuntimeError(f"{path} holds {len(values)} finite values for {count} vectors")
    return {(name[2:-1] if name.startswith("v(") and name.endswith(")") else name): value for name, value in zip(names, values)}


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
