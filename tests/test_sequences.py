import os

from tests.cases import code_sequences

FOLDER = os.path.dirname(code_sequences.__file__)


def test_state_files_are_current():
    for name, codes in code_sequences.SEQUENCES.items():
        with open(os.path.join(FOLDER, f"code_sequence_{name}.txt")) as handle:
            assert handle.read() == code_sequences.state_file(name, codes)


def test_state_file_steps_and_holds():
    lines = code_sequences.state_file("x", [5, 6]).splitlines()[2:]
    assert lines[0].startswith("0 ") and lines[0].endswith(" 0 -> 1")
    assert lines[-1].endswith(" 0 -> 2")
    assert lines[1].split()[1:10] == ["0s"] * 6 + ["1s", "0s", "1s"]
    assert lines[2].split()[1:10] == ["0s"] * 6 + ["1s", "1s", "0s"]


def test_long_sequences_stay_within_the_line_limit():
    text = code_sequences.state_file("long", [64, 64] + list(range(64, 129)))
    assert max(map(len, text.splitlines())) <= code_sequences.LINE_LIMIT
    listed = " ".join(line[2:] for line in text.splitlines() if line.startswith("* ") and "generated" not in line)
    assert listed.split(": ")[1].split() == [str(code) for code in [64, 64] + list(range(64, 129))]
