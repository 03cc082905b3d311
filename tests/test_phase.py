import math
import os

import numpy as np
import pytest

from ratiophase import phase, readout
from tests import synthetic


def figures(kind, data, tmp_path, **options):
    path = tmp_path / "record.txt"
    synthetic.write(path, data)
    names = ["outp", "outn", "upd"] + [f"code{bit}" for bit in range(9)]
    loaded = phase.read_waveform(path, names)
    function = {"top": readout.top_figures, "walk": readout.walk_figures,
                "dnl": readout.dnl_figures}[kind]
    return function(loaded, synthetic.VDD, synthetic.GRID_START_PS, **options)


# known answers

def test_octant_reads_64_lsb():
    assert phase.relative_phases([0, 64], [100.0, 388.0]) == pytest.approx([0.0, 64.0])


def test_half_circle_reads_256_lsb():
    assert phase.relative_phases([96, 352], [50.0, 1202.0]) == pytest.approx([0.0, 256.0])


def test_octant_step_reads_64_lsb_from_a_record(tmp_path):
    data = synthetic.record([0, 0, 64, 64])
    result = figures("walk", data, tmp_path)
    assert result["codes"][:3] == [0, 0, 64]
    assert result["errors"][2] == pytest.approx(0.0, abs=0.01)
    assert result["phase_error_lsb"] == pytest.approx(0.0, abs=0.01)


def test_lsb_is_4_5_ps():
    assert phase.LSB_PS == pytest.approx(4.5)
    assert phase.relative_phases([10, 11], [0.0, 9.0])[1] == pytest.approx(2.0)


def test_later_edge_is_a_higher_phase():
    assert phase.relative_phases([0, 0], [0.0, 45.0])[1] == pytest.approx(10.0)
    assert phase.relative_phases([0, 0], [45.0, 0.0])[1] == pytest.approx(-10.0)


def test_wrap_folds_a_period():
    assert phase.wrap(2304.0 + 10.0) == pytest.approx(10.0)
    assert phase.wrap(-10.0) == pytest.approx(-10.0)
    assert phase.wrap(1500.0) == pytest.approx(1500.0 - 2304.0)


def test_multiplexer_swap_moves_code_352_by_64_lsb(tmp_path):
    codes = [0, 0, 352]
    good = figures("walk", synthetic.record(codes, lambda c: synthetic.mapped_delay_ps(c)), tmp_path)
    swapped = figures("walk", synthetic.record(
        codes, lambda c: synthetic.mapped_delay_ps(c, swap=(4, 6))), tmp_path)
    assert good["phase_error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert swapped["errors"][-1] == pytest.approx(-64.0, abs=0.01)


def test_ideal_mapping_is_linear():
    for code in range(512):
        expected = code * phase.LSB_PS
        assert phase.wrap(synthetic.mapped_delay_ps(code) - expected) == pytest.approx(0.0, abs=1e-9)


# the edge that is read

def test_rising_edges_carry_the_phase(tmp_path):
    data = synthetic.record([0, 0, 64], falling_fixed=True)
    result = figures("walk", data, tmp_path)
    assert result["errors"][-1] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_crossing_of_a_curved_edge_sampled_every_14_ps(sign):
    # uneven samples about 14 ps apart, each edge read at half of a tanh of 60 ps,
    # with its crossing moved across a whole sample interval
    time = np.cumsum(np.tile([13.0, 15.0, 14.0], 40))
    straight, found = [], []
    for shift in np.arange(0.0, 14.0, 0.7):
        exact = time[20] + shift
        signal = sign * (np.tanh((time - exact) / 60.0 + math.atanh(0.5)) - 0.5)
        found.append(phase.crossings(time, signal, rising=sign > 0)[0] - exact)
        straight.append(np.interp(0.0, signal * sign, time) - exact)
    assert max(map(abs, straight)) > 0.3
    assert max(map(abs, found)) < 0.03


def test_crossing_next_to_the_first_sample_falls_back_to_a_straight_line():
    time = np.array([0.0, 10.0, 20.0])
    assert phase.crossings(time, np.array([-1.0, 1.0, 3.0])) == pytest.approx([5.0])


def test_falling_edges_alone_would_miss_the_step():
    time = np.arange(0.0, 10000.0, 1.0)
    rising = synthetic.trapezoid(time - 300.0, np.full_like(time, 1000.0))
    edges = phase.crossings(time, rising - 0.5, rising=True)
    falls = phase.crossings(time, rising - 0.5, rising=False)
    assert edges[0] == pytest.approx(300.0, abs=0.01)
    assert falls[0] == pytest.approx(1300.0, abs=0.01)


# DNL

def test_dnl_of_an_ideal_record_is_zero(tmp_path):
    codes = [61] + list(range(61, 73))
    result = figures("dnl", synthetic.record(codes), tmp_path)
    assert result["dnl_max_lsb"] == pytest.approx(0.0, abs=0.01)


def test_dnl_reads_a_known_step(tmp_path):
    codes = [61] + list(range(61, 73))
    extra = {72: 0.6 * phase.LSB_PS}
    delay = lambda code: code * phase.LSB_PS + extra.get(code, 0.0)
    result = figures("dnl", synthetic.record(codes, delay), tmp_path)
    assert result["dnl"][-1] == pytest.approx(0.6, abs=0.01)
    assert result["dnl_max_lsb"] == pytest.approx(0.6, abs=0.01)


def test_dnl_is_normalised_to_the_ideal_lsb():
    # every step 10% short: a mean-step normalisation would read zero
    codes = list(range(61, 73))
    phases = [0.9 * (code - 61) for code in codes]
    assert phase.worst(phase.dnl(codes, phases)) == pytest.approx(0.1)


def test_dnl_needs_unit_steps():
    with pytest.raises(phase.WaveformError):
        phase.dnl([61, 63], [0.0, 2.0])


# worst picks the magnitude, in either order

@pytest.mark.parametrize("values", [[0.1, -0.4, 0.3], [0.3, -0.4, 0.1], [-0.4, 0.3, 0.1]])
def test_worst_takes_the_largest_magnitude(values):
    assert phase.worst(values) == pytest.approx(0.4)


@pytest.mark.parametrize("values", [[0.2, 0.5], [0.5, 0.2]])
def test_worst_of_two_in_both_orders(values):
    assert phase.worst(values) == pytest.approx(0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(phase.WaveformError):
        phase.worst([])
    with pytest.raises(phase.WaveformError):
        phase.worst([0.1, math.nan])


# duty

@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.62])
def test_duty_of_a_known_signal(fraction):
    time = np.arange(0.0, 20 * phase.PERIOD_PS, 2.0)
    signal = synthetic.trapezoid(time - 100.0, np.full_like(time, fraction * phase.PERIOD_PS))
    assert phase.duty(time, signal, 0.5) == pytest.approx(100 * fraction, abs=0.05)


def test_duty_of_the_complement():
    time = np.arange(0.0, 20 * phase.PERIOD_PS, 2.0)
    signal = synthetic.trapezoid(time - 100.0, np.full_like(time, 0.3 * phase.PERIOD_PS))
    assert phase.duty(time, 1.0 - signal, 0.5) == pytest.approx(70.0, abs=0.05)


# the top record

TOP_CODES = [352] * 4 + [96] * 2 + [352] * 2 + [192] * 2 + [448] * 2 + [192] * 3

# start of window k of a synthetic record, in ps
WINDOW_PS = 12820.0
UPDATE_PS = 4 * phase.PERIOD_PS


def window_start(index):
    return WINDOW_PS + index * UPDATE_PS


def off_in_window(offsets_lsb):
    """A drift that puts every edge of window k off by offsets_lsb[k] LSB."""
    def drift(time):
        extra = np.zeros_like(time)
        for index, offset in offsets_lsb.items():
            inside = (time >= window_start(index)) & (time < window_start(index + 1))
            extra = extra + np.where(inside, offset * phase.LSB_PS, 0.0)
        return extra
    return drift


def edge_ns(count):
    """Time of a synthetic record's rising edge of code 352, from the grid start."""
    return (352 * phase.LSB_PS + count * phase.PERIOD_PS) / 1000


def test_top_figures_of_an_ideal_step(tmp_path):
    result = figures("top", synthetic.record(TOP_CODES), tmp_path)
    assert result["step_error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert result["settle_lsb"] == pytest.approx(0.0, abs=0.01)
    assert result["drift_lsb"] == pytest.approx(0.0, abs=0.01)
    assert result["start_ns"] == pytest.approx(edge_ns(5), abs=0.01)
    assert result["duty_pct"] == pytest.approx([50.0, 50.0], abs=0.05)


def test_top_reads_a_short_step(tmp_path):
    delay = lambda code: code * phase.LSB_PS - (3 * phase.LSB_PS if code == 352 else 0.0)
    result = figures("top", synthetic.record(TOP_CODES, delay), tmp_path)
    assert result["step_error_lsb"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("offset_lsb", [2.0, -2.0])
def test_start_is_the_first_edge_on_the_settled_phase(tmp_path, offset_lsb):
    # every edge 2 LSB off until 18 ns, so the edge at 17.71 ns is the first one on
    drift = lambda time: np.where(time < 18000.0, offset_lsb * phase.LSB_PS, 0.0)
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=drift), tmp_path)
    assert result["start_ns"] == pytest.approx(edge_ns(7), abs=0.01)
    assert result["settle_lsb"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.5, -0.3), (-0.3, 0.5)])
def test_start_follows_the_later_excursion(tmp_path, first, second):
    def drift(time):
        early = (time > 13500.0) & (time < 14500.0)
        late = (time > 18500.0) & (time < 19000.0)
        return phase.LSB_PS * (first * early + second * late)
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=drift), tmp_path)
    assert result["start_ns"] == pytest.approx(edge_ns(8), abs=0.01)


@pytest.mark.parametrize("size_lsb, count", [(0.05, 5), (0.15, 8)])
def test_start_tolerance_is_a_tenth_of_an_lsb(tmp_path, size_lsb, count):
    drift = lambda time: np.where((time > 18500.0) & (time < 19000.0), size_lsb * phase.LSB_PS, 0.0)
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=drift), tmp_path)
    assert result["start_ns"] == pytest.approx(edge_ns(count), abs=0.01)


def test_start_ignores_the_steps_and_their_settling(tmp_path):
    # code 96 is 5 LSB off, and the first update after the step back to 352 is 2 LSB off
    delay = lambda code: code * phase.LSB_PS + (5 * phase.LSB_PS if code == 96 else 0.0)
    result = figures("top", synthetic.record(TOP_CODES, delay, drift_ps=off_in_window({6: 2.0})),
                     tmp_path)
    assert result["start_ns"] == pytest.approx(edge_ns(5), abs=0.01)
    assert result["step_error_lsb"] == pytest.approx(5.0, abs=0.01)
    assert result["settle_lsb"] == pytest.approx(2.0, abs=0.01)


def test_start_is_judged_against_the_later_hold_of_352(tmp_path):
    # the whole first hold sits 1 LSB off the phase that code 352 settles to later
    drift = lambda time: np.where(time < 50000.0, phase.LSB_PS, 0.0)
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=drift), tmp_path)
    assert "start_ns" not in result and "settle_lsb" not in result
    assert result["unsettled_ns"] == pytest.approx(edge_ns(20), abs=0.01)


def test_top_steps_are_every_180_degree_step_in_order(tmp_path):
    result = figures("top", synthetic.record(TOP_CODES), tmp_path)
    assert [step["codes"] for step in result["steps"]] == [(352, 96), (96, 352), (192, 448), (448, 192)]


@pytest.mark.parametrize("offsets, worst", [
    ({4: 0.4, 6: -0.7, 10: 0.2, 12: -0.3}, 0.7),
    ({4: -0.7, 6: 0.4, 10: -0.3, 12: 0.2}, 0.7),
    ({4: 0.1, 6: 0.2, 10: 0.3, 12: -0.9}, 0.9),
    ({4: -0.9, 6: 0.3, 10: 0.2, 12: 0.1}, 0.9),
])
def test_settling_is_the_worst_first_update_after_a_180_degree_step(tmp_path, offsets, worst):
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=off_in_window(offsets)), tmp_path)
    assert [step["settle_lsb"] for step in result["steps"]] == pytest.approx(
        [abs(offsets[index]) for index in (4, 6, 10, 12)], abs=0.01)
    assert result["settle_lsb"] == pytest.approx(worst, abs=0.01)


def test_settling_is_read_on_the_last_edge_of_the_first_update(tmp_path):
    # after the step to 96 the phase falls from 8 LSB off to 0.45 LSB off at the
    # update's last edge, 7044 ps after the switch
    def drift(time):
        since = time - window_start(4)
        inside = (since >= 0) & (since < UPDATE_PS)
        return np.where(inside, phase.LSB_PS * (8.0 - 7.55 * since / 7044.0), 0.0)
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=drift), tmp_path)
    assert result["steps"][0]["settle_lsb"] == pytest.approx(0.45, abs=0.02)


def test_a_90_degree_step_is_not_read(tmp_path):
    # the step from 352 to 192, a quarter circle and a half octant, switches at window 8
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=off_in_window({8: 3.0})), tmp_path)
    assert result["settle_lsb"] == pytest.approx(0.0, abs=0.01)


def test_every_step_error_is_printed_and_96_to_352_judged(tmp_path):
    delay = lambda code: code * phase.LSB_PS + (2 * phase.LSB_PS if code == 448 else 0.0)
    result = figures("top", synthetic.record(TOP_CODES, delay), tmp_path)
    assert result["step_error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert [step["step_error_lsb"] for step in result["steps"]] == pytest.approx([0, 0, 2, 2], abs=0.01)


def test_holds_are_runs_of_one_code():
    assert readout.holds([5, 5, 7, 5, 5, 5]) == [(5, 0, 1), (7, 2, 2), (5, 3, 5)]


@pytest.mark.parametrize("settled_edges, judged", [(2, False), (3, True)])
def test_start_needs_three_edges_after_it(tmp_path, settled_edges, judged):
    # the first hold's last edge is edge 20, at 47.66 ns from the grid start
    end = (1000.0 + edge_ns(20 - settled_edges) * 1000) + 100.0
    drift = lambda time: np.where(time < end, phase.LSB_PS, 0.0)
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=drift), tmp_path)
    assert ("start_ns" in result) == judged
    if judged:
        assert result["start_ns"] == pytest.approx(edge_ns(20 - settled_edges + 1), abs=0.01)


@pytest.mark.parametrize("slope_sign", [1.0, -1.0])
def test_drift_is_the_change_over_the_last_update(tmp_path, slope_sign):
    # 0.3 LSB per update period, of either sign
    slope = slope_sign * 0.3 * phase.LSB_PS / (4 * phase.PERIOD_PS)
    result = figures("top", synthetic.record(TOP_CODES, drift_ps=lambda time: slope * time), tmp_path)
    assert result["drift_lsb"] == pytest.approx(0.3, abs=0.01)


def test_top_without_the_step_fails(tmp_path):
    with pytest.raises(phase.WaveformError):
        figures("top", synthetic.record([352, 352, 352, 352]), tmp_path)


def test_top_without_a_first_hold_of_352_fails(tmp_path):
    with pytest.raises(phase.WaveformError):
        figures("top", synthetic.record([96, 352, 352, 352]), tmp_path)


def test_top_with_a_later_code_held_one_update_fails(tmp_path):
    with pytest.raises(phase.WaveformError, match="one update"):
        figures("top", synthetic.record([352] * 4 + [96] + [352] * 3), tmp_path)


def test_top_with_a_short_last_hold_fails(tmp_path):
    # the record ends two updates after the step back to 352
    data = synthetic.record([352] * 4 + [96] * 2 + [352] * 2)
    kept = data["time"] < window_start(8) + 500.0
    with pytest.raises(phase.WaveformError, match="three updates"):
        figures("top", {name: values[kept] for name, values in data.items()}, tmp_path)


def test_top_without_both_steps_between_96_and_352_fails(tmp_path):
    with pytest.raises(phase.WaveformError, match="352 to 96 and back"):
        figures("top", synthetic.record([352] * 4 + [96] * 3), tmp_path)


def test_top_with_code_352_held_too_briefly_fails(tmp_path):
    data = synthetic.record(TOP_CODES)
    kept = data["time"] < 50000.0
    with pytest.raises(phase.WaveformError):
        figures("top", {name: values[kept] for name, values in data.items()}, tmp_path)


def test_top_command_line_leaves_out_start_and_settling_when_unsettled(tmp_path, capsys):
    drift = lambda time: np.where(time < 50000.0, phase.LSB_PS, 0.0)
    synthetic.write(tmp_path / "record.txt", synthetic.record(TOP_CODES, drift_ps=drift))
    (tmp_path / "run.log").write_text("circuit_power_mw = 13.0\n")
    (tmp_path / "build" / "logic").mkdir(parents=True)
    write_power(tmp_path / "build" / "logic", 8e-4).rename(tmp_path / "build" / "logic" / "power_tt.json")
    previous = os.getcwd()
    os.chdir(tmp_path)
    try:
        status = readout.main(["top", "--run", str(tmp_path), "--vdd", "1.2", "--process", "tt",
                               "--grid-start-ps", str(synthetic.GRID_START_PS)])
    finally:
        os.chdir(previous)
    printed = capsys.readouterr().out
    assert status == 0
    assert "drift_lsb = " in printed and "step_error_lsb = " in printed
    assert "\nstart_ns" not in printed and "\nsettle_lsb" not in printed
    assert "start_ns and settle_lsb not judged" in printed
    assert "power_mw = 13.800" in printed


# missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(phase.WaveformError):
        phase.read_waveform(tmp_path / "absent.txt", ["outp"])


def test_node_voltage_columns_are_found_by_node_name(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time v(outp)\n0 0\n1e-12 1\n2e-12 0\n")
    assert list(phase.read_waveform(path, ["outp"])["outp"]) == [0.0, 1.0, 0.0]
    assert list(phase.read_waveform(path, ["outp"])["time"]) == pytest.approx([0.0, 1.0, 2.0])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("time outp\n0 0\n1e-12 1\n2e-12 0\n")
    with pytest.raises(phase.WaveformError):
        phase.read_waveform(path, ["outp", "outn"])


@pytest.mark.parametrize("body", ["0 0\n1e-12 x\n2e-12 0\n", "0 0\n1e-12\n2e-12 0\n",
                                  "0 0\n1e-12 nan\n2e-12 0\n", "0 0\n0 1\n2e-12 0\n", ""])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "record.txt"
    path.write_text("time outp\n" + body)
    with pytest.raises(phase.WaveformError):
        phase.read_waveform(path, ["outp"])


def test_record_without_output_edges_fails(tmp_path):
    data = synthetic.record([0, 0, 64])
    data["outp"] = np.zeros_like(data["outp"])
    data["outn"] = np.zeros_like(data["outn"])
    with pytest.raises(phase.WaveformError):
        figures("walk", data, tmp_path)


def test_undecided_code_pin_fails(tmp_path):
    data = synthetic.record([0, 0, 64])
    data["code3"] = np.full_like(data["code3"], synthetic.VDD / 2)
    with pytest.raises(phase.WaveformError):
        figures("walk", data, tmp_path)


def test_command_line_fails_on_a_garbled_record(tmp_path, capsys):
    (tmp_path / "record.txt").write_text("time outp outn\n0 0 0\n")
    assert readout.main(["walk", "--run", str(tmp_path), "--vdd", "1.2", "--grid-start-ps", "0"]) == 1


def test_command_line_prints_the_figure(tmp_path, capsys):
    synthetic.write(tmp_path / "record.txt", synthetic.record([0, 0, 32, 64]))
    assert readout.main(["walk", "--run", str(tmp_path), "--vdd", "1.2",
                         "--grid-start-ps", str(synthetic.GRID_START_PS)]) == 0
    assert "phase_error_lsb = 0.00" in capsys.readouterr().out


# power: the deck's circuit power plus the controller's estimate

def write_power(folder, total_w):
    (folder / "power.json").write_text('{"Total": {"total": %g}}' % total_w)
    return folder / "power.json"


def test_logic_power_is_read_in_milliwatts(tmp_path):
    assert readout.logic_power_mw(write_power(tmp_path, 8.02e-4)) == pytest.approx(0.802)


def test_logic_power_missing_or_garbled_fails(tmp_path):
    with pytest.raises(phase.WaveformError):
        readout.logic_power_mw(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text('{"Total": {}}')
    with pytest.raises(phase.WaveformError):
        readout.logic_power_mw(tmp_path / "bad.json")


def test_logged_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise\ncircuit_power_mw = 12.5\n")
    assert readout.logged_figure(log, "circuit_power_mw") == pytest.approx(12.5)


@pytest.mark.parametrize("text", ["", "circuit_power_mw = 1\ncircuit_power_mw = 2\n",
                                  "circuit_power_mw = nan-ish\n"])
def test_logged_figure_missing_twice_or_garbled_fails(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(phase.WaveformError):
        readout.logged_figure(log, "circuit_power_mw")
