"""Datasheet plots from the run folders of one `signoff run` and the recorded octant sweep.

    python3 doc/plots.py RUN_FOLDER LABEL

RUN_FOLDER is the configuration's output folder of a `signoff run` (for example
build/signoff/ratiophase), and LABEL names that run in each plot's title.
"""

import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from ratiophase import model, phase  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
DNL_LINE = re.compile(r"^\* code (\d+): DNL ([-+0-9.]+) LSB on transistors, ([-+0-9.]+) LSB from the model")


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name), dpi=90)
    plt.close(figure)


def phase_and_inl(run, label):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    codes = np.arange(model.CODES)
    for corner in CORNERS:
        params = model.load(os.path.join(run, "spec", "model", corner, "parameters_nominal.json"))
        phases = model.phase_ps(params, codes)
        inl = model.inl_from_phases(phases, params.lsb_ps, params.period_ps)
        if corner == "tt":
            top.plot(codes, (phases - phases[0]) / params.lsb_ps, color="black")
        bottom.plot(codes, inl, label=f"{corner}, nominal")
    worst = []
    for path in sorted(glob.glob(os.path.join(run, "spec", "model", "*", "parameters_sample*.json"))):
        inl = model.inl_lsb(model.load(path))
        worst.append((model.largest(inl), path, inl))
    largest, path, inl = max(worst, key=lambda entry: entry[0])
    corner = os.path.basename(os.path.dirname(path))
    sample = re.search(r"sample(\d+)", path).group(1)
    bottom.plot(codes, inl, color="grey", linewidth=0.8, label=f"{corner}, mismatched copy {sample}")
    top.set_ylabel("phase at tt (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.legend(fontsize=7, ncol=2)
    top.set_title(f"Output phase and INL over 512 codes, model ({label})", fontsize=9)
    save(figure, "phase_inl.png")


def dnl_window(run, label):
    figure, axes = plt.subplots(1, 1, figsize=(7, 3.5))
    for index, corner in enumerate(CORNERS):
        with open(os.path.join(run, "spec", "linearity", corner, "command.log")) as handle:
            rows = [match.groups() for match in map(DNL_LINE.match, handle) if match]
        if not rows:
            raise SystemExit(f"no DNL lines in the linearity log at {corner}")
        codes = np.array([int(row[0]) for row in rows])
        color = f"C{index}"
        axes.plot(codes, [float(row[1]) for row in rows], "o-", color=color, label=f"{corner}, transistors")
        axes.plot(codes, [float(row[2]) for row in rows], "x--", color=color, label=f"{corner}, model")
    axes.axhline(0.5, color="red", linewidth=0.8)
    axes.axhline(-0.5, color="red", linewidth=0.8)
    axes.set_xlabel("code (step from the code before)")
    axes.set_ylabel("DNL (LSB)")
    axes.legend(fontsize=6, ncol=2)
    axes.set_title(f"DNL over codes 61 to 72, extracted array and model ({label})", fontsize=9)
    save(figure, "dnl_61_72.png")


def octant_sweep():
    path = os.path.join(HERE, "octant_sweep_tt.csv")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    codes = np.array([int(row["code"]) for row in rows])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for key, style, name in (("dnl_lsb", "o-", "transistors"), ("model_dnl_lsb", "x--", "model")):
        if key in rows[0]:
            values = np.array([float(row[key]) if row[key] else np.nan for row in rows])
            top.plot(codes, values, style, markersize=3, label=name)
    for key, style, name in (("inl_lsb", "o-", "transistors"), ("model_inl_lsb", "x--", "model")):
        if key in rows[0]:
            values = np.array([float(row[key]) if row[key] else np.nan for row in rows])
            bottom.plot(codes, values, style, markersize=3, label=name)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL over the sweep (LSB)")
    bottom.set_xlabel("code")
    top.legend(fontsize=7)
    with open(path) as handle:
        commits = re.findall(r"commit (\w+)", handle.readline() + handle.readline())
    if len(commits) != 2:
        raise SystemExit(f"{path} does not name the sweep's and the model's commits")
    top.set_title(f"Octant sweep at tt, transistors (commit {commits[0]}) and model (commit {commits[1]})",
                  fontsize=9)
    save(figure, "octant_sweep.png")


def output_waveform(run, label):
    record = phase.read_waveform(os.path.join(run, "spec", "top", "tt", "record.txt"), ["outp", "outn"])
    time = record["time"] / 1000
    inside = (time > 80) & (time < 85)
    figure, axes = plt.subplots(1, 1, figsize=(7, 2.8))
    axes.plot(time[inside], record["outp"][inside], label="OUTP")
    axes.plot(time[inside], record["outn"][inside], label="OUTN")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.legend(fontsize=7)
    axes.set_title(f"Outputs into 50 fF, code 352, top bench at tt ({label})", fontsize=9)
    save(figure, "output_waveform.png")


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    run, label = argv
    phase_and_inl(run, label)
    dnl_window(run, label)
    output_waveform(run, label)
    octant_sweep()


if __name__ == "__main__":
    main(sys.argv[1:])
