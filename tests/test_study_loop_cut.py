"""Second review, case R2-1, as a run: the Tian probe in the wire g0 -> M0's gate reads the main loop
only when Cc's g0 plate moves with M0's gate (benches/studies/loop_cut.sp, behavioural)."""
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "studies" / "loop_cut.sp"
FIGURE = re.compile(r"^([a-z_]+)\s*=\s*(\S+)")


def figures(text, names, source):
    """name = value lines; a missing name, an unparsed value or an error line fails, naming the source."""
    found = {}
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.I):
            raise ValueError(f"{source}: ngspice error: {line.strip()}")
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ValueError(f"{source}: {m.group(1)}: unparsed value {m.group(2)!r}") from None
            if not math.isfinite(found[m.group(1)]):
                raise ValueError(f"{source}: {m.group(1)}: not a finite number: {m.group(2)}")
    missing = [n for n in names if n not in found]
    if missing:
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    return found


NAMES = ("pm_gate_cut_deg", "pm_amp_cut_deg", "pm_return_ratio_deg", "ugf_amp_cut_hz", "ugf_return_ratio_hz")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the loop-cut study cannot run")
    folder = tmp_path_factory.mktemp("loop_cut")
    shutil.copy(DECK, folder)
    proc = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL, timeout=120)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return figures(proc.stdout, NAMES, DECK.name)


def test_amp_cut_is_the_return_ratio(run):
    # A second simulation of the same loop: the Tian cut at the amplifier's output against the return
    # ratio of the amplifier's transconductance.
    assert run["pm_amp_cut_deg"] == pytest.approx(run["pm_return_ratio_deg"], abs=0.1)
    assert run["ugf_amp_cut_hz"] == pytest.approx(run["ugf_return_ratio_hz"], rel=1e-3)


def test_main_loop_misses_45_deg(run):
    assert 30 < run["pm_return_ratio_deg"] < 40


def test_gate_cut_reads_far_more_margin(run):
    # The case: the plan's cut passes a loop of 35 degrees as one of over 45.
    assert run["pm_gate_cut_deg"] > 45
    assert run["pm_gate_cut_deg"] - run["pm_return_ratio_deg"] > 30


def test_reader_rejects_missing_garbled_and_error():
    with pytest.raises(ValueError, match="deck.sp: missing pm_amp_cut_deg"):
        figures("pm_gate_cut_deg = 80\n", ("pm_gate_cut_deg", "pm_amp_cut_deg"), "deck.sp")
    with pytest.raises(ValueError, match="unparsed value 'nan-ish'"):
        figures("pm_gate_cut_deg = nan-ish\n", ("pm_gate_cut_deg",), "deck.sp")
    with pytest.raises(ValueError, match="pm_gate_cut_deg: not a finite number"):
        figures("pm_gate_cut_deg = nan\n", ("pm_gate_cut_deg",), "deck.sp")
    with pytest.raises(ValueError, match="ngspice error"):
        figures("Error: no such vector\npm_gate_cut_deg = 80\n", ("pm_gate_cut_deg",), "deck.sp")
