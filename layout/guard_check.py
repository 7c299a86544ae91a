"""Guard ring check"""
import sys

import klayout.db as db

from layout.common import TEXT_LAYERS, RuleError, kit_layers, merged_region, read_top, rule_main

# The rules, each named in the failure it prints:
#   GR.dev    the top cell holds at least one bipolar (TRANS, the kit's npn marker)
#   GR.ring   one closed ring of p+ Activ (Activ in pSD) with Metal1 over its whole length encloses them
#   GR.encl   no bipolar lies outside that ring
#   GR.cont   the ring is contacted along its whole length, no two contacts more than 2 um apart
#   GR.space  the ring keeps 0.27 um from every TRANS (npnG2.e, the kit's Cont to TRANS space)
#   GR.net    the ring's Metal1 is on the net of the VSS label
VSS_LABEL = "VSS"
CONT_GAP_UM = 2.0      # largest stretch of ring between two contacts
TRANS_SPACE_UM = 0.27  # npnG2.e


def enclosing(ring_polys, devices):
    """(polygon, devices inside one of its holes) for the ring that holds the most devices."""
    best = (None, db.Region())
    for poly in ring_polys.each():
        for h in range(poly.holes()):
            hole = db.Region(db.Polygon(list(poly.each_point_hole(h))))
            inside = devices.inside(hole)
            if inside.count() > best[1].count():
                best = (poly, inside)
    return best


def point_in(ring):
    """A point just inside the ring's bottom side, for probing its net."""
    bb = ring.bbox()
    piece = ring & db.Region(db.Box(bb.left, bb.bottom + 1, bb.right, bb.bottom + 2))
    if piece.is_empty():
        raise RuleError("GR.ring: the ring has no bottom side to probe")
    return db.Point(piece.bbox().center().x, bb.bottom + 1)


def ring_net(layout, top, names, point):
    """Name of the Metal1 net at point, labels and vias up to Metal3 included."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    handles = {name: l2n.make_layer(layout.layer(*names[f"{name}.drawing"]), name) for name in stack}
    for name in stack:
        l2n.connect(handles[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(handles[lower], handles[upper])
    for metal in ("Metal1", "Metal2", "Metal3"):
        text = l2n.make_text_layer(layout.layer(*TEXT_LAYERS[metal]), f"{metal}_text")
        l2n.connect(handles[metal], text)
    l2n.extract_netlist()
    net = l2n.probe_net(handles["Metal1"], point)
    return net.expanded_name() if net is not None else None


def check(gds, top_name, log=print):
    """Runs every rule; raises InputError or RuleError on the first that fails."""
    layout, top = read_top(gds, top_name)
    names = kit_layers()
    dbu = layout.dbu

    # Find the bipolars
    devices = merged_region(layout, top, names["TRANS.drawing"])
    npn_cells = sum(1 for inst in top.each_inst() if layout.cell(inst.cell_index).name.startswith("npn13G2"))
    log(f"guard_check: {gds} {top_name}: {devices.count()} bipolar devices (TRANS), "
        f"{npn_cells} npn13G2 instances in the top cell")
    if devices.is_empty():
        raise RuleError("GR.dev: no bipolar device (TRANS) in the cell: nothing to guard")

    # Find the ring that encloses the most of them
    pplus = merged_region(layout, top, names["Activ.drawing"]) & merged_region(layout, top, names["pSD.drawing"])
    metal1 = merged_region(layout, top, names["Metal1.drawing"])
    ring_poly, inside = enclosing((pplus & metal1).merged(), devices)
    if ring_poly is None:
        if enclosing(pplus, devices)[1].count() == devices.count():
            raise RuleError("GR.ring: the p+ ring is closed but its Metal1 has a gap")
        raise RuleError(f"GR.ring: no closed p+ ring (Activ in pSD, Metal1 over it) encloses the "
                        f"{devices.count()} bipolar devices: the ring is missing or has a gap")
    ring = db.Region(ring_poly)
    bb = ring.bbox()
    log(f"guard_check: ring found, {bb.width() * dbu:.2f} x {bb.height() * dbu:.2f} um outside, "
        f"around {inside.count()} of {devices.count()} devices")
    if inside.count() < devices.count():
        stray = devices - inside
        c = next(stray.each()).bbox().center()
        raise RuleError(f"GR.encl: {stray.count()} bipolar device(s) outside the ring, "
                        f"one centred at ({c.x * dbu:.3f}, {c.y * dbu:.3f}) um")

    # Check the contacts along the ring
    conts = merged_region(layout, top, names["Cont.drawing"]) & ring
    reach = int(round(CONT_GAP_UM / 2 / dbu))
    bare = ring - conts.sized(reach)
    if conts.is_empty() or not bare.is_empty():
        where = (bare if not bare.is_empty() else ring).bbox().center()
        raise RuleError(f"GR.cont: the ring is not contacted along its whole length ({conts.count()} contacts; "
                        f"a stretch of more than {CONT_GAP_UM} um without one near "
                        f"({where.x * dbu:.2f}, {where.y * dbu:.2f}) um)")
    log(f"guard_check: {conts.count()} contacts on the ring, none more than {CONT_GAP_UM} um apart")

    # Check the space to TRANS and the ring's net
    space = int(round(TRANS_SPACE_UM / dbu))
    close = ring.separation_check(devices, space)
    if not (ring & devices).is_empty() or not close.is_empty():
        raise RuleError(f"GR.space: the ring comes closer than {TRANS_SPACE_UM} um to a bipolar's TRANS")

    net = ring_net(layout, top, names, point_in(ring))
    if net != VSS_LABEL:
        raise RuleError(f"GR.net: the ring's Metal1 is on net {net or '(unnamed)'}, not on {VSS_LABEL}")
    log(f"guard_check: ring on net {net}; gaps: none")
    log(f"guard_check: PASS {top_name}")


def main(argv=None):
    return rule_main("guard_check", check, argv)


if __name__ == "__main__":
    sys.exit(main())
