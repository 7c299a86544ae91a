"""layout/qarray.py draws the pattern it is given: unit counts, ports, size, and bad input."""
import klayout.db as db
import pytest

from conftest import write_params
from jiasize.arrays import qarray_pattern

PORTS = {"C1", "B1", "C2", "B2", "VREF", "VSS"}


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
    # One Nx = 1 unit per instance, never an array reference standing for several.
    assert all(inst.size() == 1 for inst in units)
    labels = {layout.get_info(li).to_s(): set() for li in layout.layer_indexes()}
    for li in layout.layer_indexes():
        for shape in top.shapes(li).each():
            if shape.is_text():
                labels[layout.get_info(li).to_s()].add(shape.text.string)
    assert labels.get("8/25") == PORTS
    # Unit pitches as drawn: columns 6.3 um, rows 6.71 um apart.
    xs = sorted({inst.trans.disp.x for inst in units})
    ys = sorted({inst.trans.disp.y for inst in units})
    assert len(xs) == len(grid[0]) and len(ys) == len(grid)
    assert xs[1] - xs[0] == 6300 and ys[1] - ys[0] == 6710


def test_garbled_params_fail_and_keep_the_old_gds(tmp_path, run_layout):
    gds = tmp_path / "jia_qarray.gds"
    good = write_params(tmp_path / "good.json", m1=8, n=14)
    assert run_layout("layout/qarray.py", good, gds).returncode == 0
    before = gds.read_bytes()
    bad = tmp_path / "bad.json"
    bad.write_text("{m1: 8")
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
    """Net of each unit's collector, read back from the GDS: the slot of the Via1 its strap lands on."""
    import layout.qarray as qa  # noqa: F401  (imports klayout.db too, as the script does)
    via = layout.find_layer(19, 0)
    centres = {(round(b.center().x, 3), round(b.center().y, 3))
               for b in (s.dbbox() for s in top.shapes(via).each())}
    nets = {}
    for inst in units:
        x, y = inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y
        col = round(x / qa.PITCH_X_UM)
        yc = round(y + sum(qa.C_STRIP_UM) / 2, 3)
        hits = [net for net in qa.NETS if (round(qa.line_x(col, net), 3), yc) in centres]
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
    # A set moved by one pitch would be seen: the bound is far below a pitch.
    moved = [(x + 6.3, y) for x, y in q1[:1]] + q1[1:]
    assert centre(moved) != pytest.approx(centre(q2), abs=1e-6)


def test_missing_kit_fails_naming_it(tmp_path, run_layout):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    params = write_params(tmp_path / "p.json", m1=8, n=14)
    proc = run_layout("layout/qarray.py", params, tmp_path / "x.gds", PDK_ROOT=str(nokit))
    assert proc.returncode != 0
    assert f"{nokit}/ihp-sg13g2: kit ihp-sg13g2 is not installed under PDK_ROOT" in proc.stderr
    assert not (tmp_path / "x.gds").exists()
