"""Magic extraction tech values"""
from pathlib import Path

from jiasize.kit import kit_root
from layout.common import InputError

TECH_FILE = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"

# The high-end block holds the kit's largest specified wiring resistance, and the typical block, (), is
# the one Magic's ngspice style takes when no variant is named
HIGH_VARIANT = ("hrhc", "hrlc")
TYPICAL_VARIANT = ("", "lvs")

# Name each value by its tech file line, kind and layer
LINES = {"metal1": ("resist", "(allm1)/metal1"), "metal2": ("resist", "(allm2)/metal2"),
         "via1": ("contact", "via1"), "pc": ("contact", "pc")}


def variant_name(variants):
    return ",".join(f"({name})" for name in variants) if variants else "none"


def tech_path(path=None):
    return Path(path) if path else kit_root() / TECH_FILE


def read_values(keys, path=None):
    """{"high": {key: ohm}, "typical": {key: ohm}} for keys of LINES, from the extract section of Magic's
    tech file: metal in ohm per square, contacts and vias in ohm a cut."""
    path = tech_path(path)
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as err:
        raise InputError(f"{path}: cannot read the kit's extraction tech file: {err.strerror}") from None
    wanted = {LINES[key]: key for key in keys}

    # Collect the wanted lines of each variant block in the extract section
    found, variants, inside = {}, None, False
    for number, raw in enumerate(lines, start=1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "variants":
            variants = tuple(name.strip("()") for name in "".join(words[1:]).split(","))
            continue
        key = wanted.get(tuple(words[:2])) if len(words) == 3 else None
        if key is None:
            continue
        try:
            value_mohm = float(words[2])
        except ValueError:
            raise InputError(f"{path}: line {number}: {key} = {words[2]!r} is not a number") from None
        block = found.setdefault(variants, {})
        if key in block:
            raise InputError(f"{path}: line {number}: {key} given twice for variants {variant_name(variants)}")
        # Convert Magic's milliohms
        block[key] = value_mohm / 1000

    # Pick the high-end and the typical block
    values = {}
    for name, variant in (("high", HIGH_VARIANT), ("typical", TYPICAL_VARIANT)):
        block = found.get(variant, {})
        missing = [key for key in keys if key not in block]
        if missing:
            raise InputError(f"{path}: no {', '.join(missing)} resistance in the extract section for variants "
                             f"{variant_name(variant)}")
        values[name] = {key: block[key] for key in keys}
    return values
