"""Guard ring check tests"""
import subprocess
import sys
from pathlib import Path

import pytest

from cases.layout.guard_ring_layouts import (DEVICES_UM, TRANS_H_UM, TRANS_W_UM, cut_metal1, cut_ring, draw,
                                      strip_contacts, strip_guard_ring, strip_psd, thin_contacts, write_garbled)
from conftest import write_params

ROOT = Path(__file__).resolve().parent.parent


def expect(proc, passes, rule):
    if passes:
        assert proc.returncode == 0, proc.stderr
    else:
        assert proc.returncode == 1 and rule in proc.stderr, proc.stderr


def run(path, top="fix"):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "guard_check.py"), str(path), top],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)


def test_clean_fixture_passes(tmp_path):
    proc = run(draw(tmp_path / "clean.gds"))
    assert proc.returncode == 0, proc.stderr
    assert "2 bipolar devices" in proc.stdout and "PASS fix" in proc.stdout


def test_ring_removed_fails(tmp_path):
    expect(run(draw(tmp_path / "noring.gds", ring=False, label=None)), False, "GR.ring: no closed p+ ring")


def test_ring_with_a_gap_fails(tmp_path):
    proc = run(draw(tmp_path / "gap.gds", edit=cut_ring))
    expect(proc, False, "GR.ring: no closed p+ ring")
    assert "has a gap" in proc.stderr


def test_metal1_gap_alone_fails(tmp_path):
    proc = run(draw(tmp_path / "m1gap.gds", edit=cut_metal1))
    expect(proc, False, "GR.ring: the p+ ring is closed but its Metal1 has a gap")


def test_contacts_removed_fails(tmp_path):
    proc = run(draw(tmp_path / "nocont.gds", edit=strip_contacts))
    expect(proc, False, "GR.cont: the ring is not contacted along its whole length (0 contacts")


def test_ring_without_psd_fails(tmp_path):
    # Activ without pSD is n+ (the kit's default doping): no substrate tie, whatever its contacts
    expect(run(draw(tmp_path / "nopsd.gds", edit=strip_psd)), False, "GR.ring: no closed p+ ring")


@pytest.mark.parametrize("removed,passes", [(5, True), (6, False)])
def test_contact_gap_at_the_limit(tmp_path, removed, passes):
    # Contacts at a 0.36 um pitch leave 0.2 um between them. Taking out 5 leaves 2.0 um (the limit),
    # and taking out 6 leaves 2.36 um.
    expect(run(draw(tmp_path / f"thin{removed}.gds", edit=thin_contacts(removed))), passes, "GR.cont")


def test_device_outside_fails(tmp_path):
    proc = run(draw(tmp_path / "out.gds", devices=DEVICES_UM + [(30.0, 0.0)]))
    expect(proc, False, "GR.encl: 1 bipolar device(s) outside the ring, one centred at (32.450, 2.655) um")


@pytest.mark.parametrize("order", ["first", "last"])
def test_the_ring_around_all_is_chosen_in_either_order(tmp_path, order):
    # Judge the ring that holds more, whether a second, smaller ring around one device only is drawn
    # before or after it
    proc = run(draw(tmp_path / f"two_{order}.gds", extra_ring=order,
                    ring_box=(-2.5, -2.5, 8.0 + TRANS_W_UM + 1.5, TRANS_H_UM + 2.5)))
    assert proc.returncode == 0, proc.stderr
    assert "around 2 of 2 devices" in proc.stdout


@pytest.mark.parametrize("order", ["first", "last"])
def test_only_partial_rings_fail_in_either_order(tmp_path, order):
    # Enclose the first device in the labelled ring and the second in another, so that no ring holds both
    path = draw(tmp_path / f"partial_{order}.gds", extra_ring=order,
                ring_box=(-1.5, -1.5, TRANS_W_UM + 1.0, TRANS_H_UM + 1.5),
                extra_box=(7.0, -1.0, 8.0 + TRANS_W_UM + 1.0, TRANS_H_UM + 1.0))
    expect(run(path), False, "GR.encl: 1 bipolar device(s) outside the ring")


@pytest.mark.parametrize("space_um,passes", [(0.28, True), (0.26, False)])
def test_ring_space_to_trans_at_the_limit(tmp_path, space_um, passes):
    box = (-space_um, -1.5, 8.0 + TRANS_W_UM + 1.5, TRANS_H_UM + 1.5)
    expect(run(draw(tmp_path / f"space{space_um}.gds", ring_box=box)), passes, "GR.space")


def test_ring_on_another_net_fails(tmp_path):
    proc = run(draw(tmp_path / "vdd.gds", label="VDD"))
    expect(proc, False, "GR.net: the ring's Metal1 is on net VDD, not on VSS")


def test_unlabelled_ring_fails(tmp_path):
    expect(run(draw(tmp_path / "nolabel.gds", label=None)), False, "GR.net")


def test_no_bipolar_fails(tmp_path):
    expect(run(draw(tmp_path / "nodev.gds", devices=[])), False, "GR.dev: no bipolar device")


def test_missing_gds_fails(tmp_path):
    proc = run(tmp_path / "absent.gds")
    assert proc.returncode == 2
    assert "absent.gds: GDS not found" in proc.stderr


def test_garbled_gds_fails(tmp_path):
    proc = run(write_garbled(tmp_path / "garbled.gds"))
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
    # The units' own p+ rings abut into a grid that is closed around each unit. That grid is no guard
    # ring, and the check must not take it for one whose Metal1 has a gap.
    params = write_params(tmp_path / "p.json", m1=8, n=14)
    gds = tmp_path / "jia_qarray.gds"
    assert run_layout("layout/qarray.py", params, gds).returncode == 0
    assert strip_guard_ring(gds) < 92.0 - 1.0
    expect(run(gds, top="jia_qarray"), False, "GR.ring: no closed p+ ring")
