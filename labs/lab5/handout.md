# Lab 5 - Glitch-free clock mux and latch-based clock gate

## What to draw

Draw one of the two clock cells (the grader takes the cell your file names):

- `sec_ckgate_1`, a latch-based integrated clock gate beside the kit's `sg13g2_lgcp_1`: a latch
  transparent while CLK = 0 holds GATE, and GCLK = CLK AND the latched GATE, so a GATE change while
  CLK = 1 cannot cut or start a GCLK pulse. Goal: at or below `lgcp_1`'s 27.22 um2.
- `sec_ckmux2_1`, a glitch-free clock multiplexer beside the kit's `sg13g2_mux2_1`: X follows A0 while
  S = 0 and A1 while S = 1, S asynchronous to both clocks. Each clock has a flip-flop on its own falling
  edge that holds its enable (en0 <= !S & !en1, en1 <= S & !en0: each waits for the other to let go), and
  X = (A0 & en0) | (A1 & en1). The old clock is released only while it is low and the new one taken only
  while it is low, so X never shows a pulse shorter than a clock's half period. It is four times the
  area of a plain mux2: two flip-flops, the cross-coupled enable gates and the AND-OR output.

Row cell of the `sg13g2_stdcell` template: height 3.78 um, width a multiple of the 0.48 um site, 1.2 V `sg13_lv` devices only, wells and substrate tied as the kit's cells tie them. Write your cell as a Magic 8.3 Tcl script (as `build/magic/<cell>/<cell>.tcl` is for the reference after `make gds`).

**Schematics:** `cells/sec_ckgate_1/sec_ckgate_1.cdl` and `cells/sec_ckmux2_1/sec_ckmux2_1.cdl` (device names, sizes and nets; LVS compares against them, sizes included). S and A0 are not interchangeable: a mux whose select is swapped with a clock fails LVS and the glitch proof.

## Pin plan

`labs/lab5/pinplan.toml` is the machine-readable plan (the grader reads it). Pins are Metal1 shapes
labelled with the pin name (`label NAME c metal1`, `port make`, `port class`). Each signal pin must take a
Via1 at the Metal2 track crossings below (x on the 0.48 um Metal2 grid, y on the 0.42 um grid, um from
the cell origin), at least two of them. VDD and VSS are the rails.

**sec_ckgate_1** (reference width 6.72 um = 14 sites)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| GATE | input | (0.48, 0.84) (0.48, 2.1) (0.48, 2.52) (0.48, 2.94) |
| CLK | input | (4.32, 0.84) (4.32, 1.26) |
| GCLK | output | (6.24, 0.84) (6.24, 1.26) (6.24, 1.68) (6.24, 2.1) (6.24, 2.52) (6.24, 2.94) |

**sec_ckmux2_1** (reference width 22.56 um = 47 sites)

| pin | direction | Via1 crossings (x, y) um |
|---|---|---|
| A0 | input | (3.84, 1.68) (3.84, 2.1) |
| A1 | input | (20.16, 1.68) (20.16, 2.1) |
| S | input | (12, 1.26) (12, 1.68) |
| X | output | (1.44, 0.84) (1.44, 2.1) (1.44, 2.52) |

## The glitch proof

On your extracted cell at both corners (`reports/glitch.md` shows it on the references):

- clock mux: A0 and A1 run at unrelated periods (2.0 and 2.74 ns) and at equal periods with an offset;
  S switches 40 times each way at phases spread over both clock periods. No pulse at X may be shorter
  than the shorter half period less 5 %, no runt (a swing leaving a rail by more than 10 % of VDD
  without crossing 50 %), and X must follow the new clock within three of its cycles;
- clock gate: GATE toggles at phases spread over CLK's period; every GCLK pulse must be a whole CLK
  high phase (width within 5 %, opened by a CLK rise) or absent, GCLK pulsing while GATE is held high
  and silent while it is low. GATE edges inside the cell's own setup/hold window (its Liberty) violate a
  constraint that static timing checks; they are shown apart, not counted.

## What is graded (100 points)

Run `make grade LAB=5 SUBMISSION=path/to/your_cell.tcl` (a `.mag` or a `.gds` also works; without
`SUBMISSION` the grader grades our reference, which scores 100). It prints a table and writes
`build/grade/lab5/score.json`.

| part | points | how |
|---|---:|---|
| template | 10 | boundary (`property FIXED_BBOX`) at (0,0), height 3.78 um, width a multiple of 0.48 um, VSS/VDD Metal1 rails 0.44 um wide on the row edges across the whole cell, VSS at the bottom and VDD at the top; every shape of every layer inside the boundary, except what the template puts past it: NWell 0.24 um past the sides and 0.39 um above the top, pSD 0.07 um past the sides and 0.18 um below the bottom, the ties (Activ, Cont) 0.15 um and the rails (Metal1) 0.22 um above and below the row edges |
| pins | 10 | every pin of `pinplan.toml` (and VDD, VSS) labelled on Metal1, no other labels |
| DRC | 20 | the kit's KLayout deck (`run_drc.py --no_density`): 20 if clean, minus 2 per error; errors listed by rule |
| LVS | 20 | Magic extraction + netgen against the CDL, device sizes included; on a mismatch the first difference is said in words |
| pin access | 10 | per pin: at least two legal on-grid Via1 positions on the plan's crossings (count shown per pin) |
| area | 10 | full at or below the reference area, falling to 0 at 1.5x (needs a matching LVS); the area is that of your geometry's extent (boundary and every shape, less the template's reach above), not of the boundary alone |
| function | 20 | 10 at typical (mos_tt, 1.20 V, 25 C), 10 at slow (mos_ss, 1.08 V, 125 C), ngspice on your Magic RC-extracted layout: the cell's clock vectors (`cell.toml` [test]) and then the glitch proof (`secells/check/glitch.py`, below); both must pass |

A submission the grader cannot take (no such file, an empty file, Tcl that Magic rejects, a cell of
another name, an unreadable GDS, two top cells, layers the kit does not have, a cell over 100 sites,
a script that loops, runs out of memory or writes outside its folder) scores 0 with the reason on
top of the table. The grader (`python3 -m secells.course.grade`) exits 0 for full marks, 1 for points lost, 2 for a
submission it cannot grade (`make grade` exits 0 or 2 and names the grader's code as `Error 1`/`Error 2`). Your script runs in a sandbox: it can write only into its own folder, has no network, and is
stopped after 60 s or 2 GB of memory. Your Tcl's own `gds write` and `quit` lines are ignored:
the grader writes the GDS of the cell your script leaves loaded. Prefer Tcl to `.mag`: Magic 8.3.629
loses the pSD mask hints when it saves a `.mag`.
