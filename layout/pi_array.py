# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pi_array.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "pi_array.gds")
UNIT_NETLIST = os.path.join(ROOT, "build", "xschem", "pi_unit.spice")

# unit devices, in drawing order
# The first device is the tail, drawn turned on its side under the others. The rest stand
# in one row; flip puts the source on the left.
DEVICES = [
    # name, model, w, l, ng, drain, gate, source, flip
    ("MT", "sg13_lv_nmos", 22, 1.2, 1, "T", "VBN", "VSS", 0),
    ("MCA1", "sg13_lv_nmos", 1, 1.7, 1, "DB", "AP", "DB", 0),
    ("MCA2", "sg13_lv_nmos", 1, 1.7, 1, "DB", "AN", "DB", 0),
    ("MA1", "sg13_lv_nmos", 2.2, 1.4, 1, "OUTN", "AP", "SA", 0),
    ("MA2", "sg13_lv_nmos", 2.2, 1.4, 1, "OUTP", "AN", "SA", 1),
    ("MSA", "sg13_lv_nmos", 1, 0.13, 1, "SA", "DB", "T", 0),
    ("MSB", "sg13_lv_nmos", 1, 0.13, 1, "SB", "D", "T", 1),
    ("MB1", "sg13_lv_nmos", 2.2, 1.4, 1, "OUTN", "BP", "SB", 0),
    ("MB2", "sg13_lv_nmos", 2.2, 1.4, 1, "OUTP", "BN", "SB", 1),
    ("MCB1", "sg13_lv_nmos", 1, 1.7, 1, "D", "BP", "D", 0),
    ("MCB2", "sg13_lv_nmos", 1, 1.7, 1, "D", "BN", "D", 0),
]

# gate and strip buses above the row, from the bottom
# Gates come first, to keep the poly short, and quiet nets lie between the rails and between
# the outputs, so that no two signal buses couple directly.
BUSES = ["AP", "DB", "AN", "D", "BP", "T", "BN", "OUTN", "SA", "SB", "OUTP"]

# riser column of each array net, as the gap after that row device
# Each rail rises in a gap whose neighbours are no output strip (between the two capacitor
# transistors, or between the two sources of a pair), because a rail riser beside an
# output strip adds to the pair's own gate-drain feedthrough. Each output rises beside a
# strip of its own net, never beside the other output.
RISERS = {"AP": "MCA1", "OUTN": "MCA2", "AN": "MA1", "DB": "MA2", "D": "MSB",
          "BP": "MB1", "OUTP": "MB2", "BN": "MCB1"}

RAILS = ["AP", "AN", "BP", "BN"]
GROUPS = 11

# placement of the 8 x 8 units by steering group, row 0 at the bottom
# Groups 3 to 9 take two cells of each quadrant, mirrored through the centre, group 2 one
# cell of each quadrant, and the centre holds group 1 on one diagonal and group 0 and the
# extra unit (group 10) on the other, so the cell mirrored from group 10's holds group 0.
LOWER_LEFT = [[3, 4, 5, 6], [7, 8, 9, 3], [4, 5, 2, 6], [7, 8, 9, 1]]
LOWER_RIGHT = [[6, 7, 8, 9], [3, 4, 5, 6], [7, 2, 8, 9], [10, 3, 4, 5]]

# drawing rules used, um
PITCH = 0.5          # risers, buses and tracks
WIRE = 0.26
PAD = 0.29
CUT = 0.19
GAP = 0.8            # between row devices
WIDE = 1.0           # between rail and output tracks
TRACK_START = 0.9

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "Metal1": (8, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0)}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]


def check_against_netlist():
    """Stop when the schematic's unit no longer has exactly the devices drawn here."""
    text = open(UNIT_NETLIST).read()
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        values = dict(word.split("=") for word in words[6:] if "=" in word)
        found[words[0][1:]] = (words[5], float(values["w"].rstrip("u")), float(values["l"].rstrip("u")),
                               int(values["ng"]), words[1], words[2], words[3], words[4])
    drawn = {name: (model, w, l, ng, drain, gate, source, "VSS")
             for name, model, w, l, ng, drain, gate, source, _ in DEVICES}
    if found != drawn:
        raise RuntimeError(f"pi_unit differs from the drawn table: schematic {sorted(set(found.items()) - set(drawn.items()))}, "
                         f"drawn {sorted(set(drawn.items()) - set(found.items()))}")


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.devices = {}

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.index[layer]).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, cell, layer, x, y, size):
        self.box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, cell, level, x, y):
        """A cut between Metal{level} and the metal above, with a pad on both."""
        self.square(cell, CUTS[level - 1], x, y, CUT)
        self.square(cell, METAL[level - 1], x, y, PAD)
        self.square(cell, METAL[level], x, y, PAD)

    def vertical(self, cell, metal, x, y0, y1):
        # A short riser is lengthened to the metal's minimum area, and drawn as wide as its
        # pads, which would otherwise leave a notch between them.
        y0, y1 = min(y0, y1), max(y0, y1, min(y0, y1) + 0.4)
        width = PAD if y1 - y0 < 0.6 else WIRE
        self.box(cell, metal, x - width / 2, y0 - PAD / 2, x + width / 2, y1 + PAD / 2)

    def horizontal(self, cell, metal, y, x0, x1):
        self.box(cell, metal, min(x0, x1) - PAD / 2, y - WIRE / 2, max(x0, x1) + PAD / 2, y + WIRE / 2)

    def label(self, cell, metal, text, x, y):
        cell.shapes(self.layout.layer(LAYERS[metal][0], 25)).insert(pya.Text(text, um(x), um(y)))

    def device(self, model, w, l, ng):
        key = (model, w, l, ng)
        if key not in self.devices:
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
            self.devices[key] = self.layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        return self.devices[key]


def shapes_of(drawing, cell, layer):
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
                  for box in pya.Region(cell.begin_shapes_rec(drawing.index[layer])).merged().each()
                  for box in [box.bbox()])


def draw_unit(drawing, dummy):
    """One unit cell. A dummy has every bus tied to the rail, so each of its devices is shorted."""
    cell = drawing.layout.create_cell("pi_unit_dummy" if dummy else "pi_unit")
    tail, *row = DEVICES
    columns = {}

    # tail, on its side, gate contact at its left end
    _, model, w, l, ng, tail_drain, _, _, _ = tail
    tail_cell = drawing.device(model, w, l, ng)
    gate_column = 0.7
    tail_x, tail_y = gate_column + 0.47, 1.0
    cell.insert(pya.CellInstArray(tail_cell.cell_index(), pya.Trans(pya.Trans.R90, um(tail_x + w), um(tail_y))))
    length = l + 0.68
    drawing.box(cell, "GatPoly", tail_x - 0.62, tail_y + 0.34, tail_x, tail_y + 0.34 + l)
    gate_y = tail_y + length / 2
    drawing.square(cell, "Cont", gate_column, gate_y, 0.16)
    drawing.via(cell, 1, gate_column, gate_y)
    drawing.box(cell, "Metal1", gate_column - PAD / 2, gate_y - 0.3, gate_column + PAD / 2, gate_y + PAD / 2)
    columns["VBN"] = gate_column
    tail_drain_top = tail_y + length - 0.07

    # rail: substrate tie and the tail source
    drawing.box(cell, "Metal1", tail_x, 0.1, tail_x + w, tail_y + 0.23)

    # row devices, bottoms aligned
    row_y = tail_drain_top + 0.9
    x = gate_column + 0.65
    points = {}
    gaps = {}
    for name, model, w, l, ng, drain, gate, source, flip in row:
        device_cell = drawing.device(model, w, l, ng)
        cell.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans(um(x), um(row_y))))
        strips = [x + (left + right) / 2 for left, _, right, _ in shapes_of(drawing, device_cell, "Metal1")]
        poly = shapes_of(drawing, device_cell, "GatPoly")
        left_net, right_net = (source, drain) if flip else (drain, source)
        top = row_y + w
        for strip_x, net in zip(strips, (left_net, right_net)):
            points.setdefault(net, []).append(("strip", strip_x, top - 0.2))
            if net == tail_drain:
                drawing.box(cell, "Metal1", strip_x - 0.08, tail_drain_top - 0.1, strip_x + 0.08, row_y + 0.2)
        for left, _, right, ptop in poly:
            centre = x + (left + right) / 2
            points.setdefault(gate, []).append(("gate", centre, row_y + ptop, min(right - left, 0.3)))
        width = shapes_of(drawing, device_cell, "Activ")[-1][2]
        gaps[name] = x + width + GAP / 2
        x += width + GAP
    tie_column = x - GAP / 2
    unit_width = tie_column + 0.6

    # substrate tie along the bottom, joined to the neighbours' by abutment
    drawing.box(cell, "Metal1", 0, 0.1, unit_width, 0.6)
    drawing.box(cell, "Activ", 0.3, 0.2, unit_width - 0.3, 0.5)
    drawing.box(cell, "pSD", 0.2, 0.1, unit_width - 0.2, 0.6)
    contact = 0.45
    while contact < unit_width - 0.45:
        drawing.square(cell, "Cont", contact, 0.35, 0.16)
        contact += 0.5

    # buses
    bus_y0 = row_y + max(device[2] for device in row) + 0.8
    bus_y = {net: bus_y0 + PITCH * level for level, net in enumerate(BUSES)}
    for net, gap_of in RISERS.items():
        columns[net] = gaps[gap_of]
    for net in BUSES:
        xs = []
        for point in points.get(net, []):
            if point[0] == "strip":
                _, strip_x, strip_y = point
                drawing.via(cell, 1, strip_x, strip_y)
                drawing.vertical(cell, "Metal2", strip_x, strip_y, bus_y[net])
                drawing.via(cell, 1, strip_x, bus_y[net])
                xs.append(strip_x)
            else:
                _, gate_x, poly_top, width = point
                drawing.box(cell, "GatPoly", gate_x - width / 2, poly_top - 0.05, gate_x + width / 2, bus_y[net])
                drawing.square(cell, "GatPoly", gate_x, bus_y[net], 0.3)
                drawing.square(cell, "Cont", gate_x, bus_y[net], 0.16)
                xs.append(gate_x)
        if net in columns and not dummy:
            xs.append(columns[net])
            drawing.via(cell, 1, columns[net], bus_y[net])
        if dummy:
            xs += [gate_column, tie_column]
            drawing.via(cell, 1, tie_column, bus_y[net])
        drawing.horizontal(cell, "Metal1", bus_y[net], min(xs), max(xs))
    if dummy:
        drawing.via(cell, 1, tie_column, 0.35)
        drawing.vertical(cell, "Metal2", tie_column, 0.35, bus_y[BUSES[-1]])
        drawing.vertical(cell, "Metal2", gate_column, gate_y, bus_y[BUSES[-1]])
        drawing.via(cell, 1, gate_column, bus_y[BUSES[-1]])
    return cell, unit_width, bus_y, columns, gate_y


def placement():
    """{(column, row): group} of the 8 x 8 units."""
    cells = {}
    for y in range(4):
        for x in range(4):
            for (cx, cy), group in [((x, y), LOWER_LEFT[y][x]), ((x + 4, y), LOWER_RIGHT[y][x])]:
                cells[(cx, cy)] = group
                cells[(7 - cx, 7 - cy)] = group
    cells[(3, 4)] = 0
    counts = [list(cells.values()).count(group) for group in range(GROUPS)]
    if counts != [1, 2, 4] + [8] * 7 + [1]:
        raise RuntimeError(f"placement gives the groups {counts} units")
    return cells


def tree_segments(leaves):
    """Three levels of a binary tree over eight leaves: [(level, start, end)], junctions in the middle."""
    segments, points = [], list(leaves)
    for level in (3, 2, 1):
        pairs = [(points[i], points[i + 1]) for i in range(0, len(points), 2)]
        segments += [(level, a, b) for a, b in pairs]
        points = [(a + b) / 2 for a, b in pairs]
    return segments, points[0]


def main():
    check_against_netlist()
    drawing = Drawing()
    layout = drawing.layout
    unit, unit_width, bus_y, columns, gate_y = draw_unit(drawing, dummy=False)
    dummy, *_ = draw_unit(drawing, dummy=True)
    top = layout.create_cell("pi_array")
    cells = placement()

    # row tracks
    rows_groups = []
    for y in range(8):
        seen = []
        for x in range(8):
            if cells[(x, y)] not in seen:
                seen.append(cells[(x, y)])
        rows_groups.append(seen)
    # The rail tracks come in pairs (AP with AN, BP with BN), A and B in turn, with a VSS
    # shield track between pairs, so the two rails being blended do not couple. Rails and
    # outputs lie 1 um apart, because at the usual pitch each rail took 1.3 pF of wiring,
    # 0.5 pF of it to its partner, and lost 45% of its swing.
    steering_slots = 2 * max(len(groups) for groups in rows_groups)
    band = [("VBN", 0), ("OUTN", WIDE), ("OUTP", WIDE), ("steering", WIDE)]
    band += [("steering", PITCH)] * (steering_slots - 1) + [(None, WIDE)]
    for level in (3, 2, 1):
        band += [((RAILS[0], level), WIDE), ((RAILS[1], level), WIDE), (None, WIDE),
                 ((RAILS[2], level), WIDE), ((RAILS[3], level), WIDE), (None, WIDE)]
    offsets, place = [], TRACK_START
    for _, space in band:
        place += space
        offsets.append(place)
    keys = [key for key, _ in band]
    slot = {key: index for index, key in enumerate(keys) if key is not None}
    first_steering = keys.index("steering")
    shields = [index for index, key in enumerate(keys) if key is None]
    unit_height = max(offsets[-1], bus_y[BUSES[-1]]) + 0.6
    dummy_height = bus_y[BUSES[-1]] + 0.6

    def row_y(grid_row):
        """The dummy rows carry no tracks, so they are only as tall as a unit's devices and buses."""
        return 0 if grid_row == 0 else dummy_height + (grid_row - 1) * unit_height

    def track_y(grid_row, key):
        return row_y(grid_row) + offsets[key]

    # units, with a dummy ring
    for row in range(10):
        for column in range(10):
            main = 1 <= row <= 8 and 1 <= column <= 8
            cell = unit if main else dummy
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(column * unit_width), um(row_y(row)))))
    width = 10 * unit_width

    # supply: the unit rails joined at both sides
    for row in range(10):
        y = row_y(row)
        drawing.box(top, "Metal1", -1.2, y + 0.1, width + 1.2, y + 0.6)
        for x in (-0.8, width + 0.8):
            drawing.via(top, 1, x, y + 0.35)
    for x in (-0.8, width + 0.8):
        drawing.vertical(top, "Metal2", x, -3.0, row_y(9) + 0.35)
    drawing.label(top, "Metal2", "VSS", -0.8, -3.0)
    for row in range(1, 9):
        for key in shields:
            y = track_y(row, key)
            drawing.horizontal(top, "Metal3", y, -0.8, width + 0.8)
            for x in (-0.8, width + 0.8):
                drawing.via(top, 2, x, y)

    # trunks at the sides: steering pairs and bias on the left, outputs on the right
    left = ["VBN"] + [f"{kind}{group}" for group in range(GROUPS) for kind in ("D", "DB")]
    trunk_x = {net: -2.0 - PITCH * 1.2 * index for index, net in enumerate(reversed(left))}
    trunk_x.update({"OUTN": width + 2.0, "OUTP": width + 2.0 + PITCH * 1.2})
    reach = {}

    def to_trunk(net, grid_row, key, x):
        y = track_y(grid_row, key)
        drawing.horizontal(top, "Metal3", y, trunk_x[net], x)
        drawing.via(top, 3, trunk_x[net], y)
        reach[net] = max(reach.get(net, y), y)

    for y in range(8):
        grid_row = y + 1
        origin_y = row_y(grid_row)
        groups = rows_groups[y]
        for net in ("VBN", "OUTN", "OUTP"):
            far = (8 if net == "VBN" else 1) * unit_width + columns[net]
            to_trunk(net, grid_row, slot[net], far)
        for x in range(8):
            origin_x = (x + 1) * unit_width
            group = cells[(x, y)]
            for net in ("VBN", "OUTN", "OUTP"):
                column = origin_x + columns[net]
                start = origin_y + (bus_y[net] if net in bus_y else gate_y)
                drawing.vertical(top, "Metal2", column, start, track_y(grid_row, slot[net]))
                drawing.via(top, 2, column, track_y(grid_row, slot[net]))
            for kind in ("D", "DB"):
                key = first_steering + 2 * groups.index(group) + (kind == "DB")
                column = origin_x + columns[kind]
                drawing.vertical(top, "Metal2", column, origin_y + bus_y[kind], track_y(grid_row, key))
                drawing.via(top, 2, column, track_y(grid_row, key))
        for index, group in enumerate(groups):
            last = max(x for x in range(8) if cells[(x, y)] == group)
            for kind in ("D", "DB"):
                key = first_steering + 2 * index + (kind == "DB")
                to_trunk(f"{kind}{group}", grid_row, key, (last + 1) * unit_width + columns[kind])

    for net, x in trunk_x.items():
        drawing.vertical(top, "Metal4", x, -3.0, reach[net])
        drawing.label(top, "Metal4", net, x, -3.0)

    # rails: an H tree in each row, and one up the middle joining the rows
    for rail in RAILS:
        offset = columns[rail] - unit_width / 2
        leaves = [(x + 1.5) * unit_width + offset for x in range(8)]
        segments, root_x = tree_segments(leaves)
        rows_y = []
        for y in range(8):
            grid_row = y + 1
            for level, start, end in segments:
                track = track_y(grid_row, slot[(rail, level)])
                drawing.horizontal(top, "Metal3", track, start, end)
                if level > 1:
                    join = (start + end) / 2
                    above = track_y(grid_row, slot[(rail, level - 1)])
                    drawing.via(top, 3, join, track)
                    drawing.vertical(top, "Metal4", join, track, above)
                    drawing.via(top, 3, join, above)
            for leaf in leaves:
                drawing.vertical(top, "Metal2", leaf, row_y(grid_row) + bus_y[rail], track_y(grid_row, slot[(rail, 3)]))
                drawing.via(top, 2, leaf, track_y(grid_row, slot[(rail, 3)]))
            root_y = track_y(grid_row, slot[(rail, 1)])
            drawing.via(top, 3, root_x, root_y)
            drawing.via(top, 4, root_x, root_y)
            drawing.square(top, "Metal4", root_x, root_y, 0.4)
            rows_y.append(root_y)
        column_segments, centre_y = tree_segments(rows_y)
        column_x = {3: root_x, 2: root_x + 0.6, 1: root_x + 1.2}
        for level, start, end in column_segments:
            drawing.vertical(top, "Metal5", column_x[level], start, end)
            if level > 1:
                join = (start + end) / 2
                drawing.via(top, 4, column_x[level], join)
                drawing.horizontal(top, "Metal4", join, column_x[level], column_x[level - 1])
                drawing.via(top, 4, column_x[level - 1], join)
        drawing.label(top, "Metal5", rail, column_x[1], centre_y)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"pi_array: {box.width():.2f} x {box.height():.2f} um, unit pitch {unit_width:.2f} x {unit_height:.2f} um, {OUTPUT}")


main()
