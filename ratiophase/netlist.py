"""Simulation netlist of pi_array with its parallel devices merged.

The 64 units are flattened into the array, and kit devices that share all
four nets and every size are written as one device with their m summed.
That merges the capacitor devices of each steering group and the overlap
dummies on each output, which hold the same nets in every unit, and leaves
each unit's tail, switches and pairs alone, because their inner nodes are
the unit's own.
"""

import argparse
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


def write(top, ports, merged, source):
    lines = [f"* generated by python3 -m ratiophase.netlist from {source}, do not edit",
             f"* {len(merged)} devices, parallel MOS merged", f".subckt {top} {' '.join(ports)}"]
    for name, nodes, cell, parameters, count in merged:
        sizes = [f"{key}={value}" for key, value in parameters.items() if key != "m"]
        multiplier = f"m={count:g}" if count != int(count) else f"m={int(count)}"
        lines.append(" ".join([name, *nodes, cell, *sizes, multiplier]))
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--top", default="pi_array")
    options = parser.parse_args(argv)
    try:
        with open(options.source) as handle:
            subcircuits = read_subcircuits(handle.read())
        merged = merge(flatten(subcircuits, options.top))
        text = write(options.top, subcircuits[options.top][0], merged, options.source)
    except (OSError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    with open(options.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
