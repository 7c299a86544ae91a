"""Fault patch tests"""
import importlib.util
import json
import shutil
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "tests" / "faults" / "make_r2r1_scaled.py"
PATCH = ROOT / "tests" / "faults" / "r2r1_scaled.patch"
PARAMS = ROOT / "data" / "bandgap.params.json"

spec = importlib.util.spec_from_file_location("make_r2r1_scaled", SCRIPT)
make_r2r1_scaled = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_r2r1_scaled)
FaultError = make_r2r1_scaled.FaultError


def params_file(path, **values):
    params = json.loads(PARAMS.read_text())
    params.update(values)
    path.write_text(json.dumps(params, indent=2) + "\n")
    return path


def test_committed_patch_is_the_generators():
    print(f"writing the patch afresh from {PARAMS}")
    assert PATCH.read_text() == make_r2r1_scaled.patch_text(PARAMS), \
        "tests/faults/r2r1_scaled.patch is stale: run python tests/faults/make_r2r1_scaled.py"


def test_patch_says_deliberate_and_applies(tmp_path):
    assert PATCH.read_text().startswith("deliberate test bug")
    if shutil.which("patch") is None:
        pytest.fail("the patch program is not on PATH")
    (tmp_path / "data").mkdir()
    shutil.copy(PARAMS, tmp_path / "data" / "bandgap.params.json")
    proc = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    patched = json.loads((tmp_path / "data" / "bandgap.params.json").read_text())
    clean = json.loads(PARAMS.read_text())
    changed = {key for key in clean if clean[key] != patched[key]}
    print(f"changed keys: {sorted(changed)}")
    assert changed == {"r2_units", "r2_ohm", "r2_over_r1"}


@pytest.mark.parametrize("r2_units,r1_units,r2_ohm,want", [
    (14, 73, 34430.6, (17, 41808.6, 0.232877)),
    (10, 50, 24593.3, (12, 29511.96, 0.24)),
])
def test_scaled_values_by_hand(r2_units, r1_units, r2_ohm, want):
    units, ohm, ratio = make_r2r1_scaled.scaled_values(
        {"r2_units": r2_units, "r1_units": r1_units, "r2_ohm": r2_ohm}, "case")
    assert units == want[0]
    assert ohm == pytest.approx(want[1], abs=0.1)
    assert ratio == pytest.approx(want[2], abs=1e-6)
    assert ratio / (r2_units / r1_units) == pytest.approx(1.2, rel=0.05)


def test_scale_that_rounds_to_the_same_count_fails(tmp_path):
    path = params_file(tmp_path / "p.json", r2_units=2, r2_ohm=4918.7)
    with pytest.raises(FaultError, match=rf"{tmp_path / 'p.json'}: 2 bars of R2 .* the same count"):
        make_r2r1_scaled.patch_text(path)


@pytest.mark.parametrize("content,message", [
    (None, "params file not found"),
    ("", "not JSON"),
    ("{\"r2_units\": 14,", "not JSON"),
])
def test_missing_or_garbled_params_name_the_file(tmp_path, content, message):
    path = tmp_path / "p.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(FaultError, match=rf"{path}: {message}"):
        make_r2r1_scaled.patch_text(path)


def test_missing_key_names_the_file_and_key(tmp_path):
    params = json.loads(PARAMS.read_text())
    del params["r2_ohm"]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(params, indent=2))
    with pytest.raises(FaultError, match=rf"{path}: 'r2_ohm' must be a positive number"):
        make_r2r1_scaled.patch_text(path)


def test_key_on_one_line_with_another_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text(json.dumps(json.loads(PARAMS.read_text())))
    with pytest.raises(FaultError, match=rf"{path}: expected one line '\"r2_units\": NUMBER', found 0"):
        make_r2r1_scaled.patch_text(path)


def test_main_leaves_the_patch_alone_on_error(tmp_path, capsys):
    out = tmp_path / "out.patch"
    out.write_text("before")
    assert make_r2r1_scaled.main(["--params", str(tmp_path / "none.json"), "--out", str(out)]) == 1
    assert "none.json: params file not found" in capsys.readouterr().err
    assert out.read_text() == "before"
