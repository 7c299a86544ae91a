"""Bandgap core sizing"""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from jiasize import equations as eq
from jiasize.devices import Devices, TableError
from jiasize.kit import KitError, kit_root, model_param
from jiasize.params import ParamsError
from jiasize.spice import SpiceError, run_many, usable_cores

COMMAND = "python -m jiasize.size"

# VREF_typ aim: the middle of the vref row, a whole-unit 1.0 V divider for the LDO, and R2/R1 x 1.2 still
# well above the row's top
VREF_AIM_MV = (200.0, 210.0)
VREF_CENTRE_MV = 205.0

# Design search
N_FIRST, N_LAST = 8, 40
M1_CHOICES = (4, 6, 8, 10, 12, 14, 16)
IC_CHOICES_UA = (6.0, 5.5, 5.0, 4.5, 4.0, 3.5, 3.0)
R_SEARCH = (0.05, 0.50)
GOLDEN_STEPS = 40
OP_STEPS = 100
OP_TOL_V = 1e-10

# Budgets and allowances until the amplifier and start-up are drawn
CURRENT_AIM_UA = 20.0
AMP_ALLOWANCE_UA = 4.0
STARTUP_ALLOWANCE_UA = 0.5
VSAT_M0_V = 0.15
VDD_MARGIN_V = 0.05
# Amplifier offset allowance: input pair and mirror loads of 20 um2 each, the loads entering at half
# the input pair's gm (a load held in strong inversion)
AMP_PAIR_AREA_UM2 = 20.0
AMP_LOAD_AREA_UM2 = 20.0
AMP_LOAD_GM_RATIO = 0.5

# Mismatch budget
WINDOW = 0.02             # the lv_yield row's window, 2 % of typical VREF
MARGIN_SIGMA = 2.5
MC_SEEDS = tuple(range(4001, 4201))
MC_TEMP_C = 105

# Whole units
RATIO_TOL = 0.001
R1_SPAN = 0.15            # R1's count is searched within this share of R1 / Ru
REALISE_STEPS = 4
ROW_CHOICES = (20, 22, 24, 26, 28, 30, 32)
DIVIDER_TOL = 0.005
DIVIDER_MAX_UNITS = 40

# Area allowances: Miller cap of 5 pF (the probe's), amplifier and start-up, and routing on top
CC_PF = 5.0
CMIM_SPACE_UM = 2.0
AMP_STARTUP_AREA_UM2 = 2000.0
ROUTING_SHARE = 0.20

TYPICAL_CORNER = "tt"
REF_TEMP_C = 27


class SizeError(RuntimeError):
    """A sizing that cannot be done or that misses a limit."""


# ---- limits ----

class Corner:
    def __init__(self, name, res, hbt, mos="mos_tt"):
        self.name, self.res, self.hbt, self.mos = name, res, hbt, mos


def _row(path, spec, name):
    for row in spec:
        if row.get("name") == name:
            return row
    raise SizeError(f"{path}: no [[spec]] row named {name}")


def _figure(path, row, key):
    value = row.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{path}: row {row.get('name')}: {key} is {value!r}, not a number")
    return float(value)


def read_limits(path, ldo_path):
    """The corners and the rows the sizing works to, from the locked limits files."""
    def load(p):
        p = Path(p)
        try:
            text = p.read_text()
        except OSError as err:
            raise SizeError(f"{p}: cannot read the limits file: {err.strerror}") from None
        if not text.strip():
            raise SizeError(f"{p}: the limits file is empty")
        try:
            return p, tomllib.loads(text)
        except tomllib.TOMLDecodeError as err:
            raise SizeError(f"{p}: not valid TOML ({err})") from None

    path, limits = load(path)
    ldo_path, ldo = load(ldo_path)
    corners = []
    for c in limits.get("corner", []):
        if not isinstance(c, dict) or not isinstance(c.get("name"), str):
            raise SizeError(f"{path}: a [[corner]] has no name")
        corners.append(Corner(c["name"], f"res_{c.get('res', 'typ')}", f"hbt_{c.get('hbt', 'typ')}",
                              f"mos_{c.get('process', 'tt')}"))
    if not any(c.name == TYPICAL_CORNER for c in corners):
        raise SizeError(f"{path}: no [[corner]] named {TYPICAL_CORNER}")
    spec = limits.get("spec")
    if not isinstance(spec, list):
        raise SizeError(f"{path}: no [[spec]] rows")
    vref, tc, current, lv = (_row(path, spec, n) for n in ("vref", "tc", "current", "lv_yield"))
    current_at = current.get("at", {})
    lv_at = lv.get("at", {})
    out = {"corners": corners,
           "vref_min_mv": _figure(path, vref, "min"), "vref_max_mv": _figure(path, vref, "max"),
           "tc_max_ppm": _figure(path, tc, "max"),
           "current_max_ua": _figure(path, current, "max"),
           "current_vdd_v": _figure(path, {"name": "current", "vdd": current_at.get("vdd")}, "vdd"),
           "current_temps_c": current_at.get("temp"),
           "vdd_low_v": _figure(path, {"name": "lv_yield", "vdd": lv_at.get("vdd")}, "vdd")}
    temps = out["current_temps_c"]
    if not isinstance(temps, list) or not temps or not all(isinstance(t, (int, float)) for t in temps):
        raise SizeError(f"{path}: row current: at.temp is {temps!r}, not a list of temperatures")
    vout = _row(ldo_path, ldo.get("spec", []) if isinstance(ldo.get("spec"), list) else [], "ldo_vout")
    out["ldo_vout_v"] = (_figure(ldo_path, vout, "min") + _figure(ldo_path, vout, "max")) / 2
    return out


# ---- limit checks ----

def check_vref_window(vref_mv):
    lo, hi = VREF_AIM_MV
    if not lo <= vref_mv <= hi:
        raise SizeError(f"VREF_typ = {vref_mv:.2f} mV is outside the aim of {lo:g} to {hi:g} mV")


def check_vddmin(vddmin_v, vdd_low_v, margin_v=VDD_MARGIN_V):
    if vddmin_v > vdd_low_v - margin_v:
        raise SizeError(f"VDDmin = {vddmin_v:.3f} V leaves less than {margin_v * 1e3:g} mV under {vdd_low_v:g} V")


def check_margin(margin_sigma):
    if not margin_sigma >= MARGIN_SIGMA:
        raise SizeError(f"mismatch margin {margin_sigma:.2f} sigma is under {MARGIN_SIGMA}")


def check_ratio(residual):
    if abs(residual) > RATIO_TOL:
        raise SizeError(f"R2/R1 residual {residual * 100:+.3f} % is over {RATIO_TOL * 100:g} %")


def check_current(current_ua, limit_ua):
    if current_ua > limit_ua:
        raise SizeError(f"supply current {current_ua:.2f} uA is over {limit_ua:g} uA")


def check_tc(tc_ppm, limit_ppm):
    if tc_ppm > limit_ppm:
        raise SizeError(f"predicted box TC {tc_ppm:.1f} ppm/C is over {limit_ppm:g} ppm/C")


def check_divider(error):
    if abs(error) > DIVIDER_TOL:
        raise SizeError(f"LDO divider error {error * 100:+.3f} % is over {DIVIDER_TOL * 100:g} %")


def greatest(figures):
    """(name, value) of the greatest value of {name: value}."""
    if not figures:
        raise SizeError("no figures to pick the greatest from")
    return max(figures.items(), key=lambda item: item[1])


def least(figures):
    """(name, value) of the least value of {name: value}."""
    if not figures:
        raise SizeError("no figures to pick the least from")
    return min(figures.items(), key=lambda item: item[1])


# ---- operating point ----

class Design:
    """The core at res_typ and 27 C: Q1 has m1 units, Q2 has n x m1; R3a = R3b = R3c = r3_ohm."""

    def __init__(self, n, m1, ic_a, r1_ohm, r2_ohm, r3_ohm, r4_ohm):
        self.n, self.m1, self.ic_a = n, m1, ic_a
        self.r1_ohm, self.r2_ohm, self.r3_ohm, self.r4_ohm = r1_ohm, r2_ohm, r3_ohm, r4_ohm

    @property
    def r2_over_r1(self):
        return self.r2_ohm / self.r1_ohm

    def with_r2(self, r2_ohm):
        return Design(self.n, self.m1, self.ic_a, self.r1_ohm, r2_ohm, self.r3_ohm, self.r4_ohm)


def q2_unit(dev, hbt, ic2_a, units, temp_c, injection=True):
    """Q2's VBE and base currents at a collector current ic2_a over its units, at VBC = +0.2 V.

    The table's VBE holds at VBC = 0; at +0.2 V the same VBE gives IC (1 - injection), so each unit is
    read at its current over (1 - injection). The forward base-collector current adds to IB2."""
    u_a = ic2_a / units
    share = dev.npn.injection(hbt, u_a, temp_c) if injection else 0.0
    u0_a = u_a / (1 - share)
    ib_a = units * u0_a / dev.npn.beta(hbt, u0_a, temp_c)
    ibc_a = units * dev.npn.ibc_fwd_a(hbt, u0_a, temp_c) if injection else 0.0
    return dev.npn.vbe_v(hbt, u0_a, temp_c), ib_a, ibc_a


def operating_point(dev, design, corner, temp_c, offsets=None, injection=True):
    """The core's DC point with an ideal amplifier: V(C1) = V(C2) + vos, and R3b carries Q2's emitter
    current. offsets move VBE1, VBE2 and vos (V) or a resistor (a share of its value)."""
    off = offsets or {}
    scale = dev.rppd.r_ohm(corner.res, temp_c) / dev.rppd.r_ohm("res_typ", REF_TEMP_C)
    r1 = design.r1_ohm * scale * (1 + off.get("r1", 0))
    r2 = design.r2_ohm * scale * (1 + off.get("r2", 0))
    r4 = design.r4_ohm * scale * (1 + off.get("r4", 0))
    r3a = design.r3_ohm * scale * (1 + off.get("r3a", 0))
    r3b = design.r3_ohm * scale * (1 + off.get("r3b", 0))
    r3c = design.r3_ohm * scale * (1 + off.get("r3c", 0))
    units2 = design.n * design.m1
    vref, ib2, ibc2 = 0.2, 0.0, 0.0

    # Iterate VREF -> IC2 -> IC1 -> VREF; each pass shrinks the error about thirty times
    for _ in range(OP_STEPS):
        ic2 = vref / r3b - ib2 - ibc2
        ic1 = (ic2 * r3c - off.get("vos", 0)) / r3a
        if not (ic1 > 0 and ic2 > 0):
            raise SizeError(f"{corner.name} {temp_c:g} C: the core has no positive branch current "
                            f"(IC1 {ic1:.3g} A, IC2 {ic2:.3g} A)")
        u1 = ic1 / design.m1
        vbe1 = dev.npn.vbe_v(corner.hbt, u1, temp_c) + off.get("vbe1", 0)
        ib1 = ic1 / dev.npn.beta(corner.hbt, u1, temp_c)
        vbe2, ib2, ibc2 = q2_unit(dev, corner.hbt, ic2, units2, temp_c, injection)
        vbe2 += off.get("vbe2", 0)
        v1 = eq.eq4_v1_v(r2 / r1, vbe1, ib1, r2)
        new = eq.eq5_vref_v(v1, vbe2, ib2 + ibc2, r4)
        if abs(new - vref) < OP_TOL_V:
            vref = new
            break
        vref = new
    else:
        raise SizeError(f"{corner.name} {temp_c:g} C: the operating point did not settle in {OP_STEPS} steps")
    return {"vref_v": vref, "v1_v": v1, "vbe1_v": vbe1, "vbe2_v": vbe2, "ic1_a": ic1, "ic2_a": ic2,
            "ib1_a": ib1, "ib2_a": ib2, "ibc2_a": ibc2, "r1_ohm": r1, "r2_ohm": r2, "r4_ohm": r4,
            "r3_ohm": r3b, "core_a": vbe1 / r1 + ib1 + ic1 + ic2 + ib2 + ibc2}


def sweep_temps(dev):
    """Temperatures of the tc row's sweep that the tables hold, -20 to 105 C."""
    temps = dev.npn.unit["hbt_typ"].temps if "hbt_typ" in dev.npn.unit else []
    inside = [t for t in temps if -20 <= t <= 105]
    if not inside or inside[0] != -20 or inside[-1] != 105 or REF_TEMP_C not in inside:
        raise SizeError(f"{dev.npn.vbe_path}: hbt_typ does not hold -20, {REF_TEMP_C} and 105 C")
    return inside


def vref_curve(dev, design, corner, temps, injection=True):
    return {t: operating_point(dev, design, corner, t, injection=injection)["vref_v"] for t in temps}


def box_tc_ppm(curve):
    """(max VREF - min VREF) / (VREF at 27 C x the swept range) x 1e6."""
    span = max(curve) - min(curve)
    return (max(curve.values()) - min(curve.values())) / (curve[REF_TEMP_C] * span) * 1e6


def excursion_v(curve):
    """The largest distance of VREF from its value at 27 C."""
    return max(abs(v - curve[REF_TEMP_C]) for v in curve.values())


# ---- design equations at the nominal point ----

def nominal_design(dev, n, m1, ic_a, r2_over_r1, r1_ohm=None):
    """R1 (the divider current equals IC), R2, R4 from the base-current balance and R3 by (17), at
    res_typ, hbt_typ and 27 C with IC1 = IC2 = ic_a."""
    u1 = ic_a / m1
    vbe1 = dev.npn.vbe_v("hbt_typ", u1, REF_TEMP_C)
    ib1 = ic_a / dev.npn.beta("hbt_typ", u1, REF_TEMP_C)
    vbe2, ib2, ibc2 = q2_unit(dev, "hbt_typ", ic_a, n * m1, REF_TEMP_C)
    r1 = r1_ohm if r1_ohm is not None else vbe1 / ic_a
    r2 = r2_over_r1 * r1
    r4 = eq.r4_balance_ohm(r2, ib1, ib2)
    vref = eq.eq6_vref_v(r2_over_r1, vbe1, vbe2, ib1, r2, ib2, r4, ibc2)
    return Design(n, m1, ic_a, r1, r2, eq.eq17_r3_ohm(vref, ic_a), r4)


def golden_min(f, lo, hi, steps=GOLDEN_STEPS):
    """The x in [lo, hi] where f is least, by a fixed count of golden-section steps."""
    g = (math.sqrt(5) - 1) / 2
    a, b = lo, hi
    c, d = b - g * (b - a), a + g * (b - a)
    fc, fd = f(c), f(d)
    for _ in range(steps):
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - g * (b - a)
            fc = f(c)
        else:
            a, c, fc = c, d, fd
            d = a + g * (b - a)
            fd = f(d)
    return (a + b) / 2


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


# ---- report ----

def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(lines)


def report(res):
    p, ch, nom, lim = res["params"], res["chosen"], res["nom"], res["limits"]
    held = ch["held"]
    s1, s2 = ch["sigma_vbe"]
    vt105 = eq.vt_v(MC_TEMP_C)
    ib2_only = nom["ib2_a"]
    terms = eq.eq6_terms_v(held.r2_over_r1, nom["vbe1_v"], nom["vbe2_v"], nom["ib1_a"], nom["r2_ohm"], ib2_only,
                           nom["r4_ohm"], nom["ibc2_a"])
    top, bottom, div_err, ratio_aim = res["divider"]
    area_um2, area_parts, cc_units = res["area"]
    mv, ppm = res["residual_cost"]
    ru = res["unit_ohm"]
    out = ["# Bandgap core sizing", "",
           f"This page, `data/bandgap.params.json` and `data/sizing_vref.png` are generated by `make size` "
           f"(`{COMMAND}`) from the device tables in `data/devices/` and the limits in "
           "`signoff/bandgap.limits.toml` and `signoff/ldo.limits.toml`. To change them, change the generator "
           "and run `make size` again rather than editing the files.", "",
           "The equation numbers are those of \"A Sub-1 V Low-Noise Bandgap Voltage Reference\" (section II.B), "
           "in the port's terms: Q1 has m1 npn13G2 units, Q2 has N x m1, and R3a = R3b = R3c. The model uses an "
           "ideal amplifier, every resistor scaled by the rppd bar's corner and temperature, and Q2's "
           "base-collector junction forward by 0.2 V as the tables measured it.", "",
           "## The design", "",
           _table(["item", "value"], [
               ["N (Q2 / Q1 emitter area)", p["n"]],
               ["m1 (Q1 units)", p["m1"]],
               ["Q2 units", p["n"] * p["m1"]],
               ["IC, each branch (uA)", f"{p['ic_ua']:g}"],
               ["Q1 unit current (nA)", f"{p['ic_ua'] / p['m1'] * 1e3:.1f}"],
               ["Q2 unit current (nA)", f"{p['ic_ua'] / (p['n'] * p['m1']) * 1e3:.2f}"],
               ["R2/R1 solved on the tables", f"{p['r2_over_r1_solved']:.5f}"],
               ["R2/R1 realised", f"{p['r2_over_r1']:.5f} ({p['r2_units']} / {p['r1_units']})"],
               ["R2/R1 residual", f"{ch['residual'] * 100:+.4f} % (limit {RATIO_TOL * 100:g} %)"],
               ["residual's cost", f"{mv:+.3f} mV on VREF_typ, {ppm:+.2f} ppm/C of box TC"],
               ["rppd unit bar", f"w {p['rppd_unit_w_um']:g} um, l {p['rppd_unit_l_um']:g} um, {ru:.2f} ohm"],
               ["R1 (ohm, units)", f"{p['r1_ohm']:.0f} ({p['r1_units']})"],
               ["R2 (ohm, units)", f"{p['r2_ohm']:.0f} ({p['r2_units']})"],
               ["R3a = R3b = R3c (ohm, units)", f"{p['r3_ohm']:.0f} ({p['r3_units']} each)"],
               ["R4 (ohm, units)", f"{p['r4_ohm']:.0f} ({p['r4_units']})"],
               ["jia_rarray row (bars)", p["rarray_row_units"]],
               ["VREF_typ (tt, 27 C)", f"{p['vref_typ_mv']:.2f} mV (aim {VREF_AIM_MV[0]:g} to {VREF_AIM_MV[1]:g} mV, "
                                        f"row {lim['vref_min_mv']:g} to {lim['vref_max_mv']:g} mV)"],
               ["VREF_typ with R2 x 1.2", f"{res['vref_scaled_v'] * 1e3:.2f} mV"],
           ]), "",
           "## Equations at tt and 27 C", "",
           _table(["equation", "inputs", "result"], [
               ["(3) as published", f"R2/R1 = {held.r2_over_r1:.5f}, VBE1 = {nom['vbe1_v'] * 1e3:.2f} mV, "
                                    f"VT ln({p['n']})", f"VREF = {res['vref_eq3_v'] * 1e3:.2f} mV"],
               ["(3) zero TC", f"dVBE1/dT at {p['ic_ua'] / p['m1'] * 1e3:.1f} nA, (k/q) ln({p['n']})",
                f"R2/R1 = {res['r_eq3']:.5f}, box TC {res['tc_eq3']:.1f} ppm/C on the tables"],
               ["(4)", f"VBE1 = {nom['vbe1_v'] * 1e3:.2f} mV, IB1 = {nom['ib1_a'] * 1e9:.2f} nA, "
                       f"R2 = {nom['r2_ohm']:.0f} ohm", f"V1 = {nom['v1_v'] * 1e3:.2f} mV"],
               ["(5)", f"V1, VBE2 = {nom['vbe2_v'] * 1e3:.2f} mV, IB2 + IBC2 = "
                       f"{(nom['ib2_a'] + nom['ibc2_a']) * 1e9:.3f} nA, R4 = {nom['r4_ohm']:.0f} ohm",
                f"VREF = {nom['vref_v'] * 1e3:.3f} mV"],
               ["(6) CTAT term", "(R2/R1) VBE1", f"{terms['ctat'] * 1e3:.3f} mV"],
               ["(6) PTAT term", "VBE1 - VBE2 on the tables", f"{terms['ptat'] * 1e3:.3f} mV"],
               ["(6) base term", "IB1 R2 - IB2 R4", f"{terms['base'] * 1e3:.4f} mV"],
               ["(6) injection term", f"-IBC2 R4, IBC2 = {nom['ibc2_a'] * 1e12:.2f} pA",
                f"{terms['bc_injection'] * 1e3:.4f} mV"],
               ["R4 balance", "R2 IB1 / IB2", f"{p['r4_ohm']:.0f} ohm realised"],
               ["(17)", f"VREF / IC2, IC2 = {nom['ic2_a'] * 1e6:.4f} uA", f"R3 = {p['r3_ohm']:.0f} ohm realised"],
           ]), "",
           f"Equation (3) as published takes the PTAT slope as (k/q) ln(N). The tables give a steeper one, "
           f"because the ideality rises with temperature, so (3)'s R2/R1 of {res['r_eq3']:.5f} would give a box TC "
           f"of {res['tc_eq3']:.1f} ppm/C on this design. The sizing therefore solves R2/R1 on the tabulated "
           "VBE1 - VBE2 of both transistors at their unit currents.", "",
           "## Choice of N", "",
           f"At m1 = {p['m1']} and IC = {p['ic_ua']:g} uA, R2/R1 is solved for the least box TC at tt over -20 to "
           f"105 C at each N, and N is taken with VREF_typ nearest {VREF_CENTRE_MV:g} mV.", "",
           _table(["N", "R2/R1", "VREF_typ (mV)"], [[n, f"{r:.5f}", f"{v:.2f}"] for n, r, v in ch["n_rows"]]), "",
           "## Choice of m1 (mismatch at 105 C)", "",
           f"Each m1 is tried from the least, with N picked again, until the 2 % window less the TC excursion from "
           f"27 C holds {MARGIN_SIGMA} sigma of VREF. sigma(VBE) comes from {len(MC_SEEDS)} samples at "
           f"hbt_typ_mismatch (seeds {MC_SEEDS[0]} to {MC_SEEDS[-1]}) at the picked unit counts and currents. The "
           f"resistors enter at the rppd bar's sigma over the root of each count, and the amplifier at an "
           f"offset allowance of {res['amp_sigma_v'] * 1e3:.3f} mV (input pair and loads of "
           f"{AMP_PAIR_AREA_UM2:g} um2, A_VT {res['coefficients']['nmos'] * 1e3:g} and "
           f"{res['coefficients']['pmos'] * 1e3:g} mV um from the kit's mismatch library).", "",
           _table(["m1", "N", "VREF_typ (mV)", "sigma VBE1 (mV)", "sigma VBE2 (mV)", "sigma VREF (mV)", "margin (sigma)"],
                  [[r["m1"], r["n"], f"{r['vref_mv']:.2f}", f"{r['sigma_vbe1_mv']:.3f}", f"{r['sigma_vbe2_mv']:.3f}",
                    f"{r['sigma_mv']:.3f}", f"{r['margin']:.2f}"] for r in res["m1_rows"]]), "",
           f"At the picked counts sigma(VBE1) is {s1 / vt105:.4f} VT and sigma(VBE2) {s2 / vt105:.4f} VT, against "
           f"0.1 VT / sqrt(m) of {0.1 / math.sqrt(p['m1']):.4f} and {0.1 / math.sqrt(p['n'] * p['m1']):.4f} VT.", "",
           _table(["part of sigma(VREF)", "mV"], [[k, f"{v * 1e3:.4f}"] for k, v in ch["parts"].items()]
                  + [["total", f"{ch['sigma_v'] * 1e3:.4f}"]]), "",
           "## Box TC at the seven corners", "",
           f"The tc row allows {lim['tc_max_ppm']:g} ppm/C. The worst is {res['tc_worst'][1]:.2f} ppm/C at "
           f"{res['tc_worst'][0]}. The model holds the amplifier ideal, so the core schematic's TC will differ.", "",
           _table(["corner", "res", "hbt", "VREF 27 C (mV)", "min (mV)", "max (mV)", "box TC (ppm/C)",
                   "without injection (ppm/C)"],
                  [[c.name, c.res, c.hbt, f"{res['curves'][c.name][REF_TEMP_C] * 1e3:.2f}",
                    f"{min(res['curves'][c.name].values()) * 1e3:.2f}", f"{max(res['curves'][c.name].values()) * 1e3:.2f}",
                    f"{res['tc'][c.name]:.2f}", f"{res['tc_plain'][c.name]:.2f}"] for c in lim["corners"]]), "",
           "![VREF over temperature at the seven corners](sizing_vref.png)", "",
           "## Headroom, current, divider and area", "",
           _table(["figure", "value", "limit"], [
               ["VDDmin by (7), slow, -20 C", f"{res['vddmin']['slow']:.4f} V",
                f"{lim['vdd_low_v'] - VDD_MARGIN_V:g} V ({lim['vdd_low_v']:g} V less {VDD_MARGIN_V * 1e3:g} mV)"],
               ["VDDmin by (7), slow_highbeta, -20 C", f"{res['vddmin']['slow_highbeta']:.4f} V",
                f"{lim['vdd_low_v'] - VDD_MARGIN_V:g} V"],
               [f"supply current, worst ({res['current_worst'][0]})", f"{res['current_worst'][1]:.2f} uA",
                f"{lim['current_max_ua']:g} uA (aim {CURRENT_AIM_UA:g})"],
               ["supply current, fast", f"{max(v for k, v in res['currents'].items() if k.startswith('fast ')):.2f} uA",
                f"{lim['current_max_ua']:g} uA"],
               ["LDO divider (top + bottom) / bottom", f"({top} + {bottom}) / {bottom} = {(top + bottom) / bottom:.5f}",
                f"{ratio_aim:.5f} within {DIVIDER_TOL * 100:g} % ({div_err * 100:+.3f} %)"],
               ["area sum", f"{area_um2:.0f} um2", "40000 um2 (stretch row)"],
           ]), "",
           f"VDDmin takes VSAT of M0 as {VSAT_M0_V:g} V until M0 is sized. The current is that of the core's "
           f"branches and divider at {lim['current_vdd_v']:g} V with allowances of {AMP_ALLOWANCE_UA:g} uA for the "
           f"amplifier and {STARTUP_ALLOWANCE_UA:g} uA for the start-up. The model's current does not depend on VDD.", "",
           _table(["part of the area", "um2"], [[k, f"{v:.0f}"] for k, v in area_parts.items()]
                  + [["total", f"{area_um2:.0f}"]]), "",
           f"The arrays' areas are the bounding boxes drawn by `layout/qarray.py` and `layout/rarray.py` at these "
           f"counts. The Miller cap is {CC_PF:g} pF in {cc_units} cap_cmim units at the cap_bcs density, each with "
           f"{CMIM_SPACE_UM:g} um of space, and the amplifier and start-up take an allowance of "
           f"{AMP_STARTUP_AREA_UM2:g} um2. Routing adds {ROUTING_SHARE * 100:g} %.", ""]
    if "core" in res:
        from jiasize import core
        out.append(core.report_section(res["core"], held.r3_ohm))
    if "netlist_writer" in res:
        out += netlist_section(res["netlist_writer"])
    return "\n".join(out)


def netlist_section(writer):
    return ["## Netlists", "",
            f"`python -m jiasize.netlist` wrote the cells of these sizes into the run folder: {writer}. "
            "`make netlist` writes `cells/*.spice` the same way, and names the writer in every cell's header.", ""]


def trial_netlist(params, run_dir, venv=None):
    """The writer line of the cells written from params into the run folder."""
    from jiasize.netlist import HDL21_VENV, write_cells
    run_dir = Path(run_dir)
    params_path = params_file(params, run_dir)
    _, writer = write_cells(params_path, run_dir / "cells", venv=venv or HDL21_VENV)
    return writer


def plot(res, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.5))
    for name, curve in res["curves"].items():
        temps = sorted(curve)
        ax.plot(temps, [curve[t] * 1e3 for t in temps], label=f"{name} ({res['tc'][name]:.1f} ppm/C)")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (mV)")
    ax.set_title(f"Predicted VREF, N = {res['params']['n']}, m1 = {res['params']['m1']}")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def write_outputs(res, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    text = json.dumps(res["params"], indent=2) + "\n"
    md = report(res)
    # Write each file whole through a temporary name, so that a failed run leaves the old file
    for name, body in (("bandgap.params.json", text), ("sizing.md", md)):
        tmp = out_dir / f".{name}.tmp"
        tmp.write_text(body)
        tmp.replace(out_dir / name)
    plot(res, out_dir / "sizing_vref.png")


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description="Sizes the bandgap core from the device tables.")
    ap.add_argument("--devices", default="data/devices")
    ap.add_argument("--limits", default="signoff/bandgap.limits.toml")
    ap.add_argument("--ldo-limits", default="signoff/ldo.limits.toml")
    ap.add_argument("--out", default="data")
    ap.add_argument("--runs", default="build/runs/size")
    ap.add_argument("--workers", type=int, default=None)
    args = ap.parse_args(argv)
    from jiasize import core
    from jiasize.devices import Mos
    try:
        limits = read_limits(args.limits, args.ldo_limits)
        dev = Devices(args.devices)
        res = size(dev, limits, args.runs, args.workers or usable_cores())
        print("size: the transistor core")
        core.add_core(res, dev, Mos(args.devices), args.runs, args.workers or usable_cores(), res["coefficients"],
                      limits)
        print("size: the cells of these sizes, through the netlist writer")
        res["netlist_writer"] = trial_netlist(res["params"], Path(args.runs) / "netlist")
        print(f"size: {res['netlist_writer']}")
        write_outputs(res, args.out)
    except (SizeError, TableError, SpiceError, KitError, core.CoreError, ParamsError) as err:
        print(f"size: error: {err}", file=sys.stderr)
        return 2
    p = res["params"]
    print(f"size: N = {p['n']} m1 = {p['m1']} IC = {p['ic_ua']:g} uA R2/R1 = {p['r2_over_r1']:.5f} "
          f"VREF_typ = {p['vref_typ_mv']:.2f} mV -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
