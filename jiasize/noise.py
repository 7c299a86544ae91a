"""Noise of the bandgap core"""
import argparse
import csv
import io
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from jiasize import equations as eq
from jiasize import core, model
from jiasize.devices import DEVICES_PATH, Devices, Mos, TableError
from jiasize.kit import KitError
from jiasize.params import ParamsError, load_params
from jiasize.spice import SpiceError, usable_cores

COMMAND = "python -m jiasize.noise"
PAPER = '"A Sub-1 V Low-Noise Bandgap Voltage Reference"'
BOLTZMANN_J_PER_K = 1.380649e-23
CHARGE_C = 1.602176634e-19

CORNER = model.Corner("tt", "res_typ", "hbt_typ")
TEMP_C = 27
SPOT_HZ = 1000.0
LOW_HZ = 10.0
BAND_HZ = (0.1, 10.0)
BAND_POINTS = 400
PEAK_FACTOR = 6.0                     # peak-to-peak as six times the rms, the paper's convention
REPORT_TEMPS_C = (-20, 27, 105)

# (19) is taken to hold where G2 is at least ten times G1 + G3
HOLDS_FACTOR = 10.0

# Amplifier allowance until the amplifier is sized: an sg13_lv_nmos input pair in weak inversion,
# thermal noise only (its flicker noise and the loads' come with the amplifier's own sizing)
AMP_DEVICE = "sg13_lv_nmos"
AMP_CORNER = "mos_tt"
AMP_PAIR_ID_UA = 1.0
AMP_PAIR_W_UM = 10.0
AMP_PAIR_L_UM = 1.0
AMP_IN_A2_PER_HZ = 0.0                # MOS gates draw no shot noise

# Study grid
STUDY_IC_UA = (1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0, 30.0, 50.0)
STUDY_N = tuple(range(8, 49, 4))
DIVIDER_SHARES = (2.0, 1.0, 0.5, 0.2, 0.1, 0.05, 0.02, 0.01)

# The paper's point: one Q1 device, N = 24, 20 uA in the core (two branches and the divider)
PAPER_N = 24
PAPER_M1 = 1
PAPER_CORE_UA = 20.0
PAPER_VREF_MV = 190.9
PAPER_NOISE_NV = 40.0

# Agreement with the ngspice study bench
MATCH_TOL = 0.10
GROUP_SHARE = 0.05
GROUPS = ("r1_r2", "r4", "r3", "q1_shot", "q1_flicker", "q2_shot", "q2_flicker", "amp")


class NoiseError(RuntimeError):
    """A noise figure that cannot be trusted: a bad input or a disagreement."""


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise NoiseError(f"{name} must be a positive number, got {value!r}")
    return value


def _kt_j(temp_c):
    return BOLTZMANN_J_PER_K * (temp_c + eq.ZERO_C_K)


# ---- sources (8) to (11) ----

def eq8_resistor_v2_per_hz(r_ohm, temp_c):
    """E_R^2 = 4kTR."""
    return 4 * _kt_j(temp_c) * _positive("R", r_ohm)


def flicker_a2_per_hz(ib_a, k1, a, f_hz, units=1):
    """K1/f (IB)^a of a transistor of `units` separate devices, each with its own 1/f source at IB/units."""
    _positive("IB", ib_a)
    _positive("f", f_hz)
    return units * k1 * (ib_a / units) ** a / f_hz


def eq9_base1_a2_per_hz(ic1_a, beta1, k1, a, f_hz, units=1):
    """I_nb1^2 = 2q IC1/beta1 + K1/f (IC1/beta1)^a."""
    ib_a = _positive("IC1", ic1_a) / _positive("beta1", beta1)
    return 2 * CHARGE_C * ib_a + flicker_a2_per_hz(ib_a, k1, a, f_hz, units)


def eq10_collector1_a2_per_hz(ic1_a):
    """I_nc1^2 = 2q IC1."""
    return 2 * CHARGE_C * _positive("IC1", ic1_a)


def eq11_diode2_a2_per_hz(ic2_a, beta2, k1, a, f_hz, units=1):
    """I_d2^2 = 2q IC2 (beta2 + 1)/beta2 + K1/f (IC2/beta2)^a."""
    _positive("IC2", ic2_a)
    _positive("beta2", beta2)
    return 2 * CHARGE_C * ic2_a * (beta2 + 1) / beta2 + flicker_a2_per_hz(ic2_a / beta2, k1, a, f_hz, units)


# ---- G factors (13) to (18) ----

def eq13_g0(g1, g2, g3):
    return g2 - (g1 + g3)


def eq14_g1(gm1_s, r3_ohm):
    return gm1_s * r3_ohm


def eq15_g2(r2_ohm, r1_ohm, rpi1_ohm):
    return 1 + r2_ohm / r1_ohm + r2_ohm / rpi1_ohm


def eq16_g3(gm1_s, rd2_ohm):
    return gm1_s * rd2_ohm


def eq18_g1(vref_v, temp_c):
    return vref_v / eq.vt_v(temp_c)


def condition19_holds(g1, g2, g3, factor=HOLDS_FACTOR):
    """(19), taken as G2 >= factor (G1 + G3)."""
    return g2 >= factor * (g1 + g3)


# ---- the sums (12) and (20) ----

def eq12_terms_v2_per_hz(g0, g1, g2, g3, r1_ohm, r2_ohm, r3_ohm, temp_c, inb1_a2, inc1_a2, id2_a2, en_v2, in_a2):
    """Each term of (12) as published, divided by G0^2; their sum is V_REFnoise^2."""
    if g0 == 0:
        raise NoiseError("G0 is zero: the loop has no gain to the noise sources")
    er1, er2, er3 = (eq8_resistor_v2_per_hz(r, temp_c) for r in (r1_ohm, r2_ohm, r3_ohm))
    terms = {
        "R1": g1 ** 2 * (r2_ohm / r1_ohm) ** 2 * er1,
        "R2": g1 ** 2 * er2,
        "Q1 base (R2 Inb1)": g1 ** 2 * r2_ohm ** 2 * inb1_a2,
        "amplifier En": g2 ** 2 * en_v2,
        "Q1 collector (R3 Inc1)": g2 ** 2 * r3_ohm ** 2 * inc1_a2,
        "Q2 diode (R3 Id2)": g3 ** 2 * r3_ohm ** 2 * id2_a2,
        "amplifier In (R3 In)": (g2 + g3) ** 2 * r3_ohm ** 2 * in_a2,
        "R3": (g2 + g3) ** 2 * er3,
    }
    return {k: v / g0 ** 2 for k, v in terms.items()}


def eq20_v2_per_hz(r3_ohm, temp_c, inc1_a2, en_v2, in_a2):
    """(20): V_REFnoise^2 = En^2 + (R3 Inc1)^2 + (R3 In)^2 + E_R3^2."""
    return en_v2 + r3_ohm ** 2 * inc1_a2 + r3_ohm ** 2 * in_a2 + eq8_resistor_v2_per_hz(r3_ohm, temp_c)


# ---- the operating point in small signal ----

@dataclass(frozen=True)
class Point:
    """The core's bias and small-signal parameters at one temperature and corner."""
    temp_c: float
    vref_v: float
    ic1_a: float
    ib1_a: float
    ic2_a: float
    ib2_a: float
    gm1_s: float
    beta1_ac: float
    gm2_s: float
    beta2_ac: float
    beta1: float
    beta2: float
    r1_ohm: float
    r2_ohm: float
    r3_ohm: float
    r4_ohm: float
    m1: int
    n: int
    resistor_currents_a: dict = None

    @property
    def rpi1_ohm(self):
        return self.beta1_ac / self.gm1_s

    @property
    def rpi2_ohm(self):
        return self.beta2_ac / self.gm2_s


def beta_ac(dev, hbt, unit_a, temp_c, step=0.02):
    """dIC/dIB of one unit, beta / (1 - d ln beta / d ln IC), from the table's beta."""
    up = dev.npn.beta(hbt, unit_a * (1 + step), temp_c)
    down = dev.npn.beta(hbt, unit_a / (1 + step), temp_c)
    slope = (math.log(up) - math.log(down)) / (2 * math.log(1 + step))
    return dev.npn.beta(hbt, unit_a, temp_c) / (1 - slope)


def point(dev, design, corner=CORNER, temp_c=TEMP_C):
    """The small-signal point of a design, with its currents from the sizing's own operating point."""
    op = model.operating_point(dev, design, corner, temp_c)
    units2 = design.n * design.m1
    u1 = op["ic1_a"] / design.m1
    share = dev.npn.injection(corner.hbt, op["ic2_a"] / units2, temp_c)
    u2 = op["ic2_a"] / units2 / (1 - share)
    gm1 = design.m1 * dev.npn.gm_s(corner.hbt, u1, temp_c)
    gm2 = units2 * dev.npn.gm_s(corner.hbt, u2, temp_c)
    return Point(temp_c=temp_c, vref_v=op["vref_v"], ic1_a=op["ic1_a"], ib1_a=op["ib1_a"], ic2_a=op["ic2_a"],
                 ib2_a=op["ib2_a"], gm1_s=gm1, beta1_ac=beta_ac(dev, corner.hbt, u1, temp_c), gm2_s=gm2,
                 beta2_ac=beta_ac(dev, corner.hbt, u2, temp_c), beta1=dev.npn.beta(corner.hbt, u1, temp_c),
                 beta2=dev.npn.beta(corner.hbt, u2, temp_c), r1_ohm=op["r1_ohm"], r2_ohm=op["r2_ohm"],
                 r3_ohm=op["r3_ohm"], r4_ohm=op["r4_ohm"], m1=design.m1, n=design.n,
                 resistor_currents_a=resistor_currents_a(op))


def resistor_currents_a(op):
    """The DC current in each resistor of the core at an operating point."""
    r1 = op["vbe1_v"] / op["r1_ohm"]
    ib2 = op["ib2_a"] + op["ibc2_a"]
    return {"r1": r1, "r2": r1 + op["ib1_a"], "r3a": op["ic1_a"], "r3c": op["ic2_a"], "r3b": op["ic2_a"] + ib2,
            "r4": ib2}


def resistor_excess_a2_per_hz(dev, p, f_hz, corner=CORNER):
    """Each resistor's 1/f Norton current density: its bar's density at the DC current over the bar count."""
    bar_ohm = dev.rppd.r_ohm(corner.res, TEMP_C)
    values = {"r1": p.r1_ohm, "r2": p.r2_ohm, "r3a": p.r3_ohm, "r3b": p.r3_ohm, "r3c": p.r3_ohm, "r4": p.r4_ohm}
    return {name: dev.rppd_noise.excess_a2_per_hz(corner.res, p.resistor_currents_a[name], p.temp_c, f_hz)
            / (r_ohm / bar_ohm) for name, r_ohm in values.items()}


def paper_g_factors(p):
    """G0 to G3 by (13) to (16), G1 also by (18); G3 with Q2 as the paper's diode, rd2 = 1/gm2."""
    g1_14 = eq14_g1(p.gm1_s, p.r3_ohm)
    g1_18 = eq18_g1(p.vref_v, p.temp_c)
    g2 = eq15_g2(p.r2_ohm, p.r1_ohm, p.rpi1_ohm)
    g3 = eq16_g3(p.gm1_s, 1 / p.gm2_s)
    return {"g1_eq14": g1_14, "g1_eq18": g1_18, "g2": g2, "g3": g3, "g0": eq13_g0(g1_18, g2, g3),
            "g0_eq14": eq13_g0(g1_14, g2, g3), "ratio19": g2 / (g1_18 + g3)}


# ---- the port's own analysis ----

def port_g_factors(p):
    """The port's G factors, exact in small signal with an ideal amplifier and R3a = R3b = R3c.

    Q2's emitter current flows in R3b, so G1 gains (1 + 1/beta2); Q2's base goes through R4, so G3
    gains (1 + R4/r_pi2). c2 = 1 + 1/beta2 scales every source at the amplifier's input."""
    c2 = 1 + 1 / p.beta2_ac
    g1 = p.gm1_s * p.r3_ohm * c2
    g2 = eq15_g2(p.r2_ohm, p.r1_ohm, p.rpi1_ohm)
    g3 = (1 + p.r4_ohm / p.rpi2_ohm) * p.gm1_s / p.gm2_s
    return {"g1": g1, "g2": g2, "g3": g3, "g0": eq13_g0(g1, g2, g3), "c2": c2}


def port_transfers(p):
    """Transfer of each source to VREF: V/V for a source voltage, V/A for a source current."""
    g = port_g_factors(p)
    g0, g1, g2, g3, c2 = g["g0"], g["g1"], g["g2"], g["g3"], g["c2"]
    if g0 == 0:
        raise NoiseError("the port's G0 is zero: the loop has no gain to the noise sources")
    at_input = g2 * c2 / g0
    return {
        # Currents into B1: R1's and R2's Norton currents and Q1's base noise
        "b1_v_per_a": g1 * p.r2_ohm / g0,
        # Sources at the amplifier's input: En, R3a and R3c (as voltages), Q1's collector shot (a current)
        "input_v_per_v": at_input,
        "input_v_per_a": at_input * p.r3_ohm,
        # R4's voltage in Q2's base lead
        "r4_v_per_v": g1 / g0,
        # Q2's base current noise, from B2 to VREF: through R4 and into R3b
        "q2_base_v_per_a": (g1 * p.r4_ohm + (g2 - g3) * p.r3_ohm) / g0,
        # Q2's collector shot noise lands on C2 and on VREF, which nearly cancel
        "q2_collector_v_per_a": -(g3 + g2 / p.beta2_ac) * p.r3_ohm / g0,
        # R3b's voltage, seen at VREF
        "r3b_v_per_v": (g2 - g3) / g0,
    }


def port_terms_v2_per_hz(p, k1, a, f_hz, en_v2, in_a2=AMP_IN_A2_PER_HZ, excess=None):
    """Every source's share of V_REFnoise^2 in the port. excess holds each resistor's 1/f Norton
    current density (A^2/Hz); without it the resistors are thermal only, as in (8)."""
    t = port_transfers(p)
    er = {name: eq8_resistor_v2_per_hz(r, p.temp_c) for name, r in
          (("r1", p.r1_ohm), ("r2", p.r2_ohm), ("r3", p.r3_ohm), ("r4", p.r4_ohm))}
    units2 = p.n * p.m1
    q1_flicker = flicker_a2_per_hz(p.ib1_a, k1, a, f_hz, p.m1)
    q2_flicker = flicker_a2_per_hz(p.ib2_a, k1, a, f_hz, units2)
    b1 = t["b1_v_per_a"] ** 2
    terms = {
        "r1": b1 * er["r1"] / p.r1_ohm ** 2,
        "r2": b1 * er["r2"] / p.r2_ohm ** 2,
        "q1_base_shot": b1 * 2 * CHARGE_C * p.ib1_a,
        "q1_flicker": b1 * q1_flicker,
        "q1_collector_shot": t["input_v_per_a"] ** 2 * eq10_collector1_a2_per_hz(p.ic1_a),
        "amp": t["input_v_per_v"] ** 2 * en_v2 + t["input_v_per_a"] ** 2 * in_a2,
        "r3a": t["input_v_per_v"] ** 2 * er["r3"],
        "r3c": t["input_v_per_v"] ** 2 * er["r3"],
        "r3b": t["r3b_v_per_v"] ** 2 * er["r3"],
        "r4": t["r4_v_per_v"] ** 2 * er["r4"],
        "q2_base_shot": t["q2_base_v_per_a"] ** 2 * 2 * CHARGE_C * p.ib2_a,
        "q2_flicker": t["q2_base_v_per_a"] ** 2 * q2_flicker,
        "q2_collector_shot": t["q2_collector_v_per_a"] ** 2 * 2 * CHARGE_C * p.ic2_a,
    }
    if excess is not None:
        per_amp = {"r1": t["b1_v_per_a"], "r2": t["b1_v_per_a"], "r3a": t["input_v_per_a"],
                   "r3c": t["input_v_per_a"], "r3b": t["r3b_v_per_v"] * p.r3_ohm, "r4": t["r4_v_per_v"] * p.r4_ohm}
        for name, gain in per_amp.items():
            terms[f"{name}_flicker"] = gain ** 2 * excess[name]
    return terms


def grouped(terms):
    """The port's terms in the groups that are compared with ngspice."""
    def both(name):
        return terms[name] + terms.get(f"{name}_flicker", 0.0)
    return {"r1_r2": both("r1") + both("r2"), "r4": both("r4"),
            "r3": both("r3a") + both("r3b") + both("r3c"),
            "q1_shot": terms["q1_base_shot"] + terms["q1_collector_shot"], "q1_flicker": terms["q1_flicker"],
            "q2_shot": terms["q2_base_shot"] + terms["q2_collector_shot"], "q2_flicker": terms["q2_flicker"],
            "amp": terms["amp"]}


def paper_terms_v2_per_hz(p, k1, a, f_hz, en_v2, in_a2=AMP_IN_A2_PER_HZ, g1_from="eq18"):
    """(12) as published at this point, with Q1 and Q2 as the arrays' units."""
    g = paper_g_factors(p)
    g1 = g["g1_eq18"] if g1_from == "eq18" else g["g1_eq14"]
    g0 = eq13_g0(g1, g["g2"], g["g3"])
    inb1 = eq9_base1_a2_per_hz(p.ic1_a, p.ic1_a / p.ib1_a, k1, a, f_hz, p.m1)
    id2 = eq11_diode2_a2_per_hz(p.ic2_a, p.ic2_a / p.ib2_a, k1, a, f_hz, p.n * p.m1)
    return eq12_terms_v2_per_hz(g0, g1, g["g2"], g["g3"], p.r1_ohm, p.r2_ohm, p.r3_ohm, p.temp_c, inb1,
                                eq10_collector1_a2_per_hz(p.ic1_a), id2, en_v2, in_a2)


def band_v2(density, band=BAND_HZ, points=BAND_POINTS):
    """The integral of density(f) over the band, trapezoids evenly spaced in ln f."""
    lo, hi = band
    step = math.log(hi / lo) / (points - 1)
    values = [density(lo * math.exp(k * step)) * lo * math.exp(k * step) for k in range(points)]
    return step * (sum(values) - (values[0] + values[-1]) / 2)


# ---- amplifier allowance ----

def amp_allowance_v2_per_hz(mos, temp_c=TEMP_C):
    """En^2 of the allowed input pair: each device's channel noise 2q ID in weak inversion, over gm^2."""
    density = AMP_PAIR_ID_UA / AMP_PAIR_W_UM
    gm_over_id = mos.gm_over_id(AMP_DEVICE, AMP_CORNER, temp_c, AMP_PAIR_L_UM, density)
    gm_s = gm_over_id * AMP_PAIR_ID_UA * 1e-6
    return 2 * 2 * CHARGE_C * AMP_PAIR_ID_UA * 1e-6 / gm_s ** 2, gm_over_id


# ---- the design from a params file ----

PARAM_KEYS = ("ic_ua", "r1_ohm", "r2_ohm", "r3_ohm", "r4_ohm")


def design_from(params_path):
    """The sized Design and the params, from the sizing's file."""
    try:
        params = load_params(params_path)
    except ParamsError as err:
        raise NoiseError(str(err)) from None
    values = []
    for key in PARAM_KEYS:
        value = params.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{params_path}: '{key}' must be a positive number, got {value!r}")
        values.append(float(value))
    ic_ua, r1, r2, r3, r4 = values
    return model.Design(params["n"], params["m1"], ic_ua * 1e-6, r1, r2, r3, r4), params


def at_point(dev, mos, design, temp_c=TEMP_C, f_hz=SPOT_HZ):
    """The sums at one design point and frequency: the port's, (12) as published and (20)."""
    p = point(dev, design, CORNER, temp_c)
    k1, a = dev.flicker.k1_a(CORNER.hbt, temp_c)
    en_v2, _ = amp_allowance_v2_per_hz(mos, temp_c)
    port = port_terms_v2_per_hz(p, k1, a, f_hz, en_v2, excess=resistor_excess_a2_per_hz(dev, p, f_hz))
    paper = paper_terms_v2_per_hz(p, k1, a, f_hz, en_v2)
    simple = eq20_v2_per_hz(p.r3_ohm, temp_c, eq10_collector1_a2_per_hz(p.ic1_a), en_v2, AMP_IN_A2_PER_HZ)
    return {"point": p, "port": port, "paper": paper, "eq20": simple, "k1": k1, "a": a, "en_v2": en_v2,
            "paper_g": paper_g_factors(p), "port_g": port_g_factors(p)}


def vpp_uv(dev, mos, design, temp_c=TEMP_C):
    """Six times the rms of the port's sum from 0.1 to 10 Hz."""
    p = point(dev, design, CORNER, temp_c)
    k1, a = dev.flicker.k1_a(CORNER.hbt, temp_c)
    en_v2, _ = amp_allowance_v2_per_hz(mos, temp_c)
    def density(f_hz):
        return sum(port_terms_v2_per_hz(p, k1, a, f_hz, en_v2, excess=resistor_excess_a2_per_hz(dev, p, f_hz)).values())
    return PEAK_FACTOR * math.sqrt(band_v2(density)) * 1e6


# ---- the (19) study ----

def design_at(dev, n, m1, ic_a, divider_share=1.0):
    """A design re-sized at (N, IC): zero-TC R2/R1 at tt, R1 for a divider current of divider_share x IC,
    R3 by (17) and R4 by the base-current balance."""
    temps = model.sweep_temps(dev)
    vbe1 = dev.npn.vbe_v(CORNER.hbt, ic_a / m1, TEMP_C)
    r1 = vbe1 / (divider_share * ic_a)

    def tc(r):
        return model.box_tc_ppm(model.vref_curve(dev, model.nominal_design(dev, n, m1, ic_a, r, r1), CORNER, temps))
    r2_over_r1 = model.golden_min(tc, *model.R_SEARCH)
    return model.nominal_design(dev, n, m1, ic_a, r2_over_r1, r1), r2_over_r1


def divider_share(dev, design):
    """The divider's current over IC in a design, VBE1 / (R1 IC)."""
    return dev.npn.vbe_v(CORNER.hbt, design.ic_a / design.m1, TEMP_C) / (design.r1_ohm * design.ic_a)


def study_row(dev, mos, n, m1, ic_a, share):
    design, r2_over_r1 = design_at(dev, n, m1, ic_a, share)
    res = at_point(dev, mos, design)
    p, g = res["point"], res["paper_g"]
    full = sum(res["paper"].values())
    port = sum(res["port"].values())
    vdd = eq.eq7_vddmin_v(p.vref_v, p.ib2_a, p.r4_ohm, dev.npn.vbe_v(CORNER.hbt, p.ic2_a / (n * m1), TEMP_C),
                          model.VSAT_M0_V)
    return {"ic_ua": ic_a * 1e6, "n": n, "m1": m1, "divider_share": share, "r2_over_r1": r2_over_r1,
            "vref_mv": p.vref_v * 1e3, "r1_ohm": p.r1_ohm, "r2_ohm": p.r2_ohm, "r3_ohm": p.r3_ohm,
            "r4_ohm": p.r4_ohm, "rpi1_ohm": p.rpi1_ohm, "g0": g["g0"], "g1_eq14": g["g1_eq14"],
            "g1_eq18": g["g1_eq18"], "g2": g["g2"], "g3": g["g3"], "ratio19": g["ratio19"],
            "holds19": condition19_holds(g["g1_eq18"], g["g2"], g["g3"]),
            "eq12_nv": math.sqrt(full) * 1e9, "eq20_nv": math.sqrt(res["eq20"]) * 1e9,
            "eq20_vs_eq12_pct": (math.sqrt(res["eq20"] / full) - 1) * 100, "port_nv": math.sqrt(port) * 1e9,
            "ib1_r2_mv": p.ib1_a * p.r2_ohm * 1e3, "vddmin_v": vdd}


def _study_job(job):
    folder, n, m1, ic_a, share = job
    dev = Devices(folder)
    return study_row(dev, Mos(folder), n, m1, ic_a, share)


def run_study(folder, m1, ic_a, n_sized, share, workers=1, log=print):
    """Rows over IC and N at m1 and the sized divider share, and a sweep of the divider at the sized point."""
    jobs = [(folder, n, m1, ic * 1e-6, share) for ic in STUDY_IC_UA for n in STUDY_N]
    jobs += [(folder, n_sized, m1, ic_a, s) for s in DIVIDER_SHARES]
    log(f"noise: {len(jobs)} study points on {workers} workers")
    if workers > 1:
        from concurrent.futures import ProcessPoolExecutor
        with ProcessPoolExecutor(max_workers=workers) as pool:
            rows = list(pool.map(_study_job, jobs))
    else:
        rows = [_study_job(j) for j in jobs]
    grid = rows[:len(rows) - len(DIVIDER_SHARES)]
    sweep = rows[len(grid):]
    return grid, sweep


def need_19_v(p):
    """IB1 R2 at which (19) would just hold, with R2/R1 and the bias of the point held."""
    g = paper_g_factors(p)
    return p.ib1_a * p.rpi1_ohm * (HOLDS_FACTOR * (g["g1_eq18"] + g["g3"]) - 1 - p.r2_ohm / p.r1_ohm)


# ---- comparison with the study bench ----

def compare_groups(predicted, simulated, tol=MATCH_TOL, share=GROUP_SHARE):
    """Rows (group, predicted, simulated, share of the simulated power, difference, verdict); the total
    first. A group above `share` of the power must match within `tol`; a group missing from either side fails."""
    missing = sorted(set(GROUPS) - set(predicted)) + sorted(set(GROUPS) - set(simulated))
    if missing:
        raise NoiseError(f"groups missing from the comparison: {', '.join(missing)}")
    total_sim = simulated["total"]
    if not total_sim > 0:
        raise NoiseError(f"the bench's total noise {total_sim!r} is not positive")
    total_pred = sum(predicted[g] for g in GROUPS)
    rows = [("total", total_pred, total_sim, 1.0, total_pred / total_sim - 1,
             abs(total_pred / total_sim - 1) <= tol)]
    for g in GROUPS:
        part = simulated[g] / total_sim
        diff = predicted[g] / simulated[g] - 1 if simulated[g] > 0 else math.inf
        judged = part > share or predicted[g] / total_sim > share
        rows.append((g, predicted[g], simulated[g], part, diff, abs(diff) <= tol if judged else None))
    return rows


# ---- report ----

def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(lines)


def _nv(v2):
    return f"{math.sqrt(v2) * 1e9:.2f}"


STUDY_COLUMNS = ("ic_ua", "n", "m1", "divider_share", "r2_over_r1", "vref_mv", "r1_ohm", "r2_ohm", "r3_ohm",
                 "r4_ohm", "rpi1_ohm", "g0", "g1_eq14", "g1_eq18", "g2", "g3", "ratio19", "holds19", "eq12_nv",
                 "eq20_nv", "eq20_vs_eq12_pct", "port_nv", "ib1_r2_mv", "vddmin_v")


def study_csv(grid, sweep):
    buf = io.StringIO()
    buf.write(f"# noise_study: generated by `{COMMAND}` (make study-noise) from data/devices and "
              "data/bandgap.params.json; do not edit\n")
    writer = csv.DictWriter(buf, fieldnames=("sweep",) + STUDY_COLUMNS, lineterminator="\n")
    writer.writeheader()
    for name, rows in (("ic_n", grid), ("divider", sweep)):
        for r in rows:
            writer.writerow({"sweep": name, **{k: (f"{v:.6g}" if isinstance(v, float) else int(v)
                                                    if isinstance(v, bool) else v) for k, v in r.items()}})
    return buf.getvalue()


def plot_study(grid, sized, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    ics, ns = sorted({r["ic_ua"] for r in grid}), sorted({r["n"] for r in grid})
    ratio = [[next(r["ratio19"] for r in grid if r["ic_ua"] == ic and r["n"] == n) for ic in ics] for n in ns]
    fig, ax = plt.subplots(figsize=(7, 4.8))
    levels = (0.05, 0.1, 0.11, 0.12, 0.13, 0.14, 0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.25, 0.3, 0.5, 1.0)
    lines = ax.contour(ics, ns, ratio, levels=levels, colors="k", linewidths=0.8)
    ax.clabel(lines, fmt="%.2f", fontsize=7)
    top = max(max(row) for row in ratio)
    if top >= HOLDS_FACTOR:
        ax.contourf(ics, ns, ratio, levels=[HOLDS_FACTOR, top * 1.01], colors=["#9ecae1"], alpha=0.6)
        where = f"shaded: (19) holds, G2 >= {HOLDS_FACTOR:g} (G1 + G3)"
    else:
        where = f"(19) holds nowhere here: G2 / (G1 + G3) is at most {top:.3f}, against {HOLDS_FACTOR:g}"
    ax.plot([sized["ic_ua"]], [sized["n"]], "r*", markersize=12, label=f"sized point ({sized['ratio19']:.3f})")
    ax.set_xscale("log")
    ax.set_xticks(STUDY_IC_UA)
    ax.set_xticklabels([f"{ic:g}" for ic in STUDY_IC_UA], fontsize=8)
    ax.minorticks_off()
    ax.set_xlabel("branch current IC (uA)")
    ax.set_ylabel("N")
    ax.set_title(f"G2 / (G1 + G3) at m1 = {sized['m1']}, tt, 27 C\n{where}", fontsize=9)
    ax.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def report(res):
    """data/noise.md."""
    sized, p, comparison = res["sized"], res["sized"]["point"], res["comparison"]
    pg, qg = sized["paper_g"], sized["port_g"]
    port, paper = sized["port"], sized["paper"]
    port_total, paper_total = sum(port.values()), sum(paper.values())
    low = res["sized_low"]
    top, top_v2 = model.greatest(port)
    grid, sweep = res["grid"], res["sweep"]
    best = max(grid, key=lambda r: r["ratio19"])
    sweep_best = max(sweep, key=lambda r: r["ratio19"])
    paper_pt = res["paper_point"]
    en_v2, gm_over_id = res["amp"]
    out = ["# Noise of the bandgap core", "",
           f"This page, `data/noise_study.csv` and `data/noise_study.png` are generated by `make study-noise` "
           f"(`{COMMAND}`) from the device tables in `data/devices/`, the sized `data/bandgap.params.json` and the "
           "study bench `benches/studies/noise_ideal_amp.sp`. To change them, change the generator and run "
           "`make study-noise` again rather than editing the files.", "",
           f"The equation numbers are those of {PAPER} (section II.C). Every figure is at tt (res_typ, hbt_typ), "
           f"{TEMP_C} C, with an ideal amplifier, unless a table says otherwise.", "",
           "## The sized point", "",
           _table(["figure", "value"], [
               ["N, m1", f"{p.n}, {p.m1}"],
               ["IC1, IC2", f"{p.ic1_a * 1e6:.4f} uA, {p.ic2_a * 1e6:.4f} uA"],
               ["VREF", f"{p.vref_v * 1e3:.3f} mV"],
               ["gm1, r_pi1", f"{p.gm1_s * 1e6:.2f} uS, {p.rpi1_ohm / 1e6:.3f} Mohm (small-signal beta {p.beta1_ac:.0f})"],
               ["gm2, r_pi2", f"{p.gm2_s * 1e6:.2f} uS, {p.rpi2_ohm / 1e6:.3f} Mohm (small-signal beta {p.beta2_ac:.0f})"],
               ["K1, a of one npn13G2 unit", f"{sized['k1']:.4g}, {sized['a']:.4f}"],
               ["amplifier En (allowance)", f"{math.sqrt(en_v2) * 1e9:.2f} nV/rtHz"],
               ["G1 by (14), gm1 R3", f"{pg['g1_eq14']:.4f}"],
               ["G1 by (18), VREF / VT", f"{pg['g1_eq18']:.4f}"],
               ["G2 by (15)", f"{pg['g2']:.4f}"],
               ["G3 by (16), rd2 = 1/gm2", f"{pg['g3']:.4f}"],
               ["G0 by (13), with G1 by (18)", f"{pg['g0']:.4f}"],
               ["G2 / (G1 + G3)", f"{pg['ratio19']:.4f}"],
               ["(19), taken as G2 >= 10 (G1 + G3)", "holds" if condition19_holds(pg["g1_eq18"], pg["g2"], pg["g3"])
                else "fails"],
               ["predicted noise at 1 kHz, the port's sum", f"{_nv(port_total)} nV/rtHz"],
               ["predicted noise at 1 kHz, (12) as published", f"{_nv(paper_total)} nV/rtHz"],
               ["predicted noise at 1 kHz, (20)", f"{_nv(sized['eq20'])} nV/rtHz"],
               ["predicted noise at 10 Hz, the port's sum", f"{_nv(sum(low['port'].values()))} nV/rtHz"],
               ["predicted 0.1 to 10 Hz, six times the rms", f"{res['vpp_uv']:.3f} uVpp"],
           ]), "",
           f"G1 by (14) and by (18) differ by {(pg['g1_eq14'] / pg['g1_eq18'] - 1) * 100:+.2f} %, because gm1 carries "
           "the ideality that the table shows and R3 = VREF / IC2 holds for the emitter current. The published sum "
           "below uses G1 by (18).", "",
           f"The amplifier is not sized yet, so its input noise is an allowance: an {AMP_DEVICE} pair at "
           f"{AMP_PAIR_ID_UA:g} uA a device, W = {AMP_PAIR_W_UM:g} um, L = {AMP_PAIR_L_UM:g} um, where the gm/ID table "
           f"gives {gm_over_id:.2f} /V at {AMP_CORNER}, with each device's channel noise taken as 2q ID (weak inversion). "
           "Its flicker noise and the loads' are left out until the amplifier is sized, and In is zero for MOS "
           "gates.", "",
           "## Terms at 1 kHz and 10 Hz", "",
           "The port's sum holds every source of the port with its own transfer to VREF, derived in small signal "
           "with an ideal amplifier (`jiasize/noise.py`, `port_transfers`). Shares are of the port's total.", "",
           _table(["source", "transfer to VREF", "1 kHz (nV/rtHz)", "share at 1 kHz", "10 Hz (nV/rtHz)",
                   "share at 10 Hz"],
                  [[k, TRANSFER_TEXT[k], _nv(v), f"{v / port_total * 100:.1f} %", _nv(low["port"][k]),
                    f"{low['port'][k] / sum(low['port'].values()) * 100:.1f} %"] for k, v in port.items()]
                  + [["total", "", _nv(port_total), "100 %", _nv(sum(low["port"].values())), "100 %"]]), "",
           f"The largest term at 1 kHz is {top} ({top_v2 / port_total * 100:.1f} % of the power).", "",
           "Equation (8) gives a resistor's thermal noise alone. The kit's rppd bar also has a 1/f noise that "
           "grows with its DC current, so each resistor carries a second term (the rows ending in _flicker): the "
           "bar's Norton density from `data/devices/rppd_noise.csv` at the resistor's current, over its bar "
           "count, because the bars of a string add their voltages.", "",
           "(12) as published, at the same point (Q1 and Q2 as the arrays' separate units, each with its own "
           "flicker source):", "",
           _table(["term of (12)", "1 kHz (nV/rtHz)", "share"],
                  [[k, _nv(v), f"{v / paper_total * 100:.1f} %"] for k, v in paper.items()]
                  + [["total", _nv(paper_total), "100 %"]]), "",
           "## How the port differs from (12)", "",
           "The port splits the paper's R3b in two: R3c loads Q2's collector at C2, and R3b carries Q2's emitter "
           "current from VREF. Q2 is no longer a diode, because its base returns to V1 through R4. In the port's "
           "terms, with c2 = 1 + 1/beta2, G1' = gm1 R3 c2, G3' = (1 + R4/r_pi2) gm1/gm2 and "
           "G0' = G2 - G1' - G3':", "",
           _table(["source", "(12) as published", "the port"], [
               ["R1, R2, Q1's base noise", "G1/G0, through R2", "G1'/G0', through R2 (the same form)"],
               ["En, Q1's collector shot", "G2/G0", "G2 c2/G0'"],
               ["R3a", "one E_R3 with (G2 + G3)/G0", "G2 c2/G0'"],
               ["R3c (port only)", "none", "G2 c2/G0'"],
               ["R3b", "one E_R3 with (G2 + G3)/G0", "(G2 - G3')/G0', nearly nothing"],
               ["Q2's collector shot at C2 and VREF", "in I_d2, G3 R3/G0", "(G3' + G2/beta2) R3/G0', the two paths nearly cancel"],
               ["Q2's base noise", "in I_d2, G3 R3/G0", "(G1' R4 + (G2 - G3') R3)/G0', through R4"],
               ["R4", "left out", "G1'/G0'"],
           ]), "",
           f"At the sized point G1' = {qg['g1']:.4f}, G3' = {qg['g3']:.4f} and G0' = {qg['g0']:.4f}. The port's sum is "
           f"{(math.sqrt(port_total / paper_total) - 1) * 100:+.1f} % from (12) as published, mostly because R4 "
           "carries G1' and Q2's base noise reaches VREF through R4.", "",
           "## Check against ngspice", "",
           f"The study bench runs the drawn arrays' schematics with a real {AMP_DEVICE.replace('nmos', 'pmos')} M0 "
           "and an ideal amplifier whose input noise is a resistor of 4kTR = En^2. ngspice's noise of each device "
           f"is grouped, and every group above {GROUP_SHARE * 100:g} % of the power must match the port's term "
           f"within {MATCH_TOL * 100:g} %, as the total must.", ""]
    for f_hz, rows in comparison.items():
        out += [f"At {f_hz:g} Hz:", "",
                _table(["group", "predicted (nV/rtHz)", "ngspice (nV/rtHz)", "share of the power", "difference in power",
                        "verdict"],
                       [[g, _nv(pr), _nv(si), f"{part * 100:.1f} %", f"{diff * 100:+.2f} %",
                         "below the share" if ok is None else ("match" if ok else "MISMATCH")]
                        for g, pr, si, part, diff, ok in rows]), ""]
    out += [f"The bench's op: VREF {res['bench_op']['vref_mv']:.3f} mV, IC1 {res['bench_op']['ic1_ua']:.4f} uA, "
            f"IC2 {res['bench_op']['ic2_ua']:.4f} uA.", "",
            "## Where (19) holds", "",
            f"Over IC from {STUDY_IC_UA[0]:g} to {STUDY_IC_UA[-1]:g} uA and N from {STUDY_N[0]} to {STUDY_N[-1]}, at "
            f"m1 = {p.m1} and the sized divider current of {res['share']:.4f} IC, each point is sized again: R2/R1 for "
            "zero TC at tt, R3 by (17) and R4 by the base-current balance. (19) is taken to hold where "
            f"G2 >= {HOLDS_FACTOR:g} (G1 + G3).", "",
            f"The largest G2 / (G1 + G3) on the grid is {best['ratio19']:.4f} (IC {best['ic_ua']:g} uA, N {best['n']}), "
            f"so (19) holds nowhere in the range." if not any(r["holds19"] for r in grid) else
            f"(19) holds at {sum(r['holds19'] for r in grid)} of {len(grid)} points.", "",
            "The reason is structural. R2 / r_pi1 equals IB1 R2 / (IB1 r_pi1), and IB1 r_pi1 is about n VT, so "
            f"(19) asks for IB1 R2 of about {HOLDS_FACTOR:g} VREF. At the sized point, with R2/R1 held, it asks for "
            f"IB1 R2 = {need_19_v(p) * 1e3:.0f} mV, where the design has {p.ib1_a * p.r2_ohm * 1e3:.3f} mV. "
            "With R4 balancing the base currents, IB2 R4 = IB1 R2 "
            "enters VDDmin by (7), and without the balance IB1 R2 enters VREF by (6). Either way a core that runs "
            "from 1.14 V cannot meet (19), and the simplified sum (20) does not describe it.", "",
            _table(["IC (uA)", "N", "VREF (mV)", "G1 (18)", "G2", "G3", "G2 / (G1 + G3)", "(12) (nV/rtHz)",
                    "(20) (nV/rtHz)", "(20) against (12)"],
                   [[f"{r['ic_ua']:g}", r["n"], f"{r['vref_mv']:.1f}", f"{r['g1_eq18']:.3f}", f"{r['g2']:.4f}",
                     f"{r['g3']:.4f}", f"{r['ratio19']:.4f}", f"{r['eq12_nv']:.2f}", f"{r['eq20_nv']:.2f}",
                     f"{r['eq20_vs_eq12_pct']:+.1f} %"]
                    for r in grid if r["n"] in (STUDY_N[0], 24, STUDY_N[-1])
                    and r["ic_ua"] in (STUDY_IC_UA[0], 5.0, STUDY_IC_UA[-1])]), "",
            "Every point is in `data/noise_study.csv`.", "",
            "![G2 / (G1 + G3) over IC and N](noise_study.png)", "",
            f"The divider sweep holds N = {p.n} and IC = {p.ic1_a * 1e6:.2f} uA and lowers the divider's current, "
            "which raises R2 and with it G2:", "",
            _table(["divider current / IC", "R2 (kohm)", "G2", "G2 / (G1 + G3)", "IB1 R2 (mV)", "VDDmin by (7) at 27 C (V)",
                    "(12) (nV/rtHz)"],
                   [[f"{r['divider_share']:g}", f"{r['r2_ohm'] / 1e3:.1f}", f"{r['g2']:.4f}", f"{r['ratio19']:.4f}",
                     f"{r['ib1_r2_mv']:.3f}", f"{r['vddmin_v']:.3f}", f"{r['eq12_nv']:.2f}"] for r in sweep]), "",
            f"Even at a divider current of {sweep_best['divider_share']:g} IC the ratio is only "
            f"{sweep_best['ratio19']:.4f}.", "",
            "## The paper's point", "",
            f"The equations at the paper's N = {PAPER_N} with one Q1 device, and {PAPER_CORE_UA:g} uA in the core "
            f"(two branches and a divider at the sized share, so IC = {paper_pt['ic_ua']:.3f} uA), on npn13G2's "
            "tables. This comparison gates nothing.", "",
            _table(["figure", "the paper", "npn13G2", "difference"], [
                ["zero-TC VREF at 27 C", f"{PAPER_VREF_MV:g} mV", f"{paper_pt['vref_mv']:.2f} mV",
                 f"{paper_pt['vref_mv'] - PAPER_VREF_MV:+.2f} mV"],
                ["R2/R1", "not given", f"{paper_pt['r2_over_r1']:.5f}", ""],
                ["flat-band noise, (12) as published", f"about {PAPER_NOISE_NV:g} nV/rtHz",
                 f"{paper_pt['eq12_nv']:.2f} nV/rtHz", f"{paper_pt['eq12_nv'] - PAPER_NOISE_NV:+.2f} nV/rtHz"],
                ["flat-band noise, the port's sum", "", f"{paper_pt['port_nv']:.2f} nV/rtHz", ""],
            ]), "",
            "The zero-TC VREF follows from (3) and (6): VREF = (R2/R1) VBE1 + (VBE1 - VBE2), and npn13G2's VBE, "
            "its TC and its ideality at these currents set R2/R1 and the PTAT term. The paper's 190.9 mV is the "
            "zero-TC point of its own PNP transistors at their own current densities, so another transistor gives "
            "another value. The noise differs because the paper's figure includes its own "
            "amplifier (a bipolar input pair with a folded cascode) and its own R3, where this point uses the "
            "stated NMOS allowance and R3 = VREF / IC.", ""]
    return "\n".join(out)


TRANSFER_TEXT = {
    "r1": "G1' (R2/R1) / G0'", "r2": "G1' / G0'", "q1_base_shot": "G1' R2 / G0'", "q1_flicker": "G1' R2 / G0'",
    "q1_collector_shot": "G2 c2 R3 / G0'", "amp": "G2 c2 / G0'", "r3a": "G2 c2 / G0'", "r3c": "G2 c2 / G0'",
    "r3b": "(G2 - G3') / G0'", "r4": "G1' / G0'", "q2_base_shot": "(G1' R4 + (G2 - G3') R3) / G0'",
    "q2_flicker": "(G1' R4 + (G2 - G3') R3) / G0'", "q2_collector_shot": "(G3' + G2/beta2) R3 / G0'",
    "r1_flicker": "G1' R2 / G0' (a current)", "r2_flicker": "G1' R2 / G0' (a current)",
    "r3a_flicker": "G2 c2 R3 / G0' (a current)", "r3c_flicker": "G2 c2 R3 / G0' (a current)",
    "r3b_flicker": "(G2 - G3') R3 / G0' (a current)", "r4_flicker": "G1' R4 / G0' (a current)",
}


# ---- the whole study ----

def study(devices, params_path, cells, runs, workers=1, bench=None, log=print):
    """Every figure of data/noise.md."""
    from jiasize import noise_bench
    dev = Devices(devices)
    mos = Mos(devices)
    design, params = design_from(params_path)
    log(f"noise: sized point N = {design.n}, m1 = {design.m1}, IC = {design.ic_a * 1e6:g} uA")
    sized = at_point(dev, mos, design, TEMP_C, SPOT_HZ)
    sized_low = at_point(dev, mos, design, TEMP_C, LOW_HZ)
    vpp = vpp_uv(dev, mos, design)
    amp = amp_allowance_v2_per_hz(mos)
    share = divider_share(dev, design)

    # Run the ideal-amplifier bench and compare group by group
    log("noise: study bench with an ideal amplifier")
    run_bench = bench or noise_bench.run_bench
    sim = run_bench(params_path, cells, math.sqrt(amp[0]) * 1e9, Path(runs) / "bench")
    comparison = {}
    for f_hz, pred in ((LOW_HZ, sized_low), (SPOT_HZ, sized)):
        if f_hz not in sim["noise"]:
            raise NoiseError(f"the study bench gave no noise at {f_hz:g} Hz")
        comparison[f_hz] = compare_groups(grouped(pred["port"]), simulated_groups(sim["noise"][f_hz]))

    # Sweep IC and N, and the divider at the sized point
    grid, sweep = run_study(devices, design.m1, design.ic_a, design.n, share, workers, log)
    sized_row = study_row(dev, mos, design.n, design.m1, design.ic_a, share)
    paper_ic = PAPER_CORE_UA * 1e-6 / (2 + share)
    log(f"noise: the paper's point, N = {PAPER_N}, IC = {paper_ic * 1e6:.3f} uA")
    paper_point = study_row(dev, mos, PAPER_N, PAPER_M1, paper_ic, share)
    return {"sized": sized, "sized_low": sized_low, "vpp_uv": vpp, "amp": amp, "comparison": comparison,
            "bench_op": sim["op"], "grid": grid, "sweep": sweep, "sized_row": sized_row,
            "paper_point": paper_point, "params": params, "share": share}


def simulated_groups(noise_at):
    """The bench's groups at one frequency (V^2/Hz) in the comparison's groups."""
    groups = noise_at.get("groups_v2_per_hz", {})
    total = noise_at.get("total_v2_per_hz")
    need = ("r1", "r2", "r4", "r3a", "r3b", "r3c", "q1_ic", "q1_ib", "q1_flicker", "q2_ic", "q2_ib",
            "q2_flicker", "amp")
    missing = [k for k in need if k not in groups] + ([] if total is not None else ["total"])
    if missing:
        raise NoiseError(f"the study bench gave no group {', '.join(missing)}")
    return {"total": total, "r1_r2": groups["r1"] + groups["r2"], "r4": groups["r4"],
            "r3": groups["r3a"] + groups["r3b"] + groups["r3c"], "q1_shot": groups["q1_ic"] + groups["q1_ib"],
            "q1_flicker": groups["q1_flicker"], "q2_shot": groups["q2_ic"] + groups["q2_ib"],
            "q2_flicker": groups["q2_flicker"], "amp": groups["amp"]}


def failures(res):
    """Groups and totals that missed their match, as text lines."""
    lines = []
    for f_hz, rows in res["comparison"].items():
        for g, pr, si, part, diff, ok in rows:
            if ok is False:
                lines.append(f"{g} at {f_hz:g} Hz: predicted {_nv(pr)} nV/rtHz, ngspice {_nv(si)} nV/rtHz "
                             f"({diff * 100:+.1f} %, limit {MATCH_TOL * 100:g} %)")
    return lines


def write_outputs(res, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    texts = {"noise.md": report(res), "noise_study.csv": study_csv(res["grid"], res["sweep"])}
    for name, body in texts.items():
        tmp = out_dir / f".{name}.tmp"
        tmp.write_text(body)
        tmp.replace(out_dir / name)
    plot_study(res["grid"], res["sized_row"], out_dir / "noise_study.png")


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description="The noise sum of the core and the (19) study.")
    ap.add_argument("--devices", default=str(DEVICES_PATH))
    ap.add_argument("--params", default="data/bandgap.params.json")
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--out", default="data")
    ap.add_argument("--runs", default="build/runs/noise")
    ap.add_argument("--workers", type=int, default=None)
    args = ap.parse_args(argv)
    try:
        res = study(args.devices, args.params, args.cells, args.runs, args.workers or usable_cores())
        write_outputs(res, args.out)
    except (NoiseError, TableError, SpiceError, KitError, model.SizeError) as err:
        print(f"noise: error: {err}", file=sys.stderr)
        return 2
    port = sum(res["sized"]["port"].values())
    print(f"noise: {math.sqrt(port) * 1e9:.2f} nV/rtHz at 1 kHz, {res['vpp_uv']:.3f} uVpp from 0.1 to 10 Hz "
          f"-> {args.out}")
    missed = failures(res)
    for line in missed:
        print(f"noise: mismatch: {line}", file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())


# ---- the sized amplifier's own noise ----

AMP_SHARE_MAX = 0.25
TOTAL_MAX_NV = 60.0


def amp_noise_v2_per_hz(dev, mos, sizes, tail_a, temp_c, f_hz, corner="mos_tt"):
    """En^2 of the amplifier from its own devices: both input devices, and both loads referred to the
    input through (gm_load / gm_in)^2, each with its gate-referred 1/f density and its channel's white
    noise. The tail's noise is common to both sides and left out."""
    half = tail_a / 2
    gm_in = half * mos.gm_over_id("sg13_lv_nmos", corner, temp_c, sizes.amp_in_l_um, half * 1e6 / sizes.amp_in_w_um)
    gm_load = half * mos.gm_over_id("sg13_lv_pmos", corner, temp_c, sizes.amp_load_l_um,
                                    half * 1e6 / sizes.amp_load_w_um)
    flicker = dev.mos_flicker
    parts = {
        "input pair 1/f": 2 * flicker.svg_v2_per_hz("sg13_lv_nmos", corner, temp_c, sizes.amp_in_l_um,
                                                    sizes.amp_in_w_um, half, f_hz),
        "input pair white": 2 * flicker.sid_white_a2_per_hz("sg13_lv_nmos", corner, temp_c, sizes.amp_in_l_um,
                                                            sizes.amp_in_w_um, half) / gm_in ** 2,
        "loads 1/f": 2 * (gm_load / gm_in) ** 2 * flicker.svg_v2_per_hz("sg13_lv_pmos", corner, temp_c,
                                                                      sizes.amp_load_l_um, sizes.amp_load_w_um,
                                                                      half, f_hz),
        "loads white": 2 * flicker.sid_white_a2_per_hz("sg13_lv_pmos", corner, temp_c, sizes.amp_load_l_um,
                                                       sizes.amp_load_w_um, half) / gm_in ** 2,
    }
    return sum(parts.values()), parts


def sized_point(dev, mos, design, sizes, temp_c=TEMP_C, f_hz=SPOT_HZ):
    """The port's sum with the sized amplifier's own noise in place of the allowance."""
    tail_a = core.case_point(dev, mos, design, sizes, "mos_tt", CORNER.res, CORNER.hbt, temp_c, 1.2)["i_tail_a"]
    p = point(dev, design, CORNER, temp_c)
    k1, a = dev.flicker.k1_a(CORNER.hbt, temp_c)
    en_v2, amp_parts = amp_noise_v2_per_hz(dev, mos, sizes, tail_a, temp_c, f_hz)
    port = port_terms_v2_per_hz(p, k1, a, f_hz, en_v2, excess=resistor_excess_a2_per_hz(dev, p, f_hz))
    return {"point": p, "port": port, "en_v2": en_v2, "amp_parts": amp_parts, "tail_a": tail_a}


def check_amp_noise(port, share_max=AMP_SHARE_MAX, total_max_nv=TOTAL_MAX_NV):
    """The amplifier's share of the noise power and the total, against their limits."""
    total = sum(port.values())
    share = port["amp"] / total
    total_nv = math.sqrt(total) * 1e9
    if not share < share_max:
        raise NoiseError(f"the amplifier carries {share * 100:.1f} % of the noise power at 1 kHz, "
                         f"not under {share_max * 100:g} %")
    if not total_nv < total_max_nv:
        raise NoiseError(f"the predicted noise is {total_nv:.2f} nV/rtHz at 1 kHz, not under {total_max_nv:g}")
    return share, total_nv


def add_amp_noise(res, dev, mos):
    """Checks the noise at 1 kHz with the sized amplifier's own devices; adds its share and total to the
    core's keys."""
    sized = sized_point(dev, mos, res["chosen"]["held"], res["core"]["sizes"])
    res["core"]["amp_share"], res["core"]["noise_nv"] = check_amp_noise(sized["port"])
    return res
