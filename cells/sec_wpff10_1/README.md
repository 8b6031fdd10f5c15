# sec_wpff10_1 — soft-error-tolerant flip-flop with wide-error-pulse detection (Lab 6 / issue 14)

The paper's proposed flip-flop (Ruan, Namba, Ito 2009, Fig. 6) with the XOR of Fig. 7, positive
edge, delay elements of 10 inverters.  D1 and D2 are the two copies of the data (two copies of the
combinational logic).  Pins: D1, D2, CLK (inputs), Q, ERROR (outputs), VDD, VSS.

    D1 -> M1 ---------------\
    D1 -> dly10 -> D1(lat) --C1-> N5 -> S1 --\
    D2 -> M2 ---------------\                 C3 -> Q
    D2 -> dly10 -> D2(lat) --C2-> N6 -> S2 --/
    ERROR = XOR(N5, N6) with !N5, !N6 from C1's and C2's keepers (Fig. 7)

Masters M1, D1, M2, D2 are transparent while CLK = 0, slaves S1, S2 while CLK = 1.

- **Q** = D1 = D2 captured at the rising CLK edge when the copies agree.  When they disagree, N5 != N6,
  the slaves disagree and C3 holds: Q keeps its old value (the Liberty `next_state` is the
  C-element's majority of D1, D2, IQ).
- **ERROR** = N5 ^ N6 = D1 ^ D2 as the masters see them: it follows (after tau) while CLK = 0 and is
  held while CLK = 1, so after a rising edge it is high for the whole high phase when the copies
  were captured different.  It is a latch output, not a registered one: sample it while CLK is high
  (or at the falling edge).  Its cell.toml describes it so for the Liberty: a `latch (IE,IEN)` group beside the `ff`
  (enable `!CLK`, data `D1^D2`), ERROR = IE, with D1/D2->ERROR and CLK(fall)->ERROR arcs.

## Parts and what was shared

Every part is a Lab cell's own layout (its `layout.py`), flattened into this cell by
`secells/draw/compose.py`: the row frame is taken off, the part is translated (and mirrored about the
middle rail in the upper row) and packed against its neighbour by the drawn geometry (Activ, poly,
contacts, Metal1/2, Via1 spacings, Euclidean).  Same transistors, same sizes:

| part | from | devices |
|---|---|---|
| latch core (x6) | `sec_tglat_1` (Lab 1) without its two clock inverters: TG1, TG2, I4, I5, I6 and their wiring as drawn there | 10 each |
| C-element (x3) | `sec_celem_1` (Lab 2), unchanged | 8 each |
| delay element (x2) | `sec_dly10_1` (Lab 3), unchanged | 20 each |
| XOR X | `sec_xor2c_1` (Lab 4): same devices and nodes; its p1 wire (pMOS pairs' far node, over the cell) lifted from Metal2 to Metal3 with a Via2 on each end, so stubs of the nets around it can cross it | 8 |
| clock buffer CK | new: one inverter pair CLK -> cn -> c, nMOS 0.74 / pMOS 1.12 (kit inv_1 sizes) | 4 |

**Shared clock phases.** sec_tglat_1 carries its own inverter pair (GATE -> gn -> gp, 0.42/0.64).
Here one pair CK makes cn = !CLK and c = CLK (buffered) for all 6 latches, and the latch cores take
the phases on their Metal2 pads: a master (transparent while CLK = 0) gets gp = cn, gn = c; a slave
(transparent while CLK = 1) gets gp = c, gn = cn.  Why: 6 private pairs would cost 24 devices and
about 6 x 2 um of row, and would let the latches switch at slightly different times; one pair
gives every latch the same edges.  Because the pair drives 6 latches (about 1 um of TG gate per
phase per latch) instead of one, it is sized as the kit's inv_1 (0.74/1.12) rather than the latch's
0.42/0.64; its gate contacts sit on sec_celem_1's input row (1.47 um) with a diffusion break
after cn, which the wider devices need.

**Polarity.** The latches do not invert (Q = D through I4, I6); the C-elements invert (Y = !A when A = B).
N5 = C1.Y = !D1, N6 = C2.Y = !D2; the slaves pass them on; Q = C3.Y = !!D = D; ERROR = N5 ^ N6 = D1 ^ D2.  No extra inverter was needed.  Q is the last C-element's Y, its keeper node, as
sec_celem_1's README explains for N5/N6: driven by the input stack, held by the weak keeper.

## Layout

Double height: two rows, 2 x 3.78 = 7.56 um, VSS at the bottom and top, VDD in the middle (the
upper row mirrored, one NWell over both pMOS halves).  A Metal2 strap with a Via1 on each VSS rail
joins the two VSS rails inside the cell; both rails are VSS pin shapes.  The cell sits on even
placer rows only, in R0, MY, MX or R180 (the rails are symmetric).

Rows (bottom / top): dly1 DL1 M1 C1 X C3 CK / dly2 DL2 M2 C2 S1 S2.  The arrangement is searched: the Lab parts fixed in a row, the rest
placed at the end of either row, every choice packed, the narrowest that routes wins
(`secells.draw.capstone._best`).

Routing: each net between parts is one horizontal Metal3 track (the tech LEF's 0.42 grid) with
vertical Metal2 stubs down to Via1s on the parts' Metal1 pins (or to the latch cores' Metal2 clock
pads); stacked Via1/Via2 where the track crosses the pin (the kit's deck has no rule against them);
short stubs grown to the Mn.d area; two close stubs of one net bridged under one Via2.  Other nets'
Metal2 is kept off the cell's own pins so each keeps its on-grid Via1 column.  Apart from the
XOR's p1 (above), nothing inside the parts was re-routed.

## Status (this commit)

| | |
|---|---|
| size | 70 sites x 2 rows = 33.60 x 7.56 um = 254.0 um2 = 4.83 x sg13g2_dfrbp_1 (52.62 um2) |
| devices | 136 |
| DRC (run_drc.py --no_density) | 0 |
| LVS | netgen: circuits match uniquely; KLayout run_lvs.py: PASS (flat CDL) |
| pin access (on-grid Via1) | CLK 2, D1 5, D2 5, ERROR 3, Q 6 |
| abutment (self rows, kit inv_1/dlhq_1 beside and over it) | 0 DRC errors |
| function (Magic RC netlist, ngspice typ and slow vs Icarus) | all 27 vectors agree (4 ns steps: `step_ns` in cell.toml) |

Liberty (typ and slow, 3x3 tables, 2x2 constraints: not in this release, see cell.toml), the specify
numbers and the datasheet will come from
`make` (see the repository README).

The CDL is flat: written from the Lab CDLs (`sec_tglat_1` minus MN1/MP1/MN2/MP2, `sec_celem_1`,
`sec_dly10_1`, `sec_xor2c_1`) with their nets renamed and prefixed per instance, never from the layout.

## Area

254.0 um2 = 4.83 x dfrbp_1; the issue's goal was at most 4.0 x (210 um2): **not reached** with
the Lab parts as drawn.  Where the 33.60 um of each row go (sum of both rows about 67.2 um):
two delay elements about 2 x 9.3 um, six latch cores 6 x 4.6 um, three C-elements 3 x 3.1 um, XOR 2.4 um,
clock pair 2.4 um, the rest spacing between parts (packed to the rules) and row imbalance.  The
packing is at the rules; what would still pay: a latch core redrawn without its diffusion break
(I6 sharing I4's rail column, ~0.5 um each), dropping the latches' output inverter I6 (XB drives the
C-elements; the polarity chain stays right, but that changes the Lab 1 schematic), or a denser delay
element.  None of these was done: the brief asks for the Lab designs.
