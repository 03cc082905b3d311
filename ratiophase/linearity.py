"""Linearity command bench: the DNL deck on the drawn array's extraction, and the model on nominal parameters."""

import os
import sys

import numpy as np

from ratiophase import characterise, decks, model, phase, readout

DECK = "benches/dnl.sp"
GRID_START_PS = 1025.0
RECORD_NAMES = ["outp", "outn", "upd"] + [f"code{bit}" for bit in range(readout.CODE_BITS)]


def agreement(transistor, modelled):
    """Largest difference of two DNL lists over the same steps."""
    transistor, modelled = np.asarray(transistor, dtype=float), np.asarray(modelled, dtype=float)
    if transistor.shape != modelled.shape or transistor.size == 0:
        raise model.ModelError("the model and the transistors give DNL over different steps")
    return model.largest(modelled - transistor)


def main():
    try:
        signoff = decks.environment()
        run = signoff["dir"]
        lines = decks.build_deck(signoff["header"], signoff["netlist"], DECK)
        decks.simulate(lines, run, "dnl_deck")
        record = phase.read_waveform(os.path.join(run, "record.txt"), RECORD_NAMES)
        figures = readout.dnl_figures(record, signoff["vdd"], GRID_START_PS)

        data, _, _ = characterise.rail_run(signoff, run)
        steps = figures["codes"][1:]
        modelled = model.dnl_lsb(model.parameters_from_dict(data), steps)
        worst = agreement(figures["dnl"], modelled)
    except (OSError, ValueError, decks.DeckError, model.ModelError, characterise.BenchError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    for code, transistor, estimate in zip(steps, figures["dnl"], modelled):
        print(f"* code {code}: DNL {transistor:+.4f} LSB on transistors, {estimate:+.4f} LSB from the model")
    print(f"dnl_max_lsb = {figures['dnl_max_lsb']:.4f}")
    print(f"agreement_lsb = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
