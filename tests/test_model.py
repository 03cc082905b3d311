import json
import os
import subprocess
import sys

import numpy as np
import pytest

from ratiophase import model
from tests.cases import model_parameters

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SINE_FILE = os.path.join(ROOT, "tests", "cases", "model_sine.json")
PERIOD = 2304.0
LSB = 4.5
OMEGA = 2 * np.pi / PERIOD
TIGHT_LSB = 0.005


def late(delay_ps):
    return np.exp(-1j * OMEGA * np.asarray(delay_ps, dtype=float))


def phasor_ps(phasor):
    # a sin(w t) + b sin(w (t - d)) is the phasor a + b late(d), and it rises
    # through zero at minus its angle over w
    return -np.angle(phasor) / OMEGA


def wrapped(value_ps):
    return (np.asarray(value_ps) + PERIOD / 2) % PERIOD - PERIOD / 2


def sine_law_ps(fraction):
    """Phase of each fraction in octant 0 with sine rails 45 degrees apart."""
    fraction = np.asarray(fraction, dtype=float)
    angle = np.arctan2(fraction * np.sin(np.pi / 4), (64 - fraction) + fraction * np.cos(np.pi / 4))
    return angle / OMEGA


def ideal(**changes):
    data = model_parameters.sine()
    for key, value in changes.items():
        data[key] = value
    return data


def shifted_sine(delay_ps, samples=256):
    return np.sin(OMEGA * (np.arange(samples) * PERIOD / samples - delay_ps)).tolist()


def reference_decode(code, reflect=True):
    octant, fraction = code >> 6, code & 63
    odd = octant & 1
    steer = [(fraction >> bit) & 1 for bit in range(3)]
    steer += [int((fraction >> 3) > group) for group in range(7)]
    if reflect:
        steer = [bit ^ odd for bit in steer]
    steer.append(odd)
    on_b = np.repeat(np.array(steer, dtype=bool), [1, 2, 4] + [8] * 7 + [1])
    return (octant + odd) % 8, 2 * (octant >> 1) + 1, on_b


@pytest.fixture(scope="module")
def sine_inl():
    return model.inl_lsb(model.parameters_from_dict(ideal()))


# decoder

def test_decode_matches_the_controller():
    for code in range(512):
        input_a, input_b, on_b = model.decode(code)
        expected_a, expected_b, expected_on_b = reference_decode(code)
        assert (input_a, input_b) == (expected_a, expected_b)
        assert np.array_equal(on_b, expected_on_b)
        fraction = code & 63
        assert on_b.sum() == (64 - fraction if (code >> 6) & 1 else fraction)


def test_decode_unit_order():
    assert np.flatnonzero(model.decode(1)[2]).tolist() == [0]
    assert np.flatnonzero(model.decode(2)[2]).tolist() == [1, 2]
    assert np.flatnonzero(model.decode(8)[2]).tolist() == list(range(7, 15))
    assert np.flatnonzero(model.decode(127)[2]).tolist() == [63]
    assert model.decode(64)[2].all()
    assert model.decode(64)[:2] == (2, 1)
    assert model.decode(511)[:2] == (0, 7)


@pytest.mark.parametrize("code", [-1, 512, 3.5, "7"])
def test_a_code_outside_the_range_fails(code):
    with pytest.raises(model.ModelError):
        model.decode(code)


# known answers with sine rails

def test_sine_rails_give_the_sine_law_end_step(sine_inl):
    params = model.parameters_from_dict(ideal())
    fraction = np.arange(64)
    law = sine_law_ps(fraction)
    end_step = (PERIOD / 8 - law[63]) / LSB - 1
    first_step = law[1] / LSB - 1
    assert end_step < -0.05
    assert model.dnl_lsb(params, [64, 1, 0]) == pytest.approx([end_step, first_step, end_step],
                                                               abs=TIGHT_LSB)


def test_sine_rails_give_the_sine_law_bow(sine_inl):
    fraction = np.arange(64)
    error = sine_law_ps(fraction) - fraction * LSB
    bow = (error - error.mean()) / LSB
    assert np.max(np.abs(bow)) > 0.5
    # every octant bows the same way, so the mean over all codes is octant 0's
    assert sine_inl == pytest.approx(np.tile(bow, 8), abs=TIGHT_LSB)


def test_output_current_is_the_sum_of_both_rails():
    params = model.parameters_from_dict(ideal())
    times = np.array([-100.0, 0.0, 37.0, 500.0, 2000.0])
    expected = 40 * np.sin(OMEGA * times) + 24 * np.sin(OMEGA * (times - PERIOD / 8))
    assert model.output_current(params, 24, times) == pytest.approx(expected, abs=1e-9)
    crossing = model.phase_ps(params, [24])[0]
    assert crossing == pytest.approx(sine_law_ps(24), abs=0.01)
    assert model.output_current(params, 24, [crossing])[0] == pytest.approx(0.0, abs=1e-6)


def test_rails_pass_through_their_samples():
    # a third harmonic and an alternating part at the Nyquist rate
    samples = np.arange(256)
    wave = (np.sin(2 * np.pi * samples / 256) + 0.2 * np.sin(6 * np.pi * samples / 256)
            + 0.05 * (-1.0) ** samples)
    rail = {"counts": [0, 32, 64], "waveforms": [wave.tolist()] * 3}
    params = model.parameters_from_dict(ideal(rails={"A": rail, "B": rail}))
    times = samples * PERIOD / 256
    assert model.output_current(params, 0, times) == pytest.approx(64 * wave, abs=1e-9)
    # code 64 takes input 1 alone, 288 ps or 32 samples later
    assert model.output_current(params, 64, times) == pytest.approx(64 * np.roll(wave, 32), abs=1e-9)


def test_equal_rails_cross_halfway_whatever_their_shape():
    samples = np.arange(256)
    wave = np.sin(2 * np.pi * samples / 256) + 0.2 * np.sin(6 * np.pi * samples / 256)
    rail = {"counts": [0, 32, 64], "waveforms": [wave.tolist()] * 3}
    params = model.parameters_from_dict(ideal(rails={"A": rail, "B": rail}))
    assert model.phase_ps(params, [0, 32, 96]) == pytest.approx([0.0, 144.0, 432.0], abs=0.01)
    assert model.phase_ps(params, [16])[0] != pytest.approx(sine_law_ps(16), abs=0.5)


@pytest.mark.parametrize("moved, alone", [(3, 192), (4, 256)])
def test_one_input_delay_moves_only_the_code_that_uses_it(moved, alone):
    inputs = [0.0] * 8
    inputs[moved] = 4.5
    before = model.phase_ps(model.parameters_from_dict(ideal()), [alone, 32, 320])
    after = model.phase_ps(model.parameters_from_dict(ideal(inputs_ps=inputs)), [alone, 32, 320])
    assert (after - before) / LSB == pytest.approx([1.0, 0.0, 0.0], abs=TIGHT_LSB / 10)


def test_amplitude_error_alternates_between_octants():
    eps = 0.02
    larger, smaller = 1 + eps / 2, 1 - eps / 2
    before = model.phase_ps(model.parameters_from_dict(ideal()), [32, 96])
    after = model.phase_ps(model.parameters_from_dict(
        ideal(amplitude={"A": larger, "B": smaller})), [32, 96])

    # code 32 blends inputs 0 (A) and 1 (B), code 96 inputs 2 (A) and 1 (B)
    nominal = [phasor_ps(32 + 32 * late(288)), phasor_ps(32 * late(576) + 32 * late(288))]
    skewed = [phasor_ps(32 * larger + 32 * smaller * late(288)),
              phasor_ps(32 * larger * late(576) + 32 * smaller * late(288))]
    expected = np.subtract(skewed, nominal)
    assert expected[0] * OMEGA == pytest.approx(-np.tan(np.pi / 8) / 2 * eps, rel=0.01)
    assert expected[1] == pytest.approx(-expected[0], rel=0.01)
    assert (after - before) / LSB == pytest.approx(expected / LSB, abs=TIGHT_LSB / 10)


def test_dropped_reflection_runs_odd_octants_backwards(monkeypatch):
    params = model.parameters_from_dict(ideal())
    codes = np.arange(64, 128)
    assert np.all(np.diff(model.phase_ps(params, codes)) > 0)

    monkeypatch.setattr(model, "decode", lambda code: reference_decode(int(code), reflect=False))
    dropped = model.phase_ps(params, codes)
    assert np.all(np.diff(dropped) < 0)
    # code 64 then has the extra unit alone on input 1, and the rest on input 2
    assert dropped[0] == pytest.approx(phasor_ps(63 * late(576) + late(288)), abs=0.01)


def test_idle_pairs_couple_the_other_rail():
    gain, shift = 3.0, 40.0
    params = model.parameters_from_dict(ideal(coupling={"gain": gain, "shift_ps": shift}))
    plain = model.parameters_from_dict(ideal())
    moved = model.phase_ps(params, [0, 32]) - model.phase_ps(plain, [0, 32])

    # code 0: 64 units on input 0, so 64 idle pairs couple input 1
    code_0 = 64 + gain * 64 * late(288 + shift) / 64
    code_32 = 32 + 32 * late(288) + gain * (32 * late(shift) + 32 * late(288 + shift)) / 64
    expected = [phasor_ps(code_0) - 0.0, phasor_ps(code_32) - phasor_ps(32 + 32 * late(288))]
    assert expected[0] > 10.0 and abs(expected[1]) < expected[0] / 4
    assert moved / LSB == pytest.approx(np.array(expected) / LSB, abs=TIGHT_LSB / 10)


def test_rails_interpolate_between_measured_counts():
    shifts = {"A": [30.0, 0.0, -20.0], "B": [-25.0, 0.0, 40.0]}
    rails = {name: {"counts": [0, 32, 64], "waveforms": [shifted_sine(delay) for delay in delays]}
             for name, delays in shifts.items()}
    params = model.parameters_from_dict(ideal(rails=rails))
    phases = model.phase_ps(params, [16, 48])

    def rail(name, count):
        delays = shifts[name]
        upper = 1 if count <= 32 else 2
        weight = (count - 32 * (upper - 1)) / 32
        return (1 - weight) * late(delays[upper - 1]) + weight * late(delays[upper])

    # code 16 has 48 pairs on A (input 0) and 16 on B (input 1), code 48 the reverse
    code_16 = 48 * rail("A", 48) + 16 * rail("B", 16) * late(288)
    code_48 = 16 * rail("A", 16) + 48 * rail("B", 48) * late(288)
    expected = np.array([phasor_ps(code_16), phasor_ps(code_48)])
    assert wrapped(phases - expected) / LSB == pytest.approx([0.0, 0.0], abs=TIGHT_LSB / 10)
    # code 0 reads rail A at 64 pairs
    assert model.phase_ps(params, [0])[0] == pytest.approx(-20.0, abs=0.01)


def test_converter_delay_follows_the_fundamental():
    delay, per_amplitude = 50.0, 100.0
    params = model.parameters_from_dict(
        ideal(converter={"delay_ps": delay, "ps_per_amplitude": per_amplitude}))
    phases = model.phase_ps(params, [0, 16, 32])

    fraction = np.array([16, 32])
    ratio = np.abs((64 - fraction) + fraction * late(288)) / 64
    assert ratio[1] == pytest.approx(np.cos(np.pi / 8))
    expected = sine_law_ps(fraction) + per_amplitude * (ratio - 1)
    assert phases[0] == pytest.approx(delay, abs=0.01)
    assert (phases[1:] - phases[0]) / LSB == pytest.approx(expected / LSB, abs=TIGHT_LSB / 10)


def test_pair_transfer_acts_on_each_rail_before_the_sum():
    # a pair that limits at 0.5: at code 16 the B rail sits at its limit near the crossing,
    # so 48 sin(w t) = 16 x 0.5
    pair = {"volts": [-4.0, -0.5, 0.5, 4.0], "current": [-0.5, -0.5, 0.5, 0.5]}
    params = model.parameters_from_dict(ideal(pair=pair))
    expected = np.arcsin(8 / 48) / OMEGA
    assert np.sin(OMEGA * expected - np.pi / 4) < -0.5
    assert model.phase_ps(params, [16])[0] == pytest.approx(expected, abs=0.01)


def test_unit_currents_follow_the_array_order():
    units = [1.0] * 64
    units[0], units[63] = 2.0, 3.0
    params = model.parameters_from_dict(ideal(units=units))
    phases = model.phase_ps(params, [1, 127])
    # code 1 has unit 0 alone on input 1, code 127 unit 63 alone on input 1
    expected = [phasor_ps(65 + 2 * late(288)), phasor_ps(64 * late(576) + 3 * late(288))]
    assert phases == pytest.approx(expected, abs=0.01)


def test_a_current_with_two_rising_crossings_fails():
    twice = np.sin(2 * OMEGA * np.arange(256) * PERIOD / 256).tolist()
    rail = {"counts": [0, 32, 64], "waveforms": [twice, twice, twice]}
    params = model.parameters_from_dict(ideal(rails={"A": rail, "B": rail}))
    with pytest.raises(model.ModelError, match="crossings"):
        model.phase_ps(params, [5])


# INL and DNL from phases

def test_inl_uses_the_ideal_lsb():
    codes = np.arange(512)
    compressed = 0.98 * codes * LSB
    inl = model.inl_from_phases(compressed, LSB, PERIOD)
    assert inl == pytest.approx(-0.02 * (codes - 255.5), abs=1e-9)
    assert model.largest(inl) == pytest.approx(5.11, abs=1e-6)


def test_inl_of_a_garbled_phase_list_fails():
    with pytest.raises(model.ModelError):
        model.inl_from_phases(np.arange(511) * LSB, LSB, PERIOD)
    phases = np.arange(512) * LSB
    phases[7] = np.nan
    with pytest.raises(model.ModelError):
        model.inl_from_phases(phases, LSB, PERIOD)


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.5], 0.5), ([-0.5, 0.3], 0.5), ([0.5, -0.3], 0.5), ([-0.3, 0.5], 0.5)])
def test_largest_takes_the_magnitude_in_either_order(values, expected):
    assert model.largest(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, np.nan]])
def test_largest_of_nothing_fails(values):
    with pytest.raises(model.ModelError):
        model.largest(values)


# parameter file

def test_sine_file_holds_the_ideal_parameters():
    with open(SINE_FILE) as handle:
        assert json.load(handle) == model_parameters.sine()
    params = model.load(SINE_FILE)
    assert model.to_dict(params) == model_parameters.sine()
    assert params.lsb_ps == LSB


def garble(path, change):
    data = model_parameters.sine()
    change(data)
    with open(path, "w") as handle:
        json.dump(data, handle)
    return data


def set_pair(data, volts, current):
    data["pair"] = {"volts": volts, "current": current}


GARBLED = {
    "missing key": lambda data: data.pop("coupling"),
    "missing inner key": lambda data: data["converter"].pop("delay_ps"),
    "missing rail": lambda data: data["rails"].pop("B"),
    "short waveform": lambda data: data["rails"]["B"]["waveforms"][1].pop(),
    "missing waveform": lambda data: data["rails"]["A"]["waveforms"].pop(),
    "counts short of 64": lambda data: data["rails"]["A"].update(counts=[0, 32, 48]),
    "seven inputs": lambda data: data["inputs_ps"].pop(),
    "NaN sample": lambda data: data["rails"]["A"]["waveforms"][0].__setitem__(10, float("nan")),
    "NaN unit": lambda data: data["units"].__setitem__(5, float("nan")),
    "infinite delay": lambda data: data["converter"].update(delay_ps=float("inf")),
    "text amplitude": lambda data: data["amplitude"].update(A="1.0"),
    "boolean gain": lambda data: data["coupling"].update(gain=True),
    "falling pair current": lambda data: set_pair(data, [-4.0, 0.0, 4.0], [-4.0, 1.0, 0.5]),
    "pair volts out of order": lambda data: set_pair(data, [-4.0, 4.0, 3.0], [-4.0, 0.0, 4.0]),
    "flat pair": lambda data: set_pair(data, [-4.0, 4.0], [1.0, 1.0]),
    "pair lengths differ": lambda data: set_pair(data, [-4.0, 0.0, 4.0], [-4.0, 4.0]),
    "negative unit": lambda data: data["units"].__setitem__(0, -1.0),
    "fractional samples": lambda data: data.update(samples=255.5),
    "NaN samples": lambda data: data.update(samples=float("nan")),
    "text samples": lambda data: data.update(samples="256"),
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_parameters_fail(name, tmp_path, capsys):
    path = tmp_path / "garbled.json"
    data = garble(path, GARBLED[name])
    with pytest.raises(model.ModelError):
        model.parameters_from_dict(data)
    assert model.main([str(path)]) != 0
    assert "model:" in capsys.readouterr().err


def test_missing_and_unreadable_files_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(str(tmp_path / "absent.json"))
    assert model.main([str(tmp_path / "absent.json")]) != 0
    truncated = tmp_path / "truncated.json"
    with open(SINE_FILE) as handle:
        truncated.write_text(handle.read()[:500])
    assert model.main([str(truncated)]) != 0


@pytest.mark.parametrize("codes", ["61", "72-61", "61-512", "a-b"])
def test_a_garbled_code_range_fails(codes):
    assert model.main([SINE_FILE, "--codes", codes]) != 0


# command

def test_command_prints_the_sine_law_figures():
    result = subprocess.run([sys.executable, "-m", "ratiophase.model", SINE_FILE, "--codes", "61-72"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if not line.startswith("*"))
    assert set(figures) == {"inl_lsb", "dnl_max_lsb"}

    fraction = np.arange(65)
    law = sine_law_ps(fraction)
    error = law[:64] - fraction[:64] * LSB
    inl = np.max(np.abs(error - error.mean())) / LSB
    # octant 1 runs the same law, so the phases of codes 61 to 72 follow from octant 0's
    phases = np.concatenate([law[61:65], PERIOD / 8 + law[1:9]])
    dnl = np.max(np.abs(np.diff(phases) / LSB - 1))
    assert float(figures["inl_lsb"]) == pytest.approx(inl, abs=TIGHT_LSB)
    assert float(figures["dnl_max_lsb"]) == pytest.approx(dnl, abs=TIGHT_LSB)


def test_command_exits_non_zero_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "ratiophase.model", str(tmp_path / "absent.json")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.json" in result.stderr
    assert "inl_lsb" not in result.stdout


# jitter over codes

def test_jitter_at_code_0_is_the_sum_of_its_terms():
    params = model.parameters_from_dict(model_parameters.sine())
    assert model.jitter_ps(params, [0], 0.1, 0.3, 0.4)[0] == pytest.approx(np.sqrt(0.01 + 0.09 + 0.16), rel=1e-3)


def test_jitter_mid_octant_shares_the_rails_and_loses_slope():
    params = model.parameters_from_dict(model_parameters.sine())
    # two equal sines 45 degrees apart: each rail carries half the slope, and the
    # sum's slope is cos(22.5 degrees) of one rail's
    ratio = 1 / np.cos(np.pi / 8)
    expected = np.sqrt(0.1 ** 2 + 0.3 ** 2 * 0.5 + (0.4 * ratio) ** 2)
    assert model.jitter_ps(params, [32], 0.1, 0.3, 0.4)[0] == pytest.approx(expected, rel=2e-3)
    # the rail and output terms are not swapped
    swapped = np.sqrt(0.1 ** 2 + 0.4 ** 2 * 0.5 + (0.3 * ratio) ** 2)
    assert model.jitter_ps(params, [32], 0.1, 0.4, 0.3)[0] == pytest.approx(swapped, rel=2e-3)


@pytest.mark.parametrize("terms", [(float("nan"), 0.1, 0.1), (0.1, -0.2, 0.1)])
def test_garbled_jitter_terms_fail(terms):
    params = model.parameters_from_dict(model_parameters.sine())
    with pytest.raises(model.ModelError):
        model.jitter_ps(params, [0], *terms)
