"""Bench deck tests"""
import math
import re
import tomllib
from dataclasses import replace

import pytest

from conftest import ROOT, device_line, replace_instance
from jiasize.netlist import write_cells
from jiasize.params import load_params
from jiasize.spice import read_table, run_many

BENCHES = ROOT / "benches"
PARAMS = ROOT / "data" / "bandgap.params.json"
CONFIG = ROOT / "signoff" / "bandgap.toml"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
CELLS = ("jia_qarray", "jia_rarray", "jia_amp", "jia_startup", "jia_bandgap")
PRINTED = {
    "op": ("vref_mv", "iq_ua", "i_startup_na"),
    "tc": ("tc_ppm", "vref_27_mv", "vref_min_mv", "vref_max_mv"),
    "line": ("line_mv_per_v", "vref_min_mv", "vref_max_mv"),
    "noise": ("en_1k_nv", "f_1k_hz", "vpp_01_10_uv"),
    "psrr": ("psrr_10k_db", "f_10k_hz", "psrr_10_db", "psrr_1k_db", "psrr_100k_db"),
}
# The benches whose supply is the input source of a noise or ac analysis
AC_SUPPLY = ("noise", "psrr")
WORKERS = 3


def deck_text(name):
    return (BENCHES / f"{name}.sp").read_text()


def control_lines(text):
    m = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", text, re.M | re.S)
    assert m, "a .control block"
    return [line.strip() for line in m.group(1).splitlines() if line.strip() and not line.startswith("*")]


def printed_names(text):
    names = []
    for line in control_lines(text):
        if line.startswith("print "):
            names += line.split()[1:]
    return names


# ---- deck texts ----

@pytest.mark.parametrize("name", sorted(PRINTED))
def test_deck_starts_with_a_title_and_its_parameters(name):
    print(f"reading benches/{name}.sp")
    lines = deck_text(name).splitlines()
    title = lines[0]
    assert title.strip() and not title.startswith(("*", ".", "X", "V")), "the first line is the title"
    first_dot = next(line for line in lines[1:] if line.strip() and not line.startswith("*"))
    assert re.match(r"^\.param vdd=1\.2 cl=10p$", first_dot), "the supply and the load come first"


@pytest.mark.parametrize("name", sorted(PRINTED))
def test_deck_feeds_the_cell_from_vdd_and_loads_vref(name):
    lines = deck_text(name).splitlines()
    assert ("Vdd vdd 0 dc {vdd} ac 1" if name in AC_SUPPLY else "Vdd vdd 0 dc {vdd}") in lines
    assert "Xdut vdd 0 vref jia_bandgap" in lines
    assert "CL vref 0 {cl}" in lines
    assert not any(line.lower().startswith(".temp") for line in lines), "signoff sets the temperature"
    for cell in CELLS:
        assert f".include ../cells/{cell}.spice" in lines


@pytest.mark.parametrize("name", sorted(PRINTED))
def test_deck_prints_its_figures(name):
    assert printed_names(deck_text(name))[:len(PRINTED[name])] == list(PRINTED[name])


def test_noise_deck_reads_1k_from_a_point_of_its_own():
    lines = control_lines(deck_text("noise"))
    assert "noise v(vref) vdd lin 1 1k 1k" in lines
    assert "noise v(vref) vdd dec 20 0.1 10" in lines
    assert "let vpp_01_10_uv = 6*onoise_total*1e6" in lines
    # The one-point run must come first: its spectrum is the current plot only until the next run
    assert lines.index("noise v(vref) vdd lin 1 1k 1k") < lines.index("let en_1k_nv = onoise_spectrum*1e9") \
        < lines.index("noise v(vref) vdd dec 20 0.1 10")


def test_psrr_deck_reads_each_frequency_from_a_point_of_its_own():
    lines = control_lines(deck_text("psrr"))
    for label, freq in (("10k", "10k"), ("10", "10"), ("1k", "1k"), ("100k", "100k")):
        run = f"ac lin 1 {freq} {freq}"
        figure = f"let psrr_{label}_db = -db(v(vref)/v(vdd))"
        print(f"psrr_{label}_db read right after '{run}'")
        assert lines[lines.index(run) + 1] == figure


def test_every_row_reads_a_printed_figure():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert set(benches) == set(PRINTED)
    for row in config.get("spec", []) + limits["spec"]:
        bench, _, figure = row["figure"].partition(".")
        if bench in benches:
            print(f"row {row['name']} reads {bench}.{figure}")
            assert figure in PRINTED[bench]


def test_op_sense_string_matches_the_sizes():
    params = load_params(PARAMS)
    text = deck_text("op")
    (line,) = [line for line in text.splitlines() if line.startswith(".param su_sense_units=")]
    found = dict(re.findall(r"\b(su_sense_units|rppd_w|rppd_l)=(\S+)", line))
    assert int(found["su_sense_units"]) == params["su_sense_units"], "benches/op.sp is stale: rerun the sizes"
    assert found["rppd_w"] == f"{params['rppd_unit_w_um']:g}u"
    assert found["rppd_l"] == f"{params['rppd_unit_l_um']:g}u"


# ---- runs with the kit ----

def render(name, cells_dir, temp_c=27, vdd=1.2, edit=None, shunt=False):
    """A bench deck with the cells by absolute path, a temperature and a supply; shunt adds the
    rshunt option of signoff/bandgap.toml."""
    text = deck_text(name)
    for cell in CELLS:
        text = text.replace(f".include ../cells/{cell}.spice\n", f".include {cells_dir / cell}.spice\n")
    title, _, rest = text.partition("\n")
    rest, found = re.subn(r"^\.param vdd=1\.2 ", f".param vdd={vdd!r} ", rest, flags=re.M)
    assert found == 1
    text = f"{title}\n.temp {temp_c}\n{rest}"
    if shunt:
        text = text.replace(f"{title}\n", f"{title}\n.options rshunt=1e12\n", 1)
    return edit(text) if edit else text


@pytest.fixture(scope="module")
def cells_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    print(f"writing the cells from {PARAMS} into {folder}")
    write_cells(PARAMS, folder)
    return folder


def run_jobs(jobs):
    print(f"running {len(jobs)} ngspice decks on {WORKERS} workers")
    return run_many(jobs, workers=WORKERS)


@pytest.mark.spice_run
def test_tc_against_op_runs(cells_dir, tmp_path):
    # An op run every 5 C finds the box within the curvature between steps
    temps = sorted(set(range(-20, 106, 5)) | {27, 105})
    jobs = [(render("tc", cells_dir), tmp_path / "tc", PRINTED["tc"])]
    jobs += [(render("op", cells_dir, temp_c=t), tmp_path / f"op_{t}", ("vref_mv",)) for t in temps]
    tc, *ops = run_jobs(jobs)
    vref = {t: op["vref_mv"] for t, op in zip(temps, ops)}
    box_ppm = (max(vref.values()) - min(vref.values())) / (vref[27] * 125) * 1e6
    print(f"tc_ppm {tc['tc_ppm']:.3f} swept, {box_ppm:.3f} from {len(temps)} op runs")

    assert tc["vref_27_mv"] == pytest.approx(vref[27], abs=0.01)
    assert tc["vref_min_mv"] <= min(vref[-20], vref[105]) + 0.01
    assert tc["vref_max_mv"] >= max(vref.values()) - 0.01
    # The printed figures carry seven digits, about 0.1 uV of VREF
    assert tc["tc_ppm"] == pytest.approx((tc["vref_max_mv"] - tc["vref_min_mv"]) / (tc["vref_27_mv"] * 125) * 1e6,
                                         rel=1e-3)
    assert tc["tc_ppm"] == pytest.approx(box_ppm, rel=0.05)


@pytest.mark.spice_run
def test_line_against_op_runs(cells_dir, tmp_path):
    jobs = [(render("line", cells_dir), tmp_path / "line", PRINTED["line"])]
    jobs += [(render("op", cells_dir, vdd=v), tmp_path / f"op_{v}", ("vref_mv",)) for v in (1.14, 1.32)]
    line, low, high = run_jobs(jobs)
    by_hand = abs(high["vref_mv"] - low["vref_mv"]) / 0.18
    print(f"line_mv_per_v {line['line_mv_per_v']:.4f} swept, {by_hand:.4f} from op runs at 1.14 and 1.32 V")

    assert line["vref_min_mv"] == pytest.approx(min(low["vref_mv"], high["vref_mv"]), abs=0.01)
    assert line["vref_max_mv"] == pytest.approx(max(low["vref_mv"], high["vref_mv"]), abs=0.01)
    assert line["line_mv_per_v"] == pytest.approx(by_hand, rel=0.02)


def sensed(text):
    """The deck with zero-volt sources in the injector's wire and the cell's VSS pin."""
    text = text.replace("Xdut vdd 0 vref jia_bandgap\n", "Xdut vdd vss_pin vref jia_bandgap\nVgnd vss_pin 0 dc 0\n")
    text = re.sub(r"^(print .*)$", r"let i_wire_na = i(v.xdut.xstartup.vsense)*1e9\nlet i_gnd_ua = i(vgnd)*1e6\n"
                  r"\1 i_wire_na i_gnd_ua", text, count=1, flags=re.M)
    return text


def sensed_startup(cells_dir, folder):
    """A copy of the cells with a zero-volt source between the injector and its sense string."""
    folder.mkdir()
    for cell in CELLS:
        (folder / f"{cell}.spice").write_text((cells_dir / f"{cell}.spice").read_text())
    path = folder / "jia_startup.spice"

    def cut(device):
        assert device.nodes[0] == "inj"
        return "Vsense inj inj_wire dc 0\n" + device_line(replace(device, nodes=("inj_wire",) + device.nodes[1:]))

    path.write_text(replace_instance(path.read_text(), "XRS_0", cut))
    return folder


def gate_on_vdd(device):
    """The injector MS4 with its gate on VDD, so that it is held off."""
    assert device.nodes == ("inj", "y", "VDD", "VDD")
    return device_line(replace(device, nodes=("inj", "VDD", "VDD", "VDD")))


@pytest.mark.spice_run
def test_op_currents_against_sense_sources(cells_dir, tmp_path):
    cells = sensed_startup(cells_dir, tmp_path / "cells")
    names = PRINTED["op"] + ("i_wire_na", "i_gnd_ua")
    jobs = [(render("op", cells, temp_c=t, vdd=v, edit=sensed), tmp_path / f"op_{t}_{v}", names)
            for t, v in ((-20, 1.14), (105, 1.32))]
    for op in run_jobs(jobs):
        print(f"i_startup_na {op['i_startup_na']:.4g} against {op['i_wire_na']:.4g} in the wire; "
              f"iq_ua {op['iq_ua']:.4f} against {op['i_gnd_ua']:.4f} out of VSS")
        assert op["i_startup_na"] == pytest.approx(op["i_wire_na"], rel=0.005, abs=0.01)
        assert op["iq_ua"] == pytest.approx(op["i_gnd_ua"], rel=1e-4)
        assert op["iq_ua"] > 0


@pytest.mark.spice_run
def test_off_injector_reads_its_leakage(cells_dir, tmp_path):
    # Hold MS4 off, so that the string carries only its leakage (pA): the drop is then microvolts
    cells = sensed_startup(cells_dir, tmp_path / "cells")
    path = cells / "jia_startup.spice"
    path.write_text(replace_instance(path.read_text(), "XMS4", gate_on_vdd))
    names = PRINTED["op"] + ("i_wire_na", "i_gnd_ua")
    jobs = [(render("op", cells, temp_c=t, vdd=1.32, edit=sensed), tmp_path / f"op_{t}", names) for t in (27, 105)]
    for op in run_jobs(jobs):
        print(f"i_startup_na {op['i_startup_na']:.6g} against {op['i_wire_na']:.6g} in the wire")
        assert 0 < op["i_startup_na"] < 1
        assert op["i_startup_na"] == pytest.approx(op["i_wire_na"], rel=0.01, abs=1e-5)


def with_dense_spectrum(text):
    """The noise deck with a third run, 200 points a decade over the band, written as a table.
    The deck's runs leave noise1 (1 kHz), noise2 and noise3 (the band), so this one's spectrum is noise4."""
    run = ("noise v(vref) vdd dec 200 0.1 10\nsetplot noise4\nset wr_singlescale\nset wr_vecnames\n"
           "wrdata dense.dat onoise_spectrum\n")
    assert text.count(".endc\n") == 1
    return text.replace(".endc\n", run + ".endc\n")


def with_1k_in_a_sweep(text):
    """The noise deck with a decade sweep through 1 kHz, its point there printed. It follows the dense run,
    so its spectrum is noise6."""
    run = ("noise v(vref) vdd dec 10 100 10k\nsetplot noise6\n"
           "let k = 10\nlet f_swept_hz = frequency[k]\nlet en_swept_nv = onoise_spectrum[k]*1e9\n"
           "print f_swept_hz en_swept_nv\n")
    return text.replace(".endc\n", run + ".endc\n")


def trapezoid_vpp_uv(freqs_hz, density_v):
    """6 x rms in uV from a spectrum in V/rtHz, by trapezoids of S^2 f over ln f."""
    power = [s * s * f for f, s in zip(freqs_hz, density_v)]
    total = sum((power[k] + power[k + 1]) / 2 * math.log(freqs_hz[k + 1] / freqs_hz[k])
                for k in range(len(freqs_hz) - 1))
    return 6 * math.sqrt(total) * 1e6


def test_trapezoid_of_a_flat_and_a_one_over_f_spectrum():
    print("6 x rms of a flat 1 uV/rtHz over 0.1 to 10 Hz, and of 1 uV/rtHz at 1 Hz falling as 1/sqrt(f)")
    freqs = [0.1 * 10 ** (k / 200) for k in range(401)]
    assert trapezoid_vpp_uv(freqs, [1e-6] * len(freqs)) == pytest.approx(6 * math.sqrt(9.9), rel=1e-4)
    assert trapezoid_vpp_uv(freqs, [1e-6 / math.sqrt(f) for f in freqs]) == pytest.approx(
        6 * math.sqrt(math.log(100)), rel=1e-9)


@pytest.mark.spice_run
def test_noise_band_against_a_denser_spectrum(cells_dir, tmp_path):
    edit = lambda text: with_1k_in_a_sweep(with_dense_spectrum(text))
    names = PRINTED["noise"] + ("f_swept_hz", "en_swept_nv")
    (noise,) = run_jobs([(render("noise", cells_dir, edit=edit, shunt=True), tmp_path / "noise", names)])
    table = read_table(tmp_path / "noise" / "dense.dat", ("frequency", "onoise_spectrum"))
    freqs, density = table["frequency"], table["onoise_spectrum"]
    assert len(freqs) == 401
    assert freqs[0] == pytest.approx(0.1, rel=1e-9) and freqs[-1] == pytest.approx(10, rel=1e-6)
    summed = trapezoid_vpp_uv(freqs, density)
    print(f"vpp_01_10_uv {noise['vpp_01_10_uv']:.5g} from ngspice, {summed:.5g} by trapezoids over "
          f"{len(freqs)} points; en_1k_nv {noise['en_1k_nv']:.5g} at {noise['f_1k_hz']:.9g} Hz, "
          f"{noise['en_swept_nv']:.5g} at the swept point {noise['f_swept_hz']:.9g} Hz")

    assert noise["f_1k_hz"] == 1000.0
    assert noise["vpp_01_10_uv"] == pytest.approx(summed, rel=0.02)
    assert noise["f_swept_hz"] == pytest.approx(1000, rel=1e-6)
    assert noise["en_1k_nv"] == pytest.approx(noise["en_swept_nv"], rel=1e-3)


def noise_lf_row():
    """The noise_lf row of the limits file."""
    (row,) = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "noise_lf"]
    return row


@pytest.mark.spice_run
@pytest.mark.xfail(strict=True, reason="known miss, signoff/pending todo:stretch:noise_lf: the amplifier's 1/f "
                   "noise lifts the band over 10 uVpp at 105 C")
def test_noise_band_at_105_c_is_within_its_row(cells_dir, tmp_path):
    # The band grows with temperature, so 105 C at tt stands for the row's hottest end
    row = noise_lf_row()
    assert 105 in row["at"]["temp"] and row["at"]["vdd"] == 1.2 and "corners" not in row
    (noise,) = run_jobs([(render("noise", cells_dir, temp_c=105, shunt=True), tmp_path / "noise",
                          PRINTED["noise"])])
    print(f"vpp_01_10_uv {noise['vpp_01_10_uv']:.5g} at tt, 105 C, 1.2 V against at most {row['max']:g} uVpp")
    assert noise["vpp_01_10_uv"] <= row["max"]


def with_supply_sine(text, amplitude_v, freq_hz):
    """The psrr deck as a transient: a sine on VDD, VREF and VDD written on a fixed 0.5 us step."""
    text = text.replace("Vdd vdd 0 dc {vdd} ac 1\n", f"Vdd vdd 0 dc {{vdd}} ac 1 sin({{vdd}} {amplitude_v!r} {freq_hz!r})\n")
    # Solve to 1e-6 of VREF: the response is about 2 uV on 206 mV, below the default tolerances
    run = (".control\noption reltol=1e-6 vntol=1e-12 abstol=1e-15\ntran 0.5u 1.2m 0 0.5u\n"
           "linearize v(vref) v(vdd)\nset wr_singlescale\nset wr_vecnames\nwrdata tran.dat v(vref) v(vdd)\n")
    return text.replace(".control\n", run, 1)


def amplitude(times, values, freq_hz, start, stop):
    """The amplitude of one frequency over whole periods from start to stop, by correlation."""
    points = [(t, v) for t, v in zip(times, values) if start <= t < stop]
    mean = sum(v for _, v in points) / len(points)
    cos = sum((v - mean) * math.cos(2 * math.pi * freq_hz * t) for t, v in points) * 2 / len(points)
    sin = sum((v - mean) * math.sin(2 * math.pi * freq_hz * t) for t, v in points) * 2 / len(points)
    return math.hypot(cos, sin)


def test_amplitude_of_a_known_sine():
    print("amplitude of 3 uV at 10 kHz on 0.2 V, over the last 5 of 20 periods")
    times = [k * 0.5e-6 for k in range(4000)]
    values = [0.2 + 3e-6 * math.sin(2 * math.pi * 1e4 * t + 0.7) + 1e-6 * math.sin(2 * math.pi * 3e4 * t)
              for t in times]
    assert amplitude(times, values, 1e4, 1.5e-3, 2e-3) == pytest.approx(3e-6, rel=1e-6)


@pytest.mark.spice_run
def test_psrr_against_a_transient(cells_dir, tmp_path):
    edit = lambda text: with_supply_sine(text, 1e-3, 1e4)
    (psrr,) = run_jobs([(render("psrr", cells_dir, edit=edit, shunt=True), tmp_path / "psrr", PRINTED["psrr"])])
    table = read_table(tmp_path / "psrr" / "tran.dat", ("time", "v(vref)", "v(vdd)"))
    # Read the last 5 periods, 0.7 ms after the sine begins, and the 5 before them
    vref = amplitude(table["time"], table["v(vref)"], 1e4, 0.7e-3, 1.2e-3)
    vdd = amplitude(table["time"], table["v(vdd)"], 1e4, 0.7e-3, 1.2e-3)
    settled = amplitude(table["time"], table["v(vref)"], 1e4, 0.2e-3, 0.7e-3)
    by_transient = -20 * math.log10(vref / vdd)
    print(f"psrr_10k_db {psrr['psrr_10k_db']:.3f} from ac at {psrr['f_10k_hz']:.9g} Hz, {by_transient:.3f} from "
          f"{vref * 1e6:.4g} uV on VREF for {vdd * 1e3:.4g} mV on VDD; "
          f"10 Hz {psrr['psrr_10_db']:.2f}, 1 kHz {psrr['psrr_1k_db']:.2f}, 100 kHz {psrr['psrr_100k_db']:.2f} dB")

    assert psrr["f_10k_hz"] == 10000.0
    assert vdd == pytest.approx(1e-3, rel=1e-3)
    assert vref == pytest.approx(settled, rel=0.01), "VREF's response has not settled"
    assert psrr["psrr_10k_db"] == pytest.approx(by_transient, abs=1.0)
    assert psrr["psrr_10_db"] > psrr["psrr_1k_db"] > psrr["psrr_10k_db"] > psrr["psrr_100k_db"]
