"""rarray layout tests"""
from fractions import Fraction

import klayout.db as db
import pytest

from conftest import write_params
from jiasize.netlist.direct import RARRAY_RATIOS, rarray_grid
from jiasize.params import load_params
from layout import rarray
from layout.common import LayoutError
from layout.rarray_check import count_cuts, unit_counts

PORTS = {"V1", "B1", "C1", "C2", "B2", "VREF", "VSS"}
SMALL = dict(r1_units=26, r2_units=5, r4_units=4, r3_units=8, rarray_row_units=12, rppd_unit_l_um=20.4)
# R2 far longer than R1, the opposite of the committed sizes
LONG_R2 = dict(r1_units=12, r2_units=70, r3_units=40, r4_units=8)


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


@pytest.mark.parametrize("over", [{}, SMALL, LONG_R2], ids=["committed", "small", "long_r2"])
def test_matched_resistors_carry_the_same_via1_a_bar(tmp_path, run_layout, over):
    params = write_params(tmp_path / "p.json", **over)
    gds = tmp_path / "jia_rarray.gds"
    proc = run_layout("layout/rarray.py", params, gds)
    assert proc.returncode == 0, proc.stderr
    units = unit_counts(load_params(params))
    cuts = count_cuts(gds, units)
    print(" ".join(f"{name.lower()}_via1_per_bar = {c.via1 / c.bars:.4f}" for name, c in cuts.items()))
    for a, b in RARRAY_RATIOS:
        # Rounding leaves at most 1/12 of a cut on the whole path
        bound = 1 / 12 / min(units[a], units[b])
        assert abs(cuts[a].via1 / units[a] - cuts[b].via1 / units[b]) <= bound, (a, b)
        assert cuts[a].cont / units[a] == pytest.approx(cuts[b].cont / units[b], rel=1e-9)


def joints(name, stubs, risers):
    return [[name, 0.0, 0.0, "stub", 6] for _ in range(stubs)] + [[name, 0.0, 0.0, "riser", 6] for _ in range(risers)]


@pytest.mark.parametrize("short_name,long_name", [("A", "B"), ("B", "A")])
def test_balance_trims_the_resistor_with_less_via1_a_bar_in_either_order(short_name, long_name):
    # The short one: 2 bars, 4 stub joints and 4 riser joints, 8/6 cuts or 2/3 a bar. The long one:
    # 10 bars, 20 stub joints and 4 riser joints, 4 cuts or 0.4 a bar, so 8/3 short of 20/3. All 20 stub
    # joints drop to four cuts (+20/12) and 12 of them on to three (+12/12).
    drawn = joints(short_name, 4, 4) + joints(long_name, 20, 4)
    rarray.balance(drawn, {short_name: 2, long_name: 10}, ratios=((short_name, long_name),))
    per_bar = {name: rarray.via_series(drawn, name) / n for name, n in ((short_name, 2), (long_name, 10))}
    print(f"Via1 a bar after balance: {per_bar}")
    assert per_bar[short_name] == per_bar[long_name] == Fraction(2, 3)
    assert all(joint[4] == 6 for joint in drawn if joint[0] == short_name)
    trimmed = sorted(joint[4] for joint in drawn if joint[0] == long_name and joint[3] == "stub")
    assert trimmed == [3] * 12 + [4] * 8
    assert all(joint[4] == 6 for joint in drawn if joint[3] == "riser")


def test_balance_keeps_two_cuts_and_fails_when_that_is_not_enough():
    # 1 bar with 2 stub and 8 riser joints has 10/6 cuts a bar. The long one reaches 10 + 4/6 cuts on 10
    # bars at two cuts a joint, 1.07 a bar: it cannot be matched.
    drawn = joints("A", 2, 8) + joints("B", 20, 4)
    with pytest.raises(LayoutError, match="jia_rarray: B is .* cuts short of the Via1 a bar of its matched group"):
        rarray.balance(drawn, {"A": 1, "B": 10}, ratios=(("A", "B"),))


def test_matched_groups_join_ratios_that_share_a_resistor():
    groups = rarray.matched_groups(RARRAY_RATIOS)
    assert sorted(sorted(group) for group in groups) == [["R1", "R2"], ["R3A", "R3B", "R3C"]]
