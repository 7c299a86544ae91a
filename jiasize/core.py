"""Transistor core sizing"""
import math
from dataclasses import dataclass

from jiasize import equations as eq
from jiasize import model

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
    su_pull_units: int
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
    least, _ = mos.density_range(NMOS, corner, temp_c, sizes.amp_tail_l_um)
    lo, hi = least * sizes.amp_tail_w_um * 1e-6, v1_v / rb_ohm
    if not lo < hi:
        raise CoreError(f"{corner} {temp_c:g} C: V1 / Rb = {hi * 1e6:.3g} uA is under the tables' least current "
                        f"of the tail's diode")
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
    op = model.operating_point(dev, design, model.Corner("case", res, hbt), temp_c)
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
    return rows, model.least(worst)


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


# ---- the start-up's pull-down, from ngspice ----

PULL_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
PULL_TEMPS_C = (-20, 27, 105)
PULL_VDD_V = (1.14, 1.32)


def pull_deck(sizes, mos_corner, temp_c, vdd_v):
    """The start-up's pull-down stack alone, its top held at half the supply, as y sits at the trip."""
    pull = f"w={sizes.su_pull_w_um:g}u l={sizes.su_pull_l_um:g}u ng=1"
    count = sizes.su_pull_units
    nodes = ["y"] + [f"pd_{k}" for k in range(1, count)] + ["0"]
    stack = "\n".join(f"XMS3_{k} {nodes[k]} vdd {nodes[k + 1]} 0 {NMOS} {pull}" for k in range(count))
    return f"""Start-up pull-down stack: {count} x {NMOS} {pull}, {mos_corner}, {temp_c} C, {vdd_v} V
.param vdd={vdd_v}
.lib cornerMOSlv.lib {mos_corner}
Vdd vdd 0 dc {{vdd}}
Vy vdd ytop dc {{vdd/2}}
Vsense ytop y dc 0
{stack}
.control
option temp={temp_c}
op
let i_pull_na = i(vsense) * 1e9
print i_pull_na
.endc
.end
"""


def pull_currents_a(sizes, run_dir, workers=1):
    """The pull-down's current at every mos corner, -20/27/105 C and 1.14/1.32 V: {(corner, temp, vdd): A}."""
    from pathlib import Path

    from jiasize.spice import run_many
    keys = [(c, t, v) for c in PULL_CORNERS for t in PULL_TEMPS_C for v in PULL_VDD_V]
    jobs = [(pull_deck(sizes, c, t, v), Path(run_dir) / f"pull_{c}_{t}_{v}", ("i_pull_na",)) for c, t, v in keys]
    return {key: res["i_pull_na"] * 1e-9 for key, res in zip(keys, run_many(jobs, workers))}


# ---- sizing rules ----

# M0 in moderate inversion: gm/ID of 15 at L = 5 um keeps its VSD - Vdsat above 150 mV at 1.14 V and -20 C
M0_GM_OVER_ID = 15.0
M0_L_UM = 5.0
M0_NG = 10
# The pair in weak inversion at about 1 uA each; 80 um2 of gate each for offset and 1/f noise
AMP_IN_W_UM, AMP_IN_L_UM = 20.0, 4.0
# The loads at M0's length and current density, so that G0 sits where M0 needs its gate
AMP_LOAD_L_UM = M0_L_UM
# The tail and its diode, long for matching, at about 2.2 uA
AMP_TAIL_W_UM, AMP_TAIL_L_UM = 4.0, 4.0
AMP_TAIL_UA = 2.2
# Cc at the typical density, Rz from the kit's sheet and head resistances
CC_PF = 5.0
RZ_OHM = 4000.0
RZ_W_UM = 1.0
# The start-up path
SU_Q_UNITS = 12
SU_MIRROR_W_UM, SU_MIRROR_L_UM = 2.0, 4.0
SU_PULL_W_UM, SU_PULL_L_UM, SU_PULL_UNITS = 0.15, 10.0, 24
SU_INJ_W_UM, SU_INJ_L_UM = 0.5, 1.0
SU_SENSE_UNITS = 40


def on_grid(value_um, step=0.5):
    return round(round(value_um / step) * step, 3)


def size_core(dev, mos, design, rz_ohm_of):
    """The transistor core's sizes at tt and 27 C; rz_ohm_of(w_um, l_um) gives an rppd device's value."""
    typ = model.Corner("tt", "res_typ", "hbt_typ")
    op = model.operating_point(dev, design, typ, 27)
    bar = dev.rppd.r_ohm("res_typ", 27)

    # Bias resistor for the tail's current
    vgs_b = mos.vgs_v(NMOS, TYPICAL_MOS, 27, AMP_TAIL_L_UM, AMP_TAIL_UA / AMP_TAIL_W_UM)
    bias_units = round((op["v1_v"] - vgs_b) / (AMP_TAIL_UA * 1e-6) / bar)

    # M0 at its gm/ID for the core's current and the tail's reference
    i_m0_a = op["core_a"] + AMP_TAIL_UA * 1e-6
    density = mos.density_at(PMOS, TYPICAL_MOS, 27, M0_L_UM, M0_GM_OVER_ID)
    m0_w = on_grid(i_m0_a * 1e6 / density / M0_NG) * M0_NG

    # Loads at M0's density
    load_w = on_grid(m0_w * (AMP_TAIL_UA / 2) * 1e-6 / i_m0_a)

    # Rz from the kit's resistance of a bar of that length
    per_um = (rz_ohm_of(RZ_W_UM, 20.0) - rz_ohm_of(RZ_W_UM, 10.0)) / 10.0
    rz_l = on_grid(10.0 + (RZ_OHM - rz_ohm_of(RZ_W_UM, 10.0)) / per_um, 0.1)
    return Sizes(m0_w_um=m0_w, m0_l_um=M0_L_UM, m0_ng=M0_NG, amp_in_w_um=AMP_IN_W_UM, amp_in_l_um=AMP_IN_L_UM,
                 amp_load_w_um=load_w, amp_load_l_um=AMP_LOAD_L_UM, amp_tail_w_um=AMP_TAIL_W_UM,
                 amp_tail_l_um=AMP_TAIL_L_UM, amp_bias_units=bias_units,
                 cc_units=math.ceil(CC_PF * 1e3 / (dev.cmim.ff_per_um2("cap_typ") * 100.0)),
                 rz_w_um=RZ_W_UM, rz_l_um=rz_l, su_q_units=SU_Q_UNITS, su_mirror_w_um=SU_MIRROR_W_UM,
                 su_mirror_l_um=SU_MIRROR_L_UM, su_pull_w_um=SU_PULL_W_UM, su_pull_l_um=SU_PULL_L_UM,
                 su_pull_units=SU_PULL_UNITS, su_inj_w_um=SU_INJ_W_UM, su_inj_l_um=SU_INJ_L_UM,
                 su_sense_units=SU_SENSE_UNITS)


# ---- the step of make size ----

CURRENT_VDD_V = 1.32
RUNNING_MARGIN = 1.2        # the copies of IC2 must outrun the largest pull-down by this factor


def check_running(copies_a, pull_max_a, factor=RUNNING_MARGIN):
    """Once the core runs, the copies of IC2 must outrun the pull-down at every corner, or the
    injector stays on."""
    if not copies_a >= factor * pull_max_a:
        raise CoreError(f"the start-up's copies carry {copies_a * 1e9:.1f} nA against a pull-down of up to "
                        f"{pull_max_a * 1e9:.1f} nA, under {factor:g} times it, so the injector may stay on")
    return copies_a / pull_max_a


def add_core(res, dev, mos, run_dir, workers, coefficients, limits, pull=None):
    """Sizes the transistor core on the sized design and checks it; adds its keys to the params."""
    from jiasize.characterise import rppd_hand_ohm
    held = res["chosen"]["held"]
    sizes = size_core(dev, mos, held, lambda w, l: rppd_hand_ohm("res_typ", w, l))
    pulls = (pull or pull_currents_a)(sizes, f"{run_dir}/pull", workers)
    rows, worst = headroom_table(dev, mos, held, sizes)
    check_headroom(worst[0], worst[1])
    units2 = held.n * held.m1
    offset_v = math.sqrt(2) * coefficients["nmos"] / math.sqrt(sizes.amp_in_w_um * sizes.amp_in_l_um)
    pull_lo, pull_hi = min(pulls.values()), max(pulls.values())
    release_a = release_ic2_a(held, sizes, pull_lo)
    check_release(release_a, held.r3_ohm, offset_v)
    copies_a = sizes.su_q_units * held.ic_a / units2
    running = check_running(copies_a, pull_hi)
    currents = {}
    for c in limits["corners"]:
        for t in limits["current_temps_c"]:
            if (c.mos, t, CURRENT_VDD_V) not in pulls:
                raise CoreError(f"the pull-down was not run at {c.mos}, {t:g} C and {CURRENT_VDD_V:g} V")
            pull_a = pulls[(c.mos, t, CURRENT_VDD_V)]
            currents[f"{c.name} {t:g} C"] = supply_current_a(dev, mos, held, sizes, c.mos, c.res, c.hbt, t,
                                                             CURRENT_VDD_V, pull_a) * 1e6
    current_worst = model.greatest(currents)
    model.check_current(current_worst[1], limits["current_max_ua"])
    res["params"].update(sizes.params())
    res["core"] = {"sizes": sizes, "headroom": rows, "headroom_least": worst, "pulls": (pull_lo, pull_hi),
                   "release_a": release_a, "offset_v": offset_v, "copies_a": copies_a, "running": running,
                   "currents": currents, "current_worst": current_worst}
    return res


def report_section(core_res, r3_ohm):
    s = core_res["sizes"]
    rows = [["M0", f"sg13_lv_pmos, W {s.m0_w_um:g} um ({s.m0_ng} fingers), L {s.m0_l_um:g} um",
             f"gm/ID {M0_GM_OVER_ID:g} at tt, 27 C, for the core's current and the tail's reference"],
            ["input pair MN1, MN2", f"sg13_lv_nmos, W {s.amp_in_w_um:g} um, L {s.amp_in_l_um:g} um",
             "weak inversion, large gate area for offset and 1/f noise"],
            ["loads MP1, MP2", f"sg13_lv_pmos, W {s.amp_load_w_um:g} um, L {s.amp_load_l_um:g} um",
             "M0's length and current density, so that g0 sits where M0 needs it"],
            ["tail MT and its diode MB", f"sg13_lv_nmos, W {s.amp_tail_w_um:g} um, L {s.amp_tail_l_um:g} um",
             f"about {AMP_TAIL_UA:g} uA, set by rppd bars from V1, not by g0 (review P-2)"],
            ["bias resistor", f"{s.amp_bias_units} rppd unit bars", "(V1 - VGS(MB)) / the tail's current"],
            ["Cc", f"{s.cc_units} cap_cmim units of 10 x 10 um", f"{CC_PF:g} pF at the typical density"],
            ["Rz", f"rppd, W {s.rz_w_um:g} um, L {s.rz_l_um:g} um", f"{RZ_OHM:g} ohm from the kit's sheet and heads"],
            ["start-up copies QS", f"{s.su_q_units} npn13G2 units", "Q2's unit current each"],
            ["start-up mirror MS1, MS2", f"sg13_lv_pmos, W {s.su_mirror_w_um:g} um, L {s.su_mirror_l_um:g} um", ""],
            ["start-up pull-down MS3", f"{s.su_pull_units} x sg13_lv_nmos, W {s.su_pull_w_um:g} um, "
             f"L {s.su_pull_l_um:g} um in series, gates on VDD", "strong inversion, so its current moves little"],
            ["injector MS4", f"sg13_lv_pmos, W {s.su_inj_w_um:g} um, L {s.su_inj_l_um:g} um", ""],
            ["injector sense", f"{s.su_sense_units} rppd unit bars", "for the op bench's i_startup_na"]]
    lo, hi = core_res["pulls"]
    least_name, least_v = core_res["headroom_least"]
    out = ["## The transistor core", "",
           "| part | device | why |", "|---|---|---|"] + [f"| {a} | {b} | {c} |" for a, b, c in rows] + [""]
    out += [f"Headroom at {HEADROOM_VDD_V:g} V is each transistor's VDS less its saturation voltage (2 ID/gm from "
            "the gm/ID tables, and never under 4 VT). The start-up's MS2, MS3 and MS4 are switches and are left "
            f"out. The least is {least_v * 1e3:.1f} mV ({least_name}), against {HEADROOM_MIN_V * 1e3:g} mV.", "",
            "| case | device | VDS (mV) | Vdsat (mV) | margin (mV) |", "|---|---|---|---|---|"]
    out += [f"| {c} | {d} | {v * 1e3:.1f} | {s_ * 1e3:.1f} | {m * 1e3:.1f} |" for c, d, v, s_, m in core_res["headroom"]]
    out += ["", f"The start-up's pull-down carries {lo * 1e9:.1f} to {hi * 1e9:.1f} nA over the mos corners, -20 to "
            f"105 C and 1.14 to 1.32 V (ngspice). It releases once its copies of IC2 outrun the least of it, at IC2 = "
            f"{core_res['release_a'] * 1e6:.3f} uA, where IC2 R3 is {core_res['release_a'] * r3_ohm * 1e3:.1f} mV "
            f"against ten times a 4-sigma offset of the pair ({40 * core_res['offset_v'] * 1e3:.1f} mV). Running, the "
            f"copies carry {core_res['copies_a'] * 1e9:.1f} nA, {core_res['running']:.2f} times the largest pull-down. "
            "The trip is a comparison of two currents, not a MOS threshold, so it moves only as the pull-down does.", "",
            f"The supply current at {CURRENT_VDD_V:g} V, with the amplifier and the start-up path, is at worst "
            f"{core_res['current_worst'][1]:.2f} uA ({core_res['current_worst'][0]}).", "",
            f"The predicted noise at 1 kHz at tt, 27 C is {core_res['noise_nv']:.2f} nV/rtHz (limit of the sizing 60), "
            f"with the amplifier's own devices carrying {core_res['amp_share'] * 100:.1f} % of the power (at most 25 %): "
            "the input pair at 80 um2 and the loads at 52.5 um2 each keep their 1/f noise down (review P-7).", ""]
    return "\n".join(out)
