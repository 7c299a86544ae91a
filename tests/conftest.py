"""Shared test helpers"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def kit_klayout_dir():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "klayout"


def run_klayout(script, params, out, **env_over):
    """Runs a layout script with the klayout program and the kit's PCells; returns the process."""
    if shutil.which("klayout") is None:
        pytest.fail("the klayout program is not on PATH: the layout tests cannot run")
    if not kit_klayout_dir().is_dir():
        pytest.fail(f"{kit_klayout_dir()}: the kit's klayout folder is missing")
    # A temporary folder of the run's own: the kit's PCell library writes a fixed name there.
    tmp = Path(str(out) + ".tmp.d")
    tmp.mkdir(parents=True, exist_ok=True)
    # KLayout's own Python does not see the venv, so the script imports the packages from ROOT.
    env = dict(os.environ, KLAYOUT_PATH=str(kit_klayout_dir()), PDK="ihp-sg13g2", TMPDIR=str(tmp),
               KLAYOUT_PYTHONPATH=str(ROOT), **env_over)
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / script), "-rd", f"params={params}",
                           "-rd", f"out={out}"], cwd=ROOT, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=300)


@pytest.fixture
def run_layout():
    return run_klayout


def write_params(path, **values):
    """A params file: the committed one with some values changed."""
    import json
    params = json.loads((ROOT / "data" / "bandgap.params.json").read_text())
    params.update(values)
    path.write_text(json.dumps(params))
    return path


def drawn_qarray(folder, m1=8, n=14):
    """(GDS, params file) of jia_qarray drawn for m1 and N in a folder."""
    params = write_params(folder / "p.json", m1=m1, n=n)
    gds = folder / "jia_qarray.gds"
    proc = run_klayout("layout/qarray.py", params, gds)
    assert proc.returncode == 0, proc.stderr
    return gds, params


def pytest_configure(config):
    config.addinivalue_line("markers", "spice_run: runs ngspice on a kit deck (seconds); select with -m spice_run")


def device_line(device):
    """One instance as a single SPICE line."""
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return f"{device.name} {' '.join(device.nodes)} {device.model} {params}".rstrip()


def replace_instance(text, name, edit):
    """The cell's text with one instance, its line and its '+' continuations, replaced by edit(Device): the
    same edit works on the direct writer's one-line instances and on Hdl21's continued ones."""
    from jiasize.netlist import read_cell
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == name.upper()]
    assert len(starts) == 1, f"{name}: {len(starts)} instances of that name"
    end = starts[0] + 1
    while end < len(lines) and lines[end].lstrip().startswith("+"):
        end += 1
    _, _, (device,) = read_cell("\n".join([".subckt one"] + lines[starts[0]:end] + [".ends"]), name)
    return "\n".join(lines[:starts[0]] + [edit(device)] + lines[end:]) + "\n"
