"""Prediction against ngspice"""
import argparse
import math
import sys
from pathlib import Path

from jiasize import core, size
from jiasize.devices import DEVICES_PATH, Devices, Mos, TableError
from jiasize.kit import KitError
from jiasize.noise import NoiseError, design_from
from jiasize.params import load_params
from jiasize.spice import SpiceError, read_table, run_deck

COMMAND = "python -m jiasize.report"
DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "prediction.sp"
CELLS = ("jia_qarray.spice", "jia_rarray.spice", "jia_amp.spice", "jia_startup.spice", "jia_bandgap.spice")
TYPICAL = size.Corner("tt", "res_typ", "hbt_typ")
VDD_V = 1.2
TEMP_C = 27
SLOPE_STEP_C = 1

# Bounds of the comparison
REL_TOL = 0.25
TC_TOL_PPM = 3.0
# The start-up pull-down's current, until it is read from a table
PULL_A = 0.1e-6


class ReportError(RuntimeError):
    """A comparison that cannot be made or that fails."""


def render(deck_text, cells_dir, source=DECK):
    """The deck with each cell included by its absolute path."""
    for name in CELLS:
        path = Path(cells_dir) / name
        if not path.is_file():
            raise ReportError(f"{path}: cell netlist not found")
        line = f".include {name}\n"
        if deck_text.count(line) != 1:
            raise ReportError(f"{source}: no single line '.include {name}'")
        deck_text = deck_text.replace(line, f".include {path.resolve()}\n")
    return deck_text


def slope_at(temps, values, temp_c, step=SLOPE_STEP_C):
    """A central difference of a swept value at temp_c."""
    where = {round(t, 6): v for t, v in zip(temps, values)}
    lo, hi = round(temp_c - step, 6), round(temp_c + step, 6)
    if lo not in where or hi not in where:
        raise ReportError(f"the sweep holds no points at {lo:g} and {hi:g} C")
    return (where[hi] - where[lo]) / (2 * step)


def box_tc_ppm(temps, values, ref_c=TEMP_C):
    where = {round(t, 6): v for t, v in zip(temps, values)}
    if ref_c not in where:
        raise ReportError(f"the sweep holds no point at {ref_c:g} C")
    return (max(values) - min(values)) / (where[ref_c] * (max(temps) - min(temps))) * 1e6


def simulate(cells_dir, run_dir):
    """VREF and the supply current at 27 C, and the slopes and box TC of the sweep, from ngspice."""
    if not DECK.is_file():
        raise ReportError(f"{DECK}: deck not found")
    figures = run_deck(render(DECK.read_text(), cells_dir), run_dir, ("vref_mv", "iq_ua"))
    t = read_table(Path(run_dir) / "sweep.dat", ("temp-sweep", "v(xdut.b1)", "v(xdut.b2)", "v(vref)"))
    temps, b1, b2, vref = t["temp-sweep"], t["v(xdut.b1)"], t["v(xdut.b2)"], t["v(vref)"]
    if min(vref) < 0.15:
        raise ReportError(f"{run_dir}/sweep.dat: VREF falls to {min(vref) * 1e3:.1f} mV, so the core left its running state")
    ptat = [x - y + z for x, y, z in zip(b1, b2, vref)]
    return {"vref_mv": figures["vref_mv"], "iq_ua": figures["iq_ua"],
            "dvbe1_dt_mv_per_k": slope_at(temps, b1, TEMP_C) * 1e3,
            "ptat_mv_per_k": slope_at(temps, ptat, TEMP_C) * 1e3,
            "total_mv_per_k": slope_at(temps, vref, TEMP_C) * 1e3, "tc_ppm": box_tc_ppm(temps, vref)}


def predict(dev, mos, design, sizes):
    """The sizing's own figures at tt and 27 C."""
    def op(temp_c):
        return size.operating_point(dev, design, TYPICAL, temp_c)
    hot, cold, mid = op(TEMP_C + SLOPE_STEP_C), op(TEMP_C - SLOPE_STEP_C), op(TEMP_C)
    step = 2 * SLOPE_STEP_C
    ratio = design.r2_ohm / design.r1_ohm
    dvbe1 = (hot["vbe1_v"] - cold["vbe1_v"]) / step
    ptat = ((hot["vbe1_v"] - hot["vbe2_v"]) - (cold["vbe1_v"] - cold["vbe2_v"])) / step
    curve = size.vref_curve(dev, design, TYPICAL, size.sweep_temps(dev))
    iq = core.supply_current_a(dev, mos, design, sizes, "mos_tt", TYPICAL.res, TYPICAL.hbt, TEMP_C, VDD_V, PULL_A)
    return {"vref_mv": mid["vref_v"] * 1e3, "iq_ua": iq * 1e6, "dvbe1_dt_mv_per_k": dvbe1 * 1e3,
            "ctat_mv_per_k": ratio * dvbe1 * 1e3, "ptat_mv_per_k": ptat * 1e3,
            "total_mv_per_k": (ratio * dvbe1 + ptat) * 1e3, "tc_ppm": size.box_tc_ppm(curve), "ratio": ratio}


def compare(pred, sim, tol=REL_TOL, tc_tol=TC_TOL_PPM):
    """Rows (figure, predicted, simulated, difference, bound, verdict)."""
    ratio = pred["ratio"]
    sim_ctat = ratio * sim["dvbe1_dt_mv_per_k"]
    rows = []

    def relative(name, p, s, ref=None):
        base = abs(s) if ref is None else abs(ref)
        if not base > 0:
            raise ReportError(f"{name}: the simulated reference is zero, so no relative bound applies")
        diff = (p - s) / base
        rows.append((name, p, s, diff, f"{tol * 100:g} %" + ("" if ref is None else " of the PTAT term"),
                     abs(diff) <= tol))
    relative("VREF (mV)", pred["vref_mv"], sim["vref_mv"])
    relative("supply current (uA)", pred["iq_ua"], sim["iq_ua"])
    relative("CTAT term (R2/R1) dVBE1/dT (mV/K)", pred["ctat_mv_per_k"], sim_ctat)
    relative("PTAT term d(VBE1 - VBE2)/dT (mV/K)", pred["ptat_mv_per_k"], sim["ptat_mv_per_k"])
    relative("total slope (mV/K)", pred["total_mv_per_k"], sim["total_mv_per_k"], ref=sim["ptat_mv_per_k"])
    gap = pred["tc_ppm"] - sim["tc_ppm"]
    rows.append(("box TC (ppm/C)", pred["tc_ppm"], sim["tc_ppm"], gap, f"{tc_tol:g} ppm/C", abs(gap) <= tc_tol))
    return rows


def report(rows, pred, sim, params_path):
    lines = ["# Prediction against ngspice", "",
             f"This page is generated by `make report` (`{COMMAND}`) from `{params_path}`, the device tables and "
             "an ngspice run of `cells/jia_bandgap.spice` (`benches/studies/prediction.sp`) at tt, 27 C and 1.2 V. "
             "To change it, change the generator and run `make report` again rather than editing the file.", "",
             "The sizing's model holds the amplifier ideal and takes every current from the device tables. A "
             "zero-TC design has a total slope near zero, where a relative match means nothing, so the slope is "
             "compared term by term, and the total against the PTAT term's magnitude.", "",
             "| figure | predicted | ngspice | difference | bound | verdict |", "|---|---|---|---|---|---|"]
    for name, p, s, diff, bound, ok in rows:
        shown = f"{diff:+.2f} ppm/C" if name.startswith("box TC") else f"{diff * 100:+.2f} %"
        lines.append(f"| {name} | {p:.4g} | {s:.4g} | {shown} | {bound} | {'pass' if ok else 'FAIL'} |")
    lines += ["", f"ngspice's dVBE1/dT at 27 C is {sim['dvbe1_dt_mv_per_k']:.4f} mV/K against the tables' "
              f"{pred['dvbe1_dt_mv_per_k']:.4f} mV/K.", ""]
    return "\n".join(lines)


def sizes_from(params, path):
    try:
        return core.Sizes(**{k: params[k] for k in core.Sizes.__dataclass_fields__})
    except KeyError as err:
        raise ReportError(f"{path}: no key {err}") from None


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description="The sizing's prediction against ngspice.")
    ap.add_argument("--devices", default=str(DEVICES_PATH))
    ap.add_argument("--params", default="data/bandgap.params.json")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--out", default="data")
    ap.add_argument("--runs", default="build/runs/report")
    args = ap.parse_args(argv)
    try:
        design, _ = design_from(args.params)
        sizes = sizes_from(load_params(args.params), args.params)
        pred = predict(Devices(args.devices), Mos(args.devices), design, sizes)
        print("report: ngspice op and temperature sweep at tt")
        sim = simulate(args.cells, args.runs)
        rows = compare(pred, sim)
        text = report(rows, pred, sim, args.params)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        tmp = out / ".prediction.md.tmp"
        tmp.write_text(text)
        tmp.replace(out / "prediction.md")
    except (ReportError, NoiseError, TableError, SpiceError, KitError, size.SizeError, core.CoreError) as err:
        print(f"report: error: {err}", file=sys.stderr)
        return 2
    for name, p, s, diff, bound, ok in rows:
        print(f"report: {name}: predicted {p:.4g}, ngspice {s:.4g} ({'pass' if ok else 'FAIL'}, bound {bound})")
    return 0 if all(r[5] for r in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
