"""Shared layout helpers"""
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db

from jiasize.kit import KIT, KitError, kit_root

TECH = "sg13g2"
DBU_UM = 0.001
GRID_UM = 0.005

# Use the text layers that the kit's LVS deck reads as labels (labels(8, 25) in layers_definitions.lvs).
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

# Via1 is drawn 0.19 um square (V1.a). Every wire that lands on it is 0.3 um wide or more, which
# encloses it by 0.055 um on every side (V1.c, V1.c1, M2.c and M2.c1 ask 0.01 to 0.05 um).
VIA1_UM = 0.19
VIA1_SPACE_UM = 0.22
VIA1_PITCH_UM = VIA1_UM + VIA1_SPACE_UM

# Contact rows leave 0.2 um between contacts (Cnt.b 0.18) and 0.22 um of Activ beyond the last one
# (Cnt.c 0.07).
CONT_UM = 0.16
CONT_PITCH_UM = 0.36
CONT_END_UM = 0.22


class LayoutError(RuntimeError):
    """A layout that cannot be drawn: missing kit, missing PCell, bad parameters."""


class InputError(RuntimeError):
    """Input that cannot be read: a GDS, its top cell, a table or a kit file."""


class RuleError(RuntimeError):
    """A failed rule; the message starts with the rule's name."""


def kit_klayout_dir():
    try:
        root = kit_root(KIT)
    except KitError as err:
        raise LayoutError(str(err)) from None
    path = root / "libs.tech" / "klayout"
    if not path.is_dir():
        raise LayoutError(f"{path}: the {KIT} kit's klayout folder is missing")
    return path


def kit_layers(required=()):
    """name.purpose -> (layer, datatype), from the kit's layer properties file; the names in required
    must be there besides those that every layout uses."""
    lyp = kit_klayout_dir() / "tech" / f"{TECH}.lyp"
    try:
        tree = ET.parse(lyp)
    except (OSError, ET.ParseError) as err:
        raise LayoutError(f"{lyp}: cannot read the kit's layer properties: {err}") from None
    layers = {}
    for props in tree.iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    for name in ("Activ.drawing", "pSD.drawing", "Cont.drawing", "Metal1.drawing", "Via1.drawing",
                 "Metal2.drawing", "TRANS.drawing", "EmWind.drawing", *required):
        if name not in layers:
            raise LayoutError(f"{lyp}: layer {name} not found")
    return layers


def read_top(gds, top_name):
    """(layout, top cell) of a GDS, or InputError naming the file."""
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"{path}: GDS not found")
    if path.stat().st_size == 0:
        raise InputError(f"{path}: the GDS is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as err:
        raise InputError(f"{path}: cannot read the GDS: {str(err).splitlines()[0]}") from None
    if not layout.has_cell(top_name):
        raise InputError(f"{path}: no cell named {top_name}")
    return layout, layout.cell(top_name)


def merged_region(layout, top, key):
    """The top cell's shapes on a (layer, datatype), its subcells' included, merged."""
    return db.Region(top.begin_shapes_rec(layout.layer(*key))).merged()


def rule_main(script, check, argv=None, fail_stream=None):
    """Runs a rule script's check(GDS, TOPCELL, log) from the command line; exits 0 on a pass, 1 on a
    failed rule and 2 on input that cannot be read. fail_stream takes the FAIL line (stderr unless
    given)."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print(f"usage: {script}.py GDS TOPCELL", file=sys.stderr)
        return 2
    try:
        check(*argv, log=lambda line: print(line, flush=True))
    except (InputError, LayoutError) as err:
        print(f"{script}: error: {err}", file=sys.stderr)
        return 2
    except RuleError as err:
        print(f"{script}: FAIL {argv[1]}: {err}", file=fail_stream or sys.stderr, flush=True)
        return 1
    return 0


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    layout.technology_name = TECH
    return layout


def um(value_um):
    """A length in um on the 5 nm grid, as database units."""
    grid = round(GRID_UM / DBU_UM)
    return int(round(value_um / DBU_UM / grid)) * grid


def box(x1_um, y1_um, x2_um, y2_um):
    return db.Box(um(min(x1_um, x2_um)), um(min(y1_um, y2_um)), um(max(x1_um, x2_um)), um(max(y1_um, y2_um)))


class Drawer:
    """Draws on one cell with the kit's layer names."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = kit_layers()
        self._index = {}

    def layer(self, name):
        if name not in self._index:
            if name.endswith(".text"):
                key = TEXT_LAYERS[name.split(".")[0]]
            else:
                key = self.layers[name]
            self._index[name] = self.layout.layer(*key)
        return self._index[name]

    def rect(self, name, x1_um, y1_um, x2_um, y2_um):
        self.cell.shapes(self.layer(name)).insert(box(x1_um, y1_um, x2_um, y2_um))

    def label(self, metal, text, x_um, y_um):
        self.cell.shapes(self.layer(f"{metal}.text")).insert(db.Text(text, db.Trans(um(x_um), um(y_um))))

    def via1(self, x_um, y_um):
        h = VIA1_UM / 2
        self.rect("Via1.drawing", x_um - h, y_um - h, x_um + h, y_um + h)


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


def substrate_tie(d, x1_um, y1_um, x2_um, y2_um, psd_enc_um):
    """p+ Activ on the box, in pSD, with one row of contacts along its length; the caller draws the
    Metal1 over it."""
    d.rect("Activ.drawing", x1_um, y1_um, x2_um, y2_um)
    e = psd_enc_um
    d.rect("pSD.drawing", x1_um - e, y1_um - e, x2_um + e, y2_um + e)
    if x2_um - x1_um >= y2_um - y1_um:
        contact_row(d, x1_um, x2_um, (y1_um + y2_um) / 2)
    else:
        contact_row(d, y1_um, y2_um, (x1_um + x2_um) / 2, vertical=True)


def bus(d, metal, net, x1_um, x2_um, y_um, width_um, label_x_um):
    """A horizontal bar of one net on the metal, centred on y, with the net's label at label_x."""
    d.rect(f"{metal}.drawing", x1_um, y_um - width_um / 2, x2_um, y_um + width_um / 2)
    d.label(metal, net, label_x_um, y_um)


def pcell(layout, name, params):
    """A variant of an SG13_dev PCell; parameters as the PCell takes them (lengths as strings, '2u')."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"PCell {name} of SG13_dev not found: is KLAYOUT_PATH the kit's klayout folder?")
    return cell


def write_gds(layout, cell, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.select_cell(cell.cell_index())
    # Write to a temporary name first, so that a failed run leaves the previous GDS whole.
    tmp = path.with_suffix(".gds.tmp")
    layout.write(str(tmp), opts)
    tmp.replace(path)


def run_script(cell, main, rd):
    """Runs a cell script's main with the values that `-rd params=... -rd out=...` put in rd, the
    script's globals."""
    # Exit 1 with one plain line on any failure, because klayout -r would print a traceback and exit 0.
    try:
        main(rd.get("params", "data/bandgap.params.json"), rd.get("out", f"build/gds/{cell}.gds"))
    except Exception as err:
        print(f"{cell}: error: {err}", file=sys.stderr)
        sys.exit(1)
