import numpy as np

from lumen import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0
R0 = 50.0
MATCH = 1e-6  # relative slack on a frequency, for values printed to 13 digits


def db20(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def db10(value):
    if value <= 0:
        raise MeasureError(f"cannot take dB of the non-positive power ratio {value}")
    return 10 * np.log10(value)


def in_band(frequency, low, high, source):
    mask = (frequency >= low * (1 - MATCH)) & (frequency <= high * (1 + MATCH))
    if not np.any(mask):
        raise MeasureError(f"{source}: no frequency point from {low / 1e9:g} to {high / 1e9:g} GHz")
    return mask


def at_frequency(frequency, target, source):
    hits = np.flatnonzero(np.abs(frequency - target) <= MATCH * target)
    if hits.size == 0:
        raise MeasureError(f"{source}: no frequency point at {target / 1e9:g} GHz")
    return hits[0]


def band_max_db(frequency, s, low, high, source):
    """Largest 20log|s| from LOW to HIGH inclusive, and its frequency."""
    mask = in_band(frequency, low, high, source)
    levels = db20(s[mask])
    worst = np.argmax(levels)
    return float(levels[worst]), float(frequency[mask][worst])


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky mu, the distance from the origin to the nearest output-unstable load."""
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def band_min_mu(frequency, s11, s12, s21, s22, low, high, source):
    mask = in_band(frequency, low, high, source)
    values = mu(s11[mask], s12[mask], s21[mask], s22[mask])
    least = np.argmin(values)
    return float(values[least]), float(frequency[mask][least])


def noise_factor(v_n, temp_c):
    """F at 290 K from the input-referred density v_n (V/sqrt(Hz)) of a 50 ohm source at TEMP_C."""
    temp_k = temp_c + 273.15
    if temp_k <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")
    return 1 + (v_n ** 2 - 4 * BOLTZMANN * temp_k * R0) / (4 * BOLTZMANN * T0 * R0)


def available_gain(s21, s22):
    """Available gain from a 50 ohm source, linear."""
    if abs(s22) >= 1:
        raise MeasureError(f"|S22| = {abs(s22):.4f} is not below 1, available gain is undefined")
    return abs(s21) ** 2 / (1 - abs(s22) ** 2)
