"""Sizing parameters loader"""
import json
import math
from pathlib import Path

DEFAULT_PATH = Path(__file__).resolve().parent.parent / "data" / "bandgap.params.json"

# Counts that must be whole and positive: a zero or negative count has no layout.
COUNT_KEYS = ("m1", "n", "r1_units", "r2_units", "r4_units", "r3_units", "rarray_row_units")
# The rppd unit bar, um: the PCell draws contactless or broken bars off the 10 nm grid or under its
# 0.5 um minimum width and length (Rppd.a; the PCell's Wmin and Lmin).
LENGTH_KEYS = {"rppd_unit_w_um": 0.5, "rppd_unit_l_um": 0.5}
GRID_UM = 0.01


class ParamsError(ValueError):
    """A params file that is missing, garbled or out of range."""


def load_params(path=DEFAULT_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParamsError(f"{path}: params file not found") from None
    except OSError as err:
        raise ParamsError(f"{path}: cannot read params file: {err.strerror}") from None
    if not text.strip():
        raise ParamsError(f"{path}: params file is empty")
    try:
        params = json.loads(text)
    except json.JSONDecodeError as err:
        raise ParamsError(f"{path}: not valid JSON (line {err.lineno}: {err.msg})") from None
    if not isinstance(params, dict):
        raise ParamsError(f"{path}: top level must be an object, not {type(params).__name__}")
    for key in COUNT_KEYS:
        if key not in params:
            raise ParamsError(f"{path}: missing key '{key}'")
        value = params[key]
        # bool is an int in Python; a true/false count is a garbled file, not 1 or 0.
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParamsError(f"{path}: '{key}' must be a whole number, got {value!r}")
        if isinstance(value, float) and (not math.isfinite(value) or value != int(value)):
            raise ParamsError(f"{path}: '{key}' must be a whole number, got {value!r}")
        if value <= 0:
            raise ParamsError(f"{path}: '{key}' must be positive, got {value!r}")
        params[key] = int(value)
    for key, least in LENGTH_KEYS.items():
        if key not in params:
            raise ParamsError(f"{path}: missing key '{key}'")
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"{path}: '{key}' must be a length in um, got {value!r}")
        if value < least:
            raise ParamsError(f"{path}: '{key}' must be at least {least} um, got {value!r}")
        if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
            raise ParamsError(f"{path}: '{key}' must be on the {GRID_UM} um grid, got {value!r}")
        params[key] = round(float(value), 2)
    return params
