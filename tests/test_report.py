"""Prediction comparison tests"""
import shutil

import pytest

from conftest import ROOT
from jiasize import report

CASES = ROOT / "tests" / "cases" / "report"


def _pred(**over):
    values = {"vref_mv": 205.9, "iq_ua": 18.0, "dvbe1_dt_mv_per_k": -1.9, "ctat_mv_per_k": 0.19178 * -1.9,
              "ptat_mv_per_k": 0.365, "total_mv_per_k": 0.0006, "tc_ppm": 14.4, "ratio": 0.19178}
    values.update(over)
    return values


def _sim(**over):
    values = {"vref_mv": 205.9, "iq_ua": 18.0, "dvbe1_dt_mv_per_k": -1.9, "ptat_mv_per_k": 0.365,
              "total_mv_per_k": 0.0006, "tc_ppm": 14.4}
    values.update(over)
    return values


def _verdict(rows, name):
    return next(r for r in rows if r[0].startswith(name))[5]


@pytest.mark.parametrize("factor,ok", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_vref_and_current_within_a_quarter(factor, ok):
    rows = report.compare(_pred(vref_mv=205.9 * factor, iq_ua=18.0 * factor), _sim())
    assert _verdict(rows, "VREF") is ok
    assert _verdict(rows, "supply current") is ok


@pytest.mark.parametrize("factor,ok", [(1.249, True), (1.251, False)])
def test_each_slope_term_within_a_quarter(factor, ok):
    rows = report.compare(_pred(ctat_mv_per_k=0.19178 * -1.9 * factor, ptat_mv_per_k=0.365 * factor), _sim())
    assert _verdict(rows, "CTAT") is ok
    assert _verdict(rows, "PTAT") is ok


@pytest.mark.parametrize("total,ok", [(0.365 * 0.249, True), (0.365 * 0.251, False), (-0.365 * 0.251, False)])
def test_total_slope_against_the_ptat_term(total, ok):
    # The simulated total is zero, so only a bound on the PTAT term's magnitude can judge it
    rows = report.compare(_pred(total_mv_per_k=total), _sim(total_mv_per_k=0.0))
    assert _verdict(rows, "total slope") is ok


def test_a_prediction_that_holds_the_current_law_fixed_fails():
    # 9.9 ppm/C predicted against 14.1 simulated is the case that a 5 ppm/C bound let through
    rows = report.compare(_pred(tc_ppm=9.9), _sim(tc_ppm=14.1))
    assert _verdict(rows, "box TC") is False


@pytest.mark.parametrize("pred,sim,ok", [(14.4, 17.39, True), (14.4, 17.41, False), (17.41, 14.4, False)])
def test_box_tc_within_three_ppm_both_ways(pred, sim, ok):
    assert _verdict(report.compare(_pred(tc_ppm=pred), _sim(tc_ppm=sim)), "box TC") is ok


@pytest.mark.parametrize("pred,sim,gap", [(17.4, 14.4, 3.0), (14.4, 17.4, -3.0)])
def test_box_tc_gap_carries_its_sign(pred, sim, gap):
    row = next(r for r in report.compare(_pred(tc_ppm=pred), _sim(tc_ppm=sim)) if r[0].startswith("box TC"))
    assert row[3] == pytest.approx(gap, rel=1e-9)


def test_a_simulated_vref_of_zero_fails_naming_it():
    with pytest.raises(report.ReportError, match=r"^VREF \(mV\): the simulated reference is zero"):
        report.compare(_pred(), _sim(vref_mv=0.0))


def test_slope_and_box_tc_by_hand():
    temps = [float(t) for t in range(-20, 106)]
    values = [0.2 + 1e-5 * (t - 27) ** 2 for t in temps]
    assert report.slope_at(temps, values, 27) == pytest.approx(0.0, abs=1e-12)
    assert report.slope_at(temps, values, 50) == pytest.approx(2e-5 * 23, rel=1e-9, abs=0)
    want = (max(values) - min(values)) / (0.2 * 125) * 1e6
    assert report.box_tc_ppm(temps, values) == pytest.approx(want, rel=1e-12, abs=0)
    with pytest.raises(report.ReportError, match="no points at 105 and 107 C"):
        report.slope_at(temps, values, 106)


def test_a_missing_cell_fails_naming_it(tmp_path):
    with pytest.raises(report.ReportError, match=f"{tmp_path}/jia_qarray.spice: cell netlist not found"):
        report.render(report.DECK.read_text(), tmp_path)


def test_a_deck_without_the_include_fails(tmp_path):
    for name in report.CELLS:
        (tmp_path / name).write_text("* empty\n")
    with pytest.raises(report.ReportError, match="no single line '.include jia_amp.spice'"):
        report.render(report.DECK.read_text().replace(".include jia_amp.spice\n", ""), tmp_path)


def test_a_params_file_without_the_core_fails_naming_it():
    with pytest.raises(report.ReportError, match="data/x.json: no key 'm0_w_um'"):
        report.sizes_from({"m1": 10}, "data/x.json")


# ---- noise at 1 kHz ----
NAMES = ["frequency", "onoise_spectrum", "onoise_n.xdut.xamp.xmn1.nsg13_lv_nmos",
         "onoise_n.xdut.xamp.xmn1.nsg13_lv_nmos_flicker", "onoise_n.xdut.xrarray.xr2_0.nr1",
         "onoise_n.xdut.xrarray.xr4_3.nr1", "onoise_q.xdut.xqarray.xq1_2.qnpn13g2",
         "onoise_r.xdut.xqarray.xq1_2.rt", "onoise_n.xdut.xm0.nsg13_lv_pmos", "onoise_n.xdut.xrarray.xr3b_0.nr1"]


def _values(amp=3e-9, r2=4e-9, r4=2e-9, q1=1e-9, m0=1e-10, r3b=5e-10):
    total = (amp ** 2 + r2 ** 2 + r4 ** 2 + q1 ** 2 + m0 ** 2 + r3b ** 2) ** 0.5
    # The per-source vector after the device's sum must not count twice
    return [1e3, total, amp, amp * 0.9, r2, r4, q1, 0.0, m0, r3b]


def test_noise_groups_take_each_device_sum_once():
    groups, total = report.noise_groups(NAMES, _values(), "x.raw")
    assert groups["amp"] == pytest.approx(9e-18, rel=1e-9, abs=0)
    assert groups["r1_r2"] == pytest.approx(16e-18, rel=1e-9, abs=0)
    assert groups["q1"] == pytest.approx(1e-18, rel=1e-9, abs=0)
    assert groups["r3"] == pytest.approx(0.25e-18, rel=1e-9, abs=0)
    assert groups["m0"] == pytest.approx(1e-20, rel=1e-9, abs=0)
    assert sum(groups.values()) == pytest.approx(total, rel=1e-9, abs=0)


def test_noise_groups_that_do_not_add_up_fail():
    values = _values()
    values[1] *= 1.1
    with pytest.raises(report.ReportError, match="x.raw: the devices add up to"):
        report.noise_groups(NAMES, values, "x.raw")


@pytest.mark.parametrize("ratio,ok", [(1.009, True), (0.991, True), (1.011, False), (0.989, False)])
def test_devices_must_add_up_to_the_total_within_one_percent(ratio, ok):
    values = _values()
    values[1] /= ratio ** 0.5
    if ok:
        groups, total = report.noise_groups(NAMES, values, "x.raw")
        assert sum(groups.values()) / total == pytest.approx(ratio, rel=1e-9)
    else:
        with pytest.raises(report.ReportError, match="x.raw: the devices add up to"):
            report.noise_groups(NAMES, values, "x.raw")


def test_a_total_of_zero_fails_naming_the_file():
    values = [1e3] + [0.0] * (len(NAMES) - 1)
    with pytest.raises(report.ReportError, match=r"^x.raw: the devices add up to 0 V\^2/Hz against a total of 0$"):
        report.noise_groups(NAMES, values, "x.raw")


def _simulate(tmp_path, monkeypatch, raw):
    # Stand in for ngspice with its two printed figures and the tables it writes
    monkeypatch.setattr(report, "run_deck", lambda text, folder, names: {"vref_mv": 205.9, "iq_ua": 18.0})
    shutil.copy(CASES / "sweep.dat", tmp_path / "sweep.dat")
    shutil.copy(CASES / raw, tmp_path / "noise.raw")
    return report.simulate(ROOT / "cells", tmp_path)


def test_a_noise_file_of_one_frequency_gives_its_groups(tmp_path, monkeypatch):
    sim = _simulate(tmp_path, monkeypatch, "one_frequency.txt")
    assert sim["noise_total"] == pytest.approx(25e-18, rel=1e-9, abs=0)
    assert sim["noise_groups"]["amp"] == pytest.approx(9e-18, rel=1e-9, abs=0)
    assert sim["noise_groups"]["r1_r2"] == pytest.approx(16e-18, rel=1e-9, abs=0)


def test_a_noise_file_of_two_frequencies_fails_naming_them(tmp_path, monkeypatch):
    with pytest.raises(report.ReportError, match=rf"^{tmp_path}/noise.raw: 2 frequencies, not the one at 1 kHz$"):
        _simulate(tmp_path, monkeypatch, "two_frequencies.txt")


def _sim_groups():
    groups = dict.fromkeys(list(report.NOISE_GROUPS) + ["other"], 0.0)
    groups.update(amp=0.20, r1_r2=0.45, r4=0.25, q1=0.06, q2=0.04)
    return groups


@pytest.mark.parametrize("factor,ok", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_a_large_noise_group_within_a_quarter(factor, ok):
    pred = dict(_sim_groups(), amp=0.20 * factor)
    rows = report.compare_noise(pred, _sim_groups(), 1.0)
    assert next(r for r in rows if r[0] == "amp")[5] is ok


def test_a_sum_without_the_loads_flicker_fails():
    # The loads' 1/f is 54 % of the amplifier's input noise power at 1 kHz (make report): leaving it out misses
    pred = dict(_sim_groups(), amp=0.20 * (1 - 0.54))
    rows = report.compare_noise(pred, _sim_groups(), 1.0)
    assert next(r for r in rows if r[0] == "amp")[5] is False


def test_a_group_the_sum_leaves_out_fails_once_it_is_large():
    sim = dict(_sim_groups(), m0=0.06)
    rows = report.compare_noise(_sim_groups(), sim, 1.06)
    assert next(r for r in rows if r[0] == "m0")[5] is False
    assert next(r for r in rows if r[0] == "q2")[5] is None


@pytest.mark.parametrize("part,judged", [(0.0499, False), (0.05, False), (0.0501, True)])
def test_group_at_exactly_the_share_is_not_judged(part, judged):
    sim = dict(_sim_groups(), q2=part)
    row = next(r for r in report.compare_noise(sim, sim, 1.0) if r[0] == "q2")
    assert (row[5] is not None) is judged
