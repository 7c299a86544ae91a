# jiasize

jiasize is a bandgap reference that runs from the 1.2 V core supply of the IHP SG13G2 process, with no
3.3 V rail, and a capless LDO that it feeds. The core is the reverse-bandgap circuit of "A Sub-1 V
Low-Noise Bandgap Voltage Reference" (Sanborn, Ma, Ivanov), built from npn13G2 bipolars, rppd resistors
and sg13_lv MOS devices, and its output VREF sits near 200 mV. VREF is designed for a load capacitor of
1 to 10 pF; a larger capacitor lowers the loop's margin further, and with 100 pF the block oscillates.
Every device table, size, schematic and layout is made by code in this repository, and the machine's
`signoff` command judges the result against the locked limits in `signoff/bandgap.limits.toml` and
`signoff/ldo.limits.toml`.

## Before you start

You need the following on the machine.

| item | value on this machine |
|---|---|
| `PDK_ROOT` | `/opt/pdk`, which must hold the kit folder `ihp-sg13g2` |
| `PDK` | `ihp-sg13g2` |
| Python | `python3.11` on the PATH |
| EDA tools | `klayout`, `magic`, `netgen` and `ngspice` on the PATH |
| sign-off | the `signoff` command (`signoff help` describes it) |

The Makefile exports `PDK=ihp-sg13g2` for every target. Set it yourself when you run a kit tool by hand,
because the machine's default `PDK` names another kit and the IHP models then fail to load. The first
`make setup` installs the Python packages into `.venv` with pip and needs the package index.

Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every item
that failed is listed in `signoff/pending`.

## Running the flow

    make          # the whole flow as far as it is built, ending in sign-off
    make test     # the tests (pytest)

Both create `.venv` and `.venv-hdl21` (Python 3.11) on first use. In a fresh clone with an empty HOME,
run on four cores (taskset -c 4-7) while other work used the rest, `make` took 394.4 s and ended with
`SIGNOFF OPEN` for both configurations, and `make test` then passed 742 tests (2 known misses marked
xfail) in 396.2 s. `git status` showed no change afterwards. That run, at e0da5ae, came before the
Hdl21 generators. At commit e11258c, `.ci/run` in a fresh clone with an empty HOME on 8 cores was
green in 996 s, and its `make test` passed 814 tests (2 known misses marked xfail) in 567 s.

`make` runs setup, characterise, size, netlist, layout, check-layout, check-wires, check-rarray and signoff, in
that order.
You can run each target alone. Run `make layout` before check-layout, check-rarray and check-wires,
because all three read `build/gds`.

| target | what it does | output | time | state before |
|---|---|---|---|---|
| setup | creates `.venv` and installs jiasize with its test packages; creates `.venv-hdl21` with hdl21 and ihp-hdl21 from `requirements-hdl21.txt` | `.venv`, `.venv-hdl21` | 14.3 s, and 16.5 s more for `.venv-hdl21` (its venv and pip install timed alone) | no `.venv` |
| characterise | sweeps npn13G2, sg13_lv MOS, rppd and cap_cmim in ngspice over the corners, and runs the 1/f noise of npn13G2, the rppd bar and sg13_lv MOS | `data/devices/*.csv`, `*.png`, `README.md` | 2.6 s | `.venv` |
| size | sizes the bipolars and resistors from the device tables and the limits files (`jiasize/bipolar.py`), with 200 mismatch samples for each m1 it tries, then the transistors (`jiasize/core.py`), then checks the noise with the sized amplifier (`jiasize/noise.py`), all run in order by `jiasize/size.py` | `data/bandgap.params.json`, `data/sizing.md`, `data/sizing_vref.png` | 25.0 s | `.venv` |
| test-size | runs the sizing's own tests (`tests/test_equations.py`, `tests/test_model.py`, `tests/test_size.py`) and the check that no step of the sizing imports one above it (`tests/test_layers.py`) | printed | 3.9 s | `.venv` |
| netlist | writes the schematics from the sizes through the Hdl21 generators (`jiasize/netlist/hdl21_gen.py`, run in `.venv-hdl21`); if they fail, through the direct writer (`jiasize/netlist/direct.py`), and says why | `cells/*.spice` | 1.3 s (timed alone, with the Hdl21 generators) | `.venv`, `.venv-hdl21` |
| layout | draws jia_qarray and jia_rarray in KLayout with the kit's PCells | `build/gds/*.gds` | 4.4 s | after `make clean` |
| check-layout | checks the p+ guard ring around every bipolar (`python -m layout.guard_check`), then LU.b and the space beside wide metal on both cells (`python -m layout.kit_rules`) | printed | 1.2 s | after `make layout` |
| check-rarray | extracts jia_rarray and compares each resistor with the schematic (`python -m layout.rarray_check`) | `build/extracted/jia_rarray.spice`, printed | 8.2 s | after `make layout` |
| check-wires | computes the resistance of jia_qarray's drawn wiring and its effect on VREF (`python -m layout.wire_check`) | printed | 0.62 s | after `make layout` |
| rebuilt | generates schematics, device tables, the sizing, the noise study and the prediction afresh beside the committed ones | `build/cells`, `build/devices`, `build/size`, `build/noise`, `build/report` | 26.4 s | `.venv` |
| signoff | runs layout and rebuilt, then `signoff run` on both configurations | `build/signoff/bandgap`, `build/signoff/ldo` | 62.5 s | after `make clean` |
| test | runs pytest on `tests/` | printed | 87.1 s | `.venv` |
| study-loop-cut | runs the behavioural loop-cut study in ngspice and prints its figures | `build/runs/study/loop_cut` | 0.03 s | `.venv` |
| report | compares the sizing's VREF, current, TC slope terms, box TC and noise at 1 kHz with an ngspice run of jia_bandgap at tt (`jiasize/report.py`) | `data/prediction.md` | 17.8 s | `.venv` |
| study-noise | the noise sum at the sized point, the (19) study and the ideal-amplifier noise bench (`jiasize/noise.py`, `jiasize/noise_bench.py`) | `data/noise.md`, `data/noise_study.csv`, `data/noise_study.png` | 13.6 s | `.venv` |
| study-crossings | runs op and line at 1.14 V at the crossings of corners and sections, from a .nodeset, from zero and from a sweep of VDD up from 0 V ([doc/benches.md](doc/benches.md), section Crossings) | `build/runs/study/crossings`, printed | 95.1 s, timed on its own under `taskset -c 0-2` | `.venv` |
| clean | removes `build` | none | 1.2 s | after study-loop-cut |

Each time is the wall-clock time of `make TARGET` alone. Most come from one series at commit cba06f6,
run one after another in a fresh clone with an empty HOME on 2026-12-25, on this machine's 8 cores. Two
other jobs of up to three ngspice runs each shared the machine during that series, so a target that runs
in parallel may run faster alone. The other times come from the commits that added them. The times of
`.venv-hdl21` and of netlist come from e2cfc5e, that of report from 8c1225a, study-noise from eeccf31,
study-crossings from f9fc6b5 and study-loop-cut from d3d778b.

characterise, size, rebuilt and check-rarray run their ngspice decks in parallel, at most one for each core
that the process may use (its CPU affinity, not the machine's count). To leave cores to other work, start
the target under taskset, for example `taskset -c 0-2 make characterise`.

`make characterise`, `make size` and `make netlist` rewrite committed files. On an unchanged tree `git status` shows
no change afterwards. A difference means that a generator or the kit has changed, and `signoff run`
reports it under its rebuilt check.

## The sized core

`make size` at 94b9686 wrote the figures below into `data/bandgap.params.json` and `data/sizing.md`,
where you find each equation's inputs and the tables behind every choice. The model holds the amplifier
ideal, so the core schematic will be judged on its own benches.

| figure | value | limit or aim |
|---|---|---|
| N, m1 (Q2 has N x m1 units) | 23, 10 | |
| IC, each branch | 4 uA | |
| R2/R1 solved, realised | 0.19184, 0.19178 (14 / 73 bars) | within 0.1 % |
| R1, R2, R3a = R3b = R3c, R4 | 73, 14, 21 and 10 bars of 2459.33 ohm | whole bars |
| VREF_typ (tt, 27 C) | 205.90 mV | aim 200 to 210 mV |
| worst predicted box TC | 40.91 ppm/C (fast_lowbeta) | 50 ppm/C |
| sigma(VREF) at 105 C, margin | 1.435 mV, 2.64 sigma | at least 2.5 sigma |
| VDDmin by (7) at -20 C | 1.0019 V (slow) | under 1.09 V |
| supply current, worst | 17.90 uA (fast_lowbeta, -20 C) | 25 uA |
| LDO divider | (27 + 7) / 7, +0.008 % | within 0.5 % |
| area sum | 39459 um2 | 40000 um2 (stretch row) |

## The noise of the core

`make study-noise` at 94b9686 wrote the figures below into `data/noise.md`, which gives every term of
the sum with its transfer to VREF. The sum is the port's own (equations (8) to (18) of the paper, with
the terms that the port's split R3 and its R4 add), at tt and 27 C with an ideal amplifier. The
amplifier's input noise is an allowance of thermal noise only until the amplifier is sized, so these are
not yet the block's figures.

| figure | value | limit |
|---|---|---|
| noise density at 1 kHz | 37.36 nV/rtHz | 120 nV/rtHz |
| 0.1 to 10 Hz, six times the rms | 2.567 uVpp | 10 uVpp (stretch row) |
| largest term at 1 kHz | R2, 43.0 % of the power | |
| ngspice's noise of the same core, at 10 Hz and 1 kHz | within 0.1 % in total, every group above 5 % within 0.2 % | 10 % |
| condition (19) | holds nowhere from 1 to 50 uA and N = 8 to 48 (G2 / (G1 + G3) at most 0.192) | |
| the paper's point (N = 24, 20 uA) | zero-TC VREF 254.05 mV against the paper's 190.9 mV | reported only |

## The core schematic

`signoff run signoff/bandgap.toml` at 94b9686 judged the rows below on the schematic of jia_bandgap at
every corner that each row names. Each figure is the worst over the runs, with its corner.

| row | worst figure | limit |
|---|---|---|
| vref (tt, 27 C) | 205.65 mV | 180 to 220 mV |
| tc | 38.93 ppm/C (slow_highbeta) | 50 ppm/C |
| current | 19.58 uA (fast_lowbeta, -20 C, 1.32 V) | 25 uA |
| line | 0.0833 mV/V (slow_highbeta, 105 C) | 1 mV/V |
| vref_window (the project's) | 202.99 to 208.02 mV | 150 to 250 mV |
| vref_min (the project's) | 202.98 mV (slow_highbeta, 105 C) | at least 150 mV |
| startup_leak (the project's) | 0.43 nA (fast, 105 C, 1.32 V) | 10 nA |

`make report` compares the sizing's prediction with ngspice at tt, 27 C and 1.2 V in
`data/prediction.md`. At 94b9686 it gave VREF 205.9 against 205.6 mV, the supply current 16.25 against
16.02 uA, and the box TC 14.41 against 16.68 ppm/C.

## Noise and PSRR of the core

`signoff run signoff/bandgap.toml` at f7c999a judged the noise row on the schematic of jia_bandgap and
printed the two stretch rows at every corner and temperature, which give the first five rows below
([doc/benches.md](doc/benches.md) has each run). `make report` compares the noise at 1 kHz with the
sizing's prediction group by group in `data/prediction.md`. The last two rows come from `make report`
at 94b9686, except the predicted share, which `make size` gives in `data/sizing.md`.

The 0.1 to 10 Hz band misses its 10 uVpp at 105 C at every corner, and meets it at -20 and 27 C
([doc/benches.md](doc/benches.md) gives the cause, and `signoff/pending` lists it as
`todo:stretch:noise_lf`).

| figure | value | limit |
|---|---|---|
| noise density at 1 kHz, tt, -20 / 27 / 105 C | 36.24 / 41.73 / 52.51 nV/rtHz | 120 nV/rtHz |
| 0.1 to 10 Hz at -20 C, least to greatest over the corners | 5.602 (fast) to 6.248 (slow) uVpp | 10 uVpp (stretch row) |
| 0.1 to 10 Hz at 27 C, over the corners | 7.262 (fast) to 8.153 (slow) uVpp | 10 uVpp (stretch row) |
| 0.1 to 10 Hz at 105 C, over the corners | 10.86 (fast) to 12.15 (slow) uVpp: missed | 10 uVpp (stretch row) |
| PSRR at 10 kHz, least over the corners | 46.94 dB (slow, 105 C) | 40 dB (stretch row) |
| the amplifier's share of the noise power at 1 kHz, tt, 27 C | 20.4 % in ngspice, 21.1 % predicted | under 25 % (the sizing's aim) |
| predicted noise at 1 kHz against ngspice | 41.75 against 41.73 nV/rtHz | within 25 % |

## Corners

Seven corners are defined in `signoff/bandgap.limits.toml`. Each one selects a section of each of the
kit's four corner libraries, and a corner that names no res, cap or hbt section takes typ. The table
below was printed by `jiasize.kit.corners()`, which reads that file, and every row was compared with the
file.

| corner | cornerMOSlv.lib | cornerHBT.lib | cornerRES.lib | cornerCAP.lib |
|---|---|---|---|---|
| tt | mos_tt | hbt_typ | res_typ | cap_typ |
| slow | mos_ss | hbt_wcs | res_wcs | cap_wcs |
| fast | mos_ff | hbt_bcs | res_bcs | cap_bcs |
| sf | mos_sf | hbt_typ | res_typ | cap_typ |
| fs | mos_fs | hbt_typ | res_typ | cap_typ |
| fast_lowbeta | mos_ff | hbt_wcs | res_bcs | cap_wcs |
| slow_highbeta | mos_ss | hbt_bcs | res_wcs | cap_bcs |

Every corner runs at 1.2 V and 27 C, except where a row of the limits file sets its own supply or
temperatures.

## Opening a layout

Run `make layout`, then open a cell with the kit's layer properties:

    klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/jia_qarray.gds

The same command opens `build/gds/jia_rarray.gds`.

The generators and the checks that read a GDS live in one package, `layout/`:

| file | what it does | how it runs |
|---|---|---|
| `layout/qarray.py`, `layout/rarray.py` | draw jia_qarray and jia_rarray with the kit's PCells | `klayout -zz -r layout/qarray.py -rd params=P -rd out=G` |
| `layout/guard_check.py` | the p+ guard-ring rule | `.venv/bin/python -m layout.guard_check G CELL` |
| `layout/kit_rules.py` | LU.b and the space beside wide metal | `.venv/bin/python -m layout.kit_rules G CELL` |
| `layout/rarray_check.py` | jia_rarray's resistances against the schematic | `.venv/bin/python -m layout.rarray_check ...` |
| `layout/wire_check.py`, `layout/wire_network.py` | jia_qarray's wiring resistance and its effect on VREF | `.venv/bin/python -m layout.wire_check ...` |
| `layout/extract_tech.py` | reads wiring and cut resistances from Magic's tech file | imported by the two checks above |
| `layout/common.py` | shared drawing and reading helpers | imported |

The generators run inside KLayout, whose own Python does not see the venv. The Makefile exports
`KLAYOUT_PYTHONPATH` as the project's folder, so that they can import the `layout` and `jiasize`
packages. If you run a generator by hand, set it the same way:

    KLAYOUT_PYTHONPATH=$PWD klayout -zz -r layout/qarray.py -rd params=data/bandgap.params.json -rd out=build/gds/jia_qarray.gds

## Where results land

| result | where | made by |
|---|---|---|
| device tables, their report and three plots | `data/devices/` | `make characterise` |
| sizes, and the sizing report with its plot | `data/bandgap.params.json`, `data/sizing.md`, `data/sizing_vref.png` | `make size` |
| the prediction against ngspice | `data/prediction.md` | `make report` |
| the noise sum, the (19) study and its plot | `data/noise.md`, `data/noise_study.csv`, `data/noise_study.png` | `make study-noise` |
| schematics, generated and committed | `cells/*.spice` | `make netlist` |
| layouts, never committed | `build/gds/*.gds` | `make layout` |
| extracted jia_rarray for the resistance check | `build/extracted/jia_rarray.spice` | `make check-rarray` |
| sign-off report, logs and extracted netlists | `build/signoff/NAME/` (`report.json`) | `make signoff` |
| ngspice run folders | `build/runs/` | characterise, size, check-rarray, study-loop-cut, study-noise, study-crossings |
| what is not met or not built yet | `signoff/pending` | kept by hand |
| the review table | [doc/design_review.rst](doc/design_review.rst) | kept by hand |
| the rules of the benches | [doc/benches.md](doc/benches.md) | kept by hand |
| the drawn arrays, port by port | [doc/arrays.md](doc/arrays.md) | kept by hand |

## What is built

- Device characterisation (`jiasize/characterise.py`). It measures the VBE, beta, gm and base-collector
  injection of npn13G2 per hbt corner, its mismatch over 40 fixed seeds, the 1/f coefficients K1 and a
  of its base current and the rppd bar's 1/f noise (`.noise` runs), gm/ID tables of sg13_lv_nmos
  and sg13_lv_pmos, the rppd unit bar and a cap_cmim per corner. Every ngspice run goes through
  `jiasize/spice.py`, in a folder of its own with the kit's `.spiceinit`, one thread and fixed seeds.
- The DC model of the core (`jiasize/model.py`): the corners and limits read from the locked limits
  files, the operating point with an ideal amplifier, the box TC, the least and greatest of a set of
  figures, and the checks that stop the sizing at a limit. It uses `jiasize/equations.py` for equations
  (3) to (7) and (17) and `jiasize/devices.py` for the table lookups, and imports no step that uses it.
- The bipolar and resistor sizing (`jiasize/bipolar.py`). It solves N, R2/R1 and m1 together on the
  tabulated VBE of both transistors at their unit currents, takes m1 from a mismatch run at the picked
  counts, and writes whole rppd units for every resistor. `data/sizing.md` gives every choice and margin.
  `jiasize/size.py` is the command of `make size`: it runs this step, the transistor core and the
  noise check in that order and writes the files.
- The noise sum (`jiasize/noise.py`): the sources (8) to (11), the G factors (13) to (18), (12) as
  published, (20), and the port's own sum with every source's transfer to VREF, checked device by device
  against an ngspice noise run of the arrays' schematics with an ideal amplifier
  (`benches/studies/noise_ideal_amp.sp`, `jiasize/noise_bench.py`). The same command runs the (19) study
  over IC and N and the paper's point.
- jia_qarray, the Q1 and Q2 bipolar array in common centroid, with Q1 dispersed to match Q2's second
  moments, dummies, a contacted p+ grid and a p+ guard ring.
- jia_rarray, the rppd resistor array that holds R1, R2, R4, R3a, R3b and R3c.
- The guard-ring rule (`layout/guard_check.py`), the resistance check of jia_rarray
  (`layout/rarray_check.py`), and the wiring resistance of jia_qarray with its effect on VREF
  (`layout/wire_check.py`, which reads the drawn array, and `layout/wire_network.py`, which solves its
  resistor network). It stands in for an extraction that Magic cannot make on the npn units.
- The project's own measurement of two of the kit's rules on every layout (`layout/kit_rules.py`):
  LU.b, which counts only contacted substrate ties, and the space beside wide metal (M1.e, M1.f, M2.e
  to M5.e, M2.f to M5.f and TM2.bR).

- The transistor core (`jiasize/core.py`, run by `make size` after the bipolar sizing): M0 from the
  gm/ID tables, the amplifier (an sg13_lv NMOS pair in weak inversion, PMOS mirror loads at M0's current
  density, an NMOS tail whose reference comes from rppd bars on V1), Cc and Rz, and the start-up path,
  which releases once copies of IC2 outrun a stack of long NMOS pull-downs. The sizing checks the
  headroom of every transistor at 1.14 V at three corners, the start-up's release and the supply current
  with the amplifier in it. The noise sum then checks the noise at 1 kHz with the amplifier's own devices.
- The schematics jia_amp, jia_startup and the top cell jia_bandgap (ports VDD VSS VREF), written, like
  the arrays' schematics, from the sized file by the Hdl21 generators.
- The benches op, tc, line, noise and psrr (`benches/*.sp`), which `signoff run` judges at every corner
  each row names, and the prediction check (`make report`, `data/prediction.md`).

Both arrays pass DRC, LVS and extraction in `signoff run`, and [doc/arrays.md](doc/arrays.md) describes
them. jia_amp, jia_startup and jia_bandgap have no layout yet, so the rows of the limits files stand in
`signoff/pending` while their items on the schematic pass. The core's loop misses its 45 degrees of phase
margin at 10 pF at every corner, so loop_pm and lv_yield fail (`todo:core:loop-margin`). The loop,
start-up and yield benches and the LDO are not built yet.

## Schematic writers

`make netlist` writes every cell in `cells/*.spice` through one of two writers, and the third line of
every cell's header names it:

| writer | where it runs | header line |
|---|---|---|
| the Hdl21 generators, `jiasize/netlist/hdl21_gen.py` | `.venv-hdl21` (hdl21 7.0.0, ihp-hdl21 7.0.0), started by jiasize as a subprocess | `netlist written by Hdl21 7.0.0 and ihp-hdl21 7.0.0 (jiasize/netlist/hdl21_gen.py)` |
| the direct writer, `jiasize/netlist/direct.py` | `.venv` | `netlist written directly: ihp-hdl21 failed: REASON` |

The Hdl21 generators are the normal path. jiasize falls back to the direct writer for every cell, never
for some, when `.venv-hdl21` is missing, when the generator exits non-zero, or when it leaves a cell
without a whole `.subckt`. It prints the reason as a warning, and `data/sizing.md` (section Netlists)
and `data/prediction.md` repeat the writer's line. The committed cells are the Hdl21 output, so a
fallback shows up in `signoff run` as a difference under its rebuilt check.

The generators build each cell as an Hdl21 module from ihp-hdl21's devices (npn13G2, rppd,
sg13_lv_nmos, sg13_lv_pmos and cap_cmim), each unit its own instance, and write Hdl21's SPICE as it
comes. The table `KIT_DEVICES` in `jiasize/netlist/hdl21_gen.py` maps each device's ports to the kit's
subcircuit and says where their parameters differ: ihp-hdl21 adds `m = 1` and, for npn13G2, `Ny = 1`,
both the kit's own values; it has no `b` for rppd, so the kit's straight bar holds; and lengths go in
with the micro prefix, because ihp-hdl21's parameter classes document microns while the kit's
subcircuits take metres. `tests/test_hdl21.py` runs both writers on the committed sizes and compares
every cell device by device (kind, nodes and every parameter, with the kit's defaults filled in).

## Sign-off

The `signoff` command is a machine tool that the project needs and does not carry. You run it from the
project's root:

    signoff run signoff/bandgap.toml
    signoff run signoff/ldo.toml

It judges DRC, LVS and extraction of the drawn cells, the rows of the limits files over the corners,
the committed views against a fresh generation, and the planted faults. It writes
`build/signoff/NAME/report.json`, and its last line is the verdict. The lock check compares the
project with `../shared/lock`, so in a clone without that folder beside it the check reads N/A.

A planted fault is a patch under `tests/faults/` that breaks the design on purpose. For each built
fault, `signoff run` applies the patch to a copy of the project, rebuilds it (`make layout`) and
requires the named check or command to fail.

| fault | patch | must fail | state |
|---|---|---|---|
| q2_emitter_open | `tests/faults/q2_emitter_open.patch` | lvs of jia_qarray | built |
| rarray_spacing_cut | `tests/faults/rarray_spacing_cut.patch` | drc of jia_rarray | built |
| guard_ring_removed | `tests/faults/guard_ring_removed.patch` | the guard-ring rule (`make check-layout`) | built |
| r2r1_scaled_vref, r2r1_scaled_tc (R2 of 17 bars for 14, R2/R1 x 1.21) | `tests/faults/r2r1_scaled.patch`, written by `tests/faults/make_r2r1_scaled.py` | the vref and the tc row on the schematic | built |
| R3b shorted in layout | none yet | the current row and lvs | not built, in `signoff/pending` |
| ln_one_over_n | `tests/faults/ln_one_over_n.patch` | the sizing tests (`make test-size`) | built |
| start-up path removed | none yet | startup_ok of the startup row | not built, in `signoff/pending` |
