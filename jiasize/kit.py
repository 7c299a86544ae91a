"""Process kit and limits"""
import os
import re
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    """A kit, folder or model parameter that is not where it should be."""


def kit_root(kit=KIT):
    # Refuse any other kit by name: the machine's default PDK names another one.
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


def _model_text(lib_file, name, section, subckt, kit):
    """(path, the parameter's text as written) from one of the kit's model files."""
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
    # Take the whole value up to the next space, or a quoted one whole: an expression such as
    # 0.9*1.5E-15 must fail as a number, not read 0.9
    m = re.search(rf"(?:^|[\s+]){re.escape(name)}\s*=\s*('[^'\n]*'|\{{[^}}\n]*\}}|\S+)", text, re.M)
    if not m:
        where = f" in section {section}" if section else f" in .subckt {subckt}" if subckt else ""
        raise KitError(f"{path}: no parameter {name}{where}")
    return path, m.group(1)


def model_param(lib_file, name, section=None, subckt=None, kit=KIT):
    """A .param value from one of the kit's model files, as a float: within a .lib section or a
    .subckt, if one is named (several devices of a file may use the same parameter name)."""
    path, text = _model_text(lib_file, name, section, subckt, kit)
    try:
        return float(text)
    except ValueError:
        raise KitError(f"{path}: {name} = {text!r} is not a number") from None


def _evaluate(node, names, path, text):
    import ast
    import operator
    binary = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
              ast.Pow: operator.pow}
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id not in names:
            raise KitError(f"{path}: {text!r} needs {node.id}, which was not given")
        return float(names[node.id])
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _evaluate(node.operand, names, path, text)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in binary:
        return binary[type(node.op)](_evaluate(node.left, names, path, text), _evaluate(node.right, names, path, text))
    raise KitError(f"{path}: {text!r} holds a term other than numbers, names and + - * / **")


def model_expression(lib_file, name, section=None, subckt=None, kit=KIT, **names):
    """A .param or model parameter that may be a quoted expression ('6.00E-9*(4/Nx)'), evaluated with
    the instance parameters given as names (Nx=1)."""
    import ast
    path, text = _model_text(lib_file, name, section, subckt, kit)
    body = text.strip("'\"{}")
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError:
        raise KitError(f"{path}: {name} = {text!r} is not an expression") from None
    try:
        return _evaluate(tree.body, names, path, text)
    except ZeroDivisionError:
        raise KitError(f"{path}: {name} = {text!r} divides by zero") from None


LIMITS_PATH = Path(__file__).resolve().parent.parent / "signoff" / "bandgap.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SIDES = ("typ", "bcs", "wcs")


def read_limits(path=LIMITS_PATH):
    """The limits file as a dict, or a KitError that names the file."""
    import tomllib
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: limits file not found") from None
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise KitError(f"{path}: cannot read the limits file: {err}") from None


def corners(path=LIMITS_PATH):
    """The corners of the limits file, as the kit's .lib sections: [{name, mos, res, cap, hbt}]."""
    path = Path(path)
    data = read_limits(path)
    found = []
    for corner in data.get("corner", []):
        name = corner.get("name")
        process = corner.get("process")
        if not name or process not in PROCESSES:
            raise KitError(f"{path}: corner {name!r} has process {process!r}, not one of {', '.join(PROCESSES)}")
        entry = {"name": name, "mos": f"mos_{process}"}

        # Take typ where a corner names no res, cap or hbt side
        for lib in ("res", "cap", "hbt"):
            side = corner.get(lib, "typ")
            if side not in SIDES:
                raise KitError(f"{path}: corner {name}: {lib} = {side!r}, not one of {', '.join(SIDES)}")
            entry[lib] = f"{lib}_{side}"
        found.append(entry)
    if not found:
        raise KitError(f"{path}: no [[corner]] in the limits file")
    return found


def spec_limit(row, edge, path=LIMITS_PATH, unit=None):
    """One edge (min or max) of a [[spec]] row of the limits file, as a float in the row's unit,
    which must be unit if one is named."""
    path = Path(path)
    found = [spec for spec in read_limits(path).get("spec", []) if spec.get("name") == row]
    if len(found) != 1:
        raise KitError(f"{path}: expected one [[spec]] row named {row!r}, found {len(found)}")
    value = found[0].get(edge)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise KitError(f"{path}: row {row} has no numeric {edge} (found {value!r})")
    if unit is not None and found[0].get("unit") != unit:
        raise KitError(f"{path}: row {row} is in {found[0].get('unit')!r}, not {unit!r}")
    return float(value)


def sections(lib, path=LIMITS_PATH):
    """The distinct sections of one library (mos, res, cap or hbt) over the corners, in their order."""
    names = []
    for corner in corners(path):
        if corner[lib] not in names:
            names.append(corner[lib])
    return names


def kit_version(kit=KIT):
    """What names the kit's state here: its CHANGELOG's newest heading and a hash of its models."""
    import hashlib
    root = kit_root(kit)
    heading = "no CHANGELOG"
    changelog = root / "CHANGELOG.md"
    if changelog.is_file():
        for line in changelog.read_text(errors="replace").splitlines():
            if line.startswith("## ["):
                heading = line[3:].strip()
                break
    digest = hashlib.sha256()
    models = ngspice_dir(kit) / "models"
    for path in sorted(models.glob("*.lib")):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return f"{kit} ({heading}; models sha256 {digest.hexdigest()[:12]})"
