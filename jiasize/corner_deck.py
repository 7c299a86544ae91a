"""Bench decks at a corner"""
import re
import tomllib
from pathlib import Path

from jiasize.kit import ngspice_dir

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "bandgap.toml"
CELLS = ("jia_qarray", "jia_rarray", "jia_amp", "jia_startup", "jia_bandgap")
SEED = 1
# The diode library follows the MOS process, as in signoff's runs; sf and fs take the typical one
DIODES = {"mos_ss": "dio_ss", "mos_ff": "dio_ff"}


class DeckError(RuntimeError):
    """A deck or configuration that cannot be rendered."""


def spice_options(config=CONFIG):
    """The [spice] options of the sign-off configuration (rshunt among them)."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise DeckError(f"{config}: configuration not found") from None
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise DeckError(f"{config}: cannot read the configuration: {err}") from None
    options = data.get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise DeckError(f"{config}: no [spice] options")
    return options.strip()


def render(deck_text, source, cells_dir, sections, temp_c, vdd_v, options, nodeset=True):
    """A bench deck with the kit's corner libraries, the cells by path, a temperature and a supply.

    sections names the kit's .lib sections: {"mos": "mos_ss", "res": ..., "cap": ..., "hbt": ...}.
    With nodeset False the deck's .nodeset line is dropped, so the operating point starts from zero."""
    lines = deck_text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise DeckError(f"{source}: no title line")
    missing = [lib for lib in ("mos", "res", "cap", "hbt") if lib not in sections]
    if missing:
        raise DeckError(f"{source}: no section named for {', '.join(missing)}")

    # Drop the deck's own models and cells
    body = [line for line in lines[1:] if not re.match(r"\s*\.(lib|include)\b", line, re.I)]

    # Set the supply
    supply = [k for k, line in enumerate(body) if re.match(r"\.param vdd=\S+", line)]
    if len(supply) != 1:
        raise DeckError(f"{source}: expected one line '.param vdd=...', found {len(supply)}")
    body[supply[0]] = re.sub(r"^\.param vdd=\S+", f".param vdd={vdd_v:g}", body[supply[0]])

    # Drop the nodeset for a start from zero
    seeds = [k for k, line in enumerate(body) if line.lower().startswith(".nodeset")]
    if len(seeds) != 1:
        raise DeckError(f"{source}: expected one .nodeset line, found {len(seeds)}")
    if not nodeset:
        del body[seeds[0]]

    models = ngspice_dir() / "models"
    mos = sections["mos"]
    head = [f".lib {models / 'cornerMOSlv.lib'} {mos}",
            f".lib {models / 'cornerMOShv.lib'} {mos}",
            f".lib {models / 'cornerRES.lib'} {sections['res']}",
            f".lib {models / 'cornerCAP.lib'} {sections['cap']}",
            f".lib {models / 'cornerHBT.lib'} {sections['hbt']}",
            f".lib {models / 'cornerDIO.lib'} {DIODES.get(mos, 'dio_tt')}",
            f".option seed={SEED} {options}",
            f".temp {temp_c:g}"]
    for cell in CELLS:
        path = Path(cells_dir) / f"{cell}.spice"
        if not path.is_file():
            raise DeckError(f"{path}: cell netlist not found")
        head.append(f".include {path.resolve()}")
    return "\n".join([lines[0]] + head + body) + "\n"
