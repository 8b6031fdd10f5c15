# Lab 1 - Transmission-gate D latch (high enable)

## What to draw

Draw `sec_tglat_1`, a D latch with high enable beside the kit's `sg13g2_dlhq_1`: Q follows D while
GATE = 1 and holds while GATE = 0. Two clock-phase inverters (GATE -> gn -> gp), a transmission gate
D -> X open while GATE = 1, a storage inverter X -> XB, a keeper loop (inverter XB -> F, transmission
gate F -> X closed while GATE = 0), and an output inverter XB -> Q.

Row cell of the `sg13g2_stdcell` template: height 3.78 um, width a multiple of the 0.48 um site, 1.2 V `sg13_lv` devices only, wells and substrate tied as the kit's cells tie them. Write your cell as a Magic 8.3 Tcl script (as `build/magic/<cell>/<cell>.tcl` is for the reference after `make gds`).

**Schematic:** `cells/sec_tglat_1/sec_tglat_1.cdl` (device names, sizes and nets; LVS compares against it, sizes included).

## Pin plan

`labs/lab1/pinplan.toml` is the machine-readable plan (the grader reads it). Pins are Metal1 shapes
labelled with the pin name (`label NAME c metal1`, `port make`, `port class`). Each signal pin must take a
Via1 at the Metal2 track crossings below (x on the 0.48 um Metal2 grid, y on the 0.42 um grid, um from
the cell origin), at least two of them. VDD and VSS are the rails.

**sec_tglat_1** (reference width 7.2 um = 15 sites)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| D | input | (2.4, 0.84) (2.4, 2.94) |
| GATE | input | (0.96, 1.26) (0.96, 1.68) |
| Q | output | (6.72, 0.84) (6.72, 1.26) (6.72, 1.68) (6.72, 2.1) (6.72, 2.52) (6.72, 2.94) |

## What is graded (100 points)

Run `make grade LAB=1 SUBMISSION=path/to/your_cell.tcl` (a `.mag` or a `.gds` also works; without
`SUBMISSION` the grader grades our reference, which scores 100). It prints a table and writes
`build/grade/lab1/score.json`.

| part | points | how |
|---|---:|---|
| template | 10 | boundary (`property FIXED_BBOX`) at (0,0), height 3.78 um, width a multiple of 0.48 um, VSS/VDD Metal1 rails 0.44 um wide on the row edges across the whole cell, VSS at the bottom and VDD at the top; every shape of every layer inside the boundary, except what the template puts past it: NWell 0.24 um past the sides and 0.39 um above the top, pSD 0.07 um past the sides and 0.18 um below the bottom, the ties (Activ, Cont) 0.15 um and the rails (Metal1) 0.22 um above and below the row edges |
| pins | 10 | every pin of `pinplan.toml` (and VDD, VSS) labelled on Metal1, no other labels |
| DRC | 20 | the kit's KLayout deck (`run_drc.py --no_density`): 20 if clean, minus 2 per error; errors listed by rule |
| LVS | 20 | Magic extraction + netgen against the CDL, device sizes included; on a mismatch the first difference is said in words |
| pin access | 10 | per pin: at least two legal on-grid Via1 positions on the plan's crossings (count shown per pin) |
| area | 10 | full at or below the reference area, falling to 0 at 1.5x (needs a matching LVS); the area is that of your geometry's extent (boundary and every shape, less the template's reach above), not of the boundary alone |
| function | 20 | 10 at typical (mos_tt, 1.20 V, 25 C), 10 at slow (mos_ss, 1.08 V, 125 C), ngspice on your Magic RC-extracted layout: the cell's functional vectors (`cells/sec_tglat_1/cell.toml` [test]): transparency with D toggling while GATE = 1, then hold of both values while D toggles with GATE = 0, each sample compared with the Verilog model |

A submission the grader cannot take (no such file, an empty file, Tcl that Magic rejects, a cell of
another name, an unreadable GDS, two top cells, layers the kit does not have, a cell over 100 sites,
a script that loops, runs out of memory or writes outside its folder) scores 0 with the reason on
top of the table. The grader (`python3 -m secells.course.grade`) exits 0 for full marks, 1 for points lost, 2 for a
submission it cannot grade (`make grade` exits 0 or 2 and names the grader's code as `Error 1`/`Error 2`). Your script runs in a sandbox: it can write only into its own folder, has no network, and is
stopped after 60 s or 2 GB of memory. Your Tcl's own `gds write` and `quit` lines are ignored:
the grader writes the GDS of the cell your script leaves loaded. Prefer Tcl to `.mag`: Magic 8.3.629
loses the pSD mask hints when it saves a `.mag`.
