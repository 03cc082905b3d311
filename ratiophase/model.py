"""Phase model of ratiophase: interpolator output phase, INL and DNL from block parameters."""

import argparse
import json
import math
import sys
from dataclasses import dataclass

import numpy as np

CODES = 512
UNITS = 64
INPUTS = 8
GROUPS = 11
FINE_SAMPLES = 4096
CROSSING_STEPS = 40

# steering group of each unit, in the order of spice/pi_array.spice
UNIT_GROUPS = np.array([0, 1, 1, 2, 2, 2, 2]
                       + [3 + group for group in range(7) for _ in range(8)]
                       + [10])


class ModelError(Exception):
    """Parameters or codes that the model cannot evaluate."""


@dataclass
class Rail:
    counts: np.ndarray
    waveforms: np.ndarray


@dataclass
class Parameters:
    corner: str
    period_ps: float
    samples: int
    rails: dict
    inputs_ps: np.ndarray
    amplitude: dict
    pair_volts: np.ndarray
    pair_current: np.ndarray
    units: np.ndarray
    coupling_gain: float
    coupling_shift_ps: float
    delay_ps: float
    ps_per_amplitude: float

    @property
    def lsb_ps(self):
        return self.period_ps / CODES


# decoder

def decode(code):
    """(input of A, input of B, units on rail B) for a code, as phase_ctrl decodes it."""
    code = int(checked_codes(code)[0])
    octant, fraction = code >> 6, code & 63
    odd = bool(octant & 1)
    input_a = (octant + odd) % INPUTS
    input_b = 2 * (octant >> 1) + 1

    steer = np.zeros(GROUPS, dtype=bool)
    for group in range(3):
        steer[group] = bool((fraction >> group) & 1) ^ odd
    for group in range(7):
        steer[3 + group] = ((fraction >> 3) > group) ^ odd
    steer[10] = odd
    return input_a, input_b, steer[UNIT_GROUPS]


def checked_codes(codes):
    values = np.atleast_1d(np.asarray(codes))
    if values.ndim != 1 or values.size == 0:
        raise ModelError(f"codes {codes!r}: expected one code or a list of them")
    if values.dtype.kind not in "iu":
        if values.dtype.kind != "f" or not np.all(np.isfinite(values)) or np.any(values != np.round(values)):
            raise ModelError(f"codes {codes!r}: not whole numbers")
        values = values.astype(int)
    if np.any((values < 0) | (values >= CODES)):
        raise ModelError(f"codes {codes!r}: outside 0 to {CODES - 1}")
    return values.astype(int)


# parameter file

def load(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise ModelError(f"{path}: not JSON ({error})") from error
    try:
        return parameters_from_dict(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def parameters_from_dict(data):
    corner = field(data, "corner")
    if not isinstance(corner, str):
        raise ModelError(f"corner: not a string ({corner!r})")
    period_ps = positive(field(data, "period_ps"), "period_ps")
    samples = number(field(data, "samples"), "samples")
    if samples != round(samples) or samples < 8:
        raise ModelError(f"samples: expected a whole number of at least 8 ({samples!r})")
    samples = int(samples)

    rails_data = field(data, "rails")
    rails = {name: rail(field(rails_data, name, "rails"), f"rails.{name}", samples) for name in "AB"}
    inputs_ps = numbers(field(data, "inputs_ps"), "inputs_ps", INPUTS)
    amplitude_data = field(data, "amplitude")
    amplitude = {name: positive(field(amplitude_data, name, "amplitude"), f"amplitude.{name}")
                 for name in "AB"}

    # pair transfer
    pair = field(data, "pair")
    volts = numbers(field(pair, "volts", "pair"), "pair.volts")
    current = numbers(field(pair, "current", "pair"), "pair.current", len(volts))
    if len(volts) < 2:
        raise ModelError("pair.volts: at least two points are needed")
    if np.any(np.diff(volts) <= 0):
        index = int(np.argmax(np.diff(volts) <= 0)) + 1
        raise ModelError(f"pair.volts: does not increase at point {index}")
    if np.any(np.diff(current) < 0) or current[-1] <= current[0]:
        raise ModelError("pair.current: not monotonic increasing")

    units = numbers(field(data, "units"), "units", UNITS)
    if np.any(units < 0) or units.sum() <= 0:
        raise ModelError("units: tail currents must be zero or positive, and not all zero")

    coupling = field(data, "coupling")
    converter = field(data, "converter")
    return Parameters(
        corner=corner,
        period_ps=period_ps,
        samples=samples,
        rails=rails,
        inputs_ps=inputs_ps,
        amplitude=amplitude,
        pair_volts=volts,
        pair_current=current,
        units=units,
        coupling_gain=number(field(coupling, "gain", "coupling"), "coupling.gain"),
        coupling_shift_ps=number(field(coupling, "shift_ps", "coupling"), "coupling.shift_ps"),
        delay_ps=number(field(converter, "delay_ps", "converter"), "converter.delay_ps"),
        ps_per_amplitude=number(field(converter, "ps_per_amplitude", "converter"),
                                "converter.ps_per_amplitude"),
    )


def to_dict(params):
    return {
        "corner": params.corner,
        "period_ps": params.period_ps,
        "samples": params.samples,
        "rails": {name: {"counts": [int(count) for count in rail.counts],
                         "waveforms": rail.waveforms.tolist()}
                  for name, rail in params.rails.items()},
        "inputs_ps": params.inputs_ps.tolist(),
        "amplitude": dict(params.amplitude),
        "pair": {"volts": params.pair_volts.tolist(), "current": params.pair_current.tolist()},
        "units": params.units.tolist(),
        "coupling": {"gain": params.coupling_gain, "shift_ps": params.coupling_shift_ps},
        "converter": {"delay_ps": params.delay_ps, "ps_per_amplitude": params.ps_per_amplitude},
    }


def rail(data, where, samples):
    counts = numbers(field(data, "counts", where), f"{where}.counts")
    if len(counts) < 2 or np.any(counts != np.round(counts)) or np.any(np.diff(counts) <= 0) \
            or counts[0] != 0 or counts[-1] != UNITS:
        raise ModelError(f"{where}.counts: expected whole counts rising from 0 to {UNITS}")
    waveforms = field(data, "waveforms", where)
    if not isinstance(waveforms, (list, tuple)) or len(waveforms) != len(counts):
        raise ModelError(f"{where}.waveforms: expected one waveform for each of the {len(counts)} counts")
    rows = [numbers(waveform, f"{where}.waveforms[{index}]", samples)
            for index, waveform in enumerate(waveforms)]
    return Rail(counts=counts.astype(int), waveforms=np.array(rows))


def field(data, key, where=""):
    if not isinstance(data, dict):
        raise ModelError(f"{where or 'parameters'}: not an object")
    if key not in data:
        raise ModelError(f"{where + '.' if where else ''}{key}: missing")
    return data[key]


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: not a number ({value!r})")
    if not math.isfinite(value):
        raise ModelError(f"{where}: not finite ({value!r})")
    return float(value)


def positive(value, where):
    value = number(value, where)
    if value <= 0:
        raise ModelError(f"{where}: must be positive ({value!r})")
    return value


def numbers(values, where, length=None):
    if isinstance(values, np.ndarray):
        values = values.tolist()
    if not isinstance(values, (list, tuple)):
        raise ModelError(f"{where}: not a list")
    if length is not None and len(values) != length:
        raise ModelError(f"{where}: {len(values)} values, expected {length}")
    return np.array([number(value, f"{where}[{index}]") for index, value in enumerate(values)])


# rails and interpolator current

def rail_spectra(params, name, inputs, counts, late_ps=0.0):
    """Spectra of the selected rail of one multiplexer, one row for each code.

    We rebuild a rail between its samples from its harmonics, so a smooth rail
    delayed by part of a sample keeps its shape exactly.
    """
    rail = params.rails[name]
    spectra = np.fft.rfft(rail.waveforms, axis=1)
    # The Nyquist bin is split between its two signs, so it survives being delayed.
    if params.samples % 2 == 0:
        spectra[:, -1] *= 0.5

    # linear in the count of active pairs, sample by sample
    segment = np.clip(np.searchsorted(rail.counts, counts, side="right") - 1, 0, len(rail.counts) - 2)
    weight = (counts - rail.counts[segment]) / (rail.counts[segment + 1] - rail.counts[segment])
    spectrum = (1 - weight)[:, None] * spectra[segment] + weight[:, None] * spectra[segment + 1]

    # delay to the input's own phase
    delay_ps = inputs * params.period_ps / INPUTS + params.inputs_ps[inputs] + late_ps
    harmonics = np.arange(spectra.shape[1])
    rotation = np.exp(-2j * np.pi * np.outer(delay_ps, harmonics) / params.period_ps)
    return params.amplitude[name] * spectrum * rotation


def on_grid(params, spectra, points):
    return np.fft.irfft(spectra, n=points, axis=1) * points / params.samples


def at_times(params, spectra, times_ps):
    harmonics = np.arange(spectra.shape[1])
    weights = np.where(harmonics == 0, 1.0, 2.0)
    turns = np.exp(2j * np.pi * np.outer(harmonics, times_ps) / params.period_ps)
    return ((spectra * weights) @ turns).real / params.samples


def interpolator_current(params, codes, evaluate, states=None):
    """Differential output current of each code, one row per code, sampled by evaluate.

    States, as decode gives them, may stand in for the codes' own, for a
    multiplexer setting that no code holds.
    """
    selected = [decode(code) for code in codes] if states is None else states
    input_a = np.array([choice[0] for choice in selected])
    input_b = np.array([choice[1] for choice in selected])
    on_b = np.array([choice[2] for choice in selected])
    count_b = on_b.sum(axis=1)
    count_a = UNITS - count_b
    current_b = (on_b * params.units).sum(axis=1)[:, None]
    current_a = (~on_b * params.units).sum(axis=1)[:, None]

    rail_a = evaluate(rail_spectra(params, "A", input_a, count_a))
    rail_b = evaluate(rail_spectra(params, "B", input_b, count_b))
    shift = params.coupling_shift_ps
    rail_a_late = evaluate(rail_spectra(params, "A", input_a, count_a, shift))
    rail_b_late = evaluate(rail_spectra(params, "B", input_b, count_b, shift))

    def pair(volts):
        return np.interp(volts, params.pair_volts, params.pair_current)

    # every idle pair couples the rail it is not steered to
    return (current_a * pair(rail_a) + current_b * pair(rail_b)
            + params.coupling_gain * (count_b[:, None] * rail_a_late + count_a[:, None] * rail_b_late)
            / UNITS)


def output_current(params, code, times_ps):
    """Interpolator output current i(t) of one code at the given times."""
    times_ps = np.atleast_1d(np.asarray(times_ps, dtype=float))
    if times_ps.ndim != 1 or not np.all(np.isfinite(times_ps)):
        raise ModelError("times: expected finite values")
    codes = checked_codes(code)[:1]
    return interpolator_current(params, codes, lambda spectra: at_times(params, spectra, times_ps))[0]


# phase

def rising_crossings(signal, step_ps, codes):
    """Time of the rising zero crossing in each row of a periodic signal."""
    following = np.roll(signal, -1, axis=1)
    rising = (signal < 0) & (following >= 0)
    found = rising.sum(axis=1)
    if np.any(found != 1):
        bad = int(np.argmax(found != 1))
        raise ModelError(f"code {codes[bad]}: the output current has {found[bad]} rising zero "
                         f"crossings a period, expected one")
    index = np.argmax(rising, axis=1)

    # cubic through two samples on either side, solved by bisection
    columns = (index[:, None] + np.arange(-1, 3)) % signal.shape[1]
    before, start, end, after = np.take_along_axis(signal, columns, axis=1).T

    def cubic(x):
        return (-before * x * (x - 1) * (x - 2) / 6 + start * (x + 1) * (x - 1) * (x - 2) / 2
                - end * (x + 1) * x * (x - 2) / 2 + after * (x + 1) * x * (x - 1) / 6)

    low, high = np.zeros(len(index)), np.ones(len(index))
    for _ in range(CROSSING_STEPS):
        middle = (low + high) / 2
        below = cubic(middle) < 0
        low = np.where(below, middle, low)
        high = np.where(below, high, middle)
    return (index + (low + high) / 2) * step_ps


def wrap(value_ps, period_ps):
    """Fold a time difference into [-period/2, period/2)."""
    return (np.asarray(value_ps) + period_ps / 2) % period_ps - period_ps / 2


def phase_ps(params, codes):
    """Output phase of each code, unwrapped so that phi(k) - phi(0) lies near k LSB.

    Code 0 is taken with its crossing folded to within half a period of t = 0.
    """
    codes = checked_codes(codes)
    wanted = np.unique(np.append(codes, 0))
    points = max(FINE_SAMPLES, 4 * params.samples)
    current = interpolator_current(params, wanted, lambda spectra: on_grid(params, spectra, points))
    crossing = rising_crossings(current, params.period_ps / points, wanted)

    # converter delay from the fundamental amplitude
    amplitude = 2 * np.abs(np.fft.rfft(current, axis=1)[:, 1]) / points
    if amplitude[0] <= 0:
        raise ModelError("code 0: the output current has no fundamental")
    delay = params.delay_ps + params.ps_per_amplitude * (amplitude / amplitude[0] - 1)

    first = wrap(crossing[0], params.period_ps) + delay[0]
    ideal = wanted * params.lsb_ps
    phases = first + ideal + wrap(crossing + delay - first - ideal, params.period_ps)
    return phases[np.searchsorted(wanted, codes)]


def jitter_ps(params, codes, common_ps, rail_ps, output_ps, reference=0):
    """Jitter estimate of each code from stage terms that were measured at the reference code.

    The stages ahead of the split into two rails (common_ps) reach every code
    whole. Each rail's own stages (rail_ps, as one rail alone carries them at
    code 0) reach the output by that rail's share of the output slope. The
    stages after the interpolation (output_ps) are voltage noise over a slope,
    so they scale with the reference code's slope over the code's own.
    """
    codes = checked_codes(codes)
    terms = np.array([common_ps, rail_ps, output_ps], dtype=float)
    if not np.all(np.isfinite(terms)) or np.any(terms < 0):
        raise ModelError("jitter terms must be finite and not negative")
    wanted = np.append(codes, reference)
    points = max(FINE_SAMPLES, 4 * params.samples)
    step = params.period_ps / points
    current = interpolator_current(params, wanted, lambda spectra: on_grid(params, spectra, points))
    crossing = rising_crossings(current, step, wanted)
    index = np.round(crossing / step).astype(int) % points

    # each rail's part of the slope at the crossing
    selected = [decode(code) for code in wanted]
    on_b = np.array([choice[2] for choice in selected])
    parts = []
    for name, on_rail in (("A", ~on_b), ("B", on_b)):
        inputs = np.array([choice[0] if name == "A" else choice[1] for choice in selected])
        rail = on_grid(params, rail_spectra(params, name, inputs, on_rail.sum(axis=1)), points)
        driven = (on_rail * params.units).sum(axis=1)[:, None] * np.interp(rail, params.pair_volts,
                                                                        params.pair_current)
        parts.append(np.gradient(driven, step, axis=1)[np.arange(len(wanted)), index])
    slope = np.gradient(current, step, axis=1)[np.arange(len(wanted)), index]
    if np.any(slope <= 0):
        raise ModelError("the output current does not rise at its crossing")
    share_a, share_b = parts[0] / slope, parts[1] / slope
    squares = (terms[0] ** 2 + terms[1] ** 2 * (share_a ** 2 + share_b ** 2)
               + terms[2] ** 2 * (slope[-1] / slope) ** 2)
    return np.sqrt(squares[:-1])


def inl_from_phases(phases_ps, lsb_ps, period_ps):
    """INL of all codes in LSB, against the ideal LSB and with the mean removed."""
    phases_ps = np.asarray(phases_ps, dtype=float)
    if phases_ps.shape != (CODES,) or not np.all(np.isfinite(phases_ps)):
        raise ModelError(f"INL needs {CODES} finite phases")
    error = wrap(phases_ps - phases_ps[0] - np.arange(CODES) * lsb_ps, period_ps)
    return (error - error.mean()) / lsb_ps


def inl_lsb(params):
    return inl_from_phases(phase_ps(params, np.arange(CODES)), params.lsb_ps, params.period_ps)


def dnl_lsb(params, codes):
    """DNL of the step from k - 1 to k for each code k, in LSB (the step into 0 comes from 511)."""
    codes = checked_codes(codes)
    phases = phase_ps(params, np.concatenate([codes, (codes - 1) % CODES]))
    step = phases[:len(codes)] - phases[len(codes):]
    return wrap(step - params.lsb_ps, params.period_ps) / params.lsb_ps


def largest(values):
    """Largest magnitude of a set of signed values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to judge")
    return float(np.max(np.abs(values)))


# command

def code_range(text):
    try:
        first, last = (int(part) for part in text.split("-"))
    except ValueError as error:
        raise ModelError(f"--codes {text!r}: expected FIRST-LAST") from error
    if not 0 <= first < last < CODES:
        raise ModelError(f"--codes {text!r}: expected 0 <= FIRST < LAST < {CODES}")
    return first, last


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--codes", default="61-72",
                        help="run of codes FIRST-LAST whose unit steps give the DNL (default 61-72)")
    options = parser.parse_args(argv)

    try:
        first, last = code_range(options.codes)
        params = load(options.parameters)
        phases = phase_ps(params, np.arange(CODES))
        inl = inl_from_phases(phases, params.lsb_ps, params.period_ps)
        codes = np.arange(first + 1, last + 1)
        dnl = wrap(phases[codes] - phases[codes - 1] - params.lsb_ps, params.period_ps) / params.lsb_ps
        print(f"* corner {params.corner}")
        for code, step in zip(codes, dnl):
            print(f"* code {code}: DNL {step:+.4f} LSB")
        print(f"inl_lsb = {largest(inl):.4f}")
        print(f"dnl_max_lsb = {largest(dnl):.4f}")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
