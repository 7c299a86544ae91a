"""layout/guard_check.py on small layouts drawn here, and on the real jia_qarray."""
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import guard_check  # noqa: E402
import qarray  # noqa: E402
from common import Drawer, new_layout, um  # noqa: E402

from conftest import write_params  # noqa: E402

# Two stand-in bipolars: TRANS boxes as large as npn13G2's (4.9 x 5.31 um), the ring 1 um around them.
DEVICES_UM = [(0.0, 0.0), (8.0, 0.0)]
TRANS_W_UM, TRANS_H_UM = 4.9, 5.31


# A second ring, around the first device only.
SMALL_RING_UM = (-1.0, -1.0, TRANS_W_UM + 1.0, TRANS_H_UM + 1.0)


def draw(path, ring=True, label="VSS", devices=DEVICES_UM, ring_box=None, edit=None, extra_ring=None,
         extra_box=SMALL_RING_UM):
    """A small layout: stand-in bipolars, the guard ring as qarray.py draws it, a labelled strap;
    extra_ring = "first" or "last" draws one more ring at extra_box before or after the main one."""
    layout = new_layout()
    top = layout.create_cell("fix")
    d = Drawer(layout, top)
    if extra_ring == "first":
        qarray.draw_guard_ring(d, *extra_box)
    for x, y in devices:
        d.rect("TRANS.drawing", x, y, x + TRANS_W_UM, y + TRANS_H_UM)
    box = ring_box or (-1.5, -1.5, 8.0 + TRANS_W_UM + 1.5, TRANS_H_UM + 1.5)
    if ring:
        qarray.draw_guard_ring(d, *box)
        # A strap from the ring's inner side, carrying the label, as the VSS bus does in the array.
        d.rect("Metal1.drawing", box[0] - 0.3, -0.6, box[0] + 1.0, -0.2)
    if extra_ring == "last":
        qarray.draw_guard_ring(d, *extra_box)
    if label:
        d.label("Metal1", label, box[0] + 0.5, -0.4)
    if edit:
        edit(layout, top, d)
    layout.write(str(path))
    return path


def expect(proc, passes, rule):
    if passes:
        assert proc.returncode == 0, proc.stderr
    else:
        assert proc.returncode == 1 and rule in proc.stderr, proc.stderr


def run(path, top="fix"):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "guard_check.py"), str(path), top],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


def erase(layout, top, name_list, box_um):
    """Cuts a window out of the named layers (a gap in the ring)."""
    d = Drawer(layout, top)
    cut = db.Region(db.Box(um(box_um[0]), um(box_um[1]), um(box_um[2]), um(box_um[3])))
    for name in name_list:
        li = d.layer(name)
        kept = db.Region(top.shapes(li)) - cut
        top.shapes(li).clear()
        top.shapes(li).insert(kept)


def ring_contacts_bottom(layout, top, d):
    """Contacts of the ring's bottom row, left to right."""
    li = d.layer("Cont.drawing")
    shapes = [s for s in top.shapes(li).each() if s.box.center().y < um(-1.5)]
    return li, sorted(shapes, key=lambda s: s.box.left)


def test_clean_fixture_passes(tmp_path):
    proc = run(draw(tmp_path / "clean.gds"))
    assert proc.returncode == 0, proc.stderr
    assert "2 bipolar devices" in proc.stdout and "PASS fix" in proc.stdout


def test_ring_removed_fails(tmp_path):
    proc = run(draw(tmp_path / "noring.gds", ring=False, label=None))
    assert proc.returncode == 1
    assert "GR.ring: no closed p+ ring" in proc.stderr


def test_ring_with_a_gap_fails(tmp_path):
    gap = lambda ly, top, d: erase(ly, top, ["Activ.drawing", "pSD.drawing", "Metal1.drawing", "Cont.drawing"],
                                   (13.0, 2.0, 16.0, 3.0))  # noqa: E731
    proc = run(draw(tmp_path / "gap.gds", edit=gap))
    assert proc.returncode == 1
    assert "GR.ring: no closed p+ ring" in proc.stderr and "has a gap" in proc.stderr


def test_metal1_gap_alone_fails(tmp_path):
    gap = lambda ly, top, d: erase(ly, top, ["Metal1.drawing", "Cont.drawing"], (13.0, 2.0, 16.0, 3.0))  # noqa: E731
    proc = run(draw(tmp_path / "m1gap.gds", edit=gap))
    assert proc.returncode == 1
    assert "GR.ring: the p+ ring is closed but its Metal1 has a gap" in proc.stderr


def test_contacts_removed_fails(tmp_path):
    def strip(layout, top, d):
        top.shapes(d.layer("Cont.drawing")).clear()
    proc = run(draw(tmp_path / "nocont.gds", edit=strip))
    assert proc.returncode == 1
    assert "GR.cont: the ring is not contacted along its whole length (0 contacts" in proc.stderr


@pytest.mark.parametrize("removed,passes", [(5, True), (6, False)])
def test_contact_gap_at_the_limit(tmp_path, removed, passes):
    # Contacts at a 0.36 um pitch leave 0.2 um between them; taking out 5 leaves 2.0 um (the limit),
    # taking out 6 leaves 2.36 um.
    def thin(layout, top, d):
        li, row = ring_contacts_bottom(layout, top, d)
        mid = len(row) // 2
        for shape in row[mid:mid + removed]:
            top.shapes(li).erase(shape)
    expect(run(draw(tmp_path / f"thin{removed}.gds", edit=thin)), passes, "GR.cont")


def test_device_outside_fails(tmp_path):
    proc = run(draw(tmp_path / "out.gds", devices=DEVICES_UM + [(30.0, 0.0)]))
    assert proc.returncode == 1
    assert "GR.encl: 1 bipolar device(s) outside the ring, one centred at (32.450, 2.655) um" in proc.stderr


@pytest.mark.parametrize("order", ["first", "last"])
def test_the_ring_around_all_is_chosen_in_either_order(tmp_path, order):
    # A second, smaller ring around one device only: the check must judge the ring holding more, drawn
    # before or after it.
    proc = run(draw(tmp_path / f"two_{order}.gds", extra_ring=order,
                    ring_box=(-2.5, -2.5, 8.0 + TRANS_W_UM + 1.5, TRANS_H_UM + 2.5)))
    assert proc.returncode == 0, proc.stderr
    assert "around 2 of 2 devices" in proc.stdout


@pytest.mark.parametrize("order", ["first", "last"])
def test_only_partial_rings_fail_in_either_order(tmp_path, order):
    # The labelled ring encloses the first device only, another ring the second: no ring holds both.
    path = draw(tmp_path / f"partial_{order}.gds", extra_ring=order,
                ring_box=(-1.5, -1.5, TRANS_W_UM + 1.0, TRANS_H_UM + 1.5),
                extra_box=(7.0, -1.0, 8.0 + TRANS_W_UM + 1.0, TRANS_H_UM + 1.0))
    proc = run(path)
    assert proc.returncode == 1
    assert "GR.encl: 1 bipolar device(s) outside the ring" in proc.stderr


@pytest.mark.parametrize("space_um,passes", [(0.28, True), (0.26, False)])
def test_ring_space_to_trans_at_the_limit(tmp_path, space_um, passes):
    box = (-space_um, -1.5, 8.0 + TRANS_W_UM + 1.5, TRANS_H_UM + 1.5)
    expect(run(draw(tmp_path / f"space{space_um}.gds", ring_box=box)), passes, "GR.space")


def test_ring_on_another_net_fails(tmp_path):
    proc = run(draw(tmp_path / "vdd.gds", label="VDD"))
    assert proc.returncode == 1
    assert "GR.net: the ring's Metal1 is on net VDD, not on VSS" in proc.stderr


def test_unlabelled_ring_fails(tmp_path):
    proc = run(draw(tmp_path / "nolabel.gds", label=None))
    assert proc.returncode == 1
    assert "GR.net" in proc.stderr


def test_no_bipolar_fails(tmp_path):
    proc = run(draw(tmp_path / "nodev.gds", devices=[]))
    assert proc.returncode == 1
    assert "GR.dev: no bipolar device" in proc.stderr


def test_missing_gds_fails(tmp_path):
    proc = run(tmp_path / "absent.gds")
    assert proc.returncode == 2
    assert "absent.gds: GDS not found" in proc.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file" * 3)
    proc = run(path)
    assert proc.returncode == 2
    assert "garbled.gds: cannot read the GDS" in proc.stderr


def test_missing_top_cell_fails(tmp_path):
    proc = run(draw(tmp_path / "clean.gds"), top="jia_qarray")
    assert proc.returncode == 2
    assert "no cell named jia_qarray" in proc.stderr


def test_real_array_passes(tmp_path, run_layout):
    params = write_params(tmp_path / "p.json", m1=8, n=14)
    gds = tmp_path / "jia_qarray.gds"
    assert run_layout("layout/qarray.py", params, gds).returncode == 0
    proc = run(gds, top="jia_qarray")
    assert proc.returncode == 0, proc.stderr
    assert "168 bipolar devices (TRANS), 168 npn13G2 instances" in proc.stdout


def test_array_without_its_ring_fails(tmp_path, run_layout):
    # The units' own p+ rings abut into a grid that is closed around each unit; that grid is no guard
    # ring, and the check must not take it for one whose Metal1 has a gap.
    params = write_params(tmp_path / "p.json", m1=8, n=14)
    gds = tmp_path / "jia_qarray.gds"
    assert run_layout("layout/qarray.py", params, gds).returncode == 0
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("jia_qarray")
    d = Drawer(layout, top)
    # Keep the top cell's own shapes inside the ring's inner edge: that takes the ring away alone.
    edge_um = qarray.GUARD_W_UM + qarray.GUARD_PSD_ENC_UM
    inner = top.dbbox().enlarged(-edge_um, -edge_um)
    keep = db.Region(db.Box(um(inner.left), um(inner.bottom), um(inner.right), um(inner.top)))
    for name in ("Activ.drawing", "pSD.drawing", "Metal1.drawing", "Cont.drawing"):
        kept = db.Region(top.shapes(d.layer(name))) & keep
        top.shapes(d.layer(name)).clear()
        top.shapes(d.layer(name)).insert(kept)
    assert top.dbbox().width() < 92.0 - 1.0
    layout.write(str(gds))
    proc = run(gds, top="jia_qarray")
    assert proc.returncode == 1
    assert "GR.ring: no closed p+ ring" in proc.stderr
