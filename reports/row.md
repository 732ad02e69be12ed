# The tuffslice 3.3 V row

Every number below is derived by the generator from the kit's rule file
(`sg13g2_tech_default.json`), the kit's tech LEF (pitches, Via1 enclosures) and our own
choices in `tech/row.cfg`. Print them with `build/cmake/tuffgen --row` (figures below are
its output on this machine).

## Site, height, rails

| what | value | why |
|---|---|---|
| site | 0.48 um = 1 Metal2 pitch | every cell width is a whole number of Metal2 tracks |
| row height | 6.30 um = 15 Metal1 pitches | see below |
| rails | Metal1, 0.48 um wide, centred on the row edges: VSS at y = 0, VDD at y = 6.30 | flipped rows share a rail; 0.48 um of Metal1 carries 0.48 mA at the kit's 1 mA/um (tech LEF DCCURRENTDENSITY) |
| NMOS band | y = 0.27 .. 1.27 (1.00 um) | 0.27 = half of Gat.b (0.09) + Gat.c (0.18): a gate end keeps Gat.b from a flipped row's gate |
| PMOS band | y = 2.51 .. 6.03 (3.52 um) | NW.d1 + NW.c1 (0.62 + 0.62) between the bands |
| gate contacts | y = 1.49 (N) and 2.29 (P) | Cnt.e from Activ; split N/P gates keep Gat.b between their poly |

**Why 6.30 and not IHP's 7.14 um.** The height must hold the thick-oxide well spacing
(1.24 um between N+ and P+ Activ, from NW.c1/NW.d1), the poly margins at both rails, and
one finger of each device of a mid-supply inverter. With Wn = 1.0 um and Wp = 3.5 um
(below) a 15-track row is the lowest that holds both in a single finger: 0.27 + 1.00 +
1.24 + 3.52 + 0.27 = 6.30. IHP's 17-track proposal (7.14 um) would give each cell 13 %
more area for no gain in drive at these widths; wider drives take more fingers, not more
height. What we give up: fewer horizontal Metal1 tracks inside a cell (the double-height
latches have two rows of them).

## P/N ratio

Wp/Wn = 3.5 at L = 0.45 um both types puts the switching threshold at mid-supply:

| corner | VDD | VM(hvinv_x1) | VM/VDD |
|---|---|---|---|
| tt | 3.30 | 1.648 V | 0.499 |
| ss | 3.00 | 1.537 V | 0.512 |
| ff | 3.60 | 1.792 V | 0.498 |

Wp/Wn against VM at tt: 2.0 -> 1.491 V, 2.5 -> 1.553, 3.0 -> 1.604, 3.5 -> 1.648, 4.0 -> 1.685.
Command: `python3 bench/vm.py` (ngspice 45, `cornerMOShv.lib`, corners from `tech/corners.tsv`).

## NWell, pSD and ThickGateOx at cell edges

Every cell draws the same three bands over its full width: ThickGateOx over the whole
cell, NWell from y = 1.89 to the VDD edge, pSD from y = 1.89 to the VDD edge. Each passes
the cell boundary on every side by what its enclosure rule needs beyond the 0.105 um
Activ margin (half of Act.b):

| layer | passes the edge by | from |
|---|---|---|
| NWell | 0.515 | NW.c1 / NW.e1 (0.62) - 0.105 |
| pSD | 0.295 | pSD.i1 (0.40) - 0.105 |
| ThickGateOx | 0.235 | TGO.c (0.34) - 0.105 |

Because every neighbour carries the same layer in the same band, an overhang always lands
on that same layer, in either x orientation and across the shared rail of a flipped row
(the VDD edge of one row is the VDD edge of the next, with its NWell). Activ keeps 0.105
um and GatPoly 0.09 um from every edge, Metal1 (except rails) 0.09 um, Metal2 0.105 um,
so any two cells abut. The abutment array (`build/gds/abut_array.gds`: every cell beside
every other, R0 and MY, rows R0 and MX alternating) is DRC-clean with the full deck
(`reports/cells.md`).

The hvtap cell has no pSD in its PMOS half (its ntap is N+): its ntap keeps pSD.d1 from the
pSD its neighbours reach over the edge with (0.295 + 0.03), and its ptap's pSD keeps pSD.j1
from a flipped neighbour's NMOS gate and half of pSD.b from its own edges, so two taps may
abut too.

## Taps

Separate `hvtap` cells (2 sites), at most 36 um of other cells between two taps in every
row (`tap_spacing_um` in `tech/row.cfg`). LU.a / LU.b allow 20 um from any N+/P+ Activ to
the nearest tie; a point in the middle of a 36 um run is 18 um from the tap's edge and the
ties sit 0.325 um inside it, so the farthest Activ is 18.3 um from a tie, in the same
band (no vertical offset). The DRC of the abutment array, which has 36 um runs, checks it.

## Track grid

Metal1 horizontal on the kit's 0.42 um pitch (tracks at y = 0.42 k inside the row; the rails
sit on tracks 0 and 15), Metal2 vertical on the 0.48 um site pitch. Pins are Metal1 shapes.
Inside a cell the router (src/route) uses Metal1 both ways and Metal2 vertically only where
Metal1 cannot cross.

## Double-height cells

Rows alternate R0 / MX, so the rail order up the core is VSS, VDD, VSS, VDD ... A
double-height cell spans one R0 row and the MX row above it: VSS (bottom), VDD (middle,
shared NWell of both halves), VSS (top). It places at even rows only, in R0 or MY (its
MX image has the same rail order). It abuts single-height cells on both of its rows
because each half is an ordinary row of the template above.
