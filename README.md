# jiasize

Sizing as code for a bandgap reference that runs from the 1.2 V SG13G2 core rail (no 3.3 V rail), and
for a capless LDO fed by it. The core is the reverse-bandgap topology of "A Sub-1 V Low-Noise Bandgap
Voltage Reference" (Sanborn, Ma, Ivanov), ported to the IHP SG13G2 npn13G2 and sg13_lv devices.
jiasize characterises the kit's devices with ngspice, sizes the core from the paper's equations,
writes the schematics, draws the layout with KLayout and the kit's SG13_dev PCells, and hands the
result to sign-off. The specification is `signoff/bandgap.limits.toml` and `signoff/ldo.limits.toml`
(locked copies; their limits never change).

## The two commands

    make          # the flow as far as it is built: venv, schematics, layout, sign-off
    make test     # the tests (pytest)

Both make the virtual environment `.venv` (Python 3.11) on first use. Other targets: `make setup`,
`make characterise`, `make netlist` (rewrites `cells/*.spice` from `data/bandgap.params.json`), `make layout` (draws
`build/gds/*.gds`), `make check-layout` (the guard-ring rule), `make check-rarray` (the resistor
array's values on its extracted layout), `make signoff`. `.ci/run` is what CI
runs.

## Sign-off

jiasize needs the machine's `signoff` command (`signoff help`); the project does not carry its own
sign-off. `signoff run signoff/bandgap.toml` and `signoff run signoff/ldo.toml` judge DRC, LVS,
extraction, the specification's rows over corners and mismatch, the committed views and the planted
faults. **Only a last line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means every failing item
stands in `signoff/pending`, which lists every figure not yet met and every cell, bench, view and fault
of the specification not built yet.

## Where results land

| what | where |
|---|---|
| device tables and their report (`make characterise`) | `data/devices/*.csv`, `data/devices/README.md` |
| sizes (interim until the sizing step) | `data/bandgap.params.json` |
| schematics, generated | `cells/*.spice` |
| layouts (never committed) | `build/gds/*.gds` |
| sign-off reports, logs, extracted netlists | `build/signoff/NAME/` (report.json) |
| what is not met or not built | `signoff/pending` |
| the project's review table | `docs/review.md` |

## What is built

- Device characterisation (`make characterise`, `jiasize/characterise.py`): npn13G2 VBE(T), beta, gm
  and base-collector injection per hbt corner, its mismatch over 40 fixed seeds, gm/ID tables of
  sg13_lv_nmos and sg13_lv_pmos, the rppd unit bar and a cap_cmim per corner. ngspice runs go through
  `jiasize/spice.py`: a folder per run, the kit's `.spiceinit`, one thread, fixed seeds.
- `jia_qarray`: Q1 (m1 units) and Q2 (N x m1 units) of npn13G2, each unit its own instance, in common
  centroid with a ring of dummies and a p+ guard ring tied to VSS (`layout/qarray.py`, pattern in
  `jiasize/arrays.py`). Through DRC, LVS and extraction in `signoff run`.
- `jia_rarray`: the rppd resistor array (`layout/rarray.py`): R1, R2, R4, R3a, R3b, R3c as series
  strings of one unit bar, R3a/R3b/R3c interdigitated about a common centroid, R2 and R4 spread
  through R1, a dummy bar at both ends of every row. Through DRC, LVS and extraction in `signoff run`;
  `make check-rarray` compares each resistor of the extracted layout with the schematic
  (`jiasize/rarray_check.py`: 0.5 % per resistor, 0.2 % on R2/R1 and R3a:R3b:R3c).
- `layout/guard_check.py`: the project's layout rule, a closed, contacted p+ ring on VSS around every
  bipolar; `make check-layout` runs it on every cell with bipolars.

The rest of the plan (`signoff/pending`, `todo:` rows) follows architecture section 7 step by step.

## Machine

Python 3.11, KLayout, Magic, Netgen, ngspice and the ihp-sg13g2 kit under `$PDK_ROOT`. Every kit tool
runs with `PDK=ihp-sg13g2` (the Makefile sets it). Layout scripts run in `klayout -zz -r` with
`KLAYOUT_PATH` at the kit's klayout folder, which loads the SG13_dev PCells.
