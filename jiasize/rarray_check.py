"""jia_rarray resistance check"""
import argparse
import sys
from pathlib import Path

from jiasize.characterise import rppd_hand_ohm
from jiasize.kit import KitError
from jiasize.netlist.direct import RARRAY_ENDS, RARRAY_PORTS, rarray_grid
from jiasize.params import ParamsError, load_params
from jiasize.spice import SpiceError, run_many

# Extracted against schematic. signoff's LVS does not compare resistor bodies, so this check does:
# each resistor within VALUE_TOL, and within RATIO_TOL the ratios that set VREF and its TC (R2/R1)
# and IC1 = IC2 (R3a/R3b, R3c/R3b). HAND_TOL bounds the schematic's unit bar against Rsh L / W + heads.
VALUE_TOL = 0.005
RATIO_TOL = 0.002
HAND_TOL = 0.02
RATIOS = (("R2", "R1"), ("R3A", "R3B"), ("R3C", "R3B"))
DRIVE_V = 0.1   # small, so that the bars' field dependence does not move the values


class CheckError(RuntimeError):
    """A netlist that cannot be measured."""


def deck(netlist_path, corner="res_typ"):
    """One instance of jia_rarray a resistor, driven across that resistor's two ports.

    The array's resistors form a tree between its ports, so the path between two ports is the resistor
    alone."""
    lines = [f"jia_rarray resistance check: each resistor between its ports ({netlist_path.name})",
             f".param vdrive={DRIVE_V}",
             f".lib cornerRES.lib {corner}",
             f".include {netlist_path.resolve()}"]
    for name, (hi, lo) in RARRAY_ENDS.items():
        nodes = []
        for port in RARRAY_PORTS:
            nodes.append(f"hi_{name}" if port == hi else "0" if port == lo else f"{name}_{port}")
        lines.append(f"X{name} {' '.join(nodes)} jia_rarray")
        lines.append(f"V{name} hi_{name} 0 dc {{vdrive}}")
    lines += [".control", "op"]
    for name in RARRAY_ENDS:
        lines.append(f"let r_{name.lower()}_ohm = {DRIVE_V} / abs(i(V{name}))")
        lines.append(f"print r_{name.lower()}_ohm")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: netlist not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise CheckError(f"{path}: netlist is empty")
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt jia_rarray")]
    if not heads:
        raise CheckError(f"{path}: no .subckt jia_rarray in the netlist")
    if tuple(heads[0][2:]) != RARRAY_PORTS:
        raise CheckError(f"{path}: jia_rarray's ports are {' '.join(heads[0][2:])}, not {' '.join(RARRAY_PORTS)}")
    return path


def measure(netlist_paths, run_dir):
    """{label: {resistor: ohms}} for each netlist, from one ngspice run each."""
    names = tuple(f"r_{name.lower()}_ohm" for name in RARRAY_ENDS)
    jobs = [(deck(read_netlist(path)), Path(run_dir) / label, names) for label, path in netlist_paths.items()]
    results = run_many(jobs)
    return {label: {name: res[f"r_{name.lower()}_ohm"] for name in RARRAY_ENDS}
            for label, res in zip(netlist_paths, results)}


def compare(schematic_ohm, extracted_ohm, value_tol=VALUE_TOL, ratio_tol=RATIO_TOL):
    """Rows (what, schematic, extracted, deviation, limit, ok) and the worst row by deviation/limit."""
    rows = []
    for name in RARRAY_ENDS:
        s, e = schematic_ohm[name], extracted_ohm[name]
        if not s > 0:
            raise CheckError(f"{name}: schematic value {s!r} is not a positive resistance")
        dev = e / s - 1
        rows.append((f"{name} ohm", s, e, dev, value_tol, abs(dev) <= value_tol))
    for a, b in RATIOS:
        rs, re_ = schematic_ohm[a] / schematic_ohm[b], extracted_ohm[a] / extracted_ohm[b]
        dev = re_ / rs - 1
        rows.append((f"{a}/{b}", rs, re_, dev, ratio_tol, abs(dev) <= ratio_tol))
    worst = max(rows, key=lambda row: abs(row[3]) / row[4])
    return rows, worst


def unit_counts(params):
    grid = rarray_grid(params)
    return {name: sum(row.count(name) for row in grid) for name in RARRAY_ENDS}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m jiasize.rarray_check",
                                 description="Compares jia_rarray's extracted resistors with the schematic.")
    ap.add_argument("--extracted", default="build/extracted/jia_rarray.spice")
    ap.add_argument("--schematic", default="cells/jia_rarray.spice")
    ap.add_argument("--params", default="data/bandgap.params.json")
    ap.add_argument("--run-dir", default="build/runs/rarray_check")
    args = ap.parse_args(argv)
    try:
        params = load_params(args.params)
        ohm = measure({"schematic": args.schematic, "extracted": args.extracted}, args.run_dir)
        rows, worst = compare(ohm["schematic"], ohm["extracted"])
        counts = unit_counts(params)
        unit_sim = ohm["schematic"]["R1"] / counts["R1"]
        unit_hand = rppd_hand_ohm("res_typ", params["rppd_unit_w_um"], params["rppd_unit_l_um"])
    except (CheckError, SpiceError, ParamsError, KitError) as err:
        print(f"rarray_check: error: {err}", file=sys.stderr)
        return 2
    print(f"rarray_check: {args.extracted} against {args.schematic} (ngspice .op, res_typ, {DRIVE_V} V)")
    print(f"{'item':10} {'schematic':>12} {'extracted':>12} {'deviation':>10} {'limit':>7}")
    for what, s, e, dev, tol, ok in rows:
        print(f"{what:10} {s:12.6g} {e:12.6g} {dev * 100:9.3f}% {tol * 100:6.1f}% {'ok' if ok else 'FAIL'}")
    hand_dev = unit_sim / unit_hand - 1
    print(f"unit bar: {unit_sim:.1f} ohm simulated (R1 / {counts['R1']}), {unit_hand:.1f} ohm by hand "
          f"(Rsh L / Weff + 2 heads), {hand_dev * 100:.2f}% (limit {HAND_TOL * 100:.0f}%)")
    failed = [row[0] for row in rows if not row[5]]
    if abs(hand_dev) > HAND_TOL:
        failed.append("unit bar against the hand value")
    if failed:
        print(f"rarray_check: FAIL {', '.join(failed)}; worst {worst[0]} at {worst[3] * 100:.3f}%", file=sys.stderr)
        return 1
    print(f"rarray_check: PASS; worst {worst[0]} at {worst[3] * 100:.3f}% of {worst[4] * 100:.1f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
