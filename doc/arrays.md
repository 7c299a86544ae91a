# jia_qarray and jia_rarray

The bandgap core keeps its matched devices in two cells. jia_qarray holds the bipolars Q1 and Q2, and
jia_rarray holds the six rppd resistors. Both are drawn by KLayout scripts (`layout/qarray.py`,
`layout/rarray.py`) from the same placement patterns as the schematics (`jiasize/arrays.py`), so the
layout and `cells/*.spice` agree unit for unit. The figures below come from the sized
`data/bandgap.params.json` that `make size` writes (see `data/sizing.md`): m1 = 10, N = 23, and R1, R2,
R3 and R4 of 73, 14, 21 and 10 bars in rows of 22. Each table names the command that gave its figures
and the commit of that run.

You can draw both cells with `make layout` and open them as the README describes.

## jia_qarray

jia_qarray contains Q1 and Q2 of the core as npn13G2 units of Nx = 1, each unit its own instance. The
kit's mismatch model draws one emitter-area error per instance, so only separate instances average
their spread. Q1 has m1 = 10 units and Q2 has N x m1 = 230, and a ring of dummy units surrounds them, so
that the outer active units see the same neighbours as the inner ones. Every unit brings its collector,
base and emitter out on a Metal1 strap of its own to a Metal2 line of its net, and the lines end on
seven Metal1 buses below the array. Six buses carry the ports. The seventh (E1) is the return of Q1's
emitters, which joins the VSS bus only under the VSS pin, so that no current of the guard ring, the
substrate ties or the dummies flows in it.

### Ports

| port | net in the core | inside the cell | outside the cell |
|---|---|---|---|
| C1 | C1 | collectors of the Q1 units | R3a from V1 and one input of the amplifier |
| B1 | B1 | bases of the Q1 units | the junction of R2 (from V1) and R1 (to VSS) |
| C2 | C2 | collectors of the Q2 units | R3c from V1 and the other input of the amplifier |
| B2 | B2 | bases of the Q2 units | R4 from V1 |
| VREF | VREF | emitters of the Q2 units | R3b to VSS, the block's output and its load capacitor |
| VSS | VSS | emitters of the Q1 units (through E1), every terminal of the dummies, the guard ring, the rails on the p+ grid and the substrate tie under the VSS bus | the block's ground |

### Units and size

| item | value |
|---|---|
| Q1 units | 10 |
| Q2 units | 230 |
| dummy units | 66 |
| grid, rows x columns | 17 x 18 |
| unit pitch, x by y | 6.30 um by 6.71 um |
| width x height | 117.20 um x 128.54 um |
| area (signoff's jia_qarray.area_um2) | 15064.9 um2 |

At 94b9686 `make layout` printed the counts, grid and size, and `signoff run signoff/bandgap.toml` the
area. The unit pitch comes from 5c6a310, where it was measured on the GDS with klayout.db from the
positions of the npn13G2 instances.

### Pattern

The active block is 15 x 16 units with no filler dummy, and the outer ring of the grid is dummies. The
pattern below was printed from `jiasize.arrays.qarray_pattern(10, 23)`, top row first (1 is a Q1 unit,
2 a Q2 unit, a dot a dummy).

    . . . . . . . . . . . . . . . . . .
    . 2 2 2 2 2 2 2 2 2 2 2 2 1 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 1 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 1 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 2 1 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 1 2 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 2 2 1 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 1 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 1 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 1 2 2 2 2 2 2 2 2 2 2 2 2 .
    . . . . . . . . . . . . . . . . . .

Q1 and Q2 are both placed point-symmetric about the centre of the grid, so their centroids coincide
there exactly (row 8.0, column 8.5, counted from zero at the bottom left), and a linear gradient
shifts VBE1 and VBE2 alike. Q1's units are dispersed through the block so that their second moments
match Q2's as well, and a quadratic gradient (package stress, a thermal bowl) shifts both alike too.
The placement is a rule in `jiasize.arrays.qarray_pattern`, so the sizing step can redraw the array for
any m1 and N. It starts from mirror pairs spread over the ellipse of the block's own rms spread, then
swaps pairs while that lowers the moment error, and never lets two Q1 units touch where that can be
avoided. The error must stay within 5 % (x^2 and y^2 each against Q2's own, xy against the root of
their product).

| spread about the centroid | Q1 | Q2 |
|---|---|---|
| rms distance in x | 29.18 um | 29.04 um |
| rms distance in y | 29.25 um | 28.98 um |
| mean xy | 4.2 um2 | -0.2 um2 |

Q1's mean x^2 and y^2 lie 0.98 % and 1.86 % above Q2's, and the xy moments differ by 0.52 % of Q2's
rms x times rms y. These figures come from `jiasize.arrays.second_moments` at 94b9686 on the pattern
above and the unit pitch, and the centroids from `jiasize.arrays.centroid`.

### Substrate ties and guard ring

The units' own outer p+ rings abut into one grid. A Metal1 rail (0.3 um) with a row of contacts runs
along every horizontal band of that grid, 18 rails in all, and on across the clearance into the guard
ring's Metal1 at both sides. No N+ collector therefore lies more than 2.52 um from a contacted tie.

A closed p+ ring surrounds the units, their dummies and the buses. It is 0.6 um of Activ in pSD with
one row of contacts and Metal1 over its whole length, and the VSS bus runs into its Metal1, so the ring
is on VSS. Its inner edge is drawn 1.0 um clear of everything inside.

| figure | value | made by |
|---|---|---|
| outside size of the ring | 117.00 um x 128.34 um | `make check-layout` |
| devices inside the ring | 306 of 306 | `make check-layout` |
| contacts on the ring | 1352, none more than 2.0 um apart | `make check-layout` |
| net of the ring | VSS | `make check-layout` |
| tie contacts (Cont on p+ under Metal1), ring, rails and bus tie | 7314 | `make check-layout` |
| LU.b, worst distance from N+ to a tie contact | 2.52 um (limit 20 um) | `make check-layout` |
| width of the ring | 0.6 um | measured on the GDS with klayout.db |
| clearance to the units' own p+ | 1.2 um | measured on the GDS with klayout.db |
| clearance to the nearest TRANS marker | 1.9 um (the rule asks 0.27 um) | measured on the GDS with klayout.db |

`make check-layout` gave its figures at 94b9686, in the clean run that
`signoff run signoff/bandgap.toml` makes of it before the planted faults. The three figures measured
with klayout.db come from 5c6a310, on the interim array (m1 = 8, N = 14).

Note that LU.b is measured to the contacts, not to the p+ shape, because one contact anywhere on the
merged grid would otherwise make all of it count as a tie. Before the rails were drawn the grid carried
no contact, and the worst distance was 39.05 um on the interim array (m1 = 8, N = 14). That figure was
not re-measured for the sized array.

### Checks

| check | result | made by |
|---|---|---|
| drc (the kit's deck) | no violation | `signoff run signoff/bandgap.toml` |
| lvs | 306 devices and 6 ports match, port order as configured | `signoff run signoff/bandgap.toml` |
| pex | 1427 fF of wiring, no resistor (`parasitics = "c"`) | `signoff run signoff/bandgap.toml` |
| guard-ring rule | PASS | `make check-layout` |
| LU.b | 2.52 um, PASS | `make check-layout` |
| space beside wide metal | least 0.500 um on Metal1 (M1.e, 0.22 um), 0.275 um on Metal2 (M2.e, 0.24 um), no wide line elsewhere | `make check-layout` |
| fault q2_emitter_open | caught by lvs | `signoff run signoff/bandgap.toml` |
| fault guard_ring_removed | caught by the guard-ring rule (GR.ring) | `signoff run signoff/bandgap.toml` |
| wiring resistance | 45.5 uV on VREF, limit 100 uV, PASS | `make check-wires` |

The rows of `signoff run signoff/bandgap.toml` come from its run at 94b9686, and those of
`make check-layout` from the clean run in that sign-off. The wiring resistance comes from
`make check-wires` at 6b384b1.

Every Metal2 line ends at its highest via, so the C1 and B1 lines run only up to the highest Q1 unit
of their column, which keeps the wiring capacitance down.

### Wiring resistance

jia_qarray is extracted with `parasitics = "c"`, because Magic's resistance extraction finds no
terminal of the kit's npn13g2 device. With `"rc"` it logs "Missing terminal connection of device" for
the units and signoff keeps no wiring resistor, and the kit's own npn13G2 cell alone shows the same.
The item stands in `signoff/pending` as `tool:extract:jia_qarray-rc`.

`make check-wires` (`layout/wire_check.py`, with the network solve in `layout/wire_network.py`)
stands in for the missing extraction. It builds a resistor network from the Metal1, Via1 and Metal2
boxes drawn in the top cell, each box a wire along its long axis and each Via1 cut a resistor of its
own. The units' own metal belongs to the device
model and is left out. Sheet and via resistances are read from the kit's Magic extraction tech file at
its high-end corner (variants hrhc and hrlc: 0.135 ohm/sq on Metal1, 0.103 ohm/sq on Metal2, 20 ohm a
Via1 cut). Every unit terminal draws its share of the branch current IC = VREF / R3, with beta read
from `data/devices/npn13G2_vbe.csv` at each unit's current (642.4 for Q1 and 489.4 for Q2 at hbt_typ
and 27 C). VREF is taken at the centre of the vref row (200 mV), so IC is 3.873 uA with R3 of
51645.9 ohm. Note that this is 3 % below the 4 uA a branch of the sizing (`ic_ua`), which
reaches VREF_typ of 205.9 mV, so every drop in the table below reads about 3 % low.

Each path's drop enters VREF by equation (6). Drops in Q1's emitter return and in B1's lines count
1 + R2/R1, and drops in Q2's emitter path and in B2's lines count -1. Drops in C1 and C2 count nothing,
because they are in series with R3a and R3c, whose currents the amplifier sets. The sum of the
magnitudes must stay within 100 uV, which is 1/40 of the lv_yield row's window of 2 % of VREF.

Because of that budget the two emitter returns are drawn heavier than the other nets. Their buses are
2.0 um wide, each of their lines lands on its bus with five cuts, and each emitter strap meets its line
with two cuts on a Metal1 pad. With every net drawn as the others (0.6 um buses, one cut a junction)
the sum was 153.2 uV, with 99.9 uV from Q1's emitter return alone. That comparison was made on the
interim array (m1 = 8, N = 14) and was not repeated for the sized one.

| path | r_ohm | i_ua | worst unit (uV) | effect on VREF (uV) | typical r_ohm |
|---|---|---|---|---|---|
| E1, Q1 emitters to VSS | 6.342 | 3.879 | 34.7 | 29.3 | 4.737 |
| VREF, Q2 emitters to VREF | 4.122 | 3.880 | 22.0 | -16.0 | 3.289 |
| C1, Q1 collectors to C1 | 16.030 | 3.873 | 81.1 | 0 | 11.691 |
| C2, Q2 collectors to C2 | 12.182 | 3.873 | 63.6 | 0 | 9.480 |
| B1, Q1 bases to B1 | 16.349 | 0.006028 | 0.128 | 0.117 | 11.951 |
| B2, Q2 bases to B2 | 12.451 | 0.007913 | 0.132 | -0.0985 | 9.699 |

The figures were printed by `make check-wires` at 6b384b1 on the array of `make layout`. The sum is
45.5 uV against the 100 uV limit, and 34.8 uV at the typical variants. Note that the network neglects current
spreading across a box's width and across overlaps.

## jia_rarray

jia_rarray contains R1, R2, R4, R3a, R3b and R3c of the core, each a series string of one rppd unit bar.
R2/R1 sets VREF and its temperature coefficient. R3a and R3c must match, because the amplifier holds
C1 and C2 equal and the two collector currents are then equal only if the two loads are, and R3b is
drawn equal to them. The bars stand in eight rows with a dummy bar at each end of every row. Each
resistor runs as a serpentine through Metal2 tracks between the rows, and its two ends come down to
Metal2 port buses below the array. The dummies are strapped to VSS rails on contacted p+ strips at both
sides, which also tie the bars' substrate terminal.

### Ports

| port | net in the core | inside the cell | outside the cell |
|---|---|---|---|
| V1 | V1 | upper ends of R2, R4, R3a and R3c | the drain of M0, the PMOS that feeds V1 from VDD |
| B1 | B1 | lower end of R2 and upper end of R1 | the bases of Q1 |
| C1 | C1 | lower end of R3a | the collectors of Q1 and one input of the amplifier |
| C2 | C2 | lower end of R3c | the collectors of Q2 and the other input of the amplifier |
| B2 | B2 | lower end of R4 | the bases of Q2 |
| VREF | VREF | upper end of R3b | the emitters of Q2 and the block's output |
| VSS | VSS | lower ends of R1 and R3b, every dummy, the substrate terminal of every bar and the p+ tie strips | the block's ground |

### Unit bar and size

| item | value |
|---|---|
| unit bar | rppd, w 1.0 um, l 9.3 um, straight (b = 0) |
| unit bar at res_typ | 2459.3 ohm simulated (R1 / 73) |
| unit bar from the kit's sheet and head resistances | 2473.6 ohm (the simulated value is 0.58 % below it, limit 2 %) |
| bar pitch | 1.9 um |
| bars | 192, of them 32 dummies |
| rows | 8 of 24 bars (22 slots between the end dummies) |
| width x height | 70.75 um x 148.26 um |
| area (signoff's jia_rarray.area_um2) | 10489.4 um2 |

The unit bar's values are those of `data/devices/README.md`, which the rebuilt check of
`signoff run signoff/bandgap.toml` at 94b9686 found unchanged, and `make check-rarray` prints them too. At 94b9686
`make layout` printed the counts and size, and `signoff run signoff/bandgap.toml` the area. The bar
pitch is `BAR_PITCH_UM` of `layout/rarray.py`.

### Resistors

Every figure below was printed by `make check-rarray` at 6b384b1. It
extracts jia_rarray with its wiring resistance (`signoff extract`), then drives each resistor across its
two ports in one ngspice .op at res_typ with 0.1 V, in the extracted netlist and in the schematic. The
deviation is extracted over schematic, less one. signoff's LVS matches the bars as devices but does not
compare their values, so this check does.

| resistor | ends | units | schematic (ohm) | extracted (ohm) | deviation | limit |
|---|---|---|---|---|---|---|
| R2 | V1 to B1 | 14 | 34430.6 | 34562.2 | 0.382 % | 0.5 % |
| R1 | B1 to VSS | 73 | 179531 | 180002 | 0.262 % | 0.5 % |
| R4 | V1 to B2 | 10 | 24593.3 | 24713.7 | 0.490 % | 0.5 % |
| R3a | V1 to C1 | 21 | 51645.9 | 51803.7 | 0.306 % | 0.5 % |
| R3c | V1 to C2 | 21 | 51645.9 | 51805.4 | 0.309 % | 0.5 % |
| R3b | VREF to VSS | 21 | 51645.9 | 51806.6 | 0.311 % | 0.5 % |

| ratio | schematic | extracted | deviation | limit |
|---|---|---|---|---|
| R2/R1 | 0.191781 | 0.19201 | 0.120 % | 0.2 % |
| R2/R1 @vias | 0.191781 | 0.19201 | 0.119 % | 0.2 % |
| R3a/R3b | 1 | 0.999944 | -0.006 % | 0.2 % |
| R3a/R3b @vias | 1 | 0.999945 | -0.006 % | 0.2 % |
| R3c/R3b | 1 | 0.999976 | -0.002 % | 0.2 % |
| R3c/R3b @vias | 1 | 0.999977 | -0.002 % | 0.2 % |

The check passes. Its worst item relative to its limit is R4's value at 0.490 % of 0.5 %, which leaves
about 2.6 ohm and is a thin margin. R4 is the shortest resistor, so the fixed wiring of its risers
weighs most in its value, and it carries the most Via1 a bar (table below). R2/R1 uses 0.120 % of its
0.2 %. Note that the values are judged at the typical cut resistances only, and the via corner applies
to the ratios.

The rows marked @vias judge each ratio again at the via corner, which sets every cut to Magic's
high-end resistance: 20 ohm a Via1 cut and 20 ohm a contact on the bars' poly heads (pc), against 9 ohm
and 15 ohm at the typical variants. The check reads both from the kit's Magic extraction tech file
(`ihp-sg13g2-extract.tech`, variants (hrhc),(hrlc) against (),(lvs)). It traces every resistor in the
drawn GDS, counts its Via1 and contacts in series (a group of n cuts in parallel as 1/n, a long
contact as the squares of its area) and adds the difference to the extracted value.

| resistor | bars | Via1 in series | Via1 a bar | contacts in series | added at the via corner (ohm) |
|---|---|---|---|---|---|
| R2 | 14 | 6.6667 | 0.4762 | 5.209 | 99.38 |
| R1 | 73 | 34.7500 | 0.4760 | 27.163 | 518.06 |
| R4 | 10 | 5.3333 | 0.5333 | 3.721 | 77.27 |
| R3a | 21 | 8.3333 | 0.3968 | 7.814 | 130.74 |
| R3c | 21 | 8.3333 | 0.3968 | 7.814 | 130.74 |
| R3b | 21 | 8.3333 | 0.3968 | 7.814 | 130.74 |

These cut counts were printed by `make check-rarray` at 6b384b1.

### Via balance

Each resistor's risers add the same few Via1 joints whatever its length, so a short resistor would
carry more Via1 a bar than a long one, and the ratio of the two would move with the via resistance.
The router therefore balances the Via1 of matched resistors (R2 with R1, and R3a, R3b and R3c), so
that they carry the same Via1 in series a bar. It trims stub joints of the resistor with less Via1 a
bar from six cuts to four, three or two, spread along its chain, and never leaves a joint below two
cuts. R4 enters no ratio and is not trimmed. The balance holds R2 and R1 at 0.4762 and 0.4760 Via1 a
bar, and the three R3 resistors at 0.3968 each, so the @vias rows move the ratios by no more than
0.001 %.

### Pattern

The pattern below was printed from `jiasize.netlist.direct.rarray_grid` with the sizes of
`data/bandgap.params.json`, top row first (1, 2 and 4 are bars of R1, R2 and R4, a, b and c bars of
R3a, R3b and R3c, a dot a dummy).

    . b c c b a a b c c b a a b c c b a a b c . . .
    . c b a a b c c b a a b c c b a a b c c b a a .
    . . a b c c b a a b c c b a a b c c b a a b c .
    . 4 1 1 1 2 1 1 1 1 1 4 2 1 1 1 . . . . . . . .
    . 1 1 1 4 1 2 1 1 1 1 1 1 4 2 1 1 1 1 1 2 1 1 .
    . 2 1 1 1 1 4 1 2 1 1 1 1 1 2 1 4 1 1 1 1 2 1 .
    . 1 2 1 1 1 1 1 2 4 1 1 1 1 1 1 2 1 4 1 1 1 1 .
    . . . . . . . 1 1 1 2 4 1 1 1 1 1 2 1 1 1 4 1 .

- R3a, R3b and R3c are interdigitated ABC CBA in the three top rows. The sequence is a palindrome
  only for an even count, and with 21 bars each it is not, so the three centroids do not coincide.
  R3b's lies at row 6.0, column 11.0 (counted from zero at the bottom left), R3a's 1.00 bar pitch
  (1.9 um) from it along the rows and 0.05 row across, and R3c's 0.05 bar pitch along the rows.
- R2 and R4 are spread evenly through R1 in the five bottom rows, which sit nearest the port buses
  because the short R2 and R4 feel their wiring most.
- R2's and R4's centroids both lie 0.60 bar pitch (1.1 um) from R1's along the rows and 0.03 row
  across it.
- Besides the dummy at each end of every row, filler dummies take the slots that the resistors leave
  over, one at the start and two at the end of the R3 sequence, and six at the start and seven at the
  end of the divider.

The centroids were computed with `jiasize.arrays.centroid` on the pattern above.

### Checks

| check | result | made by |
|---|---|---|
| drc | no violation | `signoff run signoff/bandgap.toml` |
| lvs | 192 devices and 7 ports match, port order as configured | `signoff run signoff/bandgap.toml` |
| pex | 850.8 fF and 503 resistors of wiring | `signoff run signoff/bandgap.toml` |
| resistance check | PASS, worst R4's value at 0.490 % of 0.5 %, ratios at typical and via corner within 0.120 % of 0.2 % | `make check-rarray` |
| space beside wide metal | least 0.300 um on Metal1 (M1.e, 0.22 um) and on Metal2 (M2.e, 0.24 um), no wide line elsewhere | `make check-layout` |
| fault rarray_spacing_cut | caught by drc (pSD.b, three places) | `signoff run signoff/bandgap.toml` |

The rows of `signoff run signoff/bandgap.toml` come from its run at 94b9686, and the space beside wide
metal from the clean run of `make check-layout` in that sign-off. The resistance check comes from
`make check-rarray` at 6b384b1.
