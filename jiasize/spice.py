"""ngspice runner"""
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jiasize.kit import KIT, KitError, ngspice_dir

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
# ngspice reports errors as "Error: ...", "Error on line ...", "ERROR: ..."; a line ending in
# "failed" is taken as an error too (a measure that failed), unless it is a Warning or a Note of a
# convergence aid that the next aid made good ("Warning: Dynamic gmin stepping failed").
ERROR_LINE = re.compile(r"^\s*(error\b|.*\berror:|(?!\s*(warning|note)\b).*\bfailed!?\s*$)", re.I)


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


def with_seed(deck_text, seed):
    """The deck with `.options seed=N` under its title line.

    ngspice draws the kit's agauss() mismatch parameters when it reads the circuit; `set rndseed=N` in
    .spiceinit did not repeat those draws (two runs with one rndseed gave different VBE), while
    `.options seed=N` in the deck does."""
    if not isinstance(seed, int) or isinstance(seed, bool) or seed <= 0:
        raise SpiceError(f"seed must be a positive whole number, got {seed!r}")
    title, _, rest = deck_text.partition("\n")
    return f"{title}\n.options seed={seed}\n{rest}"


def read_table(path, columns):
    """A wrdata table (one header line of vector names with `set wr_vecnames`): {column: [floats]}.
    Column names match without regard to case, as ngspice's vector names do."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: table not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"{path}: table is empty")
    head, rows = [name.lower() for name in lines[0]], lines[1:]

    # Refuse a short row, which a run cut off mid-line leaves, whichever columns are asked for
    for number, row in enumerate(rows, start=2):
        if len(row) != len(head):
            raise SpiceError(f"{path}: line {number} has {len(row)} fields, the header {len(head)}")
    table = {}
    for name in columns:
        if name.lower() not in head:
            raise SpiceError(f"{path}: no column {name} (columns: {' '.join(head)})")
        k = head.index(name.lower())
        try:
            values = [float(row[k]) for row in rows]
        except ValueError:
            raise SpiceError(f"{path}: column {name} has a line that is not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise SpiceError(f"{path}: column {name} holds a value that is not finite")
        table[name] = values
    return table


def run_deck(deck_text, folder, names, kit=KIT, seed=None):
    """Runs one deck in its own folder with the kit's .spiceinit and one thread; returns {name: value}
    for the names asked (names may be empty for a deck that only writes tables)."""
    folder = Path(folder)
    # The folder is the run's own: emptied first, so that no table of an earlier run is read.
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "deck.sp"
    deck.write_text(deck_text if seed is None else with_seed(deck_text, seed))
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
        last = out.strip().splitlines()[-1] if out.strip() else "(no output)"
        raise SpiceError(f"{deck}: ngspice exited with {proc.returncode}: {last}")
    return parse_figures(out, names, deck)


def usable_cores():
    """The cores this process may run on. os.cpu_count() counts the machine's and ignores the
    affinity, so a run started under taskset or in a cpuset would take more cores than it was given."""
    return len(os.sched_getaffinity(0))


def run_many(jobs, workers=None):
    """Runs jobs, each (deck_text, folder, names) or (deck_text, folder, names, seed), at most
    `workers` (default: the usable cores) at once; results in the jobs' order."""
    workers = max(1, min(workers or usable_cores(), len(jobs) or 1))

    def one(job):
        deck_text, folder, names, *seed = job
        return run_deck(deck_text, folder, names, seed=seed[0] if seed else None)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, jobs))
