"""Bipolar and resistor sizing"""
import json
import math
import os
import re
import subprocess
from pathlib import Path

from jiasize import equations as eq
from jiasize.kit import kit_root, model_param
from jiasize.model import (Design, MARGIN_SIGMA, RATIO_TOL, REF_TEMP_C, R_SEARCH, SizeError, TYPICAL_CORNER,
                            VREF_AIM_MV, VREF_CENTRE_MV, VSAT_M0_V, box_tc_ppm, check_current, check_divider,
                            check_margin, check_ratio, check_tc, check_vddmin, check_vref_window, excursion_v,
                            golden_min, greatest, nominal_design, operating_point, sweep_temps, vref_curve)
from jiasize.spice import run_many

# The command that writes the params file
COMMAND = "python -m jiasize.size"

# Design search
N_FIRST, N_LAST = 8, 40
M1_CHOICES = (4, 6, 8, 10, 12, 14, 16)
IC_CHOICES_UA = (6.0, 5.5, 5.0, 4.5, 4.0, 3.5, 3.0)

# Budgets and allowances until the amplifier and start-up are drawn
CURRENT_AIM_UA = 20.0
AMP_ALLOWANCE_UA = 4.0
STARTUP_ALLOWANCE_UA = 0.5
# Amplifier offset allowance: input pair and mirror loads of 20 um2 each, the loads entering at half
# the input pair's gm (a load held in strong inversion)
AMP_PAIR_AREA_UM2 = 20.0
AMP_LOAD_AREA_UM2 = 20.0
AMP_LOAD_GM_RATIO = 0.5

# Mismatch budget
WINDOW = 0.02             # the lv_yield row's window, 2 % of typical VREF
MC_SEEDS = tuple(range(4001, 4201))
MC_TEMP_C = 105

# Whole units
R1_SPAN = 0.15            # R1's count is searched within this share of R1 / Ru
REALISE_STEPS = 4
ROW_CHOICES = (20, 22, 24, 26, 28, 30, 32)
DIVIDER_MAX_UNITS = 40

# Area allowances: Miller cap of 5 pF (the probe's), amplifier and start-up, and routing on top
CC_PF = 5.0
CMIM_SPACE_UM = 2.0
AMP_STARTUP_AREA_UM2 = 2000.0
ROUTING_SHARE = 0.20


def solve_r2_over_r1(dev, n, m1, ic_a, corner, temps):
    """R2/R1 of least box TC at one corner, the whole design following R2/R1."""
    def tc(r):
        return box_tc_ppm(vref_curve(dev, nominal_design(dev, n, m1, ic_a, r), corner, temps))
    return golden_min(tc, *R_SEARCH)


def resolve_r2(dev, design, corner, temps):
    """R2/R1 of least box TC with R1, R3 and R4 held."""
    def tc(r):
        return box_tc_ppm(vref_curve(dev, design.with_r2(r * design.r1_ohm), corner, temps))
    return golden_min(tc, *R_SEARCH)


def eq3_design(dev, n, m1, ic_a):
    """R2/R1 by (3) as published, from dVBE1/dT at Q1's unit current at 27 C and (k/q) ln(N)."""
    slope = dev.npn.dvbe_dt_v_per_k("hbt_typ", ic_a / m1, REF_TEMP_C)
    return eq.eq3_r2_over_r1_zero_tc(slope, n)


# ---- mismatch ----

def mismatch_deck(m1, n, ic1_a, ic2_a):
    # selft=0: the self-heating node printed "The temperature limiting function received NaN" at these
    # currents, where the power is a few nW a unit.
    q1 = "\n".join(f"XQ1_{k} b1 b1 0 0 npn13G2 Nx=1 selft=0" for k in range(m1))
    q2 = "\n".join(f"XQ2_{k} b2 b2 0 0 npn13G2 Nx=1 selft=0" for k in range(n * m1))
    return f"""jia sizing mismatch: Q1 of {m1} units and Q2 of {n * m1} units, {MC_TEMP_C} C
.lib cornerHBT.lib hbt_typ_mismatch
.temp {MC_TEMP_C}
I1 0 b1 dc {ic1_a!r}
{q1}
I2 0 b2 dc {ic2_a!r}
{q2}
.control
op
let vbe1_v = v(b1)
let vbe2_v = v(b2)
print vbe1_v vbe2_v
.endc
.end
"""


def run_mismatch(m1, n, ic1_a, ic2_a, run_dir, workers):
    """VBE1 and VBE2 of every seed, [(vbe1_v, vbe2_v)], from one ngspice run a seed."""
    deck = mismatch_deck(m1, n, ic1_a, ic2_a)
    jobs = [(deck, Path(run_dir) / f"m1_{m1}_n_{n}" / str(seed), ("vbe1_v", "vbe2_v"), seed) for seed in MC_SEEDS]
    return [(r["vbe1_v"], r["vbe2_v"]) for r in run_many(jobs, workers)]


def sigma(values):
    if len(values) < 2:
        raise SizeError(f"a sigma needs two samples or more, got {len(values)}")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def kit_offset_coefficients_v_um():
    """A_VT of sg13_lv_nmos and sg13_lv_pmos (V um), from the kit's mismatch library."""
    return {kind: model_param("sg13g2_moslv_mismatch.lib", f"sg13g2_lv_{kind}_delvto_mm") for kind in ("nmos", "pmos")}


def amp_offset_sigma_v(coefficients):
    """The input pair's and the loads' threshold spread, each pair sqrt(2) of one device's."""
    pair = coefficients["nmos"] / math.sqrt(AMP_PAIR_AREA_UM2)
    load = AMP_LOAD_GM_RATIO * coefficients["pmos"] / math.sqrt(AMP_LOAD_AREA_UM2)
    return math.sqrt(2) * math.hypot(pair, load)


SENSITIVITY_STEP = {"vbe1": 1e-3, "vbe2": 1e-3, "vos": 1e-3,
                    "r1": 1e-3, "r2": 1e-3, "r4": 1e-3, "r3a": 1e-3, "r3b": 1e-3, "r3c": 1e-3}


def sensitivities(dev, design, corner, temp_c):
    """dVREF per unit of each offset (V/V, or V per share of a resistor), central differences."""
    out = {}
    for name, step in SENSITIVITY_STEP.items():
        up = operating_point(dev, design, corner, temp_c, {name: step})["vref_v"]
        down = operating_point(dev, design, corner, temp_c, {name: -step})["vref_v"]
        out[name] = (up - down) / (2 * step)
    return out


def vref_sigma(sens, samples, counts, rppd_sigma, amp_sigma_v):
    """sigma(VREF) and its parts (V): the bipolars from the samples, each resistor of n units at
    rppd_sigma / sqrt(n), the amplifier's offset allowance."""
    mean1 = sum(s[0] for s in samples) / len(samples)
    mean2 = sum(s[1] for s in samples) / len(samples)
    parts = {"bipolars": sigma([sens["vbe1"] * (v1 - mean1) + sens["vbe2"] * (v2 - mean2) for v1, v2 in samples])}
    for name in ("r1", "r2", "r4", "r3a", "r3b", "r3c"):
        units = counts["r3_units" if name.startswith("r3") else f"{name}_units"]
        parts[name] = abs(sens[name]) * rppd_sigma / math.sqrt(units)
    parts["amplifier"] = abs(sens["vos"]) * amp_sigma_v
    return math.sqrt(sum(p * p for p in parts.values())), parts


def mismatch_margin(vref_typ_v, excursion, sigma_v):
    """(2 % window less the TC excursion from 27 C) / sigma(VREF)."""
    if not sigma_v > 0:
        raise SizeError(f"sigma(VREF) {sigma_v!r} V is not positive")
    return (WINDOW * vref_typ_v - excursion) / sigma_v


# ---- whole units ----

def unit_bar_ohm(dev):
    return dev.rppd.r_ohm("res_typ", REF_TEMP_C)


def ratio_counts(r2_over_r1, r1_units_aim):
    """(n1, n2) within R1_SPAN of the aimed R1 count with n2 / n1 nearest r2_over_r1; ties go to
    the count nearest the aim."""
    lo = max(1, math.floor(r1_units_aim * (1 - R1_SPAN)))
    hi = math.ceil(r1_units_aim * (1 + R1_SPAN))
    best = None
    for n1 in range(lo, hi + 1):
        n2 = max(1, round(r2_over_r1 * n1))
        score = (abs(n2 / n1 / r2_over_r1 - 1), abs(n1 - r1_units_aim))
        if best is None or score < best[0]:
            best = (score, n1, n2)
    return best[1], best[2]


def realise(dev, design, corner, temps):
    """Whole-unit counts and the realised design; R2/R1 solved again at the realised R1, R3 and R4."""
    ru = unit_bar_ohm(dev)
    n3 = max(1, round(design.r3_ohm / ru))
    n4 = max(1, round(design.r4_ohm / ru))
    target = design.r2_over_r1
    for _ in range(REALISE_STEPS):
        n1, n2 = ratio_counts(target, design.r1_ohm / ru)
        held = Design(design.n, design.m1, design.ic_a, n1 * ru, n2 * ru, n3 * ru, n4 * ru)
        solved = resolve_r2(dev, held, corner, temps)
        residual = (n2 / n1) / solved - 1
        if abs(residual) <= RATIO_TOL:
            break
        target = solved
    counts = {"r1_units": n1, "r2_units": n2, "r3_units": n3, "r4_units": n4}
    return held, counts, solved, residual


def row_units(counts):
    """The even row length of least filler for jia_rarray; ties go to the longer row (fewer rows)."""
    from jiasize.arrays import DUMMY, rarray_pattern
    best = None
    for units in ROW_CHOICES:
        grid = rarray_pattern(counts["r1_units"], counts["r2_units"], counts["r4_units"], counts["r3_units"], units)
        filler = sum(row.count(DUMMY) for row in grid) - 2 * len(grid)
        if best is None or (filler, -units) < best[0]:
            best = ((filler, -units), units)
    return best[1]


def ldo_divider(ratio_aim):
    """(top, bottom) whole units with (top + bottom) / bottom nearest ratio_aim, at most
    DIVIDER_MAX_UNITS in all; ties go to fewer units."""
    best = None
    for total in range(2, DIVIDER_MAX_UNITS + 1):
        for bottom in range(1, total):
            error = (total / bottom) / ratio_aim - 1
            if best is None or abs(error) < best[0] - 1e-12:
                best = (abs(error), total - bottom, bottom, error)
    return best[1], best[2], best[3]


# ---- area ----

def area_sum(array_um2, cmim):
    """Arrays as drawn, the Miller cap at the least density (cap_bcs), the amplifier and start-up
    allowance, and routing on top."""
    density = cmim.ff_per_um2("cap_bcs")
    w_um, l_um = cmim.unit_um
    units = math.ceil(CC_PF * 1e3 / (density * w_um * l_um))
    cap_um2 = units * (w_um + CMIM_SPACE_UM) * (l_um + CMIM_SPACE_UM)
    parts = dict(array_um2)
    parts["miller_cap"] = cap_um2
    parts["amplifier_startup"] = AMP_STARTUP_AREA_UM2
    parts["routing"] = ROUTING_SHARE * sum(parts.values())
    return sum(parts.values()), parts, units


def params_file(params, run_dir):
    """params written as the run folder's params.json, for a command that reads a params file."""
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / "params.json"
    path.write_text(json.dumps(params, indent=2) + "\n")
    return path


def drawn_area_um2(params, run_dir):
    """Width x height of jia_qarray and jia_rarray drawn by their KLayout scripts from params."""
    run_dir = Path(run_dir)
    params_path = params_file(params, run_dir)
    root = Path(__file__).resolve().parent.parent
    areas = {}
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", str(kit_root() / "libs.tech" / "klayout"))
    env["KLAYOUT_PYTHONPATH"] = os.pathsep.join(filter(None, (str(root), env.get("KLAYOUT_PYTHONPATH"))))
    for cell in ("qarray", "rarray"):
        tmp = run_dir / "tmp" / cell
        tmp.mkdir(parents=True, exist_ok=True)
        out = run_dir / f"jia_{cell}.gds"
        cmd = ["klayout", "-zz", "-r", str(root / "layout" / f"{cell}.py"), "-rd", f"params={params_path}",
               "-rd", f"out={out}"]
        env["TMPDIR"] = str(tmp)
        try:
            proc = subprocess.run(cmd, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SizeError("klayout is not on PATH") from None
        text = proc.stdout + proc.stderr
        m = re.search(r"width_um = ([0-9.]+) height_um = ([0-9.]+)", text)
        if proc.returncode != 0 or not m:
            last = text.strip().splitlines()[-1] if text.strip() else "(no output)"
            raise SizeError(f"layout/{cell}.py: drawing for the area sum failed: {last}")
        areas[f"jia_{cell}"] = float(m.group(1)) * float(m.group(2))
    return areas


# ---- the sizing ----

def pick_n(dev, m1, ic_a, corner, temps, log):
    """N with VREF_typ nearest the aim's centre; rows of the scan (N, R2/R1, VREF_typ mV)."""
    rows = []
    for n in range(N_FIRST, N_LAST + 1):
        r = solve_r2_over_r1(dev, n, m1, ic_a, corner, temps)
        design = nominal_design(dev, n, m1, ic_a, r)
        vref_mv = operating_point(dev, design, corner, REF_TEMP_C)["vref_v"] * 1e3
        rows.append((n, r, vref_mv))
        log(f"size: m1 = {m1} N = {n} R2/R1 = {r:.4f} VREF_typ = {vref_mv:.2f} mV")
        if vref_mv > VREF_AIM_MV[1]:
            break
    n, r, _ = nearest_centre(rows, m1)
    return n, r, rows


def nearest_centre(rows, m1):
    """The row (N, R2/R1, VREF_typ mV) inside the aim with VREF_typ nearest its centre."""
    inside = [row for row in rows if VREF_AIM_MV[0] <= row[2] <= VREF_AIM_MV[1]]
    if not inside:
        raise SizeError(f"m1 = {m1}: no N of {', '.join(str(row[0]) for row in rows)} puts VREF_typ in "
                        f"{VREF_AIM_MV[0]:g} to {VREF_AIM_MV[1]:g} mV")
    return min(inside, key=lambda row: abs(row[2] - VREF_CENTRE_MV))


def worst_current_ua(dev, design, corners, temps_c):
    figures = {}
    for c in corners:
        for t in temps_c:
            core = operating_point(dev, design, c, t)["core_a"]
            figures[f"{c.name} {t:g} C"] = core * 1e6 + AMP_ALLOWANCE_UA + STARTUP_ALLOWANCE_UA
    return figures


def pick_ic(dev, limits, typ, temps, log):
    """The largest branch current whose worst supply current stays within CURRENT_AIM_UA, on a first
    design at m1 = 8 and N = 20."""
    for ic_ua in IC_CHOICES_UA:
        ic_a = ic_ua * 1e-6
        r = solve_r2_over_r1(dev, 20, 8, ic_a, typ, temps)
        design = nominal_design(dev, 20, 8, ic_a, r)
        where, worst = greatest(worst_current_ua(dev, design, limits["corners"], limits["current_temps_c"]))
        log(f"size: IC = {ic_ua:g} uA gives {worst:.2f} uA at {where}")
        if worst <= CURRENT_AIM_UA:
            return ic_a
    raise SizeError(f"no branch current from {IC_CHOICES_UA[0]:g} to {IC_CHOICES_UA[-1]:g} uA keeps the supply "
                    f"current within {CURRENT_AIM_UA:g} uA")


def size(dev, limits, run_dir, workers, log=print, mismatch=run_mismatch, amp_coefficients=None,
         area=None):
    """The whole sizing; returns the result dict that the params file and the report are written from."""
    corners = {c.name: c for c in limits["corners"]}
    typ = corners[TYPICAL_CORNER]
    temps = sweep_temps(dev)
    coefficients = amp_coefficients or kit_offset_coefficients_v_um()
    amp_sigma_v = amp_offset_sigma_v(coefficients)

    # Branch current
    ic_a = pick_ic(dev, limits, typ, temps, log)

    # m1, with N and R2/R1 solved at each
    m1_rows, chosen = [], None
    for m1 in M1_CHOICES:
        n, r_solved, n_rows = pick_n(dev, m1, ic_a, typ, temps, log)
        design = nominal_design(dev, n, m1, ic_a, r_solved)
        held, counts, r_held, residual = realise(dev, design, typ, temps)
        curve = vref_curve(dev, held, typ, temps)
        hot = operating_point(dev, held, typ, MC_TEMP_C)
        log(f"size: m1 = {m1} N = {n}: {len(MC_SEEDS)} mismatch samples at {MC_TEMP_C} C")
        samples = mismatch(m1, n, hot["ic1_a"], hot["ic2_a"], run_dir, workers)
        if len(samples) < 200:
            raise SizeError(f"the mismatch run gave {len(samples)} samples, fewer than 200")
        sens = sensitivities(dev, held, typ, MC_TEMP_C)
        sigma_v, parts = vref_sigma(sens, samples, counts, dev.rppd.sigma, amp_sigma_v)
        margin = mismatch_margin(curve[REF_TEMP_C], excursion_v(curve), sigma_v)
        s1 = sigma([s[0] for s in samples])
        s2 = sigma([s[1] for s in samples])
        m1_rows.append({"m1": m1, "n": n, "vref_mv": curve[REF_TEMP_C] * 1e3, "sigma_mv": sigma_v * 1e3,
                        "margin": margin, "sigma_vbe1_mv": s1 * 1e3, "sigma_vbe2_mv": s2 * 1e3})
        log(f"size: m1 = {m1} N = {n}: sigma(VREF) = {sigma_v * 1e3:.3f} mV, margin = {margin:.2f} sigma")
        if margin >= MARGIN_SIGMA:
            chosen = dict(m1=m1, n=n, r_solved=r_solved, n_rows=n_rows, design=design, held=held, counts=counts,
                          r_held=r_held, residual=residual, curve=curve, hot=hot, sens=sens, sigma_v=sigma_v,
                          parts=parts, margin=margin, sigma_vbe=(s1, s2))
            break
    if chosen is None:
        raise SizeError(f"no m1 of {', '.join(map(str, M1_CHOICES))} gives a mismatch margin of {MARGIN_SIGMA} sigma")

    held, counts = chosen["held"], chosen["counts"]
    vref_typ_v = chosen["curve"][REF_TEMP_C]
    check_vref_window(vref_typ_v * 1e3)
    check_ratio(chosen["residual"])
    check_margin(chosen["margin"])

    # Residual's cost
    at_solved = held.with_r2(chosen["r_held"] * held.r1_ohm)
    curve_solved = vref_curve(dev, at_solved, typ, temps)
    residual_mv = (vref_typ_v - curve_solved[REF_TEMP_C]) * 1e3
    residual_ppm = box_tc_ppm(chosen["curve"]) - box_tc_ppm(curve_solved)

    # Box TC at every corner, with and without the injection term
    curves, tc, tc_plain = {}, {}, {}
    for name, c in corners.items():
        curves[name] = vref_curve(dev, held, c, temps)
        tc[name] = box_tc_ppm(curves[name])
        tc_plain[name] = box_tc_ppm(vref_curve(dev, held, c, temps, injection=False))
    tc_worst = greatest(tc)
    check_tc(tc_worst[1], limits["tc_max_ppm"])

    # Equation (3) as published against the tabulated design
    r_eq3 = eq3_design(dev, chosen["n"], chosen["m1"], ic_a)
    eq3_held = held.with_r2(r_eq3 * held.r1_ohm)
    tc_eq3 = box_tc_ppm(vref_curve(dev, eq3_held, typ, temps))
    nom = operating_point(dev, held, typ, REF_TEMP_C)
    vref_eq3_v = eq.eq3_vref_v(held.r2_over_r1, nom["vbe1_v"], chosen["n"], REF_TEMP_C)
    vref_scaled_v = operating_point(dev, held.with_r2(1.2 * held.r2_ohm), typ, REF_TEMP_C)["vref_v"]

    # VDDmin by (7) at -20 C
    vddmin = {}
    for name in ("slow", "slow_highbeta"):
        if name not in corners:
            raise SizeError(f"the limits file has no [[corner]] named {name}")
        p = operating_point(dev, held, corners[name], -20)
        vddmin[name] = eq.eq7_vddmin_v(p["vref_v"], p["ib2_a"] + p["ibc2_a"], p["r4_ohm"], p["vbe2_v"], VSAT_M0_V)
    vddmin_worst = greatest(vddmin)
    check_vddmin(vddmin_worst[1], limits["vdd_low_v"])

    # Supply current
    currents = worst_current_ua(dev, held, limits["corners"], limits["current_temps_c"])
    current_worst = greatest(currents)
    check_current(current_worst[1], limits["current_max_ua"])

    # LDO divider
    ratio_aim = limits["ldo_vout_v"] / vref_typ_v
    top, bottom, divider_error = ldo_divider(ratio_aim)
    check_divider(divider_error)

    params = {"status": "sized", "command": f"{COMMAND} (make size)",
              "m1": chosen["m1"], "n": chosen["n"], **counts,
              "rarray_row_units": row_units(counts),
              "rppd_unit_w_um": dev.rppd.w_um, "rppd_unit_l_um": dev.rppd.l_um,
              "ic_ua": round(ic_a * 1e6, 6),
              "r2_over_r1_solved": round(chosen["r_held"], 6), "r2_over_r1": round(held.r2_over_r1, 6),
              "r1_ohm": round(held.r1_ohm, 1), "r2_ohm": round(held.r2_ohm, 1), "r3_ohm": round(held.r3_ohm, 1),
              "r4_ohm": round(held.r4_ohm, 1), "vref_typ_mv": round(vref_typ_v * 1e3, 3),
              "tc_box_ppm": {k: round(v, 2) for k, v in tc.items()},
              "sigma_vref_105c_mv": round(chosen["sigma_v"] * 1e3, 4), "mismatch_margin_sigma": round(chosen["margin"], 3),
              "vddmin_v": {k: round(v, 4) for k, v in vddmin.items()},
              "iq_worst_ua": round(current_worst[1], 3),
              "ldo_divider_units": {"top": top, "bottom": bottom}}

    # Area from the drawn arrays
    array_um2 = (area or drawn_area_um2)(params, Path(run_dir) / "area")
    area_um2, area_parts, cc_units = area_sum(array_um2, dev.cmim)
    params["area_um2"] = round(area_um2, 0)

    return {"params": params, "chosen": chosen, "ic_a": ic_a, "m1_rows": m1_rows, "curves": curves,
            "tc": tc, "tc_plain": tc_plain, "tc_worst": tc_worst, "r_eq3": r_eq3, "tc_eq3": tc_eq3,
            "vref_eq3_v": vref_eq3_v, "vref_scaled_v": vref_scaled_v, "nom": nom, "vddmin": vddmin,
            "vddmin_worst": vddmin_worst, "currents": currents, "current_worst": current_worst,
            "divider": (top, bottom, divider_error, ratio_aim), "residual_cost": (residual_mv, residual_ppm),
            "area": (area_um2, area_parts, cc_units), "amp_sigma_v": amp_sigma_v, "limits": limits,
            "coefficients": coefficients, "unit_ohm": unit_bar_ohm(dev)}
