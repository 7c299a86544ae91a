"""wire_check tests"""
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases.wire_check import wire_layouts as cases
from conftest import drawn_qarray
from jiasize.arrays import qarray_pattern
from jiasize.characterise import read_csv
from jiasize.params import load_params
from layout import qarray, wire_check
from layout.common import kit_layers
from layout.wire_check import InputError, Sheets, Source
from layout.wire_network import Network, NetworkError, OpenError

ROOT = Path(__file__).resolve().parent.parent

CASES = ROOT / "tests" / "cases" / "wire_check"
GARBLED_PARAMS = ROOT / "tests" / "cases" / "params" / "garbled.json"
DEVICES = ROOT / "data" / "devices"

# Pin the kit's values (ohm), metal1 and metal2 per square and via1 per cut
HIGH = Sheets(metal1=0.135, metal2=0.103, via1=20.0)
TYPICAL = Sheets(metal1=0.110, metal2=0.088, via1=9.0)
M1, M2, VIA = HIGH.metal1, HIGH.metal2, HIGH.via1


def solve(gds, pin, sources, sheets=HIGH):
    """Figures of one path on a drawn case."""
    layout, top = wire_check.read_gds(gds)
    wiring = wire_check.read_wiring(layout, top, gds)
    network = Network(wiring, [source.point_um for source in sources])
    return network.solve(sheets, pin, sources)


def run_main(gds, params=ROOT / "data" / "bandgap.params.json", devices=DEVICES):
    return wire_check.main(["--gds", str(gds), "--params", str(params), "--devices", str(devices)])


def cli(*args):
    return subprocess.run([sys.executable, "-m", "layout.wire_check", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


# ---- kit values ----
def test_kit_values_are_read_from_magics_tech_file():
    sheets = wire_check.read_sheets()
    print(f"high-end {sheets['high']}, typical {sheets['typical']}")
    assert sheets["high"] == HIGH
    assert sheets["typical"] == TYPICAL


def test_a_tech_file_without_a_value_fails_naming_it(tmp_path):
    path = CASES / "no_high_via1.tech"
    with pytest.raises(InputError, match=rf"{re.escape(str(path))}: no via1 resistance .*\(hrhc\),\(hrlc\)"):
        wire_check.read_sheets(path)
    with pytest.raises(InputError, match=re.escape(str(tmp_path / "absent.tech"))):
        wire_check.read_sheets(tmp_path / "absent.tech")


# ---- drawn cases ----
def test_hand_path(tmp_path):
    gds = cases.hand_path(tmp_path / "hand.gds")
    figures = solve(gds, cases.PIN, [Source("unit", cases.TERMINAL_UM, 1e-6)])
    # Add the parts: strap to the via, the via, the line between its vias, the via, the bus to the pin
    hand_ohm = (9.85 / 0.3) * M1 + VIA + (19.7 / 0.3) * M2 + VIA + (9.55 / 0.6) * M1
    print(f"hand path: {figures.r_ohm:.4f} ohm against {hand_ohm:.4f} ohm by hand")
    assert figures.r_ohm == pytest.approx(hand_ohm, rel=0.01)
    assert figures.worst_v == pytest.approx(hand_ohm * 1e-6, rel=0.01)


def test_two_cuts_in_parallel_give_half_of_one(tmp_path):
    metal_ohm = (9.5 / 1.0) * M1 + (10.0 / 1.0) * M2 + (10.0 / 1.0) * M1
    via_ohm = {}
    for cuts in (1, 2):
        gds = cases.via_pair(tmp_path / f"cuts{cuts}.gds", cuts)
        figures = solve(gds, cases.PIN, [Source("unit", cases.PAIR_TERMINAL_UM, 1e-6)])
        via_ohm[cuts] = (figures.r_ohm - metal_ohm) / 2
        print(f"{cuts} cut(s) a joint: {figures.r_ohm:.4f} ohm, {via_ohm[cuts]:.4f} ohm a joint")
    assert via_ohm[1] == pytest.approx(VIA, rel=1e-6)
    assert via_ohm[2] == pytest.approx(VIA / 2, rel=1e-6)


def test_two_units_give_the_same_result_in_either_order(tmp_path):
    found = {}
    for order in (("near", "far"), ("far", "near")):
        gds = cases.two_units(tmp_path / f"{order[0]}_first.gds", order)
        sources = [Source(name, cases.UNITS_UM[name][0], 1e-6) for name in order]
        found[order] = solve(gds, cases.PIN, sources)
        print(f"{order[0]} drawn first: r_ohm = {found[order].r_ohm:.4f}, worst {found[order].worst_unit} "
              f"at {found[order].worst_v * 1e6:.3f} uV")
    first, second = found.values()
    assert first.r_ohm == pytest.approx(second.r_ohm, rel=1e-9)
    assert first.worst_v == pytest.approx(second.worst_v, rel=1e-9, abs=0)
    assert first.worst_unit == second.worst_unit == "far"


def test_worst_unit_is_the_larger_whichever_is_drawn_first(tmp_path):
    gds = cases.two_units(tmp_path / "near_first.gds", ("near", "far"))
    each = {name: solve(gds, cases.PIN, [Source(name, cases.UNITS_UM[name][0], 1e-6)]).worst_v
            for name in ("near", "far")}
    for order in (("near", "far"), ("far", "near")):
        gds = cases.two_units(tmp_path / f"{order[0]}.gds", order)
        sources = [Source(name, cases.UNITS_UM[name][0], 1e-6) for name in order]
        figures = solve(gds, cases.PIN, sources)
        assert figures.worst_unit == "far"
    assert each["far"] > each["near"]


@pytest.mark.parametrize("share,status,verdict", [(1.002, 1, "FAIL"), (0.998, 0, "PASS")])
def test_limit(tmp_path, capsys, share, status, verdict):
    # Draw the hand path as Q2's emitter path, with the current that puts it just past or just inside
    gds = cases.hand_path(tmp_path / "hand.gds")
    r_ohm = solve(gds, cases.PIN, [Source("unit", cases.TERMINAL_UM, 1e-6)]).r_ohm
    current_a = share * wire_check.LIMIT_UV * 1e-6 / r_ohm
    figures = solve(gds, cases.PIN, [Source("unit", cases.TERMINAL_UM, current_a)])
    effects = wire_check.vref_effects_uv({"VREF": figures.mean_v * 1e6}, 11 / 57)
    assert wire_check.judge("jia_qarray", effects) == status
    out = capsys.readouterr().out
    print(out)
    assert out.strip().endswith(f"limit 100 uV {verdict}")


def test_a_cycle_in_the_parent_table_fails_within_a_count(tmp_path):
    gds = cases.hand_path(tmp_path / "hand.gds")
    layout, top = wire_check.read_gds(gds)
    network = Network(wire_check.read_wiring(layout, top, gds))

    # Close a loop of three nodes, which no union makes
    a, b, c = sorted(network.parent)[:3]
    network.parent.update({a: b, b: c, c: a})
    steps = len(network.parent)
    with pytest.raises(NetworkError, match=rf"hand.gds: jia_qarray: .* cycle .* no root found in {steps} steps"):
        network.find(a)


def test_a_chain_through_every_node_gives_its_root(tmp_path):
    gds = cases.hand_path(tmp_path / "hand.gds")
    layout, top = wire_check.read_gds(gds)
    network = Network(wire_check.read_wiring(layout, top, gds))

    # Chain every node to the next, so the walk from the first takes one step per node
    nodes = sorted(network.parent)
    network.parent.update(zip(nodes, nodes[1:]))
    network.parent[nodes[-1]] = nodes[-1]
    assert network.find(nodes[0]) == nodes[-1]
    assert set(network.parent.values()) == {nodes[-1]}


def metal1_alone(*boxes_um, pin_um):
    """Wiring of Metal1 boxes alone with the pin label VREF, at a 1 nm grid."""
    def doubled(values):
        return tuple(2 * round(v / 0.001) for v in values)
    boxes = {"metal1": [doubled(box) for box in boxes_um], "metal2": [], "via1": []}
    return wire_check.Wiring(Path("hand.gds"), cases.CELL, 0.001, boxes, {cases.PIN: doubled(pin_um)})


def test_a_terminal_on_the_pin_of_one_metal1_box_has_no_drop():
    # With no piece of wire the walk's bound of nodes + 2 is met exactly: one step takes the pin, the next
    # finds nothing left
    wiring = metal1_alone((0.0, 0.0, 10.0, 1.0), pin_um=(0.5, 0.5))
    sources = [Source("unit", (0.5, 0.5), 1e-6)]
    figures = Network(wiring, [source.point_um for source in sources]).solve(HIGH, cases.PIN, sources)
    assert (figures.current_a, figures.mean_v, figures.worst_v, figures.worst_unit) == (1e-6, 0.0, 0.0, "unit")


def open_terminals(count):
    """The OpenError of count terminals on a Metal1 box that no wire joins to the pin's."""
    wiring = metal1_alone((0.0, 0.0, 10.0, 1.0), (0.0, 5.0, 10.0, 6.0), pin_um=(0.5, 0.5))
    sources = [Source(f"u{k}", (float(k), 5.5), 1e-6) for k in range(1, count + 1)]
    network = Network(wiring, [source.point_um for source in sources])
    with pytest.raises(OpenError) as err:
        network.solve(HIGH, cases.PIN, sources)
    return str(err.value)


def test_four_open_terminals_are_listed_in_full():
    shown = "; ".join(f"u{k} at ({k}.000, 5.500) um" for k in range(1, 5))
    assert open_terminals(4) == f"jia_qarray: 4 terminal(s) not connected to pin VREF: {shown}"


def test_five_open_terminals_list_four_and_count_the_fifth():
    shown = "; ".join(f"u{k} at ({k}.000, 5.500) um" for k in range(1, 5))
    assert open_terminals(5) == f"jia_qarray: 5 terminal(s) not connected to pin VREF: {shown}; and 1 more"


def test_open_strap_fails_naming_the_unit(tmp_path):
    gds = cases.hand_path(tmp_path / "open.gds", top_via=False)
    named = r"not connected to pin VREF: Q2 unit at row 3 column 4 emitter at \(0.000, 0.150\) um"
    with pytest.raises(OpenError, match=named):
        solve(gds, cases.PIN, [Source("Q2 unit at row 3 column 4 emitter", cases.TERMINAL_UM, 1e-6)])


def test_a_polygon_fails_naming_the_shape(tmp_path):
    gds = cases.hand_path(tmp_path / "polygon.gds", strap_polygon=True)
    named = r"polygon.gds: jia_qarray has a shape on Metal1.drawing \(8/0\) that is not a rectangle"
    with pytest.raises(InputError, match=named):
        solve(gds, cases.PIN, [Source("unit", cases.TERMINAL_UM, 1e-6)])


def test_sensitivity_signs():
    # Give every path a drop of its own, with R2/R1 = 11/57
    ratio = 11 / 57
    effects = wire_check.vref_effects_uv({"E1": 10.0, "VREF": 7.0, "B1": 3.0, "B2": 2.0, "C1": 5.0, "C2": 4.0}, ratio)
    print(effects)
    assert effects["E1"] == pytest.approx(10.0 * (1 + ratio)) and effects["E1"] > 0
    assert effects["B1"] == pytest.approx(3.0 * (1 + ratio))
    assert effects["VREF"] == pytest.approx(-7.0)
    assert effects["B2"] == pytest.approx(-2.0)
    assert effects["C1"] == 0 and effects["C2"] == 0


# ---- currents ----
def test_beta_is_read_in_ln_ic_and_never_clamped():
    path = DEVICES / "npn13G2_vbe.csv"
    rows = read_csv(path)
    at = {r["ic_ua"]: r["beta"] for r in rows if r["corner"] == "hbt_typ" and r["temp_c"] == 27}
    assert wire_check.beta_at(rows, 0.6, path) == pytest.approx(at[0.6])
    # Read beta at the geometric mean of the adjacent 0.5 and 0.6 uA, halfway between them in ln(IC)
    assert wire_check.beta_at(rows, (0.5 * 0.6) ** 0.5, path) == pytest.approx((at[0.5] + at[0.6]) / 2)
    # Check just outside both ends of the 0.001 to 10 uA table
    for ic_ua in (0.00099, 10.1):
        with pytest.raises(InputError, match=rf"{re.escape(str(path))}: IC = {ic_ua:g} uA a unit is outside"):
            wire_check.beta_at(rows, ic_ua, path)


def test_branch_current_is_vref_over_r3():
    params = {"m1": 8, "n": 14, "r3_units": 16, "rppd_unit_w_um": 1.0, "rppd_unit_l_um": 9.3}
    bar = next(r for r in read_csv(DEVICES / "rppd_unit.csv") if r["corner"] == "res_typ" and r["temp_c"] == 27)
    currents = wire_check.branch_currents(params, DEVICES)
    print(currents)
    assert currents.vref_mv == 200.0
    assert currents.ic_a == pytest.approx(0.2 / (16 * bar["r_ohm"]), rel=1e-6, abs=0)
    assert currents.unit_a("Q2", "emitter", 112) == pytest.approx(currents.ic_a / 112 * (1 + 1 / currents.beta2),
                                                                  rel=1e-6, abs=0)
    assert currents.unit_a("Q1", "base", 8) == pytest.approx(currents.ic_a / 8 / currents.beta1, rel=1e-6, abs=0)


# ---- input that cannot be read ----
def garbled(path):
    path.write_bytes(b"this is no GDS stream\n" * 8)
    return path


@pytest.mark.parametrize("case", ["missing", "empty", "garbled", "no_top_cell"])
def test_unreadable_gds_exits_2_naming_it(tmp_path, capsys, case):
    gds = tmp_path / f"{case}.gds"
    if case == "empty":
        gds.write_bytes(b"")
    elif case == "garbled":
        garbled(gds)
    elif case == "no_top_cell":
        cases.hand_path(gds, cell="fix")
    assert run_main(gds) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"{gds}: " in err


def test_garbled_params_exit_2_naming_them(tmp_path, capsys):
    gds = cases.hand_path(tmp_path / "hand.gds")
    assert run_main(gds, params=GARBLED_PARAMS) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"{GARBLED_PARAMS}: not valid JSON" in err


def test_garbled_table_exits_2_naming_it(tmp_path, capsys):
    gds = cases.hand_path(tmp_path / "hand.gds")
    devices = tmp_path / "devices"
    devices.mkdir()
    (devices / "rppd_unit.csv").write_text((DEVICES / "rppd_unit.csv").read_text())
    (devices / "npn13G2_vbe.csv").write_text((ROOT / "tests" / "cases" / "devices" / "nan.csv").read_text())
    assert run_main(gds, devices=devices) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"{devices / 'npn13G2_vbe.csv'}: " in err


# ---- the drawn (8, 14) array ----
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds, params = drawn_qarray(tmp_path_factory.mktemp("wire_qarray"))
    layout, top = wire_check.read_gds(gds)
    inst = next(top.each_inst())
    unit = qarray.read_unit(layout, layout.cell(inst.cell_index), kit_layers())
    return gds, params, unit


def drawn_terminals(gds, params):
    layout, top = wire_check.read_gds(gds)
    return {name: point for name, _, _, _, point in wire_check.unit_terminals(layout, top, load_params(params), gds)}


def test_terminals_start_on_the_middle_of_each_drawn_strap(drawn):
    gds, params, _ = drawn
    assert qarray_pattern(8, 14)[2][2] == "Q1"
    terminals = drawn_terminals(gds, params)

    # Read the unit cell's ring and emitter pad, and the top cell's straps that start in the unit at (2, 2)
    layout, top = wire_check.read_gds(gds)
    cell = layout.cell(next(top.each_inst()).cell_index)
    layers = kit_layers()
    ring = cell.dbbox_per_layer(layout.find_layer(*layers["Activ.drawing"]))
    pad = cell.dbbox_per_layer(layout.find_layer(*layers["Metal2.drawing"]))
    assert (ring.width(), ring.height()) == pytest.approx((6.3, 6.71), abs=1e-6)
    x0, y0 = 2 * 6.3, 2 * 6.71
    inside = db.DBox(x0 + ring.left, y0 + ring.bottom, x0 + pad.right, y0 + ring.top)
    boxes = [shape.dbbox() for shape in top.shapes(layout.find_layer(*layers["Metal1.drawing"])).each()
             if not shape.is_text()]
    straps = [b for b in boxes if abs(b.height() - 0.3) < 1e-6 and inside.contains(db.DPoint(b.left, b.bottom))
              and inside.contains(db.DPoint(b.left, b.top))]
    by_role = {}
    for strap in straps:
        role = ("collector" if strap.bottom >= y0 + pad.top else "base" if strap.top <= y0 + pad.bottom
                else "emitter")
        by_role.setdefault(role, []).append(strap)
    assert sorted(by_role) == ["base", "collector", "emitter"] and all(len(v) == 1 for v in by_role.values())

    # Take each terminal at its strap's left end, halfway up the 0.3 um strap
    for role, (strap,) in by_role.items():
        hand = (strap.left, (strap.bottom + strap.top) / 2)
        found = terminals[f"Q1 unit at row 2 column 2 {role}"]
        print(f"Q1 (2, 2) {role}: unit_terminals {found[0]:.3f}, {found[1]:.3f} um, by hand {hand[0]:.3f}, "
              f"{hand[1]:.3f} um")
        assert found == pytest.approx(hand, abs=0.003)


def test_one_q1_emitter_path_by_hand(drawn):
    gds, params, unit = drawn
    grid = qarray_pattern(8, 14)
    r, c = next((r, c) for r, row in enumerate(grid) for c, kind in enumerate(row) if kind == "Q1")
    start = drawn_terminals(gds, params)[f"Q1 unit at row {r} column {c} emitter"]
    figures = solve(gds, "VSS", [Source("Q1 unit", start, 1e-6)])

    # Add the strap, its two vias, the line down to the E1 bus and its five vias (a 2 um bus holds 5 cuts
    # at a 0.41 um pitch, 1.83 um, within its 1.89 um less the enclosure), the bus to the bridge under the
    # pin, and the bridge up to the pin, which lies on its top edge
    pitch, w_e1 = 0.41, qarray.bus_w("E1")
    x_line, x1 = qarray.line_x(unit, c, "E1"), unit.activ.left
    y_e1, y_vss = qarray.bus_y(unit, "E1"), qarray.bus_y(unit, "VSS")
    strap_ohm = (x_line - start[0]) / 0.3 * M1

    # The strap lands on the middle of a 0.3 um pad with a via half a pitch above and below
    upper_ohm = pitch / 2 / 0.3 * M1 + VIA + pitch / 0.3 * M2
    lower_ohm = pitch / 2 / 0.3 * M1 + VIA
    pair_ohm = upper_ohm * lower_ohm / (upper_ohm + lower_ohm)
    line_ohm = ((start[1] - pitch / 2) - (y_e1 + 2 * pitch)) / 0.3 * M2

    # Reduce the ladder of five cuts on the bus from the bottom one up
    ladder_ohm = VIA
    for _ in range(4):
        ladder_ohm = VIA * (pitch / 0.3 * M2 + ladder_ohm) / (VIA + pitch / 0.3 * M2 + ladder_ohm)
    bus_ohm = (x_line - (x1 + w_e1 / 2)) / w_e1 * M1
    bridge_ohm = (y_vss - (y_e1 + w_e1 / 4)) / w_e1 * M1
    hand_ohm = strap_ohm + pair_ohm + line_ohm + ladder_ohm + bus_ohm + bridge_ohm
    print(f"Q1 unit at row {r} column {c}: {figures.r_ohm:.4f} ohm, by hand {hand_ohm:.4f} ohm (strap "
          f"{strap_ohm:.3f}, via pair {pair_ohm:.3f}, line {line_ohm:.3f}, bus vias {ladder_ohm:.3f}, bus "
          f"{bus_ohm:.3f}, bridge {bridge_ohm:.3f})")
    assert figures.r_ohm == pytest.approx(hand_ohm, rel=0.02)


LINE = re.compile(r"^wire_check: jia_qarray (\w+) \(.*?\) r_ohm = (\S+) i_ua = (\S+) worst_unit_uv = (\S+) "
                  r"vref_uv = (\S+) typical_r_ohm = (\S+) typical_vref_uv = (\S+) worst_unit = (.*)$")


def test_check_on_the_drawn_array(drawn):
    gds, params, _ = drawn
    proc = cli("--gds", gds, "--params", params)
    print(proc.stdout, proc.stderr)
    assert proc.returncode in (0, 1), proc.stderr
    paths = {m.group(1): m for m in map(LINE.match, proc.stdout.splitlines()) if m}
    assert list(paths) == ["E1", "VREF", "C1", "C2", "B1", "B2"]
    gain = {"E1": 1 + 11 / 57, "B1": 1 + 11 / 57, "VREF": -1, "B2": -1, "C1": 0, "C2": 0}
    total_uv = 0.0
    for name, m in paths.items():
        r_ohm, i_ua, worst_uv, vref_uv, typ_r_ohm = (float(m.group(k)) for k in (2, 3, 4, 5, 6))
        assert r_ohm > typ_r_ohm > 0, f"{name}: the high-end corner must read above the typical"
        assert worst_uv >= r_ohm * i_ua * 0.999
        assert vref_uv == pytest.approx(gain[name] * r_ohm * i_ua, rel=0.01, abs=1e-3)
        total_uv += abs(vref_uv)
    last = proc.stdout.strip().splitlines()[-1]
    verdict = "PASS" if proc.returncode == 0 else "FAIL"
    assert last.endswith(f"limit 100 uV {verdict}")
    assert float(re.search(r"total \|vref\| = (\S+) uV", last).group(1)) == pytest.approx(total_uv, rel=0.01)
    assert (total_uv <= 100) == (proc.returncode == 0)


def test_drawn_array_without_a_pin_label_exits_2(drawn, tmp_path, capsys):
    gds, params, _ = drawn
    edited = cases.edited_qarray(gds, tmp_path / "no_vref_label.gds", drop_label="VREF")
    assert run_main(edited, params) == 2
    err = capsys.readouterr().err
    print(err)
    assert f"{edited}: jia_qarray has no Metal1 pin label VREF" in err


def test_drawn_array_with_an_open_strap_fails_naming_the_unit(drawn, tmp_path, capsys):
    gds, params, unit = drawn
    grid = qarray_pattern(8, 14)
    r, c = next((r, c) for r, row in enumerate(grid) for c, kind in enumerate(row) if kind == "Q2")
    edited = cases.edited_qarray(gds, tmp_path / "open.gds", drop_via_um=cases.emitter_via_um(unit, r, c, "VREF"))
    assert run_main(edited, params) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert f"1 terminal(s) not connected to pin VREF: Q2 unit at row {r} column {c} emitter" in captured.err
    assert " E1 (Q1 emitters to VSS) r_ohm = " in captured.out
    assert " VREF (Q2 emitters to VREF) r_ohm = " not in captured.out
