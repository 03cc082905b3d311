"""Jitter command bench: a slope transient, a clock-pair bias transient and the noise runs.

benches/jitter.sp holds the three parts, and each runs as its own deck, the two
transients with KLU and the noise copies with the sparse solver that .noise
needs. The levels and slopes that the slope transient sets are handed to the
noise deck, and so is the divider's delay per millivolt of VB, which we work
out here from the shifts that the bias transient reads.
"""

import math
import os
import re
import sys

from ratiophase import decks

DECK = "benches/jitter.sp"
CHAIN = "* slope chain"
BIAS = "* clock-pair bias copies"
COPIES = "* noise copies"
BIAS_RUNS = "* clock-pair bias runs"
NOISE_RUNS = "* noise runs"
PHASES = ("0", "45", "90", "135")
INPUT_PERIOD_PS = 1e12 / 3.472e9
LARGEST_PS_PER_MV = 10
DELAY_PER_MV = "vb_delay_ps_per_mv"
SET = re.compile(r"^\s*set\s+([\w$]+)\s*=", re.IGNORECASE)
FOREACH = re.compile(r"^\s*foreach\s+(\w+)\s+(.+)$", re.IGNORECASE)
HANDOFF = re.compile(r"^handoff (\w+) = (\S+)\s*$")
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
TRANSIENT_FIGURES = "* crossing levels and slopes"
NOISE_FIGURES = "* DC offset of each copy"


class BenchError(Exception):
    pass


def find(lines, start, prefix):
    for index in range(start, len(lines)):
        if lines[index].strip().lower().startswith(prefix.lower()):
            return index
    raise BenchError(f"{DECK} has no line '{prefix}' after line {start + 1}")


def split(lines):
    """Prelude, slope chain, bias copies, noise copies, and the control of each run."""
    chain = find(lines, 0, CHAIN)
    bias = find(lines, chain, BIAS)
    copies = find(lines, bias, COPIES)
    control = find(lines, copies, ".control")
    bias_runs = find(lines, control, BIAS_RUNS)
    noise = find(lines, bias_runs, NOISE_RUNS)
    end = find(lines, noise, ".endc")
    return (lines[:chain], lines[chain:bias], lines[bias:copies], lines[copies:control],
            lines[control + 1:bias_runs], lines[bias_runs:noise], lines[noise:end])


def handed_over(transient_control):
    """Names of the control variables that the transient sets, foreach loops unrolled."""
    names, loop = [], None
    for line in transient_control:
        words = line.split()
        match = FOREACH.match(line)
        if match:
            loop = (match.group(1), match.group(2).split())
            continue
        if words and words[0].lower() == "end":
            loop = None
            continue
        match = SET.match(line)
        if not match:
            continue
        pattern = match.group(1)
        if "$" in pattern:
            if loop is None or f"${loop[0]}" not in pattern:
                raise BenchError(f"cannot name the variable set by: {line.strip()}")
            found = [pattern.replace(f"${loop[0]}", item) for item in loop[1]]
        else:
            found = [pattern]
        names.extend(name for name in found if name not in names)
    if not names:
        raise BenchError("the transient part sets no control variable")
    return names


def read_handoff(text, names):
    """{name: value} of the handoff lines in a transient log, every name present."""
    values = {}
    for line in text.splitlines():
        match = HANDOFF.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"the transient handed over no value for {', '.join(missing)}")
    for name, value in values.items():
        try:
            float(value)
        except ValueError as error:
            raise BenchError(f"the transient handed over '{value}' for {name}") from error
    return values


def delay_per_millivolt(values):
    """The divider's delay per mV of VB, the mean of the stepped copy's shifts at the four phase pairs.

    The copies may settle a whole number of input periods apart, so each shift is
    taken modulo the input period. The pairs still differ while the copies settle,
    but a shift of over 10 ps per mV means that the two copies run in different
    states, and fails.
    """
    step = float(values["vb_step_mv"])
    if not math.isfinite(step) or step == 0:
        raise BenchError(f"the bias copies' VB step is {step} mV")
    shifts = []
    for phase in PHASES:
        shift = float(values[f"vb_shift{phase}"])
        if not math.isfinite(shift):
            raise BenchError(f"the bias copies' shift at phase {phase} is {shift}")
        shifts.append(shift - INPUT_PERIOD_PS * round(shift / INPUT_PERIOD_PS))
    if max(map(abs, shifts)) > LARGEST_PS_PER_MV * abs(step):
        listed = ", ".join(f"{shift:.3g}" for shift in shifts)
        raise BenchError(f"the bias copies run in different states (shifts {listed} ps)")
    return sum(shifts) / len(shifts) / step


def deck(prelude, part, control):
    return prelude + part + [".control\n"] + control + [".endc\n", ".end\n"]


def handoff(names):
    return [f'echo "handoff {name} = ${name}"\n' for name in names]


def split_decks(lines):
    """The slope and bias decks, the names each hands over, and the noise deck made from values."""
    prelude, chain, bias, copies, transient, bias_runs, noise = split(lines)
    names = handed_over(transient)
    bias_names = handed_over(bias_runs)
    first = deck(prelude, chain, transient + handoff(names))
    bias_deck = deck(prelude, bias, bias_runs + handoff(bias_names))

    def second(values):
        assignments = [f'set {name} = "{values[name]}"\n' for name in names + [DELAY_PER_MV]]
        return deck(prelude, copies, assignments + noise)
    return first, bias_deck, names, bias_names, second


def figures(text, marker):
    """The name = value lines printed after the marker, every name once."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().startswith(marker)]
    if not starts:
        raise BenchError(f"the log has no line '{marker}'")
    found, names = [], set()
    for line in lines[starts[0] + 1:]:
        match = FIGURE.match(line.strip())
        if not match:
            continue
        if match.group(1) in names:
            raise BenchError(f"the log prints {match.group(1)} twice")
        names.add(match.group(1))
        found.append(f"{match.group(1)} = {match.group(2)}")
    return found


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"jitter: signoff environment incomplete ({error})", file=sys.stderr)
        return 2

    try:
        lines = decks.build_deck(header, netlist, DECK)
        first, bias_deck, names, bias_names, second = split_decks(lines)
        transient_text = decks.simulate(first, run_dir, "jitter_transient")
        values = read_handoff(transient_text, names)
        bias_text = decks.simulate(bias_deck, run_dir, "jitter_bias")
        values[DELAY_PER_MV] = f"{delay_per_millivolt(read_handoff(bias_text, bias_names)):.6g}"
        text = decks.simulate(second(values), run_dir, "jitter_noise")

        printed = (figures(transient_text, TRANSIENT_FIGURES)
                   + [f"{DELAY_PER_MV} = {values[DELAY_PER_MV]}"]
                   + figures(text, NOISE_FIGURES))
    except (OSError, BenchError, decks.DeckError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1

    if not any(line.startswith("rms_ps =") for line in printed):
        print("jitter: the noise deck printed no rms_ps", file=sys.stderr)
        return 1
    print("\n".join(printed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
