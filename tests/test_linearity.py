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
