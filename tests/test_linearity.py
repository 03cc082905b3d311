from ratiophase import linearity


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_netlist_from_signoff_replaces_an_included_block(tmp_path):
    write(tmp_path / "benches" / "dnl.sp", "title\n.include spice/a.spice\n.include build/sim/pi_array.spice\n.tran 1p 1n\n")
    write(tmp_path / "spice" / "a.spice", ".subckt a x\n.ends\n")
    write(tmp_path / "build" / "sim" / "pi_array.spice", ".subckt pi_array x\n* merged\n.ends\n")
    write(tmp_path / "netlist.spice", ".subckt pi_array x\n* extracted\n.ends\n")
    deck = "".join(linearity.build_deck("header.spice", str(tmp_path / "netlist.spice"), root=str(tmp_path)))
    assert ".subckt a x" in deck
    assert "* merged" not in deck
    assert deck.startswith("title\n.include header.spice\n")


def test_included_blocks_stay_when_the_netlist_lacks_them(tmp_path):
    write(tmp_path / "benches" / "dnl.sp", "title\n.include build/sim/pi_array.spice\n")
    write(tmp_path / "build" / "sim" / "pi_array.spice", ".subckt pi_array x\n* merged\n.ends\n")
    write(tmp_path / "netlist.spice", ".subckt pi_unit x\n.ends\n")
    deck = "".join(linearity.build_deck("header.spice", str(tmp_path / "netlist.spice"), root=str(tmp_path)))
    assert "* merged" in deck


def test_the_linearity_deck_takes_the_grouped_array(tmp_path):
    write(tmp_path / "benches" / "dnl.sp", "title\n.include build/sim/pi_array.spice\n.tran 1p 1n\n")
    write(tmp_path / "build" / "sim" / "pi_array.spice", ".subckt pi_array x\n* units\n.ends\n")
    write(tmp_path / "build" / "sim" / "pi_array_groups.spice", ".subckt pi_array x\n* groups\n.ends\n")
    write(tmp_path / "netlist.spice", ".subckt pi_unit x\n.ends\n")
    netlist = str(tmp_path / "netlist.spice")
    grouped = "".join(linearity.build_deck("header.spice", netlist, root=str(tmp_path), groups=True))
    assert "* groups" in grouped and "* units" not in grouped
    # the mismatch bench runs the same deck with every unit on its own
    units = "".join(linearity.build_deck("header.spice", netlist, root=str(tmp_path)))
    assert "* units" in units and "* groups" not in units


def test_a_deck_without_the_unit_array_cannot_be_grouped(tmp_path):
    write(tmp_path / "benches" / "dnl.sp", "title\n.include spice/other.spice\n")
    write(tmp_path / "spice" / "other.spice", "* other\n")
    write(tmp_path / "netlist.spice", ".subckt pi_unit x\n.ends\n")
    try:
        linearity.build_deck("header.spice", str(tmp_path / "netlist.spice"), root=str(tmp_path), groups=True)
    except linearity.phase.WaveformError:
        return
    raise AssertionError("a deck without the unit array was grouped")
