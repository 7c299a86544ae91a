"""Core equation tests"""
import math

import pytest

from jiasize import equations as eq

# Hand figures at one point: R2/R1 = 0.19, VBE1 = 650 mV, VBE2 = 560 mV, N = 20, 27 C, IB1 = 5 nA,
# R2 = 30 kOhm, IB2 = 8 nA, IBC2 = 0.2 nA, R4 = 25 kOhm
VT_27_V = 0.0258649          # 8.617333e-5 x 300.15 K
LN_20 = 2.9957323


def test_thermal_voltage_by_hand():
    assert eq.vt_v(27) == pytest.approx(VT_27_V, rel=1e-6)
    assert eq.vt_v(-273.15) == 0


def test_eq3_by_hand():
    # 0.19 x 0.650 + 0.0258649 x 2.9957323 = 0.1235 + 0.0774843
    assert eq.eq3_vref_v(0.19, 0.650, 20, 27) == pytest.approx(0.2009843, abs=1e-7)


def test_eq3_zero_tc_by_hand():
    # 8.617333e-5 x 2.9957323 / 1.5e-3
    assert eq.eq3_r2_over_r1_zero_tc(-1.5e-3, 20) == pytest.approx(0.1721015, rel=1e-6)


def test_eq3_rises_with_n():
    assert eq.eq3_vref_v(0.19, 0.650, 24, 27) > eq.eq3_vref_v(0.19, 0.650, 20, 27)
    assert eq.eq3_r2_over_r1_zero_tc(-1.5e-3, 24) > eq.eq3_r2_over_r1_zero_tc(-1.5e-3, 20)


def test_eq4_by_hand():
    # 1.19 x 0.650 + 5e-9 x 30e3
    assert eq.eq4_v1_v(0.19, 0.650, 5e-9, 30e3) == pytest.approx(0.77365, abs=1e-9)


def test_eq5_by_hand():
    # 0.77365 - 0.560 - 8e-9 x 25e3
    assert eq.eq5_vref_v(0.77365, 0.560, 8e-9, 25e3) == pytest.approx(0.21345, abs=1e-9)


def test_eq6_terms_by_hand():
    terms = eq.eq6_terms_v(0.19, 0.650, 0.560, 5e-9, 30e3, 8e-9, 25e3, 0.2e-9)
    assert terms["ctat"] == pytest.approx(0.1235, abs=1e-9)
    assert terms["ptat"] == pytest.approx(0.090, abs=1e-9)
    assert terms["base"] == pytest.approx(-5e-5, abs=1e-12)
    assert terms["bc_injection"] == pytest.approx(-5e-6, abs=1e-12)
    assert eq.eq6_vref_v(0.19, 0.650, 0.560, 5e-9, 30e3, 8e-9, 25e3, 0.2e-9) == pytest.approx(0.213445, abs=1e-9)


def test_eq6_equals_eq5_of_eq4():
    v1 = eq.eq4_v1_v(0.19, 0.650, 5e-9, 30e3)
    direct = eq.eq5_vref_v(v1, 0.560, 8.2e-9, 25e3)
    assert eq.eq6_vref_v(0.19, 0.650, 0.560, 5e-9, 30e3, 8e-9, 25e3, 0.2e-9) == pytest.approx(direct, abs=1e-12)


def test_r4_balance_by_hand():
    assert eq.r4_balance_ohm(30e3, 5e-9, 8e-9) == pytest.approx(18750, rel=1e-12)
    terms = eq.eq6_terms_v(0.19, 0.650, 0.560, 5e-9, 30e3, 8e-9, 18750)
    assert terms["base"] == pytest.approx(0, abs=1e-15)


def test_eq7_by_hand():
    # 0.2 + 8e-9 x 25e3 + 0.6 + 0.15
    assert eq.eq7_vddmin_v(0.2, 8e-9, 25e3, 0.6, 0.15) == pytest.approx(0.9502, abs=1e-9)


def test_eq17_by_hand():
    assert eq.eq17_r3_ohm(0.2, 4e-6) == pytest.approx(50e3, rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: eq.eq3_vref_v(0.19, 0.65, 0, 27),
    lambda: eq.eq3_vref_v(0.19, 0.65, -20, 27),
    lambda: eq.eq3_r2_over_r1_zero_tc(1.5e-3, 20),
    lambda: eq.eq3_r2_over_r1_zero_tc(0.0, 20),
    lambda: eq.r4_balance_ohm(30e3, 5e-9, 0.0),
    lambda: eq.eq17_r3_ohm(0.2, 0.0),
    lambda: eq.eq17_r3_ohm(0.2, math.nan),
])
def test_out_of_range_inputs_raise(call):
    with pytest.raises(ValueError):
        call()
