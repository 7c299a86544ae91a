"""Hdl21 cell generators"""
# Runs inside .venv-hdl21, with the project's folder on PYTHONPATH:
#   .venv-hdl21/bin/python -m jiasize.netlist.hdl21_gen --params FILE --out DIR
# It writes DIR/NAME.spice for every cell, each Hdl21's SPICE netlist of that cell alone, and prints the
# versions of hdl21 and ihp-hdl21 on one line; its progress goes to stderr.
import argparse
import io
import sys
from decimal import Decimal
from importlib.metadata import version
from pathlib import Path

import hdl21 as h
from hdl21.prefix import MICRO
from ihp_hdl21.primitives import primitives as ihp

from jiasize.arrays import DUMMY, Q1, Q2, qarray_pattern
from jiasize.netlist import check_core
from jiasize.netlist.direct import (AMP_PORTS, BANDGAP_PORTS, CC_UNIT_UM, QARRAY_PORTS, QARRAY_TERMINALS,
                                    RARRAY_ENDS, RARRAY_PORTS, STARTUP_PORTS, number_text, rarray_grid)
from jiasize.params import ParamsError, load_params

PROG = "python -m jiasize.netlist.hdl21_gen"

# The kit's ngspice subcircuit behind each ihp-hdl21 device: ihp-hdl21's ports in the kit's order, and
# where the two differ, why the mapping holds.
KIT_DEVICES = {
    "npn13G2": (ihp.NPN13G2, ("c", "b", "e", "bn"),
                "ports as the kit's c b e bn; ihp-hdl21 adds Ny = 1 and m = 1, the kit's own values for one unit"),
    "rppd": (ihp.RPPD, ("p", "n", "b"),
             "the kit's ports 1 2 bn are ihp-hdl21's p n b; ihp-hdl21 has no b (bends), so the kit's default "
             "b = 0, the straight bar that the layout draws, holds"),
    "sg13_lv_nmos": (ihp.LV_NMOS, ("d", "g", "s", "b"), "ports as the kit's d g s b"),
    "sg13_lv_pmos": (ihp.LV_PMOS, ("d", "g", "s", "b"), "ports as the kit's d g s b"),
    "cap_cmim": (ihp.CAP_CMIM, ("p", "n"),
                 "the kit's PLUS MINUS are ihp-hdl21's p n; ihp-hdl21 adds m = 1, ngspice's instance multiplier"),
}
# ihp-hdl21's parameter classes document lengths in microns, but the kit's subcircuits take metres
# (w=20u): every length goes in as a value with the micro prefix, never as a bare number.


class GenError(RuntimeError):
    """A cell that Hdl21 cannot build or netlist."""


def um(value):
    """A length in um as Hdl21's micro-prefixed number, written as the params file holds it. vlsirtools
    writes the Decimal's own digits, so the Decimal takes the direct writer's text of the float."""
    return h.Prefixed(number=Decimal(number_text(value)), prefix=MICRO)


def mos(params, w_key, l_key, ng=1):
    return ihp.IhpMosParams(w=um(params[w_key]), l=um(params[l_key]), ng=ng)


def rppd(w_um, l_um):
    return ihp.IhpResParams(w=um(w_um), l=um(l_um))


class Cell:
    """An Hdl21 module built net by net: ports first, in the order given, then signals as they are named."""

    def __init__(self, name, ports):
        self.module = h.Module(name=name)
        self.nets = {}
        for port in ports:
            self.nets[port] = self.module.add(h.Port(), name=port)

    def net(self, name):
        if name not in self.nets:
            self.nets[name] = self.module.add(h.Signal(), name=name)
        return self.nets[name]

    def device(self, name, kit_name, params, nodes):
        """One instance of the kit's device, nodes in the kit's port order."""
        module, ports, _ = KIT_DEVICES[kit_name]
        if len(nodes) != len(ports):
            raise GenError(f"{self.module.name}: {name} has {len(nodes)} nodes for {kit_name}'s {len(ports)} ports")
        self.module.add(module(params)(**{port: self.net(node) for port, node in zip(ports, nodes)}), name=name)

    def string(self, prefix, start, end, units, params, node):
        """A series string of unit bars from start to end, each its own instance."""
        nodes = [start] + [f"{node}_{k}" for k in range(1, units)] + [end]
        for k in range(units):
            self.device(f"{prefix}{k}", "rppd", params, (nodes[k], nodes[k + 1], "VSS"))

    def instance(self, name, cell, ports, nodes):
        """One instance of another of the project's cells, written in a file of its own."""
        external = h.ExternalModule(name=cell, port_list=[h.Port(name=port) for port in ports],
                                    paramtype=h.HasNoParams)
        self.module.add(external()(**{port: self.net(node) for port, node in zip(ports, nodes)}), name=name)


def npn_unit():
    # One emitter a unit, so that the kit's mismatch model draws one area per instance (review DR-1)
    return ihp.IhpHbtParams(Nx=1)


QARRAY_NAMES = {Q1: "Q1_", Q2: "Q2_", DUMMY: "QD_"}


def jia_qarray(params):
    cell = Cell("jia_qarray", QARRAY_PORTS)
    index = {Q1: 0, Q2: 0, DUMMY: 0}
    for row in qarray_pattern(params["m1"], params["n"]):
        for kind in row:
            c, b, e = QARRAY_TERMINALS[kind]
            cell.device(f"{QARRAY_NAMES[kind]}{index[kind]}", "npn13G2", npn_unit(), (c, b, e, "VSS"))
            index[kind] += 1
    return cell.module


def jia_rarray(params):
    cell = Cell("jia_rarray", RARRAY_PORTS)
    unit = rppd(params["rppd_unit_w_um"], params["rppd_unit_l_um"])
    grid = rarray_grid(params)
    for name, (start, end) in RARRAY_ENDS.items():
        cell.string(f"{name}_", start, end, sum(row.count(name) for row in grid), unit, name.lower())
    for k in range(sum(row.count(DUMMY) for row in grid)):
        cell.device(f"RD_{k}", "rppd", unit, ("VSS", "VSS", "VSS"))
    return cell.module


def jia_amp(params):
    cell = Cell("jia_amp", AMP_PORTS)
    pair = mos(params, "amp_in_w_um", "amp_in_l_um")
    load = mos(params, "amp_load_w_um", "amp_load_l_um")
    tail = mos(params, "amp_tail_w_um", "amp_tail_l_um")
    cell.device("MN1", "sg13_lv_nmos", pair, ("d1", "C2", "s", "VSS"))
    cell.device("MN2", "sg13_lv_nmos", pair, ("G0", "C1", "s", "VSS"))
    cell.device("MP1", "sg13_lv_pmos", load, ("d1", "d1", "VDD", "VDD"))
    cell.device("MP2", "sg13_lv_pmos", load, ("G0", "d1", "VDD", "VDD"))
    cell.device("MT", "sg13_lv_nmos", tail, ("s", "nb", "VSS", "VSS"))
    cell.device("MB", "sg13_lv_nmos", tail, ("nb", "nb", "VSS", "VSS"))
    unit = rppd(params["rppd_unit_w_um"], params["rppd_unit_l_um"])
    cell.string("RB_", "V1", "nb", params["amp_bias_units"], unit, "rb")
    return cell.module


def jia_startup(params):
    cell = Cell("jia_startup", STARTUP_PORTS)
    for k in range(params["su_q_units"]):
        cell.device(f"QS_{k}", "npn13G2", npn_unit(), ("x", "B2", "VREF", "VSS"))
    mirror = mos(params, "su_mirror_w_um", "su_mirror_l_um")
    cell.device("MS1", "sg13_lv_pmos", mirror, ("x", "x", "VDD", "VDD"))
    cell.device("MS2", "sg13_lv_pmos", mirror, ("y", "x", "VDD", "VDD"))
    cell.device("MS4", "sg13_lv_pmos", mos(params, "su_inj_w_um", "su_inj_l_um"), ("inj", "y", "VDD", "VDD"))

    # Stack the pull-down, gates on VDD
    pull = mos(params, "su_pull_w_um", "su_pull_l_um")
    count = params["su_pull_units"]
    nodes = ["y"] + [f"pd_{k}" for k in range(1, count)] + ["VSS"]
    for k in range(count):
        cell.device(f"MS3_{k}", "sg13_lv_nmos", pull, (nodes[k], "VDD", nodes[k + 1], "VSS"))
    unit = rppd(params["rppd_unit_w_um"], params["rppd_unit_l_um"])
    cell.string("RS_", "inj", "V1", params["su_sense_units"], unit, "rs")
    return cell.module


def jia_bandgap(params):
    cell = Cell("jia_bandgap", BANDGAP_PORTS)
    cell.device("M0", "sg13_lv_pmos", mos(params, "m0_w_um", "m0_l_um", params["m0_ng"]), ("v1", "g0", "VDD", "VDD"))
    cell.instance("qarray", "jia_qarray", QARRAY_PORTS, ("c1", "b1", "c2", "b2", "VREF", "VSS"))
    cell.instance("rarray", "jia_rarray", RARRAY_PORTS, ("v1", "b1", "c1", "c2", "b2", "VREF", "VSS"))
    cell.instance("amp", "jia_amp", AMP_PORTS, ("VDD", "VSS", "c1", "c2", "g0", "v1"))
    cell.instance("startup", "jia_startup", STARTUP_PORTS, ("VDD", "VSS", "v1", "b2", "VREF"))
    cell.device("RZ", "rppd", rppd(params["rz_w_um"], params["rz_l_um"]), ("g0", "cz", "VSS"))
    cc = ihp.IhpCapParams(w=um(CC_UNIT_UM), l=um(CC_UNIT_UM))
    for k in range(params["cc_units"]):
        cell.device(f"CC_{k}", "cap_cmim", cc, ("cz", "v1"))
    return cell.module


CELLS = {"jia_qarray": jia_qarray, "jia_rarray": jia_rarray, "jia_amp": jia_amp, "jia_startup": jia_startup,
         "jia_bandgap": jia_bandgap}


def netlist(module):
    """Hdl21's SPICE netlist of the module alone; the kit's devices and the other cells stay external."""
    out = io.StringIO()
    h.netlist(module, dest=out, fmt="spice")
    return out.getvalue()


def generate(params_path, out_dir):
    params = load_params(params_path)
    check_core(params, params_path, list(CELLS))
    texts = {}
    for name, build in CELLS.items():
        print(f"hdl21_gen: building {name}", file=sys.stderr)
        try:
            texts[name] = netlist(build(params))
        except GenError:
            raise
        except Exception as err:  # Hdl21 raises its own and pydantic's errors; name the cell in one line
            detail = " ".join(line.strip() for line in str(err).splitlines()[:3])
            raise GenError(f"{name}: Hdl21 failed: {type(err).__name__}: {detail}") from None
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (out_dir / f"{name}.spice").write_text(text)
        print(f"hdl21_gen: wrote {out_dir / name}.spice", file=sys.stderr)
    print(f"hdl21 {version('hdl21')} ihp-hdl21 {version('ihp-hdl21')}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog=PROG, description="Writes every cell's SPICE netlist through Hdl21.")
    ap.add_argument("--params", required=True)
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    try:
        generate(args.params, args.out)
    except (ParamsError, GenError) as err:
        print(f"hdl21_gen: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
