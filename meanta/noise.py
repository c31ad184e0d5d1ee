"""Output noise with the silent filter resistor added"""

import pathlib
import re
import warnings

import numpy as np

from meanta import netlist, ngspice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Sheet resistance of res_xhigh_po at each resistor corner, and the temperature coefficients
# of its body (tnom 25 C). ngspice drops them, so they are applied here.
SHEET_OHMS = {"typ": 2000.0, "low": 1700.0, "high": 2300.0}
TC2 = 2.7e-6
TNOM = 25.0


def tempco_factor(temp_c, sheet_ohms):
    """R(T) / R(TNOM) of the res_xhigh_po body."""
    tc1 = -1.47e-3 - 5e-7 * sheet_ohms
    delta = temp_c - TNOM
    return 1 + tc1 * delta + TC2 * delta ** 2


# A plain resistor across each filter resistor makes .noise give that resistor's own transfer to the
# output. At 1 TOhm it loads the 15 MOhm segments by under 2e-5.
PROBE_OHMS = 1e12

# Perimeter capacitance of poly over field oxide, F/m of edge, at each capacitor corner, and the
# length that the bar's heads add at each end (crpfsw_precision_1_1 and the 2.08 um of the kit's
# libs.tech/ngspice res_xhigh_po). The combined models give res_xhigh_po only its area capacitance, and
# Magic extracts nothing on a resistor body, so a 0.35 um bar would lose about 75% of its capacitance.
SIDEWALL_F_PER_M = {"typ": 5.04e-11, "low": 4.67e-11, "high": 5.59e-11}
HEAD_UM = 2.08


def filter_resistors(text):
    """The gate filter's port names and the (name, node, node) of each res_xhigh_po in it, from a cells file's text."""
    ports, body = netlist.subckt(text, "gate_filter")
    resistors = []
    for line in body:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and positional and "res_xhigh_po" in positional[-1].lower():
            if len(positional) < 3:
                raise RuntimeError(f"filter resistor line '{line}' has no two nodes")
            resistors.append((words[0].lower(), positional[0].lower(), positional[1].lower()))
    if not resistors:
        raise RuntimeError("the gate filter holds no res_xhigh_po")
    return [port.lower() for port in ports], chain_order(resistors)


def chain_order(resistors):
    """The resistors in their order along the chain from GREF to GLINE. A chain that branches or breaks fails."""
    left, ordered, net = list(resistors), [], "gref"
    while left:
        touching = [entry for entry in left if net in entry[1:]]
        if len(touching) != 1:
            raise RuntimeError(f"the filter resistors do not form one chain at net {net}")
        name, first, second = touching[0]
        left.remove(touching[0])
        ordered.append((name, first, second) if first == net else (name, second, first))
        net = ordered[-1][2]
    if net != "gline":
        raise RuntimeError(f"the filter resistor chain ends on {net}, not GLINE")
    return ordered


def resistor_sizes(text):
    """Drawn length and width in um, and the substrate net, of each res_xhigh_po in the gate filter, by name.
    The width comes from W= or from the fixed-width name (_0p35). A multiplier other than 1 fails."""
    _, body = netlist.subckt(text, "gate_filter")
    sizes = {}
    for line in body:
        words = line.split()
        positional = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() != "x" or not positional or "res_xhigh_po" not in positional[-1].lower():
            continue
        model = positional[-1].lower()
        settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if any(netlist.value(settings.get(key, "1")) != 1 for key in ("m", "mult")):
            raise RuntimeError(f"filter resistor line '{line}' has a multiplier")
        fixed = re.search(r"_(\d+)p(\d+)$", model)
        if "w" in settings:
            width = netlist.value(settings["w"])
        elif fixed:
            width = float(f"{fixed[1]}.{fixed[2]}")
        else:
            raise RuntimeError(f"filter resistor line '{line}' gives no width")
        if "l" not in settings or len(positional) < 4:
            raise RuntimeError(f"filter resistor line '{line}' gives no length or substrate")
        sizes[words[0].lower()] = (netlist.value(settings["l"]), width, positional[2].lower())
    return sizes


def sidewall_farads(length_um, width_um, capacitor_corner):
    """The perimeter capacitance of one res_xhigh_po bar to its substrate, heads included."""
    perimeter = 2 * (length_um + 2 * HEAD_UM + width_um) * 1e-6
    return perimeter * SIDEWALL_F_PER_M[capacitor_corner]


def cap_corner(header):
    """The capacitor corner of the kit's rescap file that a corner's header includes (typ, low or high)."""
    found = re.findall(r"rescap/res_\w+?__cap_(typical|low|high)\.spice", pathlib.Path(header).read_text())
    if len(set(found)) != 1:
        raise RuntimeError(f"{header} names no single capacitor corner")
    return {"typical": "typ"}.get(found[0], found[0])


def net_path(node, ports, instance, outside):
    """A filter net as the deck names it: a port by the net that it meets outside, an inner net by its path."""
    if node in ports:
        if node not in outside:
            raise RuntimeError(f"a filter resistor ends on port {node}")
        return outside[node]
    return f"{instance}.{node}"


def filter_resistances(folder, header, cells_file, temp_c, res_corner, capacitor_corner, tag=""):
    """Each filter resistor's DC resistance at 10 mV across the filter, in the kit's models and with the
    temperature coefficient applied, as dicts with its two nets, both values, its substrate net and the
    perimeter capacitance that the models leave out."""
    text = netlist.expanded(cells_file)
    ports, resistors = filter_resistors(text)
    sizes = resistor_sizes(text)
    outside = {"gref": "top", "gline": "bottom"}
    drops = []
    for index, (_, first, second) in enumerate(resistors):
        drops.append(f"let drop{index} = v({net_path(first, ports, 'xfilter', outside)}) - v({net_path(second, ports, 'xfilter', outside)})\n"
                     f"let ohms{index} = abs(drop{index}) / abs(i(vsense))\n"
                     f"echo \"resistor{index}_ohm = $&ohms{index}\"\n")
    deck = pathlib.Path(folder) / f"resistors{tag}.sp"
    deck.write_text(f"""* filter resistors at the corner
.include {header}
.include {cells_file}
vacross top 0 10m
vsupply supply 0 1.8
xfilter top bottom 0 0 supply gate_filter
vsense bottom 0 0
.control
set num_threads=1
op
let resistance = 0.01 / abs(i(vsense))
echo "resistance_ohm = $&resistance"
{"".join(drops)}.endc
.end
""")
    log = ngspice.run(deck, folder)
    total = ngspice.figure(log, "resistance_ohm")
    factor = tempco_factor(temp_c, SHEET_OHMS[res_corner])
    found = []
    for index, (name, first, second) in enumerate(resistors):
        model_ohms = ngspice.figure(log, f"resistor{index}_ohm")
        if not model_ohms > 0:
            raise RuntimeError(f"filter resistor {name} is {model_ohms} Ohm")
        length, width, substrate = sizes[name]
        found.append({"name": name, "nets": (first, second), "model_ohms": model_ohms, "ohms": model_ohms * factor,
                      "substrate": substrate, "sidewall_farads": sidewall_farads(length, width, capacitor_corner)})
    if abs(sum(entry["model_ohms"] for entry in found) / total - 1) > 1e-3:
        raise RuntimeError(f"the filter resistors add up to {sum(entry['model_ohms'] for entry in found):.6g} Ohm, not {total:.6g}")
    return ports, found


def resistor_lines(ports, resistors):
    """Deck lines that bring each filter resistor in the macro to its corrected R and full capacitance, and put a
    noise probe across it.

    The kit's models drop the resistor's temperature coefficient, so a noiseless conductance across each
    resistor, negative where the coefficient raises R, gives the filter its corrected pole. They also drop
    the bar's perimeter capacitance, which is placed half at each end as the models place the area part.
    The probe resistor rprobeN is the only noisy element across resistor N.
    """
    outside = {"gref": "xdut.gref", "gline": "xdut.gline"}
    lines = []
    for index, entry in enumerate(resistors):
        first, second = (net_path(net, ports, "xdut.xfilt", outside) for net in entry["nets"])
        substrate = net_path(entry["substrate"], ports, "xdut.xfilt", {"vss": "0"})
        conductance = 1 / entry["ohms"] - 1 / entry["model_ohms"]
        lines.append(f"gtempco{index} {first} {second} {first} {second} {conductance:.9e}\n")
        lines.append(f"csidewall{index}a {first} {substrate} {entry['sidewall_farads'] / 2:.6e}\n")
        lines.append(f"csidewall{index}b {second} {substrate} {entry['sidewall_farads'] / 2:.6e}\n")
        lines.append(f"rprobe{index} {first} {second} {PROBE_OHMS:g}\n")
    return "".join(lines)


def resistor_term(probe_noise, ohms):
    """The output noise power of one resistor from its probe's output noise: the probe gives sqrt(4kT / PROBE_OHMS) |H|,
    the resistor adds 4kT / R |H|^2 at the same temperature."""
    if not ohms > 0:
        raise ValueError(f"resistance must be positive, got {ohms}")
    return probe_noise ** 2 * PROBE_OHMS / ohms


def noise_circuit(cells_file, header, ports, resistors, wires=None):
    """The macro at code 255 with OUT held at 0.9 V, the filter's corrections and probes and the .noise input, ahead of a deck's control lines."""
    root = pathlib.Path(__file__).resolve().parents[1]
    extra = f".include {wires}\n" if wires else ""
    return f""".include {cells_file}
.include {root}/benches/macro.spice
* Return to the default solver, because ngspice runs no .noise on the KLU that the macro selects
.option sparse
.include {root}/benches/code255.spice
{extra}{resistor_lines(ports, resistors)}vhold out 0 0.9
hsense sense 0 vhold 1
vinput input 0 dc 0 ac 1
rinput input 0 1k
.include {header}
"""


def resistor_current_psd(resistance, temp_c):
    """Thermal noise current of a resistor, A^2/Hz."""
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    return 4 * BOLTZMANN * (temp_c + KELVIN) / resistance


def load_table(path):
    """The numbers of an ngspice wrdata file as a table. A missing or garbled file fails."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path} can't be read: {error}") from None
    return table


def probed_noise(path, count):
    """Frequencies, the .noise total and each probe's output noise from a wrdata file of onoise_spectrum and count probes."""
    table = load_table(path)
    if table.shape[0] < 2 or table.shape[1] != 2 * (count + 1) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path} holds no sweep of the total and {count} probes")
    frequencies = table[:, 0]
    if np.any(table[:, 0::2] != frequencies[:, None]) or np.any(np.diff(frequencies) <= 0):
        raise RuntimeError(f"{path} has frequencies out of order")
    if np.any(table[:, 1::2] < 0):
        raise RuntimeError(f"{path} holds a negative noise density")
    return frequencies, table[:, 1], [table[:, 2 * index + 3] for index in range(count)]


def read_sweep(path):
    """Frequency and value columns of an ngspice wrdata file."""
    table = load_table(path)
    if table.shape[0] < 2 or table.shape[1] < 2 or not np.all(np.isfinite(table[:, :2])):
        raise RuntimeError(f"{path} holds no usable frequency sweep")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise RuntimeError(f"{path} has frequencies out of order")
    return table[:, 0], table[:, 1]


def at_frequency(frequencies, values, frequency):
    """A value at one frequency, interpolated on log axes. The frequency must lie in the sweep."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise RuntimeError(f"{frequency} Hz lies outside the sweep {frequencies[0]} to {frequencies[-1]} Hz")
    if np.any(values <= 0):
        raise RuntimeError("the sweep holds a value that is not positive")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(values))))


def read_raw(path):
    """Vector names and a (points, vectors) table of a real ngspice raw file written with filetype=ascii."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"{path} can't be read: {error}") from None
    header, marker, body = text.partition("\nValues:\n")
    if not marker:
        raise RuntimeError(f"{path} is no ASCII raw file")
    fields = dict(line.split(":", 1) for line in header.split("\nVariables:\n")[0].splitlines() if ":" in line)
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RuntimeError(f"{path} gives no vector and point counts") from None
    if "complex" in fields.get("Flags", ""):
        raise RuntimeError(f"{path} holds complex vectors")
    listing = header.split("\nVariables:\n", 1)[-1].splitlines()
    names = [line.split()[1] for line in listing if len(line.split()) >= 3]
    if len(names) != count:
        raise RuntimeError(f"{path} lists {len(names)} vectors, not {count}")
    words = body.split()
    if points < 1 or len(words) != points * (count + 1):
        raise RuntimeError(f"{path} holds {len(words)} numbers, not {points} points of {count} vectors")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise RuntimeError(f"{path} holds a value that is no number") from None
    if list(table[:, 0]) != list(range(points)):
        raise RuntimeError(f"{path} numbers its points out of order")
    return names, table[:, 1:]


def device_path(vector):
    """The device's instance path in an ngspice noise vector name (onoise.m.xdut.x1.m0 gives xdut.x1.m0)."""
    name = vector.lower()
    for prefix in ("onoise.", "onoise_"):
        if name.startswith(prefix):
            name = name[len(prefix):]
            break
    else:
        raise RuntimeError(f"{vector} is no output noise vector")
    # ngspice puts the device letter in front of a path inside subcircuits
    if len(name) > 2 and name[1] == "." and name[2] == "x":
        name = name[2:]
    return name


def device_noise(names, table, generator=None):
    """Each device's output noise from the per-generator vectors of .noise with a summary: its total, or one
    generator's column (1overf), which is zero where the device has no such generator.

    A generator is named after its device's total with a suffix (.id, .1overf, _thermal). Every
    output noise column must be finite and not negative, because a negative generator (the kit's
    fully-on 5 V switch) would lower the total without any sign of it.
    """
    columns = {name: table[:, index] for index, name in enumerate(names)}
    vectors = [name for name in names if name.lower().startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"]
    bad = [name for name in vectors if not np.all(np.isfinite(columns[name])) or np.any(columns[name] < 0)]
    if bad:
        raise RuntimeError(f"{len(bad)} noise generators are negative or not finite, first {bad[0]}")
    present = set(vectors)
    devices = {}
    for name in vectors:
        if name.rpartition(".")[0] in present or name.rpartition("_")[0] in present:
            continue
        if generator is None:
            devices[device_path(name)] = columns[name]
        else:
            part = columns.get(f"{name}.{generator}", columns.get(f"{name}_{generator}"))
            devices[device_path(name)] = part if part is not None else np.zeros(table.shape[0])
    if not devices:
        raise RuntimeError("the noise vectors hold no device")
    return devices
