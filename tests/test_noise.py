"""Noise sum tests"""
import json
import math

import numpy as np
import pytest

from jiasize import noise
from jiasize.devices import DEVICES_PATH, Devices, Mos, TableError

KT_27C_J = 1.380649e-23 * 300.15


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute slack: its default 1e-12 would pass any V^2/Hz figure."""
    return pytest.approx(expected, rel=rel, abs=abs)
Q_C = 1.602176634e-19


# ---- sources by hand ----
def test_eq8_resistor_by_hand():
    # sqrt(4kT x 100 kOhm) at 27 C is 40.7 nV/rtHz
    density = math.sqrt(noise.eq8_resistor_v2_per_hz(100e3, 27)) * 1e9
    print(f"E_R(100k) = {density:.3f} nV/rtHz")
    assert density == approx(40.7, abs=0.05)
    assert noise.eq8_resistor_v2_per_hz(100e3, 105) / noise.eq8_resistor_v2_per_hz(100e3, 27) == approx(
        378.15 / 300.15)


def test_eq10_collector_shot_by_hand():
    # sqrt(2q x 1 uA) is 0.566 pA/rtHz
    assert math.sqrt(noise.eq10_collector1_a2_per_hz(1e-6)) * 1e12 == approx(0.566, abs=0.001)


def test_eq9_base_shot_and_flicker_by_hand():
    # Check the shot part alone, then K1 IB^a / f at IB = 1 nA
    assert noise.eq9_base1_a2_per_hz(1e-6, 1000, 0.0, 1.8, 1.0) == approx(2 * Q_C * 1e-9)
    flicker = noise.eq9_base1_a2_per_hz(1e-6, 1000, 2.4e-8, 1.8, 1.0) - 2 * Q_C * 1e-9
    assert flicker == approx(2.4e-8 * 10 ** (-9 * 1.8), rel=1e-9)
    assert flicker == approx(1.514e-24, rel=1e-3)
    # Ten units at IB/10 each carry 10^(1 - a) of one device's 1/f power
    ten = noise.flicker_a2_per_hz(1e-9, 2.4e-8, 1.8, 1.0, units=10)
    assert ten / flicker == approx(10 ** (1 - 1.8))
    # Check the 1/f slope between 1 and 10 Hz
    assert noise.flicker_a2_per_hz(1e-9, 2.4e-8, 1.8, 10.0) == approx(flicker / 10)


def test_eq11_diode_carries_the_base_current_too():
    # With beta = 1 the emitter current is twice IC, so the shot noise doubles
    assert noise.eq11_diode2_a2_per_hz(1e-6, 1.0, 0.0, 1.8, 1.0) == approx(4 * Q_C * 1e-6)
    assert noise.eq11_diode2_a2_per_hz(1e-6, 500.0, 0.0, 1.8, 1.0) == approx(2 * Q_C * 1e-6 * 501 / 500)


@pytest.mark.parametrize("bad", [0, -1.0, float("nan"), float("inf"), True, "1u"])
def test_sources_refuse_a_bad_value(bad):
    with pytest.raises(noise.NoiseError, match="must be a positive number"):
        noise.eq8_resistor_v2_per_hz(bad, 27)


# ---- G factors by hand ----
def test_g_factors_by_hand():
    assert noise.eq14_g1(150e-6, 51.6e3) == approx(7.74)
    assert noise.eq15_g2(34.4e3, 179.5e3, 4.56e6) == approx(1 + 34.4 / 179.5 + 34.4 / 4560)
    assert noise.eq16_g3(150e-6, 1 / 151e-6) == approx(150 / 151)
    assert noise.eq13_g0(7.9, 1.2, 1.0) == approx(-7.7)
    # G1 by (18) at 27 C: 206 mV over 25.865 mV
    assert noise.eq18_g1(0.206, 27) == approx(0.206 / 0.025865, rel=2e-5)


def test_eq12_terms_by_hand_with_unequal_g_factors():
    # Give G1, G2 and G3 unequal values, so a swapped factor changes a term
    g1, g2, g3 = 2.0, 3.0, 5.0
    g0 = noise.eq13_g0(g1, g2, g3)
    r1, r2, r3 = 100e3, 20e3, 50e3
    inb1, inc1, id2, en, in_ = 1e-27, 2e-27, 3e-27, 1e-16, 4e-28
    terms = noise.eq12_terms_v2_per_hz(g0, g1, g2, g3, r1, r2, r3, 27, inb1, inc1, id2, en, in_)
    er = {r: 4 * KT_27C_J * r for r in (r1, r2, r3)}
    want = {"R1": 4 * 0.04 * er[r1] / 16, "R2": 4 * er[r2] / 16, "Q1 base (R2 Inb1)": 4 * r2 ** 2 * inb1 / 16,
            "amplifier En": 9 * en / 16, "Q1 collector (R3 Inc1)": 9 * r3 ** 2 * inc1 / 16,
            "Q2 diode (R3 Id2)": 25 * r3 ** 2 * id2 / 16, "amplifier In (R3 In)": 64 * r3 ** 2 * in_ / 16,
            "R3": 64 * er[r3] / 16}
    print({k: f"{v:.4g}" for k, v in terms.items()})
    assert set(terms) == set(want)
    for k in want:
        assert terms[k] == approx(want[k], rel=1e-9), k


def test_eq12_refuses_a_zero_g0():
    with pytest.raises(noise.NoiseError, match="G0 is zero"):
        noise.eq12_terms_v2_per_hz(0.0, 1, 2, 1, 1e3, 1e3, 1e3, 27, 0, 0, 0, 0, 0)


def test_eq20_by_hand():
    r3 = 50e3
    got = noise.eq20_v2_per_hz(r3, 27, 2e-27, 1e-16, 4e-28)
    assert got == approx(1e-16 + r3 ** 2 * 2e-27 + r3 ** 2 * 4e-28 + 4 * KT_27C_J * r3)


# ---- condition (19) ----
@pytest.mark.parametrize("g2,holds", [(9.99, False), (10.0, True), (10.01, True)])
def test_condition19_at_the_factor_of_ten(g2, holds):
    # G1 + G3 = 1, so (19) holds from G2 = 10
    assert noise.condition19_holds(0.4, g2, 0.6) is holds


# ---- the port's transfers against a nodal solution ----
def _point(**over):
    values = dict(temp_c=27, vref_v=0.206, ic1_a=4e-6, ib1_a=6.2e-9, ic2_a=3.9e-6, ib2_a=8.1e-9, gm1_s=150e-6,
                  beta1_ac=685.0, gm2_s=147e-6, beta2_ac=569.0, beta1=643.0, beta2=491.0, r1_ohm=179.5e3,
                  r2_ohm=34.4e3, r3_ohm=51.6e3, r4_ohm=24.6e3, m1=10, n=23)
    values.update(over)
    return noise.Point(**values)


def _nodal_vref(p, source):
    """VREF of the port's small-signal circuit with an ideal amplifier, for one unit source."""
    names = ["v1", "b1", "c1", "c2", "b2", "vref", "i0"]
    ix = {n: k for k, n in enumerate(names)}
    g = np.zeros((7, 7))
    rhs = np.zeros(7)

    def conductance(a, b, value):
        for x, y, s in ((a, a, 1), (a, b, -1), (b, a, -1), (b, b, 1)):
            if x is not None and y is not None:
                g[ix[x], ix[y]] += s * value

    def vccs(out_from, out_to, ctl_plus, ctl_minus, value):
        # A current value x v(ctl) flows from out_from through the device to out_to
        for node, sign in ((out_from, 1), (out_to, -1)):
            if node is None:
                continue
            for ctl, s in ((ctl_plus, 1), (ctl_minus, -1)):
                if ctl is not None:
                    g[ix[node], ix[ctl]] += sign * s * value

    def current(a, b, value):
        # A source current flows from a to b outside the nodes
        if a is not None:
            rhs[ix[a]] -= value
        if b is not None:
            rhs[ix[b]] += value

    conductance("v1", "b1", 1 / p.r2_ohm)
    conductance("b1", None, 1 / p.r1_ohm)
    conductance("b1", None, 1 / p.rpi1_ohm)
    conductance("v1", "c1", 1 / p.r3_ohm)
    conductance("v1", "c2", 1 / p.r3_ohm)
    conductance("v1", "b2", 1 / p.r4_ohm)
    conductance("b2", "vref", 1 / p.rpi2_ohm)
    conductance("vref", None, 1 / p.r3_ohm)
    vccs("c1", None, "b1", None, p.gm1_s)
    vccs("c2", "vref", "b2", "vref", p.gm2_s)
    # M0's current i0 enters V1; the amplifier holds v(c1) - v(c2) at the source en
    g[ix["v1"], ix["i0"]] -= 1
    g[ix["i0"], ix["c1"]] = 1
    g[ix["i0"], ix["c2"]] = -1
    kind, value = source
    if kind == "en":
        rhs[ix["i0"]] = value
    else:
        current(*kind, value)
    x = np.linalg.solve(g, rhs)
    return x[ix["vref"]]


@pytest.mark.parametrize("over", [{}, {"gm2_s": 120e-6, "beta2_ac": 60.0, "r4_ohm": 80e3}])
def test_port_transfers_match_a_nodal_solution(over):
    p = _point(**over)
    t = noise.port_transfers(p)
    cases = {
        "b1_v_per_a": ("b1", None),
        "input_v_per_a": ("c1", None),
        "q2_base_v_per_a": ("b2", "vref"),
        "q2_collector_v_per_a": ("c2", "vref"),
    }
    for name, nodes in cases.items():
        got = _nodal_vref(p, (nodes, 1.0))
        print(f"{name}: formula {t[name]:.6g}, nodal {got:.6g}")
        assert abs(got) == approx(abs(t[name]), rel=1e-9), name
    assert abs(_nodal_vref(p, ("en", 1.0))) == approx(abs(t["input_v_per_v"]), rel=1e-9)
    # Give R3c's, R4's and R3b's Norton currents, as voltages through their own resistance
    assert abs(_nodal_vref(p, (("v1", "c2"), 1 / p.r3_ohm))) == approx(abs(t["input_v_per_v"]), rel=1e-9)
    assert abs(_nodal_vref(p, (("v1", "b2"), 1 / p.r4_ohm))) == approx(abs(t["r4_v_per_v"]), rel=1e-9)
    assert abs(_nodal_vref(p, (("vref", None), 1 / p.r3_ohm))) == approx(abs(t["r3b_v_per_v"]), rel=1e-9)


def test_port_g_factors_reduce_to_the_papers_at_infinite_beta():
    p = _point(beta1_ac=1e12, beta2_ac=1e12)
    port, paper = noise.port_g_factors(p), noise.paper_g_factors(p)
    assert port["g1"] == approx(paper["g1_eq14"], rel=1e-9)
    assert port["g3"] == approx(paper["g3"], rel=1e-9)
    assert port["g2"] == approx(1 + p.r2_ohm / p.r1_ohm, rel=1e-6)


def test_port_terms_use_each_source_once():
    p = _point()
    terms = noise.port_terms_v2_per_hz(p, 2.4e-8, 1.8, 1000.0, 1e-15)
    t = noise.port_transfers(p)
    assert terms["r2"] == approx(t["b1_v_per_a"] ** 2 * 4 * KT_27C_J / p.r2_ohm)
    assert terms["r4"] == approx(t["r4_v_per_v"] ** 2 * 4 * KT_27C_J * p.r4_ohm)
    assert terms["q1_collector_shot"] == approx(t["input_v_per_a"] ** 2 * 2 * Q_C * p.ic1_a)
    assert terms["amp"] == approx(t["input_v_per_v"] ** 2 * 1e-15)
    assert terms["q2_flicker"] == approx(t["q2_base_v_per_a"] ** 2 * 230 * 2.4e-8 * (p.ib2_a / 230) ** 1.8 / 1e3)
    groups = noise.grouped(terms)
    assert sum(groups.values()) == approx(sum(terms.values()))


# ---- the band integral ----
def test_band_integral_against_the_closed_form():
    white, flicker = 1e-16, 3e-15
    got = noise.band_v2(lambda f: white + flicker / f)
    want = white * 9.9 + flicker * math.log(100)
    assert got == approx(want, rel=1e-4)


# ---- comparison with the bench ----
def _groups(scale=None):
    base = {"r1_r2": 50.0, "r4": 30.0, "r3": 3.0, "q1_shot": 8.0, "q1_flicker": 1.0, "q2_shot": 6.0,
            "q2_flicker": 0.5, "amp": 1.5}
    if scale:
        base = {k: v * scale.get(k, 1.0) for k, v in base.items()}
    return base


def _simulated(groups):
    return {**groups, "total": sum(groups.values())}


@pytest.mark.parametrize("factor,ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_a_large_group_must_match_within_ten_percent(factor, ok):
    rows = noise.compare_groups(_groups({"r4": factor}), _simulated(_groups()))
    r4 = next(r for r in rows if r[0] == "r4")
    print(r4)
    assert r4[5] is ok


def test_a_group_at_the_tolerance_matches():
    # Scale r4 by 1.25 so that its difference is 0.25 exactly in floating point
    rows = noise.compare_groups(_groups({"r4": 1.25}), _simulated(_groups()), tol=0.25)
    r4 = next(r for r in rows if r[0] == "r4")
    print(r4)
    assert r4[4] == 0.25 and r4[5] is True


def test_a_small_group_is_not_judged_but_the_total_is():
    # q2_flicker holds 0.5 % of the power: a factor of 3 leaves it unjudged
    rows = noise.compare_groups(_groups({"q2_flicker": 3.0}), _simulated(_groups()))
    assert next(r for r in rows if r[0] == "q2_flicker")[5] is None
    assert rows[0][0] == "total" and rows[0][5] is True
    # Check a small group that the prediction makes large is judged
    rows = noise.compare_groups(_groups({"q2_flicker": 30.0}), _simulated(_groups()))
    assert next(r for r in rows if r[0] == "q2_flicker")[5] is False
    assert rows[0][5] is False


def test_a_missing_group_fails():
    sim = _simulated(_groups())
    del sim["amp"]
    with pytest.raises(noise.NoiseError, match="groups missing from the comparison: amp"):
        noise.compare_groups(_groups(), sim)


def test_a_bench_without_power_fails():
    sim = _simulated(_groups())
    sim["total"] = 0.0
    with pytest.raises(noise.NoiseError, match="not positive"):
        noise.compare_groups(_groups(), sim)


def test_a_bench_without_its_10_hz_point_fails_naming_it(tmp_path):
    # Stand in for the bench with one that gives 1 kHz alone
    def bench(params_path, cells, amp_nv, folder):
        print(f"stand-in bench at {amp_nv:.2f} nV/rtHz: 1 kHz only")
        return {"noise": {1000.0: {}}, "op": {}}

    with pytest.raises(noise.NoiseError, match="no noise at 10 Hz"):
        noise.study(DEVICES_PATH, DEVICES_PATH.parent / "bandgap.params.json", tmp_path, tmp_path, bench=bench)


def test_simulated_groups_need_every_bench_group():
    groups = {k: 0.0 for k in ("r1", "r2", "r4", "r3a", "r3b", "r3c", "q1_ic", "q1_ib", "q1_flicker", "q2_ic",
                               "q2_ib", "amp")}
    with pytest.raises(noise.NoiseError, match="no group q2_flicker"):
        noise.simulated_groups({"total_v2_per_hz": 1.0, "groups_v2_per_hz": groups})
    groups["q2_flicker"] = 0.0
    with pytest.raises(noise.NoiseError, match="no group total"):
        noise.simulated_groups({"groups_v2_per_hz": groups})


# ---- inputs ----
def test_a_missing_params_file_fails_naming_it(tmp_path):
    path = tmp_path / "none.json"
    with pytest.raises(noise.NoiseError, match=str(path)):
        noise.design_from(path)


def test_a_garbled_params_file_fails_naming_it(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{ not json")
    with pytest.raises(noise.NoiseError, match=f"{path}: not valid JSON"):
        noise.design_from(path)


def test_a_params_file_without_resistors_fails_naming_it(tmp_path):
    params = json.loads((DEVICES_PATH.parent / "bandgap.params.json").read_text())
    del params["r4_ohm"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(params))
    with pytest.raises(noise.NoiseError, match=f"{path}: 'r4_ohm' must be a positive number"):
        noise.design_from(path)


def test_an_empty_gmid_table_fails_naming_it(tmp_path):
    path = tmp_path / "mos_gmid.csv"
    path.write_text("")
    with pytest.raises(TableError, match=str(path)):
        Mos(tmp_path)


def test_a_garbled_gmid_table_fails_naming_it(tmp_path):
    text = (DEVICES_PATH / "mos_gmid.csv").read_text().splitlines()
    fields = text[5].split(",")
    fields[6] = "x"
    text[5] = ",".join(fields)
    (tmp_path / "mos_gmid.csv").write_text("\n".join(text) + "\n")
    with pytest.raises(TableError, match=str(tmp_path / "mos_gmid.csv")):
        Mos(tmp_path).gm_over_id("sg13_lv_nmos", "mos_tt", 27, 1.0, 0.1)


def test_gm_over_id_by_hand_and_outside_the_table():
    mos = Mos()
    rows = [line.split(",") for line in (DEVICES_PATH / "mos_gmid.csv").read_text().splitlines()[2:]]
    curve = sorted((float(r[5]), float(r[6])) for r in rows
                   if r[0] == "sg13_lv_nmos" and r[1] == "mos_tt" and r[2] == "27" and float(r[3]) == 1.0)
    d, g = curve[len(curve) // 2]
    assert mos.gm_over_id("sg13_lv_nmos", "mos_tt", 27, 1.0, d) == approx(g, rel=1e-9)
    with pytest.raises(TableError, match="current density .* is outside the table"):
        mos.gm_over_id("sg13_lv_nmos", "mos_tt", 27, 1.0, curve[-1][0] * 1.01)
    with pytest.raises(TableError, match="no curve for sg13_lv_nmos mos_tt 27 C L = 0.7 um"):
        mos.gm_over_id("sg13_lv_nmos", "mos_tt", 27, 0.7, d)


def test_amplifier_allowance_by_hand():
    en_v2, gm_over_id = noise.amp_allowance_v2_per_hz(Mos())
    gm = gm_over_id * 1e-6
    assert en_v2 == approx(2 * 2 * Q_C * 1e-6 / gm ** 2)
    # Weak inversion: gm/ID between 20 and 1/VT
    assert 20 < gm_over_id < 1 / 0.02586
    print(f"En = {math.sqrt(en_v2) * 1e9:.2f} nV/rtHz at gm/ID = {gm_over_id:.2f}")


def test_a_study_point_outside_the_tables_raises():
    dev = Devices()
    # N = 48 with m1 = 10 at 0.4 uA puts Q2's unit at 0.83 nA, under the tables' 1 nA
    with pytest.raises(TableError, match="collector current = .* is outside the table"):
        noise.design_at(dev, 48, 10, 0.4e-6)
    # Q1's unit at 12 uA is over the tables' 10 uA
    with pytest.raises(TableError, match="collector current = .* is outside the table"):
        noise.design_at(dev, 8, 1, 12e-6)


def test_the_sized_point_holds_the_sizings_own_figures():
    dev = Devices()
    design, params = noise.design_from(DEVICES_PATH.parent / "bandgap.params.json")
    p = noise.point(dev, design)
    print(p)
    assert p.vref_v * 1e3 == approx(params["vref_typ_mv"], abs=0.01)
    # gm of Q1 near IC / VT, r_pi above beta / gm at the rising beta of these currents
    assert p.gm1_s == approx(p.ic1_a / 0.025865, rel=0.05)
    assert p.beta1_ac > p.beta1


def test_add_amp_noise_adds_the_share_and_total_to_the_cores_keys():
    from jiasize import core
    dev, mos = Devices(), Mos()
    design, params = noise.design_from(DEVICES_PATH.parent / "bandgap.params.json")
    sizes = core.Sizes(**{k: params[k] for k in core.Sizes.__dataclass_fields__})
    res = noise.add_amp_noise({"chosen": {"held": design}, "core": {"sizes": sizes}}, dev, mos)
    print(res["core"]["amp_share"], res["core"]["noise_nv"])
    share, total_nv = noise.check_amp_noise(noise.sized_point(dev, mos, design, sizes)["port"])
    assert res["core"]["amp_share"] == share and res["core"]["noise_nv"] == total_nv
    assert 0 < share < noise.AMP_SHARE_MAX


def test_need_19_is_where_the_condition_just_holds():
    p = _point()
    need_v = noise.need_19_v(p)
    print(f"(19) needs IB1 R2 = {need_v * 1e3:.0f} mV")
    # Scale R1 and R2 together so that IB1 R2 meets the need with R2/R1 held
    k = need_v / (p.ib1_a * p.r2_ohm)
    g = noise.paper_g_factors(_point(r1_ohm=p.r1_ohm * k, r2_ohm=p.r2_ohm * k))
    assert g["g2"] == approx(noise.HOLDS_FACTOR * (g["g1_eq18"] + g["g3"]), rel=1e-9)
    assert need_v > 1.0


def test_study_csv_says_it_is_generated():
    row = {k: 1.0 for k in noise.STUDY_COLUMNS}
    row.update(n=8, m1=10, holds19=False)
    text = noise.study_csv([row], [row])
    lines = text.splitlines()
    assert lines[0].startswith("# noise_study: generated by")
    assert lines[1].split(",")[0] == "sweep" and len(lines) == 4
    assert lines[2].split(",")[0] == "ic_n" and lines[3].split(",")[0] == "divider"


class _FakeRppd:
    def r_ohm(self, corner, temp_c):
        return 2500.0


class _FakeRppdNoise:
    def excess_a2_per_hz(self, corner, i_a, temp_c, f_hz):
        return 1e-12 * i_a ** 1.9 / f_hz


class _FakeDevices:
    rppd = _FakeRppd()
    rppd_noise = _FakeRppdNoise()


def test_resistor_excess_is_the_bars_density_over_the_bar_count():
    currents = {"r1": 3.6e-6, "r2": 3.61e-6, "r3a": 4e-6, "r3b": 4.01e-6, "r3c": 3.99e-6, "r4": 8e-9}
    p = _point(resistor_currents_a=currents)
    excess = noise.resistor_excess_a2_per_hz(_FakeDevices(), p, 10.0)
    assert excess["r1"] == approx(1e-12 * 3.6e-6 ** 1.9 / 10 / (p.r1_ohm / 2500))
    assert excess["r4"] == approx(1e-12 * 8e-9 ** 1.9 / 10 / (p.r4_ohm / 2500))
    # Check each resistor's 1/f term with its own transfer, and that the groups take them
    terms = noise.port_terms_v2_per_hz(p, 2.4e-8, 1.8, 10.0, 1e-15, excess=excess)
    t = noise.port_transfers(p)
    assert terms["r2_flicker"] == approx(t["b1_v_per_a"] ** 2 * excess["r2"])
    assert terms["r3c_flicker"] == approx(t["input_v_per_a"] ** 2 * excess["r3c"])
    assert terms["r3b_flicker"] == approx((t["r3b_v_per_v"] * p.r3_ohm) ** 2 * excess["r3b"])
    assert terms["r4_flicker"] == approx((t["r4_v_per_v"] * p.r4_ohm) ** 2 * excess["r4"])
    plain = noise.grouped(noise.port_terms_v2_per_hz(p, 2.4e-8, 1.8, 10.0, 1e-15))
    groups = noise.grouped(terms)
    assert groups["r1_r2"] - plain["r1_r2"] == approx(terms["r1_flicker"] + terms["r2_flicker"])
    assert sum(groups.values()) == approx(sum(terms.values()))


def test_resistor_currents_by_hand():
    op = {"vbe1_v": 0.64, "r1_ohm": 160e3, "ib1_a": 6e-9, "ib2_a": 8e-9, "ibc2_a": 0.2e-9, "ic1_a": 4e-6,
          "ic2_a": 3.9e-6}
    got = noise.resistor_currents_a(op)
    assert got == approx({"r1": 4e-6, "r2": 4.006e-6, "r3a": 4e-6, "r3c": 3.9e-6, "r3b": 3.9082e-6,
                                 "r4": 8.2e-9})


def test_failures_name_each_missed_group():
    rows = noise.compare_groups(_groups({"r4": 1.2}), _simulated(_groups()))
    lines = noise.failures({"comparison": {10.0: rows, 1000.0: noise.compare_groups(_groups(), _simulated(_groups()))}})
    print(lines)
    assert len(lines) == 1 and lines[0].startswith("r4 at 10 Hz:") and "+20.0 %" in lines[0]


# ---- the sized amplifier ----
@pytest.mark.parametrize("amp,ok", [(0.2499, True), (0.2501, False)])
def test_amplifier_share_just_inside_and_past(amp, ok):
    port = {"amp": amp * 1e-15, "r2": (1 - amp) * 1e-15}
    if ok:
        share, _ = noise.check_amp_noise(port)
        assert share == approx(amp)
    else:
        with pytest.raises(noise.NoiseError, match="not under 25 %"):
            noise.check_amp_noise(port)


def test_amplifier_share_at_25_percent_is_not_under_it():
    # Keep the share at 0.25 exactly with powers of two
    port = {"amp": 2.0 ** -60, "r2": 3 * 2.0 ** -60}
    assert port["amp"] / sum(port.values()) == 0.25
    with pytest.raises(noise.NoiseError, match="carries 25.0 % .* not under 25 %"):
        noise.check_amp_noise(port)


@pytest.mark.parametrize("total_nv,ok", [(59.9, True), (60.1, False)])
def test_total_just_inside_and_past(total_nv, ok):
    total = (total_nv * 1e-9) ** 2
    port = {"amp": 0.1 * total, "r2": 0.9 * total}
    if ok:
        assert noise.check_amp_noise(port)[1] == approx(total_nv)
    else:
        with pytest.raises(noise.NoiseError, match="not under 60"):
            noise.check_amp_noise(port)


class _FakeMos:
    def gm_over_id(self, device, corner, temp_c, l_um, density):
        return 28.0 if device == "sg13_lv_nmos" else 14.0


class _FakeMosFlicker:
    def svg_v2_per_hz(self, device, corner, temp_c, l_um, w_um, id_a, f_hz):
        return (1e-10 if device == "sg13_lv_nmos" else 4e-10) / (w_um * l_um) / f_hz

    def sid_white_a2_per_hz(self, device, corner, temp_c, l_um, w_um, id_a):
        return 2 * 1.602176634e-19 * id_a


def test_amplifier_noise_refers_the_loads_through_their_gm():
    class Dev:
        mos_flicker = _FakeMosFlicker()
    from jiasize.core import Sizes
    sizes = Sizes(m0_w_um=130.0, m0_l_um=5.0, m0_ng=10, amp_in_w_um=20.0, amp_in_l_um=4.0, amp_load_w_um=10.0,
                  amp_load_l_um=5.0, amp_tail_w_um=4.0, amp_tail_l_um=4.0, amp_bias_units=82, cc_units=33,
                  rz_w_um=1.0, rz_l_um=15.2, su_q_units=12, su_mirror_w_um=2.0, su_mirror_l_um=4.0,
                  su_pull_w_um=0.15, su_pull_l_um=10.0, su_pull_units=24, su_inj_w_um=0.5, su_inj_l_um=1.0,
                  su_sense_units=40)
    total, parts = noise.amp_noise_v2_per_hz(Dev(), _FakeMos(), sizes, 2e-6, 27, 1000.0)
    gm_in, gm_load = 28.0 * 1e-6, 14.0 * 1e-6
    # Check each part by hand: gm of 28 and 14 /V at 1 uA a side
    assert parts["input pair 1/f"] == approx(2 * 1e-10 / 80 / 1000)
    assert parts["loads 1/f"] == approx(2 * 0.25 * 4e-10 / 50 / 1000)
    assert parts["input pair white"] == approx(2 * 2 * 1.602176634e-19 * 1e-6 / gm_in ** 2)
    assert parts["loads white"] == approx(2 * 2 * 1.602176634e-19 * 1e-6 / gm_in ** 2)
    assert total == approx(sum(parts.values()))
    assert gm_load / gm_in == approx(0.5)
