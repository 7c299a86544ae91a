Design review
=============

This table holds every fault found in the bandgap's circuit, sizing and benches and in the drawn cells,
with the case that shows it, its severity, the fix, and what covers it. A fix that a later part of the work builds
names its row of ``signoff/pending``, which CI prints on every run. Severity is serious where a
specification row, a gate or a planted fault would give the wrong verdict, moderate where a figure or a
margin would be off without a wrong verdict, and minor otherwise.

Findings DR-1 to DR-11 concern the circuit, its sizing and its benches, R2-1 to R2-3 the loop probe
and the start-up path, L-1 to L-5 the drawn arrays and the README, R3-1 to R3-6 the sizing on the
device tables and the noise sum, N-1 to N-4 the noise study and the noise band, P-1 to P-8 and C-1
to C-6 the probe of the core and the core schematic, and H-1 to H-3 the Hdl21 generators and the
direct writer.

In the columns Fix and Covered by, the figures of ``make characterise``, ``make size``,
``make study-noise``, ``make report``, ``make check-layout`` and ``signoff run signoff/bandgap.toml``
come from their runs at 94b9686, except row N-4's, which come from ``signoff run
signoff/bandgap.toml`` at f7c999a. The figures of ``make check-wires``, ``make check-rarray``,
``make study-loop-cut`` and ``make study-crossings`` are those of ``doc/arrays.md`` and
``doc/benches.md``, which name the commit of each run, and row L-3's figures of Magic's rc extraction
come from 7f22d2b. The failing cases, and the figures that a row gives for the interim array, describe
the design as it stood when the fault was found.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 27 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Q1 as one or two npn13G2 instances at N = 14, 1.14 V, 105 C. The kit draws one emitter area per
       instance with a 10 % spread, so sigma(VBE) is about 0.1 VT (3.3 mV) and, times 1 + R2/R1, about
       4 mV in VREF against a 2 % window of 4.1 mV: about 70 % yield where 95 % is required.
     - serious
     - Q1 and Q2 are m1 and N x m1 separate unit instances in netlist and layout, and m1 comes from the
       mismatch budget.
     - ``tests/test_netlist.py`` (every unit its own instance, no ``m=``), ``tests/test_qarray_layout.py``
       (one instance per unit in the GDS), LVS of jia_qarray. ``make size`` takes m1 = 10 from 200
       samples at the picked counts (sigma(VREF) 1.435 mV at 105 C, 2.64 sigma of margin, where m1 = 8
       gave 2.20), ``tests/test_model.py`` (the margin just inside and past 2.5 sigma) and
       ``tests/test_size.py`` (sigma(VREF) by hand). Open: ``todo:mc:array-sigma``, ``bandgap:spec:lv_yield``.
   * - DR-2
     - The loop, low-voltage and start-up benches probe the wire from g0 to M0's gate, inside the
       block. signoff supplies its own flat netlist with renumbered devices, so a probe written into a
       deck reaches nothing and every run is void.
     - serious
     - Command benches copy ``$SIGNOFF_NETLIST``, find M0 and the start-up injector by their
       connections and insert the probe, failing unless exactly one device matches.
     - Open: ``bandgap:spec:loop_pm``, ``bandgap:spec:startup``, ``bandgap:spec:lv_yield``.
   * - DR-3
     - Two samples fail only at -20 C and two others only at 105 C. Judged per temperature, each
       temperature scores 38/40 and passes, though only 36 of 40 samples are good at both. A sample
       whose phase-margin measure finds no crossover voids the row instead of scoring 0.
     - serious
     - One run per sample solves at -20 C and 105 C and prints lv_ok = 1 only if both pass. A failed
       measure scores 0.
     - Open: ``bandgap:spec:lv_yield``.
   * - DR-4
     - The TC row ran at slow and fast, where the rppd and IS shifts of VBE partly cancel (16 to
       20 ppm/C). At fast_lowbeta they add up to about 33 ppm/C.
     - moderate (every corner then read inside 50 ppm/C, but the row skipped the worst one)
     - The tc row runs at all seven corners.
     - The locked ``signoff/bandgap.limits.toml``. Open: ``bandgap:spec:tc``.
   * - DR-5
     - At N = 12 VREF is 194 mV; R2/R1 x 1.2 adds about 25.6 mV and lands at 219.6 mV, inside the vref
       row, so the planted fault escapes. A patch of the sizing also reaches no simulation unless
       netlist and layout are rebuilt.
     - serious
     - The design targets VREF_typ of 200 to 210 mV, a sizing test asserts that the faulted VREF
       exceeds 225 mV, and the fault entries rebuild with ``make netlist layout``.
     - ``make size`` gives VREF_typ 205.90 mV and 231.24 mV with R2 x 1.2.
       ``tests/test_size.py::test_r2_over_r1_scaled_by_1_2_puts_vref_above_225_mv`` and the aim's edges
       in ``tests/test_model.py`` (199.9, 200.0, 200.1, 209.9, 210.0 and 210.1 mV). The faults r2r1_scaled_vref and r2r1_scaled_tc
       (``tests/faults/r2r1_scaled.patch``, 17 bars of R2 in place of 14) fail the schematic items
       with 232.73 mV at tt and 308.6 ppm/C at slow_highbeta (``signoff run signoff/bandgap.toml``).
   * - DR-6
     - A fixed LDO divider of 5 gives 1.035 V from a 207 mV reference, outside 0.97 to 1.03 V at tt.
     - serious
     - The divider is 1.0 V / VREF_typ in whole rppd units, written by the sizing.
     - ``make size`` writes the divider as 27 + 7 units, (27 + 7) / 7 = 4.8571 against 1.0 V / 205.90 mV
       = 4.8568 (+0.008 %), and ``tests/test_size.py`` checks it by hand and at 0.5 %. Open:
       ``ldo:spec:ldo_vout``.
   * - DR-7
     - A start-up path too weak at ss and -20 C leaves the core at zero current. A plain .op from zero
       finds the same state, so "within 1 % of the DC value" holds and startup_ok = 1.
     - serious
     - Judge against an .op seeded with .nodeset at the sized v1 and vref, itself within 180 to 220 mV.
       A planted patch that removes the start-up path must give startup_ok = 0.
     - Open: ``bandgap:spec:startup``, ``todo:fault:startup_removed``.
   * - DR-8
     - The design is solved for zero TC slope, so ngspice's residue at 27 C is a few uV/K and a 25 %
       relative match of the slope is undefined.
     - moderate (an acceptance comparison, no design at risk)
     - Compare the CTAT term (R2/R1) dVBE1/dT and the PTAT term d(VBE1 - VBE2)/dT each within 25 %, and
       the total within 25 % of the PTAT term.
     - ``make report`` (``data/prediction.md``: CTAT -0.2869 against -0.2879 mV/K, PTAT 0.2900 against
       0.2899 mV/K, the total within 0.33 % of the PTAT term), ``tests/test_report.py`` (each bound just
       inside and just past).
   * - DR-9
     - The first work item held the skeleton, both arrays, the guard-ring script and three faults, about
       ten hours of work, and needed sizes that only the sizing makes.
     - minor (planning)
     - Work items of about three hours, with the cells first drawn from an interim params file.
     - Done: the skeleton with jia_qarray, the guard ring, jia_rarray and the characterisation were
       built as separate work items.
   * - DR-10
     - At slow_highbeta, 105 C and 50 pF, crossover must sit near 300 kHz, below the VREF node's pole. A
       cap from g0 to VDD then needs 34 pF or more (25,000 to 75,000 um2), and a cap at V1 about 0.8 uF.
     - moderate (the area row is a stretch row)
     - Miller compensation from g0 to V1, the loop row at 1 and 10 pF with 50 pF as a stretch row, and
       the sizing adds up the area against 40,000 um2.
     - ``make size`` adds up the area: 39459 um2 against 40,000 um2 (``data/sizing.md``), with the
       Miller cap at 5 pF as an allowance. Open: ``bandgap:spec:loop_pm``, ``todo:stretch:loop_pm_50p``,
       ``todo:stretch:area``.
   * - DR-11
     - R3a and R3c return to V1, so Q2's base-collector junction sits about 0.2 V forward. At 45 nA a
       unit and 105 C the collector loses 0.205 % (hbt_typ), 0.222 % (hbt_bcs) and 0.187 % (hbt_wcs)
       of its current, a VBE1 - VBE2 error of about 0.07 mV and at most about 3 ppm/C of box TC.
     - minor (measured, about 3 ppm/C)
     - No change of topology: R3a and R3c stay on V1, because a return to VDD would put the amplifier's
       input 0.2 V under the supply and the supply's ripple on both collectors. The sizing carries the
       injection as a term of equation (6).
     - ``data/devices/npn13G2_bc.csv`` and ``data/devices/README.md`` (``make characterise``),
       ``tests/test_characterise.py`` (sense of the injection, its VBE error by hand). ``make size``
       carries the term in equation (6) (-0.0038 mV at tt, 27 C) and gives the box TC with and without
       it at every corner in ``data/sizing.md`` (tt 14.41 against 15.08 ppm/C); ``tests/test_size.py``.
       Open: ``bandgap:spec:tc``.
   * - R2-1
     - The Tian probe at M0's gate leaves Cc on g0, so it reads (1 + A)(1 + L) - 1. With A = 2 a main
       loop of 35 degrees reads about 85 to 105 degrees, and both loop_pm and lv_yield pass.
     - serious
     - M0's gate and Cc's g0 plate move to the probe node together. The cut at M0's gate alone stays
       as a second figure that gates nothing.
     - ``make study-loop-cut`` and ``tests/test_study_loop_cut.py`` (main loop 35.4 degrees, cut at the
       amplifier's output 35.4, cut at M0's gate 84.7). Open: ``todo:review2:1-loop-probe``,
       ``bandgap:spec:loop_pm``.
   * - R2-2
     - At -20 C and V1 = 0.5 V, IC2 is about 3 nA, 0.1 mV across R3c. A start-up that releases on V1
       hands the core to an amplifier whose 5 mV offset in the bad sense turns M0 off.
     - serious
     - The start-up releases on Q2's branch signal, sized against the worst offset. A row of the
       project's ramps each of the 40 mismatch samples to 1.14 V at -20 C, and every one must start.
     - Open: ``todo:review2:2-startup-offset``, ``todo:cell:jia_startup``.
   * - R2-3
     - A start-up inverter that trips at VDD/2 releases at 1.2 V and 105 C (0.60 V against V1 of
       0.645 V) but keeps injecting at 1.32 V (0.66 V). The loop hides the injection from VREF, line
       and current.
     - serious
     - Rows of the project's for start-up and its switch-off at 1.14 and 1.32 V, the ramp ending at
       that supply, with settling at 1.14 V timed from the ramp's end.
     - Open: ``todo:review2:3-startup-vdd``.
   * - L-1
     - The npn13G2 units' own p+ rings merge into one grid that carries no contact. Only the guard ring
       and the tie under the VSS bus are contacted, so the N+ collectors at the centre of the 12 x 14
       grid lie about 39 um from a contacted tie. The kit's LU.b passes because it counts uncontacted p+ as a tie.
     - serious (a latch-up rule met only on paper)
     - A Metal1 rail with a row of contacts runs along every horizontal band of the grid and into the
       guard ring's Metal1. ``layout/kit_rules.py`` measures LU.b to contacts on p+ under Metal1 only.
       The worst distance falls from 39.05 um to 2.52 um (``make check-layout``).
     - ``tests/test_kit_rules.py`` (each LU.b case, and jia_qarray against a hand figure),
       ``tests/test_qarray_layout.py`` (every band contacted and railed to the ring), ``make check-layout``.
   * - L-2
     - Q1's eight units form a 2 x 4 block at the centre. The centroids match, but Q1's second moments
       are far smaller than Q2's, so a quadratic gradient (stress, a thermal bowl) reaches
       VBE1 - VBE2 in full.
     - moderate
     - Q1's units are placed in mirror pairs by a search on their second moments
       (``jiasize.arrays.qarray_pattern``), within 5 % of Q2's, and never side by side.
     - ``tests/test_arrays.py`` (moments for m1, N = 8, 14 and 10, 18, a compact block that fails),
       ``tests/test_qarray_layout.py`` (drawn units against the pattern).
   * - L-3
     - With parasitics "rc", signoff's extraction of jia_qarray reports no wiring resistor, and Magic
       warns of a missing terminal connection on the npn units. Q1's emitter return shares the VSS bus
       with the guard ring and Q2, worth about 50 uV in VREF, never checked.
     - moderate
     - The tool causes it: Magic's extresist reaches no npn13G2 terminal with the kit's tech file. On
       the drawn array "rc" gives 1427 fF and 0 resistors, and Magic's rc netlist puts all 3261 of its
       resistors on VSS. A review found the kit's own npn13G2 cell alone, strapped to pins not named
       C, B and E, gives the same messages, while an rppd bar and an sg13_lv_nmos get resistors.
       jia_qarray stays at "c", and ``make check-wires`` computes the paths that matter from the drawn
       GDS against 100 uV on VREF. Q1's emitters return on a net of their own (E1), joined to VSS
       under the pin. With plain wiring that check read 153.2 uV on the interim array, so both emitter
       returns run on 2 um buses with via columns, and it reads 45.5 uV on the sized array.
     - ``tests/test_wire_check.py``, ``tests/test_qarray_layout.py`` (Q1's emitters lose VSS when the
       bridge under the pin is cut), ``make check-wires``. Open: ``tool:extract:jia_qarray-rc``.
   * - L-4
     - R1 carried 12.8 Via1 cuts a bar and R2 16.4, because each resistor's risers add a fixed number
       of joints. R2/R1 read +0.145 % of the 0.2 % allowed at typical via resistance and +0.188 % with
       every cut at the kit's largest (via1 20 ohm, pc 20 ohm, from Magic's tech file).
     - moderate
     - The router trims stub joints of the resistor with less Via1 a bar, never below 2 cuts, until
       matched resistors carry the same Via1 in series a bar, and ``make check-rarray`` counts the cuts
       in the GDS and judges each ratio again at the via corner. At the sized counts R1 and R2 carry
       0.4760 and 0.4762 Via1 a bar. About 0.12 % of R2/R1 comes from wire metal (R2's tracks), which
       the via corner does not scale. R4, the shortest resistor, reads +0.490 % of its 0.5 %.
     - ``make check-rarray`` (R2/R1 +0.120 % typical, +0.119 % at the via corner),
       ``tests/test_rarray_check.py``, ``tests/test_rarray_layout.py``.
   * - L-5
     - A new user found the machine's prerequisites last in the README, no steps, corners or results,
       nothing on opening a layout, and device plots of the typical corner only.
     - minor
     - The README as a user guide with prerequisites first and tables of steps and corners,
       ``doc/arrays.md`` for the drawn cells, and device plots with every corner.
     - Done: ``README.md``, ``doc/arrays.md``, ``data/devices/README.md``. CI runs the README's
       commands on a clean clone with an empty HOME.
   * - R3-1
     - N = 13 or 14 was solved for one Q1 unit at 5 uA. With m1 = 8 units at 5 uA a branch (625 nA a Q1
       unit, 45 nA a Q2 unit), zero-TC R2/R1 falls to 0.167 and VREF at 27 C to 179.2 mV, outside the
       vref row, and R2/R1 x 1.2 lands at 201 mV, inside it.
     - serious
     - The sizing solves N, R2/R1 and m1 together at the unit currents they imply, and a test
       recomputes VREF_typ at the chosen m1. The interim 8 + 112 units are not a design.
     - ``make size`` solves the three together at each m1 and picks N = 23, m1 = 10 (VREF_typ
       205.90 mV). ``tests/test_size.py::test_vref_typ_recomputed_from_the_tables``.
   * - R3-2
     - The tables give gm VT / IC of 0.985 at -20 C and 0.964 at 105 C, so the tabulated VBE1 - VBE2
       rises about 7.5 % faster than (k/q) ln(N). R2/R1 solved with VT ln(N) comes out about 7 % low,
       a box TC near 100 ppm/C, and a 25 % check of the PTAT term does not see it.
     - serious
     - Solve on the tabulated VBE1 - VBE2 and report equation (3) as published beside it. Synthetic
       data of ideality 1.03 must move R2/R1 by about 7 %, and the slope check is bounded in ppm/C too.
     - ``make size`` reports (3) as published beside the tabulated design: R2/R1 0.18115 by (3)
       against 0.19184 on the tables, and the (3) value would give 80.1 ppm/C at tt.
       ``tests/test_size.py::test_ideality_moves_r2_over_r1_by_about_7_percent`` (an ideality rising
       from 1.015 to 1.037 moves R2/R1 by 7.9 %, a steady 1.03 by 2.9 %). ``make report`` bounds the
       box TC at 3 ppm/C (14.41 predicted against 16.68 in ngspice at tt).
   * - R3-3
     - C2 = V1 - IC2 R3c is about VBE2 once running, so a C2 trip must sit below 0.43 V to release at
       105 C. At -20 C that trip is reached at V1 = 0.43 V with IC2 near 0.2 nA, 0.008 mV against 5 mV
       of offset. Forty samples cover only about 2.1 sigma of offset in the bad sense.
     - serious
     - Release on VREF, or on a mirror of IC2 compared with a current, with IC2 R3 at least ten times a
       4-sigma offset of the input pair taken from its mismatch coefficient.
     - Open: ``todo:cell:jia_startup``, ``todo:review2:2-startup-offset``.
   * - R3-4
     - At the sized point R1 and R2 carry 47 % of the noise power, R4 32 %, the amplifier 7 %, each
       collector shot noise about 5.5 %. Dropping the port's own terms moves the total by 3.5 % and
       dropping Q1's shot noise by 2.8 %, both inside a 10 % check of the total.
     - moderate
     - Compare each device's share with ngspice's per-device noise summary. Every group above 5 % of
       the power must match within 10 %.
     - ``make study-noise`` (``data/noise.md``): at 10 Hz and 1 kHz every group above 5 % of the power
       matches ngspice's per-device noise within 0.2 %, and the total within 0.1 %. ``make rebuilt``
       fails on a mismatch. ``tests/test_noise.py`` (a group just inside and just past 10 %, the port's
       transfers against a nodal solution). On the transistor core, ``make report`` matches the total
       at 1 kHz within 0.1 % and every group above 5 % within 4 % (``data/prediction.md``).
   * - R3-5
     - The npn tables span 20 nA to 5 uA a unit, while the (19) study needs Q2 units down to 2.6 nA and
       Q1 units up to 6.25 uA. A lookup that clamps reads VBE at 2.6 nA as VBE at 20 nA, 53 mV off in
       VBE1 - VBE2 at 27 C.
     - moderate
     - Characterise from 1 nA to 10 uA a unit, with the base current at VBC = +0.2 V, and make every
       lookup raise outside its table.
     - ``data/devices/npn13G2_vbe.csv`` and ``npn13G2_bc.csv`` span 1 nA to 10 uA a unit at every
       temperature from -20 to 105 C, with the forward base-collector current (``ibc_fwd_na``).
       ``tests/test_devices.py`` looks up just inside and just outside each end of current and
       temperature.
   * - R3-6
     - The check of the amplifier's noise share and the noise total ran inside the transistor core's
       step, and ``python -m jiasize.size`` did not catch its NoiseError. A sized amplifier with 30 % of
       the noise power ended ``make size`` with a traceback in place of a ``size: error:`` line. The
       same step made the core and the noise sum import each other.
     - minor
     - The noise check is a step of its own (``jiasize.noise.add_amp_noise``) that the command runs
       after the transistor core, and the command reports its NoiseError like every other error and
       keeps the old files.
     - ``tests/test_size.py::test_main_reports_a_noise_failure_and_keeps_the_old_files``,
       ``tests/test_layers.py`` (no import circle in the package).
   * - N-1
     - Condition (19) holds nowhere a core that runs from 1.14 V can reach. R2 / r_pi1 is IB1 R2 over
       about n VT, so (19) asks for IB1 R2 near 10 VREF (2.49 V at the sized point, where the design has
       0.21 mV). Over IC from 1 to 50 uA and N from 8 to 48, G2 / (G1 + G3) is at most 0.192, and the
       simplified sum (20) reads 77 % to 150 % above (12).
     - minor (the plan already uses the full sum)
     - The noise prediction uses the port's full sum. (12) as published and (20) are reported beside
       it and gate nothing. The study's axes cannot reach (19), so it adds a sweep of the divider current.
     - ``make study-noise`` (``data/noise.md``, ``data/noise_study.csv``), ``tests/test_noise.py``
       (the factor of ten just inside and just past, the IB1 R2 that (19) needs).
   * - N-2
     - Equation (8) takes a resistor's noise as 4kTR, but the kit's rppd bar adds a 1/f noise that grows
       with its DC current. At 10 Hz, R1 and R2 read 58.05 nV/rtHz in ngspice against 26.75 of thermal
       noise, and the sum missed the total by 56 % of the power.
     - moderate (the 0.1 to 10 Hz prediction was off by about two)
     - Characterise the bar's 1/f noise (``data/devices/rppd_noise.csv``, k, a and b from ``.noise``
       runs), and give each resistor a term of its own at its DC current, the bar's density over its bar
       count.
     - ``tests/test_noise.py`` (the bar count and each resistor's transfer), ``tests/test_devices.py``
       and ``tests/test_characterise.py`` (the table against the model card, three bars in series
       against one), ``make study-noise``.
   * - N-3
     - The npn13G2 VBE table runs at ngspice's default gmin of 1e-12 S, which adds a current across
       the base-emitter junction that is not base current. Against runs at 1e-15 S, IB reads 5.2 % high
       at 10 nA a unit and 32 % at 1 nA (27 C). Q2's units at 17 nA read beta about 2 % low, which moves
       R4 by as much and Q2's base 1/f noise by 3 %.
     - minor (R4 stays at 10 bars)
     - None yet. Run the VBE sweep at a low gmin and size again.
     - ``tests/test_devices.py`` (known miss). Open: ``todo:char:npn-gmin``.
   * - N-4
     - noise_lf was judged at tt and 27 C only, so 10.86 to 12.15 uVpp at 105 C went unlisted.
     - moderate
     - None found: three amplifier sizings missed it or broke loop_pm or psrr_10k.
     - ``tests/test_benches.py`` (known miss). Open: ``todo:stretch:noise_lf``.
   * - P-1
     - With rppd resistors, whose temperature coefficient shapes the branch current through R3, the best
       box TC at tt is about 14 ppm/C, not 10. The device tables with the current's law held fixed gave 9.9.
     - moderate
     - The sizing predicts TC with every resistor at its corner and temperature, and the prediction
       check bounds the box TC at 3 ppm/C (C-3).
     - ``make size`` (14.41 ppm/C at tt), ``make report`` (ngspice 16.68 ppm/C at tt, within 3 ppm/C),
       ``signoff run`` (tc/schematic 16.68 at tt, 38.93 at slow_highbeta), ``tests/test_report.py``.
   * - P-2
     - A PMOS copy of M0 feeding the amplifier's tail closes a positive local loop of gain about 0.95. At
       slow, 27 C the probe core found a second state (V1 314 mV, 0.86 uA).
     - serious
     - jia_amp's tail mirrors a diode fed by rppd bars from V1, a current that g0 does not set. The
       crossings run each case from the nodeset and from a start near zero.
     - ``tests/test_netlist.py`` (no gate of jia_amp on G0 but the output's, the tail's reference from
       V1), ``make study-crossings`` (``doc/benches.md``).
   * - P-3
     - The zero-current state is a DC solution at slow, -20 C, and an op from zero at tt lands on, so an op
       proves nothing.
     - serious
     - jia_startup injects into V1 while the core is off and releases on copies of IC2 compared with a
       stack of long NMOS pull-downs, once IC2 R3 is ten times a 4-sigma offset (49.3 mV against 24.7 mV
       in ``make size``).
     - ``tests/test_core.py`` (release and running margins just inside and past), ``make study-crossings``.
       Open: ``bandgap:spec:startup`` (the start-up bench).
   * - P-4
     - npn13G2 sets Csub = 23 fF - 1.5 fF Nx, negative above Nx = 15, so one large-Nx Q2 spoils AC and
       transient runs.
     - moderate
     - Every npn13G2 is a separate Nx = 1 instance, the start-up's copies of Q2 too.
     - ``tests/test_netlist.py`` (every unit its own Nx = 1 instance, no ``m=``).
   * - P-5
     - With Cc 5 pF and Rz 4 kohm the worst phase margin at CL = 50 pF is 19.5 degrees; Cc near 20 to 25 pF,
       about 15,000 um2, would be needed.
     - moderate (a stretch row)
     - None in the core step. The core keeps Cc 5 pF (33 units) and Rz 4 kohm.
     - Open: ``todo:stretch:loop_pm_50p``, ``bandgap:spec:loop_pm``.
   * - P-6
     - An ideal amplifier as a plain VCVS solved with g0 at 6.7 kV.
     - minor
     - An ideal amplifier in a study bench is clamped to the rails and its op is refused when M0 does not
       carry the branches.
     - ``tests/test_noise_bench.py`` (the unclamped deck fails ``check_op``).
   * - P-7
     - A 0.83 x 1 um PMOS load made 83 % of VREF's noise power (117.8 nV/rtHz at tt, 27 C; 193.7 at
       slow_highbeta, 105 C, 1.14 V).
     - serious
     - The loads at 52.5 um2 each (10.5 x 5 um) and the input pair at 80 um2 each (20 x 4 um). ``make
       size`` computes the amplifier's noise from its own devices with the 1/f tables
       (``data/devices/mos_flicker.csv``) and holds its share under 25 % and the total under 60 nV/rtHz.
     - ``make size`` (21.1 % of the power, 41.75 nV/rtHz at tt, 27 C), ``make report`` (ngspice 41.73
       nV/rtHz, the amplifier's group within 3.5 %), ``tests/test_noise.py`` (both limits just inside
       and past), ``tests/test_report.py`` (a sum without the loads' 1/f fails), ``signoff run`` (the
       noise row on the schematic: 36.24, 41.73 and 52.51 nV/rtHz at -20, 27 and 105 C), and once
       outside CI 55.26 nV/rtHz at slow_highbeta, 105 C, 1.14 V (``doc/benches.md``). Open:
       ``bandgap:spec:noise`` (the layout).
   * - P-8
     - The fixed seeds 101 to 140 gave sigma(VREF) 1.04 mV where 140 samples gave 1.57 mV.
     - moderate
     - m1 comes from 200 samples (``make size``), the 500-sample run is the yield figure and the 40-sample
       row a gate on gross faults.
     - ``tests/test_size.py`` (fewer than 200 samples fail). Open: ``todo:bench:mc-full``,
       ``bandgap:spec:lv_yield``.
   * - C-1
     - op and line pass with the core dead: a dead core draws little current and regulates perfectly.
     - serious
     - Rows of the project's: op.vref_mv within 150 to 250 mV wherever iq_ua is judged, and
       line.vref_min_mv at least 150 mV, at every corner.
     - ``signoff run`` (vref_window/schematic 202.99 to 208.02 mV, vref_min/schematic at least
       202.98 mV). Open: ``bandgap:spec:vref_window``, ``bandgap:spec:vref_min`` (the layout).
   * - C-2
     - With Rz in series, no cap runs from g0 to v1, so a probe that looks for one finds none, and moving
       M0's gate alone brings R2-1 back.
     - serious
     - Rz runs from g0 to the inner net cz and Cc from cz to v1; the cut moves M0's gate and Rz's g0 end
       together.
     - ``cells/jia_bandgap.spice``, ``doc/benches.md``. Open: ``bandgap:spec:loop_pm``.
   * - C-3
     - A prediction that holds the current's law fixed (9.9 ppm/C) passes a 5 ppm/C bound against 14.1.
     - moderate
     - The box TC bound is 3 ppm/C.
     - ``tests/test_report.py`` (9.9 against 14.1 fails), ``make report``.
   * - C-4
     - An injector left on at 1.32 V and 105 C feeds V1 while M0 gives up the same current, and no row
       moves.
     - moderate
     - A row of the project's: op.i_startup_na at most 10 nA at every corner, 1.14 and 1.32 V, -20, 27 and
       105 C.
     - ``signoff run`` (startup_leak/schematic at most 0.43 nA, fast, 105 C, 1.32 V). Open:
       ``bandgap:spec:startup_leak`` (the layout).
   * - C-5
     - A crossing of res_bcs with mos_ss leaves hbt at typical, while M0's least headroom comes with
       res_bcs, hbt_wcs and mos_ss together.
     - moderate
     - The headroom cases and the crossings name all four sections.
     - ``make size`` (headroom at three cases, least 93.1 mV), ``tests/test_core.py``,
       ``make study-crossings``.
   * - C-6
     - ``signoff/pending`` gave the loop's margin as unknown. The schematic misses 45 degrees at 10 pF at
       every corner.
     - serious (a binding row fails)
     - None yet. Rz and Cc are to be sized again with the loop bench.
     - Open: ``todo:core:loop-margin``, ``bandgap:spec:loop_pm``, ``bandgap:spec:lv_yield``.
   * - H-1
     - ihp-hdl21's parameter classes document lengths in microns (IhpMosParams w = 0.35 by default),
       while the kit's subcircuits take metres. A generator that passes the sized 20 and 4 as bare
       numbers writes ``w=20 l=4``, transistors 20 m wide, and no error follows.
     - serious
     - Every length goes into ihp-hdl21's parameters with the micro prefix (``20u``), and the
       writer-against-writer test compares every parameter as a number in metres.
     - ``tests/test_hdl21.py`` (every length in metres; both writers device by device; a changed
       parameter and swapped nodes each fail the comparison).
   * - H-2
     - A generator that fails in the middle leaves some cells of Hdl21 and some of the direct writer,
       or a cell without its ``.ends``, and nothing says so.
     - moderate
     - Every cell comes from one writer: Hdl21's only when every cell holds a whole ``.subckt``,
       otherwise the direct writer's for all, with the reason in every header, in ``data/sizing.md``
       and in ``data/prediction.md``.
     - ``tests/test_hdl21.py`` (a generator that exits 3 and one that cuts jia_amp, each a patch under
       ``tests/faults/`` applied to a copy; the venv absent; cells of two writers fail the report).
   * - H-3
     - Both writers wrote every size with six significant digits (``:g``), so an M0 length of 1000.005 um
       went out of each as ``1000u``, and the writer-against-writer comparison found no difference
       between netlists fed 1000.005 and 1000 um. A size under 1000 um on the 5 nm grid has six digits
       at most, so the committed cells were not touched.
     - minor
     - Both writers write a size as the shortest text that reads back as the same float. The Hdl21
       generator hands vlsirtools a Decimal made from that text, because vlsirtools writes the Decimal's
       own digits.
     - ``tests/test_hdl21.py`` (a size of 1000.005 um written in full by both writers; lengths that
       differ in the 7th digit fail the comparison, with each writer given the longer once).

The review of the changed plan also noted that the amplifier's input common mode is about 0.44 V at
105 C, not 0.55 V, so an NMOS input pair keeps about 0.15 V for its tail at slow_highbeta and must run
in weak inversion. The amplifier's sizing takes this up (``todo:cell:jia_amp``).
