# Benches

Each bench is an ngspice deck that prints its figures as `name = value`, probes nets by the
schematic's names (v1 b1 c1 c2 b2 g0 vref) and runs with the load capacitor CL on VREF. `signoff run
signoff/bandgap.toml` runs them over the corners of `signoff/bandgap.limits.toml`. The op, tc, line, noise
and psrr benches are built (`benches/*.sp`). A row whose bench is not built yet stands in `signoff/pending`.

| bench | figures | built with |
|---|---|---|
| op | vref_mv, iq_ua, i_startup_na | the core schematic (built) |
| tc | tc_ppm, vref_27_mv, vref_min_mv, vref_max_mv (box method, -20 to 105 C in 1 C steps) | the core schematic (built) |
| line | line_mv_per_v, vref_min_mv, vref_max_mv (box over 1.14 to 1.32 V) | the core schematic (built) |
| noise | en_1k_nv, vpp_01_10_uv | the noise and PSRR benches (built) |
| psrr | psrr_10k_db, psrr_10_db, psrr_1k_db, psrr_100k_db | the noise and PSRR benches (built) |
| loop | pm_deg, ugf_hz, dc_gain_db (Tian probe, command bench) | the loop, start-up and yield benches |
| startup | startup_ok, i_startup_na (command bench) | the loop, start-up and yield benches |
| lv | lv_ok (command bench, one mismatch sample a run, -20 and 105 C) | the loop, start-up and yield benches |

The loop, start-up and yield benches are command benches because the wire they probe lies inside the
block. signoff hands them the block's flat netlist (schematic or extracted, devices renumbered) as
$SIGNOFF_NETLIST, so a script of the project's copies it, finds the devices by their connections and
inserts the probe. The script exits non-zero unless each search matches exactly the devices it expects
(review DR-2).

## op, tc and line

The three decks instantiate `Xdut vdd 0 vref jia_bandgap`, feed it from `{vdd}` and hang 10 pF on VREF.
They carry no `.temp` line, because signoff sets the temperature and refuses a deck that sets its own.
Their `.lib` and `.include` lines serve a run by hand from `benches/` and are replaced by signoff.
Each deck seeds its operating point with `.nodeset` at v1, b1, b2, c1, c2, g0 and vref. With only v1,
b1 and vref seeded, the op run at fs, 105 C and 1.32 V did not converge in 9 minutes (the npn13G2
self-heating node reports NaN, see `kit:npn13G2-selfheat-nan`), and every bench has `minutes = 5` so
that such a run fails early. The [spice] options of `signoff/bandgap.toml` add `rshunt=1e12` to every
run, 1e12 ohm from every node to ground, because floating nodes of the npn13G2 units turned NaN
without it (the op at fast_lowbeta, 27 C and 1.32 V failed, and the line sweep at slow_highbeta and
105 C hung). At 1 V it carries 1 pA, which moves no figure.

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

## Noise and PSRR

Both decks drive VDD with `ac 1`, which is the input source of the noise analysis and the stimulus of
the ac runs, and hang 10 pF on VREF.

| figure | definition |
|---|---|
| en_1k_nv | output noise density of VREF at 1 kHz, in nV/rtHz |
| vpp_01_10_uv | six times the rms output noise from 0.1 to 10 Hz, in uVpp |
| psrr_10k_db | -20 log10 \|v(vref)/v(vdd)\| at 10 kHz, in dB |
| psrr_10_db, psrr_1k_db, psrr_100k_db | the same at 10 Hz, 1 kHz and 100 kHz (printed, no row) |

en_1k_nv comes from a noise run of one point (`noise v(vref) vdd lin 1 1k 1k`), so the density is taken
at exactly 1 kHz and not at a rounded point of a sweep. The deck also prints that point's frequency as
f_1k_hz. vpp_01_10_uv is ngspice's own integral, `onoise_total` of the plot of integrated noise that
`noise v(vref) vdd dec 20 0.1 10` leaves. Note that a one-point noise run writes no plot of integrated
noise, so the deck's plots are noise1 (1 kHz), then noise2 and noise3 (the band). The psrr deck runs
`ac lin 1 F F` at each frequency and reads its figure in that run's own plot (f_10k_hz is printed
beside the 10 kHz figure).

The `spice_run` tests of `tests/test_benches.py` compare each figure once with a second way. The band
figure is checked against trapezoids of S^2 f over ln f on a run of 200 points a decade (within 2 %),
and en_1k_nv against the 1 kHz point of a decade sweep from 100 Hz to 10 kHz (within 0.1 %).
psrr_10k_db is checked against a transient with a 1 mV sine at 10 kHz on VDD (within 1 dB). VREF's
amplitude is read by correlation over the last 5 periods of 1.2 ms, and must agree within 1 % with
the 5 periods before them.

`signoff run signoff/bandgap.toml` at f7c999a gave the figures below on the schematic, all at 1.2 V.
The noise row (at most 120 nV/rtHz) judges tt alone and is met at every temperature. noise_lf (at most
10 uVpp) and psrr_10k (at least 40 dB) are stretch rows at every corner and temperature. The noise bench
runs wherever noise_lf does, so en_1k_nv is printed at every corner too.

| corner | temperature | en_1k_nv (nV/rtHz) | vpp_01_10_uv (uVpp) | psrr_10k_db (dB) |
|---|---|---|---|---|
| tt | -20 C | 36.24 | 5.890 | 58.58 |
| tt | 27 C | 41.73 | 7.657 | 54.81 |
| tt | 105 C | 52.51 | 11.441 | 48.98 |
| slow | -20 C | 38.08 | 6.248 | 56.61 |
| slow | 27 C | 43.94 | 8.153 | 52.80 |
| slow | 105 C | 55.37 | 12.147 | 46.94 |
| fast | -20 C | 34.40 | 5.602 | 60.68 |
| fast | 27 C | 39.58 | 7.262 | 56.94 |
| fast | 105 C | 49.77 | 10.859 | 51.15 |
| sf | -20 C | 36.25 | 5.893 | 58.28 |
| sf | 27 C | 41.76 | 7.664 | 54.47 |
| sf | 105 C | 52.60 | 11.451 | 48.58 |
| fs | -20 C | 36.22 | 5.885 | 58.88 |
| fs | 27 C | 41.69 | 7.646 | 55.14 |
| fs | 105 C | 52.40 | 11.420 | 49.36 |
| fast_lowbeta | -20 C | 34.58 | 5.739 | 59.19 |
| fast_lowbeta | 27 C | 39.83 | 7.454 | 55.50 |
| fast_lowbeta | 105 C | 50.05 | 11.067 | 49.85 |
| slow_highbeta | -20 C | 37.92 | 6.122 | 58.07 |
| slow_highbeta | 27 C | 43.71 | 7.981 | 54.20 |
| slow_highbeta | 105 C | 55.16 | 11.981 | 48.17 |

The 0.1 to 10 Hz band misses 10 uVpp at 105 C at every corner, by up to 21 % (12.147 uVpp at slow),
and meets it at -20 and 27 C. The amplifier's 1/f noise sets it: the loads MP1 and MP2 and the input
pair give most of VREF's noise power in the band. Larger or longer amplifier devices lower the main
loop's phase margin, and a smaller tail current lowers the PSRR at 10 kHz under 40 dB, so no sizing of
the amplifier tried so far meets the band with those rows held. It is listed in `signoff/pending` as
`todo:stretch:noise_lf`, and `tests/test_benches.py::test_noise_band_at_105_c_is_within_its_row` holds
the band at tt, 105 C to the row's limit as a known miss. The least PSRR at 10 kHz is 46.94 dB (slow,
105 C).

## Crossings

Each of the seven corners takes one side of every section of the kit, so a combination that sets a
limit can fall between them (review C-5). `make study-crossings` (`benches/studies/crossings.py`) runs
op and line once, outside CI, at the cases below, all at 1.14 V. Each deck is rendered as signoff
renders a run: the corner's kit libraries, `.option seed=1` with the [spice] options of
`signoff/bandgap.toml` (`rshunt=1e12`), the temperature, and the cells of `cells/` by path.

| case | mos | res | cap | hbt | temperature |
|---|---|---|---|---|---|
| slow, -20 C | mos_ss | res_wcs | cap_wcs | hbt_wcs | -20 C |
| fast, 105 C | mos_ff | res_bcs | cap_bcs | hbt_bcs | 105 C |
| passives against transistors | mos_ss | res_bcs | cap_bcs | hbt_wcs | -20 and 105 C |
| passives against transistors | mos_ff | res_wcs | cap_wcs | hbt_bcs | -20 and 105 C |

Every case runs from three starts, each run in a folder of its own under `build/runs/study/crossings`.

| start | runs | how the operating point is found |
|---|---|---|
| nodeset | op, line | the decks as they are, seeded by their .nodeset |
| zero | op, line | the decks without their .nodeset line, so the .op begins with every node at 0 V |
| ramp | line | the line deck without its .nodeset, its sweep of VDD begun at 0 V in 10 mV steps; vref_mv and iq_ua are read at 1.14 V and the box over 1.14 to 1.32 V |

The ramp is there because a plain .op does not find the zero-current state (review P-3). With the
injector held off (MS4's gate on VDD), the zero-current state is a DC solution at slow, -20 C, and
the ramp stays in it (VREF under 1 mV), yet the .op from zero lands in the running state.
`tests/test_study_crossings.py` runs that case, so a zero start that agrees with the nodeset proves
nothing on its own.

Every start is held to the rows at 1.14 V: vref_mv within 150 to 250 mV, iq_ua at most 25 uA,
i_startup_na at most 10 nA (not read by the ramp, which has no replica bar), line_mv_per_v at most
1 mV/V and vref_min_mv at least 150 mV. A start lands in another state when its vref_mv, vref_min_mv or
vref_max_mv lies more than 1 mV from the nodeset's, or its iq_ua more than 0.1 uA. The margins are
the VDS of M0 and of the tail MT less the PSP model's own saturation voltage (`vdss`). The script exits
with 1 when a row is missed or a start lands elsewhere, and with 2 when a run fails or prints no
figure.

`make study-crossings` at 6b384b1 gave the table below and exited with 0.

| case | start | vref_mv | iq_ua | i_startup_na | line_mv_per_v | vref_min_mv | M0 margin (mV) | MT margin (mV) | rows | state |
|---|---|---|---|---|---|---|---|---|---|---|
| slow, -20 C | nodeset | 206.27 | 15.354 | -0.0514 | 0.0045 | 206.27 | 163.3 | 260.5 | met | - |
| slow, -20 C | zero | 206.27 | 15.354 | -0.0514 | 0.0045 | 206.27 | 163.3 | 260.5 | met | same |
| slow, -20 C | ramp | 206.27 | 15.354 | - | 0.0044 | 206.27 | - | - | met | same |
| fast, 105 C | nodeset | 204.38 | 15.911 | 0.363 | 0.0180 | 204.38 | 356.3 | 149.1 | met | - |
| fast, 105 C | zero | 204.38 | 15.911 | 0.363 | 0.0180 | 204.38 | 356.3 | 149.1 | met | same |
| fast, 105 C | ramp | 204.38 | 15.911 | - | 0.0180 | 204.38 | - | - | met | same |
| mos_ss res_bcs cap_bcs hbt_wcs, -20 C | nodeset | 207.11 | 18.614 | -0.0517 | 0.0022 | 207.11 | 151.8 | 253.5 | met | - |
| mos_ss res_bcs cap_bcs hbt_wcs, -20 C | zero | 207.11 | 18.614 | -0.0517 | 0.0022 | 207.11 | 151.8 | 253.5 | met | same |
| mos_ss res_bcs cap_bcs hbt_wcs, -20 C | ramp | 207.11 | 18.614 | - | 0.0022 | 207.11 | - | - | met | same |
| mos_ss res_bcs cap_bcs hbt_wcs, 105 C | nodeset | 207.93 | 15.589 | -0.01 | 0.0927 | 207.93 | 331.0 | 114.3 | met | - |
| mos_ss res_bcs cap_bcs hbt_wcs, 105 C | zero | 207.93 | 15.589 | -0.01 | 0.0927 | 207.93 | 331.0 | 114.3 | met | same |
| mos_ss res_bcs cap_bcs hbt_wcs, 105 C | ramp | 207.93 | 15.589 | - | 0.0927 | 207.93 | - | - | met | same |
| mos_ff res_wcs cap_wcs hbt_bcs, -20 C | nodeset | 203.97 | 15.853 | -0.0481 | 0.0364 | 203.96 | 179.0 | 305.6 | met | - |
| mos_ff res_wcs cap_wcs hbt_bcs, -20 C | zero | 203.97 | 15.853 | -0.0481 | 0.0364 | 203.96 | 179.0 | 305.6 | met | same |
| mos_ff res_wcs cap_wcs hbt_bcs, -20 C | ramp | 203.97 | 15.853 | - | 0.0364 | 203.96 | - | - | met | same |
| mos_ff res_wcs cap_wcs hbt_bcs, 105 C | nodeset | 203.06 | 13.102 | 0.407 | 0.0061 | 203.06 | 370.6 | 156.6 | met | - |
| mos_ff res_wcs cap_wcs hbt_bcs, 105 C | zero | 203.06 | 13.102 | 0.407 | 0.0061 | 203.06 | 370.6 | 156.6 | met | same |
| mos_ff res_wcs cap_wcs hbt_bcs, 105 C | ramp | 203.06 | 13.102 | - | 0.0061 | 203.06 | - | - | met | same |

Every run met every row, and no start landed in another state. The ramp at mos_ss, res_bcs, cap_bcs,
hbt_wcs and 105 C completes since the input pair was resized at b963924. At f9fc6b5, before that, it
stopped at VDD = 0.46 V because the npn13G2 self-heating node turned NaN ("Timestep too small" on the
dummy xqd_0, `kit:npn13G2-selfheat-nan`). The least margin of M0 is 151.8 mV, at mos_ss, res_bcs,
cap_bcs, hbt_wcs and -20 C, where the sizing's model reads 156.5 mV (`data/sizing.md`).

## loop (Tian probe)

The compensation of jia_bandgap runs from g0 through Rz, one rppd device, to the inner net cz, and from
cz through the Cc units (cc_units cap_cmim devices of 10 x 10 um in parallel) to v1. The script finds
M0 as the one PMOS with its source on VDD, its drain on v1 and its gate on g0, Rz as the one rppd from
g0 to cz, and Cc as every cap_cmim from cz to v1, whose count must equal cc_units of the params file.
In an extracted netlist g0 and cz may come in pieces (g0__*, cz__*). No cap_cmim runs from g0 to v1,
so a search for one there finds none (review C-2).

The cut must sit at the amplifier's output only (reviews R2-1 and C-2). The probe node takes M0's gate
and Rz's g0 end together, and the Tian pair sits between g0 and that node. The Cc units stay between
cz and v1, so the whole compensation branch moves with M0's gate. If only M0's gate moved, Rz and Cc
would stay on g0 and the probe would measure the main loop L and the local loop through M0 and Cc
together, 1 + T = (1 + A)(1 + L) with A of M0's gain (1 to 3). A main loop with 35 degrees of margin
can then read about 105 degrees. `make study-loop-cut` shows this on a behavioural loop
(`benches/studies/loop_cut.sp`). The figures below come from its run at 6b384b1.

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
