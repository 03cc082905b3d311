"""Figures of a whole-circuit or DNL transient, from its waveform record.

The record holds OUTP, OUTN, UPD and the nine CODE pins. Each UPD rise
launches a code, the code register samples it two CLK434 cycles later and
the switches move one cycle after that, so each code owns the window from
its switch edge to the next one. The last carrier crossing in a window is
the code's held phase.
"""

import argparse
import json
import os
import re
import sys

import numpy as np

from ratiophase import phase

CODE_BITS = 9
SAMPLE_CYCLES = 2
SWITCH_CYCLES = 3
GUARD_PS = 100.0
START_TOLERANCE_LSB = 0.1
START_CONFIRM = 3
SWEEP_FIRST = 64
SWEEP_LAST = 128
SWEEP_TABLE = "sweep.csv"


def code_windows(record, vdd):
    """(code, start_ps, end_ps) for every code launched by a UPD rise."""
    time = record["time"]
    rises = phase.crossings(time, record["upd"], vdd / 2)
    if rises.size < 2:
        raise phase.WaveformError("fewer than two UPD rises")
    windows = []
    for launch, next_launch in zip(rises[:-1], rises[1:]):
        sample = launch + SAMPLE_CYCLES * phase.PERIOD_PS
        code = 0
        for bit in range(CODE_BITS):
            level = np.interp(sample, time, record[f"code{bit}"])
            if abs(level - vdd / 2) < vdd / 4:
                raise phase.WaveformError(f"CODE[{bit}] undecided at {sample:.0f} ps")
            code |= int(level > vdd / 2) << bit
        windows.append((code,
                        launch + SWITCH_CYCLES * phase.PERIOD_PS,
                        next_launch + SWITCH_CYCLES * phase.PERIOD_PS))
    last = windows[-1][2]
    if last > time[-1]:
        windows.pop()
    if not windows:
        raise phase.WaveformError("no whole code window in the record")
    return windows


def window_edges(edges, window):
    """Output edges of one code window, short of the guard before its end."""
    code, start, end = window
    inside = edges[(edges > start) & (edges < end - GUARD_PS)]
    if inside.size == 0:
        raise phase.WaveformError(f"no output edge while code {code} is held")
    return inside


def output_edges(record):
    """Rising crossings of OUTP - OUTN."""
    return phase.crossings(record["time"], record["outp"] - record["outn"])


def held_offsets(edges, windows, grid_start_ps):
    """Offset from the ideal grid of the last crossing of each window, the code's held phase."""
    return [phase.grid_offset(window_edges(edges, window)[-1], grid_start_ps) for window in windows]


def holds(codes):
    """(code, first, last) window indices of each run of one code."""
    runs = []
    for index, code in enumerate(codes):
        if runs and runs[-1][0] == code:
            runs[-1][2] = index
        else:
            runs.append([code, index, index])
    return [tuple(run) for run in runs]


def top_figures(record, vdd, grid_start_ps):
    """Start-up, drift, the step error from 96 to 352, the settling of every 180 degree step, and the duty.

    Code 352 is held from the start until the output has settled, and every later
    code for at least two updates, so each step starts from a settled phase. A 180
    degree step is read on the last edge of the first update after it, against the
    last edge of its hold. Start-up is read on the first hold of 352 against a later
    hold of 352, so no step counts as start-up. Drift is read over the last two
    updates of the run, whose last hold must be three updates long, so that neither
    of them is the first after a step.
    """
    windows = code_windows(record, vdd)
    codes = [code for code, _, _ in windows]
    runs = holds(codes)
    if runs[0][0] != 352 or len(runs) < 2:
        raise phase.WaveformError(f"codes {codes} do not hold 352 from the start and then step")
    short = [code for code, first, last in runs[1:] if last == first]
    if short:
        raise phase.WaveformError(f"code {short[0]} is held for one update only")
    if runs[-1][2] - runs[-1][1] < 2:
        raise phase.WaveformError(f"the last code, {runs[-1][0]}, is not held for three updates")

    edges = output_edges(record)
    held = held_offsets(edges, windows, grid_start_ps)

    steps = []
    for (before, _, end), (after, first, last) in zip(runs[:-1], runs[1:]):
        if (after - before) % phase.CODES == phase.CODES // 2:
            error = phase.relative_phases([before, after], [held[end], held[last]])[1] - (after - before)
            steps.append({"codes": (before, after),
                          "settle_lsb": abs(phase.wrap(held[first] - held[last])) / phase.LSB_PS,
                          "step_error_lsb": abs(error)})
    pairs = [step["codes"] for step in steps]
    if (352, 96) not in pairs or (96, 352) not in pairs:
        raise phase.WaveformError(f"codes {codes} do not step from 352 to 96 and back")
    figures = {"steps": steps,
               "step_error_lsb": steps[pairs.index((96, 352))]["step_error_lsb"],
               "drift_lsb": abs(phase.wrap(held[-1] - held[-2])) / phase.LSB_PS}

    later = [last for code, _, last in runs[1:] if code == 352]
    leading = np.concatenate([window_edges(edges, window) for window in windows[:runs[0][2] + 1]])
    start_ps = start_time(leading, held[later[0]], grid_start_ps)
    if start_ps is None:
        figures["unsettled_ns"] = (leading[-1] - grid_start_ps) / 1000
    else:
        figures["start_ns"] = (start_ps - grid_start_ps) / 1000
        figures["settle_lsb"] = max(step["settle_lsb"] for step in steps)

    _, start, end = windows[-1]
    inside = (record["time"] > start) & (record["time"] < end)
    figures["duty_pct"] = [phase.duty(record["time"][inside], record[name][inside], vdd / 2)
                           for name in ("outp", "outn")]
    return figures


def start_time(edges, settled_ps, grid_start_ps, tolerance_lsb=START_TOLERANCE_LSB):
    """Time of the first edge from which every later edge stays within tolerance of the settled offset.

    None when even the last edge is off, or when the phase holds for fewer than
    START_CONFIRM edges, which is too few to call it settled.
    """
    first = None
    for edge in edges:
        error = phase.wrap(phase.grid_offset(edge, grid_start_ps) - settled_ps) / phase.LSB_PS
        if abs(error) > tolerance_lsb:
            first = None
        elif first is None:
            first = edge
    if first is None or np.count_nonzero(edges >= first) < START_CONFIRM:
        return None
    return first


def walk_figures(record, vdd, grid_start_ps):
    """Largest phase error over a walk of codes, relative to its first code."""
    windows = code_windows(record, vdd)
    codes = [code for code, _, _ in windows]
    held = held_offsets(output_edges(record), windows, grid_start_ps)
    phases = phase.relative_phases(codes, held)
    errors = phase.phase_errors(codes, phases)
    return {"phase_error_lsb": phase.worst(errors), "codes": codes, "errors": errors}


def dnl_figures(record, vdd, grid_start_ps, first=61, last=72):
    """DNL over a run of unit code steps."""
    windows = code_windows(record, vdd)
    codes = [code for code, _, _ in windows]
    held = held_offsets(output_edges(record), windows, grid_start_ps)
    wanted = list(range(first, last + 1))
    starts = [index for index in range(len(codes))
              if codes[index:index + len(wanted)] == wanted]
    if not starts:
        raise phase.WaveformError(f"codes {codes} do not step through {first} to {last}")
    begin = starts[0]
    offsets = held[begin:begin + len(wanted)]
    phases = phase.relative_phases(wanted, offsets)
    steps = phase.dnl(wanted, phases)
    return {"dnl_max_lsb": phase.worst(steps), "dnl": steps, "codes": wanted, "phases": phases}


def sweep_figures(record, vdd, grid_start_ps, first=SWEEP_FIRST, last=SWEEP_LAST):
    """DNL and INL over a run of unit code steps, the INL with no line fitted."""
    figures = dnl_figures(record, vdd, grid_start_ps, first, last)
    figures["inl"] = phase.inl(figures["codes"], figures["phases"])
    figures["inl_max_lsb"] = phase.worst(figures["inl"])
    return figures


def write_sweep_table(path, figures):
    """code, phase_lsb, dnl_lsb and inl_lsb of a sweep, the DNL of the first code left empty."""
    steps = [None] + list(figures["dnl"])
    with open(path, "w") as handle:
        handle.write("code,phase_lsb,dnl_lsb,inl_lsb\n")
        for code, held, step, error in zip(figures["codes"], figures["phases"], steps, figures["inl"]):
            step_text = "" if step is None else f"{step:.4f}"
            handle.write(f"{code},{held:.4f},{step_text},{error:.4f}\n")


def logic_power_mw(path):
    """Total power of the synthesised controller from OpenSTA's JSON report."""
    try:
        with open(path) as handle:
            report = json.load(handle)
        return float(report["Total"]["total"]) * 1e3
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise phase.WaveformError(f"{path}: no logic power ({error})") from error


def logged_figure(path, name):
    """A figure that the deck printed as 'name = value' into its log."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    try:
        with open(path) as handle:
            values = [match.group(1) for match in map(pattern.match, handle) if match]
    except OSError as error:
        raise phase.WaveformError(f"{path}: {error.strerror}") from error
    if len(values) != 1:
        raise phase.WaveformError(f"{path}: {len(values)} values of {name}")
    try:
        return float(values[0])
    except ValueError as error:
        raise phase.WaveformError(f"{path}: {name} is {values[0]}") from error


LIBERTY_OF_PROCESS = {"tt": "tt", "ss": "slow", "ff": "fast"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=["top", "walk", "dnl", "sweep"])
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding record.txt and run.log")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--process", default=os.environ.get("SIGNOFF_PROCESS", ""))
    parser.add_argument("--grid-start-ps", type=float, required=True)
    options = parser.parse_args(argv)
    if not np.isfinite(options.vdd):
        parser.error("no supply voltage (SIGNOFF_VDD or --vdd)")

    names = ["outp", "outn", "upd"] + [f"code{bit}" for bit in range(CODE_BITS)]
    try:
        record = phase.read_waveform(os.path.join(options.run, "record.txt"), names)
        if options.kind == "top":
            figures = top_figures(record, options.vdd, options.grid_start_ps)
            for step in figures["steps"]:
                print(f"* step {step['codes'][0]} to {step['codes'][1]}: "
                      f"{step['settle_lsb']:.4f} LSB off at the end of its first update, "
                      f"step error {step['step_error_lsb']:.4f} LSB")
            print(f"step_error_lsb = {figures['step_error_lsb']:.4f}")
            print(f"drift_lsb = {figures['drift_lsb']:.4f}")
            if "start_ns" in figures:
                print(f"start_ns = {figures['start_ns']:.3f}")
                print(f"settle_lsb = {figures['settle_lsb']:.4f}")
            else:
                print(f"* start_ns and settle_lsb not judged: the output is still more than "
                      f"{START_TOLERANCE_LSB} LSB off its settled phase at "
                      f"{figures['unsettled_ns']:.2f} ns, near the end of the first hold of 352")
            for value in figures["duty_pct"]:
                print(f"duty_pct = {value:.3f}")
            if options.process not in LIBERTY_OF_PROCESS:
                raise phase.WaveformError(f"no Liberty for process '{options.process}'")
            circuit = logged_figure(os.path.join(options.run, "run.log"), "circuit_power_mw")
            logic = logic_power_mw(os.path.join(
                "build", "logic", f"power_{LIBERTY_OF_PROCESS[options.process]}.json"))
            print(f"* logic power {logic:.3f} mW, an OpenSTA estimate at this corner's Liberty")
            print(f"power_mw = {circuit + logic:.3f}")
        elif options.kind == "walk":
            figures = walk_figures(record, options.vdd, options.grid_start_ps)
            for code, error in zip(figures["codes"], figures["errors"]):
                print(f"* code {code}: error {error:+.3f} LSB")
            print(f"phase_error_lsb = {figures['phase_error_lsb']:.4f}")
        elif options.kind == "dnl":
            figures = dnl_figures(record, options.vdd, options.grid_start_ps)
            for code, step in zip(figures["codes"][1:], figures["dnl"]):
                print(f"* code {code}: DNL {step:+.4f} LSB")
            print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.4f}")
        else:
            figures = sweep_figures(record, options.vdd, options.grid_start_ps)
            for code, step in zip(figures["codes"][1:], figures["dnl"]):
                print(f"* code {code}: DNL {step:+.4f} LSB")
            write_sweep_table(os.path.join(options.run, SWEEP_TABLE), figures)
            print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.4f}")
            print(f"inl_max_lsb = {figures['inl_max_lsb']:.4f}")
    except phase.WaveformError as error:
        print(f"readout error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
