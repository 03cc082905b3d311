import pytest

from ratiophase import decks


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_netlist_from_signoff_replaces_an_included_block(tmp_path):
    write(tmp_path / "benches" / "dnl.sp", "title\n.include spice/a.spice\n.include build/sim/pi_array.spice\n.tran 1p 1n\n")
    write(tmp_path / "spice" / "a.spice", ".subckt a x\n.ends\n")
    write(tmp_path / "build" / "sim" / "pi_array.spice", ".subckt pi_array x\n* merged\n.ends\n")
    write(tmp_path / "netlist.spice", ".subckt pi_array x\n* extracted\n.ends\n")
    deck = "".join(decks.build_deck("header.spice", str(tmp_path / "netlist.spice"), "benches/dnl.sp", root=str(tmp_path)))
    assert ".subckt a x" in deck
    assert "* merged" not in deck
    assert deck.startswith("title\n.include header.spice\n")


def test_included_blocks_stay_when_the_netlist_lacks_them(tmp_path):
    write(tmp_path / "benches" / "dnl.sp", "title\n.include build/sim/pi_array_groups.spice\n")
    write(tmp_path / "build" / "sim" / "pi_array_groups.spice", ".subckt pi_array_groups x\n* groups\n.ends\n")
    write(tmp_path / "netlist.spice", ".subckt pi_array x\n.ends\n")
    deck = "".join(decks.build_deck("header.spice", str(tmp_path / "netlist.spice"), "benches/dnl.sp", root=str(tmp_path)))
    assert "* groups" in deck


def test_root_is_filled_in(tmp_path):
    write(tmp_path / "benches" / "a.sp", "title\n.model m d_cosim simulation=\"$ROOT/x.so\"\n")
    write(tmp_path / "netlist.spice", "* none\n")
    deck = "".join(decks.build_deck("h", str(tmp_path / "netlist.spice"), "benches/a.sp", root=str(tmp_path)))
    assert f"{tmp_path}/x.so" in deck


def test_a_missing_deck_fails(tmp_path):
    write(tmp_path / "netlist.spice", "* none\n")
    with pytest.raises(OSError):
        decks.build_deck("h", str(tmp_path / "netlist.spice"), "benches/none.sp", root=str(tmp_path))


def test_an_incomplete_environment_fails(monkeypatch):
    for name in decks.SIGNOFF:
        monkeypatch.setenv(name, "1")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(decks.DeckError, match="SIGNOFF_HEADER"):
        decks.environment()


def test_a_garbled_supply_fails(monkeypatch):
    for name in decks.SIGNOFF:
        monkeypatch.setenv(name, "1")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(decks.DeckError):
        decks.environment()


def test_an_error_line_in_the_log_fails(tmp_path, monkeypatch):
    class Result:
        returncode = 0

    def fake_run(command, cwd, stdout, stderr):
        stdout.write("Error: unknown subckt\n")
        return Result()

    monkeypatch.setattr(decks.subprocess, "run", fake_run)
    with pytest.raises(decks.DeckError):
        decks.run_ngspice("deck.sp", str(tmp_path), "run.log")


def test_a_quoted_path_on_a_continuation_line_is_joined_with_its_case(tmp_path):
    write(tmp_path / "Work" / "benches" / "a.sp",
          "title\n.model src d_state(reset_state=0\n+ state_file=\"$ROOT/Cases/seq.txt\")\n"
          ".control\nrun\n.endc\n")
    write(tmp_path / "Work" / "netlist.spice", "* none\n")
    root = str(tmp_path / "Work")
    deck = decks.build_deck("h", root + "/netlist.spice", "benches/a.sp", root=root)
    assert f'.model src d_state(reset_state=0 state_file="{root}/Cases/seq.txt")\n' in deck
    assert not any(line.startswith("+") for line in deck)


def test_control_blocks_are_left_as_they_are():
    lines = [".control\n", "+ not a continuation\n", ".endc\n", "x1 a b\n", "+ c d\n"]
    assert decks.joined(lines) == [".control\n", "+ not a continuation\n", ".endc\n", "x1 a b c d\n"]
