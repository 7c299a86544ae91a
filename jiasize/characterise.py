"""Device characterisation by ngspice sweeps"""
import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

from jiasize.kit import (LIMITS_PATH, KitError, corners, kit_version, model_expression, model_param, ngspice_dir,
                         sections, spec_limit)
from jiasize.noise_bench import BenchError, read_raw
from jiasize.params import ParamsError, load_params
from jiasize.spice import SpiceError, read_table, run_many

COMMAND = "python -m jiasize.characterise"

# Fixed mismatch seeds, one run each
SEEDS = (1009, 1013, 1019, 1021, 1031, 1033, 1039, 1049, 1051, 1061,
         1063, 1069, 1087, 1091, 1093, 1097, 1103, 1109, 1117, 1123,
         1129, 1151, 1153, 1163, 1171, 1181, 1187, 1193, 1201, 1213,
         1217, 1223, 1229, 1231, 1237, 1249, 1259, 1277, 1279, 1283)

# Sweep points
NPN_TEMPS_C = tuple(sorted(set(range(-20, 106, 5)) | {27}))

# Collector currents per unit (uA), 1 nA to 10 uA, so that every current of the sizing and of the
# noise study lies inside the table. 0.045 uA is one Q2 unit of the first plan, where the report reads
# beta and the base-collector injection.
NPN_IC_UA = (0.001, 0.002, 0.005, 0.01, 0.02, 0.045, 0.05, 0.1, 0.2, 0.5, 0.6, 1.0, 2.0, 5.0, 10.0)

# Keep the VBE sweep in 1 mV steps. With 2 mV steps the hbt_bcs sweep at 90 C failed to converge at
# VBE = 0.49 V ("The temperature limiting function received NaN", the model's self-heating node).
# The top falls with temperature and stays about 50 mV above VBE at the largest IC.
NPN_VBE_LO_V, NPN_VBE_STEP_V = 0.25, 0.001
NPN_VBE_HI_V = lambda temp_c: round(0.85 - 0.0012 * (temp_c + 20), 3)  # noqa: E731
VBC_FWD_V = 0.2
BC_TEMPS_C = NPN_TEMPS_C
MM_TEMPS_C = (27, 105)
MM_IC_UA = 1.0                           # per unit, the area spread sets sigma(VBE) at any current
MM_PARALLEL = 8
MOS_L_UM = (0.13, 0.5, 1.0, 2.0, 4.0, 5.0)
MOS_W_UM = 1.0
MOS_VDS_V = 0.3
MOS_DVDS_V = 0.005                       # step for gds
MOS_VGS_V = (0.0, 1.2, 0.01)             # fine, for the derivatives
MOS_REPORT_STEP_V = 0.05
MOS_TEMP_L_UM = (0.5, 1.0, 2.0, 4.0, 5.0)    # also swept at -20 and 105 C, at every mos corner
MOS_TEMPS_C = (-20, 105)
RES_TEMPS_C = (-20, 27, 105)
RES_DRIVE_V = 0.1
CAP_W_UM = CAP_L_UM = 10.0
CAP_FREQ_HZ = 1e6

# Base-current noise, one deck per corner, temperature and current. The white density is read at
# FLICKER_WHITE_HZ, where the 1/f part must stay under FLICKER_WHITE_SHARE of the total (it is
# subtracted). Higher up, the noise of the base and emitter resistances over the falling input
# impedance adds about 9 % at 1 nA and 10 MHz.
FLICKER_IC_UA = (0.001, 0.01, 0.1, 1.0, 10.0)
FLICKER_TEMPS_C = (-20, 27, 105)
FLICKER_AT_HZ = 1.0
FLICKER_DECADE_HZ = 10.0
FLICKER_WHITE_HZ = 1e6
FLICKER_WHITE_SHARE = 0.1
FLICKER_SOURCES = ("1overfbe", "1overfbep")
FLICKER_GMIN_S = 1e-15
FLICKER_IC_TOLERANCE = 0.01              # the run's IC against the target
FLICKER_VBC_TOLERANCE_V = 1e-3

# rppd unit bar noise, one deck per corner, temperature and bar current (1 nA to 55 uA covers R4's
# 8 nA, the 3.6 to 4 uA of R1, R2 and R3, and the (19) study's 50 uA). The white part is read at
# RPPD_NOISE_WHITE_HZ, where the 1/f part must stay under RPPD_NOISE_WHITE_SHARE of the total; at 60 uA
# it reaches 1.02 % (res_wcs, -20 C), so the table stops at 55 uA.
RPPD_NOISE_I_UA = (0.001, 0.01, 0.1, 1.0, 10.0, 55.0)
RPPD_NOISE_TEMPS_C = (-20, 27, 105)
RPPD_NOISE_AT_HZ = 1.0
RPPD_NOISE_DECADE_HZ = 10.0
RPPD_NOISE_WHITE_HZ = 1e6
RPPD_NOISE_WHITE_SHARE = 0.01
RPPD_NOISE_RAW = "noise.raw"
RPPD_NOISE_I_TOLERANCE = 1e-4            # the sense source's current against the target
RPPD_NOISE_SUM_TOLERANCE = 1e-3          # the named sources against the total
RPPD_NOISE_B_SPREAD = 1e-3               # a row's frequency exponent against its group's
RPPD_NOISE_SHOT_SHARE = 1e-3             # end shot noise the reader may leave out, against the white part
RPPD_NOISE_SOURCES = {"flicker": ("body 1/f noise",),
                      "thermal": ("body thermal noise", "end 1 resistance thermal noise",
                                  "end 2 resistance thermal noise"),
                      "shot": ("end 1 parasitic shot noise", "end 2 parasitic shot noise")}

K_OVER_Q_V_PER_K = 8.617333e-5
CHARGE_C = 1.602176634e-19
BOLTZMANN_J_PER_K = K_OVER_Q_V_PER_K * CHARGE_C


def vt_v(temp_c):
    """The thermal voltage kT/q at temp_c."""
    return K_OVER_Q_V_PER_K * (temp_c + 273.15)


class CharError(RuntimeError):
    """A characterisation that cannot be trusted: a run that failed or a table out of range."""


# npn13G2 sweeps

def npn_deck(hbt):
    """Two units at each VBE: Q0 with VBC = 0 (collector on base), Q2 with VBC = +0.2 V."""
    sweeps = "\n".join(f"option temp={tc}\ndc VB {NPN_VBE_LO_V} {NPN_VBE_HI_V(tc)} {NPN_VBE_STEP_V}\n"
                        f"wrdata npn_{tc}.dat i(VC0) i(VSB0) i(VC2) i(VSB2)" for tc in NPN_TEMPS_C)
    return f"""npn13G2 one unit (Nx = 1): IC, IB against VBE and T, VBC = 0 and +{VBC_FWD_V} V, {hbt}
.param vbc_fwd={VBC_FWD_V}
.lib cornerHBT.lib {hbt}
VB b 0 dc 0.6
* collector and base currents through 0 V sense sources
VC0 b c0 dc 0
VSB0 b b0 dc 0
XQ0 c0 b0 0 0 npn13G2 Nx=1
VC2 b c2 dc {{vbc_fwd}}
VSB2 b b2 dc 0
XQ2 c2 b2 0 0 npn13G2 Nx=1
.control
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""


def _interp_log(vbe, ic, target):
    """VBE where IC = target, interpolating ln(IC) linearly; and d ln(IC) / dVBE there."""
    for k in range(len(ic) - 1):
        a, b = ic[k], ic[k + 1]
        if a > 0 and b > 0 and a <= target <= b:
            la, lb = math.log(a), math.log(b)
            slope = (lb - la) / (vbe[k + 1] - vbe[k])
            return vbe[k] + (math.log(target) - la) / slope, slope, k
    raise CharError(f"IC = {target:g} A is outside the VBE sweep ({ic[0]:.3g} to {ic[-1]:.3g} A)")


def _at(x, y, k, x_at):
    return y[k] + (y[k + 1] - y[k]) * (x_at - x[k]) / (x[k + 1] - x[k])


def npn_rows(hbt, folder):
    """Rows of npn13G2_vbe.csv and npn13G2_bc.csv from one corner's run folder."""
    vbe_rows, bc_rows = [], []
    for tc in NPN_TEMPS_C:
        t = read_table(Path(folder) / f"npn_{tc}.dat", ("v-sweep", "i(vc0)", "i(vsb0)", "i(vc2)", "i(vsb2)"))
        vbe, ic0, ib0, ic2, ib2 = t["v-sweep"], t["i(vc0)"], t["i(vsb0)"], t["i(vc2)"], t["i(vsb2)"]
        for ic_ua in NPN_IC_UA:
            target = ic_ua * 1e-6
            v, slope, k = _interp_log(vbe, ic0, target)
            ib = _at(vbe, ib0, k, v)
            if not ib > 0:
                raise CharError(f"{folder}: {hbt} {tc} C: base current {ib!r} at IC = {ic_ua} uA is not positive")
            gm = target * slope
            vt = vt_v(tc)
            vbe_rows.append({"corner": hbt, "temp_c": tc, "ic_ua": ic_ua, "vbe_v": v, "ib_na": ib * 1e9,
                             "beta": target / ib, "gm_us": gm * 1e6, "gm_vt_over_ic": gm * vt / target})
            if tc in BC_TEMPS_C:
                ic2_at = math.exp(_at(vbe, [math.log(max(c, 1e-30)) for c in ic2], k, v))
                ib2_at = _at(vbe, ib2, k, v)
                bc_rows.append({"corner": hbt, "temp_c": tc, "ic_ua": ic_ua, "vbc_v": VBC_FWD_V,
                                "vbe_v": v, "ic_vbc_fwd_ua": ic2_at * 1e6,
                                "injection_pct": (1 - ic2_at / target) * 100,
                                "ib_vbc_fwd_na": ib2_at * 1e9, "ibc_fwd_na": (ib2_at - ib) * 1e9})
    return vbe_rows, bc_rows


# npn13G2 mismatch

def mismatch_deck(hbt):
    units = "\n".join(f"XQ8_{k} b8 b8 0 0 npn13G2 Nx=1" for k in range(MM_PARALLEL))
    ops = "\n".join(f"option temp={t}\nop\nlet vbe1_{tname(t)} = v(b1)\nlet vbe{MM_PARALLEL}_{tname(t)} = v(b8)\n"
                    f"print vbe1_{tname(t)} vbe{MM_PARALLEL}_{tname(t)}" for t in MM_TEMPS_C)
    return f"""npn13G2 mismatch: VBE of one unit and of {MM_PARALLEL} separate units in parallel, {hbt}_mismatch
.lib cornerHBT.lib {hbt}_mismatch
I1 0 b1 dc {MM_IC_UA}u
XQ1 b1 b1 0 0 npn13G2 Nx=1
I8 0 b8 dc {MM_IC_UA * MM_PARALLEL:g}u
{units}
.control
{ops}
.endc
.end
"""


def mismatch_names():
    return tuple(f"vbe{n}_{tname(t)}" for t in MM_TEMPS_C for n in (1, MM_PARALLEL))


def sigma(values):
    n = len(values)
    if n < 2:
        raise CharError(f"sigma needs two samples or more, got {n}")
    mean = sum(values) / n
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))


def mismatch_rows(samples):
    """Summary rows from {seed: {name: V}}: mean and sigma of VBE per temperature and unit count."""
    rows = []
    for t in MM_TEMPS_C:
        vt = vt_v(t)
        for n in (1, MM_PARALLEL):
            values = [samples[s][f"vbe{n}_{tname(t)}"] for s in SEEDS]
            sd = sigma(values)
            rows.append({"temp_c": t, "units": n, "samples": len(values), "vbe_mean_v": sum(values) / len(values),
                         "sigma_vbe_mv": sd * 1e3, "sigma_over_vt": sd / vt})
    return rows


# npn13G2 base-current noise

def flicker_deck(hbt, temp_c, vbe_v):
    """One unit with its base fed by a current source, which ngspice treats as noiseless, and its
    collector held at the base's voltage, so that the noise referred to the source is the base
    current's own. A second unit held at the table's VBE sets the source's current."""
    vectors = " ".join(f"onoise_q.xq0.qnpn13g2_{source}" for source in FLICKER_SOURCES)
    return f"""npn13G2 one unit (Nx = 1): base-current noise at VBE = {vbe_v:.6g} V, VBC = 0, {hbt}, {temp_c} C
.param vbe={vbe_v:.9g}
.lib cornerHBT.lib {hbt}
* bias finder: collector on base, the base current through a sense source
VB1 b1 0 dc {{vbe}}
VSB1 b1 bb1 dc 0
XQ1 b1 bb1 0 0 npn13G2 Nx=1
* noise unit
IB 0 b dc 0 ac 1
VC c 0 dc {{vbe}}
XQ0 c b 0 0 npn13G2 Nx=1
.control
* Lower gmin, which ngspice puts across the junctions: at 1 nA its default of 1e-12 S carries up to
* half the base current, and that part has no noise
option temp={temp_c} gmin={FLICKER_GMIN_S:g}
op
let ib_a = i(VSB1)
print ib_a
alter IB dc = ib_a
op
let ic_a = -i(VC)
let vbc_v = v(c) - v(b)
print ic_a vbc_v
* one point a decade; the summary argument 1 keeps the noise of each source as a vector of its own
noise v(b) IB dec 1 {FLICKER_AT_HZ:g} {FLICKER_WHITE_HZ:g} 1
* The spectra are in the plot before the integrated noise, whose number depends on the runs before
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum {vectors}
.endc
.end
"""


def flicker_names():
    return ("ib_a", "ic_a", "vbc_v")


def _at_frequency(table, f_hz, path):
    for k, f in enumerate(table["frequency"]):
        if abs(f - f_hz) <= 1e-6 * f_hz:
            return k
    raise CharError(f"{path}: no noise point at {f_hz:g} Hz")


def flicker_point(folder):
    """(flicker, white) densities of the base current in A^2/Hz from one run's noise.dat, the flicker
    at FLICKER_AT_HZ and the white at FLICKER_WHITE_HZ. The per-source vectors are output densities
    (V/rtHz at v(b)), so each is referred to the source by the gain onoise / inoise."""
    path = Path(folder) / "noise.dat"
    sources = [f"onoise_q.xq0.qnpn13g2_{source}" for source in FLICKER_SOURCES]
    table = read_table(path, ["frequency", "inoise_spectrum", "onoise_spectrum"] + sources)

    def densities(f_hz):
        k = _at_frequency(table, f_hz, path)
        total_in, total_out = table["inoise_spectrum"][k], table["onoise_spectrum"][k]
        if not (total_in > 0 and total_out > 0):
            raise CharError(f"{path}: noise at {f_hz:g} Hz is not positive ({total_in!r} A/rtHz)")
        gain = total_out / total_in
        return sum((table[v][k] / gain) ** 2 for v in sources), total_in ** 2

    flicker, _ = densities(FLICKER_AT_HZ)
    decade, _ = densities(FLICKER_DECADE_HZ)
    flicker_high, total_high = densities(FLICKER_WHITE_HZ)
    if not flicker > 0:
        raise CharError(f"{path}: the 1/f density at {FLICKER_AT_HZ:g} Hz is {flicker!r}, not positive")

    # Refuse a slope other than 1/f, because the reader scales the flicker part by 1/f
    ratio = flicker / decade
    if abs(ratio / (FLICKER_DECADE_HZ / FLICKER_AT_HZ) - 1) > 0.01:
        raise CharError(f"{path}: the 1/f density falls by {ratio:.4g} from {FLICKER_AT_HZ:g} to "
                        f"{FLICKER_DECADE_HZ:g} Hz, not by {FLICKER_DECADE_HZ / FLICKER_AT_HZ:g}")
    if flicker_high > FLICKER_WHITE_SHARE * total_high:
        raise CharError(f"{path}: the 1/f part is {flicker_high / total_high * 100:.2f} % of the noise at "
                        f"{FLICKER_WHITE_HZ:g} Hz, so the white part cannot be read there")
    return flicker, total_high - flicker_high


def fit_power(ib_a, density, what="base current"):
    """(K1, a) of density = K1 IB^a by least squares of ln density against ln IB."""
    if len(ib_a) < 2 or len(ib_a) != len(density):
        raise CharError(f"the flicker fit needs two currents or more, got {len(ib_a)}")
    if not all(i > 0 for i in ib_a) or not all(d > 0 for d in density):
        raise CharError(f"the flicker fit needs positive {what}s and densities")
    x = [math.log(i) for i in ib_a]
    y = [math.log(d) for d in density]
    x_mean, y_mean = sum(x) / len(x), sum(y) / len(y)
    spread = sum((v - x_mean) ** 2 for v in x)
    if not spread > 0:
        raise CharError(f"the flicker fit needs two different {what}s")
    a = sum((u - x_mean) * (v - y_mean) for u, v in zip(x, y)) / spread
    return math.exp(y_mean - a * x_mean), a


def flicker_jobs(hbt, vbe_rows, runs):
    """(job, key) per temperature and current of one corner, biased from that corner's VBE rows."""
    jobs = []
    for temp_c in FLICKER_TEMPS_C:
        for ic_ua in FLICKER_IC_UA:
            row = _one(vbe_rows, corner=hbt, temp_c=temp_c, ic_ua=ic_ua)
            folder = Path(runs) / "npn_flicker" / hbt / f"{tname(temp_c)}C_{ic_ua:g}uA"
            jobs.append(((flicker_deck(hbt, temp_c, row["vbe_v"]), folder, flicker_names()), (hbt, temp_c, ic_ua)))
    return jobs


def flicker_rows(points):
    """Rows of npn13G2_flicker.csv from {(corner, temp_c, ic_ua): (figures, folder)}, with the fit of
    each corner and temperature repeated on every row of its group."""
    groups = {}
    for (hbt, temp_c, ic_ua), (figures, folder) in points.items():
        ib_a, ic_a = figures["ib_a"], figures["ic_a"]
        if not ib_a > 0:
            raise CharError(f"{folder}: base current {ib_a!r} A is not positive")
        if abs(ic_a / (ic_ua * 1e-6) - 1) > FLICKER_IC_TOLERANCE:
            raise CharError(f"{folder}: IC = {ic_a:.4g} A, more than {FLICKER_IC_TOLERANCE * 100:g} % from "
                            f"the target {ic_ua:g} uA")
        if abs(figures["vbc_v"]) > FLICKER_VBC_TOLERANCE_V:
            raise CharError(f"{folder}: VBC = {figures['vbc_v'] * 1e3:.3f} mV, not within "
                            f"{FLICKER_VBC_TOLERANCE_V * 1e3:g} mV of 0")
        flicker, white = flicker_point(folder)
        groups.setdefault((hbt, temp_c), []).append({
            "corner": hbt, "temp_c": temp_c, "ic_ua": ic_ua, "ic_run_ua": ic_a * 1e6, "ib_na": ib_a * 1e9,
            "sib_flicker_1hz_a2_per_hz": flicker, "sib_white_a2_per_hz": white,
            "two_q_ib_a2_per_hz": 2 * CHARGE_C * ib_a})
    rows = []
    for group in groups.values():
        group.sort(key=lambda r: r["ic_ua"])
        k1, a = fit_power([r["ib_na"] * 1e-9 for r in group], [r["sib_flicker_1hz_a2_per_hz"] for r in group])
        rows += [dict(r, k1=k1, a=a) for r in group]
    return rows


# sg13_lv MOS flicker noise

# One deck per device, corner and temperature holds a noise device and a bias finder for every length
# and density. The devices sit between ideal sources, so no device's noise reaches another's output.
MOS_NOISE_W_UM = 10.0
MOS_NOISE_L_UM = (1.0, 2.0, 4.0, 5.0)
MOS_NOISE_DENSITY_UA_UM = (0.01, 0.03, 0.1, 0.3)
MOS_NOISE_TEMPS_C = (-20, 27, 105)
MOS_NOISE_SUPPLY_V = 1.2
MOS_NOISE_AT_HZ = 1.0
MOS_NOISE_DECADE_HZ = 10.0
MOS_NOISE_WHITE_HZ = 1e7
MOS_NOISE_WHITE_SHARE = 0.1
MOS_NOISE_ID_TOLERANCE = 0.01            # the noise device's ID against the target
MOS_NOISE_NEWTON_STEPS = 2
MOS_NOISE_STEP_V = 0.001
MOS_NOISE_EXPONENT_RANGE = (0.7, 1.3)


def mos_noise_points():
    """(index, l_um, density_ua_um) of every noise device in a deck."""
    return [(k, l_um, density) for k, (l_um, density) in
            enumerate((l, d) for l in MOS_NOISE_L_UM for d in MOS_NOISE_DENSITY_UA_UM)]


def mos_noise_raw(k):
    return f"noise_{k}.raw"


def mos_noise_deck(kind, mos, temp_c, w_um=MOS_NOISE_W_UM, points=None):
    """Per point, a diode-connected finder fed with the target current gives a first gate voltage, and
    MOS_NOISE_NEWTON_STEPS steps in ln ID bring the noise device, at |VDS| = MOS_VDS_V, to the target.
    The noise device's drain current is sensed by a 0 V source and copied to a node by a 1 ohm CCVS,
    so the output density is the drain current's in A/rtHz and the input-referred one is at the gate."""
    points = mos_noise_points() if points is None else points
    supply, vds, step = MOS_NOISE_SUPPLY_V, MOS_VDS_V, MOS_NOISE_STEP_V
    lines = [f"sg13_lv_{kind} drain current noise: W = {w_um:g} um, |VDS| = {vds} V, {mos}, {temp_c} C",
             f".param vds={vds} supply={supply}",
             f".lib cornerMOSlv.lib {mos}"]
    if kind == "nmos":
        lines += ["VDH dh 0 dc {vds}"]
        body = "0"
    else:
        lines += ["VSS s 0 dc {supply}", "VDH dh 0 dc {supply-vds}"]
        body = "s"
    for k, l_um, density in points:
        id_a = density * w_um * 1e-6
        lines += [f"* point {k}: L = {l_um:g} um, {density:g} uA/um",
                  f"IF{k} 0 df{k} dc {id_a:.9g}" if kind == "nmos" else f"IF{k} df{k} 0 dc {id_a:.9g}",
                  f"XMF{k} df{k} df{k} {body} {body} sg13_lv_{kind} w={w_um:g}u l={l_um:g}u ng=1 m=1",
                  f"VG{k} g{k} {body} dc 0 ac 1",
                  f"VSD{k} dh d{k} dc 0",
                  f"XM{k} d{k} g{k} {body} {body} sg13_lv_{kind} w={w_um:g}u l={l_um:g}u ng=1 m=1",
                  f"H{k} out{k} 0 VSD{k} 1"]

    # Keep the gate voltages in variables, because a vector made by let stays in the plot of its op
    sense = "+" if kind == "nmos" else "-"
    control = [".control", f"option temp={temp_c}", "op"]
    for k, _, _ in points:
        control += [f"let vf{k} = {gate_of(kind, k)}", f"set vg{k} = $&vf{k}"]

    # Step VG in ln ID from the finder's voltage, because the finder runs at |VDS| = |VGS|
    for _ in range(MOS_NOISE_NEWTON_STEPS):
        control += [f"alter VG{k} dc = $vg{k}" for k, _, _ in points] + ["op"]
        for k, _, _ in points:
            control += [f"let ia{k} = abs(i(VSD{k}))", f"set ia{k} = $&ia{k}", f"let vs{k} = $vg{k} {sense} {step:g}",
                        f"alter VG{k} dc = $&vs{k}"]
        control += ["op"]
        for k, _, density in points:
            control += [f"let vn{k} = $vg{k} {sense} {step:g} * ln({density * w_um * 1e-6:.9g} / $ia{k}) "
                        f"/ ln(abs(i(VSD{k})) / $ia{k})", f"set vg{k} = $&vn{k}"]
    control += [f"alter VG{k} dc = $vg{k}" for k, _, _ in points] + ["op"]
    for k, _, _ in points:
        control += [f"let id{k}_a = abs(i(VSD{k}))", f"let vgs{k}_v = abs($vg{k})", f"print id{k}_a vgs{k}_v"]
    for k, _, _ in points:
        control += [f"noise v(out{k}) VG{k} dec 1 {MOS_NOISE_AT_HZ:g} {MOS_NOISE_WHITE_HZ:g} 1",
                    "setplot previous", "set filetype=ascii", f"write {mos_noise_raw(k)} all"]
    lines += control + [".endc", ".end", ""]
    return "\n".join(lines)


def gate_of(kind, k):
    """The finder's gate voltage against the body, as the deck's VG source sets it (VG - body)."""
    return f"v(df{k})" if kind == "nmos" else f"v(df{k}) - v(s)"


def mos_noise_names(points=None):
    points = mos_noise_points() if points is None else points
    return tuple(name for k, _, _ in points for name in (f"id{k}_a", f"vgs{k}_v"))


def noise_row(path, rows, f_hz, total_in_k, total_out_k):
    """The one row of a raw noise file at f_hz, with its input and output totals, both positive."""
    found = [row for row in rows if math.isclose(row[0], f_hz, rel_tol=1e-6)]
    if len(found) != 1:
        raise CharError(f"{path}: {len(found)} noise points at {f_hz:g} Hz, not one")
    row = found[0]
    total_in, total_out = row[total_in_k], row[total_out_k]
    if not (total_in > 0 and total_out > 0):
        raise CharError(f"{path}: noise at {f_hz:g} Hz is not positive ({total_in!r} and {total_out!r})")
    return row, total_in, total_out


def mos_noise_point(path, kind, k):
    """{flicker_1hz, flicker_10hz, white, gm} of noise device k from one raw file: the drain current's
    1/f densities in A^2/Hz, its white density at MOS_NOISE_WHITE_HZ (the total less the 1/f part)
    and gm = onoise / inoise at MOS_NOISE_AT_HZ. PSP names both of its 1/f sources
    <device>_flicker, so they are found by position and both summed."""
    path = Path(path)
    try:
        names, rows = read_raw(path)
    except BenchError as err:
        raise CharError(str(err)) from None
    flicker = f"onoise_n.xm{k}.nsg13_lv_{kind}_flicker"
    columns = [n for n, name in enumerate(names) if name == flicker]
    if len(columns) != 2:
        raise CharError(f"{path}: {len(columns)} vectors named {flicker!r}, not two")
    if names.count("inoise_spectrum") != 1 or names.count("onoise_spectrum") != 1:
        raise CharError(f"{path}: no single inoise_spectrum and onoise_spectrum")
    total_in_k, total_out_k = names.index("inoise_spectrum"), names.index("onoise_spectrum")

    def at(f_hz):
        row, total_in, total_out = noise_row(path, rows, f_hz, total_in_k, total_out_k)
        return sum(row[c] ** 2 for c in columns), total_out ** 2, total_out / total_in

    low, _, gm = at(MOS_NOISE_AT_HZ)
    decade, _, _ = at(MOS_NOISE_DECADE_HZ)
    high, total_high, _ = at(MOS_NOISE_WHITE_HZ)
    if not (low > 0 and decade > 0):
        raise CharError(f"{path}: the 1/f density of point {k} is not positive ({low!r}, {decade!r} A^2/Hz)")
    if high > MOS_NOISE_WHITE_SHARE * total_high:
        raise CharError(f"{path}: the 1/f part is {high / total_high * 100:.2f} % of the noise at "
                        f"{MOS_NOISE_WHITE_HZ:g} Hz, so the white part cannot be read there")
    return {"flicker_1hz": low, "flicker_10hz": decade, "white": total_high - high, "gm": gm}


def mos_noise_jobs(runs, w_um=MOS_NOISE_W_UM):
    """(job, key) per device, mos corner and temperature."""
    jobs = []
    for kind in ("nmos", "pmos"):
        for mos in sections("mos"):
            for temp_c in MOS_NOISE_TEMPS_C:
                folder = Path(runs) / "mos_flicker" / f"{kind}_{mos}_{tname(temp_c)}"
                jobs.append(((mos_noise_deck(kind, mos, temp_c, w_um), folder, mos_noise_names()),
                             (kind, mos, temp_c)))
    return jobs


def mos_noise_rows(kind, mos, temp_c, figures, folder, w_um=MOS_NOISE_W_UM, points=None):
    """Rows of mos_flicker.csv from one deck's figures and raw files."""
    points = mos_noise_points() if points is None else points
    rows = []
    for k, l_um, density in points:
        id_a, target = figures[f"id{k}_a"], density * w_um * 1e-6
        if abs(id_a / target - 1) > MOS_NOISE_ID_TOLERANCE:
            raise CharError(f"{folder}: point {k} carries {id_a:.4g} A, more than "
                            f"{MOS_NOISE_ID_TOLERANCE * 100:g} % from the target {target:.4g} A")
        point = mos_noise_point(Path(folder) / mos_noise_raw(k), kind, k)
        gm = point["gm"]
        exponent = (math.log(point["flicker_1hz"] / point["flicker_10hz"])
                    / math.log(MOS_NOISE_DECADE_HZ / MOS_NOISE_AT_HZ))
        lo, hi = MOS_NOISE_EXPONENT_RANGE
        if not lo < exponent < hi:
            raise CharError(f"{folder}: point {k} has a 1/f exponent of {exponent:.4g}, outside {lo:g} to {hi:g}")
        s_vg = point["flicker_1hz"] / gm ** 2
        rows.append({"device": f"sg13_lv_{kind}", "corner": mos, "temp_c": temp_c, "w_um": w_um, "l_um": l_um,
                     "density_ua_um": density, "vgs_v": figures[f"vgs{k}_v"], "id_ua": id_a * 1e6, "gm_us": gm * 1e6,
                     "s_id_flicker_1hz_a2_per_hz": point["flicker_1hz"],
                     "s_id_flicker_10hz_a2_per_hz": point["flicker_10hz"],
                     "s_vg_flicker_1hz_v2_per_hz": s_vg, "exponent": exponent,
                     "s_id_white_a2_per_hz": point["white"], "kf_vg_v2_um2": s_vg * w_um * l_um})
    return rows


# sg13_lv MOS gm/ID

def mos_deck(kind, mos, temp_c, lengths):
    """One W = 1 um device per L at VDS and one at VDS + dVDS (for gds); the gate swept."""
    lines = [f"sg13_lv_{kind} gm/ID: W = {MOS_W_UM:g} um, L = {', '.join(f'{l:g}' for l in lengths)} um, "
             f"|VDS| = {MOS_VDS_V} V, {mos}, {temp_c} C",
             f".param vds={MOS_VDS_V} dvds={MOS_DVDS_V}",
             f".lib cornerMOSlv.lib {mos}",
             f".temp {temp_c}"]
    if kind == "nmos":
        lines += ["VG g 0 dc 0", "VDA da 0 dc {vds}", "VDB db 0 dc {vds+dvds}"]
        pins = lambda d: f"{d} g 0 0"  # noqa: E731
    else:
        # Hold source and bulk at 1.2 V, so VG sets VSG and the drains sit VDS below the source
        lines += ["VS s 0 dc 1.2", "VG s g dc 0", "VDA s da dc {vds}", "VDB s db dc {vds+dvds}"]
        pins = lambda d: f"{d} g s s"  # noqa: E731
    vecs = []
    for k, l in enumerate(lengths):
        for side in ("a", "b"):
            lines.append(f"VS{side}{k} d{side} d{side}{k} dc 0")
            lines.append(f"XM{side}{k} {pins(f'd{side}{k}')} sg13_lv_{kind} w={MOS_W_UM:g}u l={l:g}u ng=1 m=1")
            vecs.append(f"i(VS{side}{k})")
    lo, hi, step = MOS_VGS_V
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"dc VG {lo} {hi} {step}",
              f"wrdata mos.dat {' '.join(vecs)}", ".endc", ".end", ""]
    return "\n".join(lines)


def mos_rows(kind, mos, temp_c, lengths, folder):
    cols = [f"i(vs{s}{k})" for k in range(len(lengths)) for s in ("a", "b")]
    t = read_table(Path(folder) / "mos.dat", ["v-sweep"] + cols)
    vgs = t["v-sweep"]
    step = MOS_VGS_V[2]
    every = int(round(MOS_REPORT_STEP_V / step))
    rows = []
    for k, l in enumerate(lengths):
        # Take magnitudes because PMOS drain current flows out of the drain
        ida = [abs(v) for v in t[f"i(vsa{k})"]]
        idb = [abs(v) for v in t[f"i(vsb{k})"]]
        for j in range(every, len(vgs) - 1, every):
            i = ida[j]
            gm = (ida[j + 1] - ida[j - 1]) / (vgs[j + 1] - vgs[j - 1])
            gds = (idb[j] - ida[j]) / MOS_DVDS_V
            if not i > 0:
                raise CharError(f"{folder}: {kind} L = {l} um: drain current {i!r} at VGS = {vgs[j]:.2f} V")
            if not gds > 0:
                raise CharError(f"{folder}: {kind} L = {l} um: gds {gds!r} S at VGS = {vgs[j]:.2f} V is not positive")
            rows.append({"device": f"sg13_lv_{kind}", "corner": mos, "temp_c": temp_c, "l_um": l,
                         "vgs_v": round(vgs[j], 4), "id_per_w_ua_um": i * 1e6 / MOS_W_UM,
                         "gm_over_id": gm / i, "gm_over_gds": gm / gds})
    return rows


# rppd and cap_cmim

def tname(temp_c):
    """A temperature in a vector name: m20 for -20 C."""
    return f"m{-temp_c}" if temp_c < 0 else str(temp_c)


def rppd_deck(res, w_um, l_um):
    ops = "\n".join(f"option temp={t}\nop\nlet r_{tname(t)} = {RES_DRIVE_V} / abs(i(V1))\nprint r_{tname(t)}"
                    for t in RES_TEMPS_C)
    return f"""rppd unit bar: w = {w_um:g} um, l = {l_um:g} um, straight, {res}
.lib cornerRES.lib {res}
V1 a 0 dc {RES_DRIVE_V}
XR1 a 0 0 rppd w={w_um:g}u l={l_um:g}u b=0 m=1
.control
{ops}
.endc
.end
"""


def rppd_mm_deck(res, w_um, l_um):
    return f"""rppd unit bar mismatch: w = {w_um:g} um, l = {l_um:g} um, {res}_mismatch, 27 C
.lib cornerRES.lib {res}_mismatch
V1 a 0 dc {RES_DRIVE_V}
XR1 a 0 0 rppd w={w_um:g}u l={l_um:g}u b=0 m=1
.control
op
let r_ohm = {RES_DRIVE_V} / abs(i(V1))
print r_ohm
.endc
.end
"""


def rppd_hand_ohm(res, w_um, l_um):
    """Rsh L / (W + 6 nm) + 2 rzspec / W, from the kit's model (resistors_mod.lib, cornerRES.lib)."""
    rsh = model_param("cornerRES.lib", "rsh_rppd", section=res)
    rz = model_param("resistors_mod.lib", "rzspec", subckt="rppd")
    return rsh * l_um / (w_um + 0.006) + 2 * rz / (w_um * 1e-6)


def cmim_density_ff_um2():
    """The kit's typical cap_carea (cornerCAP.lib, cap_typ), in fF/um2."""
    return model_param("cornerCAP.lib", "cap_carea", section="cap_typ") * 1e15


def cmim_hand_ff(w_um, l_um):
    """The kit's typical cap_carea times the plate area, in fF."""
    return cmim_density_ff_um2() * w_um * l_um


def cap_deck(cap):
    return f"""cap_cmim {CAP_W_UM:g} x {CAP_L_UM:g} um: C from the current at {CAP_FREQ_HZ:g} Hz, {cap}
.lib cornerCAP.lib {cap}
V1 a 0 dc 0 ac 1
XC1 a 0 cap_cmim w={CAP_W_UM:g}u l={CAP_L_UM:g}u m=1
.control
ac lin 1 {CAP_FREQ_HZ:g} {CAP_FREQ_HZ:g}
let c_ff = abs(i(V1)) / (2 * pi * {CAP_FREQ_HZ:g}) * 1e15
print c_ff
.endc
.end
"""


# rppd unit bar noise

def rppd_noise_deck(res, temp_c, i_ua, w_um, l_um, bars=1):
    """bars unit bars in series (bn on 0) fed by a current source, which ngspice treats as noiseless,
    so that the noise referred to the source is the string's Norton current noise between its ends."""
    nodes = ["end"] + [f"n{k}" for k in range(1, bars)] + ["0"]
    string = "\n".join(f"XR{k + 1} {nodes[k]} {nodes[k + 1]} 0 rppd w={w_um:g}u l={l_um:g}u b=0 m=1"
                       for k in range(bars))
    what = "unit bar" if bars == 1 else f"{bars} unit bars in series"
    return f"""rppd {what}: Norton current noise at {i_ua:g} uA, w = {w_um:g} um, l = {l_um:g} um, b = 0, {res}, {temp_c} C
.param i_bar={i_ua:g}u
.lib cornerRES.lib {res}
* feed and current sense
I1 0 top dc {{i_bar}} ac 1
VS top end dc 0
{string}
.control
option temp={temp_c}
op
let i_bar_a = i(VS)
let v_bar_v = v(top)
print i_bar_a v_bar_v
* one point a decade; the summary argument 1 keeps the noise of each source as a vector of its own
noise v(top) I1 dec 1 {RPPD_NOISE_AT_HZ:g} {RPPD_NOISE_WHITE_HZ:g} 1
* The spectra are in the plot before the integrated noise
setplot previous
* Write an ASCII raw file, because the model's noise source names hold spaces, which a wrdata header
* cannot carry
set filetype=ascii
write {RPPD_NOISE_RAW} all
.endc
.end
"""


def rppd_noise_names():
    return ("i_bar_a", "v_bar_v")


def rppd_noise_point(folder, bars=1):
    """{flicker_1hz, flicker_10hz, white, shot} in A^2/Hz from one run's raw file: the 1/f part at
    RPPD_NOISE_AT_HZ and RPPD_NOISE_DECADE_HZ, and at RPPD_NOISE_WHITE_HZ the white part (the total less
    the 1/f part) and the ends' shot noise. The per-source vectors are output densities (V/rtHz at the
    top), so each is referred to the source by the gain onoise / inoise."""
    path = Path(folder) / RPPD_NOISE_RAW
    try:
        names, rows = read_raw(path)
    except BenchError as err:
        raise CharError(str(err)) from None

    # Find every source of every bar by its full name
    def column(name):
        if names.count(name) != 1:
            raise CharError(f"{path}: {names.count(name)} vectors named {name!r}, not one")
        return names.index(name)

    columns = {kind: [column(f"onoise_n.xr{k}.nr1_{label}") for k in range(1, bars + 1) for label in labels]
               for kind, labels in RPPD_NOISE_SOURCES.items()}
    total_in_k, total_out_k = column("inoise_spectrum"), column("onoise_spectrum")

    def densities(f_hz):
        row, total_in, total_out = noise_row(path, rows, f_hz, total_in_k, total_out_k)
        gain = total_out / total_in
        parts = {kind: sum((row[k] / gain) ** 2 for k in ks) for kind, ks in columns.items()}
        total = total_in ** 2
        summed = sum(parts.values())
        if abs(summed / total - 1) > RPPD_NOISE_SUM_TOLERANCE:
            raise CharError(f"{path}: the named sources add up to {summed:.6e} A^2/Hz at {f_hz:g} Hz, the total "
                            f"is {total:.6e} ({100 * (summed / total - 1):+.3f} %)")
        return parts, total

    low, _ = densities(RPPD_NOISE_AT_HZ)
    decade, _ = densities(RPPD_NOISE_DECADE_HZ)
    high, total_high = densities(RPPD_NOISE_WHITE_HZ)
    for f_hz, parts in ((RPPD_NOISE_AT_HZ, low), (RPPD_NOISE_DECADE_HZ, decade)):
        if not parts["flicker"] > 0:
            raise CharError(f"{path}: the 1/f density at {f_hz:g} Hz is {parts['flicker']!r}, not positive")
    if high["flicker"] > RPPD_NOISE_WHITE_SHARE * total_high:
        raise CharError(f"{path}: the 1/f part is {high['flicker'] / total_high * 100:.2f} % of the noise at "
                        f"{RPPD_NOISE_WHITE_HZ:g} Hz, so the white part cannot be read there")
    return {"flicker_1hz": low["flicker"], "flicker_10hz": decade["flicker"],
            "white": total_high - high["flicker"], "shot": high["shot"]}


def frequency_exponent(low, high):
    """b of S ~ 1/f^b from the densities at RPPD_NOISE_AT_HZ and RPPD_NOISE_DECADE_HZ."""
    return math.log(low / high) / math.log(RPPD_NOISE_DECADE_HZ / RPPD_NOISE_AT_HZ)


def rppd_noise_jobs(res, w_um, l_um, runs):
    """(job, key) per temperature and bar current of one res corner."""
    jobs = []
    for temp_c in RPPD_NOISE_TEMPS_C:
        for i_ua in RPPD_NOISE_I_UA:
            folder = Path(runs) / "rppd_noise" / res / f"{tname(temp_c)}C_{i_ua:g}uA"
            jobs.append(((rppd_noise_deck(res, temp_c, i_ua, w_um, l_um), folder, rppd_noise_names()),
                         (res, temp_c, i_ua)))
    return jobs


def rppd_noise_rows(points, w_um, l_um):
    """Rows of rppd_noise.csv from {(corner, temp_c, i_ua): (figures, folder)}, with the fit of each
    corner and temperature (k and a of S(1 Hz) = k |I|^a, b the mean exponent of frequency) repeated
    on every row of its group."""
    groups = {}
    for (res, temp_c, i_ua), (figures, folder) in points.items():
        i_a, v_v = figures["i_bar_a"], figures["v_bar_v"]
        if abs(i_a / (i_ua * 1e-6) - 1) > RPPD_NOISE_I_TOLERANCE:
            raise CharError(f"{folder}: the bar carries {i_a:.6g} A, not the target {i_ua:g} uA")
        if not v_v > 0:
            raise CharError(f"{folder}: the bar's voltage {v_v!r} V is not positive")
        r_ohm = v_v / i_a
        point = rppd_noise_point(folder)
        groups.setdefault((res, temp_c), []).append({
            "corner": res, "temp_c": temp_c, "w_um": w_um, "l_um": l_um, "i_ua": i_ua, "i_run_ua": i_a * 1e6,
            "v_bar_v": v_v, "r_ohm": r_ohm,
            "s_flicker_1hz_a2_per_hz": point["flicker_1hz"], "s_flicker_10hz_a2_per_hz": point["flicker_10hz"],
            "s_white_a2_per_hz": point["white"],
            "four_kt_over_r_a2_per_hz": 4 * BOLTZMANN_J_PER_K * (temp_c + 273.15) / r_ohm,
            "s_shot_end_a2_per_hz": point["shot"]})
    rows = []
    for (res, temp_c), group in groups.items():
        group.sort(key=lambda r: r["i_ua"])
        k, a = fit_power([r["i_run_ua"] * 1e-6 for r in group], [r["s_flicker_1hz_a2_per_hz"] for r in group],
                         "bar current")

        # Refuse an exponent of frequency that moves with the current, because the reader takes one b
        slopes = [frequency_exponent(r["s_flicker_1hz_a2_per_hz"], r["s_flicker_10hz_a2_per_hz"]) for r in group]
        b = sum(slopes) / len(slopes)
        if max(abs(slope - b) for slope in slopes) > RPPD_NOISE_B_SPREAD:
            raise CharError(f"{res} at {temp_c:g} C: the 1/f exponents of frequency spread from {min(slopes):.4f} "
                            f"to {max(slopes):.4f} over the bar currents")
        rows += [dict(r, k=k, a=a, b=b) for r in group]
    return rows


R3_TNOM_C = 27.0                         # r3_cmc's default tnom; the kit's card sets none


def card_rppd_flicker(w_um, l_um, temp_c, r_ohm):
    """(k, a, b) that the kit's res_rppd card gives for the Norton current noise between the ends of
    one straight bar (b = 0) of resistance r_ohm at temp_c. r3_cmc (sw_fngeo = 0) puts
    kfn (|I|/W)^afn W/L / f^bfn across the body, with W and L in um as the subcircuit passes them,
    and the ends see it through the divider of the body and the two end resistances."""
    lib = "resistors_mod.lib"
    kfn, afn, bfn = (model_param(lib, name, subckt="rppd") for name in ("kfn", "afn", "bfn"))
    w_m = w_um * 1e-6
    weff_m = model_expression(lib, "weff", subckt="rppd", w=w_m)
    leff_m = model_expression(lib, "leff", subckt="rppd", b=0, l=l_um * 1e-6, weff=weff_m,
                              kappa=model_param(lib, "kappa", subckt="rppd"), ps=model_param(lib, "ps", subckt="rppd"))

    # Take rz as rzspec / w: the rqrc term applies to post-layout netlists only (postsim > 0)
    r_end_ohm = (model_param(lib, "rzspec", subckt="rppd") / w_m
                 * (1 + model_param(lib, "tc1rc", subckt="rppd") * (temp_c - R3_TNOM_C)))
    body_share = 1 - 2 * r_end_ohm / r_ohm
    if not 0 < body_share <= 1:
        raise CharError(f"a bar of {r_ohm!r} ohm cannot hold two ends of {r_end_ohm:.4g} ohm")
    return kfn * (weff_m * 1e6) ** (1 - afn) / (leff_m * 1e6) * body_share ** 2, afn, bfn


# Whole characterisation

def characterise(params, runs):
    """All runs, at most one per usable core at once, as {table name: rows}."""
    runs = Path(runs)
    w_um, l_um = params["rppd_unit_w_um"], params["rppd_unit_l_um"]
    hbts, moss, ress, caps = sections("hbt"), sections("mos"), sections("res"), sections("cap")
    jobs, where = [], []

    def add(kind, key, deck, folder, names=(), seed=None):
        jobs.append((deck, folder, names) if seed is None else (deck, folder, names, seed))
        where.append((kind, key, folder))

    for hbt in hbts:
        add("npn", hbt, npn_deck(hbt), runs / "npn" / hbt)
    for seed in SEEDS:
        add("npn_mm", seed, mismatch_deck(hbts[0]), runs / "npn_mismatch" / str(seed), mismatch_names(), seed)
    for kind in ("nmos", "pmos"):
        for mos in moss:
            add("mos", (kind, mos, 27, MOS_L_UM), mos_deck(kind, mos, 27, MOS_L_UM), runs / "mos" / f"{kind}_{mos}_27")
            for temp in MOS_TEMPS_C:
                add("mos", (kind, mos, temp, MOS_TEMP_L_UM), mos_deck(kind, mos, temp, MOS_TEMP_L_UM),
                    runs / "mos" / f"{kind}_{mos}_{temp}")
    for res in ress:
        add("rppd", res, rppd_deck(res, w_um, l_um), runs / "rppd" / res, tuple(f"r_{tname(t)}" for t in RES_TEMPS_C))
    for seed in SEEDS:
        add("rppd_mm", seed, rppd_mm_deck(ress[0], w_um, l_um), runs / "rppd_mismatch" / str(seed), ("r_ohm",), seed)
    for cap in caps:
        add("cap", cap, cap_deck(cap), runs / "cap" / cap, ("c_ff",))
    for res in ress:
        for job, key in rppd_noise_jobs(res, w_um, l_um, runs):
            add("rppd_noise", key, *job)
    for job, key in mos_noise_jobs(runs):
        add("mos_noise", key, *job)

    results = run_many(jobs)
    tables = {"npn13G2_vbe": [], "npn13G2_bc": [], "npn13G2_mismatch": [], "mos_gmid": [],
              "rppd_unit": [], "rppd_mismatch": [], "cap_cmim": [], "mos_flicker": []}
    npn_mm, rppd_mm, rppd_noise = {}, [], {}
    for (kind, key, folder), res in zip(where, results):
        if kind == "npn":
            vbe_rows, bc_rows = npn_rows(key, folder)
            tables["npn13G2_vbe"] += vbe_rows
            tables["npn13G2_bc"] += bc_rows
        elif kind == "npn_mm":
            npn_mm[key] = res
        elif kind == "mos":
            tables["mos_gmid"] += mos_rows(*key, folder)
        elif kind == "rppd":
            for t in RES_TEMPS_C:
                tables["rppd_unit"].append({"corner": key, "temp_c": t, "w_um": w_um, "l_um": l_um,
                                            "r_ohm": res[f"r_{tname(t)}"], "hand_27c_ohm": rppd_hand_ohm(key, w_um, l_um)})
        elif kind == "rppd_mm":
            rppd_mm.append(res["r_ohm"])
        elif kind == "cap":
            tables["cap_cmim"].append({"corner": key, "w_um": CAP_W_UM, "l_um": CAP_L_UM, "c_ff": res["c_ff"],
                                       "hand_ff": cmim_hand_ff(CAP_W_UM, CAP_L_UM)})
        elif kind == "rppd_noise":
            rppd_noise[key] = (res, folder)
        elif kind == "mos_noise":
            tables["mos_flicker"] += mos_noise_rows(*key, res, folder)
    tables["npn13G2_mismatch"] = mismatch_rows(npn_mm)
    tables["rppd_noise"] = rppd_noise_rows(rppd_noise, w_um, l_um)

    # Run the noise decks, which take their bias from the VBE table just made
    flicker = [job for hbt in hbts for job in flicker_jobs(hbt, tables["npn13G2_vbe"], runs)]
    results = run_many([job for job, _ in flicker])
    points = {key: (res, job[1]) for (job, key), res in zip(flicker, results)}
    tables["npn13G2_flicker"] = flicker_rows(points)
    sd = sigma(rppd_mm)
    mean = sum(rppd_mm) / len(rppd_mm)
    tables["rppd_mismatch"] = [{"corner": f"{ress[0]}_mismatch", "temp_c": 27, "samples": len(rppd_mm),
                                "r_mean_ohm": mean, "sigma_ohm": sd, "sigma_pct": sd / mean * 100}]
    return tables


def fmt(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def write_tables(tables, out, version):
    """Each table as CSV headed with the command and the kit. Every text is built before any file is
    written, and each file is replaced whole."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    texts = {}
    for name, rows in tables.items():
        if not rows:
            raise CharError(f"table {name} has no rows")
        buf = io.StringIO()
        buf.write(f"# {name}: generated by `{COMMAND}` with ngspice on {version}; do not edit\n")
        writer = csv.DictWriter(buf, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({k: fmt(v) for k, v in row.items()})
        texts[name] = buf.getvalue()
    for name, text in texts.items():
        path = out / f"{name}.csv"
        tmp = path.with_suffix(".csv.tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return [out / f"{name}.csv" for name in texts]


def read_csv(path):
    """Rows of a table written here: the comment header checked, every number parsed."""
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: table not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# ") or "generated by" not in lines[0]:
        raise CharError(f"{path}: no generated-by header")
    reader = csv.DictReader(lines[1:])
    rows = []
    for n, row in enumerate(reader, start=3):
        parsed = {}
        for key, value in row.items():
            if key is None or value is None:
                raise CharError(f"{path}: line {n} has the wrong number of fields")
            try:
                parsed[key] = float(value)
            except ValueError:
                parsed[key] = value
            if isinstance(parsed[key], float) and math.isnan(parsed[key]):
                raise CharError(f"{path}: line {n}: {key} is not a number")
        rows.append(parsed)
    if not rows:
        raise CharError(f"{path}: table has no rows")
    return rows


MOS_NOISE_CARD = "sg13g2_moslv_parm.lib"
MOS_NOISE_CARD_NAMES = ("nfalw", "nfblw", "nfclw", "efo")


def card_mos_noise(kind):
    """{name: value} of the 1/f parameters of the kit's PSP card for sg13_lv_<kind>."""
    path = ngspice_dir() / "models" / MOS_NOISE_CARD
    if not path.is_file():
        raise CharError(f"{path}: model card not found")
    text = path.read_text()
    start = re.search(rf"^\.model\s+sg13g2_lv_{kind}_psp\s", text, re.M)
    if start is None:
        raise CharError(f"{path}: no .model sg13g2_lv_{kind}_psp")
    end = re.search(r"^\.model\s", text[start.end():], re.M)
    card = text[start.end():start.end() + end.start() if end else len(text)]
    found = {}
    for name in MOS_NOISE_CARD_NAMES:
        m = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", card)
        if m is None:
            raise CharError(f"{path}: sg13g2_lv_{kind}_psp has no {name}")
        found[name] = float(m.group(1))
    return found


def mos_flicker_text(rows):
    """The section on the sg13_lv 1/f noise: kf_vg and the exponent at mos_tt and 27 C."""
    w_um = rows[0]["w_um"]
    densities = sorted({r["density_ua_um"] for r in rows})
    lines = ["## sg13_lv_nmos and sg13_lv_pmos, 1/f noise", "",
             f"One device of W = {w_um:g} um per length is run in an ngspice `.noise` analysis at |VDS| = {MOS_VDS_V} V. "
             "Its gate voltage comes from a diode-connected copy fed with the target current, followed by "
             f"{in_words(MOS_NOISE_NEWTON_STEPS)} steps in ln ID, so that every row's ID lies within "
             f"{MOS_NOISE_ID_TOLERANCE * 100:g} % of the density times W. The drain current is copied to a node by a "
             "1 ohm CCVS, so the run's gain is gm. The 1/f part is the sum of the two PSP sources named "
             f"`..._flicker`, at {MOS_NOISE_AT_HZ:g} and {MOS_NOISE_DECADE_HZ:g} Hz, and it is referred to the gate as "
             "S_vg = S_id / gm^2. The white part is the total at "
             f"{MOS_NOISE_WHITE_HZ / 1e6:g} MHz less the 1/f part there. Each row of mos_flicker.csv carries "
             "kf_vg = S_vg(1 Hz) W L (V^2 um^2) and the exponent of frequency from the two low points. "
             "`MosFlicker.svg_v2_per_hz` in jiasize/devices.py returns kf_vg / (W L) / f^exponent for a device of "
             "any W at a tabulated L.", "",
             f"At mos_tt and 27 C, kf_vg (1e-10 V^2 um^2) and the exponent are:", ""]
    body = []
    for kind in ("nmos", "pmos"):
        device = f"sg13_lv_{kind}"
        for l_um in MOS_NOISE_L_UM:
            group = {r["density_ua_um"]: r for r in _rows(rows, device=device, corner="mos_tt", temp_c=27, l_um=l_um)}
            body.append([kind, f"{l_um:g}"] + [f"{group[d]['kf_vg_v2_um2'] * 1e10:.3f}" for d in densities]
                        + [f"{min(r['exponent'] for r in group.values()):.4f} to "
                           f"{max(r['exponent'] for r in group.values()):.4f}"])
    lines += [_table(["device", "L (um)"] + [f"{d:g} uA/um" for d in densities] + ["exponent"], body), ""]

    # Compare with the model card
    cards = {kind: card_mos_noise(kind) for kind in ("nmos", "pmos")}
    spread = max(abs(r["exponent"] - cards[r["device"].rsplit("_", 1)[1]]["efo"]) for r in rows)
    text = " and ".join(f"sg13_lv_{kind} NFALW = {c['nfalw']:g}, NFBLW = {c['nfblw']:g}, NFCLW = {c['nfclw']:g} and "
                        f"EFO = {c['efo']:g}" for kind, c in cards.items())
    lines += [f"The kit's PSP cards ({MOS_NOISE_CARD}) give {text}. PSP computes the 1/f density from the "
              "charge-dependent NFA, NFB and NFC law, so kf_vg is not a single card number. It rises with the "
              "density, because the NFB and NFC terms grow with the inversion charge. Over every row the "
              f"exponent lies within {spread:.1e} of EFO. The area law is confirmed by "
              "test_mos_flicker_area_law in tests/test_characterise.py, which runs a device of twice the width "
              "and finds half the gate-referred density.", ""]
    return lines


# Report: README.md and plots

Q2_DENSITY_UA = 0.045
PLOT_IC_UA = (0.045, 0.6, 5.0)
PLOT_L_UM = (0.13, 1.0, 5.0)
PLOT_CORNER_L_UM = 1.0
PLOT_DPI = 100
LINE_STYLES = ("-", "--", ":", "-.")
NUMBER_WORDS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten",
                "eleven", "twelve")
PAPER = '"A Sub-1 V Low-Noise Bandgap Voltage Reference"'
SAMPLING_SE = 3.0                        # standard errors within which a difference may be sampling


def _rows(rows, **match):
    return [r for r in rows if all(r[k] == v for k, v in match.items())]


def _one(rows, **match):
    found = _rows(rows, **match)
    if len(found) != 1:
        raise CharError(f"expected one row for {match}, found {len(found)}")
    return found[0]


def dvbe_dt_mv_per_k(vbe_rows, corner, ic_ua, temp_c=27):
    """dVBE/dT at temp_c from the neighbouring points (a central difference)."""
    temps = sorted({r["temp_c"] for r in _rows(vbe_rows, corner=corner, ic_ua=ic_ua)})
    below = [t for t in temps if t < temp_c]
    above = [t for t in temps if t > temp_c]
    if not below or not above:
        raise CharError(f"dVBE/dT of {corner} at {ic_ua:g} uA needs points on both sides of {temp_c:g} C")
    v1 = _one(vbe_rows, corner=corner, ic_ua=ic_ua, temp_c=max(below))["vbe_v"]
    v2 = _one(vbe_rows, corner=corner, ic_ua=ic_ua, temp_c=min(above))["vbe_v"]
    return (v2 - v1) / (min(above) - max(below)) * 1e3


def worst(rows, key, pick):
    """The row with the greatest (pick = max) or least (pick = min) value of key."""
    if pick not in (max, min):
        raise CharError("pick must be max or min")
    if not rows:
        raise CharError(f"no rows to pick the {pick.__name__} {key} from")
    return pick(rows, key=lambda r: r[key])


def gmid_at(rows, target):
    """(VGS, ID/W, gm/gds) where gm/ID falls through target, from rows of one device and L."""
    rows = sorted(rows, key=lambda r: r["vgs_v"])
    for a, b in zip(rows, rows[1:]):
        if a["gm_over_id"] >= target > b["gm_over_id"]:
            f = (a["gm_over_id"] - target) / (a["gm_over_id"] - b["gm_over_id"])
            lerp = lambda k: a[k] + f * (b[k] - a[k])  # noqa: E731
            return lerp("vgs_v"), lerp("id_per_w_ua_um"), lerp("gm_over_gds")
    return None


def injection_figures(bc_rows, vref_min_mv, ic_ua=Q2_DENSITY_UA):
    """The worst corner's base-collector injection at ic_ua and the hottest temperature, the
    VBE1 - VBE2 error it causes, and that error as box TC over the table's temperature span at
    vref_min_mv."""
    temps = sorted({r["temp_c"] for r in bc_rows})
    if len(temps) < 2:
        raise CharError(f"the injection table needs two temperatures or more, has {len(temps)}")
    hot_c, span_k = temps[-1], temps[-1] - temps[0]
    top = worst(_rows(bc_rows, ic_ua=ic_ua, temp_c=hot_c), "injection_pct", max)
    share = top["injection_pct"] / 100
    if not 0 <= share < 1:
        raise CharError(f"injection of {top['injection_pct']!r} % ({top['corner']}) is not a share of IC")
    if not vref_min_mv > 0:
        raise CharError(f"VREF's lower edge {vref_min_mv!r} mV is not positive")
    dvbe_mv = vt_v(hot_c) * math.log(1 / (1 - share)) * 1e3
    return {"corner": top["corner"], "temp_c": hot_c, "span_k": span_k, "injection_pct": top["injection_pct"],
            "dvbe_mv": dvbe_mv, "tc_ppm_per_c": dvbe_mv / (vref_min_mv * span_k) * 1e6}


def mismatch_figures(mm_rows, temp_c):
    """sigma(VBE) of MM_PARALLEL units over that of one unit, against 1/sqrt(MM_PARALLEL), with the
    sampling error of the ratio."""
    one = _one(mm_rows, temp_c=temp_c, units=1)
    many = _one(mm_rows, temp_c=temp_c, units=MM_PARALLEL)
    samples = int(min(one["samples"], many["samples"]))
    if samples < 2 or not one["sigma_over_vt"] > 0:
        raise CharError(f"mismatch at {temp_c:g} C: {samples} samples, one-unit sigma {one['sigma_over_vt']!r}")

    # Take the standard error of a sigma from n samples as 1 / sqrt(2 (n - 1)), and the ratio's as
    # sqrt(2) times that, because the two sigmas come from separate instances.
    ratio = many["sigma_over_vt"] / one["sigma_over_vt"]
    expected = 1 / math.sqrt(MM_PARALLEL)
    sigma_se = 1 / math.sqrt(2 * (samples - 1))
    ratio_se = math.sqrt(2) * sigma_se
    return {"ratio": ratio, "expected": expected, "samples": samples, "sigma_se_pct": sigma_se * 100,
            "ratio_se_pct": ratio_se * 100, "excess_se": (ratio / expected - 1) / ratio_se,
            "understate_pct": (1 - expected / ratio) * 100}


def injection_text(bc_rows, vref_min_mv, corner_count):
    """The paragraphs on the worst injection and on why R3a and R3c stay on V1."""
    figures = injection_figures(bc_rows, vref_min_mv)
    share = figures["injection_pct"] / 100
    return [f"At one Q2 unit's current ({Q2_DENSITY_UA:g} uA) and {figures['temp_c']:g} C the injection is largest at "
            f"{figures['corner']}, {figures['injection_pct']:.3f} % of IC. "
            f"It shifts VBE1 - VBE2 by VT ln(1/(1 - {share:.4g})) = {figures['dvbe_mv']:.4f} mV at {figures['temp_c']:g} C. "
            f"If all of that error showed in VREF's excursion over the {figures['span_k']:g} K range, it would add "
            f"{figures['dvbe_mv']:.4f} mV / ({vref_min_mv:g} mV x {figures['span_k']:g} K) = {figures['tc_ppm_per_c']:.2f} ppm/C "
            f"of box TC at {vref_min_mv:g} mV, the lower edge of the vref row in signoff/bandgap.limits.toml.", "",
            f"R3a and R3c stay on V1, because returning them to VDD would put the amplifier's input "
            f"{VBC_FWD_V} V under the supply and the supply's ripple on both collectors. "
            f"The sizing carries the injection as a term of equation (6) of {PAPER} (section II.B), and the tc "
            f"row judges it at all {in_words(corner_count)} corners.", ""]


def mismatch_text(mm_rows):
    """The paragraph on sigma(VBE) of MM_PARALLEL units against one unit's over sqrt(MM_PARALLEL)."""
    temps = sorted({r["temp_c"] for r in mm_rows})
    if not temps:
        raise CharError("the mismatch table has no rows")
    spread = mismatch_figures(mm_rows, temps[0])
    others = [f"{mismatch_figures(mm_rows, temp)['ratio']:.3f} at {temp:g} C" for temp in temps[1:]]
    excess = spread["excess_se"]
    understate = spread["understate_pct"]
    return (f"At {temps[0]:g} C the sigma of {MM_PARALLEL} units is {spread['ratio']:.3f} times that of one unit"
            + (f" ({', '.join(others)})" if others else "")
            + f", against 1/sqrt({MM_PARALLEL}) = {spread['expected']:.3f} for independent units. "
            f"With {spread['samples']} samples each sigma has a standard error of about "
            f"{spread['sigma_se_pct']:.0f} %, so the ratio has one of about {spread['ratio_se_pct']:.0f} %. "
            f"The ratio lies {abs(excess):.1f} standard errors {'above' if excess > 0 else 'below'} "
            f"1/sqrt({MM_PARALLEL}), so "
            + ("the difference may be sampling. " if abs(excess) < SAMPLING_SE
               else "sampling alone is unlikely to explain the difference. ")
            + "When you size the core, take sigma(VBE) as measured at the sizing's own unit counts (m1 units "
            "for Q1, N x m1 for Q2), not one unit's sigma divided by sqrt(m). "
            f"On these samples that division would {'understate' if understate > 0 else 'overstate'} "
            f"the sigma of {MM_PARALLEL} units by {abs(understate):.0f} %.")


def card_flicker():
    """(kfn, afn) of the kit's npn13G2 card at Nx = 1, the expression evaluated as written."""
    kfn = model_expression("sg13g2_hbt_mod.lib", "kfn", subckt="npn13G2", Nx=1)
    afn = model_expression("sg13g2_hbt_mod.lib", "afn", subckt="npn13G2")
    return kfn, afn


def flicker_groups(rows):
    """{(corner, temp_c): rows} of npn13G2_flicker.csv, each with one K1 and one a."""
    groups = {}
    for r in rows:
        groups.setdefault((r["corner"], r["temp_c"]), []).append(r)
    for (corner, temp_c), group in groups.items():
        if len({(r["k1"], r["a"]) for r in group}) != 1:
            raise CharError(f"the flicker rows of {corner} at {temp_c:g} C carry more than one fit")
    return groups


def fit_error_pct(group):
    """The largest deviation of a row's 1/f density from K1 IB^a, in %."""
    return max(abs(r["sib_flicker_1hz_a2_per_hz"] / (r["k1"] * (r["ib_na"] * 1e-9) ** r["a"]) - 1) * 100
               for r in group)


def flicker_text(rows, vbe_rows, card):
    """The section on the base current's 1/f noise: K1 and a per corner and temperature, the model
    card's values beside them, and the base current that ngspice's default gmin adds."""
    kfn, afn = card
    groups = flicker_groups(rows)
    hbts = _ordered((c for c, _ in groups), "typ")
    lines = ["## npn13G2 base-current noise", "",
             f"Equations (9) and (11) of {PAPER} (section II.C) take the base current's noise as "
             "2q IB + K1 IB^a / f. One unit (Nx = 1) is run in an ngspice `.noise` analysis with its base fed by "
             "a current source, which ngspice treats as noiseless, and its collector held at the base's voltage "
             f"(VBC = 0). The 1/f part is the sum of the model's two flicker sources ({', '.join(FLICKER_SOURCES)}), "
             f"each referred to the source by the run's own gain, at {FLICKER_AT_HZ:g} Hz. The white part is the "
             f"total at {FLICKER_WHITE_HZ / 1e6:g} MHz less the 1/f part there. K1 and a are a least-squares fit of "
             f"ln S(1 Hz) against ln IB over the {in_words(len(FLICKER_IC_UA))} currents "
             f"({', '.join(f'{ic:g}' for ic in FLICKER_IC_UA)} uA). The fit is repeated on every row of its corner "
             "and temperature in npn13G2_flicker.csv, so that one table holds the whole result.", ""]
    body = []
    for corner in hbts:
        for temp_c in sorted(t for c, t in groups if c == corner):
            group = groups[(corner, temp_c)]
            white = [r["sib_white_a2_per_hz"] / r["two_q_ib_a2_per_hz"] for r in group]
            body.append([corner, f"{temp_c:g}", f"{group[0]['k1']:.4e}", f"{group[0]['a']:.4f}",
                         f"{fit_error_pct(group):.2f}", f"{min(white):.4f} to {max(white):.4f}"])
    lines += [_table(["corner", "T (C)", "K1", "a", "largest fit error (%)", "white / 2q IB"], body), ""]

    # Compare with the model card
    typ = groups.get((hbts[0], 27))
    if typ is None:
        raise CharError(f"the flicker rows hold no {hbts[0]} row at 27 C")
    k1, a = typ[0]["k1"], typ[0]["a"]
    spread_k1 = max(abs(g[0]["k1"] / kfn - 1) for g in groups.values()) * 100
    spread_a = max(abs(g[0]["a"] / afn - 1) for g in groups.values()) * 100
    lines += [f"The kit's npn13G2 card (sg13g2_hbt_mod.lib) gives kfn = 6.00E-9*(4/Nx), which is {kfn:.4e} at "
              f"Nx = 1, and afn = {afn:g}. At {hbts[0]} and 27 C the fit gives K1 = {k1:.4e} "
              f"({(k1 / kfn - 1) * 100:+.2f} %) and a = {a:.4f} ({(a / afn - 1) * 100:+.3f} %). Over every corner and "
              f"temperature K1 stays within {spread_k1:.2f} % of kfn and a within {spread_a:.3f} % of afn, because "
              "the card gives the 1/f term no temperature or corner dependence of its own.", ""]

    # Compare the base current with the VBE table's, which ngspice's default gmin inflates
    excess = {}
    for r in rows:
        table_ib = _one(vbe_rows, corner=r["corner"], temp_c=r["temp_c"], ic_ua=r["ic_ua"])["ib_na"]
        share = (table_ib / r["ib_na"] - 1) * 100
        excess[r["ic_ua"]] = max(excess.get(r["ic_ua"], share), share)
    low, next_low = sorted(excess)[:2]
    lines += [f"The noise runs lower ngspice's gmin from its default of 1e-12 S to {FLICKER_GMIN_S:g} S. ngspice puts "
              "gmin across the junctions, and that current flows in the base without noise. npn13G2_vbe.csv is run "
              f"with the default, so its IB at {low:g} uA lies up to {excess[low]:.0f} % above the IB here "
              f"({excess[next_low]:.1f} % at {next_low:g} uA). Pass the base current without the gmin part to "
              "`base_noise_a2_per_hz` in jiasize/devices.py when you work at the lowest currents.", ""]
    return lines


def in_words(count):
    return NUMBER_WORDS[count] if 0 <= count < len(NUMBER_WORDS) else str(count)


def _table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(out)


def _ordered(names, first="tt"):
    """Corner names with the typical one (first) first, then by name."""
    return sorted(set(names), key=lambda c: (first not in c, c))


def _from_peak(rows):
    """Rows of one curve from the largest gm/ID up in VGS, with a finite, positive gm/gds.

    Below the peak, leakage lowers gm/ID again and the gm/gds curve would fold back on itself."""
    rows = sorted(rows, key=lambda r: r["vgs_v"])
    if not rows:
        return []
    peak = rows.index(max(rows, key=lambda r: r["gm_over_id"]))
    return [r for r in rows[peak:] if math.isfinite(r["gm_over_gds"]) and r["gm_over_gds"] > 0]


def _save(fig, path):
    from PIL import Image
    fig.tight_layout()
    buf = io.BytesIO()
    fig.savefig(buf, format="png", dpi=PLOT_DPI, metadata={"Software": None})

    # Reduce to a 64-colour palette, which keeps each plot near a quarter of its RGBA size
    buf.seek(0)
    with Image.open(buf) as image:
        image.convert("RGB").quantize(colors=64).save(path, format="PNG", optimize=True)


def write_plots(out, vbe_rows, mos_rows):
    """npn13G2_vbe.png, mos_gmid.png and mos_gmgds.png, drawn from the tables as written."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D
    out = Path(out)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    paths = []

    # Draw VBE and beta against T, a colour per current and a style per hbt corner
    hbts = _ordered((r["corner"] for r in vbe_rows), "typ")
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.1))
    for ax, key, label in zip(axes, ("vbe_v", "beta"), ("VBE (V)", "beta")):
        for colour, ic in zip(colours, PLOT_IC_UA):
            for style, hbt in zip(LINE_STYLES, hbts):
                rows = sorted(_rows(vbe_rows, corner=hbt, ic_ua=ic), key=lambda r: r["temp_c"])
                ax.plot([r["temp_c"] for r in rows], [r[key] for r in rows], color=colour, ls=style, lw=1)
        ax.set_xlabel("T (C)")
        ax.set_ylabel(label)
        ax.grid(True, lw=0.3)
    axes[0].legend([Line2D([], [], color=c) for c in colours[:len(PLOT_IC_UA)]],
                   [f"{ic:g} uA" for ic in PLOT_IC_UA], fontsize=6, loc="lower left")
    axes[1].legend([Line2D([], [], color="k", ls=s) for s in LINE_STYLES[:len(hbts)]], hbts, fontsize=6,
                   loc="upper right")
    fig.suptitle("npn13G2, Nx = 1, VBC = 0", fontsize=9)
    paths.append(out / "npn13G2_vbe.png")
    _save(fig, paths[-1])
    plt.close(fig)

    # Draw gm/ID against ID/W (L and T) and against VGS (process corners)
    temps = sorted({r["temp_c"] for r in mos_rows}, key=lambda t: (t != 27, t))
    moss = _ordered((r["corner"] for r in mos_rows), "tt")
    fig, axes = plt.subplots(2, 2, figsize=(7, 5.4), sharey=True)
    for column, kind in enumerate(("nmos", "pmos")):
        device = f"sg13_lv_{kind}"
        ax = axes[0][column]
        for colour, l_um in zip(colours, PLOT_L_UM):
            for style, temp in zip(LINE_STYLES, temps):
                rows = sorted(_rows(mos_rows, device=device, corner=moss[0], temp_c=temp, l_um=l_um),
                              key=lambda r: r["vgs_v"])
                ax.semilogx([r["id_per_w_ua_um"] for r in rows], [r["gm_over_id"] for r in rows],
                            color=colour, ls=style, lw=1)
        ax.set_xlabel("ID/W (uA/um)")
        ax.set_title(f"{device}, {moss[0]}", fontsize=9)
        ax = axes[1][column]
        for colour, mos in zip(colours, moss):
            rows = sorted(_rows(mos_rows, device=device, corner=mos, temp_c=27, l_um=PLOT_CORNER_L_UM),
                          key=lambda r: r["vgs_v"])
            ax.plot([r["vgs_v"] for r in rows], [r["gm_over_id"] for r in rows], color=colour, lw=1, label=mos)
        ax.set_xlabel("VSG (V)" if kind == "pmos" else "VGS (V)")
        ax.set_title(f"{device}, L {PLOT_CORNER_L_UM:g} um, 27 C", fontsize=9)
        for ax in axes[:, column]:
            ax.grid(True, lw=0.3)
    for ax in axes[:, 0]:
        ax.set_ylabel("gm/ID (1/V)")
    axes[0][0].legend([Line2D([], [], color=c) for c in colours[:len(PLOT_L_UM)]]
                      + [Line2D([], [], color="k", ls=s) for s in LINE_STYLES[:len(temps)]],
                      [f"L {l_um:g} um" for l_um in PLOT_L_UM] + [f"{t:g} C" for t in temps], fontsize=6,
                      loc="lower left")
    axes[1][0].legend(fontsize=6, loc="upper right")
    fig.suptitle(f"|VDS| {MOS_VDS_V} V, W {MOS_W_UM:g} um", fontsize=9)
    paths.append(out / "mos_gmid.png")
    _save(fig, paths[-1])
    plt.close(fig)

    # Draw gm/gds against gm/ID, a colour per L and a style per temperature
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.1), sharey=True)
    for ax, kind in zip(axes, ("nmos", "pmos")):
        device = f"sg13_lv_{kind}"
        for colour, l_um in zip(colours, PLOT_L_UM):
            for style, temp in zip(LINE_STYLES, temps):
                rows = _from_peak(_rows(mos_rows, device=device, corner=moss[0], temp_c=temp, l_um=l_um))
                ax.semilogy([r["gm_over_id"] for r in rows], [r["gm_over_gds"] for r in rows],
                            color=colour, ls=style, lw=1)
        ax.set_xlabel("gm/ID (1/V)")
        ax.set_title(f"{device}, {moss[0]}", fontsize=9)
        ax.grid(True, which="both", lw=0.3)
    axes[0].set_ylabel("gm/gds")
    axes[0].legend([Line2D([], [], color=c) for c in colours[:len(PLOT_L_UM)]]
                   + [Line2D([], [], color="k", ls=s) for s in LINE_STYLES[:len(temps)]],
                   [f"L {l_um:g} um" for l_um in PLOT_L_UM] + [f"{t:g} C" for t in temps], fontsize=6,
                   loc="upper left")
    fig.suptitle(f"|VDS| {MOS_VDS_V} V, W {MOS_W_UM:g} um", fontsize=9)
    paths.append(out / "mos_gmgds.png")
    _save(fig, paths[-1])
    plt.close(fig)
    return paths


def write_report(out, version, limits=LIMITS_PATH):
    """README.md from the tables as written in out, and the plots."""
    out = Path(out)
    t = {name: read_csv(out / f"{name}.csv") for name in
         ("npn13G2_vbe", "npn13G2_bc", "npn13G2_mismatch", "npn13G2_flicker", "mos_gmid", "rppd_unit", "rppd_mismatch",
          "rppd_noise", "cap_cmim", "mos_flicker")}
    vbe, bc, mm, mos = t["npn13G2_vbe"], t["npn13G2_bc"], t["npn13G2_mismatch"], t["mos_gmid"]
    hbts = _ordered((r["corner"] for r in vbe), "typ")
    typ = hbts[0]
    vref_min_mv = spec_limit("vref", "min", limits, unit="mV")
    corner_count = len(corners(limits))
    make = f"`make characterise` (`{COMMAND}`)"

    # Write the heading and the npn13G2 unit tables
    lines = ["# Device characterisation", "",
             f"This page and the tables beside it (`*.csv`) are generated by {make} with ngspice on {version}. "
             "To change them, change the generator and run `make characterise` again rather than editing "
             "the files. The corners are those of signoff/bandgap.limits.toml. The tables hold every swept "
             "point, and this page shows the ones you need for the sizing.", ""]
    ea = model_param("sg13g2_hbt_mod.lib", "ea", subckt="npn13G2")
    xis = model_param("sg13g2_hbt_mod.lib", "xis", subckt="npn13G2")
    lines += ["## npn13G2, one unit (Nx = 1), VBC = 0", "",
              f"The first table gives VBE and beta at -20, 27 and 105 C for {typ}, gm against IC/VT at 27 C, and "
              "dVBE/dT at 27 C against the hand value (VBE - EG - XIS VT) / T with the model's "
              f"EG = {ea:g} V and XIS = {xis:g}.", ""]
    body = []
    for ic in NPN_IC_UA:
        r = {tc: _one(vbe, corner=typ, ic_ua=ic, temp_c=tc) for tc in (-20, 27, 105)}
        hand = (r[27]["vbe_v"] - ea - xis * vt_v(27)) / (27 + 273.15) * 1e3
        body.append([f"{ic:g}", f"{r[-20]['vbe_v']:.4f}", f"{r[27]['vbe_v']:.4f}", f"{r[105]['vbe_v']:.4f}",
                     f"{r[-20]['beta']:.0f}", f"{r[27]['beta']:.0f}", f"{r[105]['beta']:.0f}",
                     f"{r[27]['gm_vt_over_ic']:.3f}", f"{dvbe_dt_mv_per_k(vbe, typ, ic):.3f}", f"{hand:.3f}"])
    lines += [_table(["IC (uA)", "VBE -20 C", "VBE 27 C", "VBE 105 C", "beta -20", "beta 27", "beta 105",
                      "gm VT/IC 27 C", "dVBE/dT (mV/K)", "hand (mV/K)"], body), ""]
    body = []
    for c in hbts:
        at = _one(vbe, corner=c, ic_ua=Q2_DENSITY_UA, temp_c=105)
        body.append([c, f"{_one(vbe, corner=c, ic_ua=0.2, temp_c=27)['vbe_v']:.4f}",
                     f"{at['vbe_v']:.4f}", f"{at['beta']:.0f}"])
    lines += [f"For each hbt corner, the second table gives VBE at 0.2 uA and 27 C, and VBE and beta at "
              f"{Q2_DENSITY_UA:g} uA (one Q2 unit in the core) and 105 C.", "",
              _table(["corner", "VBE 0.2 uA 27 C", f"VBE {Q2_DENSITY_UA:g} uA 105 C", f"beta {Q2_DENSITY_UA:g} uA 105 C"],
                     body), ""]
    low_beta = worst(_rows(vbe, ic_ua=Q2_DENSITY_UA), "beta", min)
    lines += [f"The least beta at {Q2_DENSITY_UA:g} uA over corners and temperatures is {low_beta['beta']:.0f} "
              f"({low_beta['corner']}, {low_beta['temp_c']:g} C).", ""]

    # Write the base-collector injection and what follows from it
    hot_c = injection_figures(bc, vref_min_mv)["temp_c"]
    lines += ["## Base-collector injection", "",
              f"The injection is the collector current lost at VBC = +{VBC_FWD_V} V against VBC = 0 at the same "
              f"VBE, as a share of IC. At {hot_c:g} C (%):", ""]
    body = [[c] + [f"{_one(bc, corner=c, ic_ua=ic, temp_c=hot_c)['injection_pct']:.3f}" for ic in NPN_IC_UA]
            for c in hbts]
    lines += [_table(["corner"] + [f"{ic:g} uA" for ic in NPN_IC_UA], body), ""]
    lines += injection_text(bc, vref_min_mv, corner_count)

    # Write the mismatch table and the unit-count ratio
    lines += ["## npn13G2 mismatch", "",
              f"VBE of one unit and of {MM_PARALLEL} separate units in parallel ({MM_IC_UA:g} uA a unit) is "
              f"simulated with {len(SEEDS)} fixed seeds at hbt_typ_mismatch. The kit draws qarea = agauss(1, 0.1, 1) "
              f"for each instance, so one unit is expected near 0.1 VT and {MM_PARALLEL} separate units near "
              f"0.1 VT / sqrt({MM_PARALLEL}) = {0.1 / math.sqrt(MM_PARALLEL):.3f} VT.", ""]
    body = [[f"{r['temp_c']:g}", f"{r['units']:g}", f"{r['sigma_vbe_mv']:.3f}", f"{r['sigma_over_vt']:.4f}"] for r in mm]
    lines += [_table(["T (C)", "units", "sigma VBE (mV)", "sigma / VT"], body), ""]
    lines += [mismatch_text(mm), ""]

    # Write the base-current noise
    lines += flicker_text(t["npn13G2_flicker"], vbe, card_flicker())

    # Write the MOS, rppd and cap_cmim tables
    lines += ["## sg13_lv_nmos and sg13_lv_pmos, gm/ID", "",
              f"The devices have W = {MOS_W_UM:g} um and |VDS| = {MOS_VDS_V} V, at mos_tt and 27 C. The table "
              "gives VGS (VSG for the PMOS), ID/W and gm/gds where gm/ID is 20, 15 and 10, and the largest gm/ID, "
              "which is reached in weak inversion.", ""]
    body = []
    for kind in ("nmos", "pmos"):
        for l_um in MOS_L_UM:
            rows = _rows(mos, device=f"sg13_lv_{kind}", corner="mos_tt", temp_c=27, l_um=l_um)
            cells = [kind, f"{l_um:g}", f"{worst(rows, 'gm_over_id', max)['gm_over_id']:.1f}"]
            for target in (20, 15, 10):
                hit = gmid_at(rows, target)
                cells.append("-" if hit is None else f"{hit[0]:.3f} / {hit[1]:.3g} / {hit[2]:.0f}")
            body.append(cells)
    lines += [_table(["device", "L (um)", "gm/ID max", "gm/ID 20: VGS / ID/W / gm/gds", "gm/ID 15", "gm/ID 10"], body), ""]
    lines += ["## rppd unit bar and cap_cmim", ""]
    body = [[r["corner"], f"{r['temp_c']:g}", f"{r['r_ohm']:.1f}", f"{r['hand_27c_ohm']:.1f}"] for r in t["rppd_unit"]]
    lines += [_table(["corner", "T (C)", "R (ohm)", "hand Rsh L / W + heads, 27 C (ohm)"], body), ""]
    r = t["rppd_mismatch"][0]
    lines += [f"One bar's mismatch ({r['corner']}, {r['samples']:g} seeds) has a sigma of {r['sigma_ohm']:.2f} ohm, "
              f"{r['sigma_pct']:.3f} %.", ""]
    body = [[r["corner"], f"{r['w_um']:g} x {r['l_um']:g}", f"{r['c_ff']:.1f}", f"{r['hand_ff']:.1f}"] for r in t["cap_cmim"]]
    lines += [_table(["corner", "um", "C (fF)", f"hand {cmim_density_ff_um2():g} fF/um2 x area"], body), ""]

    # Write the rppd unit bar's noise and the MOS 1/f noise
    lines += rppd_noise_text(t["rppd_noise"])
    lines += mos_flicker_text(t["mos_flicker"])

    # Draw the plots and caption them
    plots = write_plots(out, vbe, mos)
    moss = _ordered(r["corner"] for r in mos)
    currents = ", ".join(f"{ic:g}" for ic in PLOT_IC_UA[:-1]) + f" and {PLOT_IC_UA[-1]:g}"
    lengths = ", ".join(f"{l:g}" for l in PLOT_L_UM[:-1]) + f" and {PLOT_L_UM[-1]:g}"
    lines += ["## Plots", "",
              "![VBE and beta against T](npn13G2_vbe.png)", "",
              f"npn13G2_vbe.png shows VBE and beta of one npn13G2 unit against temperature at {currents} uA, with "
              f"a line style for each hbt corner, and is drawn by {make}.", "",
              "![gm/ID](mos_gmid.png)", "",
              f"mos_gmid.png shows gm/ID against ID/W at mos_tt for L = {lengths} um (at -20 and 105 C for the "
              f"lengths swept there) and gm/ID against VGS at L = {PLOT_CORNER_L_UM:g} um for the "
              f"{in_words(len(moss))} process corners, and is drawn by {make}.", "",
              "![gm/gds against gm/ID](mos_gmgds.png)", "",
              f"mos_gmgds.png shows gm/gds against gm/ID at mos_tt for L = {lengths} um, from the largest gm/ID "
              f"into strong inversion, with a line style for each temperature, and is drawn by {make}.", ""]
    path = out / "README.md"
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(path)
    return [path] + plots



def rppd_noise_groups(rows):
    """{(corner, temp_c): rows} of rppd_noise.csv, each with one k, a and b."""
    groups = {}
    for r in rows:
        groups.setdefault((r["corner"], r["temp_c"]), []).append(r)
    for (corner, temp_c), group in groups.items():
        if len({(r["k"], r["a"], r["b"]) for r in group}) != 1:
            raise CharError(f"the rppd noise rows of {corner} at {temp_c:g} C carry more than one fit")
    return groups


def rppd_fit_error_pct(group):
    """The largest deviation of a row's 1/f density at 1 Hz from k |I|^a, in %."""
    return max(abs(r["s_flicker_1hz_a2_per_hz"] / (r["k"] * (r["i_run_ua"] * 1e-6) ** r["a"]) - 1) * 100
               for r in group)


def corner_hz(k, a, b, i_a, white):
    """The frequency where k |I|^a / f^b equals the white density."""
    return (k * i_a ** a / white) ** (1 / b)


def rppd_noise_text(rows):
    """The section on the rppd unit bar's 1/f noise: k, a and b per corner and temperature, and the
    kit's card beside them."""
    groups = rppd_noise_groups(rows)
    ress = _ordered((c for c, _ in groups), "typ")
    first = rows[0]
    w_um, l_um = first["w_um"], first["l_um"]
    currents = ", ".join(f"{i:g}" for i in RPPD_NOISE_I_UA)
    lines = ["## rppd unit bar noise", "",
             "Each rppd bar adds a 1/f current noise to the thermal noise 4kT/R of its body and ends. One unit bar "
             f"(w = {w_um:g} um, l = {l_um:g} um, b = 0, bn on 0) is run in an ngspice `.noise` analysis, fed with its "
             "DC current by a current source, which ngspice treats as noiseless. The noise referred to the source "
             "is then the bar's Norton current noise between its two ends. The 1/f part is the model's "
             f"`body 1/f noise` source, referred to the source by the run's own gain, at {RPPD_NOISE_AT_HZ:g} and "
             f"{RPPD_NOISE_DECADE_HZ:g} Hz. k and a are a least-squares fit of ln S({RPPD_NOISE_AT_HZ:g} Hz) = "
             f"ln k + a ln I over the {in_words(len(RPPD_NOISE_I_UA))} bar currents ({currents} uA), and b is the mean "
             f"over those currents of log10 of S({RPPD_NOISE_AT_HZ:g} Hz) / S({RPPD_NOISE_DECADE_HZ:g} Hz). The white "
             f"part is the total at {RPPD_NOISE_WHITE_HZ / 1e6:g} MHz less the 1/f part there. The fit is repeated on "
             "every row of its corner and temperature in rppd_noise.csv, and `RppdNoise.excess_a2_per_hz` in "
             "jiasize/devices.py returns k |I|^a / f^b, the density to add to 4kT/R of each bar.", ""]
    body = []
    for corner in ress:
        for temp_c in sorted(t for c, t in groups if c == corner):
            group = groups[(corner, temp_c)]
            r = group[0]
            card_k, _, _ = card_rppd_flicker(w_um, l_um, temp_c, r["r_ohm"])
            white = max(abs(g["s_white_a2_per_hz"] / g["four_kt_over_r_a2_per_hz"] - 1) for g in group)
            body.append([corner, f"{temp_c:g}", f"{r['k']:.4e}", f"{r['a']:.4f}", f"{r['b']:.4f}",
                         f"{rppd_fit_error_pct(group):.1e}", f"{card_k:.4e}", f"{(r['k'] / card_k - 1) * 100:+.1e}",
                         f"{white * 100:.1e}"])
    lines += [_table(["corner", "T (C)", "k", "a", "b", "largest fit error (%)", "card k at the ends", "k against card (%)",
                      "largest white against 4kT/R (%)"], body), ""]

    # Compare with the model card
    typ = groups.get((ress[0], 27))
    if typ is None:
        raise CharError(f"the rppd noise rows hold no {ress[0]} row at 27 C")
    lib = "resistors_mod.lib"
    kfn, afn, bfn = (model_param(lib, name, subckt="rppd") for name in ("kfn", "afn", "bfn"))
    rzspec = model_param(lib, "rzspec", subckt="rppd")
    r = typ[0]
    card_k, _, _ = card_rppd_flicker(w_um, l_um, 27, r["r_ohm"])
    weff_um = model_expression(lib, "weff", subckt="rppd", w=w_um * 1e-6) * 1e6
    r_end_ohm = rzspec / (w_um * 1e-6)
    divider = (1 - 2 * r_end_ohm / r["r_ohm"]) ** 2
    spread_k = max(abs(g[0]["k"] / card_rppd_flicker(w_um, l_um, t, g[0]["r_ohm"])[0] - 1) for (_, t), g in groups.items())
    spread_a = max(abs(g[0]["a"] / afn - 1) for g in groups.values())
    spread_b = max(abs(g[0]["b"] / bfn - 1) for g in groups.values())
    shot = max(g["s_shot_end_a2_per_hz"] for g in rows)
    lines += [f"The kit's res_rppd card (resistors_mod.lib, model r3_cmc) gives kfn = {kfn:g}, afn = {afn:g} and "
              f"bfn = {bfn:g}. r3_cmc scales the 1/f source by the bar's width and length, not by its area. With "
              "sw_fngeo = 0, which the card keeps, the source across the body is kfn (|I|/W)^afn W / L / f^bfn with "
              "W and L in um as the rppd subcircuit passes them to the model, here "
              f"W = {weff_um:g} um (the kit's weff, w + 6 nm) and L = {l_um:g} um. That is "
              "kfn |I|^afn W^(1 - afn) / L, so the density falls a little less than inversely with the width, "
              "and inversely with the length. The noise block of r3_cmc.va in the kit's verilog-a folder writes this "
              "law, and test_rppd_noise_scales_with_width_and_length in tests/test_characterise.py confirms it on "
              "runs of a bar of double length and of double width.", "",
              "The source sits across the body alone, so the bar's ends see it through the divider of the body and "
              f"the two end resistances of rzspec / w = {r_end_ohm:g} ohm each at 27 C. At {ress[0]} and 27 C this "
              f"takes {(1 - divider) * 100:.1f} % off the card's value, which is then k = {card_k:.4e}. The fit gives "
              f"k = {r['k']:.4e} ({(r['k'] / card_k - 1) * 100:+.1e} %), a = {r['a']:.4f} "
              f"({(r['a'] / afn - 1) * 100:+.1e} %) and b = {r['b']:.4f} ({(r['b'] / bfn - 1) * 100:+.1e} %). Over every "
              f"corner and temperature k stays within {spread_k * 100:.1e} % of the card's value at the ends, a within "
              f"{spread_a * 100:.1e} % of afn and b within {spread_b * 100:.1e} % of bfn. The card gives the 1/f term no "
              "temperature coefficient (tc1kfn stays 0), so k moves with temperature and corner only through the divider.",
              ""]

    # Give the 1/f corner at the core's bar currents
    white = r["four_kt_over_r_a2_per_hz"]
    corners_text = " and ".join(f"{corner_hz(r['k'], r['a'], r['b'], i_a, white):.3g} Hz at "
                                + (f"{i_a * 1e6:g} uA" if i_a >= 1e-6 else f"{i_a * 1e9:g} nA") for i_a in (4e-6, 8e-9))
    lines += [f"At {ress[0]} and 27 C the 1/f part equals 4kT/R at {corners_text}, the currents of a bar in R1, R2 and "
              "R3 and in R4.", "",
              f"The card sets no end diodes (isa and isp keep their default of 0), so r3_cmc's two end shot noise "
              f"sources give {shot:g} A^2/Hz at every point, taken with end 1 at v_bar_v above bn and end 2 on bn. "
              "The same absence means that r3_cmc adds no gmin across the bar, so the decks keep ngspice's default "
              f"gmin. The reader refuses a table whose end shot noise exceeds {RPPD_NOISE_SHOT_SHARE * 100:g} % of the "
              "white part.", ""]
    return lines

def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="data/devices")
    ap.add_argument("--runs", default="build/runs/characterise")
    ap.add_argument("--params", default="data/bandgap.params.json")
    ap.add_argument("--no-report", action="store_true", help="tables only")
    args = ap.parse_args(argv)
    try:
        params = load_params(args.params)
        version = kit_version()
        tables = characterise(params, args.runs)
        for path in write_tables(tables, args.out, version):
            print(f"wrote {path}")
        if not args.no_report:
            for path in write_report(args.out, version):
                print(f"wrote {path}")
    except (CharError, SpiceError, KitError, ParamsError) as err:
        print(f"characterise: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
