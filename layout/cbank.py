#!/usr/bin/env python3
"""Coarse banks of both tanks (spice/cbank.spice), drawn into build/layout/cbank.gds."""

import os
import sys

KLAYOUT_TECH = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech",
                                                              "klayout")
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python"))
sys.path.insert(0, os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

STDCELL_GDS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "gds",
                           "sg13g2_stdcell.gds")
OUTPUT = "build/layout/cbank.gds"

# Fixed MIMs across each tank, side in um. It sets where the band sits and may change.
FIXED_MIM_SIDE = 12.34
LIFT_MIM_SIDE = 20.0
LIFT_BIAS_LENGTH = 1.6
FOLLOWER_FINGERS = 20
FOLLOWER_FINGER_WIDTH = 2.0
LIFT_CELLS = {4: "sg13g2_inv_16", 3: "sg13g2_inv_8", 2: "sg13g2_inv_4", 1: "sg13g2_inv_2", 0: "sg13g2_inv_1"}

# bit: LSB units a cell
UNITS = {4: 4, 3: 4, 2: 2, 1: 1, 0: 1}
MIM_SIZE = {4: (12.0, 7.5), 2: (6.0, 7.5), 1: (6.0, 3.75)}
LIFT_LENGTH = {4: 7.5, 2: 15.0, 1: 30.0}
COLUMN_WIDTH = {4: 14.8, 2: 8.8, 1: 7.6}
ROW_ORDER = ["4a", "3a", "4b", "2a", "1a", "0a", "1b", "2b", "4c", "3b", "4d"]
DUMMY_UNITS = 1

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
PIN_LAYERS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m5": (67, 2), "tm1": (126, 2)}
TEXT_LAYERS = {"m4": (50, 25)}

# row, in um from the row's edge nearest the centre line
GATE_LINE_Y0 = 0.5
LINE_PITCH = 0.7
LINE_WIDTH = 0.3
SWITCH_Y = 4.6
FINGER_PITCH = 0.51
LANE_PITCH = 1.4
LANES = 4
ROW_GAP = 0.8

# centre band, um from the centre line
BAND_HALF = 8.2
RAIL_Y = 1.89
TRACK_Y0 = 2.6
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.8
TRUNK_X0 = -1.5


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, lower, x, y):
        """Stack of vias at (x, y) from metal `lower` (1..4) up one level, with pads."""
        names = {1: ("m1", "via1", "m2"), 2: ("m2", "via2", "m3"), 3: ("m3", "via3", "m4"),
                 4: ("m4", "via4", "m5")}
        bottom, cut, top = names[lower]
        self.square(cut, x, y, 0.19)
        if lower > 1:
            self.square(bottom, x, y, 0.4)
        self.square(top, x, y, 0.4)

    def stack(self, x, y, lower, upper):
        for level in range(lower, upper):
            self.via(level, x, y)

    def topvia(self, x, y):
        self.square("topvia1", x, y, 0.42)
        self.square("m5", x, y, 0.62)

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    def label(self, layer, text, x, y, half=0.1):
        index = self.layout.layer(*PIN_LAYERS[layer])
        self.cell.shapes(index).insert(pya.DBox(x - half, y - half, x + half, y + half))
        self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))

    def name(self, layer, text, x, y):
        index = self.layout.layer(*TEXT_LAYERS[layer])
        self.cell.shapes(index).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


class Kit:
    def __init__(self, layout):
        self.layout = layout
        self.cache = {}
        library = pya.Layout()
        library.read(STDCELL_GDS)
        self.stdcells = library

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cache[key]

    def stdcell(self, name):
        if name not in self.cache:
            cell = self.layout.create_cell(name)
            cell.copy_tree(self.stdcells.cell(name))
            self.cache[name] = cell
        return self.cache[name]

    def mim(self, width, length):
        return self.pcell("cmim", w=f"{width:g}u", l=f"{length:g}u")

    def nmos(self, units):
        return self.pcell("nmos", w=f"{24 * units:g}u", l="0.13u", ng=f"{6 * units}")

    def follower(self):
        return self.pcell("nmos", w=f"{FOLLOWER_FINGERS * FOLLOWER_FINGER_WIDTH:g}u", l="0.13u",
                          ng=f"{FOLLOWER_FINGERS}")

    def rhigh(self, length):
        return self.pcell("rhigh", w="0.5u", l=f"{length:g}u")


def switch_width(units):
    return 6 * units * FINGER_PITCH + 0.3


def finger_strips(left, fingers):
    """x of each source and drain strip of a PCell transistor placed at left."""
    return [left + 0.15 + FINGER_PITCH * i for i in range(fingers + 1)]


def gate_bar(draw, left, width, y0, fingers, bottom=None):
    """Poly bar joining the fingers under the device, contacted to a Metal1 bar."""
    draw.box("poly", left + 0.25, y0 - 0.55, left + width - 0.25, y0 - 0.18)
    draw.box("m1", left + 0.25, y0 - 0.465 if bottom is None else bottom, left + width - 0.25, y0 - 0.265)
    for i in range(fingers):
        finger = left + 0.405 + FINGER_PITCH * i
        draw.box("cont", finger - 0.08, y0 - 0.445, finger + 0.08, y0 - 0.285)


def horizontal_rhigh(draw, kit, length, x, y, rightward):
    """Horizontal rhigh whose first head is centred on (x, y); returns the far head's x."""
    cell = kit.rhigh(length)
    if rightward:
        draw.place(cell, x + 0.28, y + 0.25, rotation=270)
        return x + length + 0.56
    draw.place(cell, x - 0.28, y - 0.25, rotation=90)
    return x - length - 0.56


def row_columns():
    """Cells of one row, left to right, as (name, bit or None, units, centre x), with a dummy at each end."""
    cells = [("dummy_l", None, DUMMY_UNITS)]
    cells += [(name, int(name[0]), UNITS[int(name[0])]) for name in ROW_ORDER]
    cells += [("dummy_r", None, DUMMY_UNITS)]
    columns = []
    x = 1.5
    for name, bit, units in cells:
        width = COLUMN_WIDTH[units]
        columns.append((name, bit, units, x + width / 2))
        x += width
    return columns, x + 1.5


class Lanes:
    """Lift resistors of one row in horizontal lanes, first fit, outward where it fits."""

    def __init__(self, lane_y, lift_y):
        self.lane_y = lane_y
        self.lift_y = lift_y
        self.bodies = []
        self.metal3 = []

    @staticmethod
    def clash(a, b, space):
        return (a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space)

    def fit(self, bit, drain_x, length, outward):
        for lane in range(LANES):
            y = self.lane_y[lane]
            for rightward in (outward, not outward):
                far = drain_x + length + 0.56 if rightward else drain_x - length - 0.56
                body = (min(drain_x, far) - 0.6, y - 0.45, max(drain_x, far) + 0.6, y + 0.45)
                pad = (drain_x - 0.2, y - 0.2, drain_x + 0.2, y + 0.2)
                riser = (far - 0.2, y - 0.2, far + 0.2, self.lift_y[bit] + 0.2)
                if any(self.clash(body, other, 0.3) for other in self.bodies):
                    continue
                if any(self.clash(shape, other, 0.25) for shape in (pad, riser) for other in self.metal3):
                    continue
                self.bodies.append(body)
                self.metal3 += [pad, riser]
                return lane, rightward, far
        raise RuntimeError(f"no lane for the lift resistor of bit {bit} at x = {drain_x}")


def draw_row(draw, kit, y0, trunk_x):
    """One tank node's row, from its gate lines nearest the centre line out to its tank spine."""
    columns, row_width = row_columns()
    y_switch = y0 + SWITCH_Y
    gate_y = {bit: y0 + GATE_LINE_Y0 + LINE_PITCH * bit for bit in range(5)}
    lane_y = [y_switch + 5.1 + LANE_PITCH * lane for lane in range(LANES)]
    lift_y = {bit: lane_y[-1] + 1.0 + LINE_PITCH * bit for bit in range(5)}
    island_y = lift_y[4] + 0.15 + 0.6 + 0.31
    mim_y = island_y + 0.31 + 0.3 + 0.6
    line_x0 = min(trunk_x.values()) - 0.4

    # lines along the row
    for bit in range(5):
        draw.box("m2", line_x0, gate_y[bit] - LINE_WIDTH / 2, row_width, gate_y[bit] + LINE_WIDTH / 2)
        draw.box("m2", line_x0, lift_y[bit] - LINE_WIDTH / 2, row_width, lift_y[bit] + LINE_WIDTH / 2)
        draw.via(2, trunk_x[f"on{bit}"], gate_y[bit])
        draw.via(2, trunk_x[f"lift{bit}"], lift_y[bit])
    draw.box("m2", line_x0, y_switch + 0.2, row_width, y_switch + 0.8)
    draw.via(2, trunk_x["vss"], y_switch + 0.5)

    # switches and substrate ties
    edges = []
    for name, bit, units, x in columns:
        width = switch_width(units)
        left = x - width / 2
        edges.append((left, left + width))
        draw.place(kit.nmos(units), left, y_switch)
        # Sources take the even strips, the outer ones among them, so the drain has the smaller
        # junction.
        fingers = 6 * units
        strips = finger_strips(left, fingers)
        for i, strip in enumerate(strips):
            via_y = y_switch + (0.5 if i % 2 == 0 else 3.5)
            draw.box("m1", strip - 0.105, via_y - 0.25, strip + 0.105, via_y + 0.25)
            draw.square("via1", strip, via_y, 0.19)
        if bit is None:
            draw.box("m2", strips[0] - 0.2, y_switch + 0.2, strips[-1] + 0.2, y_switch + 3.8)
        else:
            draw.box("m2", strips[1] - 0.2, y_switch + 3.2, strips[-2] + 0.2, y_switch + 3.8)

        # gate bar under the fingers
        gate_bar(draw, left, width, y_switch, fingers)
        if bit is not None:
            draw.box("m1", x - 0.15, gate_y[bit] - 0.2, x + 0.15, y_switch - 0.3)
            draw.via(1, x, gate_y[bit])

    boundaries = [edges[0][0] - 1.5]
    boundaries += [(edges[i][1] + edges[i + 1][0]) / 2 for i in range(len(edges) - 1)]
    boundaries += [edges[-1][1] + 1.5]
    ptap = kit.pcell("ptap1", w="1u", l="4u")
    for centre in boundaries:
        draw.place(ptap, centre - 0.5, y_switch)
        for dx in (-0.25, 0.25):
            draw.square("via1", centre + dx, y_switch + 0.5, 0.19)

    # dummy gates to the outer ties
    for x, outer in ((columns[0][3], boundaries[0]), (columns[-1][3], boundaries[-1])):
        draw.box("m1", outer - 0.42, y_switch - 0.465, outer + 0.42, y_switch + 0.5)
        draw.box("m1", min(outer, x), y_switch - 0.465, max(outer, x), y_switch - 0.265)

    # lift resistors between switches and lift lines
    lanes = Lanes(lane_y, lift_y)
    order = sorted((c for c in columns if c[1] is not None), key=lambda c: -LIFT_LENGTH[c[2]])
    centre_x = row_width / 2
    for name, bit, units, x in order:
        lane, rightward, far = lanes.fit(bit, x, LIFT_LENGTH[units], x >= centre_x)
        y = lane_y[lane]
        horizontal_rhigh(draw, kit, LIFT_LENGTH[units], x, y, rightward)
        draw.stack(x, y, 1, 4)
        draw.stack(far, y, 1, 3)
        draw.box("m3", far - 0.13, y, far + 0.13, lift_y[bit])
        draw.via(2, far, lift_y[bit])

    # drain risers, top plates and MIMs
    tank_left, tank_right = None, None
    drains = []
    for name, bit, units, x in columns:
        draw.stack(x, y_switch + 3.5, 2, 4)
        draw.box("m4", x - 0.15, y_switch + 3.3, x + 0.15, island_y)
        draw.via(4, x, island_y)
        draw.topvia(x, island_y)
        draw.box("tm1", x - 0.82, island_y - 0.63, x + 0.82, mim_y + 1.0)
        width, length = MIM_SIZE[units]
        draw.place(kit.mim(width, length), x - width / 2, mim_y)
        if bit is None:
            draw.box("m5", x - 0.5, island_y - 0.31, x + 0.5, mim_y)
        else:
            drains.append((name, x, y_switch + 4.5))
            tank_left = x - width / 2 - 0.6 if tank_left is None else tank_left
            tank_right = x + width / 2 + 0.6

    # Tank along the row on TopMetal1 over Metal5. The spine keeps 1.9 um from the tallest top
    # plates because TopMetal1 needs 1.64 um of space.
    spine_y = mim_y + max(length for width, length in MIM_SIZE.values()) + 1.9
    top = spine_y + 1.8
    draw.box("m5", tank_left, mim_y - 0.6, tank_right, top)
    draw.box("tm1", tank_left, spine_y, tank_right, top)
    x = tank_left + 0.8
    while x + 0.8 < tank_right:
        draw.topvia(x, (spine_y + top) / 2)
        x += 1.0
    return {"next": top + ROW_GAP, "spine": (spine_y, top), "tank": (tank_left, tank_right), "width": row_width,
            "drains": drains, "lines_top": lift_y[4] + LINE_WIDTH}


def draw_half(layout, kit, trunk_x):
    """The I half above the centre line; the Q half is its mirror."""
    cell = layout.create_cell("cbank_half")
    draw = Drawing(layout, cell)
    y = BAND_HALF
    rows = {}
    for tank in ("n", "p"):
        rows[tank] = draw_row(draw, kit, y, trunk_x)
        y = rows[tank]["next"]
    for name, x in trunk_x.items():
        draw.box("m3", x - 0.15, 0.0, x + 0.15, rows["p"]["lines_top"])
    draw_fixed(draw, kit, rows)
    return cell, rows


def draw_fixed(draw, kit, rows):
    """Antiparallel fixed MIMs across the tank, beyond the rows' right end."""
    side = FIXED_MIM_SIDE
    n_bottom, n_top = rows["n"]["spine"]
    p_bottom, p_top = rows["p"]["spine"]
    first = rows["n"]["width"] + 1.6
    second = first + side + 2.0
    right = second + side + 0.6

    # tank n runs on Metal5 to both; tank p on Metal5 and TopMetal1
    draw.box("m5", rows["n"]["tank"][1] - 1.0, n_bottom, right, n_top)
    draw.box("m5", rows["p"]["tank"][1] - 1.0, p_bottom, right, p_top)
    draw.box("tm1", rows["p"]["tank"][1] - 1.0, p_bottom, right, p_top)

    # first: top plate on p, bottom plate on n
    draw.place(kit.mim(side, side), first, n_top)
    draw.box("tm1", first + 1.0, n_top + side - 1.0, first + side - 1.0, p_bottom + 0.5)

    # Second: top plate on n, bottom plate on p. Its plate keeps 0.6 um from tank n's Metal5, the
    # space for wide Metal5 (M5.f).
    lower = n_top + 1.2
    draw.place(kit.mim(side, side), second, lower)
    draw.box("m5", second - 0.6, lower + side, second + side + 0.6, p_bottom + 0.5)
    draw.box("tm1", second + 2.0, (n_bottom + n_top) / 2 - 0.63, second + side - 2.0, lower + 1.0)
    x = second + 2.8
    while x < second + side - 2.7:
        draw.topvia(x, (n_bottom + n_top) / 2)
        x += 1.0


def pin_stack(draw, x, y):
    """Via1 and Via2 on a cell pin, with pads narrow enough for a neighbouring Metal3 line."""
    draw.square("via1", x, y, 0.19)
    draw.square("via2", x, y, 0.19)
    draw.box("m2", x - 0.13, y - 0.3, x + 0.13, y + 0.3)
    draw.box("m3", x - 0.13, y - 0.3, x + 0.13, y + 0.3)


def draw_follower(draw, kit, left):
    """The lift follower on the centre line, drain and gate on vdd, source on vlift.

    Its drain strips reach down to the gate bar and its source strips up to the vlift rail, so it
    needs Metal1 alone. Returns its right edge.
    """
    width = FOLLOWER_FINGERS * FINGER_PITCH + 0.3
    y0 = -FOLLOWER_FINGER_WIDTH / 2 + 0.1
    # the gate bar keeps 0.22 um from the 0.44 um vss rail it runs beside (M1.e)
    bar_bottom = -RAIL_Y + 0.22 + 0.22
    draw.place(kit.follower(), left, y0)
    gate_bar(draw, left, width, y0, FOLLOWER_FINGERS, bottom=bar_bottom)
    for i, strip in enumerate(finger_strips(left, FOLLOWER_FINGERS)):
        if i % 2:
            draw.box("m1", strip - 0.08, y0 - 0.3, strip + 0.08, y0 + 0.1)
        else:
            draw.box("m1", strip - 0.08, y0 + FOLLOWER_FINGER_WIDTH - 0.1, strip + 0.08, RAIL_Y)

    # gate bar to the vdd rail, left of the device
    draw.box("m1", left - 0.8, bar_bottom, left + 0.4, y0 - 0.265)
    draw.box("m1", left - 0.8, bar_bottom, left - 0.4, RAIL_Y)
    return left + width


def draw_band(draw, kit, trunk_x, row_width):
    """Drivers, lift follower, lift bias and lift capacitor on and about the centre line."""
    code_cells = [(4, "sg13g2_inv_4"), (3, "sg13g2_inv_4"), (2, "sg13g2_inv_2"), (1, "sg13g2_inv_1"),
                  (0, "sg13g2_inv_1")]
    # A and Y via positions in each cell
    pins = {"sg13g2_inv_1": ((0.44, 1.685), (0.97, 1.685)),
            "sg13g2_inv_2": ((0.445, 1.685), (1.23, 1.685)),
            "sg13g2_inv_4": ((1.24, 1.71), (2.39, 1.71)),
            "sg13g2_inv_8": ((1.4, 1.7), (3.5, 1.685)),
            "sg13g2_inv_16": ((8.4, 1.68), (7.085, 1.685))}
    widths = {"sg13g2_inv_1": 1.44, "sg13g2_inv_2": 1.92, "sg13g2_inv_4": 2.88, "sg13g2_inv_8": 4.8,
              "sg13g2_inv_16": 9.12}
    on_y = {bit: TRACK_Y0 + TRACK_PITCH * bit for bit in range(5)}
    lift_y = {bit: TRACK_Y0 + TRACK_PITCH * (bit + 5) for bit in range(5)}
    bottom = -RAIL_Y

    # Every driver output reaches its trunk by two tracks, one each side of the line, so the
    # I and Q halves see the same wiring.
    def riser(x, y, track):
        draw.box("m3", x - 0.13, -track - 0.15, x + 0.13, track + 0.15)
        for side in (1, -1):
            draw.square("via2", x, side * track, 0.19)

    def tracks(name, track, x):
        for side in (1, -1):
            draw.box("m2", trunk_x[name] - 0.2, side * track - 0.15, x + 0.2, side * track + 0.15)
            draw.via(2, trunk_x[name], side * track)

    # code inverters, c<k> to on<k>, on vdd
    x = 0.5
    for bit, name in code_cells:
        draw.place(kit.stdcell(name), x, bottom)
        (a_x, a_y), (y_x, y_y) = pins[name]
        pin_stack(draw, x + a_x, bottom + a_y)
        draw.box("m3", x + a_x - 0.13, -BAND_HALF + 0.2, x + a_x + 0.13, bottom + a_y)
        draw.label("m3", f"c{bit}", x + a_x, -BAND_HALF + 0.4)
        pin_stack(draw, x + y_x, bottom + y_y)
        riser(x + y_x, bottom + y_y, on_y[bit])
        x += widths[name]
    code_end = x
    draw.label("m1", "vdd", code_end + 0.5, RAIL_Y)

    # lift follower, vdd to vlift
    follower_left = code_end + 1.6
    draw.box("m1", code_end - 0.2, RAIL_Y - 0.22, follower_left - 0.4, RAIL_Y + 0.22)
    far = draw_follower(draw, kit, follower_left)
    vlift_start = follower_left - 0.2

    # lift inverters, on<k> to lift<k>, on vlift
    x = far + 1.5
    for bit, _ in code_cells:
        name = LIFT_CELLS[bit]
        draw.place(kit.stdcell(name), x, bottom)
        (a_x, a_y), (y_x, y_y) = pins[name]
        pin_stack(draw, x + a_x, bottom + a_y)
        riser(x + a_x, bottom + a_y, on_y[bit])
        tracks(f"on{bit}", on_y[bit], x + a_x)
        pin_stack(draw, x + y_x, bottom + y_y)
        riser(x + y_x, bottom + y_y, lift_y[bit])
        tracks(f"lift{bit}", lift_y[bit], x + y_x)
        x += widths[name]

    # follower bias resistor, vlift to vss
    head = x + 1.2
    far = horizontal_rhigh(draw, kit, LIFT_BIAS_LENGTH, head, 0.0, True)
    draw.box("m1", head - 0.2, 0.0, head + 0.2, RAIL_Y)
    draw.box("m1", far - 0.2, -RAIL_Y, far + 0.2, 0.0)

    # lift capacitor beyond the rows, its top plate reached from the left
    cap_x = row_width + 4.0
    draw.place(kit.mim(LIFT_MIM_SIDE, LIFT_MIM_SIDE), cap_x, -LIFT_MIM_SIDE / 2)
    island = cap_x - 0.6 - 0.3 - 0.31
    draw.topvia(island, RAIL_Y)
    draw.box("tm1", island - 0.63, RAIL_Y - 0.82, cap_x + 1.0, RAIL_Y + 0.82)
    draw.stack(island, RAIL_Y, 1, 5)
    draw.box("m1", vlift_start, RAIL_Y - 0.22, island + 0.2, RAIL_Y + 0.22)
    draw.stack(cap_x + LIFT_MIM_SIDE / 2, -RAIL_Y, 1, 5)

    # vss rail from the trunk to the capacitor
    draw.box("m1", trunk_x["vss"] - 0.2, -RAIL_Y - 0.22, cap_x + LIFT_MIM_SIDE / 2 + 0.2, -RAIL_Y + 0.22)
    draw.stack(trunk_x["vss"], -RAIL_Y, 1, 3)
    draw.label("m1", "vss", 1.5, -RAIL_Y)


def main():
    technology = pya.Technology.create_technology("sg13g2")
    technology.load(os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyt"))
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    kit = Kit(layout)
    top = layout.create_cell("cbank")
    draw = Drawing(layout, top)

    signals = ["vss"] + [f"on{bit}" for bit in range(5)] + [f"lift{bit}" for bit in range(5)]
    trunk_x = {name: TRUNK_X0 - TRUNK_PITCH * i for i, name in enumerate(signals)}

    half, rows = draw_half(layout, kit, trunk_x)
    draw.place(half, 0.0, 0.0)
    draw.place(half, 0.0, 0.0, mirror=True)
    for tank, row in rows.items():
        x = sum(row["tank"]) / 2
        y = sum(row["spine"]) / 2
        draw.label("tm1", f"i_{tank}", x, y, half=0.5)
        draw.label("tm1", f"q_{tank}", x, -y, half=0.5)
        # Named drains keep the extracted netlist's drain nodes readable (d4a_i_p and so on).
        for name, x, y in row["drains"]:
            draw.name("m4", f"d{name}_i_{tank}", x, y)
            draw.name("m4", f"d{name}_q_{tank}", x, -y)

    draw_band(draw, kit, trunk_x, rows["n"]["width"])

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


if __name__ == "__main__":
    main()
