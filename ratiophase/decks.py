"""Decks of the command benches, built from signoff's header and netlist and run in ngspice."""

import glob
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
SIGNOFF = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")


class DeckError(Exception):
    pass


def environment():
    """signoff's run folder, header, netlist, supply and corner; a missing one fails."""
    missing = [name for name in SIGNOFF if name not in os.environ]
    if missing:
        raise DeckError(f"signoff environment incomplete ({', '.join(missing)})")
    values = {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in SIGNOFF}
    try:
        values["vdd"] = float(values["vdd"])
    except ValueError as error:
        raise DeckError(f"SIGNOFF_VDD is {values['vdd']}") from error
    return values


def expand(path, root=ROOT, have=frozenset()):
    """Deck lines with every project include read in place, and $ROOT filled in.

    An included file that defines a subcircuit in have is left out, so that the
    netlist from signoff, a drawn block's extraction for one, takes its place.
    """
    lines = []
    with open(os.path.join(root, path)) as handle:
        text = handle.readlines()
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


def joined(lines):
    """Lines with every continuation line joined to the one before it, outside control blocks.

    ngspice folds a continuation line to lower case before it joins it, quoted
    strings included, so a file path in quotes on a continuation line loses its
    capitals and is not found.
    """
    result, control = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        if not control and word.startswith("+") and result:
            result[-1] = result[-1].rstrip("\n") + " " + line.strip()[1:].strip() + "\n"
        else:
            result.append(line)
    return result


def build_deck(header, netlist, deck, root=ROOT):
    """A deck with signoff's models and cells, and the project cells that the netlist lacks."""
    with open(netlist) as handle:
        cells = handle.readlines()
    have = defined_subcircuits(cells)
    body = joined(expand(deck, root, have))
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
        raise DeckError("no OSDI models in the kit")
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in osdi)


def run_ngspice(deck, run, log_name):
    """The log of one batch run in the run folder; an exit code or an error line fails it."""
    with open(os.path.join(run, log_name), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(run, log_name)) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise DeckError(f"ngspice failed, see {run}/{log_name}")
    return text


def simulate(lines, run, name):
    """Writes the deck NAME.sp and the start-up file into the run folder, runs it and returns its log."""
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    deck = os.path.join(run, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.writelines(lines)
    return run_ngspice(deck, run, f"{name}.log")
