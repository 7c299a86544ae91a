"""The params loader rejects what no generator can draw, naming the file."""
import json

import pytest

from jiasize.params import ParamsError, load_params


def write(tmp_path, text):
    path = tmp_path / "bandgap.params.json"
    path.write_text(text)
    return path


def test_committed_params_load():
    params = load_params()
    assert params["m1"] >= 1 and params["n"] >= 1


def test_missing_file_names_it(tmp_path):
    path = tmp_path / "absent.params.json"
    with pytest.raises(ParamsError, match="absent.params.json: params file not found"):
        load_params(path)


def test_empty_file(tmp_path):
    path = write(tmp_path, "  \n")
    with pytest.raises(ParamsError, match=f"{path}: params file is empty"):
        load_params(path)


def test_garbled_file(tmp_path):
    path = write(tmp_path, '{"m1": 8, "n": 14')
    with pytest.raises(ParamsError, match=f"{path}: not valid JSON"):
        load_params(path)


def test_not_an_object(tmp_path):
    path = write(tmp_path, "[8, 14]")
    with pytest.raises(ParamsError, match="top level must be an object"):
        load_params(path)


def test_missing_key(tmp_path):
    path = write(tmp_path, json.dumps({"m1": 8}))
    with pytest.raises(ParamsError, match=f"{path}: missing key 'n'"):
        load_params(path)


@pytest.mark.parametrize("key", ["m1", "n"])
@pytest.mark.parametrize("value", [0, -1, -8])
def test_zero_or_negative_count(tmp_path, key, value):
    params = {"m1": 8, "n": 14, key: value}
    path = write(tmp_path, json.dumps(params))
    with pytest.raises(ParamsError, match=f"{path}: '{key}' must be positive"):
        load_params(path)


@pytest.mark.parametrize("value", [8.5, "8", True, None, float("nan")])
def test_count_not_whole(tmp_path, value):
    path = write(tmp_path, json.dumps({"m1": value, "n": 14}))
    with pytest.raises(ParamsError, match=f"{path}: 'm1' must be a whole number"):
        load_params(path)


def test_smallest_counts_pass(tmp_path):
    # One unit of each is the least a pattern can hold: just inside the bound that 0 breaks.
    path = write(tmp_path, json.dumps({"m1": 1, "n": 1.0}))
    assert load_params(path)["n"] == 1
