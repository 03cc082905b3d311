"""Phase, DNL and duty readings of a ratiophase transient.

Crossings of OUTP minus OUTN are read against the ideal 434 MHz grid, taken
relative to the run's first code, and unwrapped modulo one carrier period
against the ideal phase of each code. DNL is normalised to the ideal LSB.
"""

import math

import numpy as np

PERIOD_PS = 2304.0
CODES = 512
LSB_PS = PERIOD_PS / CODES
CLOCK_PS = PERIOD_PS / 8


class WaveformError(ValueError):
    """A waveform file or record that cannot be measured."""


def read_waveform(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested names, time in ps.
    A node voltage column v(name) is found as name.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise WaveformError(f"{path}: no samples")
    header = [name.lower() for name in lines[0]]
    header = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name
              for name in header]
    columns = {}
    for name in ["time"] + list(names):
        if name.lower() not in header:
            raise WaveformError(f"{path}: no column {name}")
        columns[name] = header.index(name.lower())
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    time = data[:, columns["time"]] * 1e12
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    result = {name: data[:, index] for name, index in columns.items()}
    result["time"] = time
    return result


def crossings(time, signal, level=0.0, rising=True):
    """Times where signal crosses level in one direction.

    Each crossing is taken from the cubic through the two samples around it and
    one more on either side, which reads a smooth edge sampled every 14 ps
    within about 0.01 ps. Where a neighbour is missing, the two samples are
    joined by a straight line.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.size < 2:
        raise WaveformError("time and signal do not match")
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    if rising:
        index = np.nonzero(below & above)[0]
    else:
        index = np.nonzero(~below & ~above)[0]
    before, after = signal[index], signal[index + 1]
    fraction = before / (before - after)
    linear = time[index] + fraction * (time[index + 1] - time[index])
    return np.array([cubic_crossing(time, signal, i, guess) for i, guess in zip(index, linear)])


def cubic_crossing(time, signal, index, guess):
    """Root within (time[index], time[index + 1]) of the cubic through four samples around it."""
    if index < 1 or index + 2 >= time.size:
        return guess
    points = time[index - 1:index + 3]
    if np.any(np.diff(points) <= 0):
        return guess
    values = signal[index - 1:index + 3]
    start, end = time[index], time[index + 1]
    coefficients = np.polyfit(points - start, values, 3)
    low, high = 0.0, end - start
    low_value = np.polyval(coefficients, low)
    if low_value * np.polyval(coefficients, high) > 0:
        return guess
    for _ in range(40):
        middle = (low + high) / 2
        middle_value = np.polyval(coefficients, middle)
        if (middle_value < 0) == (low_value < 0):
            low, low_value = middle, middle_value
        else:
            high = middle
    return start + (low + high) / 2


def wrap(value_ps, period_ps=PERIOD_PS):
    """Fold a time difference into (-period/2, period/2]."""
    folded = math.fmod(value_ps, period_ps)
    if folded > period_ps / 2:
        folded -= period_ps
    elif folded <= -period_ps / 2:
        folded += period_ps
    return folded


def grid_offset(edge_ps, grid_start_ps, period_ps=PERIOD_PS):
    """Offset of an edge from the ideal carrier grid, in [0, period)."""
    return (edge_ps - grid_start_ps) % period_ps


def relative_phases(codes, offsets_ps):
    """Phase of each code relative to the first, in LSB.

    Each offset is unwrapped against the ideal phase step of its code, so a
    step of whole octants or of half the circle reads as such.
    """
    if len(codes) != len(offsets_ps) or not codes:
        raise WaveformError("codes and offsets do not match")
    result = []
    for code, offset in zip(codes, offsets_ps):
        ideal_ps = (code - codes[0]) * LSB_PS
        error_ps = wrap(offset - offsets_ps[0] - ideal_ps)
        result.append((ideal_ps + error_ps) / LSB_PS)
    return result


def phase_errors(codes, phases_lsb):
    """Measured minus ideal phase of each code, relative to the first code."""
    return [phase - (code - codes[0]) for code, phase in zip(codes, phases_lsb)]


def dnl(codes, phases_lsb):
    """DNL of each unit code step, normalised to the ideal LSB."""
    steps = []
    for index in range(1, len(codes)):
        if codes[index] - codes[index - 1] != 1:
            raise WaveformError("DNL needs codes in unit steps")
        steps.append(phases_lsb[index] - phases_lsb[index - 1] - 1.0)
    return steps


def inl(codes, phases_lsb):
    """INL of each code against the ideal LSB from the first code, with the mean removed.

    No line is fitted, so a gain error reads as a ramp across the codes.
    """
    if len(codes) != len(phases_lsb) or len(codes) < 2:
        raise WaveformError("INL needs a phase for each of at least two codes")
    errors = phase_errors(codes, phases_lsb)
    mean = sum(errors) / len(errors)
    return [error - mean for error in errors]


def worst(values):
    """Largest magnitude of a list of signed values."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise WaveformError("no finite values to judge")
    return max(abs(value) for value in values)


def duty(time, signal, level):
    """Duty cycle in percent, from whole periods between rising edges."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    if rises.size < 2:
        raise WaveformError("fewer than two rising edges")
    high = 0.0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise WaveformError("not one falling edge in a period")
        high += inside[0] - start
    return 100.0 * high / (rises[-1] - rises[0])
