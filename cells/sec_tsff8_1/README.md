# sec_tsff8_1 — time-shifted-output soft-error-tolerant flip-flop (Lab 6 / issue 14)

The paper's Fig. 4 flip-flop (from Mitra et al.), positive edge, delay element of 8 inverters.
Pins: D, CLK (inputs), Q (output), VDD, VSS.

    D -> L1 ----------\
    D -> dly8 -> L2 --C1-> n3 -> S1 --\
                             n3 -> S2 --C2 -> Q

Masters L1, L2 are transparent while CLK = 0, slaves S1, S2 while CLK = 1.  Q = D captured at the
rising CLK edge.  D must be stable for about tau of the delay element before the edge (the setup
time below): a pulse on D narrower than tau never reaches both masters at once and C1 holds.

## Parts and what was shared

Every part is a Lab cell's own layout (its `layout.py`), flattened into this cell by
`secells/draw/compose.py`: the row frame is taken off, the part is translated (and mirrored about the
middle rail in the upper row) and packed against its neighbour by the drawn geometry (Activ, poly,
contacts, Metal1/2, Via1 spacings, Euclidean).  Same transistors, same sizes:

| part | from | devices |
|---|---|---|
| latch core (x4) | `sec_tglat_1` (Lab 1) without its two clock inverters: TG1, TG2, I4, I5, I6 and their wiring as drawn there | 10 each |
| C-element (x2) | `sec_celem_1` (Lab 2), unchanged | 8 each |
| delay element (x1) | `sec_dly8_1` (Lab 3), unchanged | 16 each |
| clock buffer CK | new: one inverter pair CLK -> cn -> c, nMOS 0.74 / pMOS 1.12 (kit inv_1 sizes) | 4 |

**Shared clock phases.** sec_tglat_1 carries its own inverter pair (GATE -> gn -> gp, 0.42/0.64).
Here one pair CK makes cn = !CLK and c = CLK (buffered) for all 4 latches, and the latch cores take
the phases on their Metal2 pads: a master (transparent while CLK = 0) gets gp = cn, gn = c; a slave
(transparent while CLK = 1) gets gp = c, gn = cn.  Why: 4 private pairs would cost 16 devices and
about 4 x 2 um of row, and would let the latches switch at slightly different times; one pair
gives every latch the same edges.  Because the pair drives 4 latches (about 1 um of TG gate per
phase per latch) instead of one, it is sized as the kit's inv_1 (0.74/1.12) rather than the latch's
0.42/0.64; its gate contacts sit on sec_celem_1's input row (1.47 um) with a diffusion break
after cn, which the wider devices need.

**Polarity.** The latches do not invert (Q = D through I4, I6); the C-elements invert (Y = !A when A = B).
n3 = C1.Y = !D; the slaves pass it on; Q = C2.Y = !n3 = D.  No extra inverter was needed.  Q is the last C-element's Y, its keeper node, as
sec_celem_1's README explains for N5/N6: driven by the input stack, held by the weak keeper.

## Layout

Double height: two rows, 2 x 3.78 = 7.56 um, VSS at the bottom and top, VDD in the middle (the
upper row mirrored, one NWell over both pMOS halves).  A Metal2 strap with a Via1 on each VSS rail
joins the two VSS rails inside the cell; both rails are VSS pin shapes.  The cell sits on even
placer rows only, in R0, MY, MX or R180 (the rails are symmetric).

Rows (bottom / top): dly L2 C1 CK / L1 S1 S2 C2.  The arrangement is searched: the Lab parts fixed in a row, the rest
placed at the end of either row, every choice packed, the narrowest that routes wins
(`secells.draw.capstone._best`).

Routing: each net between parts is one horizontal Metal3 track (the tech LEF's 0.42 grid) with
vertical Metal2 stubs down to Via1s on the parts' Metal1 pins (or to the latch cores' Metal2 clock
pads); stacked Via1/Via2 where the track crosses the pin (the kit's deck has no rule against them);
short stubs grown to the Mn.d area; two close stubs of one net bridged under one Via2.  Other nets'
Metal2 is kept off the cell's own pins so each keeps its on-grid Via1 column.  Nothing inside
the parts was re-routed.

## Status (this commit)

| | |
|---|---|
| size | 40 sites x 2 rows = 19.20 x 7.56 um = 145.2 um2 = 2.76 x sg13g2_dfrbp_1 (52.62 um2) |
| devices | 76 |
| DRC (run_drc.py --no_density) | 0 |
| LVS | netgen: circuits match uniquely; KLayout run_lvs.py: PASS (flat CDL) |
| pin access (on-grid Via1) | CLK 2, D 5, Q 6 |
| abutment (self rows, kit inv_1/dlhq_1 beside and over it) | 0 DRC errors |
| function (Magic RC netlist, ngspice typ and slow vs Icarus) | all 19 vectors agree (4 ns steps: `step_ns` in cell.toml) |

Liberty (typ and slow, 3x3 tables, 2x2 constraints: not in this release, see cell.toml), the specify
numbers and the datasheet will come from
`make` (see the repository README).

The CDL is flat: written from the Lab CDLs (`sec_tglat_1` minus MN1/MP1/MN2/MP2, `sec_celem_1`,
`sec_dly8_1`) with their nets renamed and prefixed per instance, never from the layout.
