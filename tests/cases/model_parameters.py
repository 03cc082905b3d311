"""Ideal phase-model parameters: sine rails, a linear pair, equal units, no coupling."""

import json
import os

import numpy as np

PERIOD_PS = 2304.0


def sine(samples=256, amplitude=1.0):
    wave = (amplitude * np.sin(2 * np.pi * np.arange(samples) / samples)).tolist()
    return {
        "corner": "ideal",
        "period_ps": PERIOD_PS,
        "samples": samples,
        "rails": {name: {"counts": [0, 32, 64], "waveforms": [list(wave), list(wave), list(wave)]}
                  for name in "AB"},
        "inputs_ps": [0.0] * 8,
        "amplitude": {"A": 1.0, "B": 1.0},
        "pair": {"volts": [-4.0, 4.0], "current": [-4.0, 4.0]},
        "units": [1.0] * 64,
        "coupling": {"gain": 0.0, "shift_ps": 0.0},
        "converter": {"delay_ps": 0.0, "ps_per_amplitude": 0.0},
    }


def write(path, data):
    with open(path, "w") as handle:
        handle.write("{\n")
        items = list(data.items())
        for index, (key, value) in enumerate(items):
            comma = "," if index < len(items) - 1 else ""
            handle.write(f"  {json.dumps(key)}: {json.dumps(value)}{comma}\n")
        handle.write("}\n")


if __name__ == "__main__":
    write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_sine.json"), sine())
