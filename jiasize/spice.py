"""The ngspice runner: one folder per run, the kit's .spiceinit beside the deck, one thread.

Every run gets build/runs/STEP/NAME/ (or a folder the caller names), a copy of the kit's
.spiceinit with `set num_threads=1` added, PDK=ihp-sg13g2 and OMP_NUM_THREADS=1 in its environment.
Figures are read from `name = value` lines. A missing name, an unparsed value, an ngspice error
line, a non-zero exit or an empty output is a SpiceError naming the deck; never a zero. Runs in
parallel are separate processes, at most `nproc` at once. Limits are counts (the decks' points),
never seconds.
"""
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jiasize.kit import KIT, KitError, ngspice_dir

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
# ngspice reports errors as "Error: ...", "Error on line ...", "ERROR: ..."; a measure that fails
# says "meas ... failed" (taken as an error too: a figure it would have printed is then missing).
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:|.*\bfailed!?\s*$)", re.I)


class SpiceError(RuntimeError):
    """A run that gave no trustworthy figures."""


def parse_figures(text, names, source):
    """The named figures of a run's output, as floats."""
    if not text.strip():
        raise SpiceError(f"{source}: empty output")
    for line in text.splitlines():
        if ERROR_LINE.match(line):
            raise SpiceError(f"{source}: ngspice error: {line.strip()}")
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            try:
                value = float(m.group(2))
            except ValueError:
                raise SpiceError(f"{source}: {m.group(1)} = {m.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise SpiceError(f"{source}: {m.group(1)} = {m.group(2)} is not a finite number")
            found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SpiceError(f"{source}: no value printed for {', '.join(missing)}")
    return found


def run_deck(deck_text, folder, names, kit=KIT):
    """Runs one deck in its own folder; returns {name: value} for the names asked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text)
    try:
        init = (ngspice_dir(kit) / ".spiceinit").read_text()
    except (KitError, OSError) as err:
        raise SpiceError(f"{deck}: {err}") from None
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    if shutil.which("ngspice") is None:
        raise SpiceError(f"{deck}: ngspice is not on PATH")
    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    out = proc.stdout + proc.stderr
    (folder / "deck.out").write_text(out)
    if proc.returncode != 0:
        raise SpiceError(f"{deck}: ngspice exited with {proc.returncode}: {out.strip().splitlines()[-1:] or ''}")
    return parse_figures(out, names, deck)


def run_many(jobs, workers=None):
    """Runs (deck_text, folder, names) jobs, at most `workers` (default nproc) at once, in order."""
    workers = max(1, min(workers or os.cpu_count() or 1, len(jobs) or 1))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run_deck(*job), jobs))
