# Benches

Each bench is an ngspice deck that prints its figures as `name = value`, probes nets by the
schematic's names (v1 b1 c1 c2 b2 g0 vref) and runs with the load capacitor CL on VREF. `signoff run
signoff/bandgap.toml` runs them over the corners of `signoff/bandgap.limits.toml`. The op, tc and line
benches are built (`benches/*.sp`). A row whose bench is not built yet stands in `signoff/pending`.

| bench | figures | built with |
|---|---|---|
| op | vref_mv, iq_ua, i_startup_na | the core schematic (built) |
| tc | tc_ppm, vref_27_mv, vref_min_mv, vref_max_mv (box method, -20 to 105 C in 1 C steps) | the core schematic (built) |
| line | line_mv_per_v, vref_min_mv, vref_max_mv (box over 1.14 to 1.32 V) | the core schematic (built) |
| noise | en_1k_nv, vpp_01_10_uv | the noise and PSRR benches |
| psrr | psrr_10k_db | the noise and PSRR benches |
| loop | pm_deg, ugf_hz, dc_gain_db (Tian probe, command bench) | the loop, start-up and yield benches |
| startup | startup_ok, i_startup_na (command bench) | the loop, start-up and yield benches |
| lv | lv_ok (command bench, one mismatch sample a run, -20 and 105 C) | the loop, start-up and yield benches |

The loop, start-up and yield benches are command benches because the wire they probe lies inside the
block. signoff hands them the block's flat netlist (schematic or extracted, devices renumbered) as
$SIGNOFF_NETLIST, so a script of the project's copies it, finds the devices by their connections and
inserts the probe. The script exits non-zero unless exactly one device matches each search (review
DR-2).

## op, tc and line

The three decks instantiate `Xdut vdd 0 vref jia_bandgap`, feed it from `{vdd}` and hang 10 pF on VREF.
They carry no `.temp` line, because signoff sets the temperature and refuses a deck that sets its own.
Their `.lib` and `.include` lines serve a run by hand from `benches/` and are replaced by signoff.
Each deck seeds its operating point with `.nodeset` at v1, b1, b2, c1, c2, g0 and vref. With only v1,
b1 and vref seeded, the op run at fs, 105 C and 1.32 V did not converge in 9 minutes (the npn13G2
self-heating node reports NaN, see `kit:npn13G2-selfheat-nan`), and every bench has `minutes = 5` so
that such a run fails early.

op reads iq_ua as the current drawn from VDD. i_startup_na is the injector's current, read as the drop
from inj to v1 across the sense string divided by its resistance. That resistance is measured in the
same run, on one rppd unit bar driven by 100 nA with its low end held at v1, times `su_sense_units`.
The deck's `su_sense_units`, `rppd_w` and `rppd_l` must equal the params file, which
`tests/test_benches.py` checks.

The rows of the project's beside the locked ones (review C-1 and C-4) are listed below.

| row | figure | limit | where |
|---|---|---|---|
| vref_window | op.vref_mv | 150 to 250 mV | 1.32 V, -20, 27 and 105 C, every corner (where iq_ua is judged) |
| vref_min | line.vref_min_mv | at least 150 mV | -20, 27 and 105 C, every corner |
| startup_leak | op.i_startup_na | at most 10 nA | 1.14 and 1.32 V, -20, 27 and 105 C, every corner |

A dead core passes the current and line rows, so these rows read VREF in the same runs. The
`spice_run` tests of `tests/test_benches.py` check tc_ppm against op runs every 5 C, line_mv_per_v
against op runs at 1.14 and 1.32 V, and i_startup_na and iq_ua against zero-volt sources in the
injector's wire and the cell's VSS pin.

## loop (Tian probe)

The script finds M0 as the one PMOS with its source on VDD, its drain on v1 and its gate on g0 (or g0__* in an
extracted netlist), and Cc as the one cap_cmim between g0 and v1.

The cut must sit at the amplifier's output only (review R2-1). The probe node takes M0's gate and Cc's
g0 plate together, and the Tian pair sits between g0 and that node. If only M0's gate moved, Cc would
stay on g0 and the probe would measure the main loop L and the local M0-Cc loop together, 1 + T =
(1 + A)(1 + L) with A of M0's gain (1 to 3). A main loop with 35 degrees of margin can then read about
105 degrees. `make study-loop-cut` shows this on a behavioural loop (`benches/studies/loop_cut.sp`):

| cut | phase margin (deg) |
|---|---|
| return ratio of the amplifier's transconductance (the main loop) | 35.4 |
| Tian pair at the amplifier's output, Cc's plate moved with M0's gate | 35.4 |
| Tian pair at M0's gate, Cc left on g0 | 84.7 |

The cut at M0's gate alone is kept as a second figure, pm_local_deg, which gates nothing. The Tian
formula must be checked once against a Middlebrook double injection or an inductor break on the same
circuit (`todo:bench:loop-crosscheck`).

## startup

startup_ok is judged against VREF_run, the corner's operating point from an .op seeded with .nodeset at
the sized v1 and vref, which must itself lie within 180 to 220 mV. A plain .op from zero can land in
the zero-current state, and a stuck core would then pass (review DR-7).

The ramp ends at 1.14, 1.2 and 1.32 V (review R2-3). At 1.14 V the 200 us of settling are timed from
the end of the ramp. A start-up sensor whose trip point follows the supply must still switch off at
1.32 V and 105 C, where V1 is lowest.

The bench also runs over the 40 fixed-seed mismatch samples at -20 C and 1.14 V, and every sample must
start (review R2-2). The start-up path may release only once Q2's branch current gives a signal across
R3c well above the worst amplifier offset: at -20 C and V1 = 0.5 V that signal is about 0.1 mV, so a
release on V1 near 0.5 V is too early.

i_startup_na is the injecting device's current at the end of the transient, read through a 0 V sense
source that the script puts in its drain.

## lv

One run is one mismatch sample at 1.14 V, solved and measured at -20 C and then at 105 C with the same
mismatch. lv_ok = 1 only if both temperatures hold |VREF - VREF_typ| within 2 % and pm_deg of at least
45 degrees (review DR-3). A failed measure makes that sample 0 (may_fail), never a void run.

The .op of each sample is seeded as the startup bench's is, so a sample that the offset holds off could
be counted good here. The start-up row over mismatch samples (`todo:review2:2-startup-offset`) judges
that case.
