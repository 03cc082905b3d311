import numpy as np
import pytest

from ratiophase import model, phase, readout, sweep
from tests import synthetic
from tests.cases import model_parameters

SWEEP_CODES = [64, 64] + list(range(64, 129))
CODES = list(range(64, 129))
PERIOD = 2304.0
LSB = 4.5


@pytest.fixture(scope="module")
def ideal_record():
    return synthetic.record(SWEEP_CODES)


def swept(extra_lsb=None, gain=1.0):
    """Figures of a synthetic sweep whose code k sits gain * k LSB plus extra_lsb[k] late."""
    extra_lsb = extra_lsb or {}
    delay = lambda code: (gain * code + extra_lsb.get(code, 0.0)) * phase.LSB_PS
    return readout.sweep_figures(synthetic.record(SWEEP_CODES, delay),
                                 synthetic.VDD, synthetic.GRID_START_PS)


# known answers

def test_ideal_sweep_reads_zero(ideal_record):
    figures = readout.sweep_figures(ideal_record, synthetic.VDD, synthetic.GRID_START_PS)
    assert figures["codes"] == CODES
    assert len(figures["dnl"]) == 64
    assert figures["phases"][-1] == pytest.approx(64.0, abs=0.01)
    assert figures["dnl_max_lsb"] == pytest.approx(0.0, abs=0.01)
    assert figures["inl_max_lsb"] == pytest.approx(0.0, abs=0.01)


def test_one_late_code_reads_a_step_up_and_down():
    figures = swept({100: 0.6})
    steps = dict(zip(CODES[1:], figures["dnl"]))
    assert steps[100] == pytest.approx(0.6, abs=0.01)
    assert steps[101] == pytest.approx(-0.6, abs=0.01)
    inl = dict(zip(CODES, figures["inl"]))
    assert inl[100] == pytest.approx(0.6 - 0.6 / 65, abs=0.01)
    assert inl[64] == pytest.approx(-0.6 / 65, abs=0.002)


def test_an_early_code_reads_negative():
    figures = swept({100: -0.6})
    assert dict(zip(CODES[1:], figures["dnl"]))[100] == pytest.approx(-0.6, abs=0.01)
    assert dict(zip(CODES, figures["inl"]))[100] == pytest.approx(-0.6 + 0.6 / 65, abs=0.01)


def test_gain_error_is_not_fitted_away():
    # every step 10% long, so the INL is a ramp from -3.2 to +3.2 LSB
    figures = swept(gain=1.1)
    assert figures["dnl"] == pytest.approx([0.1] * 64, abs=0.01)
    assert figures["inl"][0] == pytest.approx(-3.2, abs=0.01)
    assert figures["inl"][-1] == pytest.approx(3.2, abs=0.01)
    assert figures["inl_max_lsb"] == pytest.approx(3.2, abs=0.01)


@pytest.mark.parametrize("extra", [{80: 0.5, 110: -0.8}, {80: -0.8, 110: 0.5}])
def test_inl_takes_the_larger_peak_in_either_order(extra):
    figures = swept(extra)
    assert figures["inl_max_lsb"] == pytest.approx(0.8 - 0.3 / 65, abs=0.01)
    assert figures["dnl_max_lsb"] == pytest.approx(0.8, abs=0.01)


def test_inl_of_known_phases():
    assert phase.inl([0, 1, 2], [0.0, 1.0, 2.3]) == pytest.approx([-0.1, -0.1, 0.2])
    with pytest.raises(phase.WaveformError):
        phase.inl([0], [0.0])
    with pytest.raises(phase.WaveformError):
        phase.inl([0, 1], [0.0])


# missing or garbled input

def test_sweep_cut_short_fails(ideal_record):
    kept = ideal_record["time"] < 500000.0
    with pytest.raises(phase.WaveformError):
        readout.sweep_figures({name: values[kept] for name, values in ideal_record.items()},
                              synthetic.VDD, synthetic.GRID_START_PS)


def test_sweep_with_a_skipped_code_fails():
    codes = [code for code in SWEEP_CODES if code != 97]
    with pytest.raises(phase.WaveformError):
        readout.sweep_figures(synthetic.record(codes), synthetic.VDD, synthetic.GRID_START_PS)


# command line and tables

@pytest.fixture(scope="module")
def run_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run")
    delay = lambda code: (code + (0.6 if code == 100 else 0.0)) * phase.LSB_PS
    synthetic.write(folder / "record.txt", synthetic.record(SWEEP_CODES, delay))
    return folder


def test_command_prints_the_figures_and_writes_the_table(run_folder, capsys):
    status = readout.main(["sweep", "--run", str(run_folder), "--vdd", "1.2",
                           "--grid-start-ps", str(synthetic.GRID_START_PS)])
    printed = capsys.readouterr().out
    assert status == 0
    assert "* code 65: DNL " in printed and "* code 128: DNL " in printed
    assert "* code 100: DNL +0.6" in printed and "* code 101: DNL -0.6" in printed
    assert "dnl_max_lsb = 0.6" in printed
    assert "inl_max_lsb = 0.59" in printed
    table = sweep.read_run_table(run_folder / readout.SWEEP_TABLE)
    assert table["code"] == CODES
    assert table["dnl_lsb"][0] is None
    assert table["dnl_lsb"][36] == pytest.approx(0.6, abs=0.01)
    assert table["phase_lsb"][36] == pytest.approx(36.6, abs=0.01)


def test_command_on_a_missing_record_fails_and_writes_no_table(tmp_path):
    assert readout.main(["sweep", "--run", str(tmp_path), "--vdd", "1.2", "--grid-start-ps", "0"]) == 1
    assert not (tmp_path / readout.SWEEP_TABLE).exists()


TIME_REPORT = """\tCommand being timed: "signoff sim"
\tUser time (seconds): 3600.25
\tSystem time (seconds): 12.50
\tPercent of CPU this job got: 99%
"""


def test_cpu_seconds_add_user_and_system(tmp_path):
    (tmp_path / "time.txt").write_text(TIME_REPORT)
    assert sweep.cpu_seconds(tmp_path / "time.txt") == pytest.approx(3612.75)


@pytest.mark.parametrize("text", ["", TIME_REPORT.replace("System", "Kernel"),
                                  TIME_REPORT.replace("12.50", "twelve")])
def test_cpu_seconds_missing_or_garbled_fail(tmp_path, text):
    (tmp_path / "time.txt").write_text(text)
    with pytest.raises(sweep.TableError):
        sweep.cpu_seconds(tmp_path / "time.txt")
    with pytest.raises(sweep.TableError):
        sweep.cpu_seconds(tmp_path / "absent.txt")


def write_run_table(path, rows):
    path.write_text("code,phase_lsb,dnl_lsb,inl_lsb\n" + "".join(line + "\n" for line in rows))
    return path


@pytest.mark.parametrize("rows", [
    ["64,0.0,,0.0"],
    ["64,0.0,,0.0", "65,1.0,,0.0"],
    ["64,0.0,0.0,0.0", "65,1.0,0.0,0.0"],
    ["64,0.0,,0.0", "66,2.0,0.0,0.0"],
    ["64,0.0,,0.0", "65,1.0,x,0.0"],
    ["64,0.0,,0.0", "65,1.0,0.0"],
    ["64,0.0,,0.0", "65,1.0,0.0,nan"],
])
def test_garbled_run_table_fails(tmp_path, rows):
    with pytest.raises(sweep.TableError):
        sweep.read_run_table(write_run_table(tmp_path / "sweep.csv", rows))


def test_missing_run_table_fails(tmp_path):
    with pytest.raises(sweep.TableError):
        sweep.read_run_table(tmp_path / "sweep.csv")


# the model beside the transistors

def sine_law_ps(fraction):
    """Phase of a fraction of octant 0 between sine rails 45 degrees apart."""
    fraction = np.asarray(fraction, dtype=float)
    angle = np.arctan2(fraction * np.sin(np.pi / 4), (64 - fraction) + fraction * np.cos(np.pi / 4))
    return angle * PERIOD / (2 * np.pi)


def test_model_columns_follow_the_reflected_sine_law():
    # octant 1 runs from B back to A, so code 64 + f sits 288 ps less the law of 64 - f
    params = model.parameters_from_dict(model_parameters.sine())
    columns = sweep.modelled(params, CODES)
    fraction = np.arange(65)
    law = (PERIOD / 8 - sine_law_ps(64 - fraction)) / LSB
    assert columns["model_phase_lsb"] == pytest.approx(law, abs=0.005)
    first_step = law[1] - 1
    assert first_step < -0.05
    assert columns["model_dnl_lsb"][0] is None
    assert columns["model_dnl_lsb"][1] == pytest.approx(first_step, abs=0.005)
    error = law - fraction
    assert columns["model_inl_lsb"] == pytest.approx(error - error.mean(), abs=0.005)


def test_generator_writes_both_and_names_its_run(tmp_path, run_folder):
    readout.main(["sweep", "--run", str(run_folder), "--vdd", "1.2",
                  "--grid-start-ps", str(synthetic.GRID_START_PS)])
    (tmp_path / "time.txt").write_text(TIME_REPORT)
    data = model_parameters.sine()
    data["corner"] = "tt"
    model_parameters.write(tmp_path / "parameters.json", data)
    out = tmp_path / "table.csv"
    assert sweep.main(["--run", str(run_folder), "--corner", "tt", "--commit", "95ae9b2",
                       "--time", str(tmp_path / "time.txt"),
                       "--parameters", str(tmp_path / "parameters.json"), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by python3 -m ratiophase.sweep")
    assert "commit 95ae9b2" in lines[0] and "3613 CPU seconds" in lines[0] and " at tt," in lines[0]
    assert lines[3] == ",".join(sweep.COLUMNS + sweep.MODEL_COLUMNS)
    assert lines[4].startswith(f"64,0.0000,,{-0.6 / 65:.4f},0.0000,,")
    assert len(lines) == 4 + 65


@pytest.mark.parametrize("change", ["commit", "corner", "time"])
def test_generator_fails_on_a_bad_commit_corner_or_time(tmp_path, run_folder, change):
    readout.main(["sweep", "--run", str(run_folder), "--vdd", "1.2",
                  "--grid-start-ps", str(synthetic.GRID_START_PS)])
    (tmp_path / "time.txt").write_text(TIME_REPORT)
    model_parameters.write(tmp_path / "parameters.json", model_parameters.sine())
    arguments = {"--commit": "95ae9b2", "--corner": "ideal", "--time": str(tmp_path / "time.txt")}
    arguments[{"commit": "--commit", "corner": "--corner", "time": "--time"}[change]] = {
        "commit": "", "corner": "tt", "time": str(tmp_path / "absent.txt")}[change]
    out = tmp_path / "table.csv"
    argv = ["--run", str(run_folder), "--parameters", str(tmp_path / "parameters.json"), "--out", str(out)]
    for name, value in arguments.items():
        argv += [name, value]
    assert sweep.main(argv) == 1
    assert not out.exists()
