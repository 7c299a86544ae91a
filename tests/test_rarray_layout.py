"""rarray layout tests"""
import klayout.db as db
import pytest

from conftest import write_params
from jiasize.netlist.direct import rarray_grid

PORTS = {"V1", "B1", "C1", "C2", "B2", "VREF", "VSS"}
SMALL = dict(r1_units=26, r2_units=5, r4_units=4, r3_units=8, rarray_row_units=12, rppd_unit_l_um=20.4)


@pytest.mark.parametrize("over", [{}, SMALL])
def test_draws_every_bar_and_port(tmp_path, run_layout, over):
    params = write_params(tmp_path / "p.json", **over)
    gds = tmp_path / "jia_rarray.gds"
    proc = run_layout("layout/rarray.py", params, gds)
    assert proc.returncode == 0, proc.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "jia_rarray"
    bars = [inst for inst in top.each_inst() if layout.cell(inst.cell_index).name.startswith("rppd")]
    from jiasize.params import load_params
    grid = rarray_grid(load_params(params))
    assert len(bars) == sum(len(row) for row in grid)
    assert {round(inst.dcplx_trans.disp.x, 3) for inst in bars} == {round(c * 1.9, 3) for c in range(len(grid[0]))}
    labels = set()
    for shape in top.shapes(layout.layer(10, 25)).each():
        labels.add(shape.text.string)
    assert labels == PORTS


def test_bad_params_fail_and_keep_the_old_gds(tmp_path, run_layout):
    gds = tmp_path / "jia_rarray.gds"
    assert run_layout("layout/rarray.py", write_params(tmp_path / "good.json"), gds).returncode == 0
    before = gds.read_bytes()
    proc = run_layout("layout/rarray.py", write_params(tmp_path / "bad.json", rppd_unit_l_um=9.305), gds)
    assert proc.returncode != 0
    assert "'rppd_unit_l_um' must be on the 0.01 um grid" in proc.stderr
    assert gds.read_bytes() == before
