"""Crossings study"""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from jiasize import corner_deck
from jiasize.kit import KitError, spec_limit
from jiasize.spice import SpiceError, run_deck, usable_cores

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "make study-crossings"
LIMITS = ROOT / "signoff" / "bandgap.limits.toml"
CONFIG = ROOT / "signoff" / "bandgap.toml"
VDD_V = 1.14
STARTS = ("nodeset", "zero", "ramp")


def sections(mos, res, cap, hbt):
    return {"mos": mos, "res": res, "cap": cap, "hbt": hbt}


CASES = (
    ("slow, -20 C", sections("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs"), -20),
    ("fast, 105 C", sections("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs"), 105),
    ("mos_ss res_bcs cap_bcs hbt_wcs, -20 C", sections("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs"), -20),
    ("mos_ss res_bcs cap_bcs hbt_wcs, 105 C", sections("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs"), 105),
    ("mos_ff res_wcs cap_wcs hbt_bcs, -20 C", sections("mos_ff", "res_wcs", "cap_wcs", "hbt_bcs"), -20),
    ("mos_ff res_wcs cap_wcs hbt_bcs, 105 C", sections("mos_ff", "res_wcs", "cap_wcs", "hbt_bcs"), 105),
)

OP_NAMES = ("vref_mv", "iq_ua", "i_startup_na", "m0_margin_mv", "mt_margin_mv")
LINE_NAMES = ("line_mv_per_v", "vref_min_mv", "vref_max_mv")
RAMP_NAMES = ("vdd_low_v", "vdd_high_v", "vref_mv", "iq_ua") + LINE_NAMES
# M0's and the tail's VDS less the PSP model's own saturation voltage
MARGINS = """let m0_margin_mv = (@n.xdut.xm0.nsg13_lv_pmos[vds] - @n.xdut.xm0.nsg13_lv_pmos[vdss])*1e3
let mt_margin_mv = (@n.xdut.xamp.xmt.nsg13_lv_nmos[vds] - @n.xdut.xamp.xmt.nsg13_lv_nmos[vdss])*1e3
print m0_margin_mv mt_margin_mv
"""
# A plain .op lands in the running state even where the zero-current state is a DC solution, so the
# ramp sweeps VDD up from 0 V, as a supply comes up, and reads the line deck's box over its last part.
LINE_LOW_V, LINE_HIGH_V, RAMP_STEP_V = 1.14, 1.32, 0.01
LOW, HIGH = round(LINE_LOW_V / RAMP_STEP_V), round(LINE_HIGH_V / RAMP_STEP_V)
RAMP = f""".control
dc vdd 0 {LINE_HIGH_V} {RAMP_STEP_V}
let vdd_low_v = v(vdd)[{LOW}]
let vdd_high_v = v(vdd)[{HIGH}]
let box = v(vref)[{LOW},{HIGH}]
let vref_mv = box[0]*1e3
let iq_ua = -i(vdd)[{LOW}]*1e6
let vref_min_mv = vecmin(box)*1e3
let vref_max_mv = vecmax(box)*1e3
let line_mv_per_v = (vref_max_mv - vref_min_mv)/{LINE_HIGH_V - LINE_LOW_V:.2f}
print vdd_low_v vdd_high_v vref_mv iq_ua line_mv_per_v vref_min_mv vref_max_mv
.endc"""

# The rows each start is held to; the ramp has no replica bar, so it reads no injector current
ROWS = ("vref_window", "current", "startup_leak", "line", "vref_min")
JUDGED = {"nodeset": ROWS, "zero": ROWS, "ramp": tuple(r for r in ROWS if r != "startup_leak")}
# Another start agrees with the nodeset's within these; the second states of review P-2 and P-3 differ by
# tens of mV and the zero-current state by 200 mV
AGREE = {"vref_mv": 1.0, "iq_ua": 0.1, "vref_min_mv": 1.0, "vref_max_mv": 1.0}


class StudyError(RuntimeError):
    """A crossing that cannot be run or read."""


def row_limits(limits=LIMITS, config=CONFIG):
    """The rows the crossings are held to, from the locked limits and the project's rows."""
    return {"vref_window": (spec_limit("vref_window", "min", config, "mV"),
                            spec_limit("vref_window", "max", config, "mV")),
            "current": spec_limit("current", "max", limits, "uA"),
            "startup_leak": spec_limit("startup_leak", "max", config, "nA"),
            "line": spec_limit("line", "max", limits, "mV/V"),
            "vref_min": spec_limit("vref_min", "min", config, "mV")}


def misses(figures, limits, judged=ROWS):
    """The rows among judged that one start's figures miss, in the order of ROWS."""
    low, high = limits["vref_window"]
    checks = {"vref_window": lambda f: low <= f["vref_mv"] <= high,
              "current": lambda f: f["iq_ua"] <= limits["current"],
              "startup_leak": lambda f: f["i_startup_na"] <= limits["startup_leak"],
              "line": lambda f: f["line_mv_per_v"] <= limits["line"],
              "vref_min": lambda f: f["vref_min_mv"] >= limits["vref_min"]}
    missed = []
    for row in ROWS:
        if row not in judged:
            continue
        try:
            ok = checks[row](figures)
        except KeyError as err:
            raise StudyError(f"row {row}: no figure {err}") from None
        if not ok:
            missed.append(row)
    return missed


def disagreements(first, second, bounds=AGREE):
    """The figures on which two starts land more than their bound apart."""
    return [name for name, bound in bounds.items() if not abs(first[name] - second[name]) <= bound]


def with_margins(deck_text, source):
    """The op deck with M0's and the tail's headroom printed after its own figures."""
    if deck_text.count("\n.endc\n") != 1:
        raise StudyError(f"{source}: no single .endc line")
    return deck_text.replace("\n.endc\n", "\n" + MARGINS + ".endc\n")


def as_ramp(deck_text, source):
    """The line deck with its control block replaced by the sweep from 0 V."""
    text, found = re.subn(r"^\.control\s*$.*?^\.endc\s*$", lambda _: RAMP, deck_text, flags=re.M | re.S)
    if found != 1:
        raise StudyError(f"{source}: no single .control block")
    return text


def read_decks(benches_dir):
    texts = {}
    for bench in ("op", "line"):
        path = Path(benches_dir) / f"{bench}.sp"
        try:
            texts[bench] = (path, path.read_text())
        except FileNotFoundError:
            raise StudyError(f"{path}: bench deck not found") from None
        if not texts[bench][1].strip():
            raise StudyError(f"{path}: bench deck is empty")
    return texts


def jobs(cases, cells_dir, run_dir, benches_dir, options):
    """(key, job) for each run; key is (case, start, bench)."""
    texts = read_decks(benches_dir)

    # Render each start of each case
    runs = [("nodeset", "op", OP_NAMES), ("nodeset", "line", LINE_NAMES),
            ("zero", "op", OP_NAMES), ("zero", "line", LINE_NAMES), ("ramp", "line", RAMP_NAMES)]
    found = []
    for number, (label, libs, temp_c) in enumerate(cases):
        for start, bench, names in runs:
            path, text = texts[bench]
            if start == "ramp":
                text = as_ramp(text, path)
            deck = corner_deck.render(text, path, cells_dir, libs, temp_c, VDD_V, options,
                                      nodeset=start == "nodeset")
            if bench == "op":
                deck = with_margins(deck, path)
            found.append(((label, start, bench), (deck, Path(run_dir) / f"case{number}_{start}_{bench}", names)))
    return found


def measure(cases, cells_dir, run_dir, benches_dir, options, workers):
    """{(case, start): the figures of that start's runs together, or a SpiceError for a failed run}."""
    keyed = jobs(cases, cells_dir, run_dir, benches_dir, options)
    print(f"crossings: {len(keyed)} ngspice runs on {workers} workers in {run_dir}", flush=True)

    # Run every deck, keeping a failure as the result so that the other runs still report
    def one(job):
        deck_text, folder, names = job
        try:
            figures = run_deck(deck_text, folder, names)
        except SpiceError as err:
            # Name the point where ngspice gave up, which its last line does not
            log = Path(folder) / "deck.out"
            trouble = [line.strip() for line in log.read_text(errors="replace").splitlines()
                       if line.startswith("doAnalyses")] if log.is_file() else []
            err = SpiceError("; ".join([str(err)] + trouble[:1]))
            print(f"crossings: run failed: {err}", flush=True)
            return err
        print(f"crossings: {folder} done", flush=True)
        return figures
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, [job for _, job in keyed]))

    # Gather each start's figures, a failure standing for the whole start
    merged = {}
    for ((label, start, _), (_, folder, _)), figures in zip(keyed, results):
        known = merged.setdefault((label, start), {})
        if isinstance(known, SpiceError):
            continue
        if isinstance(figures, SpiceError):
            merged[(label, start)] = figures
            continue
        if start == "ramp" and not (abs(figures["vdd_low_v"] - LINE_LOW_V) < 1e-9
                                    and abs(figures["vdd_high_v"] - LINE_HIGH_V) < 1e-9):
            raise StudyError(f"{folder}/deck.out: the ramp's box runs from {figures['vdd_low_v']} to "
                             f"{figures['vdd_high_v']} V, not {LINE_LOW_V} to {LINE_HIGH_V} V")
        known.update(figures)
    return merged


def cell(figures, name, form):
    return format(figures[name], form) if name in figures else "-"


def table(cases, merged, limits):
    """Markdown rows, the failed runs, and whether every start met its rows and landed where the
    nodeset's did."""
    lines = ["| case | start | vref_mv | iq_ua | i_startup_na | line_mv_per_v | vref_min_mv | M0 margin (mV) "
             "| MT margin (mV) | rows | state |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    failed, clean = [], True
    for label, _, _ in cases:
        seeded = merged[(label, "nodeset")]
        for start in STARTS:
            f = merged[(label, start)]
            if isinstance(f, SpiceError):
                failed.append(f"{label}, {start}: {f}")
                lines.append(f"| {label} | {start} | - | - | - | - | - | - | - | run failed | - |")
                clean = False
                continue
            missed = misses(f, limits, JUDGED[start])
            if start == "nodeset":
                state = "-"
            elif isinstance(seeded, SpiceError):
                state = "not compared"
            else:
                differ = disagreements(seeded, f)
                state = "same" if not differ else "DIFFERS: " + ", ".join(differ)
            clean = clean and not missed and state in ("-", "same")
            verdict = "met" if not missed else "missed: " + ", ".join(missed)
            lines.append(f"| {label} | {start} | {cell(f, 'vref_mv', '.2f')} | {cell(f, 'iq_ua', '.3f')} | "
                         f"{cell(f, 'i_startup_na', '.3g')} | {cell(f, 'line_mv_per_v', '.4f')} | "
                         f"{cell(f, 'vref_min_mv', '.2f')} | {cell(f, 'm0_margin_mv', '.1f')} | "
                         f"{cell(f, 'mt_margin_mv', '.1f')} | {verdict} | {state} |")
    return lines, failed, clean


def main(argv=None):
    ap = argparse.ArgumentParser(prog=COMMAND, description="op and line at the crossings, from three starts.")
    ap.add_argument("--cells", default=str(ROOT / "cells"))
    ap.add_argument("--benches", default=str(ROOT / "benches"))
    ap.add_argument("--runs", default=str(ROOT / "build" / "runs" / "study" / "crossings"))
    ap.add_argument("--workers", type=int, default=usable_cores())
    args = ap.parse_args(argv)
    try:
        limits = row_limits()
        options = corner_deck.spice_options()
        print(f"crossings: {len(CASES)} cases at {VDD_V:g} V, options '{options}'", flush=True)
        merged = measure(CASES, args.cells, args.runs, args.benches, options, args.workers)
        lines, failed, clean = table(CASES, merged, limits)
    except (StudyError, corner_deck.DeckError, SpiceError, KitError) as err:
        print(f"crossings: error: {err}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if failed:
        for text in failed:
            print(f"crossings: failed: {text}", file=sys.stderr)
        return 2
    if not clean:
        print("crossings: a case misses a row or one of its starts lands in another state", file=sys.stderr)
        return 1
    print("crossings: every case met its rows from every start, in one state")
    return 0


if __name__ == "__main__":
    sys.exit(main())
