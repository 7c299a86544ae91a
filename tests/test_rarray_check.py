"""rarray_check tests"""
import re
from dataclasses import replace
from pathlib import Path

import pytest

from cases.rarray import cut_layouts
from conftest import device_line, replace_instance, run_klayout, write_params
from jiasize.characterise import rppd_hand_ohm
from jiasize.netlist import spice_number
from jiasize.spice import SpiceError
from layout.rarray_check import (CORNER_TAG, HAND_TOL, RATIO_TOL, RATIOS, VALUE_TOL, CheckError, InputError,
                                 compare, count_cuts, main, measure, read_cut_ohm, read_netlist)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rarray"
SCHEMATIC = ROOT / "cells" / "jia_rarray.spice"
R2_ONLY = {"R2": ("V1", "B1")}

# Pin the kit's cut resistances (ohm a cut) at Magic's typical and high-end blocks
CUT_OHM = {"typical": {"via1": 9.0, "pc": 15.0}, "high": {"via1": 20.0, "pc": 20.0}}

SCH = {"R1": 140000.0, "R2": 27020.0, "R4": 23000.0, "R3A": 40000.0, "R3B": 40000.0, "R3C": 40000.0}


def rows_by_item(rows):
    return {row[0]: row for row in rows}


@pytest.mark.parametrize("dev,ok", [(0.0049, True), (0.0051, False), (-0.0049, True), (-0.0051, False)])
def test_value_bound(dev, ok):
    # R1 and R2 moved together keep their ratio: only the value bound decides.
    ext = {**SCH, "R1": SCH["R1"] * (1 + dev), "R2": SCH["R2"] * (1 + dev)}
    rows, _ = compare(SCH, ext)
    assert rows_by_item(rows)["R1 ohm"][5] is ok
    assert rows_by_item(rows)["R2/R1"][5] is True


@pytest.mark.parametrize("dev,ok", [(0.0019, True), (0.0021, False), (-0.0019, True), (-0.0021, False)])
def test_ratio_bound(dev, ok):
    ext = {**SCH, "R3A": SCH["R3A"] * (1 + dev)}
    rows, _ = compare(SCH, ext)
    assert rows_by_item(rows)["R3A/R3B"][5] is ok
    assert rows_by_item(rows)["R3A ohm"][5] is True


@pytest.mark.parametrize("r4_dev,r1_dev,worst", [(0.001, 0.0031, "R1 ohm"), (0.0031, 0.001, "R4 ohm")])
def test_worst_is_the_largest_share_of_its_limit_in_either_order(r4_dev, r1_dev, worst):
    # R4 and R1 off by unequal amounts, either way round (R2 follows R1, so that R2/R1 barely moves):
    # the worst is the one further off.
    ext = {**SCH, "R4": SCH["R4"] * (1 + r4_dev), "R1": SCH["R1"] * (1 + r1_dev),
           "R2": SCH["R2"] * (1 + r1_dev - 0.0001)}
    _, found = compare(SCH, ext)
    assert found[0] == worst


@pytest.mark.parametrize("r1_dev,r3a_dev,worst", [(0.003, 0.0019, "R3A/R3B"), (0.0049, 0.0009, "R1 ohm")])
def test_worst_is_judged_by_share_not_by_deviation(r1_dev, r3a_dev, worst):
    # R1 and R2 at +0.3 % use 60 % of the value limit, R3A at +0.19 % 95 % of the ratio limit: the
    # ratio row is the worst though R1 is further off. At +0.49 % (98 %) against +0.09 % (45 %) R1 is.
    ext = {**SCH, "R1": SCH["R1"] * (1 + r1_dev), "R2": SCH["R2"] * (1 + r1_dev - 0.0001),
           "R3A": SCH["R3A"] * (1 + r3a_dev)}
    rows, found = compare(SCH, ext)
    assert found[0] == worst
    assert all(row[5] for row in rows)


def test_every_ratio_has_a_row():
    assert RATIOS == (("R2", "R1"), ("R3A", "R3B"), ("R3C", "R3B"))
    rows, _ = compare(SCH, SCH)
    assert [row[0] for row in rows if "/" in row[0]] == ["R2/R1", "R3A/R3B", "R3C/R3B"]


def test_zero_schematic_value_fails():
    with pytest.raises(CheckError, match="R1: schematic value 0.0"):
        compare({**SCH, "R1": 0.0}, SCH)


def test_missing_empty_and_garbled_netlists(tmp_path):
    with pytest.raises(CheckError, match="absent.spice: netlist not found"):
        read_netlist(tmp_path / "absent.spice")
    with pytest.raises(CheckError, match="empty.spice: netlist is empty"):
        read_netlist(CASES / "empty.spice")
    with pytest.raises(CheckError, match="no_subckt.spice: no .subckt jia_rarray"):
        read_netlist(CASES / "no_subckt.spice")
    with pytest.raises(CheckError, match="ports are B1 V1"):
        read_netlist(CASES / "swapped_ports.spice")


def test_netlist_that_ngspice_refuses_fails(tmp_path):
    with pytest.raises(SpiceError, match="bad/deck.sp: ngspice exited with 1"):
        measure({"bad": CASES / "unknown_model.spice"}, tmp_path / "runs")


def test_hand_value_by_arithmetic():
    # Rsh L / (W + 6 nm) + 2 rzspec / W at res_typ: 260 x 9.3 / 1.006 + 2 x 35 = 2473.6 ohm.
    assert rppd_hand_ohm("res_typ", 1.0, 9.3) == pytest.approx(260 * 9.3 / 1.006 + 70, rel=1e-9)
    assert rppd_hand_ohm("res_wcs", 1.0, 9.3) == pytest.approx(286 * 9.3 / 1.006 + 70, rel=1e-9)


def test_schematic_unit_against_hand_value(tmp_path):
    # A second look at the figure the check measures: the committed schematic's R1, per bar, by
    # ngspice, within 2 % of the hand value (a factor of 2 or a missing head would be far outside).
    from jiasize.params import load_params
    from layout.rarray_check import HAND_TOL, unit_counts
    params = load_params()
    ohm = measure({"schematic": "cells/jia_rarray.spice"}, tmp_path / "runs")["schematic"]
    unit = ohm["R1"] / unit_counts(params)["R1"]
    hand = rppd_hand_ohm("res_typ", params["rppd_unit_w_um"], params["rppd_unit_l_um"])
    assert abs(unit / hand - 1) <= HAND_TOL
    # Each resistor of the schematic is its count of bars: the strings are in series, none shorted.
    for name, n in unit_counts(params).items():
        assert ohm[name] == pytest.approx(n * unit, rel=1e-3)


def test_limits_are_pinned():
    assert (VALUE_TOL, RATIO_TOL, HAND_TOL) == (0.005, 0.002, 0.02)


# The command, on the committed schematic and on copies of it with one bar changed

def one_bar_longer(tmp_path, instance, length_um):
    """A copy of the committed schematic with one bar's length changed."""
    def longer(device):
        assert spice_number(device.params["l"]) == pytest.approx(9.3e-6, rel=1e-12, abs=0)
        return device_line(replace(device, params={**device.params, "l": f"{length_um:g}u"}))

    path = tmp_path / f"{instance}_{length_um:g}um.spice"
    path.write_text(replace_instance(SCHEMATIC.read_text(), instance, longer))
    return path


@pytest.fixture(scope="module")
def drawn_gds(tmp_path_factory):
    """jia_rarray drawn from the committed params."""
    folder = tmp_path_factory.mktemp("rarray")
    gds = folder / "jia_rarray.gds"
    proc = run_klayout("layout/rarray.py", ROOT / "data" / "bandgap.params.json", gds)
    assert proc.returncode == 0, proc.stderr
    return gds


def run_main(tmp_path, extracted, gds, params=None, tech=None):
    argv = ["--extracted", str(extracted), "--schematic", str(SCHEMATIC), "--gds", str(gds),
            "--run-dir", str(tmp_path / "runs")]
    return main(argv + (["--params", str(params)] if params else []) + (["--tech", str(tech)] if tech else []))


def test_command_passes_on_the_schematic_against_itself(tmp_path, drawn_gds, capsys):
    assert run_main(tmp_path, SCHEMATIC, drawn_gds) == 0
    out = capsys.readouterr().out
    assert "rarray_check: PASS; worst" in out and "FAIL" not in out


def test_command_fails_on_one_r1_bar_at_15_um(tmp_path, drawn_gds, capsys):
    # One of R1's 57 bars at 15 um instead of 9.3 um adds about 0.6 of a bar, +1.1 % on R1
    assert run_main(tmp_path, one_bar_longer(tmp_path, "XR1_0", 15), drawn_gds) == 1
    captured = capsys.readouterr()
    assert f"rarray_check: FAIL R1 ohm, R2/R1, R2/R1 {CORNER_TAG};" in captured.err
    assert "PASS" not in captured.out


def test_command_passes_one_r3c_bar_at_9_7_um(tmp_path, drawn_gds, capsys):
    # One of R3C's 21 bars at 9.7 um moves R3C by about +0.19 %: just inside the ratio's limit
    assert run_main(tmp_path, one_bar_longer(tmp_path, "XR3C_0", 9.7), drawn_gds) == 0
    captured = capsys.readouterr()
    print(captured.out)
    assert "rarray_check: PASS" in captured.out


def test_command_fails_on_one_r3c_bar_at_9_8_um(tmp_path, drawn_gds, capsys):
    # At 9.8 um the same bar moves R3C by about +0.24 %: inside the value limit, past the ratio's
    assert run_main(tmp_path, one_bar_longer(tmp_path, "XR3C_0", 9.8), drawn_gds) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert f"rarray_check: FAIL R3C/R3B, R3C/R3B {CORNER_TAG};" in captured.err


def test_command_fails_on_a_unit_bar_off_its_hand_value(tmp_path, drawn_gds, capsys):
    # Params that claim a 9.6 um bar put the hand value 3 % above the schematic's 9.3 um bars
    params = write_params(tmp_path / "p.json", rppd_unit_l_um=9.6)
    assert run_main(tmp_path, SCHEMATIC, drawn_gds, params) == 1
    captured = capsys.readouterr()
    assert "rarray_check: FAIL unit bar against the hand value;" in captured.err


def test_command_fails_on_a_missing_netlist(tmp_path, drawn_gds, capsys):
    assert run_main(tmp_path, tmp_path / "absent.spice", drawn_gds) == 2
    assert "absent.spice: netlist not found" in capsys.readouterr().err


# The via corner

NO_CORNER = {name: 0.0 for name in SCH}


@pytest.mark.parametrize("dev,ok", [(0.0019, True), (0.0021, False)])
def test_ratio_bound_at_the_via_corner(dev, ok):
    # Typical R2/R1 exact, the corner term alone moves it: R2 up by dev, then R1 up by dev (R2/R1 down)
    for name, sign in (("R2", 1), ("R1", -1)):
        rows, _ = compare(SCH, SCH, {**NO_CORNER, name: SCH[name] * dev})
        row = rows_by_item(rows)[f"R2/R1 {CORNER_TAG}"]
        print(f"corner on {name}: R2/R1 {CORNER_TAG} {row[3] * 100:+.4f}%")
        assert row[3] == pytest.approx(sign * dev, rel=0.01)
        assert row[5] is ok
        assert rows_by_item(rows)["R2/R1"][5] is True


def test_typical_ratio_inside_and_corner_just_past():
    # R2/R1 at +0.15 % typical; 0.06 % more on R2 at the corner puts it at +0.21 %
    ext = {**SCH, "R2": SCH["R2"] * 1.0015}
    rows, worst = compare(SCH, ext, {**NO_CORNER, "R2": SCH["R2"] * 0.0006})
    assert rows_by_item(rows)["R2/R1"][5] is True
    assert rows_by_item(rows)[f"R2/R1 {CORNER_TAG}"][5] is False
    assert worst[0] == f"R2/R1 {CORNER_TAG}"


@pytest.mark.parametrize("corner_on,worst", [("R2", f"R2/R1 {CORNER_TAG}"), ("R1", "R2/R1")])
def test_worst_of_typical_and_corner_in_either_order(corner_on, worst):
    # R2/R1 at +0.15 % typical. A corner term on R2 raises it to +0.18 %, one on R1 lowers it to +0.12 %.
    ext = {**SCH, "R2": SCH["R2"] * 1.0015}
    rows, found = compare(SCH, ext, {**NO_CORNER, corner_on: SCH[corner_on] * 0.0003})
    assert found[0] == worst
    assert all(row[5] for row in rows)


def test_every_ratio_has_a_corner_row():
    rows, _ = compare(SCH, SCH, NO_CORNER)
    assert [row[0] for row in rows if CORNER_TAG in row[0]] == [f"{a}/{b} {CORNER_TAG}" for a, b in RATIOS]


def test_cut_resistances_are_read_from_magics_tech_file():
    cut_ohm = read_cut_ohm()
    print(f"cut resistances: {cut_ohm}")
    assert cut_ohm == CUT_OHM


@pytest.mark.parametrize("case,says", [("no_high_pc.tech", r"no pc resistance .*\(hrhc\),\(hrlc\)"),
                                       ("high_below_typical.tech", r"the high-end via1 \(5 ohm\) is below")])
def test_a_garbled_tech_file_fails_naming_it(case, says):
    path = CASES / case
    with pytest.raises(InputError, match=re.escape(str(path)) + ": " + says):
        read_cut_ohm(path)


def test_corner_term_against_a_hand_count(tmp_path):
    gds = cut_layouts.two_bars(tmp_path / "two_bars.gds")
    cuts = count_cuts(gds, {"R2": 2}, ends=R2_ONLY)["R2"]
    hand_ohm = 11 * cut_layouts.HAND_VIA1 + 5 * cut_layouts.HAND_CONT
    print(f"two bars: {cuts}, corner {cuts.corner_ohm(CUT_OHM):.3f} ohm against {hand_ohm:.3f} ohm by hand")
    assert cuts.bars == 2
    assert cuts.via1 == pytest.approx(cut_layouts.HAND_VIA1, rel=1e-9)
    assert cuts.cont == pytest.approx(cut_layouts.HAND_CONT, rel=1e-9)
    assert cuts.corner_ohm(CUT_OHM) == pytest.approx(hand_ohm, rel=1e-9)


@pytest.mark.parametrize("draw,units,says", [
    (dict(link_b=False), 2, "no drawn path from V1 to B1 for R2"),
    (dict(v1_label=False), 2, "no Metal2 label V1 for R2"),
    (dict(stray_via=True), 2, "the Via1 at .* has no Metal2 over it"),
    (dict(vias=False), 2, "no Via1.drawing layer 19/0"),
    ({}, 3, "R2's path from V1 to B1 crosses 2 bars, not the 3 of the params"),
])
def test_a_path_that_cannot_be_counted_fails_naming_the_file(tmp_path, draw, units, says):
    gds = cut_layouts.two_bars(tmp_path / "case.gds", **draw)
    with pytest.raises(InputError, match=re.escape(str(gds)) + ": " + says):
        count_cuts(gds, {"R2": units}, ends=R2_ONLY)


def test_missing_and_garbled_gds_fail_naming_the_file(tmp_path):
    with pytest.raises(InputError, match=re.escape(str(tmp_path / "absent.gds")) + ": GDS not found"):
        count_cuts(tmp_path / "absent.gds", {"R2": 2}, ends=R2_ONLY)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream of records" * 4)
    with pytest.raises(InputError, match=re.escape(str(garbled)) + ": cannot read the GDS"):
        count_cuts(garbled, {"R2": 2}, ends=R2_ONLY)


def test_command_prints_the_corner_and_fails_on_a_missing_gds(tmp_path, drawn_gds, capsys):
    assert run_main(tmp_path, SCHEMATIC, drawn_gds) == 0
    out = capsys.readouterr().out
    assert "r2_corner_ohm = " in out and "r1_via1_per_bar = " in out and f"R2/R1 {CORNER_TAG}" in out
    assert run_main(tmp_path, SCHEMATIC, tmp_path / "absent.gds") == 2
    assert "absent.gds: GDS not found" in capsys.readouterr().err


def test_command_fails_on_a_garbled_tech_file(tmp_path, drawn_gds, capsys):
    assert run_main(tmp_path, SCHEMATIC, drawn_gds, tech=CASES / "no_high_pc.tech") == 2
    assert "no_high_pc.tech: no pc resistance" in capsys.readouterr().err
