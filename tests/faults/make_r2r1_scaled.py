"""R2/R1 fault patch writer"""
import argparse
import difflib
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
PARAMS = "data/bandgap.params.json"
PATCH = "tests/faults/r2r1_scaled.patch"
SCALE = 1.2


class FaultError(RuntimeError):
    """A params file that the fault cannot be planted in."""


def scaled_values(params, source):
    """(r2_units, r2_ohm, r2_over_r1) with R2 scaled by SCALE in whole bars of the same unit."""
    for key in ("r1_units", "r2_units", "r2_ohm"):
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise FaultError(f"{source}: '{key}' must be a positive number, got {value!r}")
    units = round(params["r2_units"] * SCALE)
    if units == params["r2_units"]:
        raise FaultError(f"{source}: {params['r2_units']} bars of R2 scaled by {SCALE} round to the same count")
    unit_ohm = params["r2_ohm"] / params["r2_units"]
    return units, round(units * unit_ohm, 1), round(units / params["r1_units"], 6)


def replace_value(text, key, value, source):
    """The params text with one top-level key's number replaced, the rest of its line kept."""
    pattern = re.compile(rf'^(\s*"{re.escape(key)}":\s*)[-+0-9.eE]+(,?\s*)$', re.M)
    text, found = pattern.subn(lambda m: f"{m[1]}{value}{m[2]}", text)
    if found != 1:
        raise FaultError(f"{source}: expected one line '\"{key}\": NUMBER', found {found}")
    return text


def patch_text(params_path=ROOT / PARAMS, name=PARAMS):
    params_path = Path(params_path)
    try:
        text = params_path.read_text()
        params = json.loads(text)
    except FileNotFoundError:
        raise FaultError(f"{params_path}: params file not found") from None
    except json.JSONDecodeError as err:
        raise FaultError(f"{params_path}: not JSON: {err}") from None
    units, ohm, ratio = scaled_values(params, params_path)
    faulty = text
    for key, value in (("r2_units", units), ("r2_ohm", ohm), ("r2_over_r1", ratio)):
        faulty = replace_value(faulty, key, value, params_path)
    diff = difflib.unified_diff(text.splitlines(keepends=True), faulty.splitlines(keepends=True),
                                fromfile=f"a/{name}", tofile=f"b/{name}")
    head = (f"deliberate test bug, written by tests/faults/make_r2r1_scaled.py from {name}: R2 takes {units} rppd\n"
            f"bars in place of {params['r2_units']}, R2/R1 scaled by {SCALE:g} in whole bars ({params['r2_over_r1']:g} to {ratio:g}).\n"
            "VREF then leaves its window and its temperature curve tilts, so spec:vref and spec:tc must fail.\n\n")
    return head + "".join(diff)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Writes the r2r1_scaled fault patch from the params file.")
    ap.add_argument("--params", default=str(ROOT / PARAMS))
    ap.add_argument("--out", default=str(ROOT / PATCH))
    args = ap.parse_args(argv)
    try:
        text = patch_text(args.params)
    except FaultError as err:
        print(f"make_r2r1_scaled: error: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    tmp = out.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(out)
    print(f"make_r2r1_scaled: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
