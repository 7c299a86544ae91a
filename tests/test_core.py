"""Transistor core sizing tests"""

import pytest

from jiasize import core, model, noise
from jiasize.devices import DEVICES_PATH, Devices, Mos, TableError

PARAMS = DEVICES_PATH.parent / "bandgap.params.json"


def approx(expected, rel=1e-6, abs=0.0):
    return pytest.approx(expected, rel=rel, abs=abs)


def test_vdsat_is_two_over_gm_id_and_never_under_four_vt():
    assert core.vdsat_v(10.0, 27) == approx(0.2)
    # gm/ID of 30 gives 67 mV, under 4 VT (103 mV at 27 C)
    assert core.vdsat_v(30.0, 27) == approx(4 * 0.0258652, rel=1e-4)
    assert core.vdsat_v(30.0, 105) > core.vdsat_v(30.0, 27)


@pytest.mark.parametrize("margin,ok", [(0.0499, False), (0.0501, True)])
def test_headroom_limit_just_inside_and_past(margin, ok):
    if ok:
        core.check_headroom("MT", margin)
    else:
        with pytest.raises(core.CoreError, match="MT: headroom 49.9 mV is under 50 mV"):
            core.check_headroom("MT", margin)


def test_headroom_at_the_limit_is_met():
    core.check_headroom("MT", core.HEADROOM_MIN_V)


@pytest.mark.parametrize("ic2_a,ok", [(0.679e-6, False), (0.681e-6, True)])
def test_release_just_inside_and_past(ic2_a, ok):
    # 10 x 4 x 0.875 mV = 35 mV, met by 0.68 uA in 51.47 kohm
    if ok:
        assert core.check_release(ic2_a, 51.47e3, 0.875e-3) == approx(ic2_a * 51.47e3)
    else:
        with pytest.raises(core.CoreError, match="under 35.0 mV"):
            core.check_release(ic2_a, 51.47e3, 0.875e-3)


def test_release_at_ten_times_four_sigma_is_met():
    # Powers of two, so that IC2 R3 and 10 x 4 x the offset are the same float: 39.0625 mV
    assert core.check_release(2 ** -20, 40960.0, 2 ** -10) == 0.0390625


def test_release_current_by_hand():
    design, _ = noise.design_from(PARAMS)
    sizes = _sizes()
    # 230 units over 10 copies: the copies carry 60 nA at IC2 = 1.38 uA
    assert core.release_ic2_a(design, sizes, 60e-9) == approx(60e-9 * 230 / sizes.su_q_units)


def _sizes(**over):
    values = dict(m0_w_um=40.0, m0_l_um=2.0, m0_ng=4, amp_in_w_um=20.0, amp_in_l_um=2.0, amp_load_w_um=6.0,
                  amp_load_l_um=2.0, amp_tail_w_um=4.0, amp_tail_l_um=2.0, amp_bias_units=70, cc_units=33,
                  rz_w_um=1.0, rz_l_um=15.0, su_q_units=10, su_mirror_w_um=1.0, su_mirror_l_um=2.0,
                  su_pull_w_um=0.15, su_pull_l_um=40.0, su_pull_units=1, su_inj_w_um=1.0, su_inj_l_um=4.0, su_sense_units=4)
    values.update(over)
    return core.Sizes(**values)


def test_bias_current_solves_its_own_loop():
    mos = Mos()
    sizes = _sizes()
    rb = 70 * 2459.33
    ib = core.bias_current_a(mos, "mos_tt", 27, 0.764, rb, sizes)
    vgs = mos.vgs_v("sg13_lv_nmos", "mos_tt", 27, 2.0, ib * 1e6 / 4.0)
    print(f"I_bias = {ib * 1e6:.4f} uA, VGS = {vgs:.4f} V")
    assert ib == approx((0.764 - vgs) / rb, rel=1e-6)


def test_case_point_nodes_by_hand():
    dev, mos = Devices(), Mos()
    design, _ = noise.design_from(PARAMS)
    sizes = _sizes()
    point = core.case_point(dev, mos, design, sizes, "mos_tt", "res_typ", "hbt_typ", 27, 1.2)
    nodes, pts, op = point["nodes"], point["points"], point["op"]
    assert nodes["c1"] == approx(op["v1_v"] - op["ic1_a"] * op["r3_ohm"])
    assert nodes["s"] == approx(nodes["c1"] - pts["MN1"]["vgs_v"])
    assert point["vds"]["MT"] == approx(nodes["s"])
    assert point["vds"]["M0"] == approx(1.2 - op["v1_v"])
    assert point["i_m0_a"] == approx(op["core_a"] + point["i_bias_a"])
    margins = core.headroom_v(point)
    assert set(margins) == {"M0", "MN1", "MN2", "MP1", "MP2", "MT", "MB", "MS1"}


def test_a_length_outside_the_table_raises():
    dev, mos = Devices(), Mos()
    design, _ = noise.design_from(PARAMS)
    with pytest.raises(TableError, match="no curve for sg13_lv_pmos mos_tt 27 C L = 3 um"):
        core.case_point(dev, mos, design, _sizes(m0_l_um=3.0), "mos_tt", "res_typ", "hbt_typ", 27, 1.2)


@pytest.mark.parametrize("copies,ok", [(1.199e-7, False), (1.201e-7, True)])
def test_running_copies_just_inside_and_past(copies, ok):
    # The copies must carry 1.2 times the largest pull-down, 100 nA here
    if ok:
        assert core.check_running(copies, 1e-7) == approx(copies / 1e-7)
    else:
        with pytest.raises(core.CoreError, match="the injector may stay on"):
            core.check_running(copies, 1e-7)


def test_running_copies_at_the_margin_is_met():
    assert core.check_running(core.RUNNING_MARGIN * 1e-7, 1e-7) == approx(core.RUNNING_MARGIN)


def test_pull_deck_stacks_every_unit():
    deck = core.pull_deck(_sizes(su_pull_units=3, su_pull_l_um=10.0), "mos_ss", 105, 1.14)
    assert deck.splitlines()[0].startswith("Start-up pull-down stack: 3 x sg13_lv_nmos")
    assert "XMS3_0 y vdd pd_1 0 sg13_lv_nmos" in deck and "XMS3_2 pd_2 vdd 0 0 sg13_lv_nmos" in deck
    assert "print i_pull_na" in deck


def test_density_at_inverts_gm_over_id():
    mos = Mos()
    density = mos.density_at("sg13_lv_pmos", "mos_tt", 27, 5.0, 15.0)
    assert mos.gm_over_id("sg13_lv_pmos", "mos_tt", 27, 5.0, density) == approx(15.0, rel=1e-6)
    with pytest.raises(TableError, match="gm/ID = 60 /V is outside the curve"):
        mos.density_at("sg13_lv_pmos", "mos_tt", 27, 5.0, 60.0)


def test_a_bias_resistor_too_large_for_the_tables_fails():
    mos = Mos()
    with pytest.raises(core.CoreError, match="under the tables' least current"):
        core.bias_current_a(mos, "mos_ff", 105, 0.6, 1e9, _sizes(amp_tail_l_um=4.0))


def test_add_core_writes_every_key_and_names_the_least_headroom(tmp_path):
    dev, mos = Devices(), Mos()
    design, params = noise.design_from(PARAMS)
    limits = model.read_limits(DEVICES_PATH.parent.parent / "signoff" / "bandgap.limits.toml",
                               DEVICES_PATH.parent.parent / "signoff" / "ldo.limits.toml")
    res = {"chosen": {"held": design}, "params": {}}
    pulls = {(c, t, v): 8e-8 for c in core.PULL_CORNERS for t in core.PULL_TEMPS_C for v in core.PULL_VDD_V}
    core.add_core(res, dev, mos, tmp_path, 1, {"nmos": 3.9e-3, "pmos": 2.2e-3}, limits, pull=lambda *a: pulls)
    assert set(res["params"]) == set(core.Sizes.__dataclass_fields__)
    name, margin = res["core"]["headroom_least"]
    print(name, margin)
    assert margin == min(row[4] for row in res["core"]["headroom"])
    # Check the committed params carry the same sizes
    for key, value in res["params"].items():
        assert params[key] == value, key


# ---- add_core on pull-downs that differ by corner ----

@pytest.fixture(scope="module")
def sized_design():
    design, params = noise.design_from(PARAMS)
    limits = model.read_limits(DEVICES_PATH.parent.parent / "signoff" / "bandgap.limits.toml",
                               DEVICES_PATH.parent.parent / "signoff" / "ldo.limits.toml")
    return design, params, limits


def _pulls(reverse=False):
    """8e-8 A everywhere but 5e-8 at mos_ff, -20 C, 1.14 V and 1.2e-7 at mos_ss, 105 C, 1.32 V."""
    keys = [(c, t, v) for c in core.PULL_CORNERS for t in core.PULL_TEMPS_C for v in core.PULL_VDD_V]
    values = {key: 8e-8 for key in (reversed(keys) if reverse else keys)}
    values[("mos_ff", -20, 1.14)] = 5e-8
    values[("mos_ss", 105, 1.32)] = 1.2e-7
    return values


def _add_core(tmp_path, sized_design, pulls):
    design, _, limits = sized_design
    res = {"chosen": {"held": design}, "params": {}}
    return core.add_core(res, Devices(), Mos(), tmp_path, 1, {"nmos": 3.9e-3, "pmos": 2.2e-3}, limits,
                         pull=lambda *a: pulls)


@pytest.mark.parametrize("reverse", [False, True])
def test_add_core_releases_at_the_least_pull_down_and_runs_against_the_greatest(tmp_path, sized_design, reverse):
    design, _, _ = sized_design
    res = _add_core(tmp_path, sized_design, _pulls(reverse))["core"]
    print(res["pulls"], res["release_a"], res["running"])
    assert res["pulls"] == (5e-8, 1.2e-7)
    assert res["release_a"] == approx(core.release_ic2_a(design, res["sizes"], 5e-8))
    assert res["running"] == approx(res["copies_a"] / 1.2e-7)


def test_add_core_takes_the_greatest_supply_current(tmp_path, sized_design):
    res = _add_core(tmp_path, sized_design, _pulls())["core"]
    currents = res["currents"]
    print(res["current_worst"], min(currents.values()))
    assert len(set(currents.values())) > 1
    assert res["current_worst"] == max(currents.items(), key=lambda item: item[1])


def test_add_core_without_a_pull_down_entry_names_it(tmp_path, sized_design):
    pulls = _pulls()
    del pulls[("mos_ss", 105, 1.32)]
    with pytest.raises(core.CoreError, match="the pull-down was not run at mos_ss, 105 C and 1.32 V"):
        _add_core(tmp_path, sized_design, pulls)
