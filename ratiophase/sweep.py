"""The octant sweep's table for doc/, from a transistor run and the model at its corner."""

import argparse
import csv
import math
import os
import re
import sys

from ratiophase import model, phase, readout

COLUMNS = ["code", "phase_lsb", "dnl_lsb", "inl_lsb"]
MODEL_COLUMNS = ["model_phase_lsb", "model_dnl_lsb", "model_inl_lsb"]
COMMIT = re.compile(r"^[0-9a-f]{7,40}(-dirty)?$")
CPU_LINES = [re.compile(r"^\s*User time \(seconds\):\s*(\S+)\s*$"),
             re.compile(r"^\s*System time \(seconds\):\s*(\S+)\s*$")]


class TableError(ValueError):
    pass


def finite(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise TableError(f"{where}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise TableError(f"{where}: '{text}' is not finite")
    return value


def read_run_table(path):
    """Codes and columns of a sweep run's table; the first code has no DNL."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise TableError(f"{path}: fewer than two codes")

    table = {name: [] for name in COLUMNS}
    for number, row in enumerate(rows, start=2):
        where = f"{path}, line {number}"
        if len(row) != len(COLUMNS):
            raise TableError(f"{where}: {len(row)} fields")
        if (row[2] == "") != (number == 2):
            raise TableError(f"{where}: only the first code has no DNL")
        table["code"].append(int(finite(row[0], where)))
        table["phase_lsb"].append(finite(row[1], where))
        table["dnl_lsb"].append(None if number == 2 else finite(row[2], where))
        table["inl_lsb"].append(finite(row[3], where))
    codes = table["code"]
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise TableError(f"{path}: the codes are not in unit steps")
    return table


def modelled(params, codes):
    """The model's phase from the first code, DNL and INL over the same codes, read as the transistors' are."""
    phases_ps = model.phase_ps(params, codes)
    phases = [(value - phases_ps[0]) / params.lsb_ps for value in phases_ps]
    return {"model_phase_lsb": phases,
            "model_dnl_lsb": [None] + phase.dnl(codes, phases),
            "model_inl_lsb": phase.inl(codes, phases)}


def cpu_seconds(path):
    """User plus system seconds from the report of /usr/bin/time -v."""
    try:
        with open(path) as handle:
            text = handle.read().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from error
    total = 0.0
    for pattern in CPU_LINES:
        found = [match.group(1) for match in map(pattern.match, text) if match]
        if len(found) != 1:
            raise TableError(f"{path}: {len(found)} lines match '{pattern.pattern}'")
        total += finite(found[0], path)
    return total


def largest(values):
    return phase.worst(value for value in values if value is not None)


def write_table(path, table, title, model_title=None):
    names = COLUMNS + (MODEL_COLUMNS if model_title else [])
    summary = (f"# transistors: dnl_max_lsb {largest(table['dnl_lsb']):.4f}, "
               f"inl_max_lsb {largest(table['inl_lsb']):.4f}")
    if model_title:
        summary += (f"; model: dnl_max_lsb {largest(table['model_dnl_lsb']):.4f}, "
                    f"inl_max_lsb {largest(table['model_inl_lsb']):.4f}")
    with open(path, "w") as handle:
        handle.write(title + "\n")
        if model_title:
            handle.write(model_title + "\n")
        handle.write(summary + "\n")
        handle.write(",".join(names) + "\n")
        for index in range(len(table["code"])):
            fields = []
            for name in names:
                value = table[name][index]
                fields.append("" if value is None else str(value) if name == "code" else f"{value:.4f}")
            handle.write(",".join(fields) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="run folder of the octant_sweep bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True, help="git describe --always --dirty of the run")
    parser.add_argument("--time", required=True, help="report of /usr/bin/time -v over the run")
    parser.add_argument("--parameters", help="parameters_nominal.json of a rails run at the same corner")
    parser.add_argument("--model-commit", help="commit of the rails run, where it differs from the sweep's")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)

    try:
        for commit in [options.commit] + ([options.model_commit] if options.model_commit is not None else []):
            if not COMMIT.match(commit):
                raise TableError(f"commit '{commit}' is not an abbreviated hash")
        table = read_run_table(os.path.join(options.run, readout.SWEEP_TABLE))
        seconds = cpu_seconds(options.time)
        title = (f"# generated by python3 -m ratiophase.sweep (make octant-sweep) from the octant_sweep "
                 f"bench at {options.corner}, commit {options.commit}, {seconds:.0f} CPU seconds, "
                 f"run folder {options.run}")
        model_title = None
        if options.parameters:
            params = model.load(options.parameters)
            if params.corner != options.corner:
                raise TableError(f"{options.parameters} holds corner {params.corner}, not {options.corner}")
            table.update(modelled(params, table["code"]))
            model_title = f"# model columns from {options.parameters}" + (
                f", commit {options.model_commit}" if options.model_commit else "")
        write_table(options.out, table, title, model_title)
    except (TableError, phase.WaveformError, model.ModelError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
