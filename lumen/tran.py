import math

import numpy as np

from lumen import MeasureError

MAX_STEP = 0.25e-12
R_SOURCE = 50.0
R_LOAD = 100.0


def check_window(time, t_start, t_stop, source):
    if not t_stop > t_start:
        raise MeasureError(f"{source}: window {t_start:g} to {t_stop:g} s is empty")
    slack = 1e-9 * t_stop
    if time[0] > t_start + slack or time[-1] < t_stop - slack:
        raise MeasureError(
            f"{source}: window {t_start:g} to {t_stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")


def coherent_amplitude(time, signal, frequency, t_start, t_stop, source):
    """Peak amplitude at FREQUENCY over a window of whole cycles, on a uniform grid of at most 0.25 ps."""
    check_window(time, t_start, t_stop, source)
    span = t_stop - t_start
    cycles = span * frequency
    bin_index = round(cycles)
    if bin_index < 1 or abs(cycles - bin_index) > 1e-6 * cycles:
        raise MeasureError(f"{source}: window of {span:g} s holds {cycles:.6f} cycles of {frequency:g} Hz, not a whole number")

    count = math.ceil(span / MAX_STEP * (1 - 1e-12))
    grid = t_start + span * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples)
    return 2 * abs(spectrum[bin_index]) / count


def conversion_gain_db(amplitude, rf_vs):
    """IF power into 100 ohm over the power available from a 50 ohm source of open-circuit amplitude RF_VS."""
    if rf_vs <= 0 or amplitude <= 0:
        raise MeasureError(f"conversion gain needs positive amplitudes, got IF {amplitude:g} V and RF {rf_vs:g} V")
    p_if = amplitude ** 2 / (2 * R_LOAD)
    p_avail = rf_vs ** 2 / (8 * R_SOURCE)
    return 10 * math.log10(p_if / p_avail)


def window_average(time, values, t_start, t_stop, source):
    """Time average by the trapezoid rule, the window ends interpolated."""
    check_window(time, t_start, t_stop, source)
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (t_stop - t_start)
