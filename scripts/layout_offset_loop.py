"""Draw offset_loop from the kit's device PCells."""
import argparse
import os
import pathlib
import sys

KIT = pathlib.Path(os.environ["KLAYOUT_PATH"])
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402,F401  the PCell library imports it
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
import klayout.db as db  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
}
LABEL = 25

PORTS = ["vdd", "vss", "outp", "outn", "corep", "coren", "nbias", "pbias", "miller_low", "loop_bypass"]
SUPPLIES = {"vdd", "vss"}

# rail-to-rail control nets, kept in a band of their own between vss shields
CONTROL = {"loop_bypass", "miller_low", "open", "high"}

# the p half's nets and their n twins, besides ampp_* and sp*
TWINS = {"xp": "xn", "yp": "yn", "invp": "invn", "fp": "fn", "outp": "outn", "corep": "coren",
         "foldp": "foldn", "bypp": "bypn", "gainp": "gainn"}

# drawing figures, um
HALF_VIA = 0.095
ENDCAP = 0.145
DEVICE_GAP = 0.6
TRACK_GAP = 0.3
ROW_CLEARANCE = 0.4
WELL_GAP = 5.0
WELL_MARGIN = 1.5
CHANNEL_MIN = 3.0
STRAP_PITCH = 0.8
CAP_GAP = 2.0
TAP_REACH = 30.0
SIDE_GATE = 0.8
WELL_ROOM = 2.5
# room right of the level sinks, so that they mirror each other about the middle
NMOS_ROOM = 7.8
# room left of the Gm tail, which keeps the tail's spine at the right
PMOS_ROOM = 4.06


def grid(value):
    """Snap um to the 5 nm grid, in dbu."""
    return int(round(value / 0.005)) * 5


def um(value):
    return f"{value:g}u"


def twin(net):
    """The n half's name for a net of the p half, None for any other net."""
    if net.startswith("ampp_"):
        return "ampn_" + net[5:]
    if net[:2] == "sp" and net[2:].isdigit():
        return "sn" + net[2:]
    return TWINS.get(net)


class Item:
    """One placed device: its PCell instance, own shapes and pins, all relative to its origin."""

    def __init__(self, cell, shapes, pins, well=None, transform=None):
        self.cell, self.shapes, self.pins, self.well = cell, shapes, pins, well
        self.transform = transform or db.Trans()
        box = self.transform * cell.bbox() if cell else db.Box()
        for _, shape in shapes:
            box += shape
        self.box = box
        self.x = self.y = 0

    @property
    def width(self):
        return self.box.width() * 0.001


class Pin:
    def __init__(self, net, x, y, kind, up):
        self.net, self.x, self.y, self.kind, self.up = net, x, y, kind, up


class Drawer:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("offset_loop")
        self.layers = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cells = {}

    # geometry helpers
    def rect(self, layer, x0, y0, x1, y1):
        return (layer, db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
            if cell is None:
                raise SystemExit(f"layout_offset_loop: no PCell {name} in SG13_dev")
            self.cells[key] = cell
        return self.cells[key]

    def shapes_of(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        boxes = {found.shape().bbox().transformed(found.trans()) for found in cell.begin_shapes_rec(index).each()
                 if not found.shape().is_text()}
        return sorted(boxes, key=lambda box: (box.left, box.bottom))

    # devices
    def mos(self, kind, w, l, ng, d, g, s, well=None, gate="top"):
        """gate: "top" has the gate pin over the middle, going up; "left" or "right" puts it beside
        the outer stripe, going down."""
        cell = self.pcell(kind, w=um(w), l=um(l), ng=ng)
        stripes = [box for box in self.shapes_of(cell, "Metal1") if box.height() > 0]
        stripes = sorted({(box.left, box.right, box.bottom, box.top) for box in stripes})
        fingers = sorted({(box.left, box.right, box.top) for box in self.shapes_of(cell, "GatPoly")})
        activ_top = max(top for _, _, _, top in stripes) * 0.001
        shapes, pins = [], []

        # gate bar over the finger ends, contacted on every finger
        centres = [(f[0] + f[1]) / 2 * 0.001 for f in fingers]
        middle = (centres[0] + centres[-1]) / 2
        bar = activ_top + 0.30
        poly_left = min(fingers[0][0] * 0.001, centres[0] - 0.25, middle - 0.3)
        poly_right = max(fingers[-1][1] * 0.001, centres[-1] + 0.25, middle + 0.3)
        shapes.append(self.rect("GatPoly", poly_left, activ_top + 0.10, poly_right, activ_top + 0.50))
        for centre in centres:
            shapes.append(self.rect("Cont", centre - 0.08, bar - 0.08, centre + 0.08, bar + 0.08))
        left, right = min(centres[0] - 0.13, middle - 0.21), max(centres[-1] + 0.13, middle + 0.21)
        if gate == "top":
            pins.append(Pin(g, middle, bar, "gate", True))
        else:
            # side gate, clear of the outer stripe's stub
            outer = stripes[0][:2] if gate == "left" else stripes[-1][:2]
            x = sum(outer) / 2 * 0.001 + (-SIDE_GATE if gate == "left" else SIDE_GATE)
            left, right = min(left, x - 0.145), max(right, x + 0.145)
            pins.append(Pin(g, x, bar, "side gate", False))
        shapes.append(self.rect("Metal1", left, bar - 0.11, right, bar + 0.11))

        # source and drain stripes
        for index, (x0, x1, y0, _) in enumerate(stripes):
            centre = (x0 + x1) / 2 * 0.001
            pins.append(Pin(s if index % 2 == 0 else d, centre, y0 * 0.001 + 0.15, "stripe", False))
        item = Item(cell, shapes, pins, well)
        self.pin_shapes(item)
        return item

    def resistor(self, kind, w, l, bottom, top, turned=False):
        cell = self.pcell(kind, w=um(w), l=um(l))
        heads = sorted(self.shapes_of(cell, "Metal1"), key=lambda box: box.bottom)
        heads = [heads[0], heads[-1]]
        transform = db.Trans(db.Trans.R90) if turned else db.Trans()
        pins = []
        for box, net, up in zip(heads, (bottom, top), (False, True)):
            centre = transform * box.center()
            pins.append(Pin(net, centre.x * 0.001, centre.y * 0.001, "side" if turned else "head", up and not turned))
        item = Item(cell, [], pins, transform=transform)
        self.pin_shapes(item)
        return item

    def tap(self, kind, net, height=1.0):
        # a tap as tall as its row, so that latch-up distances are horizontal only
        cell = self.pcell(kind, w="1u", l=um(max(1.0, round(height, 1))))
        item = Item(cell, [], [Pin(net, 0.5, 0.5, "tap", False)], well=net if kind == "ntap1" else None)
        self.pin_shapes(item)
        return item

    def capacitor(self, side, top, bottom, lane=0):
        """A cmim whose plates come out on Metal4; lane staggers the straps of capacitors side by side."""
        cell = self.pcell("cmim", w=um(side), l=um(side))
        centre, offset = side / 2, STRAP_PITCH * lane
        top_y, bottom_y = side + 2.15 + offset, -1.0 - offset
        shapes = [
            # top plate out through TopMetal1 to a Metal5 landing
            self.rect("TopMetal1", centre - 1.0, side - 1.0, centre + 1.0, side + 2.0),
            self.rect("TopVia1", centre - 0.21, side + 1.10, centre + 0.21, side + 1.52),
            self.rect("Metal5", centre - 0.4, side + 1.0, centre + 0.4, top_y + 0.25),
            # bottom plate tab
            self.rect("Metal5", centre - 0.4, bottom_y - 0.25, centre + 0.4, -0.5),
        ]
        for y in (top_y, bottom_y):
            shapes += [self.rect("Via4", centre - HALF_VIA, y - HALF_VIA, centre + HALF_VIA, y + HALF_VIA),
                       self.rect("Metal4", centre - 0.25, y - 0.2, centre + 0.25, y + 0.2)]
        pins = [Pin(top, centre, top_y, "strap", True), Pin(bottom, centre, bottom_y, "strap", False)]
        return Item(cell, shapes, pins)

    def pin_shapes(self, item):
        """Via stacks from each pin up to Metal3, with pads that meet the minimum areas."""
        for pin in item.pins:
            x, y = pin.x, pin.y
            item.shapes += [self.rect("Via1", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA),
                            self.rect("Via2", x - HALF_VIA, y - HALF_VIA, x + HALF_VIA, y + HALF_VIA),
                            self.rect("Metal3", x - 0.1, y - ENDCAP, x + 0.1, y + ENDCAP)]
            if pin.kind == "stripe":
                item.shapes += [self.rect("Metal1", x - 0.105, y - ENDCAP, x + 0.105, y + ENDCAP),
                                self.rect("Metal2", x - 0.1, y - 0.6, x + 0.1, y + ENDCAP)]
            elif pin.kind in ("gate", "head"):
                item.shapes.append(self.rect("Metal2", x - 0.37, y - 0.1, x + 0.37, y + 0.1))
            elif pin.kind in ("side", "side gate"):
                item.shapes.append(self.rect("Metal2", x - 0.1, y - 0.6, x + 0.1, y + ENDCAP))
            else:
                item.shapes.append(self.rect("Metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19))
        for _, shape in item.shapes:
            item.box += shape

    # placing
    def place(self, item, x, y):
        """Put the item with its box's lower left corner at (x, y), in um."""
        dx, dy = grid(x) - item.box.left, grid(y) - item.box.bottom
        move = db.Trans(dx, dy)
        if item.cell:
            self.top.insert(db.CellInstArray(item.cell.cell_index(), move * item.transform))
        for layer, shape in item.shapes:
            self.top.shapes(self.layers[layer]).insert(shape.moved(dx, dy))
        item.x, item.y = dx * 0.001, dy * 0.001
        item.placed = item.box.moved(dx, dy)
        for pin in item.pins:
            pin.x, pin.y = pin.x + item.x, pin.y + item.y

    def box(self, layer, x0, y0, x1, y1):
        layer_, shape = self.rect(layer, x0, y0, x1, y1)
        self.top.shapes(self.layers[layer_]).insert(shape)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, LABEL)).insert(db.Text(text, grid(x), grid(y)))


class Row:
    def __init__(self, name):
        self.name, self.items = name, []

    def add(self, item, gap=DEVICE_GAP):
        self.items.append((item, gap))

    @property
    def height(self):
        return max(item.box.height() for item, _ in self.items) * 0.001

    @property
    def width(self):
        return sum(item.width + gap for item, gap in self.items)


def mos_units(drawer, kind, w, l, ng, units, d, g, s, well=None):
    """A device split into equal units, to be interleaved with its partner."""
    return [drawer.mos(kind, w / units, l, ng // units, d, g, s, well) for _ in range(units)]


def common_centroid(first, second):
    """Two equal sets of units in the order ABBA ABBA ...; with an even count each, their centroids coincide."""
    first, second, order = list(first), list(second), []
    for index in range(len(first) + len(second)):
        order.append(first.pop(0) if index % 4 in (0, 3) else second.pop(0))
    return order


def build(drawer):
    rows = []
    vdd, vss = "vdd", "vss"

    def row_of(name, parts, tap=None, tap_net=None, taps_every=TAP_REACH, lead=0.0):
        """parts: items, 'tap' markers or numbers, which are extra room before the next item. Taps go
        at both ends and wherever the reach would be exceeded. lead is extra room before the first item,
        to move the row's centre."""
        row = Row(name)
        height = max(part.box.height() * 0.001 for part in parts if isinstance(part, Item)) - 1.2
        run = room = 0.0
        if tap:
            row.add(drawer.tap(tap, tap_net, height))
        for part in parts:
            if not isinstance(part, Item) and part != "tap":
                room += part
                continue
            if part == "tap" or (tap and run + room + part.width > taps_every):
                row.add(drawer.tap(tap, tap_net, height))
                run = 0.0
                if part == "tap":
                    continue
            row.add(part, DEVICE_GAP + room)
            run += part.width + DEVICE_GAP + room
            room = 0.0
        if tap:
            row.add(drawer.tap(tap, tap_net, height))
        first, gap = row.items[0]
        row.items[0] = (first, gap + lead)
        rows.append(row)
        return row

    def tapped(units, every):
        """A tap marker after every few units."""
        parts = []
        for index, unit in enumerate(units):
            if index and index % every == 0:
                parts.append("tap")
            parts.append(unit)
        return parts

    # return sinks, common centroid with dummies
    retp = mos_units(drawer, "nmos", 422.4, 2, 32, 8, "foldp", "nlow", vss)
    retn = mos_units(drawer, "nmos", 422.4, 2, 32, 8, "foldn", "nlow", vss)
    sinks = [drawer.mos("nmos", 13.2, 2, 1, vss, vss, vss), *tapped(common_centroid(retp, retn), 2),
             drawer.mos("nmos", 13.2, 2, 1, vss, vss, vss)]
    row_of("return sinks", sinks, "ptap1", vss, taps_every=1e9)

    # NMOS bias, gain switch and Miller second stages, the n half mirroring the p half
    def nmos_half(amp, side):
        return [
            drawer.mos("nmos", 2, 2, 1, f"{amp}_plow", "nbias", vss),
            drawer.mos("nmos", 28.8, 1, 4, "y" + side, f"{amp}_first", vss),
            drawer.mos("nmos", 20, 1, 2, f"core{side}", "cgate", f"fold{side}"),
        ]

    nmos_parts = [
        *nmos_half("ampp", "p"),
        drawer.mos("nmos", 4, 2, 1, "plow", "nbias", vss),
        drawer.mos("nmos", 13.2, 2, 1, "nlow", "nlow", vss),
        drawer.mos("nmos", 3, 1, 1, "cgate", "cgate", "foldref"),
        drawer.mos("nmos", 20, 4, 2, "invp", "lift", vss),
        drawer.mos("nmos", 40, 4, 4, "lift", "lift", vss),
        drawer.mos("nmos", 20, 4, 2, "invn", "lift", vss),
        NMOS_ROOM,
        *reversed(nmos_half("ampn", "n")),
    ]
    row_of("nmos", nmos_parts, "ptap1", vss)

    # Miller mirror loads, two units each in ABBA order
    loads = []
    for amp in ("ampp", "ampn"):
        diode = mos_units(drawer, "nmos", 96, 6, 8, 2, f"{amp}_mirror", f"{amp}_mirror", vss)
        first = mos_units(drawer, "nmos", 96, 6, 8, 2, f"{amp}_first", f"{amp}_mirror", vss)
        loads += common_centroid(diode, first)
    row_of("mirror loads", tapped(loads, 1), "ptap1", vss, taps_every=1e9)

    # PMOS on vdd: Miller tails and sources at the ends, the Gm tail in the middle
    def pmos_half(amp, side):
        return [
            drawer.mos("pmos", 160, 1, 16, "y" + side, f"{amp}_plow", vdd, vdd),
            drawer.mos("pmos", 160, 1, 16, f"{amp}_tail", f"{amp}_plow", vdd, vdd),
            drawer.mos("pmos", 10, 1, 1, f"{amp}_plow", f"{amp}_plow", vdd, vdd),
        ]

    pmos_parts = [
        *pmos_half("ampp", "p"),
        drawer.mos("pmos", 4, 2, 1, "nlow", "pbias", vdd, vdd),
        PMOS_ROOM,
        *mos_units(drawer, "pmos", 450, 1, 45, 3, "tail", "plow", vdd, vdd),
        drawer.mos("pmos", 20, 1, 2, "plow", "plow", vdd, vdd),
        drawer.mos("pmos", 9, 1, 1, "cgate", "plow", vdd, vdd),
        *reversed(pmos_half("ampn", "n")),
    ]
    row_of("pmos", pmos_parts, "ntap1", vdd)

    # Gm pair in its own well on the tail
    gmp = mos_units(drawer, "pmos", 560, 0.5, 20, 10, "foldp", "xp", "tail", "tail")
    gmn = mos_units(drawer, "pmos", 560, 0.5, 20, 10, "foldn", "xn", "tail", "tail")
    gm = [drawer.mos("pmos", 28, 0.5, 1, "tail", "tail", "tail", "tail"), *tapped(common_centroid(gmp, gmn), 10),
          drawer.mos("pmos", 28, 0.5, 1, "tail", "tail", "tail", "tail")]
    row_of("gm pair", gm, "ntap1", "tail", taps_every=1e9)

    # Miller input pairs, a row each, in a well on their own tail
    for amp, inp, inn in (("ampp", "xp", "invp"), ("ampn", "xn", "invn")):
        tail = f"{amp}_tail"
        first = mos_units(drawer, "pmos", 400, 1, 40, 10, f"{amp}_first", inp, tail, tail)
        second = mos_units(drawer, "pmos", 400, 1, 40, 10, f"{amp}_mirror", inn, tail, tail)
        parts = [drawer.mos("pmos", 10, 1, 1, tail, tail, tail, tail), *tapped(common_centroid(first, second), 4),
                 drawer.mos("pmos", 10, 1, 1, tail, tail, tail, tail)]
        row_of(f"{amp} input pair", parts, "ntap1", tail, taps_every=1e9)

    # resistor strings, interleaved with end dummies
    def dummies(kind, length, group):
        return [drawer.resistor(kind, 1, length, vss, vss), *group, drawer.resistor(kind, 1, length, vss, vss)]

    def segment(k, count, first, last, inner):
        """Ends of segment k of a string; every other one turned, so that neighbours meet at one end."""
        below = first if k == 1 else f"{inner}{k - 1}"
        above = last if k == count else f"{inner}{k}"
        if k % 2 == 0:
            below, above = above, below
        return below, above

    # sense strings, the n string mirrored, so that outp is at the left end and outn at the right
    sense = []
    for index in range(16):
        sense.append(drawer.resistor("rhigh", 1, 101, *segment(index + 1, 16, "outp", "xp", "sp")))
        sense.append(drawer.resistor("rhigh", 1, 101, *segment(16 - index, 16, "outn", "xn", "sn")))
    low = [drawer.resistor("rhigh", 1, 84.3, *segment(k, 8, "gainp", "gainn", "lw")) for k in range(1, 9)]
    feedback = [drawer.resistor("rppd", 1, 96, "yp", "fp"), drawer.resistor("rppd", 1, 96, "invn", "fn"),
                drawer.resistor("rppd", 1, 96, "invp", "fp"), drawer.resistor("rppd", 1, 96, "yn", "fn")]

    # bypass switches beside the strings' output ends, which keeps outp and outn short;
    # the n switch drawn with its source on the left, to mirror the p one
    bypass = [drawer.mos("nmos", 4, 0.13, 1, "outp", "loop_bypass", "bypp", gate="left"),
              drawer.mos("nmos", 4, 0.13, 1, "bypn", "loop_bypass", "outn", gate="right")]
    tap_height = bypass[0].box.height() * 0.001 - 1.2

    # both inverters and the gain switch beside the low string, their gates down to the control band
    control = [
        WELL_ROOM,
        drawer.tap("ntap1", vdd, tap_height),
        drawer.mos("pmos", 1, 0.13, 1, "high", "miller_low", vdd, vdd, gate="left"),
        drawer.mos("pmos", 1, 0.13, 1, "open", "loop_bypass", vdd, vdd, gate="left"),
        WELL_ROOM,
        drawer.tap("ptap1", vss, tap_height),
        drawer.mos("nmos", 0.5, 0.13, 1, "high", "miller_low", vss, gate="left"),
        drawer.mos("nmos", 0.5, 0.13, 1, "open", "loop_bypass", vss, gate="left"),
        drawer.mos("nmos", 40, 0.13, 8, "gainp", "high", "gainn", gate="left"),
    ]

    # the feedback group in the middle of the sense strings, the low string at the right end
    middle = [
        drawer.resistor("rppd", 1, 11, "ampp_first", "ampp_zero"),
        drawer.resistor("rppd", 2, 4.8, "invp", "gainp"),
        drawer.tap("ptap1", vss, tap_height),
        drawer.resistor("rhigh", 1, 6.5, "bypp", "xp"),
        drawer.mos("nmos", 2, 0.13, 1, "bypp", "open", "bypp", gate="left"),
        bypass[0],
        *dummies("rhigh", 101, sense[:16]),
        *dummies("rppd", 96, feedback),
        *dummies("rhigh", 101, sense[16:]),
        bypass[1],
        drawer.mos("nmos", 2, 0.13, 1, "bypn", "open", "bypn", gate="right"),
        drawer.resistor("rhigh", 1, 6.5, "bypn", "xn"),
        drawer.tap("ptap1", vss, tap_height),
        drawer.resistor("rppd", 2, 4.8, "invn", "gainn"),
        drawer.resistor("rppd", 1, 11, "ampn_first", "ampn_zero"),
    ]
    end = [*dummies("rhigh", 84.3, low), drawer.resistor("rppd", 1, 74, vss, "foldref")]
    # room at the left as wide as the end, so that the middle part is centred
    end = control + end
    lead = sum(part.width + DEVICE_GAP if isinstance(part, Item) else part for part in end)
    row_of("resistors", middle + end, lead=lead)

    # level shift reference, lying down
    row_of("lift", [drawer.resistor("rppd", 0.5, 151, "lift", vdd, turned=True)])

    # capacitors over the rows, each pair mirrored about the middle
    capacitors = []
    for group in (
        [(51.6, "xp", vss), (44.7, "yp", "invp"), (44.7, "yn", "invn"), (51.6, "xn", vss)],
        [(57.7, "xp", "yn"), (57.7, "xn", "yp")],
        [(60, "ampp_zero", "yp"), (60, "ampn_zero", "yn")],
    ):
        capacitors.append([drawer.capacitor(side, top, bottom, lane) for lane, (side, top, bottom) in enumerate(group)])
    return rows, capacitors


def route(drawer, rows, capacitors):
    """Rows stacked with channels between them: Metal3 stubs, Metal2 tracks, Metal3 spines at both edges."""
    width = max(row.width for row in rows)

    # x placement, each row centred
    for row in rows:
        x = (width - row.width) / 2
        for item, gap in row.items:
            x += gap
            item.x = x
            x += item.width

    # pins' x from the row placement, before y is known
    def pins_of(row):
        for item, _ in row.items:
            offset = item.x - item.box.left * 0.001
            for pin in item.pins:
                yield pin, pin.x + offset, item

    # channel and half of a row's pin; control nets take the band between the halves
    def half_of(index, pin):
        channel = index + 1 if pin.up else index
        if pin.net in CONTROL:
            return channel, "control"
        return channel, "low" if pin.up else "high"

    # which channel half each net reaches; a net in more than one needs a spine
    halves, xs = {}, {}
    for index, row in enumerate(rows):
        for pin, x, _ in pins_of(row):
            halves.setdefault(pin.net, set()).add(half_of(index, pin))
            xs.setdefault(pin.net, []).append(x)

    # a control port gets a spine all the same, for its Metal3 pin
    strapped = {pin.net for group in capacitors for item in group for pin in item.pins}
    spined = [net for net, seen in halves.items()
              if len(seen) > 1 or net in strapped or (net in CONTROL and net in PORTS)]

    # The p half's spines stand at the left edge and their n twins in the same order at the right.
    # A shared net goes to the side of its pins' mean, the supplies to the right.
    # Of the twins, the gain nets stand outermost, next to the shared spines, where coupling matters least.
    def order(net):
        return net not in SUPPLIES, net not in PORTS, net.startswith("gain"), net

    twins = {twin(net) for net in spined} - {None}
    shared = [net for net in spined if not twin(net) and net not in twins]
    leftish = {net for net in shared if net not in SUPPLIES and sum(xs[net]) / len(xs[net]) < width / 2}
    left = sorted((net for net in spined if twin(net)), key=lambda net: order(twin(net))) + sorted(leftish, key=order)
    right = sorted(twins, key=order) + sorted(set(shared) - leftish, key=order)
    spine_x = {}
    for nets, x, step in ((left, -1.5, -1), (right, width + 1.5, 1)):
        for net in nets:
            size = 1.0 if net in SUPPLIES else 0.3
            spine_x[net] = (x + step * size / 2, size)
            x += step * (size + 0.4)

    # track assignment per channel half, left edge first. Twins lie in mirrored lanes: the p nets'
    # lanes, then lanes that hold both halves, then the n nets' lanes in reverse, so that each net's
    # neighbours are its twin's, mirrored.
    def tracks(pins):
        spans = {}
        for pin, x, _ in pins:
            low, high = spans.get(pin.net, (x, x))
            spans[pin.net] = (min(low, x), max(high, x))
        order = sorted(spans, key=lambda net: spans[net][0])

        def pack(nets, placed=None):
            placed = [] if placed is None else placed
            for net in nets:
                low, high = spans[net]
                if net in spine_x:
                    low, high = min(low, spine_x[net][0]), max(high, spine_x[net][0])
                size = 0.6 if net in SUPPLIES else 0.2
                low, high = low - ENDCAP, high + ENDCAP
                if high - low < 1.0:
                    high = low + 1.0
                for lane in placed:
                    if size <= lane["size"] and all(low > other_high + TRACK_GAP or high < other_low - TRACK_GAP
                                                    for other_low, other_high, _ in lane["spans"]):
                        lane["spans"].append((low, high, net))
                        break
                else:
                    placed.append({"size": size, "spans": [(low, high, net)]})
            return placed

        firsts = [net for net in order if twin(net) in spans]
        seconds = {twin(net) for net in firsts}
        others = pack([net for net in order if net not in seconds and net not in firsts])
        mirrored, own, shared = [], [], []
        for lane in pack(firsts):
            # twins that fit share their partner's lane, the rest take the mirrored one
            rest = [net for net in [twin(net) for _, _, net in lane["spans"]] if len(pack([net], [lane])) > 1]
            (own if rest else shared).append(lane)
            mirrored += pack(rest)
        return others + own + shared + mirrored[::-1]

    def wells(row):
        return {item.well for item, _ in row.items} - {None}

    def signal(pins):
        return [p for p in pins if p[0].net not in CONTROL]

    y = 0.0
    channel_tracks, track_boxes = {}, {}
    bases = []
    for index in range(len(rows) + 1):
        below = [p for p in pins_of(rows[index - 1]) if p[0].up] if index > 0 else []
        above = [p for p in pins_of(rows[index]) if not p[0].up] if index < len(rows) else []
        start = y
        y += ROW_CLEARANCE
        control = tracks([p for p in below + above if p[0].net in CONTROL])
        if control:
            # vss shields on both sides of the band, out to the vss spine
            low = min(span[0] for lane in control for span in lane["spans"])
            shield = (low, spine_x["vss"][0] + ENDCAP)
            control = [{"size": 0.2, "spans": [(*shield, "vss")], "half": "shield below"}, *control,
                       {"size": 0.2, "spans": [(*shield, "vss")], "half": "shield above"}]
        for half, lanes in (("low", tracks(signal(below))), ("control", control), ("high", tracks(signal(above)))):
            for lane in lanes:
                centre = y + lane["size"] / 2
                for low, high, net in lane["spans"]:
                    box = (low, centre - lane["size"] / 2, high, centre + lane["size"] / 2)
                    channel_tracks[(index, lane.get("half", half), net)] = centre
                    track_boxes.setdefault(net, box)
                    drawer.box("Metal2", *box)
                y += lane["size"] + TRACK_GAP
        y += ROW_CLEARANCE
        y = max(y, start + CHANNEL_MIN)
        if 0 < index < len(rows) and wells(rows[index - 1]) and wells(rows[index]):
            y = max(y, start + 2 * WELL_MARGIN + WELL_GAP)
        if index < len(rows):
            bases.append(y)
            y += rows[index].height

    # rows drawn, stubs to their tracks
    for index, row in enumerate(rows):
        for item, _ in row.items:
            drawer.place(item, item.x, bases[index])
            for pin in item.pins:
                track = channel_tracks[(*half_of(index, pin), pin.net)]
                drawer.box("Metal3", pin.x - 0.1, min(pin.y, track) - ENDCAP, pin.x + 0.1, max(pin.y, track) + ENDCAP)
                drawer.box("Via2", pin.x - HALF_VIA, track - HALF_VIA, pin.x + HALF_VIA, track + HALF_VIA)

    # NWell over each run of PMOS and taps on one well net
    for row in rows:
        run, net = None, None
        for item, _ in row.items + [(None, 0)]:
            key = item.well if item else None
            if key != net and run is not None:
                # a wide margin keeps the taps' own nBuLay inside the one that the deck derives from NWell
                margin = grid(WELL_MARGIN)
                drawer.top.shapes(drawer.layers["NWell"]).insert(run.enlarged(margin, margin))
                run = None
            net = key
            if key:
                run = item.placed if run is None else run + item.placed

    # capacitors over the rows, their straps on Metal4 out to the spines
    # Plates line up, not boxes, so that the staggered straps stay apart.
    straps = []
    below = [max(-item.box.bottom for item in group) * 0.001 for group in capacitors]
    heights = [max(item.box.top for item in group) * 0.001 + low for group, low in zip(capacitors, below)]
    y = (bases[-1] + rows[-1].height - sum(heights) - CAP_GAP * (len(heights) - 1)) / 2
    for group, height, low in zip(capacitors, heights, below):
        x = (width - sum(item.width for item in group) - CAP_GAP * (len(group) - 1)) / 2
        for item in group:
            drawer.place(item, x, y + low + item.box.bottom * 0.001)
            x += item.width + CAP_GAP
            for pin in item.pins:
                centre, _ = spine_x[pin.net]
                step = 1 if centre > pin.x else -1
                drawer.box("Metal4", pin.x - step * 0.25, pin.y - 0.2, centre + step * 0.2, pin.y + 0.2)
                drawer.box("Via3", centre - HALF_VIA, pin.y - HALF_VIA, centre + HALF_VIA, pin.y + HALF_VIA)
                straps.append((pin.net, pin.y))
        y += height + CAP_GAP

    # spines and their vias; a port's spine is its pin
    for net, (centre, size) in spine_x.items():
        tracks_of = [track for (channel, half, name), track in channel_tracks.items() if name == net]
        ys = tracks_of + [strap for name, strap in straps if name == net]
        spine = (centre - size / 2, min(ys) - ENDCAP - 0.2, centre + size / 2, max(ys) + ENDCAP + 0.2)
        drawer.box("Metal3", *spine)
        for track in tracks_of:
            drawer.box("Via2", centre - HALF_VIA, track - HALF_VIA, centre + HALF_VIA, track + HALF_VIA)
        if net in PORTS:
            drawer.box("Metal3.pin", *spine)
            drawer.label("Metal3", net, centre, (spine[1] + spine[3]) / 2)

    # a port with no spine has its pin on its first track
    for net in set(PORTS) - spine_x.keys():
        low, bottom, high, top = track_boxes[net]
        drawer.box("Metal2.pin", low, bottom, high, top)
        drawer.label("Metal2", net, (low + high) / 2, (bottom + top) / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "build" / "gds" / "offset_loop.gds"))
    args = parser.parse_args()
    drawer = Drawer()
    rows, capacitors = build(drawer)
    route(drawer, rows, capacitors)
    # origin at the lower left corner
    box = drawer.top.bbox()
    drawer.top.transform(db.Trans(-box.left, -box.bottom))
    pathlib.Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    drawer.layout.write(args.output)
    box = drawer.top.dbbox()
    print(f"offset_loop: {box.width():.1f} um x {box.height():.1f} um = {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    main()
