"""Hdl21 writer tests"""
import json
import re
import shutil
import subprocess
import sys
from dataclasses import replace

import pytest

from conftest import ROOT, device_line, replace_instance, write_params
from jiasize.kit import model_param
from jiasize.netlist import (HDL21_VENV, Hdl21Failed, direct, hdl21_texts, read_cell, spice_number, write_cells,
                             writer_of)
from jiasize.params import ParamsError

PARAMS = ROOT / "data" / "bandgap.params.json"
GARBLED = ROOT / "tests" / "cases" / "params" / "garbled.json"
FAULTS = ROOT / "tests" / "faults"
CELLS = list(direct.CELLS)
HDL21_WRITER = "netlist written by Hdl21 7.0.0 and ihp-hdl21 7.0.0 (jiasize/netlist/hdl21_gen.py)"


def kit_defaults():
    """{model: {parameter: value}} that an instance takes when its line leaves the parameter out: the
    kit's own .param values, and 1 for ngspice's instance multiplier m."""
    return {"npn13G2": {"ny": model_param("sg13g2_hbt_mod.lib", "Ny", subckt="npn13G2"), "m": 1.0},
            "rppd": {"b": model_param("resistors_mod.lib", "b", subckt="rppd"), "m": 1.0},
            "sg13_lv_nmos": {"m": 1.0}, "sg13_lv_pmos": {"m": 1.0}, "cap_cmim": {"m": 1.0}}


def circuit(text, source, defaults):
    """(name, ports, {instance: (model, nodes, parameters)}), names in capitals as SPICE reads them, every
    parameter a number, and the kit's defaults filled in."""
    name, ports, devices = read_cell(text, source)
    found = {}
    for d in devices:
        params = {key.lower(): spice_number(value, f"{source}: {d.name}") for key, value in d.params.items()}
        for key, value in defaults.get(d.model, {}).items():
            params.setdefault(key, value)
        found[d.name.upper()] = (d.model, tuple(node.upper() for node in d.nodes), params)
    return name, tuple(port.upper() for port in ports), found


def differences(a, b, defaults):
    """Every way two netlists of a cell differ, device by device: kind, nodes and each parameter."""
    name_a, ports_a, devs_a = circuit(a, "first", defaults)
    name_b, ports_b, devs_b = circuit(b, "second", defaults)
    out = []
    if (name_a, ports_a) != (name_b, ports_b):
        out.append(f".subckt {name_a} {ports_a} against {name_b} {ports_b}")
    out += [f"{n} only in the first" for n in sorted(devs_a.keys() - devs_b.keys())]
    out += [f"{n} only in the second" for n in sorted(devs_b.keys() - devs_a.keys())]
    for n in sorted(devs_a.keys() & devs_b.keys()):
        (model_a, nodes_a, params_a), (model_b, nodes_b, params_b) = devs_a[n], devs_b[n]
        if model_a != model_b:
            out.append(f"{n}: {model_a} against {model_b}")
        if nodes_a != nodes_b:
            out.append(f"{n}: nodes {nodes_a} against {nodes_b}")
        for key in sorted(params_a.keys() | params_b.keys()):
            if params_a.get(key) != pytest.approx(params_b.get(key), rel=1e-12, abs=0):
                out.append(f"{n}: {key} {params_a.get(key)} against {params_b.get(key)}")
    return out


@pytest.fixture(scope="module")
def hdl21():
    if not (HDL21_VENV / "bin" / "python").is_file():
        pytest.fail(f"{HDL21_VENV}: missing; make setup builds it")
    print(f"running the Hdl21 generators in {HDL21_VENV} on {PARAMS}")
    texts, writer = hdl21_texts(PARAMS, CELLS)
    return texts, writer


@pytest.fixture(scope="module")
def defaults():
    return kit_defaults()


@pytest.mark.parametrize("cell", CELLS)
def test_both_writers_give_the_same_circuit(cell, hdl21, defaults):
    texts, _ = hdl21
    params = json.loads(PARAMS.read_text())
    assert differences(texts[cell], direct.CELLS[cell](params), defaults) == []


def test_the_committed_cells_are_hdl21s(hdl21):
    texts, writer = hdl21
    assert writer == HDL21_WRITER
    assert writer_of(ROOT / "cells") == HDL21_WRITER
    for cell in CELLS:
        body = (ROOT / "cells" / f"{cell}.spice").read_text().split("\n", 3)[3]
        assert body == texts[cell], f"cells/{cell}.spice is not the generator's output"


def test_a_changed_parameter_fails_the_comparison(hdl21, defaults):
    texts, _ = hdl21
    params = json.loads(PARAMS.read_text())
    planted = replace_instance(texts["jia_amp"], "xMN1",
                               lambda d: device_line(replace(d, params={**d.params, "l": "'4.005u'"})))
    assert differences(planted, direct.CELLS["jia_amp"](params), defaults) == ["XMN1: l 4.005e-06 against 4e-06"]


def test_swapped_nodes_fail_the_comparison(hdl21, defaults):
    texts, _ = hdl21
    params = json.loads(PARAMS.read_text())
    planted = replace_instance(texts["jia_bandgap"], "xRZ",
                               lambda d: device_line(replace(d, nodes=("cz", "g0", "VSS"))))
    assert differences(direct.CELLS["jia_bandgap"](params), planted, defaults) == [
        "XRZ: nodes ('G0', 'CZ', 'VSS') against ('CZ', 'G0', 'VSS')"]


def test_a_default_left_out_compares_equal_to_the_kits_value(defaults):
    line = ".subckt c A\nX1 A A A A npn13G2 Nx=1\n.ends\n"
    assert differences(line, line.replace("Nx=1", "Nx='1' Ny='1' m='1'"), defaults) == []
    assert differences(line, line.replace("Nx=1", "Nx=1 Ny=2"), defaults) == ["X1: ny 1.0 against 2.0"]


def test_every_length_is_written_in_metres(hdl21):
    # ihp-hdl21's parameter classes say microns; a bare 20 would be 20 m in the kit's subcircuit
    texts, _ = hdl21
    _, _, devices = read_cell(texts["jia_amp"], "jia_amp")
    mn1 = next(d for d in devices if d.name == "xMN1")
    assert spice_number(mn1.params["w"]) == pytest.approx(20e-6, rel=1e-12, abs=0)
    assert spice_number(mn1.params["l"]) == pytest.approx(4e-6, rel=1e-12, abs=0)


# Seven significant digits, on the kit's 5 nm grid
LONG_UM = 1000.005
LONG_SIZES = {"m0_w_um": ("XM0", "w"), "m0_l_um": ("XM0", "l"), "rz_l_um": ("XRZ", "l")}


def test_a_size_of_1000_005_um_is_written_in_full_by_both_writers(tmp_path):
    path = write_params(tmp_path / "long.json", **{key: LONG_UM for key in LONG_SIZES})
    print(f"running the Hdl21 generators on {path}")
    texts, _ = hdl21_texts(path, ["jia_bandgap"])
    params = json.loads(path.read_text())
    for writer, text in (("hdl21", texts["jia_bandgap"]), ("direct", direct.CELLS["jia_bandgap"](params))):
        _, _, devices = read_cell(text, writer)
        found = {d.name.upper(): d for d in devices}
        for key, (instance, param) in LONG_SIZES.items():
            value = spice_number(found[instance].params[param], f"{writer}: {instance}")
            assert value == pytest.approx(LONG_UM * 1e-6, rel=1e-12, abs=0), f"{writer}: {key} written as {value}"


@pytest.mark.parametrize("hdl21_um,direct_um,want", [
    (LONG_UM, 1000.0, "XM0: l 0.001000005 against 0.001"),
    (1000.0, LONG_UM, "XM0: l 0.001 against 0.001000005"),
], ids=["hdl21_longer", "direct_longer"])
def test_lengths_that_differ_in_the_7th_digit_fail_the_comparison(tmp_path, defaults, hdl21_um, direct_um, want):
    path = write_params(tmp_path / "hdl21.json", m0_l_um=hdl21_um)
    print(f"running the Hdl21 generators on {path} (m0_l_um = {hdl21_um}) against the direct writer at {direct_um}")
    texts, _ = hdl21_texts(path, ["jia_bandgap"])
    params = {**json.loads(PARAMS.read_text()), "m0_l_um": direct_um}
    assert differences(texts["jia_bandgap"], direct.CELLS["jia_bandgap"](params), defaults) == [want]


def test_the_fallback_writes_every_cell_when_the_venv_is_absent(tmp_path, capsys):
    absent = tmp_path / "no-venv"
    paths, writer = write_cells(PARAMS, tmp_path / "cells", venv=absent)
    assert writer == f"netlist written directly: ihp-hdl21 failed: {absent}/bin/python not found (make setup builds no-venv)"
    assert f"jiasize.netlist: warning: {writer}" in capsys.readouterr().err
    params = json.loads(PARAMS.read_text())
    for path in paths:
        assert path.read_text().splitlines()[2] == f"* {writer}"
        assert path.read_text().split("\n", 3)[3] == direct.CELLS[path.stem](params)
    assert writer_of(tmp_path / "cells") == writer


def _copy_with_fault(tmp_path, patch):
    """A copy of the jiasize package with a deliberate test bug applied."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "jiasize", copy / "jiasize", ignore=shutil.ignore_patterns("__pycache__"))
    print(f"applying {patch.name} to a copy in {copy}")
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy,
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return copy


def _write_from_copy(copy, out):
    # The copy's own package comes first on the path, so its generator is the one that runs
    return subprocess.run([sys.executable, "-m", "jiasize.netlist", "--params", str(PARAMS), "--out", str(out),
                           "--hdl21-venv", str(HDL21_VENV)], cwd=copy, capture_output=True, text=True, timeout=600)


@pytest.mark.parametrize("patch,reason", [
    ("hdl21_gen_exits.patch", "jiasize.netlist.hdl21_gen exited 3: hdl21_gen: error: a deliberate test bug stops "
                              "the generator"),
    ("hdl21_gen_cut_cell.patch", "jiasize.netlist.hdl21_gen wrote no whole .subckt jia_amp"),
])
def test_a_failing_generator_falls_back_and_says_why(tmp_path, patch, reason):
    copy = _copy_with_fault(tmp_path, FAULTS / patch)
    proc = _write_from_copy(copy, tmp_path / "cells")
    assert proc.returncode == 0, proc.stderr
    writer = f"netlist written directly: ihp-hdl21 failed: {reason}"
    assert f"jiasize.netlist: warning: {writer}" in proc.stderr
    params = json.loads(PARAMS.read_text())
    for cell in CELLS:
        text = (tmp_path / "cells" / f"{cell}.spice").read_text()
        assert text.splitlines()[2] == f"* {writer}"
        assert text.split("\n", 3)[3] == direct.CELLS[cell](params)


def test_garbled_params_fail_in_the_hdl21_generator_naming_the_file(tmp_path):
    proc = subprocess.run([str(HDL21_VENV / "bin" / "python"), "-m", "jiasize.netlist.hdl21_gen", "--params",
                           str(GARBLED), "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True,
                          timeout=600, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})
    assert proc.returncode == 1
    assert f"hdl21_gen: error: {GARBLED}: not valid JSON" in proc.stderr
    assert not (tmp_path / "out").exists()


def test_a_garbled_core_size_fails_in_the_hdl21_generator_naming_the_file(tmp_path):
    bad = write_params(tmp_path / "bad.json", amp_in_l_um="4")
    with pytest.raises(Hdl21Failed, match=re.escape(f"hdl21_gen: error: {bad}: 'amp_in_l_um' (jia_amp) must be a positive")):
        hdl21_texts(bad, CELLS)


def test_garbled_params_fail_in_the_direct_writer_naming_the_file(tmp_path):
    with pytest.raises(ParamsError, match=re.escape(f"{GARBLED}: not valid JSON")):
        write_cells(GARBLED, tmp_path / "out", venv=tmp_path / "no-venv")
    assert not (tmp_path / "out").exists()


def test_cells_of_two_writers_fail_the_report(tmp_path):
    hdl21_paths, _ = write_cells(PARAMS, tmp_path / "cells")
    direct_paths, _ = write_cells(PARAMS, tmp_path / "direct", venv=tmp_path / "no-venv")
    shutil.copy(direct_paths[0], hdl21_paths[0])
    with pytest.raises(ValueError, match="the cells were written by different writers"):
        writer_of(tmp_path / "cells")
    hdl21_paths[1].write_text("* jia_rarray\n")
    with pytest.raises(ValueError, match=re.escape(f"{hdl21_paths[1]}: no '* netlist written ...' line")):
        writer_of(tmp_path / "cells", names=["jia_rarray"])


def test_the_sizing_report_names_the_fallback_and_its_reason(tmp_path):
    from jiasize import size
    writer = size.trial_netlist(json.loads(PARAMS.read_text()), tmp_path / "run", venv=tmp_path / "no-venv")
    assert writer.startswith("netlist written directly: ihp-hdl21 failed: ") and "no-venv/bin/python not found" in writer
    assert writer in "\n".join(size.netlist_section(writer))
    assert writer_of(tmp_path / "run" / "cells") == writer


def test_the_prediction_report_names_the_fallback_and_its_reason(tmp_path):
    from jiasize import report
    _, writer = write_cells(PARAMS, tmp_path / "cells", venv=tmp_path / "no-venv")
    print("running make report's generator on cells of the direct writer")
    rc = report.main(["--params", str(PARAMS), "--cells", str(tmp_path / "cells"), "--out", str(tmp_path / "out"),
                      "--runs", str(tmp_path / "runs")])
    assert rc == 0
    assert f"The cells simulated here: {writer}." in (tmp_path / "out" / "prediction.md").read_text()
