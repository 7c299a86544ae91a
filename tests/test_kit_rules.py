"""Kit layout rule tests"""
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import drawn_qarray
from cases.kit_rules.kit_rule_layouts import (TOP, nplus, nplus_polygon, pplus, rect, tie, wide_pair,
                                              write)
from layout import kit_rules
from layout.common import LayoutError, RuleError, kit_klayout_dir, kit_layers

ROOT = Path(__file__).resolve().parent.parent

RULE_NAMES = ["LU.b"] + [rule.name for rule in kit_rules.SPACING_RULES]
LINE = re.compile(r"kit_rules: (\S+) (\S+) (\w+) = (none.*?|inf.*?|[\d.]+) limit_um = (\S+)"
                  r"(?: at \((\S+), (\S+)\))? (PASS|FAIL)$")


def measure(path, top=TOP):
    """(names of the failed rules, {rule: (figure or None, where or None, verdict)}) from check."""
    lines = []
    try:
        kit_rules.check(str(path), top, log=lines.append)
        failed = []
        assert lines[-1] == f"kit_rules: PASS {top}"
    except RuleError as err:
        failed = str(err).split(", ")
    results = {}
    for line in lines:
        print(line)
        m = LINE.match(line)
        if m:
            value = None if m[4].startswith("none") else float(m[4].split()[0])
            where = (float(m[6]), float(m[7])) if m[6] else None
            results[m[2]] = (value, where, m[8])
    assert list(results) == RULE_NAMES, lines
    assert failed == [name for name, result in results.items() if result[2] == "FAIL"]
    return failed, results


def run(path, top=TOP):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "kit_rules.py"), str(path), top],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


# Rule table

def test_table_pins_the_rule_values():
    assert kit_rules.LU_B.limit_um == 20
    table = {rule.name: (rule.layer, rule.space_um, rule.wide_um, rule.run_um) for rule in kit_rules.SPACING_RULES}
    expected = {"M1.e": ("Metal1", 0.22, 0.3, 1.0), "M1.f": ("Metal1", 0.6, 10, 10),
                "TM2.bR": ("TopMetal2", 5, 5, 50)}
    for n in range(2, 6):
        expected[f"M{n}.e"] = (f"Metal{n}", 0.24, 0.39, 1.0)
        expected[f"M{n}.f"] = (f"Metal{n}", 0.6, 10, 10)
    assert table == expected


def test_table_matches_the_kit_deck():
    path = kit_klayout_dir() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    deck = json.loads(path.read_text())["drc_rules"]
    assert kit_rules.LU_B.limit_um == float(deck[kit_rules.LU_B.key])
    for rule in kit_rules.SPACING_RULES:
        print(f"{rule.name}: {rule.space_um} {rule.wide_um} {rule.run_um} against {rule.key} in {path.name}")
        assert rule.space_um == float(deck[rule.key])
        assert rule.wide_um == float(deck[f"{rule.key}_w"])
        assert rule.run_um == float(deck[f"{rule.key}_cr"])


def test_every_rule_cites_the_layout_rules():
    for rule in [kit_rules.LU_B, *kit_rules.SPACING_RULES]:
        assert rule.source.startswith("SG13G2 Layout Rules, ")


def test_missing_layer_names_the_layer_file():
    with pytest.raises(LayoutError, match=r"sg13g2\.lyp: layer Nothing\.drawing not found"):
        kit_layers(("Nothing.drawing",))


# LU.b

@pytest.mark.parametrize("distance_um,passes", [(19.9, True), (20.1, False)])
def test_lu_b_at_the_limit(tmp_path, distance_um, passes):
    # Measure from the contact's right edge at x = 0.16 to the far end of the N+ box
    far_um = 0.16 + distance_um
    path = write(tmp_path / "lu.gds", tie(0.0, 0.0), nplus(far_um - 0.3, 0.0, far_um, 0.16))
    failed, results = measure(path)
    assert results["LU.b"] == (distance_um, (far_um, 0.0), "PASS" if passes else "FAIL")
    assert failed == ([] if passes else ["LU.b"])


@pytest.mark.parametrize("contact,metal", [(False, True), (True, False)])
def test_near_p_plus_without_contact_or_metal_is_no_tie(tmp_path, contact, metal):
    # p+ Activ 5 um from the N+ with only one of contact and Metal1, and a full tie 25 um away
    path = write(tmp_path / "near.gds", nplus(0.0, 0.0, 0.3, 0.16), tie(5.3, 0.0, contact=contact, metal=metal),
                 tie(25.3, 0.0))
    failed, results = measure(path)
    assert results["LU.b"][0] == 25.3
    assert failed == ["LU.b"]


def test_near_full_tie_passes(tmp_path):
    path = write(tmp_path / "near.gds", nplus(0.0, 0.0, 0.3, 0.16), tie(5.3, 0.0), tie(25.3, 0.0))
    failed, results = measure(path)
    assert results["LU.b"][0] == 5.3 and failed == []


def test_uncontacted_p_plus_fails(tmp_path):
    path = write(tmp_path / "bare.gds", nplus(0.0, 0.0, 0.3, 0.16), pplus(5.3, -0.07, 6.3, 0.23),
                 tie(25.3, 0.0))
    failed, results = measure(path)
    assert results["LU.b"][0] == 25.3 and failed == ["LU.b"]


def test_p_plus_grid_joined_to_a_far_tie_fails(tmp_path):
    # The p+ Activ runs from 5 um of the N+ to the tie 25 um away and is one polygon with it
    path = write(tmp_path / "grid.gds", nplus(0.0, 0.0, 0.3, 0.16), pplus(5.3, -0.07, 25.5, 0.23),
                 tie(25.3, 0.0))
    failed, results = measure(path)
    assert results["LU.b"][0] == 25.3 and failed == ["LU.b"]


@pytest.mark.parametrize("cover", ["NWell.drawing", "pSD.drawing", "nSD.block", "PWell.block"])
def test_covered_activ_is_not_n_plus(tmp_path, cover):
    path = write(tmp_path / "cover.gds", tie(0.0, 0.0), nplus(3.16, 0.0, 3.46, 0.16),
                 nplus(50.0, 0.0, 50.3, 0.16, cover=cover))
    failed, results = measure(path)
    assert results["LU.b"][0] == 3.3 and failed == []


def test_uncovered_far_activ_fails(tmp_path):
    path = write(tmp_path / "bare.gds", tie(0.0, 0.0), nplus(3.16, 0.0, 3.46, 0.16), nplus(50.0, 0.0, 50.3, 0.16))
    failed, results = measure(path)
    assert results["LU.b"][0] == 50.14 and failed == ["LU.b"]


def test_no_n_plus_passes_as_none(tmp_path):
    failed, results = measure(write(tmp_path / "none.gds", tie(0.0, 0.0)))
    assert results["LU.b"] == (None, None, "PASS") and failed == []


def test_no_tie_fails_as_infinite(tmp_path):
    path = write(tmp_path / "notie.gds", nplus(0.0, 0.0, 0.3, 0.16), tie(5.0, 0.0, contact=False))
    lines = []
    with pytest.raises(RuleError, match="LU.b"):
        kit_rules.check(str(path), TOP, log=lines.append)
    assert "LU.b worst_um = inf (no contacted tie found) limit_um = 20 FAIL" in "\n".join(lines)


@pytest.mark.parametrize("order", [(25.0, 30.0), (30.0, 25.0)])
def test_worst_of_two_in_either_order(tmp_path, order):
    boxes = [nplus(0.16 + d - 0.3, 0.0, 0.16 + d, 0.16) for d in order]
    failed, results = measure(write(tmp_path / "two.gds", tie(0.0, 0.0), *boxes))
    assert results["LU.b"][:2] == (30.0, (30.16, 0.0))


def test_diagonal_corner_against_hand_figure(tmp_path):
    # Contact corner at the origin, far N+ corner at (12, 16): sqrt(12^2 + 16^2) = 20 um, where a
    # Manhattan distance gives 28
    path = write(tmp_path / "diag.gds", tie(-0.16, -0.16), nplus(10.0, 14.0, 12.0, 16.0))
    failed, results = measure(path)
    worst_um, where, verdict = results["LU.b"]
    assert abs(worst_um - 20.0) <= 0.005 and where == (12.0, 16.0) and verdict == "PASS"


def test_interior_worst_point_against_hand_figure(tmp_path):
    # Two contact corners 40 um apart and an N+ strip 15.3 um above them: the farthest point is the
    # middle of the strip's top edge, sqrt(20^2 + 15.3^2) from both, and no corner of the strip
    path = write(tmp_path / "mid.gds", tie(-0.16, -0.16), tie(40.0, -0.16), nplus(2.0, 15.0, 38.0, 15.3))
    failed, results = measure(path)
    worst_um, (x_um, y_um), _ = results["LU.b"]
    assert abs(worst_um - math.hypot(20.0, 15.3)) <= 0.005
    assert abs(x_um - 20.0) <= 0.005 and abs(y_um - 15.3) <= 0.005


def test_far_contacts_change_nothing(tmp_path):
    # The interior case again among 30 more ties beyond it: only the two near ones may count
    far = [tie(100.0 + 2.0 * k, 50.0) for k in range(30)]
    path = write(tmp_path / "crowd.gds", *far, tie(-0.16, -0.16), tie(40.0, -0.16), nplus(2.0, 15.0, 38.0, 15.3))
    failed, results = measure(path)
    worst_um, (x_um, y_um), _ = results["LU.b"]
    assert abs(worst_um - math.hypot(20.0, 15.3)) <= 0.005 and abs(x_um - 20.0) <= 0.005


@pytest.mark.parametrize("mirror", [False, True])
def test_ties_unequally_near_both_ends(tmp_path, mirror):
    # A 40 um strip with a tie 0.5 um beyond one end and one 3 um beyond the other: the farthest point
    # lies where both are 21.75 um away, which only counts if the farther tie is kept
    def x(value):
        return 40.0 - value if mirror else value
    ties = [tie(min(x(-0.5), x(-0.66)), 0.0), tie(min(x(43.0), x(43.16)), 0.0)]
    failed, results = measure(write(tmp_path / "ends.gds", *ties, nplus(0.0, 0.0, 40.0, 0.16)))
    worst_um, (x_um, _), verdict = results["LU.b"]
    assert abs(worst_um - 21.75) <= 0.005 and abs(x_um - x(21.25)) <= 0.005 and verdict == "FAIL"


def test_slanted_n_plus_against_hand_figure(tmp_path):
    # The far corner (16, 1) of a polygon with a slanted side, sqrt(16^2 + 1^2) from the contact corner
    path = write(tmp_path / "slant.gds", tie(-0.16, -0.16),
                 nplus_polygon([(10.0, 0.0), (10.0, 4.0), (12.0, 4.0), (16.0, 1.0), (16.0, 0.0)]))
    failed, results = measure(path)
    assert abs(results["LU.b"][0] - math.hypot(16.0, 1.0)) <= 0.005


# Space beside wide lines

SPACING_CASES = [
    # rule, metal, width, space, run, neighbour width, passes
    ("M1.e", "Metal1", 0.31, 0.21, 1.1, 0.2, False),
    ("M1.e", "Metal1", 0.31, 0.23, 1.1, 0.2, True),
    ("M1.e", "Metal1", 0.31, 0.21, 0.9, 0.2, True),
    ("M1.e", "Metal1", 0.30, 0.21, 20.0, 0.2, True),
    ("M3.e", "Metal3", 0.40, 0.23, 1.1, 0.2, False),
    ("M3.e", "Metal3", 0.40, 0.25, 1.1, 0.2, True),
    ("M3.e", "Metal3", 0.40, 0.23, 0.9, 0.2, True),
    ("M3.e", "Metal3", 0.39, 0.23, 20.0, 0.2, True),
    ("M1.f", "Metal1", 10.01, 0.59, 10.1, 1.0, False),
    ("M1.f", "Metal1", 10.01, 0.61, 10.1, 1.0, True),
    ("M1.f", "Metal1", 10.01, 0.59, 9.9, 1.0, True),
    ("M1.f", "Metal1", 10.0, 0.59, 20.0, 1.0, True),
    ("M4.f", "Metal4", 10.01, 0.59, 10.1, 1.0, False),
    ("M4.f", "Metal4", 10.01, 0.61, 10.1, 1.0, True),
    ("TM2.bR", "TopMetal2", 5.01, 4.99, 50.1, 2.0, False),
    ("TM2.bR", "TopMetal2", 5.01, 5.01, 50.1, 2.0, True),
    ("TM2.bR", "TopMetal2", 5.01, 4.99, 49.9, 2.0, True),
    ("TM2.bR", "TopMetal2", 5.0, 4.99, 100.0, 2.0, True),
]


@pytest.mark.parametrize("rule,metal,width_um,space_um,run_um,neighbour_um,passes", SPACING_CASES)
def test_space_beside_wide_line(tmp_path, rule, metal, width_um, space_um, run_um, neighbour_um, passes):
    path = write(tmp_path / "wide.gds", wide_pair(metal, width_um, space_um, run_um, neighbour_um))
    failed, results = measure(path)
    assert failed == ([] if passes else [rule])
    if not passes:
        assert results[rule][0] == space_um


def test_pair_is_placed_in_the_gap(tmp_path):
    path = write(tmp_path / "run.gds", wide_pair("Metal1", 0.31, 0.21, 1.1, 0.2))
    failed, results = measure(path)
    value, (x_um, y_um), verdict = results["M1.e"]
    assert (value, verdict) == (0.21, "FAIL")
    assert abs(x_um - (3 * 1.1 + 4.0) / 2) <= 0.005 and abs(y_um - (0.31 + 0.21 / 2)) <= 0.005


@pytest.mark.parametrize("overlap_um,passes", [(1.1, False), (0.9, True)])
def test_run_is_the_overlap_of_the_facing_edges(tmp_path, overlap_um, passes):
    # A 5 um long neighbour past the end of the wide line runs beside it for overlap_um only
    path = write(tmp_path / "end.gds", rect("Metal1.drawing", 0.0, 0.0, 10.0, 0.31),
                 rect("Metal1.drawing", 10.0 - overlap_um, 0.52, 15.0 - overlap_um, 0.72))
    failed, results = measure(path)
    assert failed == ([] if passes else ["M1.e"])


@pytest.mark.parametrize("metal,width_um,rule", [("Metal1", 0.31, "M1.e"), ("Metal1", 12.0, "M1.f"),
                                                 ("Metal2", 2.0, "M2.e"), ("TopMetal2", 6.0, "TM2.bR")])
def test_wide_line_alone_finds_nothing(tmp_path, metal, width_um, rule):
    # No false zero space from a wide line's own edges, and a notch of a wide L shape stays clear
    path = write(tmp_path / "alone.gds", rect(f"{metal}.drawing", 0.0, 0.0, 120.0, width_um),
                 rect(f"{metal}.drawing", 0.0, 0.0, width_um, 60.0))
    failed, results = measure(path)
    assert results[rule] == (None, None, "PASS") and failed == []


def test_two_wide_lines_are_paired(tmp_path):
    # Both lines are wide, so each is in the wide layer as well as in the metal
    path = write(tmp_path / "both.gds", rect("Metal1.drawing", 0.0, 0.0, 1.0, 5.0),
                 rect("Metal1.drawing", 1.21, 0.0, 3.0, 5.0))
    failed, results = measure(path)
    assert results["M1.e"][0] == 0.21 and failed == ["M1.e"]


def test_notch_in_a_wide_line_is_a_space(tmp_path):
    path = write(tmp_path / "notch.gds", rect("Metal1.drawing", 0.0, 0.0, 20.0, 2.0),
                 rect("Metal1.drawing", 0.0, 2.0, 1.0, 5.0), rect("Metal1.drawing", 1.21, 2.0, 3.0, 5.0))
    failed, results = measure(path)
    assert results["M1.e"][0] == 0.21 and failed == ["M1.e"]


@pytest.mark.parametrize("spaces_um", [(0.20, 0.19), (0.19, 0.20)])
def test_least_of_two_in_either_order(tmp_path, spaces_um):
    draws = [wide_pair("Metal1", 0.31, space, 1.1, 0.2, below=below) for space, below in zip(spaces_um, (False, True))]
    failed, results = measure(write(tmp_path / "two.gds", *draws))
    assert results["M1.e"][0] == 0.19 and failed == ["M1.e"]


@pytest.mark.parametrize("spaces_um", [(0.20, 0.19), (0.19, 0.20)])
def test_least_of_two_on_one_side_in_either_order(tmp_path, spaces_um):
    # Two neighbours above the same wide line, drawn left to right and right to left
    draws = []
    for space, x_um in zip(spaces_um, (2.0, 6.0)):
        y_um = 0.31 + space
        draws.append(rect("Metal1.drawing", x_um, y_um, x_um + 1.1, y_um + 0.2))
    draws.append(rect("Metal1.drawing", 0.0, 0.0, 10.0, 0.31))
    failed, results = measure(write(tmp_path / "side.gds", *draws))
    assert results["M1.e"][0] == 0.19 and failed == ["M1.e"]


# Input that cannot be read

def test_missing_gds_fails(tmp_path):
    proc = run(tmp_path / "absent.gds")
    assert proc.returncode == 2 and "absent.gds: GDS not found" in proc.stderr


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    proc = run(path)
    assert proc.returncode == 2 and "empty.gds: the GDS is empty" in proc.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 3)
    proc = run(path)
    assert proc.returncode == 2 and "garbled.gds: cannot read the GDS" in proc.stderr


def test_missing_top_cell_fails(tmp_path):
    proc = run(write(tmp_path / "other.gds", tie(0.0, 0.0)), top="jia_qarray")
    assert proc.returncode == 2 and "other.gds: no cell named jia_qarray" in proc.stderr


# Command line

def test_command_line_pass(tmp_path):
    proc = run(write(tmp_path / "pass.gds", tie(0.0, 0.0), nplus(3.16, 0.0, 3.46, 0.16),
                     wide_pair("Metal1", 0.31, 0.23, 1.1, 0.2, y_um=10.0)))
    print(proc.stdout)
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert [LINE.match(line)[2] for line in lines[1:-1]] == RULE_NAMES
    assert "LU.b worst_um = 3.300 limit_um = 20 at (3.460, 0.000) PASS" in lines[1]
    assert "M1.e least_space_um = 0.230 limit_um = 0.22 at " in proc.stdout
    assert "M3.e least_space_um = none within 1.2 um limit_um = 0.24 PASS" in proc.stdout
    assert lines[-1] == "kit_rules: PASS case"


def test_command_line_fail(tmp_path):
    proc = run(write(tmp_path / "fail.gds", tie(0.0, 0.0), nplus(20.0, 0.0, 21.16, 0.16),
                     wide_pair("Metal1", 0.31, 0.21, 1.1, 0.2, y_um=10.0)))
    print(proc.stdout)
    assert proc.returncode == 1, proc.stderr
    lines = proc.stdout.splitlines()
    assert [LINE.match(line)[2] for line in lines[1:-1]] == RULE_NAMES
    assert "LU.b worst_um = 21.000 limit_um = 20 at (21.160, 0.000) FAIL" in lines[1]
    assert "M1.e least_space_um = 0.210 limit_um = 0.22 at " in proc.stdout
    assert lines[-1] == "kit_rules: FAIL case: LU.b, M1.e"


# jia_qarray against a hand figure

def test_qarray_lu_b_against_hand_figure(tmp_path):
    # The N+ collector strip of a unit lies under the rail of the p+ band above its row. Its bottom edge
    # is the farthest part: the gap to the rail's contacts, taken from the drawn coordinates, plus at
    # most half the 0.2 um space between two contacts sideways.
    gds, _ = drawn_qarray(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("jia_qarray")
    layers = kit_layers()
    unit = next(layout.cell(i.cell_index) for i in top.each_inst() if layout.cell(i.cell_index).name.startswith("npn13G2"))
    activ = db.Region(unit.shapes(layout.find_layer(*layers["Activ.drawing"]))).merged()
    strip = min((p.bbox() for p in activ.each()), key=lambda b: b.area()).to_dtype(layout.dbu)
    conts = [s.dbbox() for s in top.shapes(layout.find_layer(*layers["Cont.drawing"])).each()]
    above = min(b.bottom for b in conts if b.bottom > strip.top and abs(b.center().x - strip.center().x) < 3)
    gap_um = above - strip.bottom
    hand_um = math.hypot(gap_um, 0.1)
    _, results = measure(gds, "jia_qarray")
    worst_um, where, verdict = results["LU.b"]
    print(f"hand: contacts from y = {above:.3f} um, strip bottom y = {strip.bottom:.3f} um, "
          f"gap {gap_um:.3f} um, worst at most {hand_um:.3f} um; kit_rules {worst_um} at {where}")
    assert gap_um == pytest.approx(2.52, abs=1e-6)
    assert gap_um - 0.005 <= worst_um <= hand_um + 0.005
    assert verdict == "PASS"
