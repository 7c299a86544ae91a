"""jia_qarray: the Q1/Q2 npn13G2 emitter array of the bandgap core, in common centroid with dummies,
inside a p+ guard ring.

    klayout -zz -r layout/qarray.py -rd params=data/bandgap.params.json -rd out=build/gds/jia_qarray.gds

Q1 is m1 separate Nx = 1 units, Q2 is N x m1 separate units (architecture section 2.3, DR-1: the kit's
mismatch model draws one emitter area per instance, so only separate instances average). The pattern
comes from jiasize.arrays, as for the schematic. Every unit brings its collector, base and emitter
out on a Metal1 strap of its own to a vertical Metal2 line of its net in the gap to its right; the
lines end on Metal1 buses below the array, which carry the ports. An opened strap therefore opens one
unit only, and LVS sees it (a unit fed only through the substrate is open).

A closed p+ substrate ring (Activ in pSD, contacted, continuous Metal1) surrounds the array with its
dummies and buses, tied to VSS through the VSS bus: it collects the substrate current that the
bipolars and their neighbours inject, so that it does not reach the rest of the block
(specification, requirement 4; architecture section 4.6). layout/guard_check.py checks it.
"""
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from common import Drawer, LayoutError, new_layout, pcell, run_script, write_gds  # noqa: E402

from jiasize.arrays import DUMMY, Q1, Q2, count, qarray_pattern  # noqa: E402
from jiasize.params import load_params  # noqa: E402

# ---- parameters (um) ----
CELL = "jia_qarray"
UNIT = {"Nx": 1}
# The npn13G2 PCell's outer p+ ring (Activ) spans x -3.15..3.15, y -3.13..3.58 about its origin;
# these pitches make neighbouring rings abut, so the array is one merged ring grid.
UNIT_ACTIV_X_UM = 3.15
PITCH_X_UM = 2 * UNIT_ACTIV_X_UM
PITCH_Y_UM = 6.71
# Terminal strips of the PCell about its origin: collector Metal1 at the top, base Metal1 at the
# bottom, emitter Metal1 under the Metal2 pad in the middle.
C_STRIP_UM = (1.01, 1.31)      # widened to 0.3 um at the strap so that Via1 is enclosed
B_STRIP_UM = (-1.32, -1.02)
E_STRIP_UM = (-0.15, 0.15)
E_STRAP_X0_UM = 0.0            # the strap starts inside the emitter's own Metal1
# Vertical Metal2 lines in the gap right of each column, one slot per net; the first slot clears the
# emitter's Metal2 pad (x <= 0.925) by more than M2.b.
NETS = ("VSS", "VREF", "C1", "C2", "B1", "B2")
LINE_X0_UM = 1.2
LINE_PITCH_UM = 0.6
LINE_W_UM = 0.3
# Metal1 buses below the array, VSS first (it doubles as the substrate tie under the array).
BUS_Y0_UM = -4.0               # top edge of the first bus, 0.87 um below the bottom units' rings
BUS_W_UM = 0.6
BUS_PITCH_UM = 1.1
TIE_ACTIV_ENC_UM = 0.0         # the tie's Activ is the VSS bus's footprint
TIE_PSD_ENC_UM = 0.1
CONT_UM = 0.16
CONT_PITCH_UM = 0.36               # 0.2 um between contacts (Cnt.b 0.18)
CONT_END_UM = 0.22                 # Activ beyond the last contact of a row (Cnt.c 0.07)
# The guard ring: 0.6 um of p+ Activ with one row of contacts and Metal1 of the same footprint; pSD
# 0.1 um beyond it (pSD.c1 0.03). Its inner edge stands 1.0 um clear of everything inside, so its
# Activ is 1.2 um from the units' own p+ rings (Act.b 0.21) and 2.1 um from their TRANS (npnG2.e
# asks 0.27 um for a contact).
GUARD_W_UM = 0.6
GUARD_CLEAR_UM = 1.0
GUARD_PSD_ENC_UM = 0.1

# What each terminal of each kind of unit connects to: (collector, base, emitter).
TERMINALS = {Q1: ("C1", "B1", "VSS"), Q2: ("C2", "B2", "VREF"), DUMMY: ("VSS", "VSS", "VSS")}


def line_x(col, net):
    return col * PITCH_X_UM + LINE_X0_UM + NETS.index(net) * LINE_PITCH_UM + LINE_W_UM / 2


def bus_y(net):
    """Centre of the net's bus."""
    return BUS_Y0_UM - BUS_W_UM / 2 - NETS.index(net) * BUS_PITCH_UM


def draw_strap(d, x_um, y_um, strip_um, x0_um, net, col):
    """A Metal1 strap of one terminal to its net's line, with its Via1."""
    xl = line_x(col, net)
    d.rect("Metal1.drawing", x_um + x0_um, y_um + strip_um[0], xl + LINE_W_UM / 2, y_um + strip_um[1])
    d.via1(xl, y_um + (strip_um[0] + strip_um[1]) / 2)


def contact_row(d, x1_um, x2_um, y_um, vertical=False):
    """One row of contacts along a strip from x1 to x2 (or y1 to y2 when vertical), centred on y."""
    n = int((x2_um - x1_um - 2 * CONT_END_UM - CONT_UM) // CONT_PITCH_UM) + 1
    start = x1_um + (x2_um - x1_um - (n - 1) * CONT_PITCH_UM - CONT_UM) / 2
    h = CONT_UM / 2
    for i in range(n):
        a = start + i * CONT_PITCH_UM
        if vertical:
            d.rect("Cont.drawing", y_um - h, a, y_um + h, a + CONT_UM)
        else:
            d.rect("Cont.drawing", a, y_um - h, a + CONT_UM, y_um + h)


def draw_tie(d, x1_um, x2_um, y_um):
    """The VSS bus's substrate tie: p+ Activ under the bus, contacted along its length."""
    h = BUS_W_UM / 2
    d.rect("Activ.drawing", x1_um, y_um - h, x2_um, y_um + h)
    e = TIE_PSD_ENC_UM
    d.rect("pSD.drawing", x1_um - e, y_um - h - e, x2_um + e, y_um + h + e)
    contact_row(d, x1_um, x2_um, y_um)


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
    # Bottom and top rows run corner to corner; the side rows stop short of the corners' contacts.
    contact_row(d, ox1, ox2, oy1 + w / 2)
    contact_row(d, ox1, ox2, y2_um + w / 2)
    contact_row(d, y1_um, y2_um, ox1 + w / 2, vertical=True)
    contact_row(d, y1_um, y2_um, x2_um + w / 2, vertical=True)


def draw_qarray(layout, m1, n):
    """The array for m1 Q1 units and N = n; returns the top cell."""
    grid = qarray_pattern(m1, n)
    top = layout.create_cell(CELL)
    d = Drawer(layout, top)
    unit = pcell(layout, "npn13G2", UNIT)
    rows, cols = len(grid), len(grid[0])
    used = {}  # net -> columns whose gap carries its line
    for r, row in enumerate(grid):
        for c, kind in enumerate(row):
            x, y = c * PITCH_X_UM, r * PITCH_Y_UM
            top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(round(x * 1000), round(y * 1000)))))
            coll, base, emit = TERMINALS[kind]
            draw_strap(d, x, y, C_STRIP_UM, 0.5, coll, c)
            draw_strap(d, x, y, B_STRIP_UM, 0.5, base, c)
            draw_strap(d, x, y, E_STRIP_UM, E_STRAP_X0_UM, emit, c)
            for net in (coll, base, emit):
                used.setdefault(net, set()).add(c)
    y_top = (rows - 1) * PITCH_Y_UM + 3.0
    for net, columns in used.items():
        yb = bus_y(net)
        for c in sorted(columns):
            xl = line_x(c, net)
            d.rect("Metal2.drawing", xl - LINE_W_UM / 2, yb - BUS_W_UM / 2, xl + LINE_W_UM / 2, y_top)
            d.via1(xl, yb)
        x1 = -UNIT_ACTIV_X_UM
        x2 = max(line_x(c, net) for c in columns) + LINE_W_UM / 2 + 0.2
        d.rect("Metal1.drawing", x1, yb - BUS_W_UM / 2, x2, yb + BUS_W_UM / 2)
        if net == "VSS":
            draw_tie(d, x1, x2, yb)
        d.label("Metal1", net, x1 + 0.3, yb)
    for net in NETS:
        if net not in used:
            raise LayoutError(f"{CELL}: no unit connects to port {net}")
    inner = top.dbbox().enlarged(GUARD_CLEAR_UM, GUARD_CLEAR_UM)
    draw_guard_ring(d, inner.left, inner.bottom, inner.right, inner.top)
    # The VSS bus runs on into the ring's Metal1: the ring is VSS.
    yb = bus_y("VSS")
    d.rect("Metal1.drawing", inner.left - GUARD_W_UM / 2, yb - BUS_W_UM / 2, -UNIT_ACTIV_X_UM, yb + BUS_W_UM / 2)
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
