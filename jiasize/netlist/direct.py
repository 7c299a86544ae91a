"""Direct netlist writer"""
from jiasize.arrays import DUMMY, Q1, Q2, R1, R2, R3A, R3B, R3C, R4, qarray_pattern, rarray_pattern

# The kit's npn13G2 subcircuit: ports c b e bn; its model scales with Nx only.
NPN_UNIT = "npn13G2 Nx=1"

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
    return f"rppd w={params['rppd_unit_w_um']:g}u l={params['rppd_unit_l_um']:g}u b=0 m=1"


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


CELLS = {"jia_qarray": jia_qarray, "jia_rarray": jia_rarray}
