"""Linearity command bench: the DNL deck through signoff's header and netlist.

The deck's includes are expanded in place, the kit models and cells come from
SIGNOFF_HEADER and SIGNOFF_NETLIST (the extracted unit array, once drawn), and
ngspice runs in SIGNOFF_DIR on one thread.
"""

import glob
import os
import re
import subprocess
import sys

from ratiophase import phase, readout

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
DECK = "benches/dnl.sp"
UNITS = "build/sim/pi_array.spice"
GROUPS = "build/sim/pi_array_groups.spice"
GRID_START_PS = 1025.0
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def expand(path, root=ROOT, have=frozenset(), groups=False):
    """Deck lines with every project include read in place, and $ROOT filled in.

    An included file that defines a subcircuit in have is left out, so that the
    netlist from signoff, a drawn block's extraction for one, takes its place.
    With groups, the deck itself takes the grouped array in place of the per-unit one.
    """
    lines = []
    with open(os.path.join(root, path)) as handle:
        text = handle.readlines()
    if groups:
        text = grouped_array(text)
    for line in text:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            included = expand(match.group(1), root, have)
            if not defined_subcircuits(included) & have:
                lines.extend(included)
        else:
            lines.append(line.replace("$ROOT", root))
    return lines


def defined_subcircuits(lines):
    return {match.group(1).lower() for match in map(SUBCKT.match, lines) if match}


def grouped_array(lines):
    """Deck lines with the per-unit array include replaced by the grouped array's."""
    swapped, found = [], False
    for line in lines:
        match = INCLUDE.match(line)
        if match and match.group(1) == UNITS:
            line, found = line.replace(UNITS, GROUPS), True
        swapped.append(line)
    if not found:
        raise phase.WaveformError(f"the deck does not include {UNITS}")
    return swapped


def build_deck(header, netlist, root=ROOT, deck=DECK, groups=False):
    """A deck, the DNL deck unless named, with signoff's models and cells, and the project cells it lacks.

    With groups, the DNL deck's per-unit array gives way to the grouped one, as the
    linearity bench draws no mismatch.
    """
    with open(netlist) as handle:
        cells = handle.readlines()
    have = defined_subcircuits(cells)
    body = expand(deck, root, have, groups)
    title, body = body[0], body[1:]
    extra = []
    for path in sorted(glob.glob(os.path.join(root, "build", "xschem", "*.spice"))):
        with open(path) as handle:
            cell = handle.readlines()
        if not defined_subcircuits(cell) & have:
            extra.extend(cell)
    cells_kit = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    return ([title, f".include {header}\n", f".include {netlist}\n", f".include {cells_kit}\n"]
            + extra + body)


def spiceinit():
    osdi = sorted(glob.glob(os.path.join(KIT, "libs.tech", "ngspice", "osdi", "*.osdi")))
    if not osdi:
        raise phase.WaveformError("no OSDI models in the kit")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi)


def run_ngspice(deck, run, log_name):
    """The log of one batch run in the run folder; an exit code or an error line fails it."""
    with open(os.path.join(run, log_name), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(run, log_name)) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise phase.WaveformError(f"ngspice failed, see {run}/{log_name}")
    return text


def main():
    try:
        run = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"linearity: signoff environment incomplete ({error})", file=sys.stderr)
        return 2

    try:
        with open(os.path.join(run, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        deck = os.path.join(run, "dnl_deck.sp")
        with open(deck, "w") as handle:
            handle.writelines(build_deck(header, netlist, groups=True))
    except (OSError, phase.WaveformError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    try:
        run_ngspice(deck, run, "ngspice.log")
    except phase.WaveformError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    return readout.main(["dnl", "--run", run, "--vdd", str(vdd),
                         "--grid-start-ps", str(GRID_START_PS)])


if __name__ == "__main__":
    sys.exit(main())
