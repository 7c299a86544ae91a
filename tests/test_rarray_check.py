"""rarray_check tests"""
from pathlib import Path

import pytest

from conftest import write_params
from jiasize.characterise import rppd_hand_ohm
from jiasize.rarray_check import (HAND_TOL, RATIO_TOL, RATIOS, VALUE_TOL, CheckError, compare, main, measure,
                                  read_netlist)
from jiasize.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rarray"
SCHEMATIC = ROOT / "cells" / "jia_rarray.spice"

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
    from jiasize.rarray_check import HAND_TOL, unit_counts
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
    lines = SCHEMATIC.read_text().splitlines()
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    assert len(hits) == 1, f"{instance} is not in {SCHEMATIC}"
    lines[hits[0]] = lines[hits[0]].replace(" l=9.3u ", f" l={length_um:g}u ")
    assert f" l={length_um:g}u " in lines[hits[0]]
    path = tmp_path / f"{instance}_{length_um:g}um.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(tmp_path, extracted, params=None):
    argv = ["--extracted", str(extracted), "--schematic", str(SCHEMATIC), "--run-dir", str(tmp_path / "runs")]
    return main(argv + (["--params", str(params)] if params else []))


def test_command_passes_on_the_schematic_against_itself(tmp_path, capsys):
    assert run_main(tmp_path, SCHEMATIC) == 0
    out = capsys.readouterr().out
    assert "rarray_check: PASS; worst" in out and "FAIL" not in out


def test_command_fails_on_one_r1_bar_at_15_um(tmp_path, capsys):
    # One of R1's 57 bars at 15 um instead of 9.3 um adds about 0.6 of a bar, +1.1 % on R1
    assert run_main(tmp_path, one_bar_longer(tmp_path, "XR1_0", 15)) == 1
    captured = capsys.readouterr()
    assert "rarray_check: FAIL R1 ohm, R2/R1;" in captured.err
    assert "PASS" not in captured.out


def test_command_fails_on_one_r3c_bar_at_9_7_um(tmp_path, capsys):
    # One of R3C's 16 bars at 9.7 um moves R3C by about +0.26 %: inside the value limit, past the ratio's
    assert run_main(tmp_path, one_bar_longer(tmp_path, "XR3C_0", 9.7)) == 1
    captured = capsys.readouterr()
    assert "rarray_check: FAIL R3C/R3B;" in captured.err


def test_command_fails_on_a_unit_bar_off_its_hand_value(tmp_path, capsys):
    # Params that claim a 9.6 um bar put the hand value 3 % above the schematic's 9.3 um bars
    params = write_params(tmp_path / "p.json", rppd_unit_l_um=9.6)
    assert run_main(tmp_path, SCHEMATIC, params) == 1
    captured = capsys.readouterr()
    assert "rarray_check: FAIL unit bar against the hand value;" in captured.err


def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    assert run_main(tmp_path, tmp_path / "absent.spice") == 2
    assert "absent.spice: netlist not found" in capsys.readouterr().err
