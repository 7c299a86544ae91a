"""Transistor core sizing"""
import math
from dataclasses import dataclass

from jiasize import equations as eq
from jiasize import size

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
TYPICAL_MOS = "mos_tt"

# Headroom is judged at 1.14 V where the review found the least room (C-5)
HEADROOM_VDD_V = 1.14
HEADROOM_MIN_V = 0.05
HEADROOM_CASES = (
    ("slow_highbeta 105 C", "mos_ss", "res_wcs", "hbt_bcs", 105),
    ("fast_lowbeta -20 C", "mos_ff", "res_bcs", "hbt_wcs", -20),
    ("crossing (res_bcs, mos_ss, hbt_wcs) -20 C", "mos_ss", "res_bcs", "hbt_wcs", -20),
)
# The bias loop V1 -> rb -> diode settles in this many halvings
BIAS_STEPS = 60

# Switches of the start-up path, judged by their state and not by headroom
SWITCHES = ("MS2", "MS3", "MS4")


class CoreError(RuntimeError):
    """A transistor core that cannot be sized or misses a limit."""


@dataclass(frozen=True)
class Sizes:
    """The transistor core's sizes, in um and whole units, as the params file holds them."""
    m0_w_um: float
    m0_l_um: float
    m0_ng: int
    amp_in_w_um: float
    amp_in_l_um: float
    amp_load_w_um: float
    amp_load_l_um: float
    amp_tail_w_um: float
    amp_tail_l_um: float
    amp_bias_units: int
    cc_units: int
    rz_w_um: float
    rz_l_um: float
    su_q_units: int
    su_mirror_w_um: float
    su_mirror_l_um: float
    su_pull_w_um: float
    su_pull_l_um: float
    su_inj_w_um: float
    su_inj_l_um: float
    su_sense_units: int

    def params(self):
        return dict(self.__dict__)


def vdsat_v(gm_over_id, temp_c):
    """Saturation voltage: 2 ID/gm, and never under 4 VT, where weak inversion saturates."""
    return max(2 / gm_over_id, 4 * eq.vt_v(temp_c))


def device_point(mos, device, corner, temp_c, l_um, current_a, w_um):
    """|VGS|, gm/ID and the saturation voltage of one device at its current."""
    density = current_a * 1e6 / w_um
    gm_id = mos.gm_over_id(device, corner, temp_c, l_um, density)
    return {"vgs_v": mos.vgs_v(device, corner, temp_c, l_um, density), "gm_over_id": gm_id,
            "vdsat_v": vdsat_v(gm_id, temp_c), "id_a": current_a}


def bias_current_a(mos, corner, temp_c, v1_v, rb_ohm, sizes):
    """The tail's reference, (V1 - VGS(MB)) / Rb, found by halving the interval of currents."""
    lo, hi = 1e-9, v1_v / rb_ohm
    for _ in range(BIAS_STEPS):
        mid = math.sqrt(lo * hi)
        vgs = mos.vgs_v(NMOS, corner, temp_c, sizes.amp_tail_l_um, mid * 1e6 / sizes.amp_tail_w_um)
        if (v1_v - vgs) / rb_ohm > mid:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def case_point(dev, mos, design, sizes, mos_corner, res, hbt, temp_c, vdd_v):
    """Node voltages and device points of the core at one corner, temperature and supply."""
    op = size.operating_point(dev, design, size.Corner("case", res, hbt), temp_c)
    bar = dev.rppd.r_ohm(res, temp_c)
    v1, vref = op["v1_v"], op["vref_v"]
    c1 = v1 - op["ic1_a"] * op["r3_ohm"]
    ib = bias_current_a(mos, mos_corner, temp_c, v1, sizes.amp_bias_units * bar, sizes)
    half = ib / 2
    units2 = design.n * design.m1
    i_qs = sizes.su_q_units * op["ic2_a"] / units2
    i_m0 = op["core_a"] + ib
    pts = {
        "M0": device_point(mos, PMOS, mos_corner, temp_c, sizes.m0_l_um, i_m0, sizes.m0_w_um),
        "MN1": device_point(mos, NMOS, mos_corner, temp_c, sizes.amp_in_l_um, half, sizes.amp_in_w_um),
        "MP1": device_point(mos, PMOS, mos_corner, temp_c, sizes.amp_load_l_um, half, sizes.amp_load_w_um),
        "MT": device_point(mos, NMOS, mos_corner, temp_c, sizes.amp_tail_l_um, ib, sizes.amp_tail_w_um),
        "MS1": device_point(mos, PMOS, mos_corner, temp_c, sizes.su_mirror_l_um, i_qs, sizes.su_mirror_w_um),
    }
    pts["MN2"], pts["MP2"], pts["MB"] = pts["MN1"], pts["MP1"], pts["MT"]
    s = c1 - pts["MN1"]["vgs_v"]
    d1 = vdd_v - pts["MP1"]["vgs_v"]
    g0 = vdd_v - pts["M0"]["vgs_v"]
    x = vdd_v - pts["MS1"]["vgs_v"]
    vds = {"M0": vdd_v - v1, "MN1": d1 - s, "MN2": g0 - s, "MP1": pts["MP1"]["vgs_v"], "MP2": vdd_v - g0,
           "MT": s, "MB": pts["MT"]["vgs_v"], "MS1": pts["MS1"]["vgs_v"]}
    return {"op": op, "nodes": {"v1": v1, "vref": vref, "c1": c1, "s": s, "d1": d1, "g0": g0, "x": x,
                                "b2": v1 - (op["ib2_a"] + op["ibc2_a"]) * op["r4_ohm"]},
            "points": pts, "vds": vds, "i_bias_a": ib, "i_tail_a": ib, "i_qs_a": i_qs, "i_m0_a": i_m0}


def headroom_v(point):
    """Each transistor's VDS less its saturation voltage, switches left out."""
    return {name: vds - point["points"][name]["vdsat_v"] for name, vds in point["vds"].items()
            if name not in SWITCHES}


def least(margins):
    """The (name, margin) of the least margin."""
    if not margins:
        raise CoreError("no margins to pick the least from")
    return min(margins.items(), key=lambda item: item[1])


def check_headroom(where, margin_v, limit_v=HEADROOM_MIN_V):
    if not margin_v >= limit_v:
        raise CoreError(f"{where}: headroom {margin_v * 1e3:.1f} mV is under {limit_v * 1e3:g} mV")


def headroom_table(dev, mos, design, sizes, vdd_v=HEADROOM_VDD_V, cases=HEADROOM_CASES):
    """Rows (case, device, VDS, Vdsat, margin) at every headroom case, and the least over all."""
    rows, worst = [], {}
    for label, mos_corner, res, hbt, temp_c in cases:
        point = case_point(dev, mos, design, sizes, mos_corner, res, hbt, temp_c, vdd_v)
        margins = headroom_v(point)
        for name, margin in margins.items():
            rows.append((label, name, point["vds"][name], point["points"][name]["vdsat_v"], margin))
            worst[f"{name} at {label}"] = margin
    return rows, least(worst)


def supply_current_a(dev, mos, design, sizes, mos_corner, res, hbt, temp_c, vdd_v, pull_a):
    """Current from VDD: M0 (the core and the tail's reference), the tail, the start-up copies of IC2 and
    the start-up pull-down."""
    point = case_point(dev, mos, design, sizes, mos_corner, res, hbt, temp_c, vdd_v)
    return point["i_m0_a"] + point["i_tail_a"] + point["i_qs_a"] + pull_a


def release_ic2_a(design, sizes, pull_a):
    """IC2 at which the start-up's copies of Q2 outrun its pull-down."""
    return pull_a * design.n * design.m1 / sizes.su_q_units


def check_release(ic2_a, r3_ohm, offset_sigma_v, factor=10.0, sigmas=4.0):
    """Release must leave the amplifier a signal IC2 R3 of at least ten times a 4-sigma offset."""
    need = factor * sigmas * offset_sigma_v
    if not ic2_a * r3_ohm >= need:
        raise CoreError(f"the start-up releases at IC2 R3 = {ic2_a * r3_ohm * 1e3:.1f} mV, under "
                        f"{need * 1e3:.1f} mV ({factor:g} x {sigmas:g} sigma of offset)")
    return ic2_a * r3_ohm
