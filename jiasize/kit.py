"""The process kit on this machine: where it lies and what its model files say.

Only the ihp-sg13g2 kit under $PDK_ROOT is used; any other name is an error that names what was
looked for, never a silent fallback to the machine's default PDK.
"""
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    """A kit, folder or model parameter that is not where it should be."""


def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: the process kit cannot be found")
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported: jiasize runs on {KIT} only")
    path = Path(root) / kit
    if not path.is_dir():
        raise KitError(f"{path}: kit {kit} is not installed under PDK_ROOT")
    return path


def ngspice_dir(kit=KIT):
    path = kit_root(kit) / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise KitError(f"{path / '.spiceinit'}: the kit's ngspice set-up is missing")
    return path


def model_param(lib_file, name, section=None, subckt=None, kit=KIT):
    """A .param value from one of the kit's model files, as a float: within a .lib section or a
    .subckt, if one is named (several devices of a file may use the same parameter name)."""
    path = ngspice_dir(kit) / "models" / lib_file
    try:
        text = path.read_text(errors="replace")
    except OSError as err:
        raise KitError(f"{path}: cannot read the model file: {err.strerror}") from None
    if section is not None:
        m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.S | re.I)
        if not m:
            raise KitError(f"{path}: no section .lib {section}")
        text = m.group(1)
    if subckt is not None:
        m = re.search(rf"^\.subckt\s+{re.escape(subckt)}\s(.*?)^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise KitError(f"{path}: no .subckt {subckt}")
        text = m.group(1)
    m = re.search(rf"(?:^|[\s+]){re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not m:
        where = f" in section {section}" if section else f" in .subckt {subckt}" if subckt else ""
        raise KitError(f"{path}: no parameter {name}{where}")
    try:
        return float(m.group(1))
    except ValueError:
        raise KitError(f"{path}: {name} = {m.group(1)!r} is not a number") from None
