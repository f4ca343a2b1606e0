"""Draws the integrator core cells ota and cint from the SG13G2 PCells into build/layout/."""

import os
import sys

KLAYOUT_TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KLAYOUT_TECH, "python"))
sys.path.append(os.path.join(KLAYOUT_TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "nsd": (7, 0), "nwell": (31, 0), "cont": (6, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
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
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, layer, size, space, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        left = (x1 + x2 - (columns - 1) * pitch - size) / 2
        bottom = (y1 + y2 - (rows - 1) * pitch - size) / 2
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
            inset = 0.12 if index < 2 else width + 0.12
            if index < 2:
                self.cuts("cont", 0.16, 0.24, sx1 + inset, sy1 + 0.12, sx2 - inset, sy2 - 0.12)
            else:
                self.cuts("cont", 0.16, 0.24, sx1 + 0.12, sy1 + inset, sx2 - 0.12, sy2 - inset)
        if well:
            self.box("nwell", x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)


# cint: 32 units in 4 rows of 8, a ring of 28 dummies around them
UNIT = 8.0
PITCH = 9.6
COLUMNS = 10
ROWS = 6
# the a capacitor takes columns ABBAABBA in rows 1 and 4 and the mirror in rows 2 and 3, so both
# halves share their centroid in x and y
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


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(folder, exist_ok=True)
    for draw in (draw_cint,):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = draw(layout)
        layout.write(os.path.join(folder, cell.name + ".gds"))


if __name__ == "__main__":
    main()
