"""qarray layout tests"""
from pathlib import Path

import klayout.db as db
import pytest

from cases.layout.npn_unit_cells import SHAPES_UM, npn_unit, shifted
from conftest import drawn_qarray, write_params
from jiasize.arrays import qarray_pattern
from layout import qarray
from layout.common import LayoutError, kit_layers

ROOT = Path(__file__).resolve().parent.parent

PORTS = {"C1", "B1", "C2", "B2", "VREF", "VSS"}
GARBLED_PARAMS = ROOT / "tests" / "cases" / "params" / "garbled.json"


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return layout, top


def npn_instances(layout, top):
    return [inst for inst in top.each_inst() if layout.cell(inst.cell_index).name.startswith("npn13G2")]


@pytest.mark.parametrize("m1,n", [(8, 14), (6, 13)])
def test_draws_the_pattern(tmp_path, run_layout, m1, n):
    params = write_params(tmp_path / "p.json", m1=m1, n=n)
    gds = tmp_path / "jia_qarray.gds"
    proc = run_layout("layout/qarray.py", params, gds)
    assert proc.returncode == 0, proc.stderr
    layout, top = read(gds)
    assert top.name == "jia_qarray"
    grid = qarray_pattern(m1, n)
    units = npn_instances(layout, top)
    assert len(units) == len(grid) * len(grid[0])
    # Check one Nx = 1 unit per instance, never an array reference standing for several
    assert all(inst.size() == 1 for inst in units)
    labels = {layout.get_info(li).to_s(): set() for li in layout.layer_indexes()}
    for li in layout.layer_indexes():
        for shape in top.shapes(li).each():
            if shape.is_text():
                labels[layout.get_info(li).to_s()].add(shape.text.string)
    assert labels.get("8/25") == PORTS
    # Check the unit pitches as drawn, columns 6.3 um and rows 6.71 um apart
    xs = sorted({inst.trans.disp.x for inst in units})
    ys = sorted({inst.trans.disp.y for inst in units})
    assert len(xs) == len(grid[0]) and len(ys) == len(grid)
    assert xs[1] - xs[0] == 6300 and ys[1] - ys[0] == 6710


def test_garbled_params_fail_and_keep_the_old_gds(tmp_path, run_layout):
    gds = tmp_path / "jia_qarray.gds"
    good = write_params(tmp_path / "good.json", m1=8, n=14)
    assert run_layout("layout/qarray.py", good, gds).returncode == 0
    before = gds.read_bytes()
    bad = GARBLED_PARAMS
    proc = run_layout("layout/qarray.py", bad, gds)
    assert proc.returncode != 0
    assert f"{bad}: not valid JSON" in proc.stderr
    assert gds.read_bytes() == before


def test_missing_params_fail(tmp_path, run_layout):
    proc = run_layout("layout/qarray.py", tmp_path / "absent.json", tmp_path / "x.gds")
    assert proc.returncode != 0
    assert "absent.json: params file not found" in proc.stderr
    assert not (tmp_path / "x.gds").exists()


def unit_nets(layout, top, units):
    """Net of each unit's collector, read back from the GDS as the slot of the Via1 its strap lands on."""
    unit = qarray.read_unit(layout, layout.cell(units[0].cell_index), kit_layers())
    via = layout.find_layer(19, 0)
    centres = {(round(b.center().x, 3), round(b.center().y, 3))
               for b in (s.dbbox() for s in top.shapes(via).each())}
    nets = {}
    for inst in units:
        x, y = inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y
        col = round(x / unit.pitch_x_um)
        yc = round(y + sum(unit.c_strip) / 2, 3)
        hits = [net for net in qarray.NETS if (round(qarray.line_x(unit, col, net), 3), yc) in centres]
        assert len(hits) == 1, f"unit at ({x}, {y}): collector strap lands on {hits}"
        nets[(x, y)] = hits[0]
    return nets


@pytest.mark.parametrize("m1,n", [(8, 14), (6, 13)])
def test_drawn_centroids_coincide(tmp_path, run_layout, m1, n):
    # The drawn array, read back by where each collector strap lands, keeps the common centroid.
    params = write_params(tmp_path / "p.json", m1=m1, n=n)
    gds = tmp_path / "jia_qarray.gds"
    assert run_layout("layout/qarray.py", params, gds).returncode == 0
    layout, top = read(gds)
    nets = unit_nets(layout, top, npn_instances(layout, top))
    q1 = [xy for xy, net in nets.items() if net == "C1"]
    q2 = [xy for xy, net in nets.items() if net == "C2"]
    assert (len(q1), len(q2)) == (m1, n * m1)

    def centre(points):
        return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))

    assert centre(q1) == pytest.approx(centre(q2), abs=1e-6)

    # Check every drawn unit against the pattern, so that a unit drawn on another net shows
    unit = qarray.read_unit(layout, layout.cell(npn_instances(layout, top)[0].cell_index), kit_layers())
    grid = qarray_pattern(m1, n)
    collector = {"Q1": "C1", "Q2": "C2", "D": "VSS"}
    for (x, y), net in nets.items():
        kind = grid[round(y / unit.pitch_y_um)][round(x / unit.pitch_x_um)]
        assert net == collector[kind], f"unit at ({x}, {y}) is {kind} but its collector is on {net}"


def test_missing_kit_fails_naming_it(tmp_path, run_layout):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    params = write_params(tmp_path / "p.json", m1=8, n=14)
    proc = run_layout("layout/qarray.py", params, tmp_path / "x.gds", PDK_ROOT=str(nokit))
    assert proc.returncode != 0
    assert f"{nokit}/ihp-sg13g2: kit ihp-sg13g2 is not installed under PDK_ROOT" in proc.stderr
    assert not (tmp_path / "x.gds").exists()


def test_neighbouring_unit_rings_abut(tmp_path, run_layout):
    # The outer p+ rings of all units merge into one grid, and their areas add up, so neighbouring
    # rings neither leave a gap nor overlap.
    params = write_params(tmp_path / "p.json", m1=8, n=14)
    gds = tmp_path / "jia_qarray.gds"
    assert run_layout("layout/qarray.py", params, gds).returncode == 0
    layout, top = read(gds)
    units = npn_instances(layout, top)
    activ = db.Region(layout.cell(units[0].cell_index).shapes(layout.find_layer(1, 0)))
    ring = max(activ.each(), key=lambda poly: poly.area())
    rings = db.Region()
    for inst in units:
        rings.insert(ring.transformed(inst.trans))
    merged = rings.merged()
    print(f"{len(units)} unit rings: {merged.count()} merged polygon(s), merged area {merged.area()}, "
          f"sum of ring areas {len(units) * ring.area()} (dbu^2)")
    assert merged.count() == 1
    assert merged.area() == len(units) * ring.area()
    # Check that the pitches equal the ring's own width and height
    xs = sorted({inst.trans.disp.x for inst in units})
    ys = sorted({inst.trans.disp.y for inst in units})
    assert xs[1] - xs[0] == ring.bbox().width() and ys[1] - ys[0] == ring.bbox().height()


def test_unit_read_from_the_pcell_shapes():
    # Read the figures jia_qarray was drawn with back from a cell with the PCell's shapes
    layout, cell, layers = npn_unit()
    unit = qarray.read_unit(layout, cell, layers)
    assert (unit.pitch_x_um, unit.pitch_y_um) == pytest.approx((6.3, 6.71), abs=1e-9)
    assert unit.c_strip == pytest.approx((1.01, 1.31), abs=1e-9)
    assert unit.b_strip == pytest.approx((-1.32, -1.02), abs=1e-9)
    assert unit.e_strip == pytest.approx((-0.15, 0.15), abs=1e-9)
    assert unit.e_x0_um == pytest.approx(0.0, abs=1e-9)
    assert unit.pad.right == pytest.approx(0.925, abs=1e-9)
    assert qarray.line_x(unit, 1, "VSS") == pytest.approx(6.3 + 1.2 + 0.15, abs=1e-9)


def test_unit_follows_a_changed_pcell():
    # Widen the ring and raise the collector strip by 0.1 um, as a kit update might draw them
    ring = ("Activ.drawing", (-3.25, -3.13, 3.35, 3.68))
    layout, cell, layers = npn_unit(ring=ring, **shifted("collector", dy_um=0.1))
    unit = qarray.read_unit(layout, cell, layers)
    assert (unit.pitch_x_um, unit.pitch_y_um) == pytest.approx((6.6, 6.81), abs=1e-9)
    assert unit.activ.left == pytest.approx(-3.25, abs=1e-9)
    assert unit.c_strip == pytest.approx((1.11, 1.41), abs=1e-9)


@pytest.mark.parametrize("omit,message", [
    ("ring", "does not enclose the terminals, so it holds no outer p+ ring"),
    (("ring", "collector_activ"), "no Activ shape, so no outer p+ ring to set the unit pitch"),
    ("pad", "expected one Metal2 pad over the emitter, found 0"),
    ("collector", "expected one collector Metal1 above the emitter's Metal2 pad, found 0"),
    ("base", "expected one base Metal1 below the emitter's Metal2 pad, found 0"),
    ("emitter", "no emitter Metal1 under the Metal2 pad"),
    ("window", "no emitter window (EmWind) inside the emitter Metal1"),
])
def test_missing_pcell_shape_fails_naming_it(omit, message):
    layout, cell, layers = npn_unit(omit=omit if isinstance(omit, tuple) else (omit,))
    with pytest.raises(LayoutError) as err:
        qarray.read_unit(layout, cell, layers)
    assert str(err.value).startswith("npn13G2 PCell: ") and message in str(err.value)


def test_ring_without_its_activ_island_still_sets_the_pitch():
    layout, cell, layers = npn_unit(omit=("collector_activ",))
    assert qarray.read_unit(layout, cell, layers).pitch_x_um == pytest.approx(6.3, abs=1e-9)


def test_second_collector_strip_fails():
    layer, (x1, y1, x2, y2) = SHAPES_UM["collector"]
    layout, cell, layers = npn_unit(extra=(layer, (x1, y1 + 1.0, x2, y2 + 1.0)))
    with pytest.raises(LayoutError, match="expected one collector Metal1 above the emitter's Metal2 pad, found 2"):
        qarray.read_unit(layout, cell, layers)


def test_metal1_across_the_pad_edge_fails():
    layout, cell, layers = npn_unit(**shifted("emitter", dy_um=0.1))
    with pytest.raises(LayoutError, match="overlaps the edge of the emitter's Metal2 pad"):
        qarray.read_unit(layout, cell, layers)


@pytest.mark.parametrize("half_um,passes", [(0.15, True), (0.145, False)])
def test_emitter_metal1_just_long_enough_for_the_strap(half_um, passes):
    emitter = ("Metal1.drawing", (-0.35, -half_um, 0.35, half_um))
    window = ("EmWind.drawing", (-0.035, -0.1, 0.035, 0.1))
    layout, cell, layers = npn_unit(emitter=emitter, window=window)
    if passes:
        assert qarray.read_unit(layout, cell, layers).e_strip == pytest.approx((-0.15, 0.15), abs=1e-9)
    else:
        with pytest.raises(LayoutError, match="is too short for a 0.3 um strap"):
            qarray.read_unit(layout, cell, layers)


@pytest.mark.parametrize("right_um,passes", [(0.505, True), (0.5, False)])
def test_base_metal1_must_reach_the_strap_start(right_um, passes):
    base = ("Metal1.drawing", (-0.975, -1.26, right_um, -1.02))
    layout, cell, layers = npn_unit(base=base)
    if passes:
        assert qarray.read_unit(layout, cell, layers).b_strip == pytest.approx((-1.32, -1.02), abs=1e-9)
    else:
        with pytest.raises(LayoutError, match="the base Metal1 .* does not reach x = 0.5 um"):
            qarray.read_unit(layout, cell, layers)


@pytest.mark.parametrize("ring_right_um,passes", [(3.35, True), (3.15, True), (3.145, False)])
def test_lines_fit_between_two_columns(ring_right_um, passes):
    # The seventh line ends at x = 5.1 um and must stay 0.275 um clear of the next column's pad, whose
    # left edge lies 0.925 um left of that column's origin. The ring's right edge sets the column pitch,
    # so the limit is at 3.15 um, where the PCell draws it today.
    ring = ("Activ.drawing", (-3.15, -3.13, ring_right_um, 3.58))
    layout, cell, layers = npn_unit(ring=ring)
    if passes:
        assert qarray.read_unit(layout, cell, layers).pitch_x_um == pytest.approx(3.15 + ring_right_um, abs=1e-9)
    else:
        with pytest.raises(LayoutError, match="run into the next column's emitter pad"):
            qarray.read_unit(layout, cell, layers)


@pytest.mark.parametrize("ring_um,passes", [(0.3, True), (0.295, False)])
def test_ring_must_hold_a_contact_row(ring_um, passes):
    # A contact (0.16 um) with 0.07 um of Activ on each side needs a ring 0.3 um wide
    layout, cell, layers = npn_unit(ring_width=ring_um)
    if passes:
        assert qarray.read_unit(layout, cell, layers).ring_w_um == pytest.approx(ring_um, abs=1e-9)
    else:
        with pytest.raises(LayoutError, match="too narrow for a row of contacts"):
            qarray.read_unit(layout, cell, layers)


# ---- the drawn (8, 14) array: lines, Q1's emitter return, the contacted p+ grid ----
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds, _ = drawn_qarray(tmp_path_factory.mktemp("qarray"))
    layout, top = read(gds)
    unit = qarray.read_unit(layout, layout.cell(npn_instances(layout, top)[0].cell_index), kit_layers())
    return layout, top, unit


def shapes_um(layout, top, name):
    index = layout.find_layer(*kit_layers()[name])
    return [s.dbbox() for s in top.shapes(index).each()]


def test_lines_end_at_their_highest_via(drawn):
    # Every Metal2 line stops 0.15 um above its highest Via1, and a C1 line in a column reaches no higher
    # than that column's highest Q1 unit.
    layout, top, unit = drawn
    grid = qarray_pattern(8, 14)
    vias = shapes_um(layout, top, "Via1.drawing")
    lines = [b for b in shapes_um(layout, top, "Metal2.drawing") if b.width() == pytest.approx(0.3) and b.height() > 2]
    assert lines, "no Metal2 line found"
    for line in lines:
        on = [v.center().y for v in vias if line.left < v.center().x < line.right and line.bottom < v.center().y < line.top]
        assert on, f"Metal2 line {line} carries no Via1"
        assert line.top == pytest.approx(max(on) + 0.15, abs=1e-6), f"Metal2 line {line} runs past its highest via"
    c1_lines = {round(qarray.line_x(unit, c, "C1"), 3): c for c in range(len(grid[0]))}
    found = 0
    for line in lines:
        col = c1_lines.get(round(line.center().x, 3))
        if col is None:
            continue
        found += 1
        q1_rows = [r for r, row in enumerate(grid) if row[col] == "Q1"]
        assert q1_rows, f"a C1 line in column {col}, which holds no Q1 unit"
        highest = max(q1_rows) * unit.pitch_y_um + sum(unit.c_strip) / 2
        assert line.top == pytest.approx(highest + 0.15, abs=1e-6)
    assert found == len({c for row in grid for c, cell in enumerate(row) if cell == "Q1"})


def net_at(layout, top, point_um, layer="Metal1", cut=None):
    """Name of the net at a point on Metal1 or Metal2, labels included; cut removes a box of Metal1."""
    names = kit_layers()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    stack = ["Metal1", "Via1", "Metal2"]
    indexes = {name: layout.find_layer(*names[f"{name}.drawing"]) for name in stack}
    if cut is not None:
        # Draw the cut Metal1 on a scratch layer of its own and extract that instead
        scratch = layout.insert_layer(db.LayerInfo())
        clipped = db.Region(top.begin_shapes_rec(indexes["Metal1"]))
        top.shapes(scratch).insert(clipped - db.Region(cut.to_itype(layout.dbu)))
        indexes["Metal1"] = scratch
    handles = {name: l2n.make_layer(indexes[name], name) for name in stack}
    for name in stack:
        l2n.connect(handles[name])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(handles[lower], handles[upper])
    for metal, key in (("Metal1", (8, 25)), ("Metal2", (10, 25))):
        text = l2n.make_text_layer(layout.layer(*key), f"{metal}_text")
        l2n.connect(handles[metal], text)
    l2n.extract_netlist()
    net = l2n.probe_net(handles[layer], db.DPoint(*point_um))
    if cut is not None:
        layout.delete_layer(scratch)
    return None if net is None else (net.expanded_name(), net.cluster_id)


def test_q1_emitters_join_vss_only_at_the_pin(drawn):
    layout, top, unit = drawn
    grid = qarray_pattern(8, 14)
    r, c = next((r, c) for r, row in enumerate(grid) for c, cell in enumerate(row) if cell == "Q1")
    strap = (c * unit.pitch_x_um + unit.e_x0_um + 0.2, r * unit.pitch_y_um + sum(unit.e_strip) / 2)
    ring_point = (top.dbbox().left + 0.3, top.dbbox().bottom + 0.3)
    assert net_at(layout, top, strap)[0] == "VSS"
    assert net_at(layout, top, ring_point)[0] == "VSS"
    # Cut the bridge under the pin: Q1's emitters then lose VSS, and the ring keeps it
    x1 = unit.activ.left
    bridge = db.DBox(x1, qarray.bus_y(unit, "E1") + qarray.bus_w("E1") / 2 + 0.01, x1 + qarray.bus_w("E1"),
                     qarray.bus_y(unit, "VSS") - qarray.bus_w("VSS") / 2 - 0.01)
    emitters = net_at(layout, top, strap, cut=bridge)
    ring = net_at(layout, top, ring_point, cut=bridge)
    print(f"with the bridge cut: Q1 emitter strap on {emitters}, guard ring on {ring}")
    assert ring[0] == "VSS" and emitters[0] != "VSS" and emitters[1] != ring[1]


def test_every_grid_band_is_contacted_and_railed_to_the_ring(drawn):
    layout, top, unit = drawn
    rows, cols = len(qarray_pattern(8, 14)), len(qarray_pattern(8, 14)[0])
    conts = shapes_um(layout, top, "Cont.drawing")
    metal1 = db.Region(top.begin_shapes_rec(layout.find_layer(*kit_layers()["Metal1.drawing"]))).merged()
    ring_point = (top.dbbox().left + 0.3, top.dbbox().bottom + 0.3)
    ring_net = net_at(layout, top, ring_point)
    bands = [unit.activ.bottom + unit.ring_w_um / 2]
    bands += [r * unit.pitch_y_um + unit.activ.bottom for r in range(1, rows)]
    bands += [(rows - 1) * unit.pitch_y_um + unit.activ.top - unit.ring_w_um / 2]
    grid_right = (cols - 1) * unit.pitch_x_um + unit.activ.right
    for y in bands:
        row = [b for b in conts if abs(b.center().y - y) < 1e-6]
        gaps = sorted(b.center().x for b in row)
        assert row and gaps[0] - unit.activ.left < 0.5 and grid_right - gaps[-1] < 0.5, f"band at y = {y}"
        assert max(b - a for a, b in zip(gaps, gaps[1:])) < 0.4
        assert all((db.Region(b.to_itype(layout.dbu)) - metal1).is_empty() for b in row), f"band at y = {y}"
        assert net_at(layout, top, (unit.activ.left + 1.0, y)) == ring_net, f"rail at y = {y} is not on the ring"


def test_emitter_returns_have_via_columns(drawn):
    # Two cuts where each emitter strap meets its E1 or VREF line, five where those lines land on their
    # 2 um buses (5 cuts at a 0.41 um pitch span 1.83 um), one elsewhere
    layout, top, unit = drawn
    grid = qarray_pattern(8, 14)
    vias = [v.center() for v in shapes_um(layout, top, "Via1.drawing")]

    def cuts(x_um, y_um, reach_um):
        return sum(1 for v in vias if abs(v.x - x_um) < 1e-6 and abs(v.y - y_um) <= reach_um)

    for r, row in enumerate(grid):
        for c, kind in enumerate(row):
            net = {"Q1": "E1", "Q2": "VREF"}.get(kind)
            y_e = r * unit.pitch_y_um + sum(unit.e_strip) / 2
            y_c = r * unit.pitch_y_um + sum(unit.c_strip) / 2
            if net:
                assert cuts(qarray.line_x(unit, c, net), y_e, 0.3) == 2, f"{kind} at row {r} column {c}"
                assert cuts(qarray.line_x(unit, c, "C1" if kind == "Q1" else "C2"), y_c, 0.3) == 1
    for net, count in (("E1", 5), ("VREF", 5), ("VSS", 1), ("C1", 1), ("B2", 1)):
        columns = {c for row in grid for c, kind in enumerate(row) if net in qarray.TERMINALS[kind]}
        for c in columns:
            assert cuts(qarray.line_x(unit, c, net), qarray.bus_y(unit, net), qarray.bus_w(net) / 2) == count, (net, c)
