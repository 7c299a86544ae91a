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
