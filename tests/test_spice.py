"""ngspice runner tests"""
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from jiasize import spice
from jiasize.kit import KitError, kit_root, model_param
from jiasize.spice import SpiceError, parse_figures, read_table, run_deck, run_many, with_seed

CASES = Path(__file__).resolve().parent / "cases" / "spice"
GOOD = (CASES / "divider.sp").read_text()


def test_good_deck(tmp_path):
    assert run_deck(GOOD, tmp_path / "good", ("va_v",)) == {"va_v": pytest.approx(0.5)}
    assert (tmp_path / "good" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")


def test_missing_name(tmp_path):
    with pytest.raises(SpiceError, match=r"deck.sp: no value printed for vb_v"):
        run_deck(GOOD, tmp_path / "r", ("va_v", "vb_v"))


def test_ngspice_error_line(tmp_path):
    deck = GOOD.replace("let va_v = v(a)", "let va_v = v(nosuchnode)")
    with pytest.raises(SpiceError, match="ngspice error"):
        run_deck(deck, tmp_path / "r", ("va_v",))


def test_unparsed_and_nan_values():
    with pytest.raises(SpiceError, match="x_v = '1.0.0' is not a number"):
        parse_figures("x_v = 1.0.0\n", ("x_v",), "d.sp")
    with pytest.raises(SpiceError, match="x_v = nan is not a finite number"):
        parse_figures("x_v = nan\n", ("x_v",), "d.sp")


def test_empty_output():
    with pytest.raises(SpiceError, match="d.sp: empty output"):
        parse_figures("  \n", ("x_v",), "d.sp")


def test_nonzero_exit_fails_though_the_value_printed(tmp_path):
    with pytest.raises(SpiceError, match="deck.sp: ngspice exited with 3"):
        run_deck((CASES / "quit_3.sp").read_text(), tmp_path / "r", ("va_v",))


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_deck((CASES / "garbled_deck.sp").read_text(), tmp_path / "r", ("va_v",))


def test_wrong_kit_names_it(tmp_path):
    with pytest.raises(SpiceError, match="kit 'nokit' is not supported"):
        run_deck(GOOD, tmp_path / "r", ("va_v",), kit="nokit")
    with pytest.raises(KitError, match="kit 'nokit' is not supported"):
        kit_root("nokit")


def test_missing_kit_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SpiceError, match="ihp-sg13g2: kit ihp-sg13g2 is not installed under PDK_ROOT"):
        run_deck(GOOD, tmp_path / "r", ("va_v",))


def test_run_many_keeps_order(tmp_path):
    decks = [(GOOD.replace("R1 a 0 1k", f"R1 a 0 {k}k"), tmp_path / f"r{k}", ("va_v",)) for k in (1, 3)]
    assert [r["va_v"] for r in run_many(decks, workers=2)] == [pytest.approx(0.5), pytest.approx(0.75)]


def test_pool_follows_the_affinity(monkeypatch):
    # Three usable cores on an eight-core machine: the pool must hold three workers.
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1, 2})
    monkeypatch.setattr(os, "cpu_count", lambda: 8)
    sizes = []

    class Recording(ThreadPoolExecutor):
        def __init__(self, max_workers):
            sizes.append(max_workers)
            super().__init__(max_workers=max_workers)
    monkeypatch.setattr(spice, "ThreadPoolExecutor", Recording)
    monkeypatch.setattr(spice, "run_deck", lambda deck_text, folder, names, seed=None: {})
    spice.run_many([("deck", f"r{k}", ()) for k in range(6)])
    assert sizes == [3]


def test_usable_cores_under_taskset():
    if shutil.which("taskset") is None:
        pytest.fail("taskset is not on PATH: the affinity test cannot run")
    code = "from jiasize.spice import usable_cores; print(usable_cores())"
    proc = subprocess.run(["taskset", "-c", "0", sys.executable, "-c", code], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)
    assert proc.returncode == 0, proc.stderr
    assert proc.stdout.strip() == "1"


def test_model_param_reads_sections_and_fails_plainly():
    assert model_param("cornerRES.lib", "rsh_rppd", section="res_typ") == 260.0
    assert model_param("cornerRES.lib", "rsh_rppd", section="res_wcs") == 286.0
    assert model_param("resistors_mod.lib", "rzspec", subckt="rppd") == pytest.approx(35e-6)
    with pytest.raises(KitError, match="no section .lib res_nosuch"):
        model_param("cornerRES.lib", "rsh_rppd", section="res_nosuch")
    with pytest.raises(KitError, match="no parameter rsh_nosuch"):
        model_param("cornerRES.lib", "rsh_nosuch", section="res_typ")
    with pytest.raises(KitError, match="nosuch.lib: cannot read"):
        model_param("nosuch.lib", "x")
    # Check that an expression fails whole rather than reading its first factor
    assert model_param("cornerCAP.lib", "cap_carea", section="cap_typ") == pytest.approx(1.5e-15, rel=1e-6, abs=0)
    with pytest.raises(KitError, match="cap_carea = '0.9\\*1.5E-15' is not a number"):
        model_param("cornerCAP.lib", "cap_carea", section="cap_bcs")


MISMATCH = (CASES / "npn_mismatch.sp").read_text()


def test_a_seed_repeats_its_draw_and_another_differs(tmp_path):
    a = run_deck(MISMATCH, tmp_path / "a", ("vbe_v",), seed=1009)["vbe_v"]
    b = run_deck(MISMATCH, tmp_path / "b", ("vbe_v",), seed=1009)["vbe_v"]
    c = run_deck(MISMATCH, tmp_path / "c", ("vbe_v",), seed=1013)["vbe_v"]
    assert a == b and a != c


@pytest.mark.parametrize("seed", [0, -3, 1.5, True])
def test_bad_seed(seed):
    with pytest.raises(SpiceError, match="seed must be a positive whole number"):
        with_seed("title\n.end\n", seed)


def test_run_folder_is_emptied_first(tmp_path):
    folder = tmp_path / "r"
    folder.mkdir()
    (folder / "stale.dat").write_text("v-sweep x\n1 2\n")
    run_deck(GOOD, folder, ("va_v",))
    assert not (folder / "stale.dat").exists()


def test_read_table_failures(tmp_path):
    with pytest.raises(SpiceError, match="t.dat: table not written"):
        read_table(tmp_path / "t.dat", ("x",))
    with pytest.raises(SpiceError, match="header_only.dat: table is empty"):
        read_table(CASES / "header_only.dat", ("x",))
    with pytest.raises(SpiceError, match="column i\\(v1\\) has a line that is not a number"):
        read_table(CASES / "garbled.dat", ("i(v1)",))
    with pytest.raises(SpiceError, match="no column i\\(V2\\)"):
        read_table(CASES / "garbled.dat", ("i(V2)",))
    with pytest.raises(SpiceError, match="nan.dat: column i\\(V1\\) holds a value that is not finite"):
        read_table(CASES / "nan.dat", ("i(V1)",))
    assert read_table(CASES / "good.dat", ("I(v1)",)) == {"I(v1)": [2e-6, 3e-6]}


@pytest.mark.parametrize("column", ["v-sweep", "i(V2)"])
def test_short_last_row_fails_whichever_column_is_read(column):
    with pytest.raises(SpiceError, match="short_row.dat: line 3 has 2 fields, the header 3"):
        read_table(CASES / "short_row.dat", (column,))


def test_failed_lines():
    with pytest.raises(SpiceError, match="ngspice error: meas ugf failed!"):
        parse_figures("meas ugf failed!\nx_v = 1\n", ("x_v",), "d.sp")
    # A convergence aid that failed before the next one succeeded is no error of the run.
    assert parse_figures("Warning: Dynamic gmin stepping failed\nx_v = 1\n", ("x_v",), "d.sp") == {"x_v": 1.0}
