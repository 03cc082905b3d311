# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pi_array.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "pi_array.gds")
UNIT_NETLIST = os.path.join(ROOT, "build", "xschem", "pi_unit.spice")

# unit devices
# The tail stands upright at the left, and the other devices stand
# in two rows beside it: the A side below and the B side above. flip puts the source on the left.
# Each pair shares its source strip in the middle of its row, with the overlap dummy of each
# output beside the pair drain of the same output, so no OUTP strip faces an OUTN strip. The
# B row runs in the mirror order of the A row, which keeps the rail risers of the two rows
# in different columns.
DEVICES = [
    # name, model, w, l, ng, drain, gate, source, row, flip
    ("MT", "sg13_lv_nmos", 22, 1.2, 1, "T", "VBN", "VSS", 0, 0),
    ("MCA1", "sg13_lv_nmos", 1, 1.7, 1, "DB", "AP", "DB", 1, 0),
    ("MAD1", "sg13_lv_nmos", 1.1, 0.13, 1, "OUTP", "AP", "OUTP", 1, 0),
    ("MA2", "sg13_lv_nmos", 2.2, 1.4, 1, "OUTP", "AN", "SA", 1, 0),
    ("MA1", "sg13_lv_nmos", 2.2, 1.4, 1, "OUTN", "AP", "SA", 1, 1),
    ("MAD2", "sg13_lv_nmos", 1.1, 0.13, 1, "OUTN", "AN", "OUTN", 1, 0),
    ("MCA2", "sg13_lv_nmos", 1, 1.7, 1, "DB", "AN", "DB", 1, 0),
    ("MSA", "sg13_lv_nmos", 1, 0.13, 1, "SA", "DB", "T", 1, 0),
    ("MHA", "sg13_lv_pmos", 0.3, 0.5, 1, "SA", "DB", "VHOLD", 1, 1),
    ("MSB", "sg13_lv_nmos", 1, 0.13, 1, "SB", "D", "T", 2, 1),
    ("MCB2", "sg13_lv_nmos", 1, 1.7, 1, "D", "BN", "D", 2, 0),
    ("MBD2", "sg13_lv_nmos", 1.1, 0.13, 1, "OUTN", "BN", "OUTN", 2, 0),
    ("MB1", "sg13_lv_nmos", 2.2, 1.4, 1, "OUTN", "BP", "SB", 2, 0),
    ("MB2", "sg13_lv_nmos", 2.2, 1.4, 1, "OUTP", "BN", "SB", 2, 1),
    ("MBD1", "sg13_lv_nmos", 1.1, 0.13, 1, "OUTP", "BP", "OUTP", 2, 0),
    ("MCB1", "sg13_lv_nmos", 1, 1.7, 1, "D", "BP", "D", 2, 0),
    ("MHB", "sg13_lv_pmos", 0.3, 0.5, 1, "SB", "D", "VHOLD", 2, 1),
]

# The hold devices are PMOS, each in an n-well of its own with an n+ tap on VHOLD beside
# it, lifted so that the well keeps clear of the substrate tie along the unit's bottom.
WELL_NET = "VHOLD"
WELL_LIFT = 0.3
TAP = 0.36           # n+ tap, square
TAP_GAP = 0.5        # p+ diffusion to the tap
WELL_MARGIN = 0.31   # n-well beyond the diffusion in it

# gate and strip buses above each row, from the bottom
# Gates come first, to keep the poly short, and quiet nets or an empty level lie between the
# rails and the other signal buses. The pair's source bus keeps away from both outputs.
BUSES = {1: ["AP", "DB", "AN", "VHOLD", "SA", "T", "OUTN", None, "OUTP"],
         2: ["BP", "D", "BN", "VHOLD", "SB", "T", "OUTN", None, "OUTP"]}

# riser column of each array net in each row, as the gap after that device
# Each rail rises in a gap whose neighbours are no output strip (between the two sources of
# a pair, or beside a capacitor transistor), because a rail riser beside an output strip adds
# to the pair's own gate-drain feedthrough. Each output rises between two strips of its own
# net. Where both rows use one column, the A row's net has the lower track, or the two
# risers would overlap.
RISERS = {1: {"OUTP": "MAD1", "AP": "MA2", "OUTN": "MA1", "AN": "MCA2", "DB": "MSA", "VHOLD": "MHA"},
          2: {"D": "MSB", "OUTN": "MBD2", "BN": "MB1", "OUTP": "MB2", "BP": "MCB1", "VHOLD": "MHB"}}

# rail buses carried on over the output strips of these devices
# Every output riser that passes under a rail bus couples about 0.03 fF into it, and a dummy's
# own wiring couples less to its gate than a pair drain does to the wide pair gate. The rail
# buses are lengthened over these drains until each rail's extracted wiring to OUTP and to
# OUTN agree within 1 fF over the array.
REACH = {"AP": ["MA1"], "AN": ["MA2"], "BP": ["MB1"]}

RAILS = ["AP", "AN", "BP", "BN"]

# steps of each rail's upper column levels from its row roots, um
# The columns pass every leaf near the array centre on Metal4, so each keeps 0.55 um
# from the leaf pads. An A column and a B column run at least 1.6 um apart, because at
# 0.56 um they coupled the idle rail A into rail B at an octant boundary.
COLUMN_STEPS = {"AP": (-0.75, -1.35), "AN": (-0.6, -1.2), "BP": (0.75, 1.35), "BN": (1.6, 3.2)}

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
NARROW = 0.2         # rail tracks, which carry only gate current
PAD = 0.29
CUT = 0.19
GAP = 0.8            # between row devices
WIDE = 1.0           # between rail and output tracks
TAIL_COLUMN = 1.88   # the 1.2 um tail's diffusion, which the rows stand beside

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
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
    drawn = {name: (model, w, l, ng, drain, gate, source, bulk_of(model))
             for name, model, w, l, ng, drain, gate, source, _, _ in DEVICES}
    if found != drawn:
        raise RuntimeError(f"pi_unit differs from the drawn table: schematic {sorted(set(found.items()) - set(drawn.items()))}, "
                         f"drawn {sorted(set(drawn.items()) - set(found.items()))}")


def bulk_of(model):
    return WELL_NET if model == "sg13_lv_pmos" else "VSS"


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

    def horizontal(self, cell, metal, y, x0, x1, width=WIRE):
        self.box(cell, metal, min(x0, x1) - PAD / 2, y - width / 2, max(x0, x1) + PAD / 2, y + width / 2)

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


ROW_Y = 1.0        # bottom of the tail and of the A row


def bus_levels(row, row_y):
    """{net: y} of a row's buses."""
    tallest = max(device[2] for device in DEVICES if device[8] == row)
    return {net: row_y + tallest + 0.8 + PITCH * level for level, net in enumerate(BUSES[row]) if net}


def draw_tap(drawing, cell, device_x, device_right, bottom, top, points, row):
    """An n+ tap on the well net beside a PMOS, and one n-well over both; returns the width added."""
    tap_x = device_right + TAP_GAP
    tap_y = (bottom + top) / 2
    drawing.box(cell, "Activ", tap_x, tap_y - TAP / 2, tap_x + TAP, tap_y + TAP / 2)
    drawing.square(cell, "Cont", tap_x + TAP / 2, tap_y, 0.16)
    drawing.box(cell, "Metal1", tap_x, tap_y - TAP / 2, tap_x + TAP, tap_y + TAP / 2)
    points.setdefault((row, WELL_NET), []).append(("strip", tap_x + TAP / 2, tap_y))
    low, high = min(bottom, tap_y - TAP / 2), max(top, tap_y + TAP / 2)
    drawing.box(cell, "NWell", device_x - WELL_MARGIN, low - WELL_MARGIN, tap_x + TAP + WELL_MARGIN, high + WELL_MARGIN)
    return TAP_GAP + TAP


def draw_unit(drawing, dummy, row2_y):
    """One unit cell. A dummy has every bus tied to the rail, so each of its devices is shorted."""
    cell = drawing.layout.create_cell("pi_unit_dummy" if dummy else "pi_unit")
    _, model, w, l, ng, tail_drain, _, _, _, _ = DEVICES[0]

    # tail, standing, gate contact above it
    tail_x = 0.4
    tail_cell = drawing.device(model, w, l, ng)
    cell.insert(pya.CellInstArray(tail_cell.cell_index(), pya.Trans(um(tail_x), um(ROW_Y))))
    source_x, drain_x = [tail_x + (left + right) / 2 for left, _, right, _ in shapes_of(drawing, tail_cell, "Metal1")]
    gate_x = tail_x + 0.34 + l / 2
    tail_top = ROW_Y + w
    gate_y = tail_top + 0.6
    drawing.box(cell, "GatPoly", gate_x - l / 2, tail_top, gate_x + l / 2, gate_y + 0.3)
    drawing.square(cell, "GatPoly", gate_x, gate_y, 0.3)
    drawing.square(cell, "Cont", gate_x, gate_y, 0.16)
    drawing.via(cell, 1, gate_x, gate_y)
    drawing.box(cell, "Metal1", gate_x - PAD / 2, gate_y - PAD / 2, gate_x + PAD / 2, gate_y + 0.3)
    drawing.box(cell, "Metal1", source_x - 0.08, 0.4, source_x + 0.08, ROW_Y + 0.2)

    # rows, bottoms aligned; the tail drain rises in the gap before them
    # The rows start at a fixed column, so a change of the tail's length moves no riser
    # under the rail trees, whose columns are placed for this unit.
    first_x = tail_x + max(shapes_of(drawing, tail_cell, "Activ")[-1][2], TAIL_COLUMN) + GAP
    drain_column = first_x - GAP / 2
    drain_y = tail_top - 0.3
    drawing.horizontal(cell, "Metal1", drain_y, drain_x, drain_column)
    drawing.via(cell, 1, drain_column, drain_y)
    points, gaps, bus_y, row_top, row_end, strips_of = {}, {}, {}, {}, 0, {}
    for row, row_y in ((1, ROW_Y), (2, row2_y)):
        x = first_x
        bus_y[row] = bus_levels(row, row_y)
        for name, model, w, l, ng, drain, gate, source, device_row, flip in DEVICES:
            if device_row != row:
                continue
            device_cell = drawing.device(model, w, l, ng)
            well = bulk_of(model) != "VSS"
            device_y = row_y + (WELL_LIFT if well else 0)
            cell.insert(pya.CellInstArray(device_cell.cell_index(), pya.Trans(um(x), um(device_y))))
            strips = [x + (left + right) / 2 for left, _, right, _ in shapes_of(drawing, device_cell, "Metal1")]
            left_net, right_net = (source, drain) if flip else (drain, source)
            for strip_x, net in zip(strips, (left_net, right_net)):
                points.setdefault((row, net), []).append(("strip", strip_x, device_y + w - 0.2))
                strips_of.setdefault(name, []).append((strip_x, net))
            for left, _, right, top in shapes_of(drawing, device_cell, "GatPoly"):
                points.setdefault((row, gate), []).append(("gate", x + (left + right) / 2, device_y + top, min(right - left, 0.3)))
            width = shapes_of(drawing, device_cell, "Activ")[-1][2]
            if well:
                width += draw_tap(drawing, cell, x, x + width, device_y, device_y + w, points, row)
            gaps[(row, name)] = x + width + GAP / 2
            x += width + GAP
        row_top[row] = bus_y[row][BUSES[row][-1]]
        row_end = max(row_end, x)
    tie_column = row_end - GAP / 2
    unit_width = tie_column + 0.6
    columns = {(row, net): gaps[(row, after)] for row, nets in RISERS.items() for net, after in nets.items()}

    # substrate tie along the bottom, joined to the neighbours' by abutment
    drawing.box(cell, "Metal1", 0, 0.1, unit_width, 0.6)
    drawing.box(cell, "Activ", 0.3, 0.2, unit_width - 0.3, 0.5)
    drawing.box(cell, "pSD", 0.2, 0.1, unit_width - 0.2, 0.6)
    contact = 0.45
    while contact < unit_width - 0.45:
        drawing.square(cell, "Cont", contact, 0.35, 0.16)
        contact += 0.5

    # buses; the tail drain joins the A row's bus where it passes, and the B row's by a riser
    for row in (1, 2):
        for net in filter(None, BUSES[row]):
            y = bus_y[row][net]
            xs = []
            for point in points.get((row, net), []):
                if point[0] == "strip":
                    _, strip_x, strip_y = point
                    drawing.via(cell, 1, strip_x, strip_y)
                    drawing.vertical(cell, "Metal2", strip_x, strip_y, y)
                    drawing.via(cell, 1, strip_x, y)
                    xs.append(strip_x)
                else:
                    _, x, poly_top, width = point
                    drawing.box(cell, "GatPoly", x - width / 2, poly_top - 0.05, x + width / 2, y)
                    drawing.square(cell, "GatPoly", x, y, 0.3)
                    drawing.square(cell, "Cont", x, y, 0.16)
                    xs.append(x)
            if net == tail_drain:
                if y < drain_y:
                    xs.append(drain_x)
                else:
                    xs.append(drain_column)
                    drawing.vertical(cell, "Metal2", drain_column, drain_y, y)
                    drawing.via(cell, 1, drain_column, y)
            if (row, net) in columns and not dummy:
                xs.append(columns[(row, net)])
                drawing.via(cell, 1, columns[(row, net)], y)
            if not dummy:
                xs += [strip_x for name in REACH.get(net, []) for strip_x, strip_net in strips_of[name] if strip_net.startswith("OUT")]
            if dummy:
                xs.append(tie_column)
                drawing.via(cell, 1, tie_column, y)
                if net == BUSES[2][-1] and row == 2:
                    xs.append(gate_x)
            drawing.horizontal(cell, "Metal1", y, min(xs), max(xs))
    if dummy:
        drawing.via(cell, 1, tie_column, 0.35)
        drawing.vertical(cell, "Metal2", tie_column, 0.35, row_top[2])
        drawing.vertical(cell, "Metal2", gate_x, gate_y, row_top[2])
        drawing.via(cell, 1, gate_x, row_top[2])
    return cell, unit_width, bus_y, columns, (gate_x, gate_y), row_top


def stack(drawing, cell, lower, upper, x, y):
    """Vias from Metal{lower} up to Metal{upper}, with pads of the minimum area between."""
    for level in range(lower, upper):
        drawing.via(cell, level, x, y)
    for level in range(lower + 1, upper):
        drawing.square(cell, METAL[level - 1], x, y, 0.4)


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
    cells = placement()
    rows_groups = []
    for y in range(8):
        seen = []
        for x in range(8):
            if cells[(x, y)] not in seen:
                seen.append(cells[(x, y)])
        rows_groups.append(seen)

    # row tracks
    # The band between the device rows holds the outputs and the steering lines on Metal3,
    # D and DB of each group side by side. OUTP and OUTN lie 2 um apart, as the 1 um pitch
    # with shields on either side gave each output 0.58 pF, 137 fF of it to the other.
    # The rails run on Metal5 over their own device row (see the rails below).
    steering_slots = 2 * max(len(groups) for groups in rows_groups)
    middle = [("OUTP", 0), ("OUTN", 2.0), ("steering", 1.5)] + [("steering", PITCH)] * (steering_slots - 1)
    band, offsets = [], []
    a_top = bus_levels(1, ROW_Y)[BUSES[1][-1]]
    place = a_top + 0.6
    for key, space in middle:
        place += space
        band.append(key)
        offsets.append(place)
    row2_y = offsets[-1] + 0.5
    b_top = bus_levels(2, row2_y)[BUSES[2][-1]]
    for key, place in ((None, b_top + 0.6), ("VBN", b_top + 0.6 + WIDE), (WELL_NET, b_top + 0.6 + WIDE + PITCH)):
        band.append(key)
        offsets.append(place)
    slot = {key: index for index, key in enumerate(band) if key is not None}
    first_steering = band.index("steering")

    # rail tracks over each device row, from the bottom: one rail's levels 3, 2, 1, then
    # its partner's levels 1, 2, 3
    # Only the two level-1 tracks lie side by side, 1.5 um apart, because each rail took
    # 121 fF to its partner when all levels alternated at 1 um. Each level-3 track, which
    # the unit risers meet, lies where Metal3 is free for the via pads. The top B track
    # couples about 1.4 fF to the bottom A track of the row above, so BP and BN swap in every
    # other row, or the idle rail A would couple into rail B in one sense at an octant boundary.
    # The last steps (0.9 um over the A row, 0.5 um over the B row) were set by extraction,
    # so each rail takes the same wiring to OUTP and to OUTN.
    rail_offset = {}
    for parity in (0, 1):
        b_pair = RAILS[2:] if parity == 0 else RAILS[3:1:-1]
        for pair, place, last in ((RAILS[:2], ROW_Y + 0.2, 0.9), (b_pair, row2_y + 0.2, 0.5)):
            for key, space in zip([(pair[0], 3), (pair[0], 2), (pair[0], 1), (pair[1], 1), (pair[1], 2), (pair[1], 3)],
                                  [0, 1.3, 1.3, 1.5, 1.3, last]):
                place += space
                rail_offset[(parity, *key)] = place
    shields = [index for index, key in enumerate(band) if key is None]

    unit, unit_width, bus_y, columns, (gate_x, gate_y), row_top = draw_unit(drawing, False, row2_y)
    dummy, *_ = draw_unit(drawing, True, row2_y)
    top = layout.create_cell("pi_array")
    unit_height = max(offsets[-1], row_top[2]) + 0.6

    def row_y(grid_row):
        return grid_row * unit_height

    def track_y(grid_row, key):
        return row_y(grid_row) + offsets[key]

    # where each array net leaves a unit: [(column, bus height)]
    rises = {}
    for (row, net), column in columns.items():
        rises.setdefault(net, []).append((column, bus_y[row][net]))

    # units, with a dummy ring
    for row in range(10):
        for column in range(10):
            main = 1 <= row <= 8 and 1 <= column <= 8
            cell = unit if main else dummy
            top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(column * unit_width), um(row_y(row)))))
    width = 10 * unit_width

    # supply: the unit rails joined at both sides, and one more tie above the top row
    for row in range(11):
        y = row_y(row)
        drawing.box(top, "Metal1", -1.2, y + 0.1, width + 1.2, y + 0.6)
        for x in (-0.8, width + 0.8):
            drawing.via(top, 1, x, y + 0.35)
    drawing.box(top, "Activ", 0.3, row_y(10) + 0.2, width - 0.3, row_y(10) + 0.5)
    drawing.box(top, "pSD", 0.2, row_y(10) + 0.1, width - 0.2, row_y(10) + 0.6)
    contact = 0.45
    while contact < width - 0.45:
        drawing.square(top, "Cont", contact, row_y(10) + 0.35, 0.16)
        contact += 0.5
    for x in (-0.8, width + 0.8):
        drawing.vertical(top, "Metal2", x, -3.0, row_y(10) + 0.35)
    drawing.label(top, "Metal2", "VSS", -0.8, -3.0)
    for row in range(1, 9):
        for key in shields:
            y = track_y(row, key)
            drawing.horizontal(top, "Metal3", y, -0.8, width + 0.8)
            for x in (-0.8, width + 0.8):
                drawing.via(top, 2, x, y)

    # trunks at the sides: steering pairs and bias on the left, outputs on the right
    # VBN runs between D0 and DB0, which move in opposite directions, so their kicks into
    # the unit bias cancel. Beside D0 alone it took 30 fF from D0 and 0.3 fF from DB0, and
    # every step of the single unit then moved all 64 tail currents.
    left = ["D0", "VBN", "DB0"] + [f"{kind}{group}" for group in range(1, GROUPS) for kind in ("D", "DB")]
    trunk_x = {net: -2.0 - PITCH * 1.2 * index for index, net in enumerate(reversed(left))}
    trunk_x.update({"OUTN": width + 2.0, "OUTP": width + 4.0, WELL_NET: width + 6.0})
    reach = {}

    def to_trunk(net, grid_row, key, x):
        y = track_y(grid_row, key)
        drawing.horizontal(top, "Metal3", y, trunk_x[net], x)
        drawing.via(top, 3, trunk_x[net], y)
        reach[net] = max(reach.get(net, y), y)

    # The outputs swap tracks in every other row, so that each rail meets OUTP and OUTN alike.
    output_slot = {(y, net): slot[net if y % 2 == 0 else {"OUTP": "OUTN", "OUTN": "OUTP"}[net]]
                   for y in range(8) for net in ("OUTP", "OUTN")}

    for y in range(8):
        grid_row = y + 1
        origin_y = row_y(grid_row)
        groups = rows_groups[y]
        to_trunk("VBN", grid_row, slot["VBN"], 8 * unit_width + gate_x)
        for net in ("OUTN", "OUTP"):
            to_trunk(net, grid_row, output_slot[(y, net)], unit_width + min(rises[net])[0])
        to_trunk(WELL_NET, grid_row, slot[WELL_NET], unit_width + min(rises[WELL_NET])[0])
        for x in range(8):
            origin_x = (x + 1) * unit_width
            group = cells[(x, y)]
            drawing.vertical(top, "Metal2", origin_x + gate_x, origin_y + gate_y, track_y(grid_row, slot["VBN"]))
            drawing.via(top, 2, origin_x + gate_x, track_y(grid_row, slot["VBN"]))
            keys = {"OUTN": output_slot[(y, "OUTN")], "OUTP": output_slot[(y, "OUTP")], WELL_NET: slot[WELL_NET]}
            keys.update({kind: first_steering + 2 * groups.index(group) + (kind == "DB") for kind in ("D", "DB")})
            for net, key in keys.items():
                for column, start in rises[net]:
                    drawing.vertical(top, "Metal2", origin_x + column, origin_y + start, track_y(grid_row, key))
                    drawing.via(top, 2, origin_x + column, track_y(grid_row, key))
        for index, group in enumerate(groups):
            last = max(x for x in range(8) if cells[(x, y)] == group)
            for kind in ("D", "DB"):
                key = first_steering + 2 * index + (kind == "DB")
                to_trunk(f"{kind}{group}", grid_row, key, (last + 1) * unit_width + max(rises[kind])[0])

    for net, x in trunk_x.items():
        drawing.vertical(top, "Metal4", x, -3.0, reach[net])
        drawing.label(top, "Metal4", net, x, -3.0)

    # rails: an H tree in each row, and one up the middle joining the rows
    # The row trees run on Metal5 with Metal4 joins, as far from the substrate and the
    # units' own wiring as the kit allows, and the column trees on Metal4 with Metal5 jogs.
    # Only the level-1 tracks cross the array centre, so the jogs, halfway between two
    # rows' roots, miss every rail track.
    for rail in RAILS:
        (column, bus), = rises[rail]
        offset = column - unit_width / 2
        leaves = [(x + 1.5) * unit_width + offset for x in range(8)]
        segments, root_x = tree_segments(leaves)
        rows_y = []
        for y in range(8):
            grid_row = y + 1
            for level, start, end in segments:
                track = row_y(grid_row) + rail_offset[(y % 2, rail, level)]
                drawing.horizontal(top, "Metal5", track, start, end, NARROW)
                if level > 1:
                    join = (start + end) / 2
                    above = row_y(grid_row) + rail_offset[(y % 2, rail, level - 1)]
                    drawing.via(top, 4, join, track)
                    drawing.vertical(top, "Metal4", join, track, above)
                    drawing.via(top, 4, join, above)
            for leaf in leaves:
                track = row_y(grid_row) + rail_offset[(y % 2, rail, 3)]
                drawing.vertical(top, "Metal2", leaf, row_y(grid_row) + bus, track)
                stack(drawing, top, 2, 5, leaf, track)
            rows_y.append(row_y(grid_row) + rail_offset[(y % 2, rail, 1)])
        column_segments, centre_y = tree_segments(rows_y)
        column_x = {3: root_x, 2: root_x + COLUMN_STEPS[rail][0], 1: root_x + COLUMN_STEPS[rail][1]}
        for level, start, end in column_segments:
            drawing.vertical(top, "Metal4", column_x[level], start, end)
            if level == 3:
                for row_root in (start, end):
                    drawing.via(top, 4, column_x[level], row_root)
            if level > 1:
                join = (start + end) / 2
                drawing.via(top, 4, column_x[level], join)
                drawing.horizontal(top, "Metal5", join, column_x[level], column_x[level - 1])
                drawing.via(top, 4, column_x[level - 1], join)
        drawing.label(top, "Metal4", rail, column_x[1], centre_y)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    box = top.dbbox()
    print(f"pi_array: {box.width():.2f} x {box.height():.2f} um, unit pitch {unit_width:.2f} x {unit_height:.2f} um, {OUTPUT}")


main()
