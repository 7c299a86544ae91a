"""Headroom model against ngspice"""
import pytest

from conftest import ROOT
from jiasize import core, corner_deck, noise, report
from jiasize.devices import Devices, Mos
from jiasize.params import load_params
from jiasize.spice import run_deck

PARAMS = ROOT / "data" / "bandgap.params.json"
OP_DECK = ROOT / "benches" / "op.sp"
CAP = "cap_bcs"
# The model's node names and the schematic's nets
NETS = {"v1": "xdut.v1", "c1": "xdut.c1", "s": "xdut.xamp.s", "d1": "xdut.xamp.d1", "g0": "xdut.g0",
        "x": "xdut.xstartup.x"}
TAIL = "@n.xdut.xamp.xmt.nsg13_lv_nmos"
NODE_TOL_V = 0.020
HEADROOM_REL = 0.25
PENDING = "todo:core:headroom-width"

pytestmark = pytest.mark.spice_run


@pytest.fixture(scope="module")
def compared(tmp_path_factory):
    label, mos_corner, res, hbt, temp_c = core.HEADROOM_CASES[0]
    vdd_v = core.HEADROOM_VDD_V
    print(f"headroom case {label}: {mos_corner} {res} {CAP} {hbt}, {temp_c} C, {vdd_v} V")

    # Take the model's point
    design, params = noise.design_from(PARAMS)
    sizes = report.sizes_from(load_params(PARAMS), PARAMS)
    point = core.case_point(Devices(), Mos(), design, sizes, mos_corner, res, hbt, temp_c, vdd_v)

    # Run the op bench there with the nodes and the tail's own saturation voltage printed
    libs = {"mos": mos_corner, "res": res, "cap": CAP, "hbt": hbt}
    deck = corner_deck.render(OP_DECK.read_text(), OP_DECK, ROOT / "cells", libs, temp_c, vdd_v,
                              corner_deck.spice_options())
    probes = "".join(f"let {name}_v = v({net})\n" for name, net in NETS.items())
    probes += f"let mt_vds_v = {TAIL}[vds]\nlet mt_vdss_v = {TAIL}[vdss]\n"
    names = tuple(f"{name}_v" for name in NETS) + ("mt_vds_v", "mt_vdss_v")
    assert deck.count("\n.endc\n") == 1
    deck = deck.replace("\n.endc\n", "\n" + probes + "print " + " ".join(names) + "\n.endc\n")
    sim = run_deck(deck, tmp_path_factory.mktemp("core_op") / "op", names)

    pairs = {name: (point["nodes"][name], sim[f"{name}_v"]) for name in NETS}
    for name, (model, spice) in pairs.items():
        print(f"node {name}: model {model * 1e3:.1f} mV, ngspice {spice * 1e3:.1f} mV, "
              f"difference {(model - spice) * 1e3:+.1f} mV")
    model_margin = core.headroom_v(point)["MT"]
    spice_margin = sim["mt_vds_v"] - sim["mt_vdss_v"]
    print(f"MT: VDS model {point['vds']['MT'] * 1e3:.1f} mV, ngspice {sim['mt_vds_v'] * 1e3:.1f} mV; "
          f"Vdsat model {point['points']['MT']['vdsat_v'] * 1e3:.1f} mV, ngspice vdss {sim['mt_vdss_v'] * 1e3:.1f} mV; "
          f"margin model {model_margin * 1e3:.1f} mV, ngspice {spice_margin * 1e3:.1f} mV")
    return {"pairs": pairs, "margin": (model_margin, spice_margin), "sim": sim}


def test_tail_reads_vds_of_node_s(compared):
    # The PSP model's vds of MT is v(s), so the device read is the tail
    assert compared["sim"]["mt_vds_v"] == pytest.approx(compared["sim"]["s_v"], abs=1e-6)


@pytest.mark.parametrize("name", [
    "v1", "c1",
    pytest.param("s", marks=pytest.mark.xfail(strict=True, reason=(
        "todo:core:headroom-width: the gm/ID tables are taken at W = 1 um and VSB = 0; the input pair (W = 20 um, VSB near "
        "0.29 V) reads a VGS 23 mV under the model's, so s sits about 32 mV above it"))),
    "d1", "g0", "x"])
def test_node_against_ngspice(compared, name):
    """Each node of the headroom model against ngspice's .op at HEADROOM_CASES[0], within 20 mV.

    v1 and c1 check the core's operating point, s the input pair's VGS, d1 and g0 the loads' and M0's
    VSG, x the start-up mirror's. 20 mV is about a fifth of the least headroom, so a VGS off by a
    factor of 2 or a node on the wrong rail fails. At that case v1, c1, d1, g0 and x agree within
    12 mV; s reads 32 mV above the model in ngspice, because the tables' W = 1 um overstates the wide
    pair's VGS by more than the body effect that the tables leave out adds to it."""
    model, spice = compared["pairs"][name]
    assert model == pytest.approx(spice, abs=NODE_TOL_V)


def test_tail_headroom_against_ngspice(compared):
    """MT's VDS less its saturation voltage: the model's 2 ID/gm (never under 4 VT) from the tables
    against v(s) less the PSP model's own vdss, within 25 % of ngspice's. At that case the model
    reads 12 % under ngspice, so its least headroom errs on the safe side there."""
    model, spice = compared["margin"]
    assert spice > 0
    assert model == pytest.approx(spice, rel=HEADROOM_REL)


def test_pending_row_names_the_miss():
    keys = [line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    assert PENDING in keys
