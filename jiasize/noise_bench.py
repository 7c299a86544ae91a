"""Noise study bench with an ideal amplifier"""
import argparse
import math
import re
import sys
from pathlib import Path

from jiasize.netlist import CellError, read_cell
from jiasize.params import ParamsError, load_params
from jiasize.spice import SpiceError, run_deck

COMMAND = "python -m jiasize.noise_bench"
DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "noise_ideal_amp.sp"
CELLS = ("jia_qarray.spice", "jia_rarray.spice")
RAW = "noise_devices.raw"
FREQS_HZ = (10.0, 1000.0)
FREQ_LABELS = {10.0: "10", 1000.0: "1k"}

OP_NAMES = ("vref_mv", "v1_mv", "g0_mv", "ic1_ua", "ic2_ua", "ie2_ua", "i_m0_ua", "r3b_ohm", "ren_ohm")
NOISE_NAMES = ("en_10_nv", "en_1k_nv")
AC_NAMES = ("amp_gain_10", "amp_gain_1k", "z_r3b_10_ohm", "z_r3b_1k_ohm")

VREF_MV = (150.0, 260.0)
# A branch under a tenth of the sized current is taken as the zero-current state
LEAST_IC_SHARE = 0.1
SUM_TOL = 1e-3
EN_TOL = 1e-5

GROUPS = ("r1", "r2", "r4", "r3a", "r3b", "r3c",
          "q1_ic", "q1_ib", "q1_flicker", "q1_other",
          "q2_ic", "q2_ib", "q2_flicker", "q2_other",
          "amp", "m0", "dummy", "other")

# Instance names of the deck and the cells (lower case, as ngspice writes them)
RESISTOR = re.compile(r"onoise_n\.xrarray\.xr(1|2|4|3a|3b|3c|d)_\d+\.nr1_.+")
BIPOLAR = re.compile(r"onoise_q\.xqarray\.xq(1|2|d)_\d+\.qnpn13g2_(\w+)")
BIPOLAR_RESISTOR = re.compile(r"onoise_r\.xqarray\.xq(1|2|d)_\d+\.(rt|rsub)_\w+")
AMP = re.compile(r"onoise_ren_\w+")
M0 = re.compile(r"onoise_n\.xm0\.nsg13_lv_pmos_\w+")
BIPOLAR_KINDS = {"ic": "ic", "ib": "ib", "1overfbe": "flicker"}
SPECTRUM = "onoise_spectrum"


class BenchError(RuntimeError):
    """A noise run whose figures cannot be trusted."""


def group_of(name):
    """The group of one per-device noise source of the raw file."""
    m = RESISTOR.fullmatch(name)
    if m:
        return "dummy" if m[1] == "d" else f"r{m[1]}"
    m = BIPOLAR.fullmatch(name)
    if m:
        return "dummy" if m[1] == "d" else f"q{m[1]}_{BIPOLAR_KINDS.get(m[2], 'other')}"
    m = BIPOLAR_RESISTOR.fullmatch(name)
    if m:
        return "dummy" if m[1] == "d" else f"q{m[1]}_other"
    if AMP.fullmatch(name):
        return "amp"
    if M0.fullmatch(name):
        return "m0"
    return "other"


def read_raw(path):
    """An ASCII raw file of one real plot: (names, points), each point a list of floats in the names'
    order. Names may repeat and may hold spaces."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: raw file not written")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise BenchError(f"{path}: raw file is empty")

    # Read the header up to the variable list
    header = {}
    k = 0
    while k < len(lines) and lines[k] != "Variables:":
        key, colon, value = lines[k].partition(":")
        if not colon:
            raise BenchError(f"{path}: line {k + 1} is not a header line: {lines[k]!r}")
        header[key.strip()] = value.strip()
        k += 1
    if k == len(lines):
        raise BenchError(f"{path}: no 'Variables:' line")
    if header.get("Flags") != "real":
        raise BenchError(f"{path}: flags {header.get('Flags')!r}, not a real plot")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no whole 'No. Variables' and 'No. Points' in the header") from None
    if count < 1 or points < 1:
        raise BenchError(f"{path}: {count} variables and {points} points")

    # Read the variables, one a line: tab, index, tab, name, tab, type
    names = []
    for index in range(count):
        k += 1
        text = lines[k] if k < len(lines) else "(end of file)"
        fields = text.split("\t")
        if len(fields) != 4 or fields[0] or fields[1] != str(index) or not fields[2]:
            raise BenchError(f"{path}: line {k + 1} is not variable {index}: {text!r}")
        names.append(fields[2])
    k += 1
    if k >= len(lines) or lines[k] != "Values:":
        raise BenchError(f"{path}: line {k + 1}: 'Values:' expected after {count} variables")

    # Read the values: the point's index before the first of each point, blank lines between points
    rows = []
    for point in range(points):
        row = []
        while k + 1 < len(lines) and not lines[k + 1].strip():
            k += 1
        for index in range(count):
            k += 1
            if k >= len(lines):
                raise BenchError(f"{path}: file ends inside point {point} ({len(row)} of {count} values)")
            fields = lines[k].split("\t")
            lead = str(point) if index == 0 else ""
            if len(fields) != 2 or fields[0].strip() != lead:
                raise BenchError(f"{path}: line {k + 1} is not value {index} of point {point}: {lines[k]!r}")
            try:
                value = float(fields[1])
            except ValueError:
                raise BenchError(f"{path}: line {k + 1}: {fields[1]!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path}: line {k + 1}: {fields[1]} is not a finite number")
            row.append(value)
        rows.append(row)
    extra = [n + 1 for n in range(k + 1, len(lines)) if lines[n].strip()]
    if extra:
        raise BenchError(f"{path}: line {extra[0]}: text after the last of {points} points")
    if names[0] != "frequency":
        raise BenchError(f"{path}: the first variable is {names[0]!r}, not frequency")
    return names, rows


def device_totals(names):
    """The names that are a device's sum: another name continues them with '_'."""
    unique = set(names)
    return {name for name in unique
            if any(other.startswith(name + "_") for other in unique)}


def group_noise(names, rows, source, freqs_hz=FREQS_HZ):
    """{freq: {total_v2_per_hz, groups_v2_per_hz, unmatched_v2_per_hz}} from the raw file's
    densities (V/rtHz), squared."""
    if SPECTRUM not in names:
        raise BenchError(f"{source}: no {SPECTRUM} vector")
    totals = device_totals(names)
    sources = [(k, name) for k, name in enumerate(names)
               if name.startswith("onoise_") and name not in totals and name != SPECTRUM]
    if not sources:
        raise BenchError(f"{source}: no per-device noise source (was the noise run given points per summary?)")
    noise = {}
    for freq in freqs_hz:
        found = [row for row in rows if math.isclose(row[0], freq, rel_tol=1e-6)]
        if len(found) != 1:
            raise BenchError(f"{source}: {len(found)} points at {freq:g} Hz, not one")
        row = found[0]
        groups = dict.fromkeys(GROUPS, 0.0)
        unmatched = {}
        for k, name in sources:
            power = row[k] ** 2
            group = group_of(name)
            groups[group] += power
            if group == "other":
                unmatched[name] = unmatched.get(name, 0.0) + power
        noise[freq] = {"total_v2_per_hz": row[names.index(SPECTRUM)] ** 2,
                       "groups_v2_per_hz": groups,
                       "unmatched_v2_per_hz": unmatched}
    return noise


def check_sums(noise, source, tol=SUM_TOL):
    """Raises unless the groups add up to the total at every frequency."""
    for freq, result in noise.items():
        total = result["total_v2_per_hz"]
        summed = sum(result["groups_v2_per_hz"].values())
        if not total > 0:
            raise BenchError(f"{source}: total output noise at {freq:g} Hz is {total!r}")
        if abs(summed / total - 1) > tol:
            raise BenchError(f"{source}: the groups at {freq:g} Hz add up to {summed:.6e} V^2/Hz, "
                             f"the total is {total:.6e} ({100 * (summed / total - 1):+.3f} %, limit {100 * tol:g} %)")


def count_units(path, prefix):
    try:
        _, _, devices = read_cell(path.read_text(), path)
    except CellError as err:
        raise BenchError(str(err)) from None
    return sum(1 for device in devices if device.name.upper().startswith(prefix))


def check_cells(params, cells_dir, params_path):
    """The cell files, after checking that their unit counts are the sizing's."""
    paths = [Path(cells_dir) / name for name in CELLS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path}: cell netlist not found")
    qarray, rarray = paths
    counts = [(qarray, "XQ1_", params["m1"]), (qarray, "XQ2_", params["n"] * params["m1"]),
              (rarray, "XR1_", params["r1_units"]), (rarray, "XR2_", params["r2_units"]),
              (rarray, "XR4_", params["r4_units"])]
    counts += [(rarray, f"XR3{part}_", params["r3_units"]) for part in "ABC"]
    for path, prefix, want in counts:
        got = count_units(path, prefix)
        if got != want:
            raise BenchError(f"{path}: {got} instances {prefix}*, {params_path} sizes {want}")
    return paths


def render(deck_text, cell_paths, en_nv, source=DECK):
    """The deck with the cells included by absolute path and en_nv set."""
    for path in cell_paths:
        line = f".include {path.name}"
        if deck_text.count(line + "\n") != 1:
            raise BenchError(f"{source}: no single line '{line}'")
        deck_text = deck_text.replace(line + "\n", f".include {path.resolve()}\n")
    deck_text, found = re.subn(r"^(\.param\s.*\ben_nv=)\S+", rf"\g<1>{en_nv!r}", deck_text, flags=re.M)
    if found != 1:
        raise BenchError(f"{source}: no single '.param ... en_nv=' line")
    return deck_text


def check_op(op, params, source):
    lo, hi = VREF_MV
    if not lo <= op["vref_mv"] <= hi:
        raise BenchError(f"{source}: VREF = {op['vref_mv']:.2f} mV, outside {lo:g} to {hi:g} mV (a failed operating point)")
    least = LEAST_IC_SHARE * params["ic_ua"]
    for name in ("ic1_ua", "ic2_ua"):
        if not op[name] >= least:
            raise BenchError(f"{source}: {name} = {op[name]:.4g} uA, under {least:g} uA (the zero-current state)")

    # Refuse a core fed past M0. An unclamped amplifier settled at g0 near 18 V with M0 off and V1 fed by
    # its drain leakage, and VREF and the collector currents looked right there.
    if not op["i_m0_ua"] >= op["ic1_ua"] + op["ic2_ua"]:
        raise BenchError(f"{source}: M0 carries {op['i_m0_ua']:.4g} uA, less than IC1 + IC2 "
                         f"({op['ic1_ua'] + op['ic2_ua']:.4g} uA), so V1 is not fed by M0")


def run_bench(params_path, cells_dir, en_nv, run_dir):
    """Runs the noise study once in run_dir.

    Returns {"run_dir": Path, "op": {OP_NAMES}, "ac": {AC_NAMES},
             "noise": {10.0 and 1000.0: {"total_v2_per_hz": float,
                                          "groups_v2_per_hz": {group: float for group in GROUPS},
                                          "unmatched_v2_per_hz": {name: float}}}}."""
    run_dir = Path(run_dir)
    try:
        params = load_params(params_path)
    except ParamsError as err:
        raise BenchError(str(err)) from None
    if "ic_ua" not in params:
        raise BenchError(f"{params_path}: missing key 'ic_ua'")
    if isinstance(en_nv, bool) or not isinstance(en_nv, (int, float)) or not math.isfinite(en_nv) or en_nv <= 0:
        raise BenchError(f"en_nv must be a positive number of nV/rtHz, got {en_nv!r}")

    # Render the deck
    print(f"noise_bench: {DECK.name} with cells from {cells_dir}, en = {en_nv:g} nV/rtHz")
    if not DECK.is_file():
        raise BenchError(f"{DECK}: deck not found")
    deck_text = render(DECK.read_text(), check_cells(params, cells_dir, params_path), float(en_nv), DECK)

    # Run ngspice in the run folder
    print(f"noise_bench: running ngspice in {run_dir}")
    figures = run_deck(deck_text, run_dir, OP_NAMES + NOISE_NAMES + AC_NAMES)
    out = run_dir / "deck.out"
    op = {name: figures[name] for name in OP_NAMES}
    check_op(op, params, out)
    print(f"noise_bench: op VREF {op['vref_mv']:.3f} mV, IC1 {op['ic1_ua']:.4f} uA, IC2 {op['ic2_ua']:.4f} uA")

    # Group the per-device contributions
    raw = run_dir / RAW
    names, rows = read_raw(raw)
    noise = group_noise(names, rows, raw)
    check_sums(noise, raw)
    for freq, label in FREQ_LABELS.items():
        printed_nv = figures[f"en_{label}_nv"]
        raw_nv = math.sqrt(noise[freq]["total_v2_per_hz"]) * 1e9
        if abs(raw_nv / printed_nv - 1) > EN_TOL:
            raise BenchError(f"{raw}: total at {freq:g} Hz is {raw_nv:.6g} nV/rtHz, {out} printed {printed_nv:.6g}")
        other = noise[freq]["groups_v2_per_hz"]["other"]
        if other:
            print(f"noise_bench: {len(noise[freq]['unmatched_v2_per_hz'])} sources at {freq:g} Hz match no rule "
                  f"({100 * other / noise[freq]['total_v2_per_hz']:.4f} % of the power), in 'other'")
    print(f"noise_bench: groups add up to the total within {100 * SUM_TOL:g} % at 10 Hz and 1 kHz")
    return {"run_dir": run_dir, "op": op, "ac": {name: figures[name] for name in AC_NAMES}, "noise": noise}


def table(result):
    """The groups at both frequencies as text: density and share of the power."""
    heads = ["group"] + [head for freq in FREQS_HZ for head in (f"{freq:g} Hz (nV/rtHz)", "share (%)")]
    rows = []
    for group in GROUPS + ("total",):
        row = [group]
        for freq in FREQS_HZ:
            entry = result["noise"][freq]
            power = entry["total_v2_per_hz"] if group == "total" else entry["groups_v2_per_hz"][group]
            row += [f"{math.sqrt(power) * 1e9:.3f}", f"{100 * power / entry['total_v2_per_hz']:.2f}"]
        rows.append(row)
    widths = [max(len(r[k]) for r in [heads] + rows) for k in range(len(heads))]
    lines = ["  ".join(text.ljust(w) if k == 0 else text.rjust(w) for k, (text, w) in enumerate(zip(r, widths)))
             for r in [heads] + rows]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description="Noise of the core with an ideal amplifier, by device group.")
    ap.add_argument("--params", default="data/bandgap.params.json")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--en-nv", type=float, default=32.0, help="amplifier input noise, nV/rtHz")
    ap.add_argument("--runs", default="build/runs/study/noise_ideal_amp")
    args = ap.parse_args(argv)
    try:
        result = run_bench(args.params, args.cells, args.en_nv, args.runs)
    except (BenchError, SpiceError) as err:
        print(f"{COMMAND}: {err}", file=sys.stderr)
        return 1
    op = result["op"]
    for name in OP_NAMES:
        print(f"{name} = {op[name]:.6g}")
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
