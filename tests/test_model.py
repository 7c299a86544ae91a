"""DC model tests"""
import pytest

from jiasize import model
from jiasize.devices import DEVICES_PATH

LIMITS = DEVICES_PATH.parent.parent / "signoff" / "bandgap.limits.toml"
LDO_LIMITS = DEVICES_PATH.parent.parent / "signoff" / "ldo.limits.toml"


@pytest.fixture(scope="module")
def limits():
    return model.read_limits(LIMITS, LDO_LIMITS)


# ---- limit checks, each just inside and just past ----

@pytest.mark.parametrize("vref_mv", [200.1, 209.9])
def test_vref_just_inside_the_aim(vref_mv):
    model.check_vref_window(vref_mv)


@pytest.mark.parametrize("vref_mv", [200.0, 210.0])
def test_vref_at_the_aim_edges_is_met(vref_mv):
    model.check_vref_window(vref_mv)


@pytest.mark.parametrize("vref_mv", [199.9, 210.1])
def test_vref_just_past_the_aim(vref_mv):
    with pytest.raises(model.SizeError, match="outside the aim of 200 to 210 mV"):
        model.check_vref_window(vref_mv)


def test_vddmin_just_inside_and_past():
    model.check_vddmin(1.089, 1.14)
    with pytest.raises(model.SizeError, match="VDDmin = 1.091 V leaves less than 50 mV under 1.14 V"):
        model.check_vddmin(1.091, 1.14)


def test_vddmin_at_its_margin_is_met():
    model.check_vddmin(1.14 - model.VDD_MARGIN_V, 1.14)


def test_margin_just_inside_and_past():
    model.check_margin(2.51)
    with pytest.raises(model.SizeError, match="margin 2.49 sigma is under 2.5"):
        model.check_margin(2.49)


@pytest.mark.parametrize("residual", [0.00099, -0.00099])
def test_ratio_just_inside(residual):
    model.check_ratio(residual)


@pytest.mark.parametrize("residual", [0.00101, -0.00101])
def test_ratio_just_past(residual):
    with pytest.raises(model.SizeError, match="R2/R1 residual"):
        model.check_ratio(residual)


def test_current_tc_and_divider_just_inside_and_past():
    model.check_current(24.99, 25)
    model.check_tc(49.9, 50)
    model.check_divider(0.0049)
    with pytest.raises(model.SizeError, match="25.01 uA is over 25 uA"):
        model.check_current(25.01, 25)
    with pytest.raises(model.SizeError, match="50.1 ppm/C is over 50"):
        model.check_tc(50.1, 50)
    with pytest.raises(model.SizeError, match="divider error -0.510 %"):
        model.check_divider(-0.0051)


def test_current_and_tc_at_their_limits_are_met():
    model.check_current(25.0, 25)
    model.check_tc(50.0, 50)


# ---- picks, in both orders ----

def test_greatest_and_least_in_both_orders():
    assert model.greatest({"slow": 1.00, "slow_highbeta": 0.98}) == ("slow", 1.00)
    assert model.greatest({"slow_highbeta": 0.98, "slow": 1.00}) == ("slow", 1.00)
    assert model.least({"a": 2.6, "b": 2.4}) == ("b", 2.4)
    assert model.least({"b": 2.4, "a": 2.6}) == ("b", 2.4)
    assert model.least({"MT": 0.3, "M0": 0.2}) == ("M0", 0.2)
    with pytest.raises(model.SizeError, match="no figures to pick the greatest from"):
        model.greatest({})
    with pytest.raises(model.SizeError, match="no figures to pick the least from"):
        model.least({})


# ---- the box TC ----

def test_box_tc_by_hand():
    # (201.0 - 200.0) mV / (201.0 mV x 125 K)
    assert model.box_tc_ppm({-20: 0.2000, 27: 0.2010, 105: 0.2005}) == pytest.approx(39.8010, abs=1e-3)
    assert model.excursion_v({-20: 0.2000, 27: 0.2010, 105: 0.2005}) == pytest.approx(0.001, abs=1e-12)
    assert model.excursion_v({-20: 0.2005, 27: 0.2010, 105: 0.2000}) == pytest.approx(0.001, abs=1e-12)


# ---- the limits files ----

def test_limits_read_as_the_specification_states(limits):
    assert limits["vref_min_mv"] == 180 and limits["vref_max_mv"] == 220
    assert limits["tc_max_ppm"] == 50
    assert limits["current_max_ua"] == 25 and limits["current_vdd_v"] == 1.32
    assert limits["vdd_low_v"] == 1.14
    assert limits["ldo_vout_v"] == pytest.approx(1.0)
    assert len(limits["corners"]) == 7


def test_missing_limits_file_names_it(tmp_path):
    with pytest.raises(model.SizeError, match="nothere.toml: cannot read the limits file"):
        model.read_limits(tmp_path / "nothere.toml", LDO_LIMITS)


def test_empty_limits_file_names_it(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("\n")
    with pytest.raises(model.SizeError, match="empty.toml: the limits file is empty"):
        model.read_limits(path, LDO_LIMITS)


def test_garbled_limits_file_names_it(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(LIMITS.read_text().replace('name = "tc"', 'name = "tc'))
    with pytest.raises(model.SizeError, match="garbled.toml: not valid TOML"):
        model.read_limits(path, LDO_LIMITS)


def test_limits_without_a_row_names_it(tmp_path):
    path = tmp_path / "norow.toml"
    path.write_text(LIMITS.read_text().replace('name = "current"', 'name = "current_renamed"'))
    with pytest.raises(model.SizeError, match="norow.toml: no \\[\\[spec\\]\\] row named current"):
        model.read_limits(path, LDO_LIMITS)


def test_limits_with_a_word_for_a_number_names_it(tmp_path):
    path = tmp_path / "word.toml"
    text = LIMITS.read_text()
    start = text.index('name = "tc"')
    path.write_text(text[:start] + text[start:].replace("max = 50", 'max = "fifty"', 1))
    with pytest.raises(model.SizeError, match="word.toml: row tc: max is 'fifty', not a number"):
        model.read_limits(path, LDO_LIMITS)
