"""params loader tests"""
import json
from pathlib import Path

import pytest

from jiasize.params import COUNT_KEYS, DEFAULT_PATH, LENGTH_KEYS, ParamsError, load_params

CASES = Path(__file__).resolve().parent / "cases" / "params"


def write(tmp_path, text):
    path = tmp_path / "bandgap.params.json"
    path.write_text(text)
    return path


def test_committed_params_load():
    params = load_params()
    raw = json.loads(DEFAULT_PATH.read_text())
    assert set(params) == set(raw)

    # Check every count and length against the file as written, and its type
    for key in COUNT_KEYS:
        assert type(params[key]) is int and params[key] == raw[key], key
    for key in LENGTH_KEYS:
        assert type(params[key]) is float and params[key] == pytest.approx(raw[key], abs=1e-9), key
    assert params["n"] >= 2, "N = 1 gives VBE1 - VBE2 = 0"


def test_missing_file_names_it(tmp_path):
    path = tmp_path / "absent.params.json"
    with pytest.raises(ParamsError, match="absent.params.json: params file not found"):
        load_params(path)


def test_empty_file():
    path = CASES / "empty.json"
    with pytest.raises(ParamsError, match=f"{path}: params file is empty"):
        load_params(path)


def test_garbled_file():
    path = CASES / "garbled.json"
    with pytest.raises(ParamsError, match=f"{path}: not valid JSON"):
        load_params(path)


def test_not_an_object():
    path = CASES / "not_an_object.json"
    with pytest.raises(ParamsError, match=f"{path}: top level must be an object"):
        load_params(path)


GOOD = {"m1": 8, "n": 14, "r1_units": 57, "r2_units": 11, "r4_units": 9, "r3_units": 16,
        "rarray_row_units": 26, "rppd_unit_w_um": 1.0, "rppd_unit_l_um": 9.3}


@pytest.mark.parametrize("key", sorted(GOOD))
def test_missing_key(tmp_path, key):
    params = {k: v for k, v in GOOD.items() if k != key}
    path = write(tmp_path, json.dumps(params))
    with pytest.raises(ParamsError, match=f"{path}: missing key '{key}'"):
        load_params(path)


@pytest.mark.parametrize("key", ["m1", "n", "r1_units", "r3_units", "rarray_row_units"])
@pytest.mark.parametrize("value", [0, -1, -8])
def test_zero_or_negative_count(tmp_path, key, value):
    params = {**GOOD, key: value}
    path = write(tmp_path, json.dumps(params))
    with pytest.raises(ParamsError, match=f"{path}: '{key}' must be positive"):
        load_params(path)


@pytest.mark.parametrize("value", [8.5, "8", True, None, float("nan")])
def test_count_not_whole(tmp_path, value):
    path = write(tmp_path, json.dumps({**GOOD, "m1": value}))
    with pytest.raises(ParamsError, match=f"{path}: 'm1' must be a whole number"):
        load_params(path)


def test_smallest_counts_pass(tmp_path):
    # One unit of each is the least a pattern can hold: just inside the bound that 0 breaks.
    path = write(tmp_path, json.dumps({**GOOD, "m1": 1, "n": 1.0}))
    params = load_params(path)
    assert params["n"] == 1
    # Check that a whole float comes back as an int, which range() and the patterns need
    assert type(params["n"]) is int


@pytest.mark.parametrize("value,ok", [(0.5, True), (0.49, False)])
def test_unit_width_at_its_least(tmp_path, value, ok):
    path = write(tmp_path, json.dumps({**GOOD, "rppd_unit_w_um": value}))
    if ok:
        assert load_params(path)["rppd_unit_w_um"] == 0.5
    else:
        with pytest.raises(ParamsError, match="'rppd_unit_w_um' must be at least 0.5 um"):
            load_params(path)


@pytest.mark.parametrize("value", [9.305, 1.0001])
def test_unit_length_off_grid(tmp_path, value):
    path = write(tmp_path, json.dumps({**GOOD, "rppd_unit_l_um": value}))
    with pytest.raises(ParamsError, match="must be on the 0.01 um grid"):
        load_params(path)


@pytest.mark.parametrize("value", ["9.3u", None, float("nan"), True])
def test_unit_length_not_a_number(tmp_path, value):
    path = write(tmp_path, json.dumps({**GOOD, "rppd_unit_l_um": value}))
    with pytest.raises(ParamsError, match="'rppd_unit_l_um' must be a length in um"):
        load_params(path)
