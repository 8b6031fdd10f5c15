# Lab 7 - DICE latch (high enable)

## What to draw

Draw `sec_dicelat_1`, the dual interlocked storage cell (DICE) of Calin, Nicolaidis and Velazco (IEEE
Trans. Nucl. Sci. 1996; reference [6] of the course paper) made into a D latch with the pins and the
function of your Lab 1 latch: Q follows D while GATE = 1 and holds while GATE = 0.

Four storage nodes X1..X4 form a ring: node Xi is pulled up by a pMOS gated by its neighbour X(i-1)
and pulled down by an nMOS gated by its other neighbour X(i+1) (X0 = X4, X5 = X1). Access nMOS open
while GATE = 1 write dt = D onto X1 and X3 and dn = !D onto X2 and X4; dn comes from D through one
inverter (I1), dt through two of its own (I3, I2), never from dn (a driver writing 1 loses against the
ring until the other driver's 0 has flipped it, so neither may wait for the other). An output inverter
X4 -> Q. The write is ratioed: the CDL's sizes let each access path pull its node well below VDD/2
against a ring pMOS that is fully on, at every process corner (`cells/sec_dicelat_1/README.md` says how
that was checked). The reference draws GATE as a poly line under raised ring nMOS; any wiring that
passes DRC and LVS is fine.

Row cell of the `sg13g2_stdcell` template: height 3.78 um, width a multiple of the 0.48 um site, 1.2 V `sg13_lv` devices only, wells and substrate tied as the kit's cells tie them. Write your cell as a Magic 8.3 Tcl script (as `build/magic/<cell>/<cell>.tcl` is for the reference after `make gds`).

**Schematic:** `cells/sec_dicelat_1/sec_dicelat_1.cdl` (device names, sizes and nets; LVS compares against it, sizes included).

## Beside Lab 1 and the kit

| | `sec_dicelat_1` (this lab) | `sec_tglat_1` (Lab 1) | `sg13g2_dlhq_1` (kit) |
|---|---:|---:|---:|
| transistors | 20 | 14 | 18 |
| reference width | 21 sites | 15 sites | 17 sites |
| area (um2) | 38.10 | 27.22 | 30.84 |
| ratio to the kit's area | 1.24 | 0.88 | 1 |
| storage nodes that must flip together to lose the state | 2 (X1 with X3, X2 with X4, or two neighbours struck one way round) | 1 | 1 |
| single storage node struck (typ / slow, hold, smallest over nodes and stored values): charge that flips the bit | none up to 100 fC (any of X1..X4, either value) | 9.55 / 7.74 fC (X, Q = 1) | 8.72 / 6.91 fC (qint, Q = 1) |
| two nodes struck together (typ / slow): charge on each that flips the bit | X1 + X3: 11.89 / 9.55 fC (Q = 1); X2 + X4: 13.35 / 10.57 fC (Q = 0); smallest X2 + X3: 5.83 / 4.66 fC (Q = 1) | - | - |
| D -> Q at the datasheet point (typ, slew 0.174 ns, 39 fF), rise / fall | 339 / 451 ps | 322 / 285 ps | 342 / 302 ps |
| GATE -> Q, rise / fall | 329 / 386 ps | 382 / 371 ps | 316 / 308 ps |
| setup to GATE falling (fastest slews), D rising / falling | 120 / 183 ps | 24 / -10 ps | 103 / 46 ps |
| hold to GATE falling (fastest slews), D rising / falling | -101 / -159 ps | -14 / 34 ps | -95 / -37 ps |
| internal energy per D -> Q edge (datasheet point) | 48.6 fJ | 9.6 fJ | 14.8 / 15.6 fJ |
| leakage (mean over states) | 284 pW | 193 pW | 369 pW |
| D / GATE pin capacitance | 6.8 / 5.1 fF | 8.0 / 3.1 fF | 2.3 / 2.3 fF |

The upset rows come from `reports/qcrit.md` (`python3 -m secells.char.qcrit`): the latch holds
(GATE = 0) either value, and a double-exponential current pulse (5 ps rise, 50 ps fall) of charge q
is drawn from the struck node (a strike on an nMOS drain of a node at 1) or pushed into it (a pMOS
drain of a node at 0), on one node or on two at once (q on each); the smallest q that leaves Q
flipped 1.5 ns later, by bisection to 0.05 fC under a 100 fC ceiling, on our extracted cells (the
kit's latch on its own netlist), at typ and slow. Every node and every pair of the DICE latch, both
values: the report's `sec_dicelat_1` section. Our timing is from our characterizer on the extracted
cell, the kit's from its Liberty.

What the interlock buys: in the other two latches one storage node, struck and flipped, flips the
stored bit; in the DICE latch each node is held by two neighbours, so a single flipped node turns on
one wrong transistor in each neighbour but the neighbour's other transistor holds it, and the two
untouched nodes drive the struck node back. It costs six transistors over Lab 1 and 40 % more area
(24 % over the kit's latch), three times the D pin load and the switching energy of the kit's latch,
and a slower falling D -> Q (the ring's weak pMOS, kept weak for the ratioed write, lift X4). The state is lost only when
two nodes are upset together: the two of the same data polarity (X1 with X3, X2 with X4), or two
neighbours Xi, X(i+1) struck so that Xi rises and X(i+1) falls (X2 + X3 and X4 + X1 while Q = 1, X1 +
X2 and X3 + X4 while Q = 0: Xi turns on the ring nMOS of X(i-1), stronger than that node's pMOS, and
X(i+1) the ring pMOS of X(i+2)). X2 + X3 at Q = 1 does it with the least charge, 5.83 fC on each
node at typ, less than the 9.55 fC that one node of the Lab 1 latch needs. A layout against double
strikes keeps every such pair apart. The reference keeps X1 and X3 (X2 and X4) 1.23 um apart, column
to column, with a data column and two gates between them, but X3 and X2 only 1.02 um: it does not.

## The planted fault

The course's negative control for this lab is the reference with one interlock connection cut (the
via that brings X2 to N1's gate removed, so N1's gate floats). It still passes its vectors at both
corners, since the other interlocks hold the ring, and the grader turns it red on LVS: netgen finds a
net cut in two (`tests/test_grade.py::test_dice_interlock_connection_cut`). Function vectors alone
cannot tell a DICE latch from a broken one; LVS against the full ring can.

## Pin plan

`labs/lab7/pinplan.toml` is the machine-readable plan (the grader reads it). Pins are Metal1 shapes
labelled with the pin name (`label NAME c metal1`, `port make`, `port class`). Each signal pin must take a
Via1 at the Metal2 track crossings below (x on the 0.48 um Metal2 grid, y on the 0.42 um grid, um from
the cell origin), at least two of them. VDD and VSS are the rails.

**sec_dicelat_1** (reference width 10.08 um = 21 sites)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| D | input | (0.96, 0.84) (0.96, 1.26) |
| GATE | input | (8.64, 2.52) (8.64, 2.94) |
| Q | output | (9.6, 0.84) (9.6, 1.26) (9.6, 1.68) (9.6, 2.1) (9.6, 2.52) (9.6, 2.94) |

## What is graded (100 points)

Run `make grade LAB=7 SUBMISSION=path/to/your_cell.tcl` (a `.mag` or a `.gds` also works; without
`SUBMISSION` the grader grades our reference, which scores 100). It prints a table and writes
`build/grade/lab7/score.json`.

| part | points | how |
|---|---:|---|
| template | 10 | boundary (`property FIXED_BBOX`) at (0,0), height 3.78 um, width a multiple of 0.48 um, VSS/VDD Metal1 rails 0.44 um wide on the row edges across the whole cell, VSS at the bottom and VDD at the top; every shape of every layer inside the boundary, except what the template puts past it: NWell 0.24 um past the sides and 0.39 um above the top, pSD 0.07 um past the sides and 0.18 um below the bottom, the ties (Activ, Cont) 0.15 um and the rails (Metal1) 0.22 um above and below the row edges |
| pins | 10 | every pin of `pinplan.toml` (and VDD, VSS) labelled on Metal1, no other labels |
| DRC | 20 | the kit's KLayout deck (`run_drc.py --no_density`): 20 if clean, minus 2 per error; errors listed by rule |
| LVS | 20 | Magic extraction + netgen against the CDL, device sizes included; on a mismatch the first difference is said in words |
| pin access | 10 | per pin: at least two legal on-grid Via1 positions on the plan's crossings (count shown per pin) |
| area | 10 | full at or below the reference area, falling to 0 at 1.5x (needs a matching LVS); the area is that of your geometry's extent (boundary and every shape, less the template's reach above), not of the boundary alone |
| function | 20 | 10 at typical (mos_tt, 1.20 V, 25 C), 10 at slow (mos_ss, 1.08 V, 125 C), ngspice on your Magic RC-extracted layout: the cell's functional vectors (`cells/sec_dicelat_1/cell.toml` [test]): transparency with D toggling while GATE = 1, then hold of both values while D toggles with GATE = 0, each sample compared with the Verilog model |

A submission the grader cannot take (no such file, an empty file, Tcl that Magic rejects, a cell of
another name, an unreadable GDS, two top cells, layers the kit does not have, a cell over 100 sites,
a script that loops, runs out of memory or writes outside its folder) scores 0 with the reason on
top of the table. The grader (`python3 -m secells.course.grade`) exits 0 for full marks, 1 for points lost, 2 for a
submission it cannot grade (`make grade` exits 0 or 2 and names the grader's code as `Error 1`/`Error 2`). Your script runs in a sandbox: it can write only into its own folder, has no network, and is
stopped after 60 s or 2 GB of memory. Your Tcl's own `gds write` and `quit` lines are ignored:
the grader writes the GDS of the cell your script leaves loaded. Prefer Tcl to `.mag`: Magic 8.3.629
loses the pSD mask hints when it saves a `.mag`.
