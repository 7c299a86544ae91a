# The benches: what each measures and the rules it keeps

The benches of architecture section 3.2, with rules taken from the reviews of the plan. None of the
benches below exists yet; each stands in `signoff/pending` until it does. A bench prints its figures
as `name = value`, probes nets by the schematic's names (v1 b1 c1 c2 b2 g0 vref), and runs with CL on
VREF.

| bench | figures | step |
|---|---|---|
| op | vref_mv, iq_ua | 7 |
| tc | tc_ppm (box method, -20..105 C in 1 C steps) | 7 |
| line | line_mv_per_v (box over 1.14..1.32 V) | 7 |
| noise | en_1k_nv, vpp_01_10_uv | 8 |
| psrr | psrr_10k_db | 8 |
| loop | pm_deg, ugf_hz, dc_gain_db (Tian probe, command bench) | 9 |
| startup | startup_ok, i_startup_na (command bench) | 9 |
| lv | lv_ok (command bench, one mismatch sample a run, -20 and 105 C) | 9 |

## loop (Tian probe)

- The script copies $SIGNOFF_NETLIST and finds M0 by its connections (the one PMOS with source on VDD,
  drain on v1, gate on g0 or g0__*); it exits non-zero unless exactly one device matches (DR-2).
- **The cut is at the amplifier's output only (second review, R2-1).** The Miller capacitor Cc runs from
  g0 to V1. The new probe node takes M0's gate *and* Cc's g0 plate together; the Tian pair sits between
  the amplifier's output g0 and that node. Were only M0's gate moved, Cc would stay on g0, the probe
  would measure the main loop L and the local M0-Cc loop together, 1 + T = (1 + A)(1 + L) with A, M0's
  gain, of 1 to 3, and a main loop of 35 degrees could read about 105 degrees. So the script also finds
  Cc (the one cap_cmim between g0 and v1) and fails unless exactly one matches.
- The cut with only M0's gate moved is kept as a second figure, pm_local_deg, a check of the local loop;
  it is printed, never used for the loop_pm row.
- The Tian formula is checked once against a Middlebrook double injection or an inductor break on the
  same circuit (`todo:bench:loop-crosscheck`).

## startup

- startup_ok is judged against VREF_run, the corner's operating point from an .op seeded with .nodeset at
  the sized v1 and vref, itself within 180..220 mV; never against a plain .op from zero (DR-7).
- **Supply (second review, R2-3).** Besides the locked rows at the corner's 1.2 V, rows of the project's
  run startup and startup_off with the ramp ending at 1.14, 1.2 and 1.32 V. At 1.14 V the 200 us of
  settling are timed from the end of the ramp. A start-up sensor whose trip point follows the supply
  must switch off at 1.32 V and 105 C, where V1 is lowest.
- **Offset (second review, R2-2).** A binding row of the project's runs startup over the 40 fixed-seed
  mismatch samples at -20 C and 1.14 V, every sample required to start. The start-up path may release
  only once Q2's branch current gives a signal across R3c well above the worst amplifier offset: at
  -20 C and V1 = 0.5 V that signal is about 0.1 mV, so a release on V1 near 0.5 V is too early.
- i_startup_na is the injecting device's current at the end of the transient, read through a 0 V sense
  source that the script puts in its drain.

## lv

- One run is one mismatch sample: 1.14 V, solved and measured at -20 C, then at 105 C with the same
  mismatch; lv_ok = 1 only if both temperatures hold |VREF - VREF_typ| <= 2 % and pm_deg >= 45 (DR-3).
  A failed measure makes that sample 0 (may_fail), never a void run.
- Seeded as the startup bench is (R2-2): a sample that the offset holds off must not be counted good
  because the .op was seeded into the running state; the start-up row over mismatch samples (`todo:review2:2-startup-offset`) judges that case.
