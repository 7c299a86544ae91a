"""Guard ring test layouts"""
import klayout.db as db

from layout import qarray
from layout.common import Drawer, new_layout, um

# Two stand-in bipolars with TRANS boxes as large as npn13G2's, and the ring 1.5 um around them
DEVICES_UM = [(0.0, 0.0), (8.0, 0.0)]
TRANS_W_UM, TRANS_H_UM = 4.9, 5.31
RING_UM = (-1.5, -1.5, 8.0 + TRANS_W_UM + 1.5, TRANS_H_UM + 1.5)
SMALL_RING_UM = (-1.0, -1.0, TRANS_W_UM + 1.0, TRANS_H_UM + 1.0)   # around the first device only
GAP_UM = (13.0, 2.0, 16.0, 3.0)                                      # across the ring's right side
RING_LAYERS = ("Activ.drawing", "pSD.drawing", "Metal1.drawing", "Cont.drawing")


def draw(path, ring=True, label="VSS", devices=DEVICES_UM, ring_box=RING_UM, edit=None, extra_ring=None,
         extra_box=SMALL_RING_UM):
    """Writes stand-in bipolars, the guard ring as jia_qarray draws it and a labelled strap to path.
    extra_ring = "first" or "last" draws one more ring at extra_box before or after the main one, and
    edit(layout, top, drawer) changes the layout before it is written."""
    layout = new_layout()
    top = layout.create_cell("fix")
    d = Drawer(layout, top)
    if extra_ring == "first":
        qarray.draw_guard_ring(d, *extra_box)
    for x, y in devices:
        d.rect("TRANS.drawing", x, y, x + TRANS_W_UM, y + TRANS_H_UM)
    if ring:
        qarray.draw_guard_ring(d, *ring_box)
        # Strap the ring's inner side as the VSS bus does in the array
        d.rect("Metal1.drawing", ring_box[0] - 0.3, -0.6, ring_box[0] + 1.0, -0.2)
    if extra_ring == "last":
        qarray.draw_guard_ring(d, *extra_box)
    if label:
        d.label("Metal1", label, ring_box[0] + 0.5, -0.4)
    if edit:
        edit(layout, top, d)
    layout.write(str(path))
    return path


def erase(layout, top, names, box_um):
    """Cuts a window out of the named layers of the top cell."""
    d = Drawer(layout, top)
    cut = db.Region(db.Box(um(box_um[0]), um(box_um[1]), um(box_um[2]), um(box_um[3])))
    for name in names:
        index = d.layer(name)
        kept = db.Region(top.shapes(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(kept)


def cut_ring(layout, top, d):
    erase(layout, top, RING_LAYERS, GAP_UM)


def cut_metal1(layout, top, d):
    erase(layout, top, ("Metal1.drawing", "Cont.drawing"), GAP_UM)


def strip_contacts(layout, top, d):
    top.shapes(d.layer("Cont.drawing")).clear()


def strip_psd(layout, top, d):
    top.shapes(d.layer("pSD.drawing")).clear()


def thin_contacts(removed):
    """An edit that takes the given number of contacts out of the middle of the ring's bottom row."""
    def edit(layout, top, d):
        index = d.layer("Cont.drawing")
        row = sorted((s for s in top.shapes(index).each() if s.box.center().y < um(RING_UM[1])),
                     key=lambda s: s.box.left)
        mid = len(row) // 2
        for shape in row[mid:mid + removed]:
            top.shapes(index).erase(shape)
    return edit


def strip_guard_ring(gds):
    """Rewrites a drawn jia_qarray without its guard ring and returns the new width in um."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(qarray.CELL)
    d = Drawer(layout, top)
    # Keep the top cell's own shapes inside the ring's inner edge, which takes the ring away alone
    edge_um = qarray.GUARD_W_UM + qarray.GUARD_PSD_ENC_UM
    inner = top.dbbox().enlarged(-edge_um, -edge_um)
    keep = db.Region(db.Box(um(inner.left), um(inner.bottom), um(inner.right), um(inner.top)))
    for name in RING_LAYERS:
        kept = db.Region(top.shapes(d.layer(name))) & keep
        top.shapes(d.layer(name)).clear()
        top.shapes(d.layer(name)).insert(kept)
    width_um = top.dbbox().width()
    layout.write(str(gds))
    return width_um


def write_garbled(path):
    """Writes a file that starts like a GDS stream and is not one."""
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 3)
    return path
