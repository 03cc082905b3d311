import json

import numpy as np
import pytest

from ratiophase import characterise, linearity, model
from tests.cases import model_parameters

PERIOD = characterise.PERIOD_PS


def sine(time, delay_ps=0.0, amplitude=0.3, third=0.0):
    angle = 2 * np.pi * (time - delay_ps) / PERIOD
    return amplitude * np.sin(angle) + third * np.sin(3 * angle)


def test_third_harmonic_reads_a_tenth_as_minus_20_db():
    time = np.arange(256) * PERIOD / 256
    assert characterise.third_harmonic_db(sine(time, third=0.03)) == pytest.approx(-20.0, abs=1e-6)
    assert characterise.harmonic(sine(time, amplitude=0.4), 1) == pytest.approx(0.4)


def test_one_period_is_sampled_from_its_start_and_shift():
    time = np.linspace(0, 5 * PERIOD, 50001)
    values = characterise.one_period(time, sine(time, 100.0), 1000.0, 288.0, samples=4)
    assert values == pytest.approx(sine(1288.0 + np.arange(4) * PERIOD / 4, 100.0), abs=1e-5)
    with pytest.raises(characterise.BenchError):
        characterise.one_period(time, time, 4 * PERIOD, 288.0)


def test_a_slow_drift_over_the_period_is_taken_out():
    time = np.linspace(0, 3 * PERIOD, 30001)
    sampled = characterise.one_period(time, sine(time) + 1e-5 * time, PERIOD, samples=64)
    expected = sine(PERIOD + np.arange(64) * PERIOD / 64) + 1e-5 * PERIOD
    assert sampled == pytest.approx(expected, abs=1e-6)


def test_last_rising_crossing_in_a_window():
    time = np.arange(0, 3 * PERIOD, 7.0)
    signal = sine(time, delay_ps=100.0)
    assert characterise.last_rising(time, signal, 0, 2 * PERIOD) == pytest.approx(100 + PERIOD, abs=0.01)
    # the falling crossing half a period later is not taken
    assert characterise.last_rising(time, -signal, 0, 2 * PERIOD) == pytest.approx(100 + 1.5 * PERIOD, abs=0.01)
    with pytest.raises(characterise.BenchError):
        characterise.last_rising(time, signal, 200.0, 300.0)


def test_pair_transfer_is_drain_n_less_drain_p_over_the_tail(tmp_path):
    rows = ["v-sweep i(vuop) i(vuon)"] + [f"{v} {-(1 - v) * 1e-5} {-(1 + v) * 1e-5}"
                                          for v in np.linspace(-0.5, 0.5, 11)]
    path = tmp_path / "pair.txt"
    path.write_text("\n".join(rows) + "\n")
    volts, pair = characterise.read_pair(str(path))
    assert pair == pytest.approx(volts)


@pytest.mark.parametrize("text", ["v i j\n1 2\n", "v i j\n1 x 3\n" * 12, ""])
def test_garbled_pair_sweep_fails(tmp_path, text):
    path = tmp_path / "pair.txt"
    path.write_text(text)
    with pytest.raises(characterise.BenchError):
        characterise.read_pair(str(path))


HEADER = """* ss_hot
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
"""


def test_mismatch_header_takes_the_mismatch_sections():
    text = characterise.mismatch_header(HEADER)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert "hbt_wcs\n" in text and "dio_ss\n" in text
    assert characterise.mismatch_header(text) == text


def test_a_header_without_a_model_section_fails():
    with pytest.raises(characterise.BenchError):
        characterise.mismatch_header(HEADER.replace(".lib /kit/cornerRES.lib res_wcs\n", ""))


def record_of_copy(delays_a, delays_b, amplitude_a=0.3, amplitude_b=0.3):
    """A phase-deck record of one copy whose inputs lag their ideal places by the given delays."""
    time = np.arange(0, 54000.0, 5.0)
    record = {"time": time, "p0_1": sine(time, 50.0, 0.2), "p180_1": np.zeros_like(time)}
    rail_a, rail_b = np.zeros_like(time), np.zeros_like(time)
    starts = [0.0] + [7 * PERIOD + 4 * segment * PERIOD for segment in range(3)]
    for segment, start in enumerate(starts):
        inside = time >= start
        rail_a[inside] = sine(time[inside], 50 + 2 * segment * 288 + delays_a[segment], amplitude_a)
        rail_b[inside] = sine(time[inside], 50 + (2 * segment + 1) * 288 + delays_b[segment], amplitude_b)
    record.update({"rap1": rail_a, "ran1": np.zeros_like(time), "rbp1": rail_b, "rbn1": np.zeros_like(time)})
    return record


def test_each_input_reads_its_own_delay_with_the_mean_removed():
    delays_a, delays_b = [0.0, 2.0, 0.0, 0.0], [0.0, 0.0, 0.0, -6.0]
    deviation, (amplitude_a, amplitude_b) = characterise.copy_phases(
        record_of_copy(delays_a, delays_b, 0.31, 0.29), 1)
    expected = np.array([0, 0, 2, 0, 0, 0, 0, -6.0])
    assert deviation == pytest.approx(expected - expected.mean(), abs=0.02)
    assert (amplitude_a, amplitude_b) == pytest.approx((0.31, 0.29), rel=1e-3)


def test_a_sample_keeps_its_amplitude_ratio_against_the_nominal_one():
    data = model_parameters.sine()
    sample = characterise.seeded(data, np.arange(8.0), (0.306, 0.3), 1.0)
    assert sample["amplitude"]["A"] / sample["amplitude"]["B"] == pytest.approx(1.02)
    assert sample["amplitude"]["A"] * sample["amplitude"]["B"] == pytest.approx(1.0)
    assert sample["inputs_ps"] == list(np.arange(8.0))
    # the nominal ratio is divided out, and the nominal parameters stay as they were
    assert characterise.seeded(data, np.zeros(8), (0.306, 0.3), 1.02)["amplitude"]["A"] == pytest.approx(1.0)
    assert data["amplitude"] == {"A": 1.0, "B": 1.0}


def test_coupling_fit_finds_a_known_gain_shift_and_delay():
    data = model_parameters.sine()
    truth = json.loads(json.dumps(data))
    truth["coupling"] = {"gain": 0.8, "shift_ps": -400.0}
    params = model.parameters_from_dict(truth)
    codes = [0, 32, 63, 64]
    found = {code: {"crossing_ps": float((value + 37.0) % PERIOD)}
             for code, value in zip(codes, model.phase_ps(params, codes))}
    for hold, value in zip(("idle0", "idle4"), characterise.idle_crossings(params, [0, 4])):
        found[hold] = {"crossing_ps": float((value + 37.0) % PERIOD)}
    left = characterise.fit_coupling(data, found)
    assert data["coupling"]["gain"] == pytest.approx(0.8, rel=1e-3)
    assert data["coupling"]["shift_ps"] == pytest.approx(-400.0, abs=0.5)
    assert data["converter"]["delay_ps"] == pytest.approx(37.0, abs=0.01)
    assert max(abs(value) for value in left.values()) < 0.01


@pytest.mark.parametrize("shift", [0.0, -PERIOD / 4, 300.0])
def test_idle_coupling_moves_the_output_by_the_phasor_sum(shift):
    data = model_parameters.sine()
    data["coupling"] = {"gain": 2.0, "shift_ps": shift}
    moved = characterise.idle_crossings(model.parameters_from_dict(data), [0, 2, 4])
    omega = 2 * np.pi / PERIOD
    for idle, crossing in zip((0, 2, 4), moved):
        # 64 units on B at input 1, and the idle rail A at its input, late by the shift
        total = 64 * np.exp(-1j * omega * 288) + 2.0 * np.exp(-1j * omega * (idle * 288 + shift))
        assert crossing == pytest.approx((-np.angle(total) / omega) % PERIOD, abs=0.01)


def test_agreement_is_the_largest_difference_in_either_order():
    assert linearity.agreement([0.1, -0.2, 0.0], [0.1, 0.1, 0.05]) == pytest.approx(0.3)
    assert linearity.agreement([0.1, 0.1, 0.05], [0.1, -0.2, 0.0]) == pytest.approx(0.3)
    with pytest.raises(model.ModelError):
        linearity.agreement([0.1, 0.2], [0.1])
