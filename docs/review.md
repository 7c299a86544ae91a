# Review table

Each finding of the design review of the plan (DR-1 to DR-11) and of the second review of the plan
(R2-1 to R2-3), with the test or run that covers it and its state: covered, open (with its
`signoff/pending` row), or not yet built (with the step of architecture section 7 that builds it).

## Design review of the plan

| finding | what it asks | covered by | state |
|---|---|---|---|
| DR-1 one or two Q1 instances cannot hold the yield window | Q1 = m1, Q2 = N x m1 separate unit instances in netlist and layout; m1 from the mismatch budget; a 40-sample run of the array alone within 25 % of the predicted sigma | `tests/test_netlist.py::test_every_unit_its_own_instance` (every unit its own Nx = 1 instance, no `m=`); `tests/test_qarray_layout.py::test_draws_the_pattern` (one instance per unit in the GDS); `signoff run signoff/bandgap.toml` lvs of jia_qarray (168 devices match); m1 = 8 is interim ; `data/devices/npn13G2_mismatch.csv` (`make characterise`, 40 fixed seeds): sigma(VBE) of one unit 0.085 VT at 27 C and 0.086 VT (2.82 mV) at 105 C, of eight separate units 0.040 VT, checked against 0.1 VT and 0.1 VT / sqrt(8) by `tests/test_characterise.py::test_npn_mismatch_per_instance` | partly covered: the instance structure and the per-instance spread. Not yet built: m1 from the budget (step 5, `todo:size:equations`), the 40-sample array run (step 9, `todo:mc:array-sigma`), the lv_yield row (`bandgap:spec:lv_yield`) |
| DR-2 loop, lv and start-up benches cannot reach the wire they probe | command benches that find M0 and the injector by connectivity in $SIGNOFF_NETLIST; exactly one match | none yet | not yet built: step 9 (`bandgap:spec:loop_pm`, `bandgap:spec:startup`, `bandgap:spec:lv_yield`) |
| DR-3 yield judged per temperature is easier than the specification | one run per sample at -20 and 105 C, lv_ok = 1 only if both pass; failed pm measures score 0 | none yet | not yet built: step 9 (`bandgap:spec:lv_yield`) |
| DR-4 the two extreme TC corners were the mild ones | tc row at all seven corners | the locked limits file runs tc at all seven corners (`signoff/bandgap.limits.toml`) | not yet built: bench tc, step 7 (`bandgap:spec:tc`) |
| DR-5 the R2/R1 x 1.2 fault escapes the VREF row at low N | VREF_typ 200 to 210 mV; a sizing test that the faulted VREF exceeds 225 mV; faults with `build = "make netlist layout"` | N = 14 interim (`data/bandgap.params.json`) | not yet built: sizing test step 5, faults step 7 (`todo:fault:r2r1_scaled:vref`, `todo:fault:r2r1_scaled:tc`) |
| DR-6 a fixed LDO divider of 5 misses 1.0 V | divider 1.0 V / VREF_typ in whole rppd units, from size.py | none yet | not yet built: steps 5 and 14 (`todo:size:equations`, `ldo:spec:ldo_vout`) |
| DR-7 start-up judged against the deck's own DC point could not fail | judge against an .op seeded with .nodeset at the sized v1 and vref; a patch removing the start-up path gives startup_ok = 0 | none yet | not yet built: step 9 (`bandgap:spec:startup`, `todo:fault:startup_removed`) |
| DR-8 a relative match of the TC slope at zero TC is meaningless | CTAT and PTAT terms each within 25 %, the total within 25 % of the PTAT term | none yet | not yet built: step 7 (`todo:report:prediction`) |
| DR-9 the first step of work was three steps | fifteen steps of about three hours | this step carries the skeleton and jia_qarray only; guard ring and jia_rarray are issues of their own | covered (plan) |
| DR-10 the compensation would overrun the area | Miller cap from g0 to V1; loop row at 1 and 10 pF, 50 pF stretch; area sum in size.py | none yet | not yet built: steps 5, 9, 10 (`bandgap:spec:loop_pm`, `todo:stretch:loop_pm_50p`, `todo:stretch:area`) |
| DR-11 Q2's collector headroom at 105 C | the base-collector injection at VBC = +0.2 V, 105 C, measured; above 0.2 % of IC, R3a and R3c return to VDD | `data/devices/npn13G2_bc.csv` (`make characterise`): at Q2's 0.045 uA a unit and 105 C, 0.205 % (hbt_typ), 0.222 % (hbt_bcs), 0.187 % (hbt_wcs); sense checked by `tests/test_characterise.py::test_bc_injection_sense` | measured, above 0.2 %: the return to VDD is for the core schematic, step 7 (`todo:core:dr11-collector-return`, `bandgap:spec:tc`, `bandgap:spec:line`) |

## Second review of the plan (issue 7)

Three cases found by reading the plan. The blocks they concern (core, loop bench, start-up bench) are
not built yet, so none was simulated on the design. R2-1 was shown on a behavioural model of the loop
(`benches/studies/loop_cut.sp`, `make study-loop-cut`, checked by `tests/test_study_loop_cut.py`);
R2-2 and R2-3 need the core and its start-up path; of them only the arithmetic on the plan's own
figures was redone (0.44 + 0.205 = 0.645 V; 3 nA x 40 kOhm = 0.12 mV; half of 1.2 and 1.32 V is 0.60 and
0.66 V, against V1 of about 0.645 V at 105 C), not the device figures behind it. Each held for the plan
as written. The
rules they add stand in `docs/benches.md`, where the benches are described, and each case stands in
`signoff/pending` until its bench exists.

| case | what it shows, in short | rule taken | state |
|---|---|---|---|
| R2-1 the loop probe sits inside the Miller loop | Cc runs from g0 to V1. Moving only M0's gate to the probe node leaves Cc on g0, so the probe sees the main loop and the local M0-Cc loop together, 1 + T = (1 + A)(1 + L) with A of 1 to 3: a main loop with 35 degrees can read about 105. Run `make study-loop-cut` (A = gm0 rv = 2, two excess-phase poles at 900 kHz): the return ratio of the amplifier's transconductance gives 35.4 degrees at 426 kHz; the Tian cut at the amplifier's output gives the same 35.4 degrees; the cut at M0's gate with Cc left on g0 reads 84.7 degrees at 544 kHz | the probe node takes M0's gate and Cc's g0 plate together, so that the cut is at the amplifier's output only; the present cut stays as a second figure of the local loop | not yet built: bench loop, step 9 (`todo:review2:1-loop-probe`, `bandgap:spec:loop_pm`) |
| R2-2 start-up never tested with amplifier offset | at -20 C and V1 = 0.5 V, Q2's branch gives about 0.1 mV across R3c; 5 mV of offset in the bad sense holds the core off, and the matched startup row and the .op-only lv bench both miss it | a binding start-up row of the project's over the 40 mismatch samples at -20 C and 1.14 V; the start-up path releases only once Q2's branch signal is well above the worst offset | not yet built: bench startup, step 9 (`todo:review2:2-startup-offset`) |
| R2-3 start-up and switch-off checked only at 1.2 V | a start-up sensor tripping at half the supply still injects at 1.32 V and 105 C; the loop hides it from VREF, line and current | project rows of startup and startup_off at vdd 1.14, 1.2 and 1.32 V, the ramp ending at that supply; at 1.14 V settling timed from the ramp's end | not yet built: bench startup, step 9 (`todo:review2:3-startup-vdd`) |

## Planted faults of the specification

Each is a patch under `tests/faults/` that signoff applies to a copy of the project (`signoff run
signoff/bandgap.toml`, check faults).

| fault | must fail | entry | state |
|---|---|---|---|
| one Q2 emitter opened | lvs | `q2_emitter_open` (build `make layout`, fails lvs) | covered: caught by lvs of jia_qarray |
| a removed guard ring | the layout rule script | `guard_ring_removed` (build `make layout`, command `make check-layout`) | covered: caught, guard_check prints `GR.ring: no closed p+ ring` |
| a spacing cut in the resistor array | drc | `rarray_spacing_cut` (build `make layout`, fails drc) | covered: caught by drc of jia_rarray (Sal.b) |
| ln(1/N) in jiasize | the sizing tests | - | not yet built: step 5 (`todo:fault:ln_one_over_n`) |
| R2/R1 x 1.2 | spec:vref and spec:tc | - | not yet built: step 7 (`todo:fault:r2r1_scaled:vref`, `:tc`) |
| R3b shorted in layout | spec:current and lvs | - | not yet built: step 11 (`todo:fault:r3b_short:current`, `:lvs`) |
