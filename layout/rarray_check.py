"""jia_rarray resistance check"""
import argparse
import sys
from collections import defaultdict, deque
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from jiasize.characterise import rppd_hand_ohm
from jiasize.kit import KitError
from jiasize.netlist import CellError, logical_lines
from jiasize.netlist.direct import RARRAY_ENDS, RARRAY_PORTS, RARRAY_RATIOS, rarray_grid
from jiasize.params import ParamsError, load_params
from jiasize.spice import SpiceError, run_many
from layout.common import CONT_UM, TEXT_LAYERS, VIA1_UM, InputError, LayoutError, kit_layers, read_top
from layout.extract_tech import HIGH_VARIANT, TYPICAL_VARIANT, read_values, tech_path, variant_name

# Extracted against schematic. signoff's LVS does not compare resistor bodies, so this check does:
# each resistor within VALUE_TOL, and within RATIO_TOL the ratios that set VREF and its TC (R2/R1)
# and IC1 = IC2 (R3A/R3B, R3C/R3B). HAND_TOL bounds the schematic's unit bar against Rsh L / W + heads.
VALUE_TOL = 0.005
RATIO_TOL = 0.002
HAND_TOL = 0.02
RATIOS = RARRAY_RATIOS
DRIVE_V = 0.1   # small, so that the bars' field dependence does not move the values

CELL = "jia_rarray"
CUT_LAYERS = {"metal1": "Metal1.drawing", "metal2": "Metal2.drawing", "via1": "Via1.drawing",
              "cont": "Cont.drawing"}

# Judge the ratios again with every cut at the kit's largest specified resistance. Magic extracts
# Via1 and the contact on the bars' poly heads (pc) at its typical block, and its high-end block holds
# the largest values of the process specification (SG13G2_os_process_spec.pdf, section 2.14, RVIA1
# and RCM1PPLY). The check reads both blocks from the kit's tech file. A contact longer than the kit's
# square cut counts as the squares of its area, since its resistance goes with the inverse of the area;
# each rppd head has one bar contact of about five squares.
CUT_KEYS = ("via1", "pc")
CORNER_TAG = "@vias"


class CheckError(RuntimeError):
    """A netlist that cannot be measured."""


def deck(netlist_path, corner="res_typ"):
    """One instance of jia_rarray a resistor, driven across that resistor's two ports.

    The array's resistors form a tree between its ports, so the path between two ports is the resistor
    alone."""
    lines = [f"jia_rarray resistance check: each resistor between its ports ({netlist_path.name})",
             f".param vdrive={DRIVE_V}",
             f".lib cornerRES.lib {corner}",
             f".include {netlist_path.resolve()}"]
    for name, (hi, lo) in RARRAY_ENDS.items():
        nodes = []
        for port in RARRAY_PORTS:
            nodes.append(f"hi_{name}" if port == hi else "0" if port == lo else f"{name}_{port}")
        lines.append(f"X{name} {' '.join(nodes)} jia_rarray")
        lines.append(f"V{name} hi_{name} 0 dc {{vdrive}}")
    lines += [".control", "op"]
    for name in RARRAY_ENDS:
        lines.append(f"let r_{name.lower()}_ohm = {DRIVE_V} / abs(i(V{name}))")
        lines.append(f"print r_{name.lower()}_ohm")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: netlist not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise CheckError(f"{path}: netlist is empty")
    try:
        lines = logical_lines(text, path)
    except CellError as err:
        raise CheckError(str(err)) from None
    heads = [line.split() for line in lines if line.lower().startswith(".subckt jia_rarray")]
    if not heads:
        raise CheckError(f"{path}: no .subckt jia_rarray in the netlist")
    if tuple(heads[0][2:]) != RARRAY_PORTS:
        raise CheckError(f"{path}: jia_rarray's ports are {' '.join(heads[0][2:])}, not {' '.join(RARRAY_PORTS)}")
    return path


def measure(netlist_paths, run_dir):
    """{label: {resistor: ohms}} for each netlist, from one ngspice run each."""
    names = tuple(f"r_{name.lower()}_ohm" for name in RARRAY_ENDS)
    jobs = [(deck(read_netlist(path)), Path(run_dir) / label, names) for label, path in netlist_paths.items()]
    results = run_many(jobs)
    return {label: {name: res[f"r_{name.lower()}_ohm"] for name in RARRAY_ENDS}
            for label, res in zip(netlist_paths, results)}


def compare(schematic_ohm, extracted_ohm, corner_ohm=None, value_tol=VALUE_TOL, ratio_tol=RATIO_TOL):
    """Rows (what, schematic, extracted, deviation, limit, ok) and the worst row by deviation/limit.
    With corner_ohm, the rise of each resistor at the high-end cuts, every ratio has a second row."""
    rows = []
    for name in RARRAY_ENDS:
        s, e = schematic_ohm[name], extracted_ohm[name]
        if not s > 0:
            raise CheckError(f"{name}: schematic value {s!r} is not a positive resistance")
        dev = e / s - 1
        rows.append((f"{name} ohm", s, e, dev, value_tol, abs(dev) <= value_tol))
    for a, b in RATIOS:
        rs, re_ = schematic_ohm[a] / schematic_ohm[b], extracted_ohm[a] / extracted_ohm[b]
        dev = re_ / rs - 1
        rows.append((f"{a}/{b}", rs, re_, dev, ratio_tol, abs(dev) <= ratio_tol))
        if corner_ohm is not None:
            high = (extracted_ohm[a] + corner_ohm[a]) / (extracted_ohm[b] + corner_ohm[b])
            dev = high / rs - 1
            rows.append((f"{a}/{b} {CORNER_TAG}", rs, high, dev, ratio_tol, abs(dev) <= ratio_tol))
    worst = max(rows, key=lambda row: abs(row[3]) / row[4])
    return rows, worst


# Cuts on each resistor's path

@dataclass(frozen=True)
class PathCuts:
    """The cuts in series on one resistor's path, each parallel group of n cuts counted as 1/n."""
    bars: int
    via1: float
    cont: float

    def corner_ohm(self, cut_ohm):
        """The rise of the path from the typical to the high-end cut resistance."""
        high, typical = cut_ohm["high"], cut_ohm["typical"]
        return (high["via1"] - typical["via1"]) * self.via1 + (high["pc"] - typical["pc"]) * self.cont


def read_cut_ohm(path=None):
    """{"high": {via1, pc}, "typical": {via1, pc}} in ohm a cut, from Magic's tech file."""
    values = read_values(CUT_KEYS, path)
    for key in CUT_KEYS:
        if values["high"][key] < values["typical"][key]:
            raise InputError(f"{tech_path(path)}: the high-end {key} ({values['high'][key]:g} ohm) is below "
                             f"the typical one ({values['typical'][key]:g} ohm)")
    return values


class Conductors:
    """The merged polygons of one layer, looked up by a point inside."""

    BUCKET_DBU = 5000

    def __init__(self, region):
        self.polygons = list(region.each())
        self.buckets = defaultdict(list)
        g = self.BUCKET_DBU
        for i, polygon in enumerate(self.polygons):
            box = polygon.bbox()
            for gx in range(box.left // g, box.right // g + 1):
                for gy in range(box.bottom // g, box.top // g + 1):
                    self.buckets[(gx, gy)].append(i)

    def at(self, point):
        g = self.BUCKET_DBU
        for i in self.buckets.get((point.x // g, point.y // g), ()):
            if self.polygons[i].inside(point):
                return i
        return None


def layer_index(layout, path, key, layer_keys):
    index = layout.find_layer(*layer_keys[key])
    if index is None:
        layer, datatype = layer_keys[key]
        raise InputError(f"{path}: no {CUT_LAYERS.get(key, key)} layer {layer}/{datatype}")
    return index


def bar_heads(layout, cell, path, layer_keys):
    """[(head centre, contact cuts)] of one rppd cell, the contacts of each head as standard cuts by area."""
    m1 = db.Region(cell.begin_shapes_rec(layer_index(layout, path, "metal1", layer_keys))).merged()
    heads = list(m1.each())
    if len(heads) != 2:
        raise InputError(f"{path}: {cell.name} has {len(heads)} Metal1 heads, not 2")
    cuts = [0.0, 0.0]
    cont = db.Region(cell.begin_shapes_rec(layer_index(layout, path, "cont", layer_keys))).merged()
    for polygon in cont.each():
        centre = polygon.bbox().center()
        hits = [k for k, head in enumerate(heads) if head.inside(centre)]
        if not hits:
            where = polygon.bbox().to_dtype(layout.dbu)
            raise InputError(f"{path}: {cell.name} has a contact under no Metal1 head at {where}")
        cuts[hits[0]] += polygon.area() * layout.dbu ** 2 / CONT_UM ** 2
    for k, head in enumerate(heads):
        if cuts[k] <= 0:
            raise InputError(f"{path}: {cell.name} has no contact in its head at {head.bbox().to_dtype(layout.dbu)}")
    return [(head.bbox().center(), cuts[k]) for k, head in enumerate(heads)]


def count_cuts(gds, units, ends=RARRAY_ENDS, layer_keys=None):
    """{resistor: PathCuts} for each resistor of ends, traced in the drawn GDS from its start port's label
    to its end port's label across Via1 groups and rppd bars. units gives each resistor's bar count,
    which the traced path must match."""
    path = Path(gds)
    layout, top = read_top(path, CELL)
    if layer_keys is None:
        layer_keys = {key: kit_layers()[name] for key, name in CUT_LAYERS.items()}
        layer_keys["label"] = TEXT_LAYERS["Metal2"]

    # Merge each metal over the whole cell, the bars' heads with it
    m1 = Conductors(db.Region(top.begin_shapes_rec(layer_index(layout, path, "metal1", layer_keys))).merged())
    m2 = Conductors(db.Region(top.begin_shapes_rec(layer_index(layout, path, "metal2", layer_keys))).merged())

    # Group the Via1 cuts by the pair of conductors they join
    via_groups = defaultdict(float)
    via1 = db.Region(top.begin_shapes_rec(layer_index(layout, path, "via1", layer_keys))).merged()
    for polygon in via1.each():
        centre = polygon.bbox().center()
        a, b = m1.at(centre), m2.at(centre)
        if a is None or b is None:
            where = polygon.bbox().to_dtype(layout.dbu)
            raise InputError(f"{path}: the Via1 at {where} has no {'Metal1' if a is None else 'Metal2'} over it")
        via_groups[(a, b)] += polygon.area() * layout.dbu ** 2 / VIA1_UM ** 2
    if not via_groups:
        raise InputError(f"{path}: {CELL} has no Via1")

    # Join conductors by the via groups and by the bars
    links = defaultdict(list)
    for (a, b), cuts in via_groups.items():
        links[("m1", a)].append((("m2", b), ("via", cuts)))
        links[("m2", b)].append((("m1", a), ("via", cuts)))
    heads_of, bars = {}, 0
    for inst in top.each_inst():
        cell = layout.cell(inst.cell_index)
        if not cell.name.startswith("rppd"):
            continue
        if cell.cell_index() not in heads_of:
            heads_of[cell.cell_index()] = bar_heads(layout, cell, path, layer_keys)
        for trans in inst.cell_inst.each_cplx_trans():
            bars += 1
            ends_of_bar = []
            for centre, cuts in heads_of[cell.cell_index()]:
                point = trans * centre
                node = m1.at(point)
                if node is None:
                    raise InputError(f"{path}: a bar's head at {point.to_dtype(layout.dbu)} has no Metal1 over it")
                ends_of_bar.append((("m1", node), cuts))
            (a, cuts_a), (b, cuts_b) = ends_of_bar
            if a != b:
                links[a].append((b, ("bar", cuts_a, cuts_b)))
                links[b].append((a, ("bar", cuts_b, cuts_a)))
    if not bars:
        raise InputError(f"{path}: {CELL} has no rppd bar")

    # Find each port's Metal2 conductor by its label
    ports = {}
    for shape in top.shapes(layer_index(layout, path, "label", layer_keys)).each():
        if shape.is_text():
            node = m2.at(db.Point(shape.text.x, shape.text.y))
            if node is None:
                raise InputError(f"{path}: the label {shape.text.string} is on no Metal2")
            ports[shape.text.string] = ("m2", node)

    # Trace each resistor from port to port, fewest steps first
    found = {}
    for name, (start, end) in ends.items():
        missing = [port for port in (start, end) if port not in ports]
        if missing:
            raise InputError(f"{path}: no Metal2 label {' '.join(missing)} for {name}")
        came = {ports[start]: None}
        queue = deque([ports[start]])
        while queue and ports[end] not in came:
            node = queue.popleft()
            for other, link in links[node]:
                if other not in came:
                    came[other] = (node, link)
                    queue.append(other)
        if ports[end] not in came:
            raise InputError(f"{path}: no drawn path from {start} to {end} for {name}")
        steps, node = [], ports[end]
        while came[node] is not None:
            node, link = came[node]
            steps.append(link)
        via1 = sum(1 / link[1] for link in steps if link[0] == "via")
        cont = sum(1 / link[1] + 1 / link[2] for link in steps if link[0] == "bar")
        crossed = sum(1 for link in steps if link[0] == "bar")
        if crossed != units[name]:
            raise InputError(f"{path}: {name}'s path from {start} to {end} crosses {crossed} bars, "
                             f"not the {units[name]} of the params")
        found[name] = PathCuts(crossed, via1, cont)
    return found


def unit_counts(params):
    grid = rarray_grid(params)
    return {name: sum(row.count(name) for row in grid) for name in RARRAY_ENDS}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m layout.rarray_check",
                                 description="Compares jia_rarray's extracted resistors with the schematic.")
    ap.add_argument("--extracted", default="build/extracted/jia_rarray.spice")
    ap.add_argument("--schematic", default="cells/jia_rarray.spice")
    ap.add_argument("--gds", default="build/gds/jia_rarray.gds")
    ap.add_argument("--params", default="data/bandgap.params.json")
    ap.add_argument("--tech", default=None, help="Magic's extraction tech file (default: the kit's)")
    ap.add_argument("--run-dir", default="build/runs/rarray_check")
    args = ap.parse_args(argv)
    try:
        params = load_params(args.params)
        counts = unit_counts(params)
        cut_ohm = read_cut_ohm(args.tech)
        cuts = count_cuts(args.gds, counts)
        corner = {name: cuts[name].corner_ohm(cut_ohm) for name in RARRAY_ENDS}
        ohm = measure({"schematic": args.schematic, "extracted": args.extracted}, args.run_dir)
        rows, worst = compare(ohm["schematic"], ohm["extracted"], corner)
        unit_sim = ohm["schematic"]["R1"] / counts["R1"]
        unit_hand = rppd_hand_ohm("res_typ", params["rppd_unit_w_um"], params["rppd_unit_l_um"])
    except (CheckError, SpiceError, ParamsError, KitError, InputError, LayoutError) as err:
        print(f"rarray_check: error: {err}", file=sys.stderr)
        return 2

    # Report the cuts and the via corner
    high, typical = cut_ohm["high"], cut_ohm["typical"]
    print(f"rarray_check: {args.gds}: cuts in series on each path, a group of n cuts in parallel as 1/n")
    print(f"rarray_check: {tech_path(args.tech)}: via1 {typical['via1']:g} ohm and pc {typical['pc']:g} ohm "
          f"a cut at variants {variant_name(TYPICAL_VARIANT)}, via1 {high['via1']:g} ohm and pc {high['pc']:g} "
          f"ohm at {variant_name(HIGH_VARIANT)}")
    for name in RARRAY_ENDS:
        key, c = name.lower(), cuts[name]
        print(f"{key}_bars = {c.bars} {key}_via1_series = {c.via1:.4f} {key}_via1_per_bar = {c.via1 / c.bars:.4f} "
              f"{key}_cont_series = {c.cont:.3f} {key}_corner_ohm = {corner[name]:.2f}")

    print(f"rarray_check: {args.extracted} against {args.schematic} (ngspice .op, res_typ, {DRIVE_V} V); "
          f"rows {CORNER_TAG} add each resistor's corner_ohm")
    print(f"{'item':13} {'schematic':>12} {'extracted':>12} {'deviation':>10} {'limit':>7}")
    for what, s, e, dev, tol, ok in rows:
        print(f"{what:13} {s:12.6g} {e:12.6g} {dev * 100:9.3f}% {tol * 100:6.1f}% {'ok' if ok else 'FAIL'}")
    hand_dev = unit_sim / unit_hand - 1
    print(f"unit bar: {unit_sim:.1f} ohm simulated (R1 / {counts['R1']}), {unit_hand:.1f} ohm by hand "
          f"(Rsh L / Weff + 2 heads), {hand_dev * 100:.2f}% (limit {HAND_TOL * 100:.0f}%)")
    failed = [row[0] for row in rows if not row[5]]
    if abs(hand_dev) > HAND_TOL:
        failed.append("unit bar against the hand value")
    if failed:
        print(f"rarray_check: FAIL {', '.join(failed)}; worst {worst[0]} at {worst[3] * 100:.3f}%", file=sys.stderr)
        return 1
    print(f"rarray_check: PASS; worst {worst[0]} at {worst[3] * 100:.3f}% of {worst[4] * 100:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
