"""jia_qarray wiring resistance check"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jiasize.arrays import DUMMY, Q1, Q2, PatternError, qarray_pattern
from jiasize.characterise import CharError, _at, _interp_log, read_csv
from jiasize.kit import KitError, kit_root, spec_limit
from jiasize.params import ParamsError, load_params
from layout import qarray
from layout.common import TEXT_LAYERS, VIA1_UM, InputError, LayoutError, kit_layers, read_top
from layout.extract_tech import HIGH_VARIANT, TECH_FILE, TYPICAL_VARIANT, read_values, variant_name
from layout.wire_network import Network, NetworkError, OpenError

CELL = qarray.CELL
LAYERS = {"metal1": "Metal1.drawing", "via1": "Via1.drawing", "metal2": "Metal2.drawing"}

# Hold the sum of every path's |effect on VREF| to 100 uV. That is 1/40 of the lv_yield row's window
# (2 % of typical VREF, 4.0 mV at 200 mV), so that mismatch keeps nearly all of the window.
LIMIT_UV = 100.0

ROLES = ("collector", "base", "emitter")
HBT_CORNER, HBT_TEMP_C = "hbt_typ", 27
RES_CORNER, RES_TEMP_C = "res_typ", 27

# Report the paths in this order, each named by the net of its lines
PATHS = (("E1", "Q1 emitters to VSS"), ("VREF", "Q2 emitters to VREF"), ("C1", "Q1 collectors to C1"),
         ("C2", "Q2 collectors to C2"), ("B1", "Q1 bases to B1"), ("B2", "Q2 bases to B2"))
SERIES_NOTE = {"C1": "vref_uv is 0 because C1 is in series with R3a, whose current the amplifier sets",
               "C2": "vref_uv is 0 because C2 is in series with R3c, whose current the amplifier sets"}


@dataclass(frozen=True)
class Sheets:
    """One variant of the kit's wiring resistance."""
    metal1: float              # ohm per square
    metal2: float              # ohm per square
    via1: float                # ohm per cut


@dataclass(frozen=True)
class Source:
    """A unit terminal drawing current from its path."""
    name: str
    point_um: tuple
    current_a: float


# Kit values

def read_sheets(path=None):
    """{"high": Sheets, "typical": Sheets} from the ngspice style of Magic's extraction tech file."""
    values = read_values(("metal1", "metal2", "via1"), path)
    return {name: Sheets(**block) for name, block in values.items()}


# GDS

def read_gds(path):
    return read_top(path, CELL)


@dataclass
class Wiring:
    """The top cell's own boxes on each layer and its Metal1 pin labels, in doubled database units."""
    path: Path
    cell: str
    dbu: float
    boxes: dict                # layer -> [(x1, y1, x2, y2)]
    pins: dict                 # name -> (x, y)


def read_wiring(layout, top, path, layer_keys=None):
    """The top cell's Metal1, Via1 and Metal2 boxes and its Metal1 labels; only the top cell, because a
    PCell's own metal belongs to its device model."""
    layer_keys = layer_keys or {key: kit_layers()[name] for key, name in LAYERS.items()}
    boxes = {}
    for key, (layer, datatype) in layer_keys.items():
        index = layout.find_layer(layer, datatype)
        boxes[key] = []
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            if shape.is_box():
                box = shape.box
            elif (shape.is_polygon() or shape.is_path()) and shape.polygon.is_box():
                box = shape.polygon.bbox()
            else:
                raise InputError(f"{path}: {top.name} has a shape on {LAYERS[key]} ({layer}/{datatype}) that is "
                                 f"not a rectangle: {shape.to_s()} (um: {shape.dbbox()})")
            if box.width() <= 0 or box.height() <= 0:
                raise InputError(f"{path}: {top.name} has an empty box on {LAYERS[key]}: {box.to_dtype(layout.dbu)}")
            boxes[key].append((2 * box.left, 2 * box.bottom, 2 * box.right, 2 * box.top))

    # Check every Via1 as one cut of the kit's size
    cut = round(VIA1_UM / layout.dbu) * 2
    for x1, y1, x2, y2 in boxes["via1"]:
        if x2 - x1 != cut or y2 - y1 != cut:
            where = db.DBox(x1 / 2 * layout.dbu, y1 / 2 * layout.dbu, x2 / 2 * layout.dbu, y2 / 2 * layout.dbu)
            raise InputError(f"{path}: {top.name} has a Via1 box {where} that is not one {VIA1_UM} um cut")

    pins = {}
    index = layout.find_layer(*TEXT_LAYERS["Metal1"])
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                name = shape.text.string
                if name in pins:
                    raise InputError(f"{path}: {top.name} has two Metal1 labels {name}")
                pins[name] = (2 * shape.text.x, 2 * shape.text.y)
    return Wiring(Path(path), top.name, layout.dbu, boxes, pins)


# Units and currents

def unit_terminals(layout, top, params, path):
    """(name, kind, role, net, point in um) of every terminal of every unit, from the npn13G2 instances."""
    instances = list(top.each_inst())
    if not instances:
        raise InputError(f"{path}: {top.name} holds no npn13G2 unit")
    for inst in instances:
        name = layout.cell(inst.cell_index).name
        trans = inst.dcplx_trans
        if not name.startswith("npn13G2") or inst.size() != 1:
            raise InputError(f"{path}: {top.name} holds an instance of {name} that is not one npn13G2 unit")
        if trans.angle != 0 or trans.is_mirror() or trans.mag != 1:
            raise InputError(f"{path}: {top.name}: the npn13G2 unit at {trans.disp} is rotated, mirrored or scaled")
    variants = {inst.cell_index for inst in instances}
    if len(variants) != 1:
        raise InputError(f"{path}: {top.name} holds {len(variants)} variants of the npn13G2 unit, not one")
    try:
        unit = qarray.read_unit(layout, layout.cell(variants.pop()), kit_layers())
        grid = qarray_pattern(params["m1"], params["n"])
    except (LayoutError, PatternError) as err:
        raise InputError(f"{path}: {err}") from None

    # Place every unit on the pattern's grid
    placed = {}
    for inst in instances:
        x, y = inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y
        c, r = round(x / unit.pitch_x_um), round(y / unit.pitch_y_um)
        off = abs(x - c * unit.pitch_x_um) > layout.dbu or abs(y - r * unit.pitch_y_um) > layout.dbu
        if off or not (0 <= r < len(grid) and 0 <= c < len(grid[0])) or (r, c) in placed:
            raise InputError(f"{path}: {top.name}: the unit at ({x:.3f}, {y:.3f}) um is not on a free slot of "
                             f"the {len(grid)} x {len(grid[0])} grid of m1 = {params['m1']}, N = {params['n']}")
        placed[r, c] = (x, y)
    if len(placed) != len(grid) * len(grid[0]):
        raise InputError(f"{path}: {top.name} holds {len(placed)} units, the pattern of m1 = {params['m1']}, "
                         f"N = {params['n']} has {len(grid) * len(grid[0])}")

    # Start every terminal where its strap starts
    terminals = []
    for (r, c), (x, y) in sorted(placed.items()):
        kind = grid[r][c]
        strips = (unit.c_strip, unit.b_strip, unit.e_strip)
        starts = (qarray.STRAP_X0_UM, qarray.STRAP_X0_UM, unit.e_x0_um)
        for role, net, strip, x0 in zip(ROLES, qarray.TERMINALS[kind], strips, starts):
            label = "dummy" if kind == DUMMY else kind
            point = (x + x0, y + (strip[0] + strip[1]) / 2)
            terminals.append((f"{label} unit at row {r} column {c} {role}", kind, role, net, point))
    return terminals


def beta_at(rows, ic_ua, path):
    """npn13G2 beta at a unit current, interpolated in ln(IC) between the table's hbt_typ 27 C rows."""
    rows = sorted((r for r in rows if r.get("corner") == HBT_CORNER and r.get("temp_c") == HBT_TEMP_C),
                  key=lambda r: r["ic_ua"])
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two {HBT_CORNER} rows at {HBT_TEMP_C} C")
    vbe, ic, beta = [r["vbe_v"] for r in rows], [r["ic_ua"] for r in rows], [r["beta"] for r in rows]
    try:
        v, _, k = _interp_log(vbe, ic, ic_ua)
    except CharError:
        raise InputError(f"{path}: IC = {ic_ua:.4g} uA a unit is outside the table's {HBT_CORNER} {HBT_TEMP_C} C "
                         f"rows ({ic[0]:g} to {ic[-1]:g} uA)") from None
    return _at(vbe, beta, k, v)


@dataclass(frozen=True)
class Currents:
    vref_mv: float
    r3_ohm: float
    ic_a: float                # a branch
    beta1: float
    beta2: float

    def unit_a(self, kind, role, units):
        """The current of one unit's terminal; units is the count of that kind."""
        beta = self.beta1 if kind == Q1 else self.beta2
        ic = self.ic_a / units
        return {"collector": ic, "base": ic / beta, "emitter": ic * (1 + 1 / beta)}[role]


def branch_currents(params, devices):
    """IC = VREF / R3 a branch, with VREF the centre of the vref row, and beta at each unit's current."""
    bar_path, npn_path = Path(devices) / "rppd_unit.csv", Path(devices) / "npn13G2_vbe.csv"
    try:
        vref_mv = (spec_limit("vref", "min", unit="mV") + spec_limit("vref", "max", unit="mV")) / 2
        bars, npn = read_csv(bar_path), read_csv(npn_path)
    except (KitError, CharError) as err:
        raise InputError(str(err)) from None
    bar = [r for r in bars if r.get("corner") == RES_CORNER and r.get("temp_c") == RES_TEMP_C]
    if len(bar) != 1:
        raise InputError(f"{bar_path}: expected one {RES_CORNER} row at {RES_TEMP_C} C, found {len(bar)}")
    bar = bar[0]
    if (bar.get("w_um"), bar.get("l_um")) != (params["rppd_unit_w_um"], params["rppd_unit_l_um"]):
        raise InputError(f"{bar_path}: the bar is w {bar.get('w_um')} um, l {bar.get('l_um')} um, the params "
                         f"ask w {params['rppd_unit_w_um']} um, l {params['rppd_unit_l_um']} um")
    if not isinstance(bar.get("r_ohm"), float) or not bar["r_ohm"] > 0:
        raise InputError(f"{bar_path}: r_ohm {bar.get('r_ohm')!r} is not a positive resistance")
    r3_ohm = params["r3_units"] * bar["r_ohm"]
    ic_a = vref_mv * 1e-3 / r3_ohm
    m1, q2_units = params["m1"], params["n"] * params["m1"]
    beta1 = beta_at(npn, ic_a / m1 * 1e6, npn_path)
    beta2 = beta_at(npn, ic_a / q2_units * 1e6, npn_path)
    return Currents(vref_mv, r3_ohm, ic_a, beta1, beta2)


# Effect on VREF

def vref_effects_uv(drops_uv, r2_over_r1):
    """Each path's effect on VREF from its mean drop, by (6).

    Q1's emitter return and B1's lines raise VBE1 as seen at the divider, which (4) multiplies by
    1 + R2/R1. Q2's emitter path and B2's lines lie between V1 and VREF, which (5) subtracts. C1 and C2
    are in series with R3a and R3c, whose currents the amplifier sets."""
    gain = {"E1": 1 + r2_over_r1, "B1": 1 + r2_over_r1, "VREF": -1.0, "B2": -1.0, "C1": 0.0, "C2": 0.0}
    return {name: gain[name] * drop for name, drop in drops_uv.items()}


def judge(cell, effects_uv, limit_uv=LIMIT_UV):
    """Prints the total line and returns the exit status."""
    total_uv = sum(abs(value) for value in effects_uv.values())
    verdict = "PASS" if total_uv <= limit_uv else "FAIL"
    print(f"wire_check: {cell} total |vref| = {total_uv:.1f} uV limit {limit_uv:g} uV {verdict}")
    return 0 if verdict == "PASS" else 1


# Whole check

def sig(value, digits=3):
    """value to digits significant figures, in fixed point."""
    if value == 0:
        return "0"
    return f"{value:.{max(digits - 1 - math.floor(math.log10(abs(value))), 0)}f}"


def check(gds, params_path, devices):
    # Read the sizes, the branch current and the kit's resistances
    params = load_params(params_path)
    currents = branch_currents(params, devices)
    print(f"wire_check: IC = {currents.ic_a * 1e6:.4g} uA a branch (VREF {currents.vref_mv:g} mV / R3 "
          f"{currents.r3_ohm:.1f} ohm), beta1 = {currents.beta1:.1f}, beta2 = {currents.beta2:.1f} "
          f"({HBT_CORNER}, {HBT_TEMP_C} C)")
    sheets = read_sheets()
    high, typ = sheets["high"], sheets["typical"]
    print(f"wire_check: {kit_root() / TECH_FILE}: variants {variant_name(HIGH_VARIANT)} metal1 {high.metal1:g} and "
          f"metal2 {high.metal2:g} ohm/sq, via1 {high.via1:g} ohm a cut (typical {variant_name(TYPICAL_VARIANT)}: "
          f"{typ.metal1:g}, {typ.metal2:g}, {typ.via1:g})")

    # Build the network with a node at every unit terminal
    layout, top = read_gds(gds)
    wiring = read_wiring(layout, top, gds)
    pins = dict.fromkeys(qarray.PORT_OF.get(net, net) for net, _ in PATHS)
    missing = [pin for pin in pins if pin not in wiring.pins]
    if missing:
        raise InputError(f"{gds}: {CELL} has no Metal1 pin label {', '.join(missing)}")
    terminals = unit_terminals(layout, top, params, gds)
    network = Network(wiring, [point for *_, point in terminals])
    print(f"wire_check: {CELL} {gds}: {len(wiring.boxes['metal1'])} Metal1, {len(wiring.boxes['via1'])} Via1 and "
          f"{len(wiring.boxes['metal2'])} Metal2 boxes, {len(terminals) // 3} units, "
          f"{len(network.resistors)} resistors")

    # Solve each path at both variants and weigh its drop into VREF
    r2_over_r1 = params["r2_units"] / params["r1_units"]
    units = {Q1: params["m1"], Q2: params["n"] * params["m1"]}
    effects, typical = {}, {}
    for net, about in PATHS:
        sources = [Source(name, point, currents.unit_a(kind, role, units[kind]))
                   for name, kind, role, net_, point in terminals if net_ == net]
        pin = qarray.PORT_OF.get(net, net)
        figures = network.solve(high, pin, sources)
        figures_typ = network.solve(typ, pin, sources)
        effects[net] = vref_effects_uv({net: figures.mean_v * 1e6}, r2_over_r1)[net]
        typical[net] = vref_effects_uv({net: figures_typ.mean_v * 1e6}, r2_over_r1)[net]
        note = f" ({SERIES_NOTE[net]})" if net in SERIES_NOTE else ""
        print(f"wire_check: {CELL} {net} ({about}) r_ohm = {figures.r_ohm:.3f} "
              f"i_ua = {sig(figures.current_a * 1e6, 4)} worst_unit_uv = {sig(figures.worst_v * 1e6)} "
              f"vref_uv = {sig(effects[net])} typical_r_ohm = {figures_typ.r_ohm:.3f} "
              f"typical_vref_uv = {sig(typical[net])} worst_unit = {figures.worst_unit}{note}")

    print(f"wire_check: {CELL} total |vref| at the typical variants {variant_name(TYPICAL_VARIANT)} = "
          f"{sum(abs(v) for v in typical.values()):.1f} uV, not judged")
    return judge(CELL, effects)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m layout.wire_check",
                                 description="Resistance of jia_qarray's drawn wiring and its effect on VREF.")
    ap.add_argument("--gds", default="build/gds/jia_qarray.gds")
    ap.add_argument("--params", default="data/bandgap.params.json")
    ap.add_argument("--devices", default="data/devices", help="folder of the device tables")
    args = ap.parse_args(argv)
    try:
        return check(args.gds, args.params, args.devices)
    except OpenError as err:
        print(f"wire_check: FAIL: {err}", file=sys.stderr)
        return 1
    except (InputError, ParamsError, KitError, LayoutError, NetworkError) as err:
        print(f"wire_check: error: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
