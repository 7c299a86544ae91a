"""Device table lookup tests"""
import math
import shutil
from pathlib import Path

import pytest

from jiasize.characterise import read_csv
from jiasize.devices import DEVICES_PATH, Devices, MosFlicker, Npn, NpnFlicker, Rppd, RppdNoise, TableError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "data" / "devices"
CASES = ROOT / "tests" / "cases" / "devices"
CHARGE_C = 1.602176634e-19


@pytest.fixture(scope="module")
def dev():
    return Devices(TABLES)


def copy_tables(tmp_path):
    folder = tmp_path / "devices"
    shutil.copytree(TABLES, folder)
    return folder


def test_lookup_at_a_table_point(dev):
    # Rows of npn13G2_vbe.csv and rppd_unit.csv
    assert dev.npn.vbe_v("hbt_typ", 1e-6, 27) == pytest.approx(0.6654, abs=1e-4)
    assert dev.npn.beta("hbt_typ", 0.045e-6, 105) == pytest.approx(388, abs=1)
    assert dev.rppd.r_ohm("res_typ", 27) == pytest.approx(2459.33, abs=0.01)
    assert dev.npn.injection("hbt_bcs", 0.045e-6, 105) == pytest.approx(0.00222, abs=2e-5)


def test_lookup_between_points_is_in_ln_ic():
    # Halfway in ln IC between 1 and 2 uA is sqrt(2) uA, where VBE is the mean of the two rows
    npn = Npn(TABLES)
    mid = npn.vbe_v("hbt_typ", 2 ** 0.5 * 1e-6, 27)
    assert mid == pytest.approx((npn.vbe_v("hbt_typ", 1e-6, 27) + npn.vbe_v("hbt_typ", 2e-6, 27)) / 2, abs=1e-9)


def test_slope_by_hand(dev):
    # dVBE/dT at 1 uA and 27 C from the README's table: -1.407 mV/K
    assert dev.npn.dvbe_dt_v_per_k("hbt_typ", 1e-6, 27) == pytest.approx(-1.407e-3, abs=0.01e-3)


@pytest.mark.parametrize("ic_a", [0.001e-6, 10e-6])
def test_current_just_inside_each_end(dev, ic_a):
    dev.npn.vbe_v("hbt_typ", ic_a, 27)
    dev.npn.injection("hbt_typ", ic_a, 27)


@pytest.mark.parametrize("ic_a", [0.00099e-6, 10.01e-6])
def test_current_just_outside_each_end_raises(dev, ic_a):
    with pytest.raises(TableError, match=r"npn13G2_vbe.csv: collector current .* is outside the table"):
        dev.npn.vbe_v("hbt_typ", ic_a, 27)
    with pytest.raises(TableError, match=r"npn13G2_bc.csv: collector current"):
        dev.npn.ibc_fwd_a("hbt_typ", ic_a, 27)


@pytest.mark.parametrize("temp_c", [-20, 105])
def test_temperature_just_inside_each_end(dev, temp_c):
    dev.npn.vbe_v("hbt_wcs", 1e-6, temp_c)
    dev.rppd.r_ohm("res_wcs", temp_c)


@pytest.mark.parametrize("temp_c", [-20.1, 105.1])
def test_temperature_just_outside_each_end_raises(dev, temp_c):
    with pytest.raises(TableError, match=r"npn13G2_vbe.csv: temperature = .* is outside the table"):
        dev.npn.beta("hbt_wcs", 1e-6, temp_c)
    with pytest.raises(TableError, match=r"rppd_unit.csv: temperature"):
        dev.rppd.r_ohm("res_wcs", temp_c)


def test_slope_near_an_end_raises(dev):
    # The central difference reaches 2.5 K past 105 C
    with pytest.raises(TableError, match="outside the table"):
        dev.npn.dvbe_dt_v_per_k("hbt_typ", 1e-6, 104)


def test_unknown_corner_raises(dev):
    with pytest.raises(TableError, match="npn13G2_vbe.csv: no corner hbt_nokit"):
        dev.npn.vbe_v("hbt_nokit", 1e-6, 27)
    with pytest.raises(TableError, match="rppd_unit.csv: no corner res_nokit"):
        dev.rppd.r_ohm("res_nokit", 27)


@pytest.mark.parametrize("name", ["npn13G2_vbe.csv", "npn13G2_bc.csv", "npn13G2_flicker.csv", "rppd_unit.csv",
                                  "rppd_mismatch.csv", "rppd_noise.csv", "cap_cmim.csv"])
def test_missing_table_names_the_file(tmp_path, name):
    folder = copy_tables(tmp_path)
    (folder / name).unlink()
    with pytest.raises(TableError, match=f"{name}: table not found"):
        Devices(folder)


@pytest.mark.parametrize("name", ["npn13G2_vbe.csv", "npn13G2_bc.csv", "npn13G2_flicker.csv", "rppd_unit.csv",
                                  "rppd_noise.csv"])
def test_empty_table_names_the_file(tmp_path, name):
    folder = copy_tables(tmp_path)
    (folder / name).write_text("")
    with pytest.raises(TableError, match=name):
        Devices(folder)


def _garble_vbe(lines):
    lines[5] = lines[5].replace(lines[5].split(",")[3], "0.6x", 1)
    return lines


def _shorten_line(lines):
    lines[7] = ",".join(lines[7].split(",")[:-2])
    return lines


def _drop_row(lines):
    return lines[:10] + lines[11:]


@pytest.mark.parametrize("name,edit,message", [
    ("npn13G2_vbe.csv", _garble_vbe, "npn13G2_vbe.csv: column vbe_v holds '0.6x'"),
    ("npn13G2_bc.csv", _shorten_line, "npn13G2_bc.csv: line 8 has the wrong number of fields"),
    ("npn13G2_vbe.csv", _drop_row, "npn13G2_vbe.csv: no row at .* so the grid is not full"),
])
def test_a_bad_line_names_the_file(tmp_path, name, edit, message):
    folder = copy_tables(tmp_path)
    path = folder / name
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(TableError, match=message):
        Devices(folder)


def test_rppd_needs_three_temperatures(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "rppd_unit.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(TableError, match="rppd_unit.csv: res_bcs needs rows at three temperatures"):
        Rppd(folder)


def test_missing_folder_names_it(tmp_path):
    with pytest.raises(TableError, match="nowhere: device table folder not found"):
        Devices(tmp_path / "nowhere")


# Base-current noise

def test_flicker_fit_at_a_table_row(dev):
    # Rows of npn13G2_flicker.csv: hbt_typ at 27 C carries K1 = 2.40083e-08 and a = 1.80002
    k1, a = dev.flicker.k1_a("hbt_typ", 27)
    assert k1 == pytest.approx(2.40083e-8, rel=1e-5, abs=0)
    assert a == pytest.approx(1.80002, abs=1e-5)


def test_base_noise_sum_at_two_frequencies(dev):
    ic_a, ib_a = 1e-6, 1.474e-9
    print(f"base noise of hbt_typ at {ic_a:g} A, IB {ib_a:g} A, 27 C, 1 and 10 Hz")
    k1, a = dev.flicker.k1_a("hbt_typ", 27)
    white = 2 * CHARGE_C * ib_a
    at_1 = dev.flicker.base_noise_a2_per_hz("hbt_typ", ic_a, ib_a, 27, 1.0)
    at_10 = dev.flicker.base_noise_a2_per_hz("hbt_typ", ic_a, ib_a, 27, 10.0)
    assert at_1 == pytest.approx(white + k1 * ib_a ** a, rel=1e-12, abs=0)
    assert (at_1 - white) / (at_10 - white) == pytest.approx(10.0, rel=1e-9, abs=0)

    # Expect the white part alone far above the corner: about 4.7e-28 A^2/Hz
    far = dev.flicker.base_noise_a2_per_hz("hbt_typ", ic_a, ib_a, 27, 1e9)
    assert far == pytest.approx(white, rel=1e-3, abs=0)


def test_flicker_between_temperatures_is_linear_in_ln_k1():
    # The case table holds K1 = 2e-8, a = 1.7 at -20 C and K1 = 8e-8, a = 1.9 at 105 C
    flicker = NpnFlicker(CASES / "flicker_small")
    k1, a = flicker.k1_a("hbt_typ", 42.5)
    assert k1 == pytest.approx(4e-8, rel=1e-12, abs=0)
    assert a == pytest.approx(1.8, rel=1e-12, abs=0)
    assert flicker.k1_a("hbt_typ", -20) == pytest.approx((2e-8, 1.7), rel=1e-12, abs=0)
    assert flicker.k1_a("hbt_typ", 105) == pytest.approx((8e-8, 1.9), rel=1e-12, abs=0)


@pytest.mark.parametrize("ic_a", [0.001e-6, 10e-6])
def test_flicker_current_just_inside_each_end(dev, ic_a):
    assert dev.flicker.base_noise_a2_per_hz("hbt_typ", ic_a, ic_a / 500, 27, 1.0) > 0


@pytest.mark.parametrize("ic_a", [0.00099e-6, 10.01e-6, 0.0])
def test_flicker_current_just_outside_each_end_raises(dev, ic_a):
    with pytest.raises(TableError, match=r"npn13G2_flicker.csv: collector current .* (outside the table|not positive)"):
        dev.flicker.base_noise_a2_per_hz("hbt_typ", ic_a, 1e-9, 27, 1.0)


@pytest.mark.parametrize("temp_c", [-20, 105])
def test_flicker_temperature_just_inside_each_end(dev, temp_c):
    dev.flicker.k1_a("hbt_bcs", temp_c)


@pytest.mark.parametrize("temp_c", [-20.1, 105.1])
def test_flicker_temperature_just_outside_each_end_raises(dev, temp_c):
    with pytest.raises(TableError, match=r"npn13G2_flicker.csv: temperature = .* is outside the table"):
        dev.flicker.base_noise_a2_per_hz("hbt_bcs", 1e-6, 1e-9, temp_c, 1.0)


def test_flicker_unknown_corner_and_bad_arguments_raise(dev):
    with pytest.raises(TableError, match="npn13G2_flicker.csv: no corner hbt_nokit"):
        dev.flicker.k1_a("hbt_nokit", 27)
    with pytest.raises(TableError, match="npn13G2_flicker.csv: no corner hbt_nokit"):
        dev.flicker.base_noise_a2_per_hz("hbt_nokit", 1e-6, 1e-9, 27, 1.0)
    with pytest.raises(TableError, match="npn13G2_flicker.csv: base current"):
        dev.flicker.base_noise_a2_per_hz("hbt_typ", 1e-6, 0.0, 27, 1.0)
    with pytest.raises(TableError, match="npn13G2_flicker.csv: frequency"):
        dev.flicker.base_noise_a2_per_hz("hbt_typ", 1e-6, 1e-9, 27, 0.0)


@pytest.mark.parametrize("case, message", [
    ("flicker_empty", "no generated-by header"),
    ("flicker_garbled", "column k1 holds '2.0e-8x'"),
    ("flicker_two_fits", "hbt_wcs at 105 C carries more than one fit"),
    ("absent", "table not found")])
def test_bad_flicker_table_names_the_file(case, message):
    with pytest.raises(TableError, match=f"{case}/npn13G2_flicker.csv: {message}"):
        NpnFlicker(CASES / case)


def test_flicker_missing_row_names_the_file(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "npn13G2_flicker.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    with pytest.raises(TableError, match="npn13G2_flicker.csv: no row of hbt_typ at -20 C and 0.1 uA"):
        Devices(folder)


# rppd unit bar noise

def test_rppd_noise_at_a_table_row(dev):
    # Rows of rppd_noise.csv: res_typ at 27 C carries k = 4.645e-12, a = 1.886 and b = 0.9963
    k, a, b = dev.rppd_noise.kab("res_typ", 27)
    assert (k, a, b) == pytest.approx((4.645e-12, 1.886, 0.9963), rel=1e-4, abs=0)
    at_1 = dev.rppd_noise.excess_a2_per_hz("res_typ", 1e-6, 27, 1.0)
    at_10 = dev.rppd_noise.excess_a2_per_hz("res_typ", 1e-6, 27, 10.0)
    print(f"res_typ, 27 C, 1 uA: {at_1:.4e} A^2/Hz at 1 Hz, {at_10:.4e} at 10 Hz")

    # The table's own 1 uA row reads 2.2438e-23 and 2.263e-24 A^2/Hz
    assert at_1 == pytest.approx(2.2438e-23, rel=1e-4, abs=0)
    assert at_10 == pytest.approx(2.263e-24, rel=1e-4, abs=0)
    assert dev.rppd_noise.excess_a2_per_hz("res_typ", -1e-6, 27, 1.0) == at_1
    assert (dev.rppd_noise.w_um, dev.rppd_noise.l_um) == (1.0, 9.3)


def test_rppd_noise_between_temperatures_is_linear_in_ln_k():
    # k from 4e-12 at -20 C to 6e-12 at 105 C: the geometric mean halfway, a and b the plain mean
    noise = RppdNoise(CASES / "rppd_noise_small")
    k, a, b = noise.kab("res_typ", 42.5)
    assert (k, a, b) == pytest.approx(((4e-12 * 6e-12) ** 0.5, 1.85, 0.995), rel=1e-12, abs=0)
    assert noise.excess_a2_per_hz("res_typ", 2e-6, 42.5, 100.0) == pytest.approx(k * 2e-6 ** a / 100 ** b, rel=1e-12, abs=0)
    assert noise.kab("res_typ", 105) == pytest.approx((6e-12, 1.9, 1.0), rel=1e-12, abs=0)


@pytest.mark.parametrize("i_a", [1e-9, 55e-6, -1e-9, -55e-6])
def test_rppd_noise_current_just_inside_each_end(dev, i_a):
    assert dev.rppd_noise.excess_a2_per_hz("res_typ", i_a, 27, 1.0) > 0


@pytest.mark.parametrize("i_a", [0.99e-9, 55.01e-6, -55.01e-6, 0.0])
def test_rppd_noise_current_just_outside_each_end_raises(dev, i_a):
    with pytest.raises(TableError, match=r"rppd_noise.csv: bar current .* (outside the table|non-zero)"):
        dev.rppd_noise.excess_a2_per_hz("res_typ", i_a, 27, 1.0)


@pytest.mark.parametrize("temp_c", [-20, 105])
def test_rppd_noise_temperature_just_inside_each_end(dev, temp_c):
    dev.rppd_noise.excess_a2_per_hz("res_wcs", 1e-6, temp_c, 1.0)


@pytest.mark.parametrize("temp_c", [-20.1, 105.1])
def test_rppd_noise_temperature_just_outside_each_end_raises(dev, temp_c):
    with pytest.raises(TableError, match=r"rppd_noise.csv: temperature = .* is outside the table"):
        dev.rppd_noise.excess_a2_per_hz("res_wcs", 1e-6, temp_c, 1.0)


def test_rppd_noise_unknown_corner_and_bad_frequency_raise(dev):
    with pytest.raises(TableError, match="rppd_noise.csv: no corner res_nokit"):
        dev.rppd_noise.kab("res_nokit", 27)
    with pytest.raises(TableError, match="rppd_noise.csv: no corner res_nokit"):
        dev.rppd_noise.excess_a2_per_hz("res_nokit", 1e-6, 27, 1.0)
    with pytest.raises(TableError, match="rppd_noise.csv: frequency"):
        dev.rppd_noise.excess_a2_per_hz("res_typ", 1e-6, 27, 0.0)


@pytest.mark.parametrize("case, message", [
    ("rppd_noise_empty", "no generated-by header"),
    ("rppd_noise_garbled", "column k holds '4.0e-12x'"),
    ("rppd_noise_two_fits", "res_typ at 105 C carries more than one fit"),
    ("rppd_noise_shot", "res_typ at 105 C and 10 uA has an end shot noise of 1e-26 A.2/Hz"),
    ("absent", "table not found")])
def test_bad_rppd_noise_table_names_the_file(case, message):
    with pytest.raises(TableError, match=f"{case}/rppd_noise.csv: {message}"):
        RppdNoise(CASES / case)


def test_rppd_noise_shot_just_inside_the_limit_is_taken(tmp_path):
    # The white part of the 105 C rows is 8.35348e-24 A^2/Hz; 0.1 % of it is 8.35e-27
    folder = tmp_path / "inside"
    folder.mkdir()
    text = (CASES / "rppd_noise_shot" / "rppd_noise.csv").read_text()
    (folder / "rppd_noise.csv").write_text(text.replace(",1e-26,", ",8.3e-27,"))
    assert RppdNoise(folder).kab("res_typ", 105) == pytest.approx((6e-12, 1.9, 1.0), rel=1e-12, abs=0)


def test_rppd_noise_missing_row_names_the_file(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "rppd_noise.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4] + lines[5:]) + "\n")
    with pytest.raises(TableError, match="rppd_noise.csv: no row of res_typ at -20 C and 0.1 uA"):
        Devices(folder)


@pytest.mark.xfail(strict=True, reason="known miss, signoff/pending todo:char:npn-gmin: the VBE table's base "
                   "current carries ngspice's default gmin")
def test_vbe_table_base_current_without_gmin():
    # The flicker runs set gmin to 1e-15 S; the VBE sweep runs at ngspice's default of 1e-12 S
    vbe = {(r["corner"], r["temp_c"], r["ic_ua"]): r["ib_na"] for r in read_csv(DEVICES_PATH / "npn13G2_vbe.csv")}
    worst = 0.0
    for r in read_csv(DEVICES_PATH / "npn13G2_flicker.csv"):
        key = (r["corner"], r["temp_c"], r["ic_ua"])
        worst = max(worst, abs(vbe[key] / r["ib_na"] - 1))
    print(f"worst base-current difference: {worst * 100:.1f} %")
    assert worst <= 0.02


# sg13_lv MOS 1/f noise

@pytest.fixture(scope="module")
def mos_noise():
    return MosFlicker(DEVICES_PATH)


def mos_row(device="sg13_lv_nmos", temp_c=27, l_um=2.0, density=0.1):
    found = [r for r in read_csv(DEVICES_PATH / "mos_flicker.csv") if r["device"] == device and r["corner"] == "mos_tt"
             and r["temp_c"] == temp_c and r["l_um"] == l_um and r["density_ua_um"] == density]
    assert len(found) == 1
    return found[0]


def test_mos_flicker_at_a_table_row(mos_noise):
    r = mos_row()
    id_a = r["density_ua_um"] * 10e-6
    svg = mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_tt", 27, 2.0, 10.0, id_a, 1.0)
    assert svg == pytest.approx(r["s_vg_flicker_1hz_v2_per_hz"], rel=1e-5, abs=0)

    # Twice the width at the same density halves the density; ten times the frequency divides by ten
    assert mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_tt", 27, 2.0, 20.0, 2 * id_a, 1.0) == pytest.approx(
        svg / 2, rel=1e-6, abs=0)
    assert mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_tt", 27, 2.0, 10.0, id_a, 10.0) == pytest.approx(
        svg / 10 ** r["exponent"], rel=1e-6, abs=0)
    white = mos_noise.sid_white_a2_per_hz("sg13_lv_nmos", "mos_tt", 27, 2.0, 20.0, 2 * id_a)
    assert white == pytest.approx(2 * r["s_id_white_a2_per_hz"], rel=1e-5, abs=0)


def test_mos_flicker_between_points_is_in_ln_density(mos_noise):
    low, high = mos_row(density=0.1), mos_row(density=0.3)
    density = math.sqrt(0.1 * 0.3)
    expected = math.sqrt(low["kf_vg_v2_um2"] * high["kf_vg_v2_um2"]) / 20.0
    got = mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_tt", 27, 2.0, 10.0, density * 10e-6, 1.0)
    assert got == pytest.approx(expected, rel=1e-5, abs=0)


def test_mos_flicker_between_temperatures_is_linear(mos_noise):
    cold, warm = mos_row(temp_c=-20), mos_row(temp_c=27)
    expected = math.exp((math.log(cold["kf_vg_v2_um2"]) + math.log(warm["kf_vg_v2_um2"])) / 2) / 20.0
    got = mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_tt", 3.5, 2.0, 10.0, 1e-6, 1.0)
    assert got == pytest.approx(expected, rel=1e-5, abs=0)


@pytest.mark.parametrize("id_a", [0.01 * 10e-6 * (1 + 1e-12), 0.3 * 10e-6 * (1 - 1e-12)])
def test_mos_flicker_density_just_inside_each_end(mos_noise, id_a):
    assert mos_noise.svg_v2_per_hz("sg13_lv_pmos", "mos_tt", 27, 5.0, 10.0, id_a, 1.0) > 0


@pytest.mark.parametrize("id_a", [0.01 * 10e-6 * 0.999, 0.3 * 10e-6 * 1.001])
def test_mos_flicker_density_just_outside_each_end_raises(mos_noise, id_a):
    with pytest.raises(TableError, match="mos_flicker.csv.*current density"):
        mos_noise.svg_v2_per_hz("sg13_lv_pmos", "mos_tt", 27, 5.0, 10.0, id_a, 1.0)
    with pytest.raises(TableError, match="mos_flicker.csv"):
        mos_noise.sid_white_a2_per_hz("sg13_lv_pmos", "mos_tt", 27, 5.0, 10.0, id_a)


@pytest.mark.parametrize("temp_c", [-20 + 1e-6, 105 - 1e-6])
def test_mos_flicker_temperature_just_inside_each_end(mos_noise, temp_c):
    assert mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_ff", temp_c, 1.0, 10.0, 1e-6, 1.0) > 0


@pytest.mark.parametrize("temp_c", [-20.01, 105.01])
def test_mos_flicker_temperature_just_outside_each_end_raises(mos_noise, temp_c):
    with pytest.raises(TableError, match="mos_flicker.csv.*temperature"):
        mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_ff", temp_c, 1.0, 10.0, 1e-6, 1.0)


def test_mos_flicker_bad_arguments_raise(mos_noise):
    with pytest.raises(TableError, match="mos_flicker.csv.*L = 3"):
        mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_tt", 27, 3.0, 10.0, 1e-6, 1.0)
    with pytest.raises(TableError, match="mos_flicker.csv.*nokit"):
        mos_noise.svg_v2_per_hz("sg13_lv_nmos", "nokit", 27, 2.0, 10.0, 1e-6, 1.0)
    for w_um, id_a, f_hz in ((0.0, 1e-6, 1.0), (10.0, -1e-6, 1.0), (10.0, 1e-6, 0.0)):
        with pytest.raises(TableError, match="mos_flicker.csv"):
            mos_noise.svg_v2_per_hz("sg13_lv_nmos", "mos_tt", 27, 2.0, w_um, id_a, f_hz)


def test_mos_flicker_missing_empty_garbled_table(tmp_path):
    with pytest.raises(TableError, match="mos_flicker.csv.*not found"):
        MosFlicker(tmp_path)
    path = tmp_path / "mos_flicker.csv"
    path.write_text("")
    with pytest.raises(TableError, match="mos_flicker.csv"):
        MosFlicker(tmp_path)
    lines = (DEVICES_PATH / "mos_flicker.csv").read_text().splitlines()
    path.write_text("\n".join(lines[:2]) + "\n")
    with pytest.raises(TableError, match="mos_flicker.csv.*no rows"):
        MosFlicker(tmp_path)
    path.write_text("\n".join(lines[:5] + [lines[5].replace(",mos_tt,", ",mos_tt,abc,", 1)] + lines[6:]) + "\n")
    with pytest.raises(TableError, match="mos_flicker.csv"):
        MosFlicker(tmp_path)
    path.write_text("\n".join(lines[:5] + lines[6:]) + "\n")
    with pytest.raises(TableError, match="mos_flicker.csv.*not full"):
        MosFlicker(tmp_path)
