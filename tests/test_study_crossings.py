"""Crossings study tests"""
import importlib.util
import re
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import ROOT, device_line, replace_instance
from jiasize import corner_deck
from jiasize.spice import SpiceError

SCRIPT = ROOT / "benches" / "studies" / "crossings.py"
LIMITS = {"vref_window": (150.0, 250.0), "current": 25.0, "startup_leak": 10.0, "line": 1.0, "vref_min": 150.0}
GOOD = {"vref_mv": 206.0, "iq_ua": 15.0, "i_startup_na": 0.1, "line_mv_per_v": 0.01, "vref_min_mv": 206.0,
        "vref_max_mv": 206.0, "m0_margin_mv": 160.0, "mt_margin_mv": 120.0}


def load_script():
    spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


crossings = load_script()


def figures(**over):
    return dict(GOOD, **over)


# ---- rows ----

def test_rows_come_from_the_configuration():
    assert crossings.row_limits() == LIMITS


@pytest.mark.parametrize("over,row", [
    ({"vref_mv": 149.99}, "vref_window"), ({"vref_mv": 250.01}, "vref_window"),
    ({"iq_ua": 25.001}, "current"), ({"i_startup_na": 10.001}, "startup_leak"),
    ({"line_mv_per_v": 1.0001}, "line"), ({"vref_min_mv": 149.99}, "vref_min")])
def test_each_row_just_past_its_limit(over, row):
    print(f"{over} misses {row}")
    assert crossings.misses(figures(**over), LIMITS) == [row]


@pytest.mark.parametrize("over", [{"vref_mv": 150.0}, {"vref_mv": 250.0}, {"iq_ua": 25.0}, {"i_startup_na": 10.0},
                                  {"line_mv_per_v": 1.0}, {"vref_min_mv": 150.0}])
def test_each_row_at_its_limit_is_met(over):
    assert crossings.misses(figures(**over), LIMITS) == []


def test_a_dead_core_misses_window_and_least():
    dead = figures(vref_mv=0.003, iq_ua=0.45, line_mv_per_v=0.002, vref_min_mv=0.003)
    assert crossings.misses(dead, LIMITS) == ["vref_window", "vref_min"]


def test_the_ramp_is_not_held_to_the_injector_row():
    ramp = {k: v for k, v in figures(i_startup_na=50.0).items() if k != "i_startup_na"}
    assert crossings.misses(ramp, LIMITS, crossings.JUDGED["ramp"]) == []
    with pytest.raises(crossings.StudyError, match="row startup_leak: no figure 'i_startup_na'"):
        crossings.misses(ramp, LIMITS)


def test_disagreement_in_both_orders_and_just_past_its_bound():
    seeded, other = figures(), figures(vref_mv=207.01)
    assert crossings.disagreements(seeded, other) == ["vref_mv"]
    assert crossings.disagreements(other, seeded) == ["vref_mv"]
    assert crossings.disagreements(seeded, figures(vref_mv=206.99, iq_ua=15.099)) == []
    assert crossings.disagreements(seeded, figures(iq_ua=14.899)) == ["iq_ua"]


@pytest.mark.parametrize("name", ["vref_mv", "vref_min_mv", "vref_max_mv"])
def test_206_against_207_mv_at_the_nodeset_agree(name):
    assert crossings.disagreements(figures(), figures(**{name: 207.0})) == []
    assert crossings.disagreements(figures(**{name: 207.0}), figures()) == []


@pytest.mark.parametrize("name,value", [("vref_min_mv", 207.5), ("vref_min_mv", 204.5),
                                        ("vref_max_mv", 207.5), ("vref_max_mv", 204.5)])
def test_a_box_end_1_5_mv_off_the_nodeset_is_a_disagreement(name, value):
    assert crossings.disagreements(figures(), figures(**{name: value})) == [name]


# ---- table ----

def merged_for(case, **starts):
    return {(case, start): starts.get(start, figures()) for start in crossings.STARTS}


def test_table_flags_a_second_state():
    case = ("c", {}, 27)
    merged = merged_for("c", ramp=figures(vref_mv=0.003, iq_ua=0.45, vref_min_mv=0.003, vref_max_mv=0.004))
    lines, failed, clean = crossings.table([case], merged, LIMITS)
    print("\n".join(lines))
    assert not clean and not failed
    assert lines[-1].endswith("| missed: vref_window, vref_min | DIFFERS: vref_mv, iq_ua, vref_min_mv, vref_max_mv |")
    assert lines[-2].endswith("| met | same |")


def test_table_reports_a_failed_run():
    case = ("c", {}, 27)
    lines, failed, clean = crossings.table([case], merged_for("c", nodeset=SpiceError("deck.sp: boom")), LIMITS)
    assert not clean
    assert failed == ["c, nodeset: deck.sp: boom"]
    assert "| c | nodeset | - | - | - | - | - | - | - | run failed | - |" in lines
    assert lines[-1].endswith("| met | not compared |")


# ---- decks ----

@pytest.fixture(scope="module")
def op_text():
    return (ROOT / "benches" / "op.sp").read_text()


def render(text, nodeset=True, cells=ROOT / "cells"):
    libs = {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_wcs"}
    return corner_deck.render(text, "op.sp", cells, libs, -20, 1.14, "rshunt=1e12", nodeset=nodeset)


def test_render_sets_corner_supply_and_options(op_text):
    deck = render(op_text)
    assert deck.splitlines()[0] == op_text.splitlines()[0]
    assert re.search(r"^\.lib \S+/cornerMOSlv\.lib mos_ss$", deck, re.M)
    assert re.search(r"^\.lib \S+/cornerRES\.lib res_bcs$", deck, re.M)
    assert re.search(r"^\.lib \S+/cornerHBT\.lib hbt_wcs$", deck, re.M)
    assert re.search(r"^\.lib \S+/cornerDIO\.lib dio_ss$", deck, re.M)
    assert ".option seed=1 rshunt=1e12\n.temp -20\n" in deck
    assert re.search(r"^\.param vdd=1\.14 cl=10p$", deck, re.M)
    assert "../cells" not in deck and "cornerMOSlv.lib mos_tt" not in deck
    assert deck.count(".nodeset") == 1


def test_render_from_zero_drops_only_the_nodeset(op_text):
    seeded, bare = render(op_text), render(op_text, nodeset=False)
    assert ".nodeset" not in bare
    assert [line for line in seeded.splitlines() if not line.startswith(".nodeset")] == bare.splitlines()


def test_render_refuses_a_deck_without_nodeset(op_text):
    text = "\n".join(line for line in op_text.splitlines() if not line.startswith(".nodeset"))
    with pytest.raises(corner_deck.DeckError, match=r"op\.sp: expected one \.nodeset line, found 0"):
        render(text)


def test_render_refuses_a_deck_without_a_supply(op_text):
    with pytest.raises(corner_deck.DeckError, match=r"op\.sp: expected one line '\.param vdd=\.\.\.', found 0"):
        render(op_text.replace(".param vdd=1.2 cl=10p", ".param cl=10p"))


def test_render_refuses_an_empty_deck():
    with pytest.raises(corner_deck.DeckError, match=r"op\.sp: no title line"):
        render("")


def test_render_names_a_missing_cell(op_text, tmp_path):
    with pytest.raises(corner_deck.DeckError, match=f"{tmp_path}/jia_qarray.spice: cell netlist not found"):
        render(op_text, cells=tmp_path)


def test_options_missing_or_garbled(tmp_path):
    assert corner_deck.spice_options() == "rshunt=1e12"
    plain = tmp_path / "plain.toml"
    plain.write_text('name = "bandgap"\n')
    with pytest.raises(corner_deck.DeckError, match=f"{plain}: no \\[spice\\] options"):
        corner_deck.spice_options(plain)
    bad = tmp_path / "bad.toml"
    bad.write_text("[spice\n")
    with pytest.raises(corner_deck.DeckError, match=f"{bad}: cannot read"):
        corner_deck.spice_options(bad)
    with pytest.raises(corner_deck.DeckError, match=f"{tmp_path / 'none.toml'}: configuration not found"):
        corner_deck.spice_options(tmp_path / "none.toml")


def test_ramp_replaces_the_control_block():
    line = (ROOT / "benches" / "line.sp").read_text()
    ramp = crossings.as_ramp(line, "line.sp")
    assert "dc vdd 0 1.32 0.01" in ramp and "dc vdd 1.14" not in ramp
    assert "let box = v(vref)[114,132]" in ramp
    assert ramp.count(".control") == 1
    with pytest.raises(crossings.StudyError, match=r"line\.sp: no single \.control block"):
        crossings.as_ramp("title\n.end\n", "line.sp")


def test_margins_need_one_endc():
    with pytest.raises(crossings.StudyError, match=r"op\.sp: no single \.endc line"):
        crossings.with_margins("title\n.end\n", "op.sp")


def test_main_fails_on_missing_cells(tmp_path, capsys):
    assert crossings.main(["--cells", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2
    assert f"{tmp_path}/jia_qarray.spice: cell netlist not found" in capsys.readouterr().err


def test_main_fails_on_a_missing_deck(tmp_path, capsys):
    assert crossings.main(["--benches", str(tmp_path), "--runs", str(tmp_path / "runs")]) == 2
    assert f"{tmp_path}/op.sp: bench deck not found" in capsys.readouterr().err


# ---- runs ----

def fake_run_deck(failing=None, **over):
    """A stand-in for ngspice: the good figures with over in place, and a failed run in the folder named failing."""
    values = dict(GOOD, vdd_low_v=1.14, vdd_high_v=1.32)
    values.update(over)

    def run_deck(deck_text, folder, names):
        if Path(folder).name == failing:
            raise SpiceError(f"{folder}/deck.sp: ngspice exited with 1: no convergence")
        return {name: values[name] for name in names}
    return run_deck


@pytest.mark.parametrize("low,high", [(1.13, 1.32), (1.14, 1.31)])
def test_a_ramp_box_off_the_line_range_fails_naming_the_run(tmp_path, monkeypatch, low, high):
    monkeypatch.setattr(crossings, "run_deck", fake_run_deck(vdd_low_v=low, vdd_high_v=high))
    named = rf"^{tmp_path}/case0_ramp_line/deck.out: the ramp's box runs from {low} to {high} V, not 1.14 to 1.32 V$"
    with pytest.raises(crossings.StudyError, match=named):
        crossings.measure(crossings.CASES[:1], ROOT / "cells", tmp_path, ROOT / "benches", "rshunt=1e12", 1)


def test_a_ramp_box_on_the_line_range_is_read(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "run_deck", fake_run_deck())
    merged = crossings.measure(crossings.CASES[:1], ROOT / "cells", tmp_path, ROOT / "benches", "rshunt=1e12", 1)
    assert merged[(crossings.CASES[0][0], "ramp")]["vdd_low_v"] == 1.14


def test_one_failed_run_makes_main_return_2(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(crossings, "run_deck", fake_run_deck(failing="case0_zero_op"))
    assert crossings.main(["--runs", str(tmp_path), "--workers", "1"]) == 2
    assert f"crossings: failed: slow, -20 C, zero: {tmp_path}/case0_zero_op/deck.sp" in capsys.readouterr().err


@pytest.mark.spice_run
def test_ramp_finds_the_zero_state_that_the_op_misses(tmp_path):
    # With the injector held off, the zero-current state is a DC solution; a sweep of VDD from 0 V stays
    # in it while a plain .op from zero still lands in the running state
    cells = tmp_path / "cells"
    cells.mkdir()
    for path in (ROOT / "cells").glob("*.spice"):
        (cells / path.name).write_text(path.read_text())
    startup = cells / "jia_startup.spice"

    def gate_on_vdd(device):
        assert device.nodes == ("inj", "y", "VDD", "VDD")
        return device_line(replace(device, nodes=("inj", "VDD", "VDD", "VDD")))

    startup.write_text(replace_instance(startup.read_text(), "XMS4", gate_on_vdd))
    case = crossings.CASES[0]
    merged = crossings.measure([case], cells, tmp_path / "runs", ROOT / "benches", corner_deck.spice_options(), 3)
    lines, failed, clean = crossings.table([case], merged, crossings.row_limits())
    print("\n".join(lines))
    assert not failed and not clean
    assert merged[(case[0], "ramp")]["vref_mv"] < 1
    assert merged[(case[0], "zero")]["vref_mv"] == pytest.approx(merged[(case[0], "nodeset")]["vref_mv"], abs=0.01)
    assert "DIFFERS: vref_mv" in lines[-1] and "missed: vref_window, vref_min" in lines[-1]


@pytest.mark.spice_run
def test_a_figure_missing_fails_the_run(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in ("op", "line"):
        (benches / f"{name}.sp").write_text((ROOT / "benches" / f"{name}.sp").read_text())
    op = benches / "op.sp"
    op.write_text(op.read_text().replace("print vref_mv iq_ua i_startup_na", "print vref_mv iq_ua"))
    case = crossings.CASES[0]
    merged = crossings.measure([case], ROOT / "cells", tmp_path / "runs", benches, corner_deck.spice_options(), 3)
    lines, failed, clean = crossings.table([case], merged, crossings.row_limits())
    assert not clean
    assert len(failed) == 2 and all("no value printed for i_startup_na" in text for text in failed)
