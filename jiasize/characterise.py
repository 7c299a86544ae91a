"""Device characterisation by ngspice sweeps (requirement 1): data/devices/*.csv and their report.

    python -m jiasize.characterise [--out data/devices] [--runs build/runs/characterise]

What every sizing equation takes from the kit (architecture sections 4.2 and 4.3):
  npn13G2_vbe.csv        one Nx = 1 unit, VBC = 0: VBE, IB, beta, gm against IC and T, per hbt corner
  npn13G2_bc.csv         the base-collector injection at VBC = +0.2 V as a share of IC (DR-11)
  npn13G2_mismatch.csv   VBE of one unit and of 8 separate units in parallel, 40 fixed seeds (DR-1)
  mos_gmid.csv           sg13_lv_nmos / sg13_lv_pmos: ID/W, gm/ID, gm/gds against VGS, per L, corner, T
  rppd_unit.csv          the array's unit bar per res corner and temperature, with the hand value
  rppd_mismatch.csv      the unit bar over 40 fixed seeds
  cap_cmim.csv           a 10 x 10 um cap_cmim per cap corner, with 1.5 fF/um2 x area
Corners are the specification's (signoff/bandgap.limits.toml, through jiasize.kit). Every deck runs
in its own folder under build/runs/characterise/, one ngspice thread each, at most nproc at once.
"""
import argparse
import csv
import io
import math
import sys
from pathlib import Path

from jiasize.kit import KitError, kit_version, model_param, sections
from jiasize.params import ParamsError, load_params
from jiasize.spice import SpiceError, read_table, run_many

COMMAND = "python -m jiasize.characterise"

# Fixed seeds for every mismatch sample (one run each); never drawn from a clock or a counter.
SEEDS = (1009, 1013, 1019, 1021, 1031, 1033, 1039, 1049, 1051, 1061,
         1063, 1069, 1087, 1091, 1093, 1097, 1103, 1109, 1117, 1123,
         1129, 1151, 1153, 1163, 1171, 1181, 1187, 1193, 1201, 1213,
         1217, 1223, 1229, 1231, 1237, 1249, 1259, 1277, 1279, 1283)

# ---- sweep points (counts, not seconds) ----
# -20 to 105 C in 5 C steps, and 27 C, the kit's nominal and the specification's reference.
NPN_TEMPS_C = tuple(sorted(set(range(-20, 106, 5)) | {27}))
# Collector currents per unit (uA): the issue's six, and 0.045 uA, Q2's unit density in the core
# (architecture section 2.3: 40 to 50 nA a unit).
NPN_IC_UA = (0.02, 0.045, 0.05, 0.2, 0.6, 2.0, 5.0)
# The VBE sweep: from 0.25 V to a top that falls with temperature, about 50 mV above VBE at the
# largest IC, in 1 mV steps. With 2 mV steps the hbt_bcs sweep at 90 C failed to converge at
# VBE = 0.49 V (ngspice: "The temperature limiting function received NaN", the model's self-heating
# node); 1 mV steps, a later start or selft = 0 each passed that point.
NPN_VBE_LO_V, NPN_VBE_STEP_V = 0.25, 0.001
NPN_VBE_HI_V = lambda temp_c: round(0.85 - 0.0012 * (temp_c + 20), 3)  # noqa: E731
VBC_FWD_V = 0.2
BC_TEMPS_C = (-20, 27, 105)
MM_TEMPS_C = (27, 105)
MM_IC_UA = 1.0                           # per unit; the area spread sets sigma(VBE) at any current
MM_PARALLEL = 8
MOS_L_UM = (0.13, 0.5, 1.0, 2.0, 5.0)
MOS_W_UM = 1.0
MOS_VDS_V = 0.3
MOS_DVDS_V = 0.005                       # step for gds
MOS_VGS_V = (0.0, 1.2, 0.01)             # fine sweep, for the derivatives
MOS_REPORT_STEP_V = 0.05                 # the table's VGS points
MOS_TEMP_L_UM = (1.0, 5.0)               # lengths also swept at -20 and 105 C
MOS_TEMPS_C = (-20, 105)
RES_TEMPS_C = (-20, 27, 105)
RES_DRIVE_V = 0.1
CAP_W_UM = CAP_L_UM = 10.0
CAP_FREQ_HZ = 1e6
CAP_DENSITY_FF_UM2 = 1.5                 # the kit's cap_carea, the hand value's density


K_OVER_Q_V_PER_K = 8.617333e-5


def vt_v(temp_c):
    """The thermal voltage kT/q at temp_c."""
    return K_OVER_Q_V_PER_K * (temp_c + 273.15)


class CharError(RuntimeError):
    """A characterisation that cannot be trusted: a run that failed or a table out of range."""


def frange(start, stop, step):
    n = int(round((stop - start) / step))
    return [round(start + k * step, 10) for k in range(n + 1)]


# ---- npn13G2: VBE, beta, gm, base-collector injection ----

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
        vbe, ic0, ib0, ic2 = t["v-sweep"], t["i(vc0)"], t["i(vsb0)"], t["i(vc2)"]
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
                bc_rows.append({"corner": hbt, "temp_c": tc, "ic_ua": ic_ua, "vbc_v": VBC_FWD_V,
                                "vbe_v": v, "ic_vbc_fwd_ua": ic2_at * 1e6,
                                "injection_pct": (1 - ic2_at / target) * 100})
    return vbe_rows, bc_rows


# ---- npn13G2 mismatch ----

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


# ---- sg13_lv MOS: gm/ID ----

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
        # Source and bulk at 1.2 V; VG holds VSG, the drains sit VDS below the source.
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
        # NMOS drain current flows into the drain (positive through VSak from da); PMOS out of it.
        ida = [abs(v) for v in t[f"i(vsa{k})"]]
        idb = [abs(v) for v in t[f"i(vsb{k})"]]
        for j in range(every, len(vgs) - 1, every):
            i = ida[j]
            gm = (ida[j + 1] - ida[j - 1]) / (vgs[j + 1] - vgs[j - 1])
            gds = (idb[j] - ida[j]) / MOS_DVDS_V
            if not i > 0:
                raise CharError(f"{folder}: {kind} L = {l} um: drain current {i!r} at VGS = {vgs[j]:.2f} V")
            rows.append({"device": f"sg13_lv_{kind}", "corner": mos, "temp_c": temp_c, "l_um": l,
                         "vgs_v": round(vgs[j], 4), "id_per_w_ua_um": i * 1e6 / MOS_W_UM,
                         "gm_over_id": gm / i, "gm_over_gds": gm / gds if gds > 0 else float("inf")})
    return rows


# ---- rppd and cap_cmim ----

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


# ---- the whole characterisation ----

def characterise(params, runs):
    """All runs, in parallel; returns {table name: rows}."""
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
            add("mos", (kind, moss[0], temp, MOS_TEMP_L_UM), mos_deck(kind, moss[0], temp, MOS_TEMP_L_UM),
                runs / "mos" / f"{kind}_{moss[0]}_{temp}")
    for res in ress:
        add("rppd", res, rppd_deck(res, w_um, l_um), runs / "rppd" / res, tuple(f"r_{tname(t)}" for t in RES_TEMPS_C))
    for seed in SEEDS:
        add("rppd_mm", seed, rppd_mm_deck(ress[0], w_um, l_um), runs / "rppd_mismatch" / str(seed), ("r_ohm",), seed)
    for cap in caps:
        add("cap", cap, cap_deck(cap), runs / "cap" / cap, ("c_ff",))

    results = run_many(jobs)
    tables = {"npn13G2_vbe": [], "npn13G2_bc": [], "npn13G2_mismatch": [], "mos_gmid": [],
              "rppd_unit": [], "rppd_mismatch": [], "cap_cmim": []}
    npn_mm, rppd_mm = {}, []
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
            area = CAP_W_UM * CAP_L_UM
            tables["cap_cmim"].append({"corner": key, "w_um": CAP_W_UM, "l_um": CAP_L_UM, "c_ff": res["c_ff"],
                                       "hand_ff": CAP_DENSITY_FF_UM2 * area})
    tables["npn13G2_mismatch"] = mismatch_rows(npn_mm)
    sd = sigma(rppd_mm)
    mean = sum(rppd_mm) / len(rppd_mm)
    tables["rppd_mismatch"] = [{"corner": f"{ress[0]}_mismatch", "temp_c": 27, "samples": len(rppd_mm),
                                "r_mean_ohm": mean, "sigma_ohm": sd, "sigma_pct": sd / mean * 100}]
    return tables


def fmt(value):
    if isinstance(value, float):
        if math.isinf(value):
            return "inf"
        return f"{value:.6g}"
    return str(value)


def write_tables(tables, out, version):
    """Each table as CSV, headed with the command and the kit; all texts are built before any file
    is written, and each file is replaced whole."""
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


# ---- the report: data/devices/README.md and its two plots ----

DR11_LIMIT_PCT = 0.2        # architecture section 2.4: above this at 105 C, R3a and R3c go to VDD
Q2_DENSITY_UA = 0.045


def _rows(rows, **match):
    return [r for r in rows if all(r[k] == v for k, v in match.items())]


def _one(rows, **match):
    found = _rows(rows, **match)
    if len(found) != 1:
        raise CharError(f"expected one row for {match}, found {len(found)}")
    return found[0]


def dvbe_dt_mv_per_k(vbe_rows, corner, ic_ua, temp_c=27):
    """dVBE/dT at temp_c from the neighbouring 5 C points (a central difference)."""
    temps = sorted({r["temp_c"] for r in _rows(vbe_rows, corner=corner, ic_ua=ic_ua)})
    below = max(t for t in temps if t < temp_c)
    above = min(t for t in temps if t > temp_c)
    v1 = _one(vbe_rows, corner=corner, ic_ua=ic_ua, temp_c=below)["vbe_v"]
    v2 = _one(vbe_rows, corner=corner, ic_ua=ic_ua, temp_c=above)["vbe_v"]
    return (v2 - v1) / (above - below) * 1e3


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


def _table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return "\n".join(out)


def write_plots(out, vbe_rows, mos_rows):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    paths = []
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for ic in NPN_IC_UA:
        rows = sorted(_rows(vbe_rows, corner="hbt_typ", ic_ua=ic), key=lambda r: r["temp_c"])
        ax.plot([r["temp_c"] for r in rows], [r["vbe_v"] for r in rows], label=f"{ic:g} uA")
    ax.set_xlabel("T (C)")
    ax.set_ylabel("VBE (V)")
    ax.set_title("npn13G2, Nx = 1, VBC = 0, hbt_typ", fontsize=9)
    ax.legend(fontsize=6)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    paths.append(Path(out) / "npn13G2_vbe.png")
    fig.savefig(paths[-1], metadata={"Software": None})
    plt.close(fig)
    fig, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100, sharey=True)
    for ax, kind in zip(axes, ("nmos", "pmos")):
        for l_um in MOS_L_UM:
            rows = sorted(_rows(mos_rows, device=f"sg13_lv_{kind}", corner="mos_tt", temp_c=27, l_um=l_um),
                          key=lambda r: r["vgs_v"])
            ax.semilogx([r["id_per_w_ua_um"] for r in rows], [r["gm_over_id"] for r in rows], label=f"L {l_um:g} um")
        ax.set_xlabel("ID/W (uA/um)")
        ax.set_title(f"sg13_lv_{kind}, |VDS| 0.3 V, mos_tt, 27 C", fontsize=9)
        ax.grid(True, lw=0.3)
    axes[0].set_ylabel("gm/ID (1/V)")
    axes[0].legend(fontsize=6)
    fig.tight_layout()
    paths.append(Path(out) / "mos_gmid.png")
    fig.savefig(paths[-1], metadata={"Software": None})
    plt.close(fig)
    return paths


def write_report(out, version):
    """data/devices/README.md from the tables as written, and two small plots."""
    out = Path(out)
    t = {name: read_csv(out / f"{name}.csv") for name in
         ("npn13G2_vbe", "npn13G2_bc", "npn13G2_mismatch", "mos_gmid", "rppd_unit", "rppd_mismatch", "cap_cmim")}
    vbe, bc, mm, mos = t["npn13G2_vbe"], t["npn13G2_bc"], t["npn13G2_mismatch"], t["mos_gmid"]
    corners_hbt = sorted({r["corner"] for r in vbe}, key=lambda c: ("typ" not in c, c))
    lines = ["# Device characterisation", "",
             f"Generated by `{COMMAND}` with ngspice on {version}; do not edit. The tables beside this "
             "file (`*.csv`) hold every point; this page shows a few of them. Corners are the "
             "specification's (signoff/bandgap.limits.toml).", ""]
    ea = model_param("sg13g2_hbt_mod.lib", "ea", subckt="npn13G2")
    xis = model_param("sg13g2_hbt_mod.lib", "xis", subckt="npn13G2")
    lines += ["## npn13G2, one unit (Nx = 1), VBC = 0", "",
              "VBE and beta at -20, 27 and 105 C, hbt_typ; gm against IC/VT at 27 C; dVBE/dT at 27 C "
              f"against the hand value (VBE - EG - XIS VT) / T with the model's EG = {ea:g} V, XIS = {xis:g}.", ""]
    body = []
    for ic in NPN_IC_UA:
        r = {tc: _one(vbe, corner="hbt_typ", ic_ua=ic, temp_c=tc) for tc in (-20, 27, 105)}
        vt = vt_v(27)
        hand = (r[27]["vbe_v"] - ea - xis * vt) / 300.15 * 1e3
        body.append([f"{ic:g}", f"{r[-20]['vbe_v']:.4f}", f"{r[27]['vbe_v']:.4f}", f"{r[105]['vbe_v']:.4f}",
                     f"{r[-20]['beta']:.0f}", f"{r[27]['beta']:.0f}", f"{r[105]['beta']:.0f}",
                     f"{r[27]['gm_vt_over_ic']:.3f}", f"{dvbe_dt_mv_per_k(vbe, 'hbt_typ', ic):.3f}", f"{hand:.3f}"])
    lines += [_table(["IC (uA)", "VBE -20 C", "VBE 27 C", "VBE 105 C", "beta -20", "beta 27", "beta 105",
                      "gm VT/IC 27 C", "dVBE/dT (mV/K)", "hand (mV/K)"], body), ""]
    body = []
    for c in corners_hbt:
        at = _one(vbe, corner=c, ic_ua=Q2_DENSITY_UA, temp_c=105)
        body.append([c, f"{_one(vbe, corner=c, ic_ua=0.2, temp_c=27)['vbe_v']:.4f}",
                     f"{at['vbe_v']:.4f}", f"{at['beta']:.0f}"])
    lines += [f"Per corner: VBE at 0.2 uA and 27 C; VBE and beta at {Q2_DENSITY_UA:g} uA (Q2's unit density) and 105 C.", "",
              _table(["corner", "VBE 0.2 uA 27 C", f"VBE {Q2_DENSITY_UA:g} uA 105 C", f"beta {Q2_DENSITY_UA:g} uA 105 C"],
                     body), ""]
    low_beta = worst([r for r in vbe if r["ic_ua"] == Q2_DENSITY_UA], "beta", min)
    lines += [f"Least beta at {Q2_DENSITY_UA:g} uA over corners and temperatures: {low_beta['beta']:.0f} "
              f"({low_beta['corner']}, {low_beta['temp_c']:g} C).", ""]
    lines += ["## Base-collector injection (DR-11)", "",
              f"Collector current lost at VBC = +{VBC_FWD_V} V against VBC = 0 at the same VBE, as a share of IC.", ""]
    body = []
    for c in corners_hbt:
        body.append([c] + [f"{_one(bc, corner=c, ic_ua=ic, temp_c=105)['injection_pct']:.3f}" for ic in NPN_IC_UA])
    lines += ["At 105 C (%):", "", _table(["corner"] + [f"{ic:g} uA" for ic in NPN_IC_UA], body), ""]
    at_q2 = [r for r in bc if r["ic_ua"] == Q2_DENSITY_UA and r["temp_c"] == 105]
    top = worst(at_q2, "injection_pct", max)
    verdict = "exceeds" if top["injection_pct"] > DR11_LIMIT_PCT else "stays within"
    lines += [f"At Q2's density ({Q2_DENSITY_UA:g} uA) and 105 C the injection reaches {top['injection_pct']:.3f} % "
              f"({top['corner']}), which {verdict} the {DR11_LIMIT_PCT} % of architecture section 2.4.", ""]
    lines += ["## npn13G2 mismatch (DR-1)", "",
              f"VBE of one unit and of {MM_PARALLEL} separate units in parallel ({MM_IC_UA:g} uA a unit), "
              f"{len(SEEDS)} fixed seeds, hbt_typ_mismatch. The kit draws qarea = agauss(1, 0.1, 1) per instance, "
              "so one unit should show about 0.1 VT and eight about 0.1 VT / sqrt(8) = 0.035 VT; with 40 samples "
              "a sigma is known to about 11 %.", ""]
    body = [[f"{r['temp_c']:g}", f"{r['units']:g}", f"{r['sigma_vbe_mv']:.3f}", f"{r['sigma_over_vt']:.4f}"] for r in mm]
    lines += [_table(["T (C)", "units", "sigma VBE (mV)", "sigma / VT"], body), ""]
    lines += ["## sg13_lv_nmos and sg13_lv_pmos, gm/ID", "",
              f"W = {MOS_W_UM:g} um, |VDS| = {MOS_VDS_V} V, mos_tt, 27 C: VGS (VSG), ID/W and gm/gds where gm/ID is "
              "20, 15 and 10, and the largest gm/ID (weak inversion).", ""]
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
    lines += [f"Mismatch of one bar ({r['corner']}, {r['samples']:g} seeds): sigma {r['sigma_ohm']:.2f} ohm, "
              f"{r['sigma_pct']:.3f} %.", ""]
    body = [[r["corner"], f"{r['w_um']:g} x {r['l_um']:g}", f"{r['c_ff']:.1f}", f"{r['hand_ff']:.1f}"] for r in t["cap_cmim"]]
    lines += [_table(["corner", "um", "C (fF)", "hand 1.5 fF/um2 x area"], body), ""]
    plots = write_plots(out, vbe, mos)
    lines += ["## Plots", "", "![VBE(T)](npn13G2_vbe.png)", "", "![gm/ID](mos_gmid.png)", ""]
    path = out / "README.md"
    tmp = path.with_suffix(".md.tmp")
    tmp.write_text("\n".join(lines))
    tmp.replace(path)
    return [path] + plots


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
