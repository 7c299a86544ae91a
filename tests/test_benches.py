"""Bench deck tests"""
import re
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT
from jiasize.netlist import write_cells
from jiasize.params import load_params
from jiasize.spice import run_many

BENCHES = ROOT / "benches"
PARAMS = ROOT / "data" / "bandgap.params.json"
CONFIG = ROOT / "signoff" / "bandgap.toml"
CELLS = ("jia_qarray", "jia_rarray", "jia_amp", "jia_startup", "jia_bandgap")
PRINTED = {
    "op": ("vref_mv", "iq_ua", "i_startup_na"),
    "tc": ("tc_ppm", "vref_27_mv", "vref_min_mv", "vref_max_mv"),
    "line": ("line_mv_per_v", "vref_min_mv", "vref_max_mv"),
}
WORKERS = 3


def deck_text(name):
    return (BENCHES / f"{name}.sp").read_text()


def control_lines(text):
    m = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.M | re.S)
    assert m, "a .control block"
    return [line.strip() for line in m.group(1).splitlines() if line.strip() and not line.startswith("*")]


def printed_names(text):
    names = []
    for line in control_lines(text):
        if line.startswith("print "):
            names += line.split()[1:]
    return names


# ---- deck texts ----

@pytest.mark.parametrize("name", sorted(PRINTED))
def test_deck_starts_with_a_title_and_its_parameters(name):
    print(f"reading benches/{name}.sp")
    lines = deck_text(name).splitlines()
    title = lines[0]
    assert title.strip() and not title.startswith(("*", ".", "X", "V")), "the first line is the title"
    first_dot = next(line for line in lines[1:] if line.strip() and not line.startswith("*"))
    assert re.match(r"^\.param vdd=1\.2 cl=10p$", first_dot), "the supply and the load come first"


@pytest.mark.parametrize("name", sorted(PRINTED))
def test_deck_feeds_the_cell_from_vdd_and_loads_vref(name):
    lines = deck_text(name).splitlines()
    assert "Vdd vdd 0 dc {vdd}" in lines
    assert "Xdut vdd 0 vref jia_bandgap" in lines
    assert "CL vref 0 {cl}" in lines
    assert not any(line.lower().startswith(".temp") for line in lines), "signoff sets the temperature"
    for cell in CELLS:
        assert f".include ../cells/{cell}.spice" in lines


@pytest.mark.parametrize("name", sorted(PRINTED))
def test_deck_prints_its_figures(name):
    assert printed_names(deck_text(name))[:len(PRINTED[name])] == list(PRINTED[name])


def test_every_row_reads_a_printed_figure():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / "signoff" / "bandgap.limits.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert set(benches) == set(PRINTED)
    for row in config.get("spec", []) + limits["spec"]:
        bench, _, figure = row["figure"].partition(".")
        if bench in benches:
            print(f"row {row['name']} reads {bench}.{figure}")
            assert figure in PRINTED[bench]


def test_op_sense_string_matches_the_sizes():
    params = load_params(PARAMS)
    text = deck_text("op")
    (line,) = [line for line in text.splitlines() if line.startswith(".param su_sense_units=")]
    found = dict(re.findall(r"\b(su_sense_units|rppd_w|rppd_l)=(\S+)", line))
    assert int(found["su_sense_units"]) == params["su_sense_units"], "benches/op.sp is stale: rerun the sizes"
    assert found["rppd_w"] == f"{params['rppd_unit_w_um']:g}u"
    assert found["rppd_l"] == f"{params['rppd_unit_l_um']:g}u"


# ---- runs with the kit ----

def render(name, cells_dir, temp_c=27, vdd=1.2, edit=None):
    """A bench deck with the cells by absolute path, a temperature and a supply."""
    text = deck_text(name)
    for cell in CELLS:
        text = text.replace(f".include ../cells/{cell}.spice\n", f".include {cells_dir / cell}.spice\n")
    title, _, rest = text.partition("\n")
    rest, found = re.subn(r"^\.param vdd=1\.2 ", f".param vdd={vdd!r} ", rest, flags=re.M)
    assert found == 1
    text = f"{title}\n.temp {temp_c}\n{rest}"
    return edit(text) if edit else text


@pytest.fixture(scope="module")
def cells_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    print(f"writing the cells from {PARAMS} into {folder}")
    write_cells(PARAMS, folder)
    return folder


def run_jobs(jobs):
    print(f"running {len(jobs)} ngspice decks on {WORKERS} workers")
    return run_many(jobs, workers=WORKERS)


@pytest.mark.spice_run
def test_tc_against_op_runs(cells_dir, tmp_path):
    # An op run every 5 C finds the box within the curvature between steps
    temps = sorted(set(range(-20, 106, 5)) | {27, 105})
    jobs = [(render("tc", cells_dir), tmp_path / "tc", PRINTED["tc"])]
    jobs += [(render("op", cells_dir, temp_c=t), tmp_path / f"op_{t}", ("vref_mv",)) for t in temps]
    tc, *ops = run_jobs(jobs)
    vref = {t: op["vref_mv"] for t, op in zip(temps, ops)}
    box_ppm = (max(vref.values()) - min(vref.values())) / (vref[27] * 125) * 1e6
    print(f"tc_ppm {tc['tc_ppm']:.3f} swept, {box_ppm:.3f} from {len(temps)} op runs")

    assert tc["vref_27_mv"] == pytest.approx(vref[27], abs=0.01)
    assert tc["vref_min_mv"] <= min(vref[-20], vref[105]) + 0.01
    assert tc["vref_max_mv"] >= max(vref.values()) - 0.01
    # The printed figures carry seven digits, about 0.1 uV of VREF
    assert tc["tc_ppm"] == pytest.approx((tc["vref_max_mv"] - tc["vref_min_mv"]) / (tc["vref_27_mv"] * 125) * 1e6,
                                         rel=1e-3)
    assert tc["tc_ppm"] == pytest.approx(box_ppm, rel=0.05)


@pytest.mark.spice_run
def test_line_against_op_runs(cells_dir, tmp_path):
    jobs = [(render("line", cells_dir), tmp_path / "line", PRINTED["line"])]
    jobs += [(render("op", cells_dir, vdd=v), tmp_path / f"op_{v}", ("vref_mv",)) for v in (1.14, 1.32)]
    line, low, high = run_jobs(jobs)
    by_hand = abs(high["vref_mv"] - low["vref_mv"]) / 0.18
    print(f"line_mv_per_v {line['line_mv_per_v']:.4f} swept, {by_hand:.4f} from op runs at 1.14 and 1.32 V")

    assert line["vref_min_mv"] == pytest.approx(min(low["vref_mv"], high["vref_mv"]), abs=0.01)
    assert line["vref_max_mv"] == pytest.approx(max(low["vref_mv"], high["vref_mv"]), abs=0.01)
    assert line["line_mv_per_v"] == pytest.approx(by_hand, rel=0.02)


def sensed(text):
    """The deck with zero-volt sources in the injector's wire and the cell's VSS pin."""
    text = text.replace("Xdut vdd 0 vref jia_bandgap\n", "Xdut vdd vss_pin vref jia_bandgap\nVgnd vss_pin 0 dc 0\n")
    text = re.sub(r"^(print .*)$", r"let i_wire_na = i(v.xdut.xstartup.vsense)*1e9\nlet i_gnd_ua = i(vgnd)*1e6\n"
                  r"\1 i_wire_na i_gnd_ua", text, count=1, flags=re.M)
    return text


def sensed_startup(cells_dir, folder):
    """A copy of the cells with a zero-volt source between the injector and its sense string."""
    folder.mkdir()
    for cell in CELLS:
        (folder / f"{cell}.spice").write_text((cells_dir / f"{cell}.spice").read_text())
    path = folder / "jia_startup.spice"
    text, found = re.subn(r"^(XRS_0) inj ", r"Vsense inj inj_wire dc 0\n\1 inj_wire ", path.read_text(), flags=re.M)
    assert found == 1
    path.write_text(text)
    return folder


@pytest.mark.spice_run
def test_op_currents_against_sense_sources(cells_dir, tmp_path):
    cells = sensed_startup(cells_dir, tmp_path / "cells")
    names = PRINTED["op"] + ("i_wire_na", "i_gnd_ua")
    jobs = [(render("op", cells, temp_c=t, vdd=v, edit=sensed), tmp_path / f"op_{t}_{v}", names)
            for t, v in ((-20, 1.14), (105, 1.32))]
    for op in run_jobs(jobs):
        print(f"i_startup_na {op['i_startup_na']:.4g} against {op['i_wire_na']:.4g} in the wire; "
              f"iq_ua {op['iq_ua']:.4f} against {op['i_gnd_ua']:.4f} out of VSS")
        assert op["i_startup_na"] == pytest.approx(op["i_wire_na"], rel=0.005, abs=0.01)
        assert op["iq_ua"] == pytest.approx(op["i_gnd_ua"], rel=1e-4)
        assert op["iq_ua"] > 0


@pytest.mark.spice_run
def test_off_injector_reads_its_leakage(cells_dir, tmp_path):
    # Hold MS4 off, so that the string carries only its leakage (pA): the drop is then microvolts
    cells = sensed_startup(cells_dir, tmp_path / "cells")
    path = cells / "jia_startup.spice"
    text, found = re.subn(r"^XMS4 inj y VDD VDD ", "XMS4 inj VDD VDD VDD ", path.read_text(), flags=re.M)
    assert found == 1
    path.write_text(text)
    names = PRINTED["op"] + ("i_wire_na", "i_gnd_ua")
    jobs = [(render("op", cells, temp_c=t, vdd=1.32, edit=sensed), tmp_path / f"op_{t}", names) for t in (27, 105)]
    for op in run_jobs(jobs):
        print(f"i_startup_na {op['i_startup_na']:.6g} against {op['i_wire_na']:.6g} in the wire")
        assert 0 < op["i_startup_na"] < 1
        assert op["i_startup_na"] == pytest.approx(op["i_wire_na"], rel=0.01, abs=1e-5)
