"""Hand-made npn13G2 unit cells"""
from layout.common import Drawer, new_layout

# Shapes of the kit's npn13G2 PCell with Nx = 1, about its origin (um)
SHAPES_UM = {
    "ring": ("Activ.drawing", (-3.15, -3.13, 3.15, 3.58)),
    "collector_activ": ("Activ.drawing", (-0.925, 0.98, 0.925, 1.28)),
    "pad": ("Metal2.drawing", (-0.925, -0.785, 0.925, 0.77)),
    "emitter": ("Metal1.drawing", (-0.35, -0.785, 0.35, 0.77)),
    "collector": ("Metal1.drawing", (-0.925, 1.01, 0.925, 1.25)),
    "base": ("Metal1.drawing", (-0.975, -1.26, 0.975, -1.02)),
    "window": ("EmWind.drawing", (-0.035, -0.45, 0.035, 0.45)),
}
RING_W_UM = 0.3


def npn_unit(omit=(), ring_width=RING_W_UM, **change):
    """A layout holding one cell shaped like the PCell; returns (layout, cell, kit layers). omit names
    shapes to leave out, and each keyword of change gives a shape (layer, box) of its own."""
    layout = new_layout()
    cell = layout.create_cell("npn13G2")
    d = Drawer(layout, cell)
    shapes = dict(SHAPES_UM, **change)
    for name, (layer, box_um) in shapes.items():
        if name in omit:
            continue
        if name == "ring":
            # Draw the outer ring as a frame, as the PCell does, with the device inside its hole
            x1, y1, x2, y2 = box_um
            w = ring_width
            for side in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)):
                d.rect(layer, *side)
        else:
            d.rect(layer, *box_um)
    return layout, cell, d.layers


def shifted(name, dx_um=0.0, dy_um=0.0):
    """The named shape moved by (dx, dy), as a keyword for npn_unit."""
    layer, (x1, y1, x2, y2) = SHAPES_UM[name]
    return {name: (layer, (x1 + dx_um, y1 + dy_um, x2 + dx_um, y2 + dy_um))}
