"""jia_qarray bipolar array"""
from dataclasses import dataclass

import klayout.db as db

from layout.common import (CONT_UM, VIA1_PITCH_UM, VIA1_UM, Drawer, LayoutError, bus, contact_row,
                    new_layout, pcell, run_script, substrate_tie, write_gds)

from jiasize.arrays import DUMMY, Q1, Q2, count, qarray_pattern
from jiasize.params import load_params

# ---- parameters (um) ----
CELL = "jia_qarray"
# Every unit is a separate Nx = 1 instance: the kit's mismatch model draws one emitter area per
# instance, so only separate instances average.
UNIT = {"Nx": 1}
# Terminal straps are 0.3 um of Metal1, so that Via1 is enclosed. The collector and base straps widen
# their strips outwards, away from the emitter.
STRAP_W_UM = 0.3
STRAP_X0_UM = 0.5              # where the collector and base straps start, inside their strips
# Vertical Metal2 lines in the gap right of each column, one slot per net. The first slot stands
# 0.275 um clear of the emitter's Metal2 pad (M2.b 0.21). E1 is Q1's emitter return, a net of its own
# up to the VSS pin, where its bus joins the VSS bus.
NETS = ("VSS", "E1", "VREF", "C1", "C2", "B1", "B2")
PORT_OF = {"E1": "VSS"}
LINE_PAD_CLEAR_UM = 0.275
LINE_PITCH_UM = 0.6
LINE_W_UM = 0.3
# Metal1 buses below the array, VSS first (it doubles as the substrate tie under the array).
BUS_CLEAR_UM = 0.87            # from the bottom units' rings to the first bus
BUS_W_UM = 0.6
BUS_GAP_UM = 0.5
# The emitter returns carry the branch currents, so their buses are wide and every junction of theirs
# has a column of vias: Q1's emitter return must keep VREF within make check-wires' budget.
WIDE_BUS_UM = {"E1": 2.0, "VREF": 2.0}
STRAP_VIAS = {"E1": 2, "VREF": 2}
VIA_ENC_UM = 0.055             # Metal1 and Metal2 beyond a Via1 where a column of them lands
TIE_PSD_ENC_UM = 0.1
# The guard ring: 0.6 um of p+ Activ with one row of contacts and Metal1 of the same footprint, pSD
# 0.1 um beyond it (pSD.c1 0.03). Its inner edge stands 1.0 um clear of everything inside, so its
# Activ is 1.2 um from the units' own p+ rings (Act.b 0.21) and 1.9 um from their TRANS (npnG2.e
# asks 0.27 um for a contact).
GUARD_W_UM = 0.6
GUARD_CLEAR_UM = 1.0
GUARD_PSD_ENC_UM = 0.1
# The units' outer p+ rings abut into one grid. A Metal1 rail with a row of contacts runs along every
# horizontal band of that grid and on into the guard ring's Metal1, so that no collector lies more than
# a row from a contacted substrate tie.
RAIL_W_UM = 0.3
CONT_ENC_UM = 0.07             # Cnt.c, Activ beyond a contact

# Connect each terminal of each kind of unit (collector, base, emitter)
TERMINALS = {Q1: ("C1", "B1", "E1"), Q2: ("C2", "B2", "VREF"), DUMMY: ("VSS", "VSS", "VSS")}


@dataclass(frozen=True)
class Unit:
    """The npn13G2 unit as the PCell draws it, about its origin (um)."""
    activ: db.DBox             # bounding box of its Activ, the outer p+ ring
    ring_w_um: float           # the ring's narrowest side
    pad: db.DBox               # the emitter's Metal2 pad
    c_strip: tuple             # (bottom, top) of the collector strap
    b_strip: tuple
    e_strip: tuple
    e_x0_um: float             # where the emitter strap starts, inside the emitter's own Metal1

    # Place units one Activ bounding box apart, so that neighbouring outer p+ rings abut into one grid
    @property
    def pitch_x_um(self):
        return self.activ.width()

    @property
    def pitch_y_um(self):
        return self.activ.height()


def read_unit(layout, cell, layers):
    """Reads the unit's outer ring and terminal strips from the PCell's shapes. layers maps the kit's
    layer names to (layer, datatype)."""
    def region(name):
        index = layout.find_layer(*layers[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    def boxes(name):
        return [poly.bbox().to_dtype(layout.dbu) for poly in region(name).each()]

    def fail(what):
        raise LayoutError(f"{cell.name} PCell: {what}")

    # Find the outer p+ ring and the emitter's Metal2 pad
    activ = region("Activ.drawing")
    if activ.is_empty():
        fail("no Activ shape, so no outer p+ ring to set the unit pitch")
    pads = boxes("Metal2.drawing")
    if len(pads) != 1:
        fail(f"expected one Metal2 pad over the emitter, found {len(pads)}")
    pad = pads[0]

    # Sort Metal1 into collector above the pad, base below it, emitters under it
    above, below, under = [], [], []
    for strip in boxes("Metal1.drawing"):
        if strip.bottom >= pad.top:
            above.append(strip)
        elif strip.top <= pad.bottom:
            below.append(strip)
        elif strip.inside(pad):
            under.append(strip)
        else:
            fail(f"Metal1 {strip} overlaps the edge of the emitter's Metal2 pad {pad}")
    if len(above) != 1:
        fail(f"expected one collector Metal1 above the emitter's Metal2 pad, found {len(above)}")
    if len(below) != 1:
        fail(f"expected one base Metal1 below the emitter's Metal2 pad, found {len(below)}")
    if not under:
        fail("no emitter Metal1 under the Metal2 pad")
    coll, base = above[0], below[0]
    emitter = min(under, key=lambda strip: strip.left)
    ring = activ.bbox().to_dtype(layout.dbu)
    if not all(shape.inside(ring) for shape in (pad, coll, base)):
        fail(f"the Activ {ring} does not enclose the terminals, so it holds no outer p+ ring")

    # Centre the emitter strap on the emitter window, not on its Metal1, whose centre lies 7.5 nm lower
    # and off the 5 nm grid.
    windows = [w for w in boxes("EmWind.drawing") if w.inside(emitter)]
    if not windows:
        fail(f"no emitter window (EmWind) inside the emitter Metal1 {emitter}")
    e_mid = windows[0].center().y
    e_strip = (e_mid - STRAP_W_UM / 2, e_mid + STRAP_W_UM / 2)
    if e_strip[0] < emitter.bottom or e_strip[1] > emitter.top:
        fail(f"the emitter Metal1 {emitter} is too short for a {STRAP_W_UM} um strap at its window")
    for name, strip in (("collector", coll), ("base", base)):
        if not strip.left < STRAP_X0_UM < strip.right:
            fail(f"the {name} Metal1 {strip} does not reach x = {STRAP_X0_UM} um, where its strap starts")
    # Measure the ring's narrowest side, which must hold a row of contacts
    outer = max(activ.each(), key=lambda poly: poly.bbox().area())
    if outer.holes() == 0:
        fail(f"the Activ {ring} has no opening, so it is no ring")
    hole = db.Polygon(list(outer.each_point_hole(0))).bbox().to_dtype(layout.dbu)
    ring_w = min(hole.left - ring.left, ring.right - hole.right, hole.bottom - ring.bottom, ring.top - hole.top)
    if ring_w < CONT_UM + 2 * CONT_ENC_UM - 1e-9:
        fail(f"the outer p+ ring is {ring_w:.3f} um wide at its narrowest, too narrow for a row of contacts "
             f"({CONT_UM} um with {CONT_ENC_UM} um of Activ each side)")
    unit = Unit(activ=ring, ring_w_um=ring_w, pad=pad,
                c_strip=(coll.bottom, coll.bottom + STRAP_W_UM), b_strip=(base.top - STRAP_W_UM, base.top),
                e_strip=e_strip, e_x0_um=emitter.center().x)

    # Check that the Metal2 lines fit between two columns' pads
    lines_end = line_x(unit, 0, NETS[-1]) + LINE_W_UM / 2 + LINE_PAD_CLEAR_UM
    if lines_end > unit.pitch_x_um + unit.pad.left + 1e-9:
        fail(f"the {len(NETS)} Metal2 lines of a column need x up to {lines_end:.3f} um and run into the "
             f"next column's emitter pad at {unit.pitch_x_um + unit.pad.left:.3f} um")
    return unit


def line_x(unit, col, net):
    """Centre of the net's Metal2 line in the gap right of the column."""
    x0 = unit.pad.right + LINE_PAD_CLEAR_UM
    return col * unit.pitch_x_um + x0 + NETS.index(net) * LINE_PITCH_UM + LINE_W_UM / 2


def bus_w(net):
    return WIDE_BUS_UM.get(net, BUS_W_UM)


def bus_y(unit, net):
    """Centre of the net's bus. The buses stack downwards in the order of NETS."""
    above = NETS[:NETS.index(net)]
    return (unit.activ.bottom - BUS_CLEAR_UM - sum(bus_w(n) + BUS_GAP_UM for n in above) - bus_w(net) / 2)


def via_column(d, x_um, y_um, count):
    """count Via1 cuts one above the other at their least pitch, centred on (x, y); returns their
    centres."""
    centres = [y_um + (k - (count - 1) / 2) * VIA1_PITCH_UM for k in range(count)]
    for yc in centres:
        d.via1(x_um, yc)
    return centres


def draw_strap(d, unit, x_um, y_um, strip_um, x0_um, net, col):
    """A Metal1 strap of one terminal to its net's line, with its vias; returns the highest via's
    centre. Where a net takes more than one via, a Metal1 pad holds the column over the line."""
    xl = line_x(unit, col, net)
    mid = y_um + (strip_um[0] + strip_um[1]) / 2
    d.rect("Metal1.drawing", x_um + x0_um, y_um + strip_um[0], xl + LINE_W_UM / 2, y_um + strip_um[1])
    count = STRAP_VIAS.get(net, 1)
    if count > 1:
        half = ((count - 1) * VIA1_PITCH_UM + VIA1_UM) / 2 + VIA_ENC_UM
        d.rect("Metal1.drawing", xl - LINE_W_UM / 2, mid - half, xl + LINE_W_UM / 2, mid + half)
    return max(via_column(d, xl, mid, count))


def draw_guard_ring(d, x1_um, y1_um, x2_um, y2_um):
    """A closed p+ ring whose inner edge is the box (x1, y1)-(x2, y2): Activ, pSD, contacts, Metal1."""
    w, e = GUARD_W_UM, GUARD_PSD_ENC_UM
    ox1, oy1, ox2, oy2 = x1_um - w, y1_um - w, x2_um + w, y2_um + w
    sides = [(ox1, oy1, ox2, y1_um), (ox1, y2_um, ox2, oy2), (ox1, y1_um, x1_um, y2_um), (x2_um, y1_um, ox2, y2_um)]
    for side in sides:
        d.rect("Activ.drawing", *side)
        d.rect("Metal1.drawing", *side)
    d.rect("pSD.drawing", ox1 - e, oy1 - e, ox2 + e, y1_um + e)
    d.rect("pSD.drawing", ox1 - e, y2_um - e, ox2 + e, oy2 + e)
    d.rect("pSD.drawing", ox1 - e, y1_um, x1_um + e, y2_um)
    d.rect("pSD.drawing", x2_um - e, y1_um, ox2 + e, y2_um)
    # Run the bottom and top rows corner to corner, and stop the side rows short of the corners' contacts
    contact_row(d, ox1, ox2, oy1 + w / 2)
    contact_row(d, ox1, ox2, y2_um + w / 2)
    contact_row(d, y1_um, y2_um, ox1 + w / 2, vertical=True)
    contact_row(d, y1_um, y2_um, x2_um + w / 2, vertical=True)


def draw_rails(d, unit, rows, cols, x1_um, x2_um):
    """A Metal1 rail with a row of contacts along every horizontal band of the units' p+ grid, from x1
    to x2. The bands between two rows are two rings wide; the top and bottom ones are one ring."""
    w = unit.ring_w_um
    bands = [unit.activ.bottom + w / 2]
    bands += [r * unit.pitch_y_um + unit.activ.bottom for r in range(1, rows)]
    bands += [(rows - 1) * unit.pitch_y_um + unit.activ.top - w / 2]
    grid_left, grid_right = unit.activ.left, (cols - 1) * unit.pitch_x_um + unit.activ.right
    for y in bands:
        d.rect("Metal1.drawing", x1_um, y - RAIL_W_UM / 2, x2_um, y + RAIL_W_UM / 2)
        contact_row(d, grid_left, grid_right, y)


def draw_qarray(layout, m1, n):
    """The array for m1 Q1 units and N = n; returns the top cell and the pattern."""
    grid = qarray_pattern(m1, n)
    top = layout.create_cell(CELL)
    d = Drawer(layout, top)
    cell = pcell(layout, "npn13G2", UNIT)
    unit = read_unit(layout, cell, d.layers)
    rows, cols = len(grid), len(grid[0])

    # Place the units, their rings abutting, and strap each terminal to its net's line
    reach = {}  # (net, column) -> top of the highest via on its line
    for r, row in enumerate(grid):
        for c, kind in enumerate(row):
            x, y = c * unit.pitch_x_um, r * unit.pitch_y_um
            origin = db.Point(round(x / layout.dbu), round(y / layout.dbu))
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(origin)))
            for net, strip, x0 in zip(TERMINALS[kind], (unit.c_strip, unit.b_strip, unit.e_strip),
                                      (STRAP_X0_UM, STRAP_X0_UM, unit.e_x0_um)):
                via_y = draw_strap(d, unit, x, y, strip, x0, net, c)
                reach[net, c] = max(reach.get((net, c), via_y), via_y)

    # Run each line from its net's bus up to its highest via, and no further
    x1 = unit.activ.left
    for net in NETS:
        columns = sorted(c for name, c in reach if name == net)
        if not columns:
            raise LayoutError(f"{CELL}: no unit connects to net {net}")
        yb, w = bus_y(unit, net), bus_w(net)
        vias = int((w - 2 * VIA_ENC_UM - VIA1_UM) // VIA1_PITCH_UM) + 1
        for c in columns:
            xl = line_x(unit, c, net)
            d.rect("Metal2.drawing", xl - LINE_W_UM / 2, yb - w / 2, xl + LINE_W_UM / 2,
                   reach[net, c] + LINE_W_UM / 2)
            via_column(d, xl, yb, vias)
        x2 = max(line_x(unit, c, net) for c in columns) + LINE_W_UM / 2 + 0.2
        if net in PORT_OF:
            d.rect("Metal1.drawing", x1, yb - w / 2, x2, yb + w / 2)
        else:
            bus(d, "Metal1", net, x1, x2, yb, w, x1 + 0.3)
        if net == "VSS":
            substrate_tie(d, x1, yb - w / 2, x2, yb + w / 2, TIE_PSD_ENC_UM)

    # Join Q1's emitter return to the VSS bus under the VSS pin, so that no other current shares it
    for net, port in PORT_OF.items():
        d.rect("Metal1.drawing", x1, bus_y(unit, net), x1 + bus_w(net), bus_y(unit, port))

    # Surround everything with the guard ring, so that the substrate current the bipolars inject is
    # collected here and does not reach the rest of the block.
    inner = top.dbbox().enlarged(GUARD_CLEAR_UM, GUARD_CLEAR_UM)
    draw_guard_ring(d, inner.left, inner.bottom, inner.right, inner.top)
    # Join the VSS bus to the ring's Metal1, which puts the ring on VSS
    yb = bus_y(unit, "VSS")
    w = bus_w("VSS")
    d.rect("Metal1.drawing", inner.left - GUARD_W_UM / 2, yb - w / 2, unit.activ.left, yb + w / 2)

    # Contact the units' p+ grid, with rails into the ring's Metal1 on both sides
    draw_rails(d, unit, rows, cols, inner.left - GUARD_W_UM / 2, inner.right + GUARD_W_UM / 2)
    return top, grid


def main(params_path, out_path):
    params = load_params(params_path)
    layout = new_layout()
    top, grid = draw_qarray(layout, params["m1"], params["n"])
    bbox = top.dbbox()
    write_gds(layout, top, out_path)
    print(f"{CELL}: q1_units = {count(grid, Q1)} q2_units = {count(grid, Q2)} dummy_units = {count(grid, DUMMY)}"
          f" grid = {len(grid)}x{len(grid[0])} width_um = {bbox.width():.2f} height_um = {bbox.height():.2f}"
          f" -> {out_path}")


if __name__ == "__main__":
    run_script(CELL, main, globals())
