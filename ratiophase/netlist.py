"""Simulation netlist of pi_array with its parallel devices merged and its drawn wiring.

The 64 units are flattened into the array, and kit devices that share all
four nets and every size are written as one device with their m summed.
That merges the capacitor devices of each steering group and the overlap
dummies on each output, which hold the same nets in every unit, and leaves
each unit's tail, switches and pairs alone, because their inner nodes are
the unit's own.

The wiring capacitance of the drawn array is taken from its extraction and
summed over each pair of nets. The inner nets of each drawn unit (the tail
drain and the two switch sources) are matched to those of a schematic unit
of the same steering group, found through the tail's gate on VBN and the
switches' gates on D and DB. The units of one group have the same nets, so
the order within a group does not matter. A capacitance to an inner net
that no unit explains is counted to ground and reported.

With --groups, the units of each steering group are written as one unit of
m times the devices, with their inner nets and wiring joined. The units of a
group have the same nets and, without mismatch, the same voltages, so this
serves the decks that run without mismatch and not those that draw it.
The grouped array is written under its own name, pi_array_groups, so that
signoff does not put the extracted array in its place.

Every MOS carries the drawing's junction areas and pre_layout=0, as an
extracted device does. Each net's drawn source and drain area and perimeter
of one device model are shared over that model's terminals on the net in
proportion to their width, so each net keeps the total of the drawing, a
PMOS junction in its well stays a PMOS junction, and the kit's wrapper
computes no area a second time.
"""

import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_DEVICES = MOS_MODELS + ("rsil", "rppd", "rhigh", "cap_cmim")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in the text."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"unexpected .subckt: {line}")
            current = (words[1], words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def split_instance(line):
    """Name, nodes, cell and parameters of an X line."""
    words = line.split()
    if not words[0].lower().startswith("x"):
        raise NetlistError(f"only subcircuit instances are handled: {line}")
    assigned = [index for index, word in enumerate(words) if "=" in word]
    cell_index = assigned[0] - 1 if assigned else len(words) - 1
    parameters = {}
    for word in words[cell_index + 1:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"garbled parameter '{word}' in: {line}")
        parameters[key.lower()] = value
    if cell_index < 2:
        raise NetlistError(f"instance without nodes: {line}")
    return words[0], words[1:cell_index], words[cell_index], parameters


def flatten(subcircuits, top):
    """Kit devices of top, as (name, nodes, cell, parameters), with inner nodes made unique."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, body = subcircuits[top]
    devices = []
    for line in body:
        name, nodes, cell, parameters = split_instance(line)
        if cell in KIT_DEVICES:
            devices.append((name, nodes, cell, parameters))
            continue
        if cell not in subcircuits:
            raise NetlistError(f"{name}: {cell} is neither a kit device nor a subcircuit here")
        if parameters:
            raise NetlistError(f"parameters on a unit instance are not handled: {line}")
        inner_ports, _ = subcircuits[cell]
        if len(inner_ports) != len(nodes):
            raise NetlistError(f"{name} has {len(nodes)} nodes for the {len(inner_ports)} ports of {cell}")
        mapping = dict(zip(inner_ports, nodes))
        for inner_name, inner_nodes, inner_cell, inner_parameters in flatten(subcircuits, cell):
            renamed = [mapping.get(node, f"{name}_{node}") for node in inner_nodes]
            devices.append((f"{name}_{inner_name}", renamed, inner_cell, inner_parameters))
    return devices


def merge_key(nodes, cell, parameters):
    """Devices with equal keys are parallel and of one size."""
    sizes = tuple(sorted((key, value) for key, value in parameters.items() if key != "m"))
    if cell in MOS_MODELS:
        if len(nodes) != 4:
            raise NetlistError(f"{cell} with {len(nodes)} nodes")
        drain, gate, source, bulk = nodes
        return (cell, tuple(sorted((drain, source))), gate, bulk, sizes)
    return None


def merge(devices):
    """Devices in order of first appearance, parallel MOS merged with their m summed."""
    merged, index = [], {}
    for name, nodes, cell, parameters in devices:
        key = merge_key(nodes, cell, parameters)
        try:
            count = float(parameters.get("m", "1"))
        except ValueError as error:
            raise NetlistError(f"{name}: m is {parameters['m']}") from error
        if key is not None and key in index:
            merged[index[key]][4] += count
            continue
        if key is not None:
            index[key] = len(merged)
        merged.append([name, nodes, cell, parameters, count])
    return merged


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def value_of(word):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(word)
    if not match:
        raise NetlistError(f"'{word}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def unit_nets(devices, ports, bias="VBN"):
    """{tail drain: (group, switch source on DB, switch source on D)} of every unit."""
    known = set(ports)
    tails = set()
    for name, nodes, cell, _ in devices:
        if cell in MOS_MODELS and nodes[1] == bias:
            inner = [node for node in (nodes[0], nodes[2]) if node not in known]
            if len(inner) == 1:
                tails.add(inner[0])
    units = {tail: {} for tail in tails}
    for name, nodes, cell, _ in devices:
        if cell not in MOS_MODELS or nodes[1] not in known or nodes[1] == bias:
            continue
        match = re.fullmatch(r"(DB|D)(\d+)", nodes[1])
        ends = {nodes[0], nodes[2]}
        if not match or ends & known:
            continue
        tail = ends & tails
        if len(tail) != 1:
            continue
        tail = tail.pop()
        side, group = match.group(1), match.group(2)
        other = (ends - {tail}).pop()
        if side in units[tail] or units[tail].setdefault("group", group) != group:
            raise NetlistError(f"unit of tail {tail} has a second switch on {nodes[1]}")
        units[tail][side] = other
    result = {}
    for tail, found in units.items():
        if set(found) != {"group", "D", "DB"}:
            raise NetlistError(f"unit of tail {tail} lacks a switch on D or DB")
        result[tail] = (found["group"], found["DB"], found["D"])
    return result


def inner_map(drawn, schematic):
    """Inner nets of the drawn units renamed to those of the schematic's units, group by group."""
    groups = {}
    for which, units in (("drawn", drawn), ("schematic", schematic)):
        for tail in sorted(units):
            group, on_db, on_d = units[tail]
            groups.setdefault(group, {"drawn": [], "schematic": []})[which].append((tail, on_db, on_d))
    renamed = {}
    for group, sides in sorted(groups.items()):
        if len(sides["drawn"]) != len(sides["schematic"]):
            raise NetlistError(f"group {group} has {len(sides['drawn'])} drawn units "
                               f"and {len(sides['schematic'])} in the schematic")
        for drawn_unit, schematic_unit in zip(sides["drawn"], sides["schematic"]):
            renamed.update(zip(drawn_unit, schematic_unit))
    return renamed


def drawn_top(text, top, ports, schematic_devices=()):
    """Body and devices of an extracted top, and its units' inner nets renamed to the schematic's."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top} in the extraction")
    drawn_ports, body = subcircuits[top]
    if sorted(drawn_ports) != sorted(ports):
        raise NetlistError(f"the extraction's ports differ from the schematic's: {drawn_ports}")
    drawn_devices = [split_instance(line) for line in body if line[0].lower() == "x"]
    renamed = {}
    if schematic_devices:
        renamed = inner_map(unit_nets(drawn_devices, ports), unit_nets(schematic_devices, ports))
    return body, drawn_devices, renamed


def wiring(text, top, ports, schematic_devices=(), ground="VSS"):
    """Capacitors of an extracted top summed over pairs of nets, and the part counted to ground."""
    body, _, renamed = drawn_top(text, top, ports, schematic_devices)
    known = set(ports)
    pairs, unexplained = {}, 0.0
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise NetlistError(f"garbled capacitor: {' '.join(words)}")
        ends, farads = [], value_of(words[3])
        for net in words[1:3]:
            if net in known:
                ends.append(net)
            elif net in renamed:
                ends.append(renamed[net])
            else:
                ends.append(ground)
        if any(net not in known and net not in renamed for net in words[1:3]):
            unexplained += farads
        if ends[0] == ends[1]:
            continue
        key = tuple(sorted(ends))
        pairs[key] = pairs.get(key, 0.0) + farads
    if not pairs:
        raise NetlistError("the extraction holds no wiring capacitance")
    return sorted(pairs.items()), unexplained


def junctions(text, top, ports, schematic_devices):
    """{(net, model): (area, perimeter)} of the drawn source and drain diffusion, inner nets renamed to the schematic's."""
    _, drawn_devices, renamed = drawn_top(text, top, ports, schematic_devices)
    known = set(ports)
    totals = {}
    for name, nodes, cell, parameters in drawn_devices:
        if cell not in MOS_MODELS or len(set(nodes)) == 1:
            continue
        for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            net = node if node in known else renamed.get(node)
            if net is None:
                raise NetlistError(f"{name}: its net {node} is neither a port nor a unit's inner net")
            try:
                found = (value_of(parameters[area]), value_of(parameters[perimeter]))
            except KeyError as error:
                raise NetlistError(f"{name} has no {error.args[0]} in the extraction") from error
            before = totals.get((net, cell), (0.0, 0.0))
            totals[(net, cell)] = (before[0] + found[0], before[1] + found[1])
    if not totals:
        raise NetlistError("the extraction holds no junction areas")
    return totals


def with_junctions(devices, totals):
    """MOS devices with each net's drawn area and perimeter of their model shared by width over its terminals."""
    widths = {}
    for name, nodes, cell, parameters in devices:
        if cell in MOS_MODELS:
            width = value_of(parameters["w"]) * float(parameters.get("m", "1"))
            for key in ((nodes[0], cell), (nodes[2], cell)):
                widths[key] = widths.get(key, 0.0) + width
    result = []
    for name, nodes, cell, parameters in devices:
        if cell in MOS_MODELS:
            parameters = dict(parameters)
            width = value_of(parameters["w"])
            for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
                key = (node, cell)
                if key not in totals:
                    raise NetlistError(f"{name}: the drawing has no {cell} junction on {node}")
                share = width / widths[key]
                parameters[area] = f"{totals[key][0] * share:.5g}"
                parameters[perimeter] = f"{totals[key][1] * share:.5g}"
            parameters["pre_layout"] = "0"
        result.append((name, nodes, cell, parameters))
    return result


def grouped(devices, ports):
    """Devices with the inner nets of every unit renamed to its steering group's, and that renaming."""
    renamed = {}
    for tail, (group, on_db, on_d) in unit_nets(devices, ports).items():
        for net, name in ((tail, "T"), (on_db, "SA"), (on_d, "SB")):
            renamed[net] = f"group{group}_{name}"
    return ([(name, [renamed.get(node, node) for node in nodes], cell, parameters)
             for name, nodes, cell, parameters in devices], renamed)


def join_wires(wires, renamed):
    """Wiring with the inner nets renamed, summed again over pairs, and any pair within one net left out."""
    pairs = {}
    for (first, second), farads in wires:
        first, second = renamed.get(first, first), renamed.get(second, second)
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        pairs[key] = pairs.get(key, 0.0) + farads
    return sorted(pairs.items())


def write(top, ports, merged, source, wires=(), inner=0.0, drawn=None):
    lines = [f"* generated by python3 -m ratiophase.netlist from {source}"
             + (f" and {drawn}" if drawn else "") + ", do not edit",
             f"* {len(merged)} devices, parallel MOS merged", f".subckt {top} {' '.join(ports)}"]
    for name, nodes, cell, parameters, count in merged:
        sizes = [f"{key}={value}" for key, value in parameters.items() if key != "m"]
        multiplier = f"m={count:g}" if count != int(count) else f"m={int(count)}"
        lines.append(" ".join([name, *nodes, cell, *sizes, multiplier]))
    if wires:
        lines.append(f"* drawn wiring, {len(wires)} pairs of nets; {inner * 1e15:.1f} fF to nets that no unit explains counted to ground")
        for (first, second), farads in wires:
            lines.append(f"cw_{first}_{second} {first} {second} {farads:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--top", default="pi_array")
    parser.add_argument("--wiring", help="the drawn array's extraction, whose wiring is added")
    parser.add_argument("--groups", action="store_true",
                        help="join the units of each steering group, for decks without mismatch")
    options = parser.parse_args(argv)
    try:
        with open(options.source) as handle:
            subcircuits = read_subcircuits(handle.read())
        devices = flatten(subcircuits, options.top)
        ports = subcircuits[options.top][0]
        wires, inner = (), 0.0
        name = options.top
        if options.wiring:
            with open(options.wiring) as handle:
                drawn = handle.read()
            wires, inner = wiring(drawn, options.top, ports, devices)
            devices = with_junctions(devices, junctions(drawn, options.top, ports, devices))
        if options.groups:
            devices, renamed = grouped(devices, ports)
            wires = join_wires(wires, renamed)
            name = f"{options.top}_groups"
        merged = merge(devices)
        text = write(name, ports, merged, options.source, wires, inner, options.wiring)
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
