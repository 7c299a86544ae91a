"""Kit layout rules"""
import math
import sys
from dataclasses import dataclass

import klayout.db as db
import numpy as np

from layout.common import RuleError, kit_layers, merged_region, read_top, rule_main


@dataclass(frozen=True)
class Reach:
    name: str
    limit_um: float
    key: str
    source: str


@dataclass(frozen=True)
class Spacing:
    name: str
    layer: str
    space_um: float
    wide_um: float
    run_um: float
    key: str
    source: str


# Rule values, each with its key in the kit's DRC deck table (KEY, KEY_w and KEY_cr for spacing)
LU_B = Reach("LU.b", 20.0, "LU_b", "SG13G2 Layout Rules, 7.2 Latch-up Guidelines")
SPACING_RULES = [
    Spacing("M1.e", "Metal1", 0.22, 0.3, 1.0, "M1_e", "SG13G2 Layout Rules, 5.16 Metal1"),
    Spacing("M1.f", "Metal1", 0.6, 10.0, 10.0, "M1_f", "SG13G2 Layout Rules, 5.16 Metal1"),
    *[Spacing(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0, "Mn_e", "SG13G2 Layout Rules, 5.17 Metal(n=2-5)") for n in range(2, 6)],
    *[Spacing(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0, "Mn_f", "SG13G2 Layout Rules, 5.17 Metal(n=2-5)") for n in range(2, 6)],
    Spacing("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0, "TM2_bR", "SG13G2 Layout Rules, 5.25 TopMetal2"),
]

RULE_LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing",
               *sorted({f"{rule.layer}.drawing" for rule in SPACING_RULES}))
REACH_FACTOR = 5         # spacing search reach, in multiples of the limit
RESOLUTION_UM = 0.005    # LU.b cell size at which the search stops
CHUNK = 4_000_000        # point-to-contact distances held in memory at once


def boxes_um(area, dbu):
    """(n, 4) array of x1, y1, x2, y2 in um covering the area. A piece that is not rectangular stands
    as the bounding boxes of strips one resolution cell high, so it comes out slightly larger."""
    step = max(1, int(round(RESOLUTION_UM / dbu)))
    boxes = []
    for polygon in area.each():
        for piece in polygon.decompose_trapezoids():
            bb = piece.bbox()
            if piece.is_box():
                boxes.append(bb)
                continue
            piece = db.Region(db.Polygon(piece))
            for y in range(bb.bottom, bb.top, step):
                strip = piece & db.Region(db.Box(bb.left, y, bb.right, min(y + step, bb.top)))
                if not strip.is_empty():
                    boxes.append(strip.bbox())
    rows = [(b.left, b.bottom, b.right, b.top) for b in boxes]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def nearest_um(points, contacts):
    """Euclidean distance from each point to the nearest contact box."""
    out = np.empty(len(points))
    step = max(1, CHUNK // len(contacts))
    for start in range(0, len(points), step):
        px = points[start:start + step, 0:1]
        py = points[start:start + step, 1:2]
        dx = np.maximum(np.maximum(contacts[:, 0] - px, px - contacts[:, 2]), 0.0)
        dy = np.maximum(np.maximum(contacts[:, 1] - py, py - contacts[:, 3]), 0.0)
        out[start:start + step] = np.sqrt(dx * dx + dy * dy).min(axis=1)
    return out


def halved(centres, halves):
    """Each cell cut in two across every side longer than the resolution."""
    for axis in (0, 1):
        cut = halves[:, axis] > RESOLUTION_UM / 2
        halves = halves.copy()
        halves[cut, axis] /= 2
        offset = np.zeros_like(centres)
        offset[cut, axis] = halves[cut, axis]
        centres = np.concatenate([centres - offset, centres[cut] + offset[cut]])
        halves = np.concatenate([halves, halves[cut]])
    return centres, halves


def near_contacts(area, contacts):
    """The contacts that can be nearest to some point of one area box. The distance to a box is
    convex, so its largest value over the area lies at a corner, and a contact farther from the whole
    area than the nearest one's largest value is never nearest."""
    x1, y1, x2, y2 = area
    corners = np.array([[x1, y1], [x2, y1], [x1, y2], [x2, y2]])
    dx = np.maximum(np.maximum(contacts[:, 0] - corners[:, 0:1], corners[:, 0:1] - contacts[:, 2]), 0.0)
    dy = np.maximum(np.maximum(contacts[:, 1] - corners[:, 1:2], corners[:, 1:2] - contacts[:, 3]), 0.0)
    bound = np.sqrt(dx * dx + dy * dy).max(axis=0).min()
    gx = np.maximum(np.maximum(contacts[:, 0] - x2, x1 - contacts[:, 2]), 0.0)
    gy = np.maximum(np.maximum(contacts[:, 1] - y2, y1 - contacts[:, 3]), 0.0)
    return contacts[np.sqrt(gx * gx + gy * gy) <= bound + RESOLUTION_UM]


def worst_distance(areas, contacts):
    """(largest distance from a point of the areas to the nearest contact, that point), to within
    RESOLUTION_UM."""
    worst_um, where = -1.0, None
    for area in areas:
        near = near_contacts(area, contacts)

        # Seed the search with the area's corners
        corners = np.array([area[[0, 1]], area[[2, 1]], area[[0, 3]], area[[2, 3]]])
        values = nearest_um(corners, near)
        best = int(np.argmax(values))
        if values[best] > worst_um:
            worst_um, where = float(values[best]), corners[best]

        # Refine every cell that can still beat the best
        # The distance changes no faster than the point moves, so nothing in a cell lies farther than its
        # centre's value plus half its diagonal.
        centres = ((area[:2] + area[2:]) / 2).reshape(1, 2)
        halves = ((area[2:] - area[:2]) / 2).reshape(1, 2)
        while len(centres):
            values = nearest_um(centres, near)
            best = int(np.argmax(values))
            if values[best] > worst_um:
                worst_um, where = float(values[best]), centres[best]
            open_cells = values + np.hypot(halves[:, 0], halves[:, 1]) > worst_um
            open_cells &= (halves > RESOLUTION_UM / 2).any(axis=1)
            centres, halves = halved(centres[open_cells], halves[open_cells])
    return worst_um, (float(where[0]), float(where[1]))


def latch_up(layout, top, layers, log):
    """LU.b figures: (worst_um or None without N+, where, note)."""
    dbu = layout.dbu
    activ = merged_region(layout, top, layers["Activ.drawing"])
    psd = merged_region(layout, top, layers["pSD.drawing"])
    nwell = merged_region(layout, top, layers["NWell.drawing"])

    # Derive N+ Activ as the kit's deck does
    nplus = activ - (psd + merged_region(layout, top, layers["nSD.block"])) - nwell
    nplus -= merged_region(layout, top, layers["PWell.block"])

    # Find the tie contacts
    # Measure to the contacts, not to the p+ Activ: the npn units' p+ rings merge into one grid, and
    # a single contact anywhere on it would make the whole uncontacted grid count as a tie.
    pplus = (activ & psd) - nwell
    ties = merged_region(layout, top, layers["Cont.drawing"]) & pplus & merged_region(layout, top, layers["Metal1.drawing"])
    areas, contacts = boxes_um(nplus, dbu), boxes_um(ties, dbu)
    log(f"kit_rules: {top.name}: {nplus.count()} N+ Activ areas outside NWell, {len(contacts)} tie contacts "
        f"(Cont on p+ Activ under Metal1)")
    if not len(areas):
        return None, None, "no N+ Activ outside NWell"
    if not len(contacts):
        return math.inf, None, "no contacted tie found"
    worst_um, where = worst_distance(areas, contacts)
    return worst_um, where, ""


def least_space(layout, top, layers, rule):
    """(least space in um beside the rule's wide lines, where), or (None, None) within the reach."""
    dbu = layout.dbu
    metal = merged_region(layout, top, layers[f"{rule.layer}.drawing"])

    # Take the wide parts, so that a line exactly as wide as the limit is not wide
    half = int(round(rule.wide_um / 2 / dbu))
    wide = metal.sized(-half).sized(half)

    # Pair the metal with the wide parts over a run longer than the limit
    # Shielding stays off: with it on, a wide line's own edge in the metal layer screens it from the
    # wide layer, so two wide lines were never paired (the kit's deck keeps it on and flags no M1.e
    # between two wide Metal1 lines 0.21 um apart).
    reach = int(round(REACH_FACTOR * rule.space_um / dbu))
    run = int(round(rule.run_um / dbu)) + 1
    pairs = metal.separation_check(wide, reach, False, db.Region.Euclidian, None, run, None, False)
    if pairs.is_empty():
        return None, None
    pair = min(pairs.each(), key=lambda p: p.distance())
    centre = pair.bbox().center()
    return pair.distance() * dbu, (centre.x * dbu, centre.y * dbu)


def at(where):
    return f" at ({where[0]:.3f}, {where[1]:.3f})" if where is not None else ""


def check(gds, top_name, log=print):
    """Measures every rule; raises InputError on an unreadable input and RuleError naming the rules
    that fail."""
    layout, top = read_top(gds, top_name)
    layers = kit_layers(RULE_LAYERS)
    failed = []

    # Measure LU.b
    worst_um, where, note = latch_up(layout, top, layers, log)
    if worst_um is None:
        figure, passed = f"none ({note})", True
    else:
        worst_um = round(worst_um, 3)
        passed = worst_um <= LU_B.limit_um
        figure = f"{worst_um:.3f}" + (f" ({note})" if note else "")
    log(f"kit_rules: {top_name} {LU_B.name} worst_um = {figure} limit_um = {LU_B.limit_um:g}{at(where)} "
        f"{'PASS' if passed else 'FAIL'}")
    if not passed:
        failed.append(LU_B.name)

    # Measure the space beside wide lines
    for rule in SPACING_RULES:
        space_um, where = least_space(layout, top, layers, rule)
        if space_um is None:
            figure, passed = f"none within {REACH_FACTOR * rule.space_um:g} um", True
        else:
            space_um = round(space_um, 3)
            figure, passed = f"{space_um:.3f}", space_um >= rule.space_um
        log(f"kit_rules: {top_name} {rule.name} least_space_um = {figure} limit_um = {rule.space_um:g}"
            f"{at(where)} {'PASS' if passed else 'FAIL'}")
        if not passed:
            failed.append(rule.name)

    if failed:
        raise RuleError(", ".join(failed))
    log(f"kit_rules: PASS {top_name}")


def main(argv=None):
    return rule_main("kit_rules", check, argv, fail_stream=sys.stdout)


if __name__ == "__main__":
    sys.exit(main())
