"""Direct netlist writer"""
from jiasize.arrays import DUMMY, Q1, Q2, R1, R2, R3A, R3B, R3C, R4, qarray_pattern, rarray_pattern

# The kit's npn13G2 subcircuit: ports c b e bn; its model scales with Nx only.
NPN_UNIT = "npn13G2 Nx=1"


def number_text(value):
    """The shortest text that reads back as the same float, without a trailing .0: 20, 15.2, 1000.005.
    Six significant digits (:g) would write 1000.005 as 1000."""
    return repr(float(value)).removesuffix(".0")


QARRAY_PORTS = ("C1", "B1", "C2", "B2", "VREF", "VSS")
# (collector, base, emitter) of each kind of unit; bn, the substrate, is VSS for all.
QARRAY_TERMINALS = {Q1: ("C1", "B1", "VSS"), Q2: ("C2", "B2", "VREF"), DUMMY: ("VSS", "VSS", "VSS")}
QARRAY_PREFIX = {Q1: "XQ1_", Q2: "XQ2_", DUMMY: "XQD_"}


def jia_qarray(params):
    """jia_qarray, every unit of the pattern its own instance.

    The kit's mismatch model draws one emitter area per instance, so an instance with m= or Nx > 1
    would average nothing (review DR-1)."""
    grid = qarray_pattern(params["m1"], params["n"])
    index = {Q1: 0, Q2: 0, DUMMY: 0}
    lines = [f".subckt jia_qarray {' '.join(QARRAY_PORTS)}"]
    for row in grid:
        for kind in row:
            c, b, e = QARRAY_TERMINALS[kind]
            lines.append(f"{QARRAY_PREFIX[kind]}{index[kind]} {c} {b} {e} VSS {NPN_UNIT}")
            index[kind] += 1
    lines.append(".ends jia_qarray")
    return "\n".join(lines) + "\n"


RARRAY_PORTS = ("V1", "B1", "C1", "C2", "B2", "VREF", "VSS")
# Resistor ends in the core: R2 from V1 to B1, R1 from B1 to VSS, R4 from V1 to Q2's base, R3a and R3c
# from V1 to the collectors, R3b from VREF to VSS.
RARRAY_ENDS = {R2: ("V1", "B1"), R1: ("B1", "VSS"), R4: ("V1", "B2"),
               R3A: ("V1", "C1"), R3C: ("V1", "C2"), R3B: ("VREF", "VSS")}
# The ratios that set VREF and its TC (R2/R1) and IC1 = IC2 (R3a/R3b, R3c/R3b)
RARRAY_RATIOS = ((R2, R1), (R3A, R3B), (R3C, R3B))


def rppd_unit(params):
    """The unit bar: straight (b = 0), the PCell's default ps."""
    return f"rppd w={number_text(params['rppd_unit_w_um'])}u l={number_text(params['rppd_unit_l_um'])}u b=0 m=1"


def rarray_grid(params):
    return rarray_pattern(params["r1_units"], params["r2_units"], params["r4_units"], params["r3_units"],
                          params["rarray_row_units"])


def jia_rarray(params):
    """jia_rarray: each resistor a series string of unit bars, every bar its own instance; dummies
    with both ends on VSS. The substrate terminal of every bar is VSS."""
    grid = rarray_grid(params)
    unit = rppd_unit(params)
    counts = {name: sum(row.count(name) for row in grid) for name in RARRAY_ENDS}
    lines = [f".subckt jia_rarray {' '.join(RARRAY_PORTS)}"]
    for name, (start, end) in RARRAY_ENDS.items():
        n = counts[name]
        nodes = [start] + [f"{name.lower()}_{k}" for k in range(1, n)] + [end]
        for k in range(n):
            lines.append(f"X{name}_{k} {nodes[k]} {nodes[k + 1]} VSS {unit}")
    dummies = sum(row.count(DUMMY) for row in grid)
    for k in range(dummies):
        lines.append(f"XRD_{k} VSS VSS VSS {unit}")
    lines.append(".ends jia_rarray")
    return "\n".join(lines) + "\n"


# The transistor core: sizes in um, written as the kit's PSP subcircuits take them
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CC_UNIT_UM = 10.0


def _mos(params, w_key, l_key, ng=1):
    return f"w={number_text(params[w_key])}u l={number_text(params[l_key])}u ng={ng}"


def _string(prefix, start, end, units, unit, node):
    """A series string of unit bars from start to end, each its own instance."""
    nodes = [start] + [f"{node}_{k}" for k in range(1, units)] + [end]
    return [f"{prefix}{k} {nodes[k]} {nodes[k + 1]} VSS {unit}" for k in range(units)]


AMP_PORTS = ("VDD", "VSS", "C1", "C2", "G0", "V1")


def jia_amp(params):
    """The amplifier: an NMOS pair (C2 on the diode side, so that G0 rises as C1 falls against C2), a
    PMOS mirror load, and an NMOS tail mirrored from a diode fed by rppd bars from V1, a current that G0
    does not set (review P-2)."""
    lines = [f".subckt jia_amp {' '.join(AMP_PORTS)}",
             f"XMN1 d1 C2 s VSS {NMOS} {_mos(params, 'amp_in_w_um', 'amp_in_l_um')}",
             f"XMN2 G0 C1 s VSS {NMOS} {_mos(params, 'amp_in_w_um', 'amp_in_l_um')}",
             f"XMP1 d1 d1 VDD VDD {PMOS} {_mos(params, 'amp_load_w_um', 'amp_load_l_um')}",
             f"XMP2 G0 d1 VDD VDD {PMOS} {_mos(params, 'amp_load_w_um', 'amp_load_l_um')}",
             f"XMT s nb VSS VSS {NMOS} {_mos(params, 'amp_tail_w_um', 'amp_tail_l_um')}",
             f"XMB nb nb VSS VSS {NMOS} {_mos(params, 'amp_tail_w_um', 'amp_tail_l_um')}"]
    lines += _string("XRB_", "V1", "nb", params["amp_bias_units"], rppd_unit(params), "rb")
    lines.append(".ends jia_amp")
    return "\n".join(lines) + "\n"


STARTUP_PORTS = ("VDD", "VSS", "V1", "B2", "VREF")


def jia_startup(params):
    """The start-up path: copies of Q2's unit carry a share of IC2 into a PMOS mirror, which outruns a
    stack of long NMOS pull-downs once the core runs and turns the injector off. It injects into V1 while the
    core is off. The injector's current crosses a string of rppd bars, so a bench can read it."""
    lines = [f".subckt jia_startup {' '.join(STARTUP_PORTS)}"]
    lines += [f"XQS_{k} x B2 VREF VSS {NPN_UNIT}" for k in range(params["su_q_units"])]
    lines += [f"XMS1 x x VDD VDD {PMOS} {_mos(params, 'su_mirror_w_um', 'su_mirror_l_um')}",
              f"XMS2 y x VDD VDD {PMOS} {_mos(params, 'su_mirror_w_um', 'su_mirror_l_um')}",
              f"XMS4 inj y VDD VDD {PMOS} {_mos(params, 'su_inj_w_um', 'su_inj_l_um')}"]

    # Stack the pull-down, gates on VDD, for a current of tens of nA from short devices
    pull = _mos(params, "su_pull_w_um", "su_pull_l_um")
    count = params["su_pull_units"]
    nodes = ["y"] + [f"pd_{k}" for k in range(1, count)] + ["VSS"]
    lines += [f"XMS3_{k} {nodes[k]} VDD {nodes[k + 1]} VSS {NMOS} {pull}" for k in range(count)]
    lines += _string("XRS_", "inj", "V1", params["su_sense_units"], rppd_unit(params), "rs")
    lines.append(".ends jia_startup")
    return "\n".join(lines) + "\n"


BANDGAP_PORTS = ("VDD", "VSS", "VREF")


def jia_bandgap(params):
    """The top cell: M0, the arrays, the amplifier, the start-up path, and Cc from cz to v1 with Rz from
    g0 to cz, so that a loop probe can move M0's gate and Rz's g0 end together (review C-2)."""
    lines = [f".subckt jia_bandgap {' '.join(BANDGAP_PORTS)}",
             f"XM0 v1 g0 VDD VDD {PMOS} {_mos(params, 'm0_w_um', 'm0_l_um', params['m0_ng'])}",
             "Xqarray c1 b1 c2 b2 VREF VSS jia_qarray",
             "Xrarray v1 b1 c1 c2 b2 VREF VSS jia_rarray",
             "Xamp VDD VSS c1 c2 g0 v1 jia_amp",
             "Xstartup VDD VSS v1 b2 VREF jia_startup",
             f"XRZ g0 cz VSS rppd w={number_text(params['rz_w_um'])}u l={number_text(params['rz_l_um'])}u b=0 m=1"]
    cc = number_text(CC_UNIT_UM)
    lines += [f"XCC_{k} cz v1 cap_cmim w={cc}u l={cc}u" for k in range(params["cc_units"])]
    lines.append(".ends jia_bandgap")
    return "\n".join(lines) + "\n"


# Keys each cell reads beyond the arrays' counts
CORE_KEYS = {
    "jia_amp": ("amp_in_w_um", "amp_in_l_um", "amp_load_w_um", "amp_load_l_um", "amp_tail_w_um", "amp_tail_l_um",
                "amp_bias_units"),
    "jia_startup": ("su_q_units", "su_mirror_w_um", "su_mirror_l_um", "su_pull_w_um", "su_pull_l_um",
                    "su_pull_units", "su_inj_w_um", "su_inj_l_um", "su_sense_units"),
    "jia_bandgap": ("m0_w_um", "m0_l_um", "m0_ng", "rz_w_um", "rz_l_um", "cc_units"),
}

CELLS = {"jia_qarray": jia_qarray, "jia_rarray": jia_rarray, "jia_amp": jia_amp, "jia_startup": jia_startup,
         "jia_bandgap": jia_bandgap}
