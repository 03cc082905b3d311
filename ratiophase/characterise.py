"""Model command benches: the model's parameters from block simulations at one corner, and its INL.

With --nominal only the rail deck runs, and the model's INL without mismatch is printed.

The rail deck (benches/model_rails.sp) holds codes 0, 32, 63 and 64 in turn on
buffers, multiplexers, the grouped interpolator and the output converter, fed
by ideal divider phases, and sweeps one unit pair in DC. The phase deck
(benches/model_phases.sp) runs three copies of the stage-3 ring, buffers and
multiplexers under the mismatch models, so each copy is one sample.
"""

import json
import os
import re
import sys

import numpy as np

from ratiophase import decks, model, phase

RAIL_DECK = "benches/model_rails.sp"
PHASE_DECK = "benches/model_phases.sp"
PERIOD_PS = phase.PERIOD_PS
STEP_PS = PERIOD_PS / 8
SAMPLES = 256
COPIES = 3

# holds of the rail deck: the period read and multiplexer A's input; "idle0" and
# "idle4" hold code 64's steering with A on input 0 and 4, so they differ from code
# 64 only in the input of the idle multiplexer
STATIC = {0: (8, 0), 32: (12, 0), 63: (17, 0), "idle0": (20, 0), 64: (24, 2), "idle4": (27, 4)}
RAIL_CODES = (0, 32, 64)
IDLE = ("idle0", 64, "idle4")
RAIL_NAMES = ["ap", "an", "bp", "bn", "pip", "pin", "outp", "outn"]

# segments of the phase deck: the last period of each, with A on input 2k and B on 2k + 1
SEGMENT_ENDS_PS = [16096.0, 25312.0, 34528.0, 43744.0]
WINDOW_PS = 2400.0
# the rails' amplitudes are read a little before the first select change
AMPLITUDE_START_PS = SEGMENT_ENDS_PS[0] - PERIOD_PS - 200.0


class BenchError(Exception):
    pass


# waveform arithmetic

def one_period(time, signal, start_ps, shift_ps=0.0, samples=SAMPLES):
    """One period of a signal sampled evenly from start_ps + shift_ps.

    What is left of a slow drift over the period is taken out as a straight
    line, so the period closes on itself. The model rebuilds a rail from its
    harmonics, and a step at the period's end would ring there.
    """
    points = start_ps + shift_ps + np.arange(samples + 1) * PERIOD_PS / samples
    if points[0] < time[0] or points[-1] > time[-1]:
        raise BenchError(f"the record does not hold {points[0]:.0f} to {points[-1]:.0f} ps")
    values = np.interp(points, time, signal)
    drift = (values[-1] - values[0]) * np.arange(samples + 1) / samples
    return (values - drift)[:-1]


def harmonic(values, order):
    """Amplitude of one harmonic of one evenly sampled period."""
    return 2 * abs(np.fft.rfft(values)[order]) / len(values)


def third_harmonic_db(values):
    return 20 * np.log10(harmonic(values, 3) / harmonic(values, 1))


def last_rising(time, signal, start_ps, end_ps):
    edges = phase.crossings(time, signal)
    inside = edges[(edges >= start_ps) & (edges < end_ps)]
    if inside.size == 0:
        raise BenchError(f"no rising crossing between {start_ps:.0f} and {end_ps:.0f} ps")
    return inside[-1]


# rail deck

def read_pair(path):
    """Volts and g(v) of the unit pair: its differential drain current over its tail current."""
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 3:
        raise BenchError(f"{path}: expected a sweep of three columns")
    volts, drain_p, drain_n = data.T
    return volts, (drain_n - drain_p) / (drain_n + drain_p)


def rail_figures(record):
    """Rails, interpolator output and converter output at each static code."""
    time = record["time"]
    rail_a = record["ap"] - record["an"]
    rail_b = record["bp"] - record["bn"]
    middle = record["pip"] - record["pin"]
    output = record["outp"] - record["outn"]
    found = {}
    for code, (period, input_a) in STATIC.items():
        start = period * PERIOD_PS
        crossing = last_rising(time, middle, start, start + PERIOD_PS)
        delay = phase.wrap(last_rising(time, output, start, start + PERIOD_PS) - crossing)
        found[code] = {
            "crossing_ps": crossing - start,
            "converter_ps": delay % PERIOD_PS,
            "amplitude": harmonic(one_period(time, middle, start), 1),
        }
        if code in RAIL_CODES:
            # each rail as if it were on input 0, from a period that ends inside the hold
            found[code]["a"] = one_period(time, rail_a, start - PERIOD_PS, input_a * STEP_PS)
            found[code]["b"] = one_period(time, rail_b, start - PERIOD_PS, STEP_PS)
    return found


def nominal_parameters(record, volts, pair, corner):
    """The model's parameters without mismatch, the coupling left to fit_coupling."""
    found = rail_figures(record)
    waveforms = {"A": {64: found[0]["a"], 32: found[32]["a"], 0: found[64]["a"]},
                 "B": {0: found[0]["b"], 32: found[32]["b"], 64: found[64]["b"]}}
    rails = {name: {"counts": [0, 32, 64], "waveforms": [waves[count].tolist() for count in (0, 32, 64)]}
             for name, waves in waveforms.items()}
    relative = found[32]["amplitude"] / found[0]["amplitude"]
    if abs(relative - 1) < 0.01:
        raise BenchError(f"codes 0 and 32 differ by {relative - 1:.4f} in amplitude, too little to fit")
    return {
        "corner": corner,
        "period_ps": PERIOD_PS,
        "samples": SAMPLES,
        "rails": rails,
        "inputs_ps": [0.0] * model.INPUTS,
        "amplitude": {"A": 1.0, "B": 1.0},
        "pair": {"volts": volts.tolist(), "current": pair.tolist()},
        "units": [1.0] * model.UNITS,
        "coupling": {"gain": 0.0, "shift_ps": 0.0},
        "converter": {"delay_ps": found[0]["converter_ps"],
                      "ps_per_amplitude": (found[32]["converter_ps"] - found[0]["converter_ps"])
                      / (relative - 1)},
    }, found


def idle_crossings(params, idle_inputs):
    """Output crossing with every unit on B at input 1 and A idle at each of the given inputs."""
    points = max(model.FINE_SAMPLES, 4 * params.samples)
    states = [(idle, 1, np.ones(model.UNITS, dtype=bool)) for idle in idle_inputs]
    current = model.interpolator_current(params, idle_inputs, lambda spectra: model.on_grid(params, spectra, points),
                                         states=states)
    return model.rising_crossings(current, params.period_ps / points, idle_inputs)


def fit_coupling(data, found):
    """The idle pairs' coupling, as a gain and a shift, and the fixed delay, from the rail deck's holds.

    With every unit on B, the idle multiplexer's moves from input 0 to 2 and on
    to 4 move the output by the coupling alone. The coupled rail is written as
    a * C(t) + b * C(t - T/4), linear in a and b for a near-sine rail, fitted to
    those two moves and taken back to a gain and a shift. The first move reads
    the part in phase with the rail and the second the part in quadrature. The
    delay then puts the static codes where they were measured, on average, and
    what is left at each code is returned.
    """
    trial = json.loads(json.dumps(data))
    trial["converter"] = {"delay_ps": 0.0, "ps_per_amplitude": 0.0}
    quarter = PERIOD_PS / 4

    def as_gain(a, b):
        return float(np.hypot(a, b)), float(np.arctan2(b, a) * quarter / (np.pi / 2))

    def moves(a, b):
        gain, shift = as_gain(a, b)
        trial["coupling"] = {"gain": gain, "shift_ps": shift}
        crossings = idle_crossings(model.parameters_from_dict(trial), [0, 2, 4])
        return model.wrap(np.diff(crossings), PERIOD_PS)

    measured = model.wrap(np.diff([found[hold]["crossing_ps"] for hold in IDLE]), PERIOD_PS)
    guess, step = np.zeros(2), 1e-3
    for _ in range(3):
        base = moves(*guess)
        matrix = np.column_stack([(moves(*(guess + step * np.eye(2)[index])) - base) / step for index in range(2)])
        if abs(np.linalg.det(matrix)) < 1e-12:
            raise BenchError("the model's idle coupling does not move the output")
        guess = guess + np.linalg.solve(matrix, measured - base)
    gain, shift = as_gain(*guess)
    trial["coupling"] = {"gain": gain, "shift_ps": shift}

    codes = np.array([code for code in found if code not in IDLE or code == 64])
    placed = model.phase_ps(model.parameters_from_dict(trial), codes)
    left = model.wrap(np.array([found[code]["crossing_ps"] for code in codes]) - placed, PERIOD_PS)
    data["coupling"] = dict(trial["coupling"])
    data["converter"]["delay_ps"] += float(left.mean())
    return dict(zip(codes.tolist(), (left - left.mean()).tolist()))


def rail_run(signoff, run):
    """The rail deck at this corner, and the nominal parameters with their fitted coupling."""
    lines = decks.build_deck(signoff["header"], signoff["netlist"], RAIL_DECK)
    decks.simulate(lines, run, "model_rails")
    record = phase.read_waveform(os.path.join(run, "rails.txt"), RAIL_NAMES)
    volts, pair = read_pair(os.path.join(run, "pair.txt"))
    data, found = nominal_parameters(record, volts, pair, signoff["corner"])
    residual = fit_coupling(data, found)
    model.parameters_from_dict(data)
    with open(os.path.join(run, "parameters_nominal.json"), "w") as handle:
        json.dump(data, handle)
    return data, found, residual


# phase deck

MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+corner(?:MOSlv|MOShv|RES|CAP)\.lib\s+\w+?)(_mismatch)?\s*$",
                               re.IGNORECASE | re.MULTILINE)


def mismatch_header(text):
    """signoff's header with the mismatch sections of the MOS, resistor and capacitor models."""
    changed, count = MISMATCH_SECTIONS.subn(lambda match: match.group(1) + "_mismatch", text)
    if count != 4:
        raise BenchError(f"the header holds {count} of the four model sections that carry mismatch")
    return changed


def copy_phases(record, copy):
    """Each input's deviation from its 288 ps step and the two rails' amplitudes, for one copy."""
    time = record["time"]
    rail_a = record[f"rap{copy}"] - record[f"ran{copy}"]
    rail_b = record[f"rbp{copy}"] - record[f"rbn{copy}"]
    clock = record[f"p0_{copy}"] - record[f"p180_{copy}"]
    offsets = []
    for end in SEGMENT_ENDS_PS:
        start = end - WINDOW_PS
        reference = last_rising(time, clock, start, end)
        offsets += [last_rising(time, rail_a, start, end) - reference,
                    last_rising(time, rail_b, start, end) - reference]
    relative = np.array(offsets) - np.arange(model.INPUTS) * STEP_PS - offsets[0]
    wrapped = model.wrap(relative, PERIOD_PS)
    deviation = wrapped - wrapped.mean()
    amplitudes = tuple(harmonic(one_period(time, rail, AMPLITUDE_START_PS), 1) for rail in (rail_a, rail_b))
    return deviation, amplitudes


def phase_run(signoff, run):
    with open(signoff["header"]) as handle:
        header = mismatch_header(handle.read())
    path = os.path.join(run, "header_mismatch.spice")
    with open(path, "w") as handle:
        handle.write(header)
    lines = decks.build_deck(path, signoff["netlist"], PHASE_DECK)
    decks.simulate(lines, run, "model_phases")
    names = [f"{name}{copy}" for copy in range(1, COPIES + 1) for name in ("rap", "ran", "rbp", "rbn")]
    names += [f"{name}_{copy}" for copy in range(1, COPIES + 1) for name in ("p0", "p180")]
    record = phase.read_waveform(os.path.join(run, "phases.txt"), names)
    return [copy_phases(record, copy) for copy in range(1, COPIES + 1)]


def seeded(data, deviation, amplitudes, nominal_ratio):
    """Nominal parameters with one copy's input phases and its rails' amplitude ratio."""
    sample = json.loads(json.dumps(data))
    ratio = amplitudes[0] / amplitudes[1] / nominal_ratio
    sample["inputs_ps"] = [float(value) for value in deviation]
    sample["amplitude"] = {"A": float(np.sqrt(ratio)), "B": float(1 / np.sqrt(ratio))}
    return sample


def report_nominal(data, found, residual):
    """Comment lines on the nominal parameters, and the rails' third harmonic and the nominal INL."""
    rail = found[32]
    print(f"* coupling gain {data['coupling']['gain']:.4g} per V, shift {data['coupling']['shift_ps']:.1f} ps")
    print(f"* converter delay {data['converter']['delay_ps']:.1f} ps, "
          f"{data['converter']['ps_per_amplitude']:.2f} ps per unit of relative amplitude")
    for code, left in residual.items():
        print(f"* code {code}: fit residual {left:+.3f} ps")
    print(f"* rail amplitude A {harmonic(rail['a'], 1):.4f} V, B {harmonic(rail['b'], 1):.4f} V at code 32")
    h3_db = max(third_harmonic_db(rail["a"]), third_harmonic_db(rail["b"]))
    return h3_db, model.largest(model.inl_lsb(model.parameters_from_dict(data)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--nominal"]):
        print("usage: python3 -m ratiophase.characterise [--nominal]", file=sys.stderr)
        return 2
    try:
        signoff = decks.environment()
        run = signoff["dir"]
        data, found, residual = rail_run(signoff, run)
        h3_db, nominal_inl = report_nominal(data, found, residual)
        if argv:
            print(f"inl_nominal_lsb = {nominal_inl:.4f}")
            return 0

        copies = phase_run(signoff, run)
        nominal_ratio = harmonic(found[32]["a"], 1) / harmonic(found[32]["b"], 1)
        print(f"* INL without mismatch {nominal_inl:.4f} LSB")
        spacing, inl = [], []
        for number, (deviation, amplitudes) in enumerate(copies, start=1):
            sample = seeded(data, deviation, amplitudes, nominal_ratio)
            with open(os.path.join(run, f"parameters_sample{number}.json"), "w") as handle:
                json.dump(sample, handle)
            spacing.append(model.largest(deviation))
            inl.append(model.largest(model.inl_lsb(model.parameters_from_dict(sample))))
            print(f"* sample {number}: inputs {' '.join(f'{value:+.2f}' for value in deviation)} ps, "
                  f"rail amplitude A/B {sample['amplitude']['A'] ** 2:.4f} of nominal, "
                  f"spacing error {spacing[-1]:.2f} ps, INL {inl[-1]:.3f} LSB")
    except (OSError, ValueError, decks.DeckError, model.ModelError, BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"h3_db = {h3_db:.2f}")
    print(f"spacing_error_ps = {max(spacing):.3f}")
    print(f"inl_lsb = {max(inl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
