# Lab 6 - The capstone: soft-error-tolerant flip-flops of Ruan, Namba and Ito (2009)

## What to draw

Draw one of the six flip-flops (positive edge; the grader takes the cell your file names), built from
the cells of Labs 1 to 4 and the delay element of Lab 3 with 6, 8 or 10 inverters:

- `sec_tsff6_1`, `sec_tsff8_1`, `sec_tsff10_1`: the time-shifted-output flip-flop (the paper's Fig. 4).
  D feeds master latch L1 directly and master latch L2 through the delay element (tau); the C-element
  C1 (Lab 2) combines them, two slave latches take C1's output and C2 combines them into Q. A pulse on D
  narrower than tau never reaches both masters at once, so C1 holds the right value.
- `sec_wpff6_1`, `sec_wpff8_1`, `sec_wpff10_1`: the wide-pulse-detecting flip-flop (the paper's Fig. 6
  with the XOR of Fig. 7). D1 and D2 are the two copies of the data from duplicated logic; each copy has
  its own master pair (M1 with D1 delayed, M2 with D2 delayed) and C-element (C1 -> N5, C2 -> N6); S1,
  S2 and C3 make Q; ERROR = N5 XOR N6 by the Lab 4 XOR, fed N5, N6 and their complements from the
  C-elements' keepers. ERROR follows N5 ^ N6 while CLK is low and holds while CLK is high.

The latches are the Lab 1 latch without its own clock inverters (one clock inverter pair serves all of
them), the C-elements, XOR and delay elements are the Lab 2, 4 and 3 designs, all as drawn in the
references (`cells/<cell>/README.md`). Two-row cell of the `sg13g2_stdcell` template: height 7.56 um
(VSS - VDD - VSS, the upper row mirrored), width a multiple of the 0.48 um site, 1.2 V `sg13_lv` devices
only, wells and substrate tied as the kit's cells tie them. Write your cell as a Magic 8.3 Tcl script.

**Schematics:** `cells/sec_tsff10_1/sec_tsff10_1.cdl`, `cells/sec_tsff6_1/sec_tsff6_1.cdl`, `cells/sec_tsff8_1/sec_tsff8_1.cdl`, `cells/sec_wpff10_1/sec_wpff10_1.cdl`, `cells/sec_wpff6_1/sec_wpff6_1.cdl`, `cells/sec_wpff8_1/sec_wpff8_1.cdl` (device names, sizes and nets; LVS compares against them, sizes included).

## Pin plan

`labs/lab6/pinplan.toml` is the machine-readable plan (the grader reads it). Pins are Metal1 shapes
labelled with the pin name (`label NAME c metal1`, `port make`, `port class`). Each signal pin must take a
Via1 at the Metal2 track crossings below (x on the 0.48 um Metal2 grid, y on the 0.42 um grid, um from
the cell origin), at least two of them. VDD and VSS are the rails.

**sec_tsff10_1** (reference width 20.16 um = 42 sites, two rows)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| D | input | (0.48, 5.04) (0.48, 5.46) (0.48, 5.88) (0.48, 6.3) (0.48, 6.72) |
| CLK | input | (17.28, 5.88) (17.28, 6.3) |
| Q | output | (14.88, 4.62) (14.88, 5.04) (14.88, 5.46) (14.88, 5.88) (14.88, 6.3) (14.88, 6.72) |

**sec_tsff6_1** (reference width 18.24 um = 38 sites, two rows)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| D | input | (0.96, 5.04) (0.96, 5.46) (0.96, 5.88) (0.96, 6.3) (0.96, 6.72) |
| CLK | input | (15.84, 5.88) (15.84, 6.3) |
| Q | output | (15.84, 0.84) (15.84, 1.26) (15.84, 1.68) (15.84, 2.1) (15.84, 2.52) (15.84, 2.94) |

**sec_tsff8_1** (reference width 19.2 um = 40 sites, two rows)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| D | input | (0.48, 5.04) (0.48, 5.46) (0.48, 5.88) (0.48, 6.3) (0.48, 6.72) |
| CLK | input | (16.8, 1.26) (16.8, 1.68) |
| Q | output | (16.32, 4.62) (16.32, 5.04) (16.32, 5.46) (16.32, 5.88) (16.32, 6.3) (16.32, 6.72) |

**sec_wpff10_1** (reference width 33.6 um = 70 sites, two rows)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| D1 | input | (16.32, 0.84) (16.32, 1.26) (16.32, 2.1) (16.32, 2.52) (16.32, 2.94) |
| D2 | input | (15.36, 4.62) (15.36, 5.04) (15.36, 5.46) (15.36, 6.3) (15.36, 6.72) |
| CLK | input | (31.2, 1.26) (31.2, 1.68) |
| Q | output | (28.8, 0.84) (28.8, 1.26) (28.8, 1.68) (28.8, 2.1) (28.8, 2.52) (28.8, 2.94) |
| ERROR | output | (26.4, 1.26) (26.4, 1.68) (26.4, 2.1) |

**sec_wpff6_1** (reference width 29.76 um = 62 sites, two rows)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| D1 | input | (12.48, 0.84) (12.48, 1.26) (12.48, 2.1) (12.48, 2.52) (12.48, 2.94) |
| D2 | input | (11.52, 4.62) (11.52, 5.04) (11.52, 5.46) (11.52, 6.3) (11.52, 6.72) |
| CLK | input | (27.36, 1.26) (27.36, 1.68) |
| Q | output | (24.96, 0.84) (24.96, 1.26) (24.96, 1.68) (24.96, 2.1) (24.96, 2.52) (24.96, 2.94) |
| ERROR | output | (22.56, 1.26) (22.56, 1.68) (22.56, 2.1) |

**sec_wpff8_1** (reference width 31.68 um = 66 sites, two rows)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| D1 | input | (14.4, 0.84) (14.4, 1.26) (14.4, 2.1) (14.4, 2.52) (14.4, 2.94) |
| D2 | input | (13.44, 4.62) (13.44, 5.04) (13.44, 5.46) (13.44, 6.3) (13.44, 6.72) |
| CLK | input | (29.28, 1.26) (29.28, 1.68) |
| Q | output | (26.88, 0.84) (26.88, 1.26) (26.88, 1.68) (26.88, 2.1) (26.88, 2.52) (26.88, 2.94) |
| ERROR | output | (24.48, 1.26) (24.48, 1.68) (24.48, 2.1) |

## The pulse test

On your extracted flip-flop at both corners, with tau the measured delay of the Lab 3 element of your
length at that corner (`reports/tau.md`): with the data at the right value, a pulse of 0.5 tau on D1 (the
TFF: on D) ending 1.0, 0.4 and 0 tau before the clock's rising edge and 0.3 tau after it (a pulse over
the edge) must be corrected (Q right, ERROR
low), both polarities. For the PFF also: a pulse of 2.5 tau over the edge, and D1 stuck at the wrong
value for two cycles, must raise ERROR. `reports/pulse.md` runs the paper's whole experiment on the
references. A flip-flop whose delay element is bypassed fails this test.

## What is graded (100 points)

Run `make grade LAB=6 SUBMISSION=path/to/your_cell.tcl` (a `.mag` or a `.gds` also works; without
`SUBMISSION` the grader grades our reference, which scores 100). It prints a table and writes
`build/grade/lab6/score.json`.

| part | points | how |
|---|---:|---|
| template | 10 | boundary (`property FIXED_BBOX`) at (0,0), height 7.56 um (two rows), width a multiple of 0.48 um, VSS/VDD/VSS Metal1 rails 0.44 um wide on the row edges across the whole cell (VDD in the middle); every shape of every layer inside the boundary, except what the template puts past it: NWell 0.24 um past the sides and 0.39 um above the top, pSD 0.07 um past the sides and 0.18 um below the bottom, the ties (Activ, Cont) 0.15 um and the rails (Metal1) 0.22 um above and below the row edges |
| pins | 10 | every pin of `pinplan.toml` (and VDD, VSS) labelled on Metal1, no other labels |
| DRC | 20 | the kit's KLayout deck (`run_drc.py --no_density`): 20 if clean, minus 2 per error; errors listed by rule |
| LVS | 20 | Magic extraction + netgen against the CDL, device sizes included; on a mismatch the first difference is said in words |
| pin access | 10 | per pin: at least two legal on-grid Via1 positions on the plan's crossings (count shown per pin) |
| area | 10 | full at or below the reference area, falling to 0 at 1.5x (needs a matching LVS); the area is that of your geometry's extent (boundary and every shape, less the template's reach above), not of the boundary alone |
| function | 20 | 10 at typical (mos_tt, 1.20 V, 25 C), 10 at slow (mos_ss, 1.08 V, 125 C), ngspice on your Magic RC-extracted layout: the flip-flop's vectors (`cell.toml` [test]) and then the pulse test (below); both must pass |

A submission the grader cannot take (no such file, an empty file, Tcl that Magic rejects, a cell of
another name, an unreadable GDS, two top cells, layers the kit does not have, a cell over 100 sites,
a script that loops, runs out of memory or writes outside its folder) scores 0 with the reason on
top of the table. The grader (`python3 -m secells.course.grade`) exits 0 for full marks, 1 for points lost, 2 for a
submission it cannot grade (`make grade` exits 0 or 2 and names the grader's code as `Error 1`/`Error 2`). Your script runs in a sandbox: it can write only into its own folder, has no network, and is
stopped after 60 s or 2 GB of memory. Your Tcl's own `gds write` and `quit` lines are ignored:
the grader writes the GDS of the cell your script leaves loaded. Prefer Tcl to `.mag`: Magic 8.3.629
loses the pSD mask hints when it saves a `.mag`.
