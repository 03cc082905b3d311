import pytest

from ratiophase import netlist

ARRAY = """
* two units in one group and one in another
.subckt array VSS AP OUT D0 D1
xu0 VSS AP OUT D0 unit
xu1 VSS AP OUT D0 unit
xu2 VSS AP OUT D1 unit
.ends

.subckt unit VSS AP OUT D
XMT T D VSS VSS sg13_lv_nmos w=22u l=1.2u ng=1 m=1
XMP OUT AP T VSS sg13_lv_nmos w=2.2u l=1.4u ng=1 m=1
XMC D AP D VSS sg13_lv_nmos w=1u l=1.7u ng=1 m=2
XMD OUT AP OUT VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
XR OUT AP VSS rsil w=1e-6 l=2e-6 m=1 b=0
.ends
"""


def merged_array(text=ARRAY):
    return netlist.merge(netlist.flatten(netlist.read_subcircuits(text), "array"))


def by_name(merged):
    return {name: (nodes, count) for name, nodes, _, _, count in merged}


def test_units_with_their_own_inner_nodes_stay_apart():
    devices = by_name(merged_array())
    assert devices["xu0_XMT"] == (["xu0_T", "D0", "VSS", "VSS"], 1)
    assert devices["xu1_XMP"] == (["OUT", "AP", "xu1_T", "VSS"], 1)
    assert "xu2_XMT" in devices and "xu2_XMP" in devices


def test_shared_devices_merge_with_their_m_summed():
    devices = by_name(merged_array())
    # group D0 has two units of m=2, group D1 one
    assert devices["xu0_XMC"] == (["D0", "AP", "D0", "VSS"], 4)
    assert devices["xu2_XMC"] == (["D1", "AP", "D1", "VSS"], 2)
    assert devices["xu0_XMD"] == (["OUT", "AP", "OUT", "VSS"], 3)
    assert "xu1_XMD" not in devices and "xu1_XMC" not in devices


def test_merge_keeps_the_device_count():
    total = sum(count for _, _, cell, _, count in merged_array() if cell == "sg13_lv_nmos")
    assert total == 3 * (1 + 1 + 2 + 1)


def test_drain_and_source_swapped_still_merge():
    text = (".subckt array A B G\n"
            "x1 A G B VSS sg13_lv_nmos w=1u l=1u m=1\n"
            "x2 B G A VSS sg13_lv_nmos w=1u l=1u m=1\n.ends\n")
    merged = netlist.merge(netlist.flatten(netlist.read_subcircuits(text), "array"))
    assert len(merged) == 1 and merged[0][4] == 2


@pytest.mark.parametrize("change", ["w=1.2u", "l=1.8u"])
def test_other_sizes_do_not_merge(change):
    key = "w=1u" if change.startswith("w") else "l=1.7u"
    text = ARRAY.replace("xu1 VSS AP OUT D0 unit", "xu1 VSS AP OUT D0 other") + \
        ".subckt other VSS AP OUT D\n" + f"XMC D AP D VSS sg13_lv_nmos w=1u l=1.7u ng=1 m=2\n".replace(key, change) + ".ends\n"
    devices = by_name(merged_array(text))
    assert devices["xu0_XMC"][1] == 2 and devices["xu1_XMC"][1] == 2


def test_other_gates_do_not_merge():
    text = ".subckt array A G H\nx1 A G A VSS sg13_lv_nmos w=1u l=1u m=1\nx2 A H A VSS sg13_lv_nmos w=1u l=1u m=1\n.ends\n"
    assert len(netlist.merge(netlist.flatten(netlist.read_subcircuits(text), "array"))) == 2


def test_resistors_are_not_merged():
    names = [name for name, *_ in merged_array()]
    assert {"xu0_XR", "xu1_XR", "xu2_XR"} <= set(names)


def test_written_netlist_reads_back():
    text = netlist.write("array", ["VSS", "AP", "OUT", "D0", "D1"], merged_array(), "test")
    again = netlist.read_subcircuits(text)
    assert again["array"][0] == ["VSS", "AP", "OUT", "D0", "D1"]
    assert any(line.startswith("xu0_XMD OUT AP OUT VSS sg13_lv_nmos") and line.endswith("m=3")
               for line in again["array"][1])


@pytest.mark.parametrize("text", [
    ARRAY.replace(".ends\n\n.subckt unit", "\n.subckt unit"),
    ARRAY.replace("xu2 VSS AP OUT D1 unit", "xu2 VSS AP OUT unit"),
    ARRAY.replace("m=2", "m=two"),
    ARRAY.replace("w=22u", "w"),
])
def test_garbled_netlist_fails(text):
    with pytest.raises(netlist.NetlistError):
        merged_array(text)


def test_missing_top_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.read_subcircuits(ARRAY), "pi_array")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert netlist.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


EXTRACTED = """
.subckt array VSS AP OUT D0 D1
X0 OUT AP net_1 VSS sg13_lv_nmos w=2.2u l=1.4u
C0 AP OUT 2e-15
C1 OUT AP 1f
C2 AP VSS 10f
C3 AP net_1 4e-15
C4 net_1 net_2 7e-15
C5 D0 D1 0.5f
.ends
"""


def test_wiring_sums_each_pair_of_ports():
    wires, inner = netlist.wiring(EXTRACTED, "array", ["VSS", "AP", "OUT", "D0", "D1"])
    wires = dict(wires)
    # both orders of one pair add up, and without a schematic every inner net goes to ground
    assert wires[("AP", "OUT")] == pytest.approx(3e-15)
    assert wires[("AP", "VSS")] == pytest.approx(14e-15)
    assert wires[("D0", "D1")] == pytest.approx(0.5e-15)
    assert inner == pytest.approx(11e-15)


def test_wiring_is_written_into_the_array():
    wires, inner = netlist.wiring(EXTRACTED, "array", ["VSS", "AP", "OUT", "D0", "D1"])
    text = netlist.write("array", ["VSS", "AP", "OUT", "D0", "D1"], merged_array(), "a", wires, inner, "b")
    assert "cw_AP_OUT AP OUT 3e-15" in text
    assert text.index("cw_AP_VSS") < text.index(".ends")


@pytest.mark.parametrize("text, ports", [
    (EXTRACTED, ["VSS", "AP", "OUT", "D0"]),
    (EXTRACTED.replace("0.5f", "half"), ["VSS", "AP", "OUT", "D0", "D1"]),
    (EXTRACTED.replace(".subckt array", ".subckt other"), ["VSS", "AP", "OUT", "D0", "D1"]),
    (".subckt array VSS AP\nX0 AP AP AP VSS sg13_lv_nmos w=1u l=1u\n.ends\n", ["VSS", "AP"]),
])
def test_garbled_or_mismatched_extraction_fails(text, ports):
    with pytest.raises(netlist.NetlistError):
        netlist.wiring(text, "array", ports)


@pytest.mark.parametrize("word, value", [("1.5f", 1.5e-15), ("2e-13", 2e-13), ("3meg", 3e6), ("4p", 4e-12)])
def test_spice_numbers_keep_their_scale(word, value):
    assert netlist.value_of(word) == pytest.approx(value)


UNITS = """
.subckt array VSS VBN AP OUT D0 DB0 D1 DB1
xu0 VSS VBN AP OUT D0 DB0 unit
xu1 VSS VBN AP OUT D0 DB0 unit
xu2 VSS VBN AP OUT D1 DB1 unit
.ends

.subckt unit VSS VBN AP OUT D DB
XMT T VBN VSS VSS sg13_lv_nmos w=22u l=1.2u ng=1 m=1
XMSA SA DB T VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMSB SB D T VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMA OUT AP SA VSS sg13_lv_nmos w=2.2u l=1.4u ng=1 m=1
.ends
"""

# drawn in another order, with the group of one first and its nets named by place
DRAWN_UNITS = """
.subckt array VSS VBN AP OUT D0 DB0 D1 DB1
X0 net_t9 VBN VSS VSS sg13_lv_nmos w=22u l=1.2u
X1 net_a9 DB1 net_t9 VSS sg13_lv_nmos w=1u l=0.13u
X2 net_t9 D1 net_b9 VSS sg13_lv_nmos w=1u l=0.13u
X3 VSS VBN net_t1 VSS sg13_lv_nmos w=22u l=1.2u
X4 net_a1 DB0 net_t1 VSS sg13_lv_nmos w=1u l=0.13u
X5 net_b1 D0 net_t1 VSS sg13_lv_nmos w=1u l=0.13u
X6 net_t2 VBN VSS VSS sg13_lv_nmos w=22u l=1.2u
X7 net_a2 DB0 net_t2 VSS sg13_lv_nmos w=1u l=0.13u
X8 net_b2 D0 net_t2 VSS sg13_lv_nmos w=1u l=0.13u
C0 OUT net_a9 3f
C1 AP net_b1 2f
C2 net_a1 net_t1 1f
C3 OUT net_a2 5f
C4 AP OUT 7f
.ends
"""

PORTS = ["VSS", "VBN", "AP", "OUT", "D0", "DB0", "D1", "DB1"]


def schematic_units():
    return netlist.flatten(netlist.read_subcircuits(UNITS), "array")


def test_units_are_found_by_tail_and_switches():
    units = netlist.unit_nets(schematic_units(), PORTS)
    assert units == {"xu0_T": ("0", "xu0_SA", "xu0_SB"), "xu1_T": ("0", "xu1_SA", "xu1_SB"),
                     "xu2_T": ("1", "xu2_SA", "xu2_SB")}


def test_inner_wiring_lands_on_a_unit_of_the_same_group():
    wires, unexplained = netlist.wiring(DRAWN_UNITS, "array", PORTS, schematic_units())
    wires = dict(wires)
    # the only unit of group 1 takes the 3 fF on its DB side, not one of group 0
    assert wires[("OUT", "xu2_SA")] == pytest.approx(3e-15)
    # group 0 in sorted order of the drawn tails: net_t1 is xu0, net_t2 is xu1
    assert wires[("AP", "xu0_SB")] == pytest.approx(2e-15)
    assert wires[("xu0_SA", "xu0_T")] == pytest.approx(1e-15)
    assert wires[("OUT", "xu1_SA")] == pytest.approx(5e-15)
    assert wires[("AP", "OUT")] == pytest.approx(7e-15)
    assert unexplained == 0.0


def test_inner_wiring_keeps_every_femtofarad():
    wires, _ = netlist.wiring(DRAWN_UNITS, "array", PORTS, schematic_units())
    assert sum(farads for _, farads in wires) == pytest.approx(18e-15)


@pytest.mark.parametrize("change", [
    ("X8 net_b2 D0 net_t2", "X8 net_b2 D1 net_t2"),
    ("X2 net_t9 D1 net_b9 VSS", "X2 net_t9 D1 VSS VSS"),
])
def test_a_unit_that_does_not_match_fails(change):
    with pytest.raises(netlist.NetlistError):
        netlist.wiring(DRAWN_UNITS.replace(*change), "array", PORTS, schematic_units())


def test_groups_join_the_units_of_a_group_and_keep_the_others():
    devices, renamed = netlist.grouped(schematic_units(), PORTS)
    merged = by_name(netlist.merge(devices))
    # the two units of group 0 become one of twice the devices, group 1 stays single
    assert merged["xu0_XMT"] == (["group0_T", "VBN", "VSS", "VSS"], 2)
    assert merged["xu2_XMT"] == (["group1_T", "VBN", "VSS", "VSS"], 1)
    assert "xu1_XMT" not in merged


def test_grouped_wiring_is_summed_and_loses_only_pairs_within_one_net():
    wires, _ = netlist.wiring(DRAWN_UNITS, "array", PORTS, schematic_units())
    _, renamed = netlist.grouped(schematic_units(), PORTS)
    joined = dict(netlist.join_wires(wires, renamed))
    # OUT to the DB side of both units of group 0: 0 fF on xu0 and 5 fF on xu1
    assert joined[("OUT", "group0_SA")] == pytest.approx(5e-15)
    assert joined[("AP", "group0_SB")] == pytest.approx(2e-15)
    assert joined[("OUT", "group1_SA")] == pytest.approx(3e-15)
    # the 1 fF between one unit's switch source and its own tail stays, between two group nets
    assert joined[("group0_SA", "group0_T")] == pytest.approx(1e-15)
    assert sum(joined.values()) == pytest.approx(18e-15)


def test_wiring_between_two_units_of_one_group_is_left_out_when_grouped():
    drawn = DRAWN_UNITS.replace("C4 AP OUT 7f", "C4 AP OUT 7f\nC5 net_a1 net_a2 4f")
    wires, _ = netlist.wiring(drawn, "array", PORTS, schematic_units())
    assert dict(wires)[("xu0_SA", "xu1_SA")] == pytest.approx(4e-15)
    _, renamed = netlist.grouped(schematic_units(), PORTS)
    joined = dict(netlist.join_wires(wires, renamed))
    assert sum(joined.values()) == pytest.approx(18e-15)


def test_wiring_from_ground_to_a_net_that_no_unit_explains_is_reported():
    drawn = DRAWN_UNITS.replace("C4 AP OUT 7f", "C4 AP OUT 7f\nC5 VSS net_stray 2f")
    _, unexplained = netlist.wiring(drawn, "array", PORTS, schematic_units())
    assert unexplained == pytest.approx(2e-15)


# the simulation netlist against Magic's extraction of the drawn array

BUILT = "build/sim/pi_array.spice"
DRAWN = "build/extracted/pi_array.spice"


def net_totals(path, top):
    """{(net, model): [wiring farads, junction area, junction perimeter]} of a built netlist, per port net and for inner nets as one.

    Wiring is counted under the model None.
    """
    with open(path) as handle:
        ports, body = netlist.read_subcircuits(handle.read())[top]
    known, totals = set(ports), {}

    def add(net, model, index, value):
        key = (net if net in known else "inner", model)
        totals.setdefault(key, [0.0, 0.0, 0.0])[index] += value

    for line in body:
        words = line.split()
        if words[0][0].lower() == "c" and words[1] != words[2]:
            for net in words[1:3]:
                add(net, None, 0, netlist.value_of(words[3]))
        elif words[0][0].lower() == "x":
            name, nodes, cell, parameters = netlist.split_instance(line)
            if cell not in netlist.MOS_MODELS or len(set(nodes)) == 1:
                continue
            count = float(parameters.get("m", "1"))
            for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
                add(node, cell, 1, netlist.value_of(parameters[area]) * count)
                add(node, cell, 2, netlist.value_of(parameters[perimeter]) * count)
    return totals


def test_each_net_holds_the_drawn_capacitance_and_junctions():
    built, drawn = net_totals(BUILT, "pi_array"), net_totals(DRAWN, "pi_array")
    assert set(built) == set(drawn)
    for net, (farads, area, perimeter) in drawn.items():
        assert built[net][0] == pytest.approx(farads, rel=0.02, abs=1e-17), net
        assert built[net][1] == pytest.approx(area, rel=0.02, abs=1e-15), net
        assert built[net][2] == pytest.approx(perimeter, rel=0.02, abs=1e-9), net


def test_no_device_leaves_its_junctions_to_the_kit():
    with open(BUILT) as handle:
        _, body = netlist.read_subcircuits(handle.read())["pi_array"]
    for line in body:
        if line[0].lower() == "x":
            _, _, _, parameters = netlist.split_instance(line)
            assert parameters["pre_layout"] == "0"
            assert netlist.value_of(parameters["as"]) > 0 and netlist.value_of(parameters["ad"]) > 0


def test_a_doubled_junction_would_show():
    drawn = net_totals(DRAWN, "pi_array")
    assert drawn[("OUTP", "sg13_lv_nmos")][1] * 2 != pytest.approx(drawn[("OUTP", "sg13_lv_nmos")][1], rel=0.02)


def test_junctions_are_shared_by_width():
    text = (".subckt array A G VSS\n"
            "x1 A G VSS VSS sg13_lv_nmos w=3u l=1u m=1\n"
            "x2 A G VSS VSS sg13_lv_nmos w=1u l=1u m=2\n.ends\n")
    devices = netlist.flatten(netlist.read_subcircuits(text), "array")
    shared = netlist.with_junctions(devices, {("A", "sg13_lv_nmos"): (10e-12, 20e-6),
                                              ("VSS", "sg13_lv_nmos"): (5e-12, 8e-6)})
    first, second = (parameters for _, _, _, parameters in shared)
    assert netlist.value_of(first["ad"]) == pytest.approx(6e-12)
    assert netlist.value_of(second["ad"]) == pytest.approx(2e-12)
    assert netlist.value_of(first["pd"]) + 2 * netlist.value_of(second["pd"]) == pytest.approx(20e-6)
    assert netlist.value_of(first["as"]) == pytest.approx(3e-12)


def test_each_model_keeps_its_own_junction_on_a_shared_net():
    text = (".subckt array A G VSS H\n"
            "x1 A G VSS VSS sg13_lv_nmos w=4u l=1u m=1\n"
            "x2 A G H H sg13_lv_pmos w=1u l=1u m=1\n.ends\n")
    devices = netlist.flatten(netlist.read_subcircuits(text), "array")
    totals = {("A", "sg13_lv_nmos"): (10e-12, 20e-6), ("A", "sg13_lv_pmos"): (2e-12, 6e-6),
              ("VSS", "sg13_lv_nmos"): (5e-12, 8e-6), ("H", "sg13_lv_pmos"): (1e-12, 4e-6)}
    nmos, pmos = (parameters for _, _, _, parameters in netlist.with_junctions(devices, totals))
    assert netlist.value_of(nmos["ad"]) == pytest.approx(10e-12)
    assert netlist.value_of(pmos["ad"]) == pytest.approx(2e-12)
    assert netlist.value_of(pmos["pd"]) == pytest.approx(6e-6)
    assert netlist.value_of(pmos["as"]) == pytest.approx(1e-12)


def test_a_terminal_with_no_drawn_junction_fails():
    text = ".subckt array A G VSS\nx1 A G VSS VSS sg13_lv_nmos w=3u l=1u m=1\n.ends\n"
    devices = netlist.flatten(netlist.read_subcircuits(text), "array")
    with pytest.raises(netlist.NetlistError):
        netlist.with_junctions(devices, {("VSS", "sg13_lv_nmos"): (5e-12, 8e-6)})
    with pytest.raises(netlist.NetlistError):
        netlist.with_junctions(devices, {("A", "sg13_lv_pmos"): (10e-12, 20e-6),
                                         ("VSS", "sg13_lv_nmos"): (5e-12, 8e-6)})
