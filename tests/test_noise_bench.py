"""Noise bench tests"""
import math
from pathlib import Path

import pytest

from conftest import ROOT, write_params
from jiasize import noise_bench
from jiasize.noise_bench import (GROUPS, RAW, BenchError, check_op, check_sums, group_noise, group_of, main,
                                 read_raw, run_bench, table)
from jiasize.params import load_params


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx with no absolute slack: its default 1e-12 would pass any V^2/Hz figure."""
    return pytest.approx(expected, rel=rel, abs=abs)

CASES = Path(__file__).resolve().parent / "cases" / "noise_bench"
CUT = CASES / "cut.txt"
PARAMS = ROOT / "data" / "bandgap.params.json"
K_B = 1.380649e-23
T_K = 300.15
EN_NV = 32.0


def raw_text(names, points):
    """An ASCII raw file of real vectors, as ngspice writes it."""
    lines = ["Title: written by tests/test_noise_bench.py", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for p, row in enumerate(points):
        lines += [f" {p}\t{v:.15e}" if k == 0 else f"\t{v:.15e}" for k, v in enumerate(row)]
        lines.append("")
    return "\n".join(lines)


def write_raw(path, names, points):
    path.write_text(raw_text(names, points))
    return path


def balanced(names_powers, scale=1.0):
    """Names and two points (10 Hz, 1 kHz) whose sources add up to scale times onoise_spectrum^2."""
    names = ["frequency"] + list(names_powers) + ["onoise_spectrum"]
    total = math.sqrt(sum(names_powers.values()) / scale)
    points = [[freq] + [math.sqrt(v) for v in names_powers.values()] + [total] for freq in (10.0, 1000.0)]
    return names, points


# Grouping of a cut from a real run

def test_names_of_the_cut_go_to_their_groups():
    print("grouping the names of a real run's cut")
    expected = {
        "onoise_n.xrarray.xr1_0.nr1_end 1 resistance thermal noise": "r1",
        "onoise_n.xrarray.xr2_0.nr1_body 1/f noise": "r2",
        "onoise_n.xrarray.xr4_0.nr1_body thermal noise": "r4",
        "onoise_n.xrarray.xr3a_0.nr1_body 1/f noise": "r3a",
        "onoise_n.xrarray.xr3b_0.nr1_body thermal noise": "r3b",
        "onoise_n.xrarray.xr3c_0.nr1_end 2 parasitic shot noise": "r3c",
        "onoise_n.xrarray.xrd_0.nr1_body thermal noise": "dummy",
        "onoise_q.xqarray.xq1_0.qnpn13g2_ic": "q1_ic",
        "onoise_q.xqarray.xq1_0.qnpn13g2_ib": "q1_ib",
        "onoise_q.xqarray.xq1_0.qnpn13g2_1overfbe": "q1_flicker",
        "onoise_q.xqarray.xq1_0.qnpn13g2_1overfbep": "q1_other",
        "onoise_q.xqarray.xq1_0.qnpn13g2_rbi": "q1_other",
        "onoise_r.xqarray.xq1_0.rt_thermal": "q1_other",
        "onoise_q.xqarray.xq2_0.qnpn13g2_ic": "q2_ic",
        "onoise_q.xqarray.xq2_0.qnpn13g2_ib": "q2_ib",
        "onoise_q.xqarray.xq2_0.qnpn13g2_1overfbe": "q2_flicker",
        "onoise_q.xqarray.xq2_0.qnpn13g2_re": "q2_other",
        "onoise_r.xqarray.xq2_0.rsub_1overf": "q2_other",
        "onoise_q.xqarray.xqd_0.qnpn13g2_ic": "dummy",
        "onoise_r.xqarray.xqd_0.rsub_thermal": "dummy",
        "onoise_ren_thermal": "amp",
        "onoise_ren_1overf": "amp",
        "onoise_n.xm0.nsg13_lv_pmos_flicker": "m0",
        "onoise_n.xm0.nsg13_lv_pmos_idid": "m0",
    }
    names, _ = read_raw(CUT)
    for name, group in expected.items():
        assert name in names
        assert group_of(name) == group, name


def test_cut_groups_equal_the_device_sums():
    # Each kept device's ngspice sum must land whole in its groups: this counts both of M0's sources
    # named _flicker and leaves out the device sums themselves.
    print("grouping the cut at 10 Hz and 1 kHz")
    names, rows = read_raw(CUT)
    noise = group_noise(names, rows, CUT)
    for freq in (10.0, 1000.0):
        row = next(r for r in rows if r[0] == freq)
        value = {name: row[k] for k, name in enumerate(names)}
        groups = noise[freq]["groups_v2_per_hz"]
        assert set(groups) == set(GROUPS)
        assert groups["m0"] == approx(value["onoise_n.xm0.nsg13_lv_pmos"] ** 2, rel=1e-9)
        assert groups["amp"] == approx(value["onoise_ren"] ** 2, rel=1e-9)
        for res in ("1", "2", "4", "3a", "3b", "3c"):
            assert groups[f"r{res}"] == approx(value[f"onoise_n.xrarray.xr{res}_0.nr1"] ** 2, rel=1e-9)
        for q in ("1", "2"):
            device = sum(value[f"onoise_{kind}.xqarray.xq{q}_0.{dev}"] ** 2
                         for kind, dev in (("q", "qnpn13g2"), ("r", "rt"), ("r", "rsub")))
            # Check to 1e-7, because the raw file holds each density to about eight digits
            assert sum(groups[f"q{q}_{part}"] for part in ("ic", "ib", "flicker", "other")) == approx(device, rel=1e-7)
            assert groups[f"q{q}_ic"] == value[f"onoise_q.xqarray.xq{q}_0.qnpn13g2_ic"] ** 2
            assert groups[f"q{q}_flicker"] == value[f"onoise_q.xqarray.xq{q}_0.qnpn13g2_1overfbe"] ** 2
        assert groups["other"] == 0 and noise[freq]["unmatched_v2_per_hz"] == {}
        assert noise[freq]["total_v2_per_hz"] == value["onoise_spectrum"] ** 2


def test_cut_does_not_add_up():
    # The cut keeps one device of each kind and the full run's total
    names, rows = read_raw(CUT)
    with pytest.raises(BenchError, match=r"cut.txt: the groups at 10 Hz add up to .* limit 0.1 %"):
        check_sums(group_noise(names, rows, CUT), CUT)


# Unmatched names and the sum check

def test_unmatched_name_goes_to_other(tmp_path):
    print("a source that no rule names")
    powers = {"onoise_ren_thermal": 4e-18, "onoise_e.xnew.enew_thermal": 1e-18}
    path = write_raw(tmp_path / "n.raw", *balanced(powers))
    names, rows = read_raw(path)
    noise = group_noise(names, rows, path)
    check_sums(noise, path)
    for freq in (10.0, 1000.0):
        assert noise[freq]["groups_v2_per_hz"]["other"] == approx(1e-18)
        assert noise[freq]["groups_v2_per_hz"]["amp"] == approx(4e-18)
        assert list(noise[freq]["unmatched_v2_per_hz"]) == ["onoise_e.xnew.enew_thermal"]


@pytest.mark.parametrize("scale, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_sum_limit(tmp_path, scale, passes):
    print(f"groups at {scale} of the total")
    path = write_raw(tmp_path / "s.raw", *balanced({"onoise_ren_thermal": 3e-18, "onoise_n.xm0.nsg13_lv_pmos_idid": 1e-18}, scale))
    noise = group_noise(*read_raw(path), path)
    if passes:
        check_sums(noise, path)
    else:
        with pytest.raises(BenchError, match=r"s.raw: the groups at 10 Hz add up"):
            check_sums(noise, path)


def test_device_sums_are_not_counted(tmp_path):
    # onoise_ren is Ren's sum: counting it again would double the amp group
    names = ["frequency", "onoise_ren", "onoise_ren_thermal", "onoise_spectrum"]
    path = write_raw(tmp_path / "d.raw", names, [[f, 2e-9, 2e-9, 2e-9] for f in (10.0, 1000.0)])
    noise = group_noise(*read_raw(path), path)
    check_sums(noise, path)
    assert noise[1000.0]["groups_v2_per_hz"]["amp"] == approx(4e-18)


def test_missing_frequency_fails(tmp_path):
    names, points = balanced({"onoise_ren_thermal": 1e-18})
    path = write_raw(tmp_path / "f.raw", names, points[:1])
    with pytest.raises(BenchError, match=r"f.raw: 0 points at 1000 Hz"):
        group_noise(*read_raw(path), path)


def test_no_spectrum_or_no_sources_fails(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["frequency", "onoise_ren_thermal"], [[10.0, 1e-9], [1000.0, 1e-9]])
    with pytest.raises(BenchError, match=r"a.raw: no onoise_spectrum vector"):
        group_noise(*read_raw(path), path)
    path = write_raw(tmp_path / "b.raw", ["frequency", "onoise_spectrum"], [[10.0, 1e-9], [1000.0, 1e-9]])
    with pytest.raises(BenchError, match=r"b.raw: no per-device noise source"):
        group_noise(*read_raw(path), path)


# Bad raw files

def test_missing_raw_fails(tmp_path):
    with pytest.raises(BenchError, match=r"nothere.raw: raw file not written"):
        read_raw(tmp_path / "nothere.raw")


def test_empty_raw_fails():
    with pytest.raises(BenchError, match=r"empty.txt: raw file is empty"):
        read_raw(CASES / "empty.txt")


def test_garbled_value_fails():
    with pytest.raises(BenchError, match=r"garbled.txt: line 16: '5.0771371.32670309e-09' is not a number"):
        read_raw(CASES / "garbled.txt")


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "t.raw"
    path.write_text("\n".join(CUT.read_text().splitlines()[:-5]))
    with pytest.raises(BenchError, match=r"t.raw: file ends inside point 2"):
        read_raw(path)


def test_unparsed_lines_fail(tmp_path):
    text = CUT.read_text()
    cases = {
        "v.raw": (text.replace("\t5\tonoise_n.xm0", "\t5 onoise_n.xm0", 1), r"v.raw: line 12 is not variable 5"),
        "h.raw": ("garbage\n" + text, r"h.raw: line 1 is not a header line"),
        "c.raw": (text.replace("Flags: real", "Flags: complex"), r"c.raw: flags 'complex'"),
        "x.raw": (text + "\n 3\t1e3\n", r"x.raw: line \d+: text after the last of 3 points"),
        "n.raw": (text.replace("\t1.000000000000000e+01", "\tnan", 1).replace(" 0\t1.000000000000000e+01", " 0\tnan"),
                  r"n.raw: line \d+: nan is not a finite number"),
    }
    for name, (body, message) in cases.items():
        print(f"unparsed raw file {name}")
        (tmp_path / name).write_text(body)
        with pytest.raises(BenchError, match=message):
            read_raw(tmp_path / name)


# Operating point and inputs

def op(vref_mv=205.9, ic1_ua=4.0, ic2_ua=4.0, i_m0_ua=11.5):
    return {"vref_mv": vref_mv, "ic1_ua": ic1_ua, "ic2_ua": ic2_ua, "i_m0_ua": i_m0_ua}


@pytest.mark.parametrize("vref_mv, passes", [(150.1, True), (149.9, False), (259.9, True), (260.1, False)])
def test_op_vref_window(vref_mv, passes):
    params = load_params(PARAMS)
    if passes:
        check_op(op(vref_mv=vref_mv), params, "deck.out")
    else:
        with pytest.raises(BenchError, match=r"deck.out: VREF = .* outside 150 to 260 mV"):
            check_op(op(vref_mv=vref_mv), params, "deck.out")


@pytest.mark.parametrize("ic1_ua, ic2_ua", [(0.39, 4.0), (4.0, 0.39), (0.001, 0.001)])
def test_op_zero_current_state_fails(ic1_ua, ic2_ua):
    with pytest.raises(BenchError, match=r"deck.out: ic[12]_ua = .* \(the zero-current state\)"):
        check_op(op(ic1_ua=ic1_ua, ic2_ua=ic2_ua), load_params(PARAMS), "deck.out")
    check_op(op(ic1_ua=0.41, ic2_ua=0.41), load_params(PARAMS), "deck.out")


def test_op_fed_past_m0_fails():
    # The figures of the operating point that an unclamped amplifier gave (M0 off, g0 near 18 V)
    leak = op(vref_mv=205.94, ic1_ua=3.983, ic2_ua=3.979, i_m0_ua=-6.0e-5)
    with pytest.raises(BenchError, match=r"deck.out: M0 carries -6e-05 uA, less than IC1 \+ IC2"):
        check_op(leak, load_params(PARAMS), "deck.out")
    check_op(op(ic1_ua=4.0, ic2_ua=4.0, i_m0_ua=8.01), load_params(PARAMS), "deck.out")
    with pytest.raises(BenchError, match="V1 is not fed by M0"):
        check_op(op(ic1_ua=4.0, ic2_ua=4.0, i_m0_ua=7.99), load_params(PARAMS), "deck.out")


def test_missing_cells_fail(tmp_path):
    with pytest.raises(BenchError, match=r"nocells/jia_qarray.spice: cell netlist not found"):
        run_bench(PARAMS, tmp_path / "nocells", EN_NV, tmp_path / "run")


def test_cells_of_other_sizes_fail(tmp_path):
    params = write_params(tmp_path / "p.json", m1=8)
    with pytest.raises(BenchError, match=r"jia_qarray.spice: 10 instances XQ1_\*, .*p.json sizes 8"):
        run_bench(params, ROOT / "cells", EN_NV, tmp_path / "run")


@pytest.mark.parametrize("en_nv", [0, -3.0, float("nan"), "32", True])
def test_bad_en_fails(tmp_path, en_nv):
    with pytest.raises(BenchError, match="en_nv must be a positive number"):
        run_bench(PARAMS, ROOT / "cells", en_nv, tmp_path / "run")


def test_render_sets_en_and_includes(tmp_path):
    cells = [ROOT / "cells" / name for name in noise_bench.CELLS]
    text = noise_bench.render(noise_bench.DECK.read_text(), cells, 12.5)
    assert ".param en_nv=12.5 m0_w=" in text
    for path in cells:
        assert f".include {path.resolve()}\n" in text
    with pytest.raises(BenchError, match=r"no single line '.include jia_qarray.spice'"):
        noise_bench.render(text, cells, 12.5)


def test_main_reports_a_bad_input(tmp_path, capsys):
    assert main(["--cells", str(tmp_path / "nocells"), "--runs", str(tmp_path / "run")]) == 1
    assert "nocells/jia_qarray.spice: cell netlist not found" in capsys.readouterr().err


# One real run

@pytest.fixture(scope="module")
def real_run(tmp_path_factory):
    return run_bench(PARAMS, ROOT / "cells", EN_NV, tmp_path_factory.mktemp("noise_bench") / "run")


@pytest.mark.spice_run
def test_real_run_op(real_run):
    op = real_run["op"]
    print(f"VREF {op['vref_mv']:.3f} mV, IC1 {op['ic1_ua']:.4f} uA, IC2 {op['ic2_ua']:.4f} uA")
    assert 200 <= op["vref_mv"] <= 212
    assert op["ic1_ua"] == approx(op["ic2_ua"], rel=0.05)
    assert op["ic2_ua"] == approx(op["ic1_ua"], rel=0.05)


@pytest.mark.spice_run
def test_real_run_amp_noise_is_ren_through_the_ac_gain(real_run):
    # Ren must be En^2 / 4kT, and its share at VREF divided by its own 4kTR the square of the gain from a
    # source in series with the amplifier's input (the deck's ac run)
    ren_ohm = (EN_NV * 1e-9) ** 2 / (4 * K_B * T_K)
    assert real_run["op"]["ren_ohm"] == approx(ren_ohm, rel=1e-3)
    for freq, label in ((10.0, "10"), (1000.0, "1k")):
        gain = real_run["ac"][f"amp_gain_{label}"]
        ratio = real_run["noise"][freq]["groups_v2_per_hz"]["amp"] / (4 * K_B * T_K * ren_ohm)
        print(f"{freq:g} Hz: amp group / 4kTRen = {ratio:.5f}, ac gain^2 = {gain ** 2:.5f}")
        assert ratio == approx(gain ** 2, rel=0.02)


@pytest.mark.spice_run
def test_real_run_r3b_against_its_transimpedance(real_run):
    # R3b's thermal noise is a current 4kT/R3b across it; the deck's second ac run injects 1 A there. At
    # 1 kHz the rppd bars' 1/f noise is still about 5 % of R3b's share, so the thermal sources are compared
    # alone, and the group must be that plus the raw file's 1/f and shot sources of R3b.
    r3b_ohm = load_params(PARAMS)["r3_ohm"]
    assert real_run["op"]["r3b_ohm"] == approx(r3b_ohm, rel=5e-3)
    z_ohm = real_run["ac"]["z_r3b_1k_ohm"]
    hand = 4 * K_B * T_K / r3b_ohm * z_ohm ** 2

    raw = real_run["run_dir"] / RAW
    names, rows = read_raw(raw)
    row = next(r for r in rows if r[0] == 1000.0)
    r3b = [(name, row[k] ** 2) for k, name in enumerate(names) if group_of(name) == "r3b"]
    assert len(r3b) == 21 * 6
    thermal = sum(v for name, v in r3b if name.endswith("thermal noise"))
    rest = sum(v for name, v in r3b if not name.endswith("thermal noise"))
    print(f"R3b at 1 kHz: thermal {thermal:.4e}, hand {hand:.4e}, 1/f and shot {rest:.4e} V^2/Hz")
    assert thermal == approx(hand, rel=0.02)
    assert real_run["noise"][1000.0]["groups_v2_per_hz"]["r3b"] == approx(hand + rest, rel=0.02)


@pytest.mark.spice_run
def test_real_run_groups(real_run):
    for freq in (10.0, 1000.0):
        entry = real_run["noise"][freq]
        assert entry["groups_v2_per_hz"]["other"] == 0
        assert sum(entry["groups_v2_per_hz"].values()) == approx(entry["total_v2_per_hz"], rel=1e-3)
    text = table(real_run)
    print(text)
    assert text.splitlines()[-1].split()[0] == "total"
    assert len(text.splitlines()) == len(GROUPS) + 2


@pytest.mark.spice_run
def test_real_run_unclamped_amplifier_fails(tmp_path, monkeypatch):
    # A plain VCVS instead of the clamped one: the operating point leaves M0 off
    print("the deck with an unclamped amplifier")
    text = noise_bench.DECK.read_text()
    clamped = "Eamp g0 0 table {g0_offset + a_amp*(v(c2) - v(c1a))} = (0, 0) ({vdd}, {vdd})\n"
    assert clamped in text
    deck = tmp_path / "noise_ideal_amp.sp"
    deck.write_text(text.replace(clamped, "Eamp g0x 0 c2 c1a {a_amp}\nVoff g0 g0x dc {g0_offset}\n"))
    monkeypatch.setattr(noise_bench, "DECK", deck)
    with pytest.raises(BenchError, match=r"run/deck.out: M0 carries .* V1 is not fed by M0"):
        run_bench(PARAMS, ROOT / "cells", EN_NV, tmp_path / "run")
