"""The ngspice runner: every way a run can go wrong is an error naming the deck, never a zero."""
import pytest

from jiasize.kit import KitError, kit_root, model_param
from jiasize.spice import SpiceError, parse_figures, run_deck, run_many

GOOD = """runner test: a divider
R1 a 0 1k
R2 b a 1k
V1 b 0 dc 1
.control
op
let va_v = v(a)
print va_v
.endc
.end
"""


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


def test_garbled_deck_fails(tmp_path):
    with pytest.raises(SpiceError):
        run_deck("garbled\nR1 a\n.control\nop\nprint v(a)\n.endc\n.end\n", tmp_path / "r", ("va_v",))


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


from jiasize.spice import read_table, with_seed  # noqa: E402

MISMATCH = """seed test: one npn13G2 unit with the kit's mismatch model
.lib cornerHBT.lib hbt_typ_mismatch
I1 0 b dc 1u
XQ1 b b 0 0 npn13G2 Nx=1
.control
op
let vbe_v = v(b)
print vbe_v
.endc
.end
"""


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
    path = tmp_path / "t.dat"
    path.write_text("v-sweep i(V1)\n")
    with pytest.raises(SpiceError, match="table is empty"):
        read_table(path, ("x",))
    path.write_text("v-sweep i(V1)\n0.1 2e-6\n0.2 abc\n")
    with pytest.raises(SpiceError, match="column i\\(v1\\) has a line that is not a number"):
        read_table(path, ("i(v1)",))
    with pytest.raises(SpiceError, match="no column i\\(V2\\)"):
        read_table(path, ("i(V2)",))
    path.write_text("v-sweep i(V1)\n0.1 nan\n")
    with pytest.raises(SpiceError, match="not finite"):
        read_table(path, ("i(V1)",))
    path.write_text("v-sweep i(V1)\n0.1 2e-6\n0.2 3e-6\n")
    assert read_table(path, ("I(v1)",)) == {"I(v1)": [2e-6, 3e-6]}


def test_failed_lines():
    with pytest.raises(SpiceError, match="ngspice error: meas ugf failed!"):
        parse_figures("meas ugf failed!\nx_v = 1\n", ("x_v",), "d.sp")
    # A convergence aid that failed before the next one succeeded is no error of the run.
    assert parse_figures("Warning: Dynamic gmin stepping failed\nx_v = 1\n", ("x_v",), "d.sp") == {"x_v": 1.0}
