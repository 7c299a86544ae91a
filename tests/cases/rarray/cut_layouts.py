"""Cut count test layouts"""
import klayout.db as db

from layout.common import Drawer, new_layout, um

CELL = "jia_rarray"

# Two bars of a stand-in rppd cell in series from V1 to B1 (um). Each bar's bottom head has two
# square contacts and its top head one bar contact five contacts long.
HEADS_UM = ((0.0, -0.5, 1.0, 0.0), (0.0, 9.3, 1.0, 9.8))
CONTACTS_UM = ((0.2, -0.33, 0.36, -0.17), (0.64, -0.33, 0.8, -0.17), (0.1, 9.47, 0.9, 9.63))
BAR_X_UM = (0.0, 3.0)

# Joints along the path: V1 bus to bar A (3 cuts), bar A to the link (4), the link to bar B (2), bar B
# to the B1 bus (6)
V1_BUS_UM = (-2.0, -5.0, 2.0, -4.0)
STRAP_A_UM = (-0.5, -5.0, 1.5, 0.0)
V1_CUTS_UM = ((-0.2, -4.5), (0.5, -4.5), (1.2, -4.5))
RISE_A_UM = (0.0, 9.8, 1.0, 12.5)
LINK_UM = (-0.5, 11.5, 4.5, 12.5)
LINK_A_CUTS_UM = ((0.3, 11.8), (0.7, 11.8), (0.3, 12.2), (0.7, 12.2))
RISE_B_UM = (3.0, 9.8, 4.0, 12.5)
LINK_B_CUTS_UM = ((3.5, 11.8), (3.5, 12.2))
STRAP_B_UM = (3.0, -3.0, 4.0, 0.0)
B1_BUS_UM = (2.5, -3.0, 8.0, -2.0)
B1_CUTS_UM = tuple((x, y) for x in (3.25, 3.75) for y in (-2.8, -2.5, -2.2))
LABELS_UM = {"V1": (-1.5, -4.5), "B1": (7.5, -2.5)}

# Series cuts by hand: 1/3 + 1/4 + 1/2 + 1/6 of Via1, and 1/2 + 1/5 of contacts on each bar
HAND_VIA1 = 1 / 3 + 1 / 4 + 1 / 2 + 1 / 6
HAND_CONT = 2 * (1 / 2 + 1 / 5)


def two_bars(path, link_b=True, v1_label=True, stray_via=False, vias=True):
    """The hand case; link_b = False opens the path at bar B's top, stray_via adds a Via1 with no
    Metal2 over it, vias = False draws no Via1 at all."""
    layout = new_layout()
    top = layout.create_cell(CELL)
    bar = layout.create_cell("rppd")
    d, b = Drawer(layout, top), Drawer(layout, bar)
    for box in HEADS_UM:
        b.rect("Metal1.drawing", *box)
    for box in CONTACTS_UM:
        b.rect("Cont.drawing", *box)
    for x_um in BAR_X_UM:
        top.insert(db.CellInstArray(bar.cell_index(), db.Trans(db.Point(um(x_um), 0))))
    for box in (STRAP_A_UM, RISE_A_UM, RISE_B_UM, STRAP_B_UM):
        d.rect("Metal1.drawing", *box)
    for box in (V1_BUS_UM, LINK_UM, B1_BUS_UM):
        d.rect("Metal2.drawing", *box)
    cuts = V1_CUTS_UM + LINK_A_CUTS_UM + B1_CUTS_UM + (LINK_B_CUTS_UM if link_b else ())
    if stray_via:
        cuts += ((-0.2, -1.0),)
    for x_um, y_um in cuts if vias else ():
        d.via1(x_um, y_um)
    for name, (x_um, y_um) in LABELS_UM.items():
        if name != "V1" or v1_label:
            d.label("Metal2", name, x_um, y_um)
    layout.write(str(path))
    return path
