"""Output noise with the silent filter resistor added"""

import math
import pathlib
import warnings

import numpy as np

from meanta import ngspice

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


def filter_resistance(folder, header, netlist, temp_c, res_corner):
    """The gate filter's DC resistance at 10 mV in the kit's models, and with the temperature coefficient applied."""
    deck = pathlib.Path(folder) / "resistor.sp"
    deck.write_text(f"""* filter resistor at the corner
.include {header}
.include {netlist}
vacross top 0 10m
xfilter top bottom 0 gate_filter
vsense bottom 0 0
.control
set num_threads=1
op
let resistance = 0.01 / i(vsense)
print resistance
.endc
.end
""")
    model_resistance = ngspice.figure(ngspice.run(deck, folder), "resistance")
    if not model_resistance > 0:
        raise RuntimeError(f"filter resistance is {model_resistance} Ohm")
    return model_resistance, model_resistance * tempco_factor(temp_c, SHEET_OHMS[res_corner])


def filter_correction(model_resistance, resistance):
    """A deck line that brings the gate filter from the models' resistance to the corrected one.

    The kit's models drop the resistor's temperature coefficient, so a noiseless conductance is placed
    across the filter. The filter's pole, and with it the resistor's transfer below and near the pole,
    then belongs to the corrected R. The conductance is negative where the coefficient raises R.
    """
    conductance = 1 / resistance - 1 / model_resistance
    return f"gtempco xdut.gref xdut.gline xdut.gref xdut.gline {conductance:.9e}\n"


def noise_circuit(cells_file, header, correction, wires=None):
    """The macro at code 255 with OUT held at 0.9 V, an AC current across the filter and the .noise input, ahead of a deck's control lines."""
    root = pathlib.Path(__file__).resolve().parents[1]
    extra = f".include {wires}\n" if wires else ""
    return f""".include {cells_file}
.include {root}/benches/macro.spice
* Return to the default solver, because ngspice runs no .noise on the KLU that the macro selects
.option sparse
.include {root}/benches/code255.spice
{extra}{correction}vhold out 0 0.9
hsense sense 0 vhold 1
iinject xdut.gref xdut.gline dc 0 ac 1
vinput input 0 dc 0 ac 1
rinput input 0 1k
.include {header}
"""


def resistor_current_psd(resistance, temp_c):
    """Thermal noise current of a resistor, A^2/Hz."""
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    return 4 * BOLTZMANN * (temp_c + KELVIN) / resistance


def with_resistor(simulated, transfer, resistance, temp_c):
    """Output noise in A/rtHz: what .noise gave, with the resistor's 4kT/R through its transfer added."""
    return math.sqrt(simulated ** 2 + resistor_current_psd(resistance, temp_c) * transfer ** 2)


def read_sweep(path):
    """Frequency and value columns of an ngspice wrdata file."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"{path} can't be read: {error}") from None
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
