"""The direct netlist writer: SPICE subcircuits written from the params file by plain Python.

It is the fallback of architecture section 4.5 for when the Hdl21 generators cannot run, and for now
the only writer (the Hdl21 generators come with the core schematic, step 7 of the plan).
"""
from jiasize.arrays import DUMMY, Q1, Q2, qarray_pattern

# The kit's npn13G2 subcircuit: ports c b e bn; its model scales with Nx only.
NPN_UNIT = "npn13G2 Nx=1"

QARRAY_PORTS = ("C1", "B1", "C2", "B2", "VREF", "VSS")
# (collector, base, emitter) of each kind of unit; bn, the substrate, is VSS for all.
QARRAY_TERMINALS = {Q1: ("C1", "B1", "VSS"), Q2: ("C2", "B2", "VREF"), DUMMY: ("VSS", "VSS", "VSS")}
QARRAY_PREFIX = {Q1: "XQ1_", Q2: "XQ2_", DUMMY: "XQD_"}


def jia_qarray(params):
    """jia_qarray: every unit of the pattern its own instance, never one with m= or Nx > 1 (DR-1)."""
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


CELLS = {"jia_qarray": jia_qarray}
