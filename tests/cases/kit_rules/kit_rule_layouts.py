"""Kit rule test layouts"""
import klayout.db as db

from layout.common import CONT_UM, Drawer, new_layout, um

TOP = "case"
ACTIV_ENC_UM = 0.07   # Activ around a tie contact
PSD_ENC_UM = 0.2      # pSD around a tie's Activ


def write(path, *draws):
    """Writes one cell drawn by each function of draws in turn, each given a Drawer."""
    layout = new_layout()
    top = layout.create_cell(TOP)
    d = Drawer(layout, top)
    for draw in draws:
        draw(d)
    layout.write(str(path))
    return path


def tie(x_um, y_um, contact=True, metal=True):
    """A substrate tie whose contact's lower left corner is at (x, y)."""
    def draw(d):
        x2, y2 = x_um + CONT_UM, y_um + CONT_UM
        e = ACTIV_ENC_UM
        d.rect("Activ.drawing", x_um - e, y_um - e, x2 + e, y2 + e)
        d.rect("pSD.drawing", x_um - e - PSD_ENC_UM, y_um - e - PSD_ENC_UM, x2 + e + PSD_ENC_UM, y2 + e + PSD_ENC_UM)
        if contact:
            d.rect("Cont.drawing", x_um, y_um, x2, y2)
        if metal:
            d.rect("Metal1.drawing", x_um - e, y_um - e, x2 + e, y2 + e)
    return draw


def pplus(x1_um, y1_um, x2_um, y2_um):
    """p+ Activ with neither contact nor metal."""
    def draw(d):
        d.rect("Activ.drawing", x1_um, y1_um, x2_um, y2_um)
        e = PSD_ENC_UM
        d.rect("pSD.drawing", x1_um - e, y1_um - e, x2_um + e, y2_um + e)
    return draw


def nplus(x1_um, y1_um, x2_um, y2_um, cover=None):
    """Activ alone, which is N+ outside NWell; cover names a layer drawn 1 um around it."""
    def draw(d):
        d.rect("Activ.drawing", x1_um, y1_um, x2_um, y2_um)
        if cover:
            d.rect(cover, x1_um - 1.0, y1_um - 1.0, x2_um + 1.0, y2_um + 1.0)
    return draw


def nplus_polygon(points_um):
    def draw(d):
        points = [db.Point(um(x), um(y)) for x, y in points_um]
        d.cell.shapes(d.layer("Activ.drawing")).insert(db.Polygon(points))
    return draw


def rect(layer, x1_um, y1_um, x2_um, y2_um):
    def draw(d):
        d.rect(layer, x1_um, y1_um, x2_um, y2_um)
    return draw


def wide_pair(metal, wide_um, space_um, run_um, neighbour_um, below=False, y_um=0.0):
    """A wide line along x from the origin (or from (0, y)) and, space_um above it (or below), a line
    neighbour_um wide whose facing edge is run_um long, centred on the wide line's length."""
    length_um = 3 * run_um + 4.0
    mid = length_um / 2

    def draw(d):
        d.rect(f"{metal}.drawing", 0.0, y_um, length_um, y_um + wide_um)
        if below:
            y1 = y_um - space_um - neighbour_um
        else:
            y1 = y_um + wide_um + space_um
        d.rect(f"{metal}.drawing", mid - run_um / 2, y1, mid + run_um / 2, y1 + neighbour_um)
    return draw
