import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "psd": (14, 0), "nsd": (7, 0), "nwell": (31, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
GRID = 0.005
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
# cut layer between each metal and the next: size, space, enclosure by the metal below and above
CUTS = {
    "metal1": ("via1", 0.19, 0.29, 0.05, 0.05),
    "metal2": ("via2", 0.19, 0.29, 0.05, 0.05),
    "metal3": ("via3", 0.19, 0.29, 0.05, 0.05),
    "metal4": ("via4", 0.19, 0.29, 0.05, 0.05),
    "metal5": ("topvia1", 0.42, 0.42, 0.1, 0.42),
    "topmetal1": ("topvia2", 0.9, 1.06, 0.5, 0.5),
}


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, datatype=None):
        number, kind = LAYERS[layer]
        index = self.layout.layer(number, kind if datatype is None else datatype)
        x1, y1, x2, y2 = (round(value / GRID) * GRID for value in (x1, y1, x2, y2))
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = round((x1 + x2 - (columns - 1) * pitch - size) / 2 / GRID) * GRID
        bottom = round((y1 + y2 - (rows - 1) * pitch - size) / 2 / GRID) * GRID
        for column in range(columns):
            for row in range(rows):
                x = round(left + column * pitch, 3)
                y = round(bottom + row * pitch, 3)
                self.box(layer, x, y, x + size, y + size)

    def via(self, lower, x1, y1, x2, y2):
        """Cuts from metal lower to the next metal up, with both metals enclosing them."""
        cut, size, space, below, above = CUTS[lower]
        upper = METALS[METALS.index(lower) + 1]
        margin = max(below, above)
        self.cuts(cut, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)
        self.box(lower, x1, y1, x2, y2)
        self.box(upper, x1, y1, x2, y2)

    def stack(self, lower, upper, x1, y1, x2, y2):
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[level], x1, y1, x2, y2)

    def pin(self, layer, name, x1, y1, x2, y2):
        number, _ = LAYERS[layer]
        self.box(layer, x1, y1, x2, y2, datatype=2)
        index = self.layout.layer(number, 2)
        self.cell.shapes(index).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def device(self, name, x, y, **parameters):
        pcell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))
        return pcell.dbbox()

    def tap_ring(self, x1, y1, x2, y2, width, well=False):
        """Substrate ring in p+ (or an n+ ring in nwell), contacted on metal1 all round."""
        implant = "nsd" if well else "psd"
        sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                 (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
        for index, (sx1, sy1, sx2, sy2) in enumerate(sides):
            self.box("activ", sx1, sy1, sx2, sy2)
            self.box(implant, sx1 - 0.1, sy1 - 0.1, sx2 + 0.1, sy2 + 0.1)
            self.box("metal1", sx1, sy1, sx2, sy2)
            # the side pieces leave the corners to the top and bottom pieces, so no contacts overlap
            if index < 2:
                self.cuts("cont", 0.16, 0.24, sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)
            else:
                self.cuts("cont", 0.16, 0.24, sx1 + 0.12, sy1 + width + 0.12, sx2 - 0.12, sy2 - width - 0.12)
        if well:
            self.box("nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


# cint: 32 units in 4 rows of 8, a ring of 28 dummies around them
UNIT = 8.0
PITCH = 10.6
COLUMNS = 10
ROWS = 6
# the a capacitor takes columns ABBAABBA in rows 1 and 4 and the complement in rows 2 and 3, so
# both halves share their centroid in x and y
PATTERN = "ABBAABBA"


def unit_kind(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "dummy"
    kind = PATTERN[column - 1]
    if row in (2, 3):
        kind = "B" if kind == "A" else "A"
    return kind


def dummy_tab(canvas, x, y, side):
    """Ties a dummy's plates together and to the vss ring on the side given."""
    if side == "top":
        canvas.box("metal5", x + 2.0, y + UNIT, x + 6.0, y + UNIT + 1.6)
        canvas.box("topvia1", x + 3.79, y + UNIT + 1.0, x + 4.21, y + UNIT + 1.42)
        canvas.box("topmetal1", x + 2.0, y + UNIT - 0.5, x + 6.0, y + UNIT + 3.5)
    elif side == "bottom":
        canvas.box("metal5", x + 2.0, y - 1.6, x + 6.0, y)
        canvas.box("topvia1", x + 3.79, y - 1.42, x + 4.21, y - 1.0)
        canvas.box("topmetal1", x + 2.0, y - 3.5, x + 6.0, y + 0.5)
    elif side == "left":
        canvas.box("metal5", x - 1.6, y + 2.0, x, y + 6.0)
        canvas.box("topvia1", x - 1.42, y + 3.79, x - 1.0, y + 4.21)
        canvas.box("topmetal1", x - 3.5, y + 2.0, x + 0.5, y + 6.0)
    else:
        canvas.box("metal5", x + UNIT, y + 2.0, x + UNIT + 1.6, y + 6.0)
        canvas.box("topvia1", x + UNIT + 1.0, y + 3.79, x + UNIT + 1.42, y + 4.21)
        canvas.box("topmetal1", x + UNIT - 0.5, y + 2.0, x + UNIT + 3.5, y + 6.0)


def draw_cint(layout):
    canvas = Canvas(layout, "cint")
    width = (COLUMNS - 1) * PITCH + UNIT
    height = (ROWS - 1) * PITCH + UNIT
    top_row = (ROWS - 1) * PITCH

    # units
    for column in range(COLUMNS):
        for row in range(ROWS):
            canvas.device("cmim", column * PITCH, row * PITCH, w="8u", l="8u")

    # dummy rows, each tied to the vss ring on its own
    for column in range(COLUMNS):
        dummy_tab(canvas, column * PITCH, 0.0, "bottom")
    for column in range(COLUMNS):
        dummy_tab(canvas, column * PITCH, top_row, "top")
    for row in range(1, ROWS - 1):
        dummy_tab(canvas, 0.0, row * PITCH, "left")
    for row in range(1, ROWS - 1):
        dummy_tab(canvas, (COLUMNS - 1) * PITCH, row * PITCH, "right")

    # vss ring on topmetal1, taken down to the substrate ring at both sides
    ring = 3.0
    canvas.box("topmetal1", -ring - 2.0, -ring - 2.0, width + ring + 2.0, -ring)
    canvas.box("topmetal1", -ring - 2.0, height + ring, width + ring + 2.0, height + ring + 2.0)
    canvas.box("topmetal1", -ring - 2.0, -ring - 2.0, -ring, height + ring + 2.0)
    canvas.box("topmetal1", width + ring, -ring - 2.0, width + ring + 2.0, height + ring + 2.0)
    middle = height / 2
    for x in (-ring - 2.0, width + ring):
        canvas.stack("metal1", "topmetal1", x, middle - 1.0, x + 2.0, middle + 1.0)
    canvas.box("metal1", -ring - 5.0, middle - 1.0, -ring, middle + 1.0)
    canvas.box("metal1", width + ring, middle - 1.0, width + ring + 5.0, middle + 1.0)
    canvas.tap_ring(-ring - 5.0, -ring - 9.5, width + ring + 5.0, height + ring + 9.5, 1.0)
    canvas.pin("metal1", "vss", -ring - 5.0, middle - 0.5, -ring - 4.0, middle + 0.5)

    # top plates on topmetal2 lanes, a to the bus above and b to the bus below; bottom plates
    # on metal4 lanes the same way, with the cut in the metal5 margin below each unit
    bus_top = height + ring + 3.0
    bus_bottom = -ring - 3.0
    for column in range(1, COLUMNS - 1):
        x = column * PITCH
        canvas.box("topmetal2", x + 0.6, PITCH + 3.0, x + 2.6, bus_top + 2.0)
        canvas.box("topmetal2", x + 5.4, bus_bottom - 2.0, x + 7.4, (ROWS - 2) * PITCH + 5.0)
        canvas.box("metal4", x + 2.0, PITCH - 0.6, x + 2.6, bus_top + 1.0)
        canvas.box("metal4", x + 5.4, bus_bottom - 1.0, x + 6.0, (ROWS - 2) * PITCH)
        for row in range(1, ROWS - 1):
            y = row * PITCH
            if unit_kind(column, row) == "A":
                canvas.box("topvia2", x + 1.15, y + 3.55, x + 2.05, y + 4.45)
                canvas.box("via4", x + 2.205, y - 0.45, x + 2.395, y - 0.26)
            else:
                canvas.box("topvia2", x + 5.95, y + 3.55, x + 6.85, y + 4.45)
                canvas.box("via4", x + 5.605, y - 0.45, x + 5.795, y - 0.26)
    first = PITCH
    last = (COLUMNS - 2) * PITCH
    canvas.box("topmetal2", first + 0.6, bus_top, last + 7.4, bus_top + 2.0)
    canvas.box("topmetal2", first + 0.6, bus_bottom - 2.0, last + 7.4, bus_bottom)
    canvas.box("metal4", first + 2.0, bus_top, last + 6.0, bus_top + 1.0)
    canvas.box("metal4", first + 2.0, bus_bottom - 1.0, last + 6.0, bus_bottom)
    canvas.pin("topmetal2", "ap", first + 0.6, bus_top, first + 2.6, bus_top + 2.0)
    canvas.pin("topmetal2", "am", last + 5.4, bus_bottom - 2.0, last + 7.4, bus_bottom)
    canvas.pin("metal4", "bp", first + 2.0, bus_top, first + 2.6, bus_top + 1.0)
    canvas.pin("metal4", "bm", last + 5.4, bus_bottom - 1.0, last + 6.0, bus_bottom)
    return canvas.cell


def common_centroid(count):
    """Order of count units of A and count of B, a unit being two fingers about one drain."""
    if count % 2 == 0:
        return "ABBA" * (count // 2)
    # an odd count cannot be mirrored, so a dummy unit takes the centre and the three units either
    # side of it are set so that both centroids stay on it
    outer = ("ABBA" * count)[:count - 3]
    return outer[::-1] + "BAA-BBA" + outer


def interdigitated(pattern, drains, gates, source, width, length, order, margin=0.05):
    """Device spec of a matched pair in one row, after the pattern, with a dummy finger at each end.
    Each unit is two fingers about a drain strip, a '-' two dummy fingers."""
    strips, fingers = [source, source], [None]
    for letter in pattern:
        strips += [source, source] if letter == "-" else [drains[letter], source]
        fingers += [None, None] if letter == "-" else list(gates[letter])
    strips.append(source)
    fingers.append(None)
    units = [[index for index, letter in enumerate(pattern) if letter == side] for side in "AB"]
    if len(units[0]) != len(units[1]) or sum(units[0]) != sum(units[1]):
        raise ValueError(f"{pattern} does not share one centroid")
    layout = {"strips": strips, "gates": fingers, "order": order, "margin": margin}
    return (pattern, None, None, source, width * len(fingers), length, len(fingers), layout)


# fold sinks: each unit gives one finger to the vbn device and one to its cmfb copy, so both
# pairs share the centroid of their drains; the 33 units a side are split 8, 8, 8 and 9 over four
# devices. The drain lines keep clear of the gate lines at the device edges, and swap places between
# the left and right devices, so both fold nodes see the same neighbours.
SINK_GATES = ("vbn", ("cmfb", "bottom"))


def sinks(count, order):
    return interdigitated(common_centroid(count), {"A": "trimp", "B": "trimn"},
                          {"A": SINK_GATES, "B": SINK_GATES}, "vss", 6.5, 1.0, order.split(), margin=1.0)


# loads: 31 units a side in devices of 16 and 15, laid out like the sinks
def loads(count, order):
    gates = ("vbp", "vbp")
    return interdigitated(common_centroid(count), {"A": "pp", "B": "pn"}, {"A": gates, "B": gates}, "vdd",
                          4.0, 0.5, order.split(), margin=0.6)


# ota: devices in rows on both sides of a channel of metal3 trunks, one trunk a net. Devices left
# of the channel reach their trunks on metal2, devices right of it on metal4, so the two sides never
# meet in one layer.
NMOS_ROWS = [
    # name, drain, gate, source, total width, length, fingers
    (("srapt", "csapt", "ph1", "vbn", 1, 0.13, 1), ("srant", "csant", "ph1", "vbn", 1, 0.13, 1)),
    (("stapt", "csapt", "ph2", "cmfb", 1, 0.13, 1), ("stant", "csant", "ph2", "cmfb", 1, 0.13, 1)),
    (("srapn", "csapb", "ph1", "vcmo", 4, 0.2, 1), ("srann", "csanb", "ph1", "vcmo", 4, 0.2, 1)),
    (("stapn", "csapb", "ph2", "outp", 4, 0.2, 1), ("stann", "csanb", "ph2", "outn", 4, 0.2, 1)),
    (("srbpt", "csbpt", "ph2", "vbn", 1, 0.13, 1), ("srbnt", "csbnt", "ph2", "vbn", 1, 0.13, 1)),
    (("stbpt", "csbpt", "ph1", "cmfb", 1, 0.13, 1), ("stbnt", "csbnt", "ph1", "cmfb", 1, 0.13, 1)),
    (("srbpn", "csbpb", "ph2", "vcmo", 4, 0.2, 1), ("srbnn", "csbnb", "ph2", "vcmo", 4, 0.2, 1)),
    (("stbpn", "csbpb", "ph1", "outp", 4, 0.2, 1), ("stbnn", "csbnb", "ph1", "outn", 4, 0.2, 1)),
    (sinks(8, "trimp vss trimn"), sinks(8, "trimn vss trimp")),
    (sinks(8, "trimp vss trimn"), sinks(9, "trimn vss trimp")),
    (("mn3", "outp", "gp", "trimp", 128, 0.3, 16), ("mn4", "outn", "gn", "trimn", 128, 0.3, 16)),
    (("mdp", "dp", "dp", "vss", 4, 0.5, 1), ("mdn", "dn", "dn", "vss", 4, 0.5, 1)),
    (("mop", "hp", "dp", "vss", 4, 0.5, 1), ("mon", "hn", "dn", "vss", 4, 0.5, 1)),
    (("mlnp", "lnp", "vbn", "vss", 6.5, 1.0, 1), ("mlnn", "lnn", "vbn", "vss", 6.5, 1.0, 1)),
    (("mlcp", "gp", "vbnc", "lnp", 4, 0.5, 1), ("mlcn", "gn", "vbnc", "lnn", 4, 0.5, 1)),
    (("msnp", "dnp", "vbnc", "trimp", 4, 0.3, 1), ("msnn", "dnn", "vbnc", "trimn", 4, 0.3, 1)),
]
PMOS_ROWS = [
    (("mdnp", "dnp", "dnp", "vdd", 4, 0.3, 1), ("mdnn", "dnn", "dnn", "vdd", 4, 0.3, 1)),
    (("monp", "gp", "dnp", "vdd", 4, 0.3, 1), ("monn", "gn", "dnn", "vdd", 4, 0.3, 1)),
    (("msp", "dp", "vbpc", "pp", 4, 0.3, 1), ("msn", "dn", "vbpc", "pn", 4, 0.3, 1)),
    (("mlp", "hp", "vbp", "vdd", 8, 0.5, 2), ("mln", "hn", "vbp", "vdd", 8, 0.5, 2)),
    (("mp5", "outp", "hp", "pp", 160, 0.3, 16), ("mp6", "outn", "hn", "pn", 160, 0.3, 16)),
    (loads(16, "pp vdd pn"), loads(15, "pn vdd pp")),
    (("mp0", "tail", "vbp", "vdd", 280, 0.5, 70), ("mp0", "tail", "vbp", "vdd", 280, 0.5, 70)),
    (("srapp", "csapb", "ph1b", "vcmo", 8, 0.2, 2), ("sranp", "csanb", "ph1b", "vcmo", 8, 0.2, 2)),
    (("stapp", "csapb", "ph2b", "outp", 8, 0.2, 2), ("stanp", "csanb", "ph2b", "outn", 8, 0.2, 2)),
    (("srbpp", "csbpb", "ph2b", "vcmo", 8, 0.2, 2), ("srbnp", "csbnb", "ph2b", "vcmo", 8, 0.2, 2)),
    (("stbpp", "csbpb", "ph1b", "outp", 8, 0.2, 2), ("stbnp", "csbnb", "ph1b", "outn", 8, 0.2, 2)),
]
# top plate, bottom plate, side
OTA_CAPS = [
    ("cmfb", "outp", 8.0, "left"), ("csapt", "csapb", 6.0, "left"), ("csbpt", "csbpb", 6.0, "left"),
    ("cmfb", "outn", 8.0, "right"), ("csant", "csanb", 6.0, "right"), ("csbnt", "csbnb", 6.0, "right"),
]
PORTS = ["inp", "inn", "outp", "outn", "vbp", "vbpc", "vbnc", "vbn", "vcmo", "vcmi",
         "ph1", "ph1b", "ph2", "ph2b", "trimp", "trimn", "vdd", "vss"]
WIDE = {"vdd": 2.0, "vss": 2.0, "tail": 1.0}
# nets of the outp half, the shared and quiet nets, then the outn half in mirror order, so the two
# halves see the same neighbours and never one another
TRUNKS = ["csbpb", "csbpt", "csapb", "csapt", "dp", "dnp", "hp", "lnp", "gp", "pp", "outp", "trimp", "inp",
          "vbn", "vbnc", "vcmo", "vss", "ph1", "ph2", "vcmi", "ph1b", "ph2b", "vdd", "cmfb", "tail", "vbpc",
          "vbp", "inn", "trimn", "outn", "pn", "gn", "lnn", "hn", "dnn", "dn", "csant", "csanb", "csbnt",
          "csbnb"]


class Ota:
    def __init__(self, layout):
        self.canvas = Canvas(layout, "ota")
        self.trunk = {}
        x = 0.0
        for net in TRUNKS:
            width = WIDE.get(net, 0.6)
            self.trunk[net] = (x, x + width)
            x += width + 0.5
        self.channel = (-0.5, x)
        self.reach = {net: [] for net in TRUNKS}

    def line(self, net, y1, y2, x_device, side):
        """A net's line at y1..y2 from x_device to its trunk, on metal2 from the left, metal4 from the right."""
        t1, t2 = self.trunk[net]
        canvas = self.canvas
        if side == "left":
            canvas.box("metal2", x_device, y1, t2, y2)
            canvas.via("metal2", t1, y1, t2, y2)
        else:
            stack = self.channel[1] + 0.7
            canvas.box("metal2", stack, y1, x_device, y2)
            canvas.via("metal2", stack, y1, stack + 0.6, y2)
            canvas.via("metal3", stack, y1, stack + 0.6, y2)
            canvas.box("metal4", t1, y1, stack + 0.6, y2)
            canvas.via("metal3", t1, y1, t2, y2)
        self.reach[net] += [y1, y2]

    def mos(self, kind, spec, x, y, side, strips=None, gates=None, tap=None, order=None, margin=0.05):
        """One device with its fingers tied up: strips and gates name the net of each diffusion strip
        and gate finger (None for a dummy), gates at the top unless the net is given as (net, 'bottom')."""
        _, drain, gate, source, width, length, fingers = spec
        canvas = self.canvas
        height = width / fingers
        pitch = length + 0.38
        span = fingers * pitch + 0.3
        x0 = x - span if side == "left" else x
        canvas.device(kind, x0, y, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
        strips = strips or [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        gates = gates or [gate] * fingers

        # diffusion strips onto one line a net
        # signal lines stay narrow and spread over the strip height to keep their capacitance down
        nets = order or list(dict.fromkeys(net for net in strips if net is not None))
        count = len(nets)
        widths = [1.0 if net in WIDE else 0.5 for net in nets]
        squeeze = min(1.0, (height - 2 * margin - (count - 1) * 0.25) / sum(widths))
        widths = [width * squeeze for width in widths]
        gap = (height - 2 * margin - sum(widths)) / max(1, count - 1)
        rows = {}
        y1 = y + margin
        for net, thickness in zip(nets, widths):
            rows[net] = (y1, y1 + thickness)
            y1 += thickness + gap
        for index, net in enumerate(strips):
            if net is None:
                continue
            y1, y2 = rows[net]
            left = x0 + index * pitch + 0.005
            canvas.box("metal1", left, y1, left + 0.29, y2)
            canvas.cuts("via1", 0.19, 0.22, left + 0.05, y1 + 0.05, left + 0.24, y2 - 0.05)
        for net, (y1, y2) in rows.items():
            start = x0 if side == "left" else x0 + span
            self.line(net, y1, y2, start, side)

        # gate fingers in runs of the same net, each run on a poly bar above or below the channel
        runs = []
        for index, net in enumerate(gates):
            if runs and runs[-1][0] == net and runs[-1][2] == index - 1:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        lines = {}
        for net, first, last in runs:
            if net is None:
                continue
            where = "top"
            if isinstance(net, tuple):
                net, where = net
            # the bar reaches 0.15 um either side of every contact, for short gates too
            left = x0 + first * pitch + 0.34 + min(0.0, length / 2 - 0.15)
            right = x0 + last * pitch + 0.34 + length - min(0.0, length / 2 - 0.15)
            if where == "top":
                base = y + height
                canvas.box("gatpoly", left, base + 0.1, right, base + 0.52)
                canvas.box("metal1", left - 0.05, base + 0.24, right + 0.05, base + 0.5)
                contact = (base + 0.29, base + 0.45)
                metal = (base + 0.22, base + 0.52)
            else:
                base = y
                canvas.box("gatpoly", left, base - 0.52, right, base - 0.1)
                canvas.box("metal1", left - 0.05, base - 0.5, right + 0.05, base - 0.24)
                contact = (base - 0.45, base - 0.29)
                metal = (base - 0.52, base - 0.22)
            for finger in range(first, last + 1):
                centre = x0 + finger * pitch + 0.34 + length / 2
                canvas.box("cont", centre - 0.08, contact[0], centre + 0.08, contact[1])
            canvas.cuts("via1", 0.19, 0.22, left, metal[0] + 0.055, right, metal[1] - 0.055)
            key = (net, where)
            extent = lines.get(key, (left - 0.05, right + 0.05))
            lines[key] = (min(extent[0], left - 0.05), max(extent[1], right + 0.05))
        for (net, where), (left, right) in lines.items():
            base = y + height if where == "top" else y
            y1, y2 = (base + 0.22, base + 0.52) if where == "top" else (base - 0.52, base - 0.22)
            canvas.box("metal2", left, y1, right, y2)
            self.line(net, y1, y2, left if side == "left" else right, side)

        # dummy gates tied on metal1 to a strip beside them that no live finger touches
        base = y + height
        extension = min(0.0, length / 2 - 0.15)
        for finger, net in enumerate(gates):
            if net is not None:
                continue
            strip = finger + 1 if finger > 0 and gates[finger - 1] is not None else finger
            left = x0 + finger * pitch + 0.34 + extension
            right = x0 + finger * pitch + 0.34 + length - extension
            strip_left = x0 + strip * pitch + 0.07
            centre = x0 + finger * pitch + 0.34 + length / 2
            canvas.box("gatpoly", left, base + 0.1, right, base + 0.52)
            canvas.box("cont", centre - 0.08, base + 0.29, centre + 0.08, base + 0.45)
            tie = (min(left, strip_left) - 0.05, max(right, strip_left + 0.16) + 0.05)
            canvas.box("metal1", tie[0], base + 0.24, tie[1], base + 0.5)
            canvas.box("metal1", strip_left, base - 0.2, strip_left + 0.16, base + 0.5)

        # tap strip under the device
        if tap:
            net, well = tap
            t1, t2 = y - 1.4, y - 0.8
            canvas.box("activ", x0, t1, x0 + span, t2)
            canvas.box("nsd" if well else "psd", x0 - 0.1, t1 - 0.1, x0 + span + 0.1, t2 + 0.1)
            canvas.box("metal1", x0, t1, x0 + span, t2)
            canvas.cuts("cont", 0.16, 0.24, x0 + 0.12, t1 + 0.22, x0 + span - 0.12, t2 - 0.22)
            canvas.cuts("via1", 0.19, 0.29, x0 + 0.1, t1 + 0.2, x0 + span - 0.1, t2 - 0.2)
            self.line(net, t1, t2, x0 if side == "left" else x0 + span, side)
        return x0, x0 + span, y + height

    def rows(self, rows, kind, tap, y):
        """Device rows upwards from y; returns the top of the last row and the widest reach."""
        left_edge = self.channel[0] - 2.0
        right_edge = self.channel[1] + 2.0
        low, high = left_edge, right_edge
        for pair in rows:
            height = max(spec[4] / spec[6] for spec in pair)
            for spec, side in zip(pair, ("left", "right")):
                x = left_edge if side == "left" else right_edge
                layout = spec[7] if len(spec) > 7 else {}
                x0, x1, _ = self.mos(kind, spec[:7], x, y + 1.4, side, tap=tap, **layout)
                low, high = min(low, x0), max(high, x1)
            y += height + 2.3
        return y, low, high

    def ring(self, net, x1, y1, x2, y2, well):
        self.canvas.tap_ring(x1, y1, x2, y2, 0.8, well=well)
        t1, t2 = self.trunk[net]
        for y in (y1, y2 - 0.8):
            self.canvas.via("metal1", t1, y, t2, y + 0.8)
            self.canvas.via("metal2", t1, y, t2, y + 0.8)
            self.reach[net] += [y, y + 0.8]


def draw_ota(layout):
    ota = Ota(layout)
    canvas = ota.canvas

    # nmos rows inside a substrate ring
    base = 0.0
    top, low, high = ota.rows(NMOS_ROWS, "nmos", ("vss", False), base + 2.0)
    ota.ring("vss", low - 2.0, base, high + 2.0, top + 1.5, False)

    # input pair in a well of its own, tied to tail by its ring: 21 units a side in common centroid
    pair_base = top + 4.0
    spec = interdigitated(common_centroid(21), {"A": "trimn", "B": "trimp"},
                          {"A": ("inp", "inp"), "B": (("inn", "bottom"),) * 2}, "tail", 5.0, 0.3,
                          ["trimp", "tail", "trimn"])
    x0, x1, device_top = ota.mos("pmos", spec[:7], ota.channel[0] - 2.0, pair_base + 3.0, "left", **spec[7])
    # the ring runs on across the channel to meet the tail trunk
    reach = ota.trunk["tail"][1] + 2.0
    ota.ring("tail", x0 - 2.0, pair_base, reach, device_top + 2.0, True)
    canvas.box("nwell", x0 - 2.8, pair_base - 0.8, reach + 0.8, device_top + 2.8)
    top = device_top + 2.8

    # pmos rows in one well with its ring
    well_base = top + 3.0
    top, low, high = ota.rows(PMOS_ROWS, "pmos", ("vdd", True), well_base + 2.0)
    ota.ring("vdd", low - 2.0, well_base, high + 2.0, top + 1.5, True)
    canvas.box("nwell", low - 2.8, well_base - 0.8, high + 2.8, top + 2.3)
    top += 2.3

    # cmfb capacitors below the nmos ring, each plate on its own metal4 line
    y_cap = -14.0
    offsets = {"left": ota.channel[0] - 4.0, "right": ota.channel[1] + 4.0}
    for index, (upper, lower, size, side) in enumerate(OTA_CAPS):
        x = offsets[side] - size if side == "left" else offsets[side]
        offsets[side] += -(size + 4.0) if side == "left" else size + 4.0
        canvas.device("cmim", x, y_cap, w=f"{size:g}u", l=f"{size:g}u")
        lower_y = y_cap - 3.0 - (2 * index) * 0.9
        upper_y = lower_y - 0.9
        canvas.box("metal5", x + 0.2, lower_y, x + 0.8, y_cap - 0.6)
        canvas.via("metal4", x + 0.2, lower_y, x + 0.8, lower_y + 0.5)
        # the top plate comes out on a topmetal1 tab and down through its own metal5 island
        canvas.box("topmetal1", x + size - 2.3, y_cap - 2.0, x + size - 0.5, y_cap + 1.0)
        canvas.box("topvia1", x + size - 1.6, y_cap - 1.5, x + size - 1.18, y_cap - 1.08)
        canvas.box("metal5", x + size - 1.7, upper_y, x + size - 1.08, y_cap - 0.9)
        canvas.via("metal4", x + size - 1.7, upper_y, x + size - 1.08, upper_y + 0.5)
        for net, y1, x_from in ((lower, lower_y, x + 0.2), (upper, upper_y, x + size - 1.7)):
            t1, t2 = ota.trunk[net]
            canvas.box("metal4", min(x_from, t1), y1, max(x_from + 0.6, t2), y1 + 0.5)
            canvas.via("metal3", t1, y1, t2, y1 + 0.5)
            ota.reach[net] += [y1, y1 + 0.5]

    # trunks, with the ports labelled at their upper ends
    for net, (x1, x2) in ota.trunk.items():
        reach = ota.reach[net] or [top - 2.0, top]
        y1, y2 = min(reach), max(reach)
        canvas.box("metal3", x1, y1, x2, y2)
        if net in PORTS:
            canvas.pin("metal3", net, x1, max(y1, y2 - 1.0), x2, y2)
    return canvas.cell


def render(folder, target):
    """A picture of every cell drawn, for the documentation."""
    import klayout.lay as lay

    properties = os.path.join(KLAYOUT_TECH, "tech", "sg13g2.lyp")
    os.makedirs(target, exist_ok=True)
    for name in ("cint", "ota"):
        view = lay.LayoutView()
        view.load_layout(os.path.join(folder, name + ".gds"), True)
        view.load_layer_props(properties)
        view.max_hier()
        view.zoom_fit()
        view.save_image(os.path.join(target, name + ".png"), 640, 640)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(folder, exist_ok=True)
    for draw in (draw_cint, draw_ota):
        layout = db.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        cell = draw(layout)
        layout.write(os.path.join(folder, cell.name + ".gds"))
    if len(sys.argv) > 2:
        render(folder, sys.argv[2])


if __name__ == "__main__":
    main()
