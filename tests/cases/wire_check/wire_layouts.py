"""Wire check test layouts"""
import klayout.db as db

from layout import qarray
from layout.common import Drawer, new_layout, um

CELL = "jia_qarray"

# One path worked by hand (um): a Metal1 strap from the terminal to a Via1, a Metal2 line down to a
# second Via1, and a Metal1 bus to the pin label
PIN = "VREF"
TERMINAL_UM = (0.0, 0.15)
STRAP_UM = (0.0, 0.0, 10.0, 0.3)
TOP_VIA_UM = (9.85, 0.15)
LINE_UM = (9.7, -19.7, 10.0, 0.3)
BOTTOM_VIA_UM = (9.85, -19.55)
BUS_UM = (0.0, -19.85, 10.0, -19.25)
PIN_UM = (0.3, -19.55)

# Vias in parallel: three 1 um wide boxes in a row, Metal1, Metal2, Metal1, joined by one or two cuts
# side by side across the width
PAIR_TERMINAL_UM = (0.0, 0.5)
PAIR_STRAP_UM = (0.0, 0.0, 10.0, 1.0)
PAIR_LINE_UM = (9.0, 0.0, 20.0, 1.0)
PAIR_BUS_UM = (19.0, 0.0, 30.0, 1.0)
PAIR_VIA_X_UM = (9.5, 19.5)
PAIR_PIN_UM = (29.5, 0.5)
CUT_Y_UM = {1: (0.5,), 2: (0.25, 0.75)}

# Two units on one line: the near one 2 um of strap from its via and 5 um of line from the bus, the far
# one 9.85 um and 10 um
TWO_LINE_UM = (9.7, -0.3, 10.0, 10.15)
TWO_BUS_UM = (0.0, -0.3, 10.0, 0.3)
TWO_BUS_VIA_UM = (9.85, 0.0)
TWO_PIN_UM = (0.3, 0.0)
UNITS_UM = {"near": ((7.85, 5.0), (7.85, 4.85, 10.0, 5.15)),
            "far": ((0.0, 10.0), (0.0, 9.85, 10.0, 10.15))}


def _write(path, draw, cell=CELL):
    layout = new_layout()
    top = layout.create_cell(cell)
    d = Drawer(layout, top)
    draw(d)
    layout.write(str(path))
    return path


def hand_path(path, cell=CELL, top_via=True, label=True, strap_polygon=False):
    """The hand-worked path; top_via = False leaves the strap open, strap_polygon draws the strap with
    a stub as one L-shaped polygon."""
    def draw(d):
        if strap_polygon:
            x1, y1, x2, y2 = STRAP_UM
            points = [(x1, y1), (x2, y1), (x2, y2), (x1 + 1.0, y2), (x1 + 1.0, y2 + 1.0), (x1, y2 + 1.0)]
            d.cell.shapes(d.layer("Metal1.drawing")).insert(db.Polygon([db.Point(um(x), um(y)) for x, y in points]))
        else:
            d.rect("Metal1.drawing", *STRAP_UM)
        if top_via:
            d.via1(*TOP_VIA_UM)
        d.rect("Metal2.drawing", *LINE_UM)
        d.via1(*BOTTOM_VIA_UM)
        d.rect("Metal1.drawing", *BUS_UM)
        if label:
            d.label("Metal1", PIN, *PIN_UM)
    return _write(path, draw, cell)


def via_pair(path, cuts):
    """Metal1, Metal2, Metal1 in a row with cuts Via1 cuts at each joint."""
    def draw(d):
        d.rect("Metal1.drawing", *PAIR_STRAP_UM)
        d.rect("Metal2.drawing", *PAIR_LINE_UM)
        d.rect("Metal1.drawing", *PAIR_BUS_UM)
        for x in PAIR_VIA_X_UM:
            for y in CUT_Y_UM[cuts]:
                d.via1(x, y)
        d.label("Metal1", PIN, *PAIR_PIN_UM)
    return _write(path, draw)


def two_units(path, order):
    """Two units strapped to one line, drawn in the given order of UNITS_UM's names."""
    def draw(d):
        for name in order:
            (_, y), strap = UNITS_UM[name]
            d.rect("Metal1.drawing", *strap)
            d.via1(TWO_LINE_UM[0] + 0.15, y)
        d.rect("Metal2.drawing", *TWO_LINE_UM)
        d.via1(*TWO_BUS_VIA_UM)
        d.rect("Metal1.drawing", *TWO_BUS_UM)
        d.label("Metal1", PIN, *TWO_PIN_UM)
    return _write(path, draw)


def edited_qarray(source, path, drop_label=None, drop_via_um=None):
    """A copy of a drawn jia_qarray without one Metal1 label, or without the Via1 cuts within 0.3 um of a
    point (an emitter strap's pair)."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(CELL)
    d = Drawer(layout, top)
    if drop_label:
        shapes = top.shapes(d.layer("Metal1.text"))
        found = [s for s in shapes.each() if s.is_text() and s.text.string == drop_label]
        assert len(found) == 1, f"{source}: expected one label {drop_label}"
        shapes.erase(found[0])
    if drop_via_um:
        shapes = top.shapes(d.layer("Via1.drawing"))
        centre = db.DPoint(*drop_via_um)
        found = [s for s in shapes.each() if s.dbbox().center().distance(centre) < 0.3]
        assert found, f"{source}: expected a Via1 within 0.3 um of {drop_via_um}"
        for shape in found:
            shapes.erase(shape)
    layout.write(str(path))
    return path


def emitter_via_um(unit, r, c, net):
    """Where the emitter strap of the unit at row r, column c lands on its net's line."""
    return (qarray.line_x(unit, c, net), r * unit.pitch_y_um + sum(unit.e_strip) / 2)
