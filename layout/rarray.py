"""jia_rarray resistor array"""
from fractions import Fraction

import klayout.db as db

from layout.common import (VIA1_PITCH_UM, VIA1_UM, Drawer, LayoutError, bus, new_layout, pcell, run_script,
                    substrate_tie, um, write_gds)

from jiasize.arrays import DUMMY, count
from jiasize.netlist.direct import RARRAY_ENDS, RARRAY_PORTS, RARRAY_RATIOS, rarray_grid
from jiasize.params import load_params

# ---- parameters (um) ----
CELL = "jia_rarray"
# Bars stand 1.9 um apart. The PCell's SalBlock reaches 0.2 um beyond the poly, so a 1 um bar leaves
# 0.5 um between SalBlocks (Sal.b 0.42) and 0.54 um between head pSD (pSD.b 0.31).
BAR_PITCH_UM = 1.9
TRACK_W_UM = 0.7
TRACK_PITCH_UM = 1.0
CHANNEL_MARGIN_UM = 0.5         # from a row's pSD edge to the nearest track's edge
# A full joint between Metal1 and a Metal2 track has two rows of three Via1, about 1.5 ohm in all (one
# via is about 9 ohm by the kit's extraction rules). The wiring must stay well under 0.5 % of a unit bar
# of about 2.5 kOhm, and each bar has two joints. balance leaves some stub joints with as few as two
# cuts (4.5 ohm), to even out the Via1 a bar of matched resistors. Stubs and risers are as wide as a row
# of vias, and tracks as tall as two rows.
JOINT_COLS, JOINT_ROWS = 3, 2
JOINT_W_UM = (JOINT_COLS - 1) * VIA1_PITCH_UM + VIA1_UM + 2 * 0.05   # 0.05 um endcap (V1.c1, M2.c1)
STUB_W_UM = JOINT_W_UM
# The cuts a joint keeps, as (column, row) on the 3 x 2 grid, from the full joint down to two cuts
JOINT_PATTERNS = {6: tuple((i, j) for i in range(JOINT_COLS) for j in range(JOINT_ROWS)),
                  4: ((0, 0), (0, 1), (2, 0), (2, 1)),
                  3: ((0, 0), (1, 0), (2, 0)),
                  2: ((1, 0), (1, 1))}
JOINT_LEVELS = (6, 4, 3, 2)
RISER_W_UM = JOINT_W_UM
RISER_PITCH_UM = JOINT_W_UM + 0.4
RISER_CLEAR_UM = 0.4            # vertical clearance between two risers on one slot
# The VSS rails hold the dummies and tie the substrate under the bars. Each is Metal1 0.6 um wide on a
# contacted p+ strip, 0.6 um clear of the dummies' SalBlock (Sal.d 0.2) and EXTBlock (EXTB.c 0.31).
RAIL_W_UM = 0.6
RAIL_GAP_UM = 0.6
RAIL_PSD_ENC_UM = 0.1
RISER_ZONE_GAP_UM = 0.5         # from a rail to the first riser slot
BUS_W_UM = 1.0
BUS_PITCH_UM = 1.4
BUS_NETS = ("VSS", "V1", "B1", "B2", "C1", "C2", "VREF")
BUS_TO_CHANNEL_UM = 0.6

SIDES = ("left", "right")


class Bar:
    """One unit bar as the PCell draws it, with its poly from x = 0 to w and a Metal1 head at each end."""

    def __init__(self, d, w_um, l_um):
        self.cell = pcell(d.layout, "rppd", {"w": f"{w_um:g}u", "l": f"{l_um:g}u", "b": 0, "ps": "0.18u"})
        self.w_um, self.l_um = w_um, l_um
        self.bbox = self.cell.dbbox()
        m1 = d.layout.find_layer(*d.layers["Metal1.drawing"])
        heads = [] if m1 is None else sorted((s.dbbox() for s in self.cell.shapes(m1).each()), key=lambda b: b.bottom)
        if len(heads) != 2:
            raise LayoutError(f"rppd PCell: expected 2 Metal1 heads, found {len(heads)}")
        self.heads = {"bottom": heads[0], "top": heads[1]}
        self.cx_um = w_um / 2


def row_nets(row):
    return sorted({name for name in row if name != DUMMY})


def plan_channels(grid, bar):
    """Track y of each (channel, half, resistor) and the origin y of each row, bottom up.

    Channel k lies below row k, and channel len(grid) above the top row. Its lower half carries the top
    connections of row k - 1 and its upper half the bottom connections of row k.
    """
    rows = len(grid)
    tracks, row_y = {}, []
    y = len(BUS_NETS) * BUS_PITCH_UM + BUS_TO_CHANNEL_UM
    for k in range(rows + 1):
        y += CHANNEL_MARGIN_UM
        halves = []
        if k > 0:
            halves.append(("lower", row_nets(grid[k - 1])))
        if k < rows:
            halves.append(("upper", row_nets(grid[k])))
        for half, nets in halves:
            for net in nets:
                tracks[(k, half, net)] = y + TRACK_W_UM / 2
                y += TRACK_PITCH_UM
        y += CHANNEL_MARGIN_UM - (TRACK_PITCH_UM - TRACK_W_UM)
        if k < rows:
            row_y.append(y - bar.bbox.bottom)
            y = row_y[-1] + bar.bbox.top
    return tracks, row_y


def chain(grid, name):
    """The bars of one resistor in series order, as (row, column, entry head, exit head).

    Even rows run left to right and odd rows right to left. The first bar is entered at its bottom
    head, and each next bar at the head its predecessor left by.
    """
    order, head = [], "bottom"
    for r, row in enumerate(grid):
        cols = [c for c, cell in enumerate(row) if cell == name]
        if r % 2:
            cols.reverse()
        for c in cols:
            other = "top" if head == "bottom" else "bottom"
            order.append((r, c, head, other))
            head = other
    return order


def track_of(row, head, name):
    """The track of a connection at a bar's head, below the row for the bottom head."""
    return (row, "upper", name) if head == "bottom" else (row + 1, "lower", name)


class Router:
    """Routes each resistor as a serpentine of bar pairs joined on its own tracks.

    Rows alternate direction, so a resistor leaves one row and enters the next on the same side, where
    a Metal1 riser joins the two tracks. Risers also take each resistor's two ends down to the buses.
    """

    def __init__(self, d, bar, grid, tracks, row_y):
        self.d, self.bar, self.grid, self.tracks, self.row_y = d, bar, grid, tracks, row_y
        self.cols = len(grid[0])
        self.risers = {side: [] for side in SIDES}   # (y_lo, y_hi, slot)
        self.riser_jobs = []
        self.joints = []                              # [resistor, x, y, kind, cuts]
        left_bar = bar.bbox.left
        right_bar = (self.cols - 1) * BAR_PITCH_UM + bar.bbox.right
        self.rail_x = {"left": left_bar - RAIL_GAP_UM - RAIL_PSD_ENC_UM - RAIL_W_UM / 2,
                       "right": right_bar + RAIL_GAP_UM + RAIL_PSD_ENC_UM + RAIL_W_UM / 2}

    def joint(self, name, x, y, kind):
        """A joint of Via1 on a track, centred on (x, y); draw_joints draws its cuts."""
        self.joints.append([name, x, y, kind, JOINT_LEVELS[0]])

    def draw_joints(self):
        for _, x, y, _, cuts in self.joints:
            for i, j in JOINT_PATTERNS[cuts]:
                self.d.via1(x + (i - (JOINT_COLS - 1) / 2) * VIA1_PITCH_UM,
                            y + (j - (JOINT_ROWS - 1) / 2) * VIA1_PITCH_UM)

    def bar_x(self, col):
        return col * BAR_PITCH_UM + self.bar.cx_um

    def stub(self, row, col, head, name):
        """Metal1 from the bar's head to its track, and the Via1 there."""
        x = self.bar_x(col)
        hb = self.bar.heads[head]
        y_head = self.row_y[row] + (hb.top if head == "bottom" else hb.bottom)
        y_track = self.tracks[track_of(row, head, name)]
        h = STUB_W_UM / 2
        self.d.rect("Metal1.drawing", x - h, y_head, x + h, y_track + (-TRACK_W_UM / 2 if head == "bottom" else TRACK_W_UM / 2))
        self.joint(name, x, y_track, "stub")
        return x, y_track

    def segment(self, y, x1, x2):
        """A track from joint to joint, over both rows of vias."""
        h, e = TRACK_W_UM / 2, JOINT_W_UM / 2
        self.d.rect("Metal2.drawing", min(x1, x2) - e, y - h, max(x1, x2) + e, y + h)

    def riser(self, name, side, x_from, y_from, y_to, x_to=None):
        """A riser of one resistor on one side from the track at y_from (reached from x_from) to y_to,
        which is another track continued to x_to or a bus. place_risers draws it once every riser is
        known."""
        self.riser_jobs.append((name, side, x_from, y_from, y_to, x_to))

    def place_risers(self):
        """Draws every riser with its segments in a slot on its side, and returns the risers' x.
        Risers that overlap in y never share a slot."""
        xs = []
        for name, side, x_from, y_from, y_to, x_to in self.riser_jobs:
            lo, hi = min(y_from, y_to), max(y_from, y_to)
            slot = 0
            while any(s == slot and lo - RISER_CLEAR_UM - TRACK_W_UM < b and a < hi + RISER_CLEAR_UM + TRACK_W_UM
                      for a, b, s in self.risers[side]):
                slot += 1
            self.risers[side].append((lo, hi, slot))
            sign = -1 if side == "left" else 1
            x = self.rail_x[side] + sign * (RAIL_W_UM / 2 + RISER_ZONE_GAP_UM + RISER_W_UM / 2 + slot * RISER_PITCH_UM)
            self.segment(y_from, x_from, x)
            self.joint(name, x, y_from, "riser")
            h = RISER_W_UM / 2
            self.d.rect("Metal1.drawing", x - h, lo - TRACK_W_UM / 2, x + h, hi + TRACK_W_UM / 2)
            self.joint(name, x, y_to, "riser")
            if x_to is not None:
                self.segment(y_to, x, x_to)
            xs.append(x)
        return xs

    def route(self, name, bus_y):
        """One resistor, with pairs on tracks, risers between rows and both ends to their buses."""
        order = chain(self.grid, name)
        start, end = RARRAY_ENDS[name]
        side_of_row_start = lambda r: "left" if r % 2 == 0 else "right"  # noqa: E731
        side_of_row_end = lambda r: "right" if r % 2 == 0 else "left"  # noqa: E731
        # Take the first bar's entry head to the start bus, on the side where its row begins
        r0, c0, entry, _ = order[0]
        x, y = self.stub(r0, c0, entry, name)
        self.riser(name, side_of_row_start(r0), x, y, bus_y[start])
        for (r, c, _, out), (r2, c2, into, _) in zip(order, order[1:]):
            xa, ya = self.stub(r, c, out, name)
            xb, yb = self.stub(r2, c2, into, name)
            if r == r2:
                self.segment(ya, xa, xb)
            else:
                self.riser(name, side_of_row_end(r), xa, ya, yb, xb)
        rl, cl, _, out = order[-1]
        x, y = self.stub(rl, cl, out, name)
        self.riser(name, side_of_row_end(rl), x, y, bus_y[end])


def via_series(joints, name):
    """The resistor's Via1 in series, a joint of n cuts as 1/n."""
    return sum(Fraction(1, joint[4]) for joint in joints if joint[0] == name)


def balance(joints, units, ratios=RARRAY_RATIOS):
    """Trims stub joints until every resistor of a matched group has the same Via1 a bar.

    joints are [resistor, x, y, kind, cuts] with kind "stub" or "riser". Each resistor's risers add the
    same few joints whatever its length, so a short resistor carries more Via1 a bar than a long one and
    their ratio moves with the via resistance. The resistor with the most Via1 a bar keeps its joints,
    and the others lose cuts from stub joints spread along their chain. Every joint keeps two cuts at
    least."""
    for group in matched_groups(ratios):
        target = max(via_series(joints, name) / units[name] for name in group)
        for name in sorted(group):
            short = target * units[name] - via_series(joints, name)
            stubs = [joint for joint in joints if joint[0] == name and joint[3] == "stub"]
            for level, next_level in zip(JOINT_LEVELS, JOINT_LEVELS[1:]):
                step = Fraction(1, next_level) - Fraction(1, level)
                eligible = [joint for joint in stubs if joint[4] == level]
                trims = min(len(eligible), max(0, round(short / step)))
                for k in range(trims):
                    eligible[(2 * k + 1) * len(eligible) // (2 * trims)][4] = next_level
                short -= trims * step
            if short > (Fraction(1, JOINT_LEVELS[-1]) - Fraction(1, JOINT_LEVELS[-2])) / 2:
                raise LayoutError(f"{CELL}: {name} is {float(short):.3f} cuts short of the Via1 a bar of its "
                                  f"matched group with two cuts a joint")


def matched_groups(ratios):
    """The resistors that the ratios tie together, as sets."""
    groups = []
    for pair in ratios:
        joined = [group for group in groups if group & set(pair)]
        groups = [group for group in groups if group not in joined] + [set(pair).union(*joined)]
    return groups


def draw_rail(d, x_um, y1_um, y2_um):
    """A VSS rail: Metal1 over a contacted p+ strip, which ties the substrate."""
    h = RAIL_W_UM / 2
    d.rect("Metal1.drawing", x_um - h, y1_um, x_um + h, y2_um)
    substrate_tie(d, x_um - h, y1_um, x_um + h, y2_um, RAIL_PSD_ENC_UM)


def draw_rarray(layout, params):
    grid = rarray_grid(params)
    top = layout.create_cell(CELL)
    d = Drawer(layout, top)
    bar = Bar(d, params["rppd_unit_w_um"], params["rppd_unit_l_um"])
    tracks, row_y = plan_channels(grid, bar)

    # Place the bars and route the resistors
    for r, row in enumerate(grid):
        for c, _ in enumerate(row):
            top.insert(db.CellInstArray(bar.cell.cell_index(),
                                        db.Trans(db.Point(um(c * BAR_PITCH_UM), um(row_y[r])))))
    bus_y = {net: (i + 0.5) * BUS_PITCH_UM for i, net in enumerate(BUS_NETS)}
    router = Router(d, bar, grid, tracks, row_y)
    for name in RARRAY_ENDS:
        router.route(name, bus_y)
    xs = router.place_risers()
    balance(router.joints, {name: count(grid, name) for name in RARRAY_ENDS})
    router.draw_joints()

    # Strap the dummies at both heads to the rails, and run the rails down to the VSS bus
    y_rail_top = row_y[-1] + bar.bbox.top
    for side in SIDES:
        draw_rail(d, router.rail_x[side], bus_y["VSS"] - BUS_W_UM / 2, y_rail_top)
        d.via1(router.rail_x[side], bus_y["VSS"])
    for r, row in enumerate(grid):
        runs = {"left": 0, "right": 0}
        while row[runs["left"]] == DUMMY and runs["left"] < len(row) - 1:
            runs["left"] += 1
        while row[len(row) - 1 - runs["right"]] == DUMMY and runs["right"] < len(row) - 1:
            runs["right"] += 1
        for side, n in runs.items():
            inner_col = n - 1 if side == "left" else len(row) - n
            for head in ("bottom", "top"):
                hb = bar.heads[head]
                y1, y2 = row_y[r] + hb.bottom, row_y[r] + hb.top
                x_inner = inner_col * BAR_PITCH_UM + (hb.right if side == "left" else hb.left)
                d.rect("Metal1.drawing", router.rail_x[side], y1, x_inner, y2)

    # Span every riser slot of both sides with the port buses
    x_lo = min([router.rail_x["left"] - RAIL_W_UM] + xs) - JOINT_W_UM / 2 - 0.1
    x_hi = max([router.rail_x["right"] + RAIL_W_UM] + xs) + JOINT_W_UM / 2 + 0.1
    for net in BUS_NETS:
        # Label the port at the bus's middle, so that no resistor end is more than half a bus away
        bus(d, "Metal2", net, x_lo, x_hi, bus_y[net], BUS_W_UM, (x_lo + x_hi) / 2)
    missing = [p for p in RARRAY_PORTS if p not in BUS_NETS]
    if missing:
        raise LayoutError(f"{CELL}: ports without a bus: {missing}")
    return top, grid, router


def main(params_path, out_path):
    params = load_params(params_path)
    layout = new_layout()
    top, grid, router = draw_rarray(layout, params)
    bbox = top.dbbox()
    write_gds(layout, top, out_path)
    units = {name: count(grid, name) for name in RARRAY_ENDS}
    print(f"{CELL}: bars = {sum(len(r) for r in grid)} dummies = {count(grid, DUMMY)} "
          + " ".join(f"{k.lower()}_units = {v}" for k, v in units.items())
          + f" rows = {len(grid)} width_um = {bbox.width():.2f} height_um = {bbox.height():.2f} -> {out_path}")
    print(f"{CELL}: Via1 in series a bar, a joint of n cuts as 1/n: "
          + " ".join(f"{k.lower()} = {float(via_series(router.joints, k) / v):.4f}" for k, v in units.items()))


if __name__ == "__main__":
    run_script(CELL, main, globals())
