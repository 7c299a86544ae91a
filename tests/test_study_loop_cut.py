"""Loop cut study tests"""
import shutil
from pathlib import Path

import pytest

from jiasize.spice import run_deck

DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "loop_cut.sp"
NAMES = ("pm_gate_cut_deg", "pm_amp_cut_deg", "pm_return_ratio_deg", "ugf_amp_cut_hz", "ugf_return_ratio_hz")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    # The project's runner: a folder of its own, one thread, every failure an error (tests/test_spice.py).
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the loop-cut study cannot run")
    return run_deck(DECK.read_text(), tmp_path_factory.mktemp("loop_cut") / "run", NAMES)


def test_amp_cut_is_the_return_ratio(run):
    # A second simulation of the same loop: the Tian cut at the amplifier's output against the return
    # ratio of the amplifier's transconductance.
    assert run["pm_amp_cut_deg"] == pytest.approx(run["pm_return_ratio_deg"], abs=0.1)
    assert run["ugf_amp_cut_hz"] == pytest.approx(run["ugf_return_ratio_hz"], rel=1e-3)


def test_main_loop_misses_45_deg(run):
    assert 30 < run["pm_return_ratio_deg"] < 40


def test_gate_cut_reads_far_more_margin(run):
    # The cut at M0's gate alone passes a loop of 35 degrees as one of over 45.
    assert run["pm_gate_cut_deg"] > 45
    assert run["pm_gate_cut_deg"] - run["pm_return_ratio_deg"] > 30
