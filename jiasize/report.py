"""Prediction against ngspice"""
import argparse
import math
import re
import sys
from pathlib import Path

from jiasize import core, model
from jiasize.devices import DEVICES_PATH, Devices, Mos, TableError
from jiasize.kit import KitError
from jiasize.netlist import writer_of
from jiasize.noise import NoiseError, design_from
from jiasize.noise_bench import BenchError
from jiasize.params import load_params
from jiasize.spice import SpiceError, read_table, run_deck

COMMAND = "python -m jiasize.report"
DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "prediction.sp"
CELLS = ("jia_qarray.spice", "jia_rarray.spice", "jia_amp.spice", "jia_startup.spice", "jia_bandgap.spice")
TYPICAL = model.Corner("tt", "res_typ", "hbt_typ")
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
    """The sizing's box TC (model.box_tc_ppm) of a swept curve."""
    curve = {round(t, 6): v for t, v in zip(temps, values)}
    if ref_c not in curve:
        raise ReportError(f"the sweep holds no point at {ref_c:g} C")
    return model.box_tc_ppm(curve)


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
    from jiasize.noise_bench import read_raw
    raw = Path(run_dir) / "noise.raw"
    names, rows = read_raw(raw)
    if len(rows) != 1:
        raise ReportError(f"{raw}: {len(rows)} frequencies, not the one at 1 kHz")
    freq = rows[0][names.index("frequency")] if "frequency" in names else None
    if freq is None or abs(freq - 1e3) > 1e-6:
        raise ReportError(f"{raw}: the noise is at {freq!r} Hz, not at 1 kHz")
    noise_groups_v2, noise_total = noise_groups(names, rows[0], raw)
    return {"noise_groups": noise_groups_v2, "noise_total": noise_total,
            "vref_mv": figures["vref_mv"], "iq_ua": figures["iq_ua"],
            "dvbe1_dt_mv_per_k": slope_at(temps, b1, TEMP_C) * 1e3,
            "ptat_mv_per_k": slope_at(temps, ptat, TEMP_C) * 1e3,
            "total_mv_per_k": slope_at(temps, vref, TEMP_C) * 1e3, "tc_ppm": box_tc_ppm(temps, vref)}


def predict(dev, mos, design, sizes):
    """The sizing's own figures at tt and 27 C."""
    def op(temp_c):
        return model.operating_point(dev, design, TYPICAL, temp_c)
    hot, cold, mid = op(TEMP_C + SLOPE_STEP_C), op(TEMP_C - SLOPE_STEP_C), op(TEMP_C)
    step = 2 * SLOPE_STEP_C
    ratio = design.r2_ohm / design.r1_ohm
    dvbe1 = (hot["vbe1_v"] - cold["vbe1_v"]) / step
    ptat = ((hot["vbe1_v"] - hot["vbe2_v"]) - (cold["vbe1_v"] - cold["vbe2_v"])) / step
    curve = model.vref_curve(dev, design, TYPICAL, model.sweep_temps(dev))
    iq = core.supply_current_a(dev, mos, design, sizes, "mos_tt", TYPICAL.res, TYPICAL.hbt, TEMP_C, VDD_V, PULL_A)
    return {"vref_mv": mid["vref_v"] * 1e3, "iq_ua": iq * 1e6, "dvbe1_dt_mv_per_k": dvbe1 * 1e3,
            "ctat_mv_per_k": ratio * dvbe1 * 1e3, "ptat_mv_per_k": ptat * 1e3,
            "total_mv_per_k": (ratio * dvbe1 + ptat) * 1e3, "tc_ppm": model.box_tc_ppm(curve), "ratio": ratio}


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


# ---- noise at 1 kHz, group by group ----

NOISE_GROUPS = ("amp", "r1_r2", "r4", "r3", "q1", "q2", "m0", "startup", "rz", "dummy")
NOISE_SHARE = 0.05
SUM_TOL = 0.01
# Per-device sums of the noise summary; a per-source vector carries a suffix after these
DEVICE_SUM = re.compile(r"^onoise_(?:q\.(?P<q>.+)\.qnpn13g2|r\.(?P<r>.+)\.(?:rt|rsub)|n\.(?P<n>.+)\.(?:nr1|nsg13_lv_[np]mos))$")
PATH_GROUPS = ((r"xdut\.xamp\.", "amp"), (r"xdut\.xrarray\.xr[12]_", "r1_r2"), (r"xdut\.xrarray\.xr4_", "r4"),
               (r"xdut\.xrarray\.xr3[abc]_", "r3"), (r"xdut\.xqarray\.xq1_", "q1"), (r"xdut\.xqarray\.xq2_", "q2"),
               (r"xdut\.x(?:qarray\.xqd|rarray\.xrd)_", "dummy"), (r"xdut\.xm0$", "m0"), (r"xdut\.xstartup\.", "startup"),
               (r"xdut\.xrz$", "rz"))


def noise_groups(names, values, source):
    """ngspice's per-device noise at one frequency in the groups of the comparison (V^2/Hz), with the total."""
    if "onoise_spectrum" not in names:
        raise ReportError(f"{source}: no onoise_spectrum")
    total = values[names.index("onoise_spectrum")] ** 2
    groups = dict.fromkeys(NOISE_GROUPS, 0.0)
    groups["other"] = 0.0
    for name, value in zip(names, values):
        m = DEVICE_SUM.match(name)
        if not m:
            continue
        path = m.group("q") or m.group("r") or m.group("n")
        group = next((g for pattern, g in PATH_GROUPS if re.match(pattern, path)), "other")
        groups[group] += value ** 2
    if not total > 0 or abs(sum(groups.values()) / total - 1) > SUM_TOL:
        raise ReportError(f"{source}: the devices add up to {sum(groups.values()):.4g} V^2/Hz against a total of "
                          f"{total:.4g}")
    return groups, total


def predicted_noise_groups(port):
    """The port's sum in the same groups; M0, the start-up, Rz and the dummies are not in the sum."""
    def both(name):
        return port[name] + port.get(f"{name}_flicker", 0.0)
    groups = {"amp": port["amp"], "r1_r2": both("r1") + both("r2"), "r4": both("r4"),
              "r3": both("r3a") + both("r3b") + both("r3c"),
              "q1": port["q1_base_shot"] + port["q1_flicker"] + port["q1_collector_shot"],
              "q2": port["q2_base_shot"] + port["q2_flicker"] + port["q2_collector_shot"],
              "m0": 0.0, "startup": 0.0, "rz": 0.0, "dummy": 0.0, "other": 0.0}
    return groups


def compare_noise(pred, sim, sim_total, tol=REL_TOL, share=NOISE_SHARE):
    """Rows (group, predicted, simulated, share, difference, verdict): the total first, then every group;
    a group above `share` of the simulated power is judged within `tol` of its power."""
    pred_total = sum(pred.values())
    rows = [("total", pred_total, sim_total, 1.0, pred_total / sim_total - 1,
             abs(pred_total / sim_total - 1) <= tol)]
    for g in list(NOISE_GROUPS) + ["other"]:
        part = sim[g] / sim_total
        if part > share:
            diff = pred[g] / sim[g] - 1
            rows.append((g, pred[g], sim[g], part, diff, abs(diff) <= tol))
        else:
            rows.append((g, pred[g], sim[g], part, None, None))
    return rows


def report(rows, pred, sim, params_path, noise_rows=None, amp_parts=None, writer=None):
    lines = ["# Prediction against ngspice", "",
             f"This page is generated by `make report` (`{COMMAND}`) from `{params_path}`, the device tables and "
             "an ngspice run of `cells/jia_bandgap.spice` (`benches/studies/prediction.sp`) at tt, 27 C and 1.2 V. "
             "To change it, change the generator and run `make report` again rather than editing the file.", "",
             f"The cells simulated here: {writer}.", "",
             "The sizing's model holds the amplifier ideal and takes every current from the device tables. A "
             "zero-TC design has a total slope near zero, where a relative match means nothing, so the slope is "
             "compared term by term, and the total against the PTAT term's magnitude.", "",
             "| figure | predicted | ngspice | difference | bound | verdict |", "|---|---|---|---|---|---|"]
    for name, p, s, diff, bound, ok in rows:
        shown = f"{diff:+.2f} ppm/C" if name.startswith("box TC") else f"{diff * 100:+.2f} %"
        lines.append(f"| {name} | {p:.4g} | {s:.4g} | {shown} | {bound} | {'pass' if ok else 'FAIL'} |")
    lines += ["", f"ngspice's dVBE1/dT at 27 C is {sim['dvbe1_dt_mv_per_k']:.4f} mV/K against the tables' "
              f"{pred['dvbe1_dt_mv_per_k']:.4f} mV/K.", ""]
    if noise_rows:
        lines += ["## Noise at 1 kHz", "",
                  "The prediction is the port's sum (`jiasize/noise.py`) with the amplifier's own noise: its input "
                  "pair and its loads, the loads referred to the input through (gm_load / gm_in)^2, each with its "
                  "1/f density from `data/devices/mos_flicker.csv` and its channel's white noise. ngspice's noise "
                  "summary gives every device's part, grouped by cell and resistor. A group above "
                  f"{NOISE_SHARE * 100:g} % of the power must match within {REL_TOL * 100:g} % of its power, as the "
                  "total must.", "",
                  "| group | predicted (nV/rtHz) | ngspice (nV/rtHz) | share of the power | difference in power | verdict |",
                  "|---|---|---|---|---|---|"]
        for g, p, s_, part, diff, ok in noise_rows:
            verdict = "below the share" if ok is None else ("pass" if ok else "FAIL")
            shown = "" if diff is None else f"{diff * 100:+.1f} %"
            lines.append(f"| {g} | {math.sqrt(p) * 1e9:.2f} | {math.sqrt(s_) * 1e9:.2f} | {part * 100:.1f} % | "
                         f"{shown} | {verdict} |")
        if amp_parts:
            total = sum(amp_parts.values())
            lines += ["", "The amplifier's input-referred noise at 1 kHz, part by part:", "",
                      "| part | nV/rtHz | share of En^2 |", "|---|---|---|"]
            lines += [f"| {k} | {math.sqrt(v) * 1e9:.2f} | {v / total * 100:.1f} % |" for k, v in amp_parts.items()]
        lines.append("")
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
        dev, mos = Devices(args.devices), Mos(args.devices)
        pred = predict(dev, mos, design, sizes)
        try:
            writer = writer_of(args.cells)
        except ValueError as err:
            raise ReportError(str(err)) from None
        print(f"report: the cells: {writer}")
        print("report: ngspice op and temperature sweep at tt")
        sim = simulate(args.cells, args.runs)
        rows = compare(pred, sim)
        from jiasize import noise
        sized = noise.sized_point(dev, mos, design, sizes)
        noise_rows = compare_noise(predicted_noise_groups(sized["port"]), sim["noise_groups"], sim["noise_total"])
        rows_all = rows + [(f"noise group {r[0]} (V^2/Hz)", r[1], r[2], r[4], f"{REL_TOL * 100:g} %", r[5])
                           for r in noise_rows if r[5] is not None]
        text = report(rows, pred, sim, args.params, noise_rows, sized["amp_parts"], writer)
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        tmp = out / ".prediction.md.tmp"
        tmp.write_text(text)
        tmp.replace(out / "prediction.md")
    except (ReportError, NoiseError, TableError, SpiceError, KitError, model.SizeError, core.CoreError, BenchError) as err:
        print(f"report: error: {err}", file=sys.stderr)
        return 2
    for name, p, s, diff, bound, ok in rows_all:
        print(f"report: {name}: predicted {p:.4g}, ngspice {s:.4g} ({'pass' if ok else 'FAIL'}, bound {bound})")
    return 0 if all(r[5] for r in rows_all) else 1


if __name__ == "__main__":
    sys.exit(main())
