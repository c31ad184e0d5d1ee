"""Output noise with the silent filter resistor added"""

import math
import warnings

import numpy as np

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
