"""Jitter command bench: the slope transient and the noise runs as two decks.

benches/jitter.sp holds both parts. The slope chain runs alone in a transient
with KLU, and the noise copies run alone with the sparse solver that .noise
needs, so neither run carries the other's devices. The levels and slopes that
the transient sets as control variables are handed to the noise deck.
"""

import os
import re
import sys

from ratiophase import decks

DECK = "benches/jitter.sp"
CHAIN = "* slope chain"
COPIES = "* noise copies"
NOISE_RUNS = "* noise runs"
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
    """Prelude, slope chain, noise copies, transient control and noise control of the deck."""
    chain = find(lines, 0, CHAIN)
    copies = find(lines, chain, COPIES)
    control = find(lines, copies, ".control")
    noise = find(lines, control, NOISE_RUNS)
    end = find(lines, noise, ".endc")
    return (lines[:chain], lines[chain:copies], lines[copies:control],
            lines[control + 1:noise], lines[noise:end])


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


def split_decks(lines):
    """The transient deck, the names it hands over, and the noise deck made from their values."""
    prelude, chain, copies, transient, noise = split(lines)
    names = handed_over(transient)
    handoff = [f'echo "handoff {name} = ${name}"\n' for name in names]
    first = prelude + chain + [".control\n"] + transient + handoff + [".endc\n", ".end\n"]

    def second(values):
        assignments = [f'set {name} = "{values[name]}"\n' for name in names]
        return prelude + copies + [".control\n"] + assignments + noise + [".endc\n", ".end\n"]
    return first, names, second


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
        first, names, second = split_decks(lines)
        transient_text = decks.simulate(first, run_dir, "jitter_transient")
        values = read_handoff(transient_text, names)
        text = decks.simulate(second(values), run_dir, "jitter_noise")

        printed = figures(transient_text, TRANSIENT_FIGURES) + figures(text, NOISE_FIGURES)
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
