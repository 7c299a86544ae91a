"""Bandgap DC model"""
import math
import tomllib
from pathlib import Path

from jiasize import equations as eq

# VREF_typ aim: the middle of the vref row, a whole-unit 1.0 V divider for the LDO, and R2/R1 x 1.2 still
# well above the row's top
VREF_AIM_MV = (200.0, 210.0)
VREF_CENTRE_MV = 205.0

# Operating point and the R2/R1 search
R_SEARCH = (0.05, 0.50)
GOLDEN_STEPS = 40
OP_STEPS = 100
OP_TOL_V = 1e-10

# M0's saturation voltage in (7) until M0 is sized
VSAT_M0_V = 0.15

# Limits of the sizing's checks
VDD_MARGIN_V = 0.05
MARGIN_SIGMA = 2.5
RATIO_TOL = 0.001
DIVIDER_TOL = 0.005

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

