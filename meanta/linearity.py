"""Endpoint linearity of a code sweep"""

import numpy as np

CODES = 256


def _checked(currents):
    values = np.asarray(currents, dtype=float)
    if values.shape != (CODES,):
        raise ValueError(f"expected {CODES} currents, one per code, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("a current is not finite")
    if not values[-1] > values[0]:
        raise ValueError(f"full scale {values[-1]:.4g} A is not above zero scale {values[0]:.4g} A")
    return values


def endpoint_lsb(currents):
    """The LSB of the line through codes 0 and 255."""
    values = _checked(currents)
    return (values[-1] - values[0]) / (CODES - 1)


def endpoint_inl(currents):
    """INL of every code against the line through codes 0 and 255, in LSB."""
    values = _checked(currents)
    return (values - values[0]) / endpoint_lsb(values) - np.arange(CODES)


def dnl(currents):
    """DNL of codes 1 to 255 in endpoint LSB; index 0 is code 1."""
    values = _checked(currents)
    return np.diff(values) / endpoint_lsb(values) - 1


def worst(errors):
    """The largest magnitude of a set of errors."""
    values = np.asarray(errors, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite errors to take the worst of")
    return float(np.max(np.abs(values)))
