# jia_qarray and jia_rarray

The bandgap core keeps its matched devices in two cells. jia_qarray holds the bipolars Q1 and Q2, and
jia_rarray holds the six rppd resistors. Both are drawn by KLayout scripts (`layout/qarray.py`,
`layout/rarray.py`) from the same placement patterns as the schematics (`jiasize/arrays.py`), so the
layout and `cells/*.spice` agree unit for unit. The figures below come from the interim sizes in
`data/bandgap.params.json` (m1 = 8, N = 14) and will change when the sizing code writes that file.

You can draw both cells with `make layout` and open them as the README describes.

## jia_qarray

jia_qarray contains Q1 and Q2 of the core as npn13G2 units of Nx = 1, each unit its own instance. The
kit's mismatch model draws one emitter-area error per instance, so only separate instances average
their spread. Q1 has m1 = 8 units and Q2 has N x m1 = 112, and a ring of dummy units surrounds them, so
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
| Q1 units | 8 |
| Q2 units | 112 |
| dummy units | 48 |
| grid, rows x columns | 12 x 14 |
| unit pitch, x by y | 6.30 um by 6.71 um |
| width x height | 92.00 um x 94.99 um |
| area (signoff's jia_qarray.area_um2) | 8739.1 um2 |

The counts, grid and size are printed by `make layout`, and the area by
`signoff run signoff/bandgap.toml`.

### Pattern

The active block is 10 x 12 units and the outer ring of the grid is dummies. The pattern below was
printed from `jiasize.arrays.qarray_pattern(8, 14)`, top row first (1 is a Q1 unit, 2 a Q2 unit, a dot
a dummy).

    . . . . . . . . . . . . . .
    . 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 1 2 2 2 2 2 2 1 2 .
    . 2 2 2 2 2 1 2 2 2 2 2 2 .
    . 2 1 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 1 2 .
    . 2 2 2 2 2 2 1 2 2 2 2 2 .
    . 2 1 2 2 2 2 2 2 1 2 2 2 .
    . 2 2 2 2 2 2 2 2 2 2 2 2 .
    . . . . . . . . . . . . . .

Q1 and Q2 are both placed point-symmetric about the centre of the grid, so their centroids coincide
there exactly (row 5.5, column 6.5, counted from zero at the bottom left), and a linear gradient
shifts VBE1 and VBE2 alike. Q1's units are dispersed through the block so that their second moments
match Q2's as well, and a quadratic gradient (package stress, a thermal bowl) shifts both alike too.
The placement is a rule in `jiasize.arrays.qarray_pattern`, so the sizing step can redraw the array for
any m1 and N. It starts from mirror pairs spread over the ellipse of the block's own rms spread, then
swaps pairs while that lowers the moment error, and never lets two Q1 units touch where that can be
avoided. The error must stay within 5 % (x^2 and y^2 each against Q2's own, xy against the root of
their product).

| spread about the centroid | Q1 | Q2 |
|---|---|---|
| rms distance in x | 21.60 um | 21.76 um |
| rms distance in y | 19.27 um | 19.27 um |
| mean xy | -10.6 um2 | 0.8 um2 |

The xy moments differ by 2.7 % of Q2's rms x times rms y. These figures were computed with
`jiasize.arrays.second_moments` and the unit pitch. Before the dispersal Q1
sat as a 2 x 4 block at the centre, with 7.0 um and 3.4 um of rms spread.

### Substrate ties and guard ring

The units' own outer p+ rings abut into one grid. A Metal1 rail (0.3 um) with a row of contacts runs
along every horizontal band of that grid, 13 rails in all, and on across the clearance into the guard
ring's Metal1 at both sides. No N+ collector therefore lies more than 2.52 um from a contacted tie.

A closed p+ ring surrounds the units, their dummies and the buses. It is 0.6 um of Activ in pSD with
one row of contacts and Metal1 over its whole length, and the VSS bus runs into its Metal1, so the ring
is on VSS. Its inner edge is drawn 1.0 um clear of everything inside.

| figure | value | made by |
|---|---|---|
| outside size of the ring | 91.80 um x 94.79 um | `make check-layout` |
| devices inside the ring | 168 of 168 | `make check-layout` |
| contacts on the ring | 1026, none more than 2.0 um apart | `make check-layout` |
| net of the ring | VSS | `make check-layout` |
| tie contacts (Cont on p+ under Metal1), ring, rails and bus tie | 4438 | `make check-layout` |
| LU.b, worst distance from N+ to a tie contact | 2.52 um (limit 20 um) | `make check-layout` |
| width of the ring | 0.6 um | measured on the GDS with klayout.db |
| clearance to the units' own p+ | 1.2 um | measured on the GDS with klayout.db |
| clearance to the nearest TRANS marker | 1.9 um (the rule asks 0.27 um) | measured on the GDS with klayout.db |

Note that LU.b is measured to the contacts, not to the p+ shape, because one contact anywhere on the
merged grid would otherwise make all of it count as a tie. Before the rails were drawn the grid carried
no contact, and the worst distance was 39.05 um.

### Checks

| check | result | made by |
|---|---|---|
| drc (the kit's deck) | no violation | `signoff run signoff/bandgap.toml` |
| lvs | 168 devices and 6 ports match, port order as configured | `signoff run signoff/bandgap.toml` |
| pex | 742.6 fF of wiring, no resistor (`parasitics = "c"`) | `signoff run signoff/bandgap.toml` |
| guard-ring rule | PASS | `make check-layout` |
| LU.b | 2.52 um, PASS | `make check-layout` |
| space beside wide metal | least 0.500 um on Metal1 (M1.e, 0.22 um), 0.275 um on Metal2 (M2.e, 0.24 um), no wide line elsewhere | `make check-layout` |
| fault q2_emitter_open | caught by lvs | `signoff run signoff/bandgap.toml` |
| fault guard_ring_removed | caught by the guard-ring rule (GR.ring) | `signoff run signoff/bandgap.toml` |
| wiring resistance | 60.1 uV on VREF, limit 100 uV, PASS | `make check-wires` |

Every Metal2 line ends at its highest via, so the C1 and B1 lines run only up to the highest Q1 unit
of their column. With the lines shortened, the wiring capacitance was 715.0 fF against 756.4 fF before,
although the array gained the E1 lines. The wide emitter buses then raised it to 742.6 fF.

### Wiring resistance

jia_qarray is extracted with `parasitics = "c"`, because Magic's resistance extraction finds no
terminal of the kit's npn13g2 device. With `"rc"` it logs "Missing terminal connection of device" for
the units and signoff keeps no wiring resistor, and the kit's own npn13G2 cell alone shows the same.
The item stands in `signoff/pending` as `tool:extract:jia_qarray-rc`.

`make check-wires` (`jiasize/wire_check.py`) stands in for the missing extraction. It builds a
resistor network from the Metal1, Via1 and Metal2 boxes drawn in the top cell, each box a wire along
its long axis and each Via1 cut a resistor of its own. The units' own metal belongs to the device
model and is left out. Sheet and via resistances are read from the kit's Magic extraction tech file at
its high-end corner (variants hrhc and hrlc: 0.135 ohm/sq on Metal1, 0.103 ohm/sq on Metal2, 20 ohm a
Via1 cut). Every unit terminal draws its share of the branch current IC = VREF / R3, which is
5.08 uA at the centre of the vref row, with beta read from `data/devices/npn13G2_vbe.csv` at each
unit's current.

Each path's drop enters VREF by equation (6). Drops in Q1's emitter return and in B1's lines count
1 + R2/R1, and drops in Q2's emitter path and in B2's lines count -1. Drops in C1 and C2 count nothing,
because they are in series with R3a and R3c, whose currents the amplifier sets. The sum of the
magnitudes must stay within 100 uV, which is 1/40 of the lv_yield row's window of 2 % of VREF.

Because of that budget the two emitter returns are drawn heavier than the other nets. Their buses are
2.0 um wide, each of their lines lands on its bus with five cuts, and each emitter strap meets its line
with two cuts on a Metal1 pad. With every net drawn as the others (0.6 um buses, one cut a junction)
the sum was 153.2 uV, with 99.9 uV from Q1's emitter return alone.

| path | r_ohm | i_ua | worst unit (uV) | effect on VREF (uV) | typical r_ohm |
|---|---|---|---|---|---|
| E1, Q1 emitters to VSS | 6.754 | 5.090 | 49.3 | 41.0 | 4.868 |
| VREF, Q2 emitters to VREF | 3.702 | 5.092 | 25.3 | -18.9 | 2.900 |
| C1, Q1 collectors to C1 | 16.976 | 5.083 | 117 | 0 | 11.662 |
| C2, Q2 collectors to C2 | 10.861 | 5.083 | 72.2 | 0 | 8.217 |
| B1, Q1 bases to B1 | 17.306 | 0.007687 | 0.179 | 0.159 | 11.930 |
| B2, Q2 bases to B2 | 11.132 | 0.009278 | 0.134 | -0.103 | 8.438 |

The figures were printed by `make check-wires` on the array of `make layout`. The sum is 60.1 uV
against the 100 uV limit, and 44.5 uV at the typical variants. Note that the network neglects current
spreading across a box's width and across overlaps.

## jia_rarray

jia_rarray contains R1, R2, R4, R3a, R3b and R3c of the core, each a series string of one rppd unit bar.
R2/R1 sets VREF and its temperature coefficient. R3a and R3c must match, because the amplifier holds
C1 and C2 equal and the two collector currents are then equal only if the two loads are, and R3b is
drawn equal to them. The bars stand in five rows with a dummy bar at each end of every row. Each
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
| unit bar at res_typ | 2459.3 ohm simulated (R1 / 57) |
| unit bar from the kit's sheet and head resistances | 2473.6 ohm (the simulated value is 0.58 % below it, limit 2 %) |
| bar pitch | 1.9 um |
| bars | 140, of them 15 dummies |
| rows | 5 of 28 bars |
| width x height | 78.35 um x 96.60 um |
| area (signoff's jia_rarray.area_um2) | 7568.6 um2 |

The unit bar's values are printed by `make check-rarray`, the counts and size by `make layout`, and the
area by `signoff run signoff/bandgap.toml`.

### Resistors

Every figure below was printed by `make check-rarray`. It extracts jia_rarray with its wiring
resistance (`signoff extract`), then drives each resistor across its two ports in one ngspice .op at
res_typ with 0.1 V, in the extracted netlist and in the schematic. The deviation is extracted over
schematic, less one. signoff's LVS matches the bars as devices but does not compare their values, so
this check does.

| resistor | ends | units | schematic (ohm) | extracted (ohm) | deviation | limit |
|---|---|---|---|---|---|---|
| R2 | V1 to B1 | 11 | 27052.6 | 27150.5 | 0.362 % | 0.5 % |
| R1 | B1 to VSS | 57 | 140182 | 140486 | 0.217 % | 0.5 % |
| R4 | V1 to B2 | 9 | 22134 | 22227.2 | 0.422 % | 0.5 % |
| R3a | V1 to C1 | 16 | 39349.2 | 39466.7 | 0.299 % | 0.5 % |
| R3c | V1 to C2 | 16 | 39349.2 | 39468.6 | 0.303 % | 0.5 % |
| R3b | VREF to VSS | 16 | 39349.3 | 39470.1 | 0.307 % | 0.5 % |

| ratio | schematic | extracted | deviation | limit |
|---|---|---|---|---|
| R2/R1 | 0.192982 | 0.193262 | 0.145 % | 0.2 % |
| R3a/R3b | 0.999999 | 0.999914 | -0.009 % | 0.2 % |
| R3c/R3b | 0.999999 | 0.999963 | -0.004 % | 0.2 % |

The check passes, and its worst item relative to its limit is R4 at 0.422 % of 0.5 %. R2/R1 uses
0.145 % of its 0.2 %.

### Pattern

The pattern below was printed from `jiasize.netlist.direct.rarray_grid` with the sizes of
`data/bandgap.params.json`, top row first (1, 2 and 4 are bars of R1, R2 and R4, a, b and c bars of
R3a, R3b and R3c, a dot a dummy).

    . a b c c b a a b c c b a a b c c b a a b c c b a . . .
    . . . a b c c b a a b c c b a a b c c b a a b c c b a .
    . 2 1 1 4 1 1 1 2 1 1 1 1 4 1 2 1 1 1 1 1 4 2 1 1 1 . .
    . 1 1 1 4 1 2 1 1 1 1 1 2 4 1 1 1 1 1 1 2 1 4 1 1 1 1 .
    . 1 1 1 2 4 1 1 1 1 1 2 1 4 1 1 1 1 2 1 1 1 4 1 1 2 1 .

- R3a, R3b and R3c are interdigitated ABC CBA in the two top rows. With 16 bars each the sequence is a
  palindrome, so the three share one centroid exactly (row 3.5, column 13.5).
- R2 and R4 are spread evenly through R1 in the three bottom rows, which sit nearest the port buses
  because the short R2 and R4 feel their wiring most.
- R2's centroid lies 0.56 bar pitch (1.1 um) from R1's along the rows, and R4's 0.47 pitch (0.9 um), by
  `jiasize.arrays.centroid`.
- Besides the dummy at each end of every row, filler dummies take the slots that the resistors leave
  over, two at each end of the R3 sequence and one at the end of the divider.

### Checks

| check | result | made by |
|---|---|---|
| drc | no violation | `signoff run signoff/bandgap.toml` |
| lvs | 140 devices and 7 ports match, port order as configured | `signoff run signoff/bandgap.toml` |
| pex | 638.3 fF and 312 resistors of wiring | `signoff run signoff/bandgap.toml` |
| resistance check | PASS, worst R4 at 0.422 % of 0.5 % | `make check-rarray` |
| fault rarray_spacing_cut | caught by drc (pSD.b, three places) | `signoff run signoff/bandgap.toml` |
