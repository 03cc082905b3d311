"""Ideal ratiophase records with known phases, for the reader's tests."""

import numpy as np

from ratiophase import phase

VDD = 1.2
GRID_START_PS = 1000.0
STEP_PS = 4.0
EDGE_PS = 20.0


def mapped_delay_ps(code, swap=None):
    """Delay of an ideal converter's output for a code, through its multiplexer mapping.

    swap is a pair of multiplexer inputs whose phases are exchanged.
    """
    octant, fraction = code >> 6, code & 63
    odd = octant & 1
    input_a = (octant + odd) % 8
    input_b = 2 * (octant >> 1) + 1
    phases = list(range(8))
    if swap:
        first, second = swap
        phases[first], phases[second] = phases[second], phases[first]
    units_b = 64 - fraction if odd else fraction
    delay_a = phases[input_a] * phase.CLOCK_PS
    delay_b = phases[input_b] * phase.CLOCK_PS
    span = phase.wrap(delay_b - delay_a)
    return delay_a + span * units_b / 64


def record(codes, delay_ps=None, windows_before=1, duty=0.5, falling_fixed=False,
           drift_ps=None):
    """A record whose code k is launched on the k-th UPD rise.

    delay_ps maps a code to the delay of the rising output edge after the
    ideal grid. With falling_fixed the falling edges stay at one place on the
    grid while the rising ones move, so a reader that takes the wrong edge
    sees no phase step at all. drift_ps maps time to an extra delay of every
    edge, for start-up and drift.
    """
    if delay_ps is None:
        delay_ps = lambda code: code * phase.LSB_PS
    update_ps = 4 * phase.PERIOD_PS
    first_upd = GRID_START_PS + 2 * phase.PERIOD_PS + 300.0
    total = first_upd + (len(codes) + windows_before + 2) * update_ps
    time = np.arange(0.0, total, STEP_PS)

    # UPD high for two carrier cycles of four
    upd_phase = ((time - first_upd) % update_ps) / update_ps
    upd = np.where((upd_phase < 0.5) & (time >= first_upd), VDD, 0.0)

    # code pins change just after each UPD rise
    launches = first_upd + update_ps * np.arange(len(codes))
    index = np.searchsorted(launches + 150.0, time) - 1
    current = np.array([codes[max(i, 0)] for i in index])
    pins = {f"code{bit}": np.where((current >> bit) & 1, VDD, 0.0) for bit in range(9)}

    # output switches three cycles after each launch
    switches = launches + 3 * phase.PERIOD_PS
    held = np.searchsorted(switches, time) - 1
    rise = GRID_START_PS + np.array([delay_ps(codes[max(i, 0)]) for i in held])
    if drift_ps is not None:
        rise = rise + drift_ps(time)
    if falling_fixed:
        high = (GRID_START_PS + 1500.0 - rise) % phase.PERIOD_PS
    else:
        high = np.full_like(time, duty * phase.PERIOD_PS)
    outp = VDD * trapezoid(time - rise, high)
    outn = VDD - outp
    return {"time": time, "outp": outp, "outn": outn, "upd": upd, **pins}


def trapezoid(since_rise, high, edge=EDGE_PS):
    """0 to 1 carrier with straight edges centred on the rising and falling times."""
    u = since_rise % phase.PERIOD_PS
    inside = u <= high
    distance = np.where(inside, np.minimum(u, high - u),
                        -np.minimum(u - high, phase.PERIOD_PS - u))
    return np.clip(0.5 + distance / edge, 0.0, 1.0)


def write(path, data):
    names = ["time", "outp", "outn", "upd"] + [f"code{bit}" for bit in range(9)]
    columns = [data[name] * (1e-12 if name == "time" else 1.0) for name in names]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
