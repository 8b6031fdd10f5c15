# sec_dualff_1 — soft-error-tolerant flip-flop using duplication (issue 16, part 1)

The paper's Fig. 1 flip-flop (Ruan, Namba, Ito 2009, Sec. 2.1, after Mitra et al.), positive edge.
D1 and D2 are the two copies of the data from duplicated combinational logic.
Pins: D1, D2, CLK (inputs), Q (output), VDD, VSS.

    D1 -> L1 --\
    D2 -> L2 --C1-> n3 -> S1 --\
                    n3 -> S2 --C2 -> Q

Masters L1, L2 are transparent while CLK = 0, slaves S1, S2 while CLK = 1.

- **Q** = D1 = D2 captured at the rising CLK edge when the copies agree.  When they disagree the
  masters disagree, C1 keeps its value, and so does Q (the Liberty `next_state` is the
  C-element's majority of D1, D2, IQ, as the PFF's Q).
- No ERROR output and no delay element: it is `sec_tsff6_1` without its delay element, the
  second master fed by D2 instead of the delayed D.  The course brief puts this cell in next
  term's course, so `lab = 0` in cell.toml (no Lab 6 grader, not in `reports/capstone.md`).

## What it corrects, and what it cannot

A pulse on one copy while the other holds the correct value never makes both masters agree on
the wrong value, so C1 keeps the value it had and Q stays right, **whatever the pulse's width**,
a stuck copy included.  The pulse experiment (`secells/char/pulse.py`, `reports/pulse.md`,
`tests/test_pulse.py`) shows it on the extracted cell at typ and slow: a pulse on D1 only, D2
at the correct value v, widths 0.3, 1.3 and 2.5 x tau of `sec_dly10_1` (used as a unit only;
2.5 tau = 2.5 ns at typ, 4.1 ns at slow, wider than any pulse a TFF or PFF corrects), ending 2.0
tau before the edge to 0.3 tau after it, both values of v, and D1 stuck at !v for two cycles:
every point corrected (15 points and 2 stuck samples per value and corner).

What it cannot do is the paper's Fig. 3(b): when the copies move to a *new* value and a wide
pulse on one of them still covers the edge, C1 keeps the *old* value and Q is wrong with no
warning.  The paper's answer is a clock period longer than T + tau (tau longer than the widest
pulse expected): the copies then agree on the new value for tau before the masters close.
In the sweep above the copies are at v before the pulse (a clean capture of v in the cycle
before), which is the case the paper's experiment describes.

## Parts and what was shared

`secells.draw.capstone.build_dualff`: the parts of the paper's Fig. 1 from the masters on
(`_fig1_insts`: L1, L2, C1, S1, S2, C2 and the clock buffer) are the ones `build_tsff` uses, lifted
into one function both call; `build_tsff` adds its delay element in front of L2.  Every part is a
Lab cell's own layout, flattened by `secells/draw/compose.py` as in the TFF.  Same transistors, same
sizes:

| part | from | devices |
|---|---|---|
| latch core (x4) | `sec_tglat_1` (Lab 1) without its two clock inverters: TG1, TG2, I4, I5, I6 and their wiring as drawn there | 10 each |
| C-element (x2) | `sec_celem_1` (Lab 2), unchanged | 8 each |
| clock buffer CK | one inverter pair CLK -> cn -> c, nMOS 0.74 / pMOS 1.12 (kit inv_1 sizes), shared by the 4 latches | 4 |

60 devices.  The shared clock pair and the polarity are as in `sec_tsff6_1` (see its README):
latches do not invert, the C-elements do; n3 = !D1, Q = C2.Y = D1.  Q is C2's keeper node.

The CDL (`sec_dualff_1.cdl`) is flat and written by hand from Fig. 1 and the Lab CDLs
(`sec_tglat_1` minus MN1/MP1/MN2/MP2, `sec_celem_1`), never from the layout: `sec_tsff6_1.cdl`
without its DLY devices, L1's input renamed D1 and L2's D2.

## Layout

**Single height**, one row: 61 sites = 29.28 x 3.78 um = 110.7 um2 = 2.10 x sg13g2_dfrbp_1
(52.62 um2).  `_best` now ranks every candidate arrangement by area (width x rows) and takes the
smallest that routes; for this cell it is given the TFF's two-row arrangements (a master in each
row, the other parts at the end of either row) and one-row arrangements with each C-element between
the two latches that feed it.  The best two-row one is 32 sites x 2 rows = 116.1 um2; the one-row
order L1 C1 L2 S1 C2 S2 CK packs to 61 sites (an exhaustive pack of all 5040 one-row orders found
none narrower) and routes first.  A one-row cell also places on any row, in R0, MY, MX and R180.
(The TFF and PFF layouts are unchanged by the refactoring: their rectangles were compared before
and after.)

Routing as in the TFF: each net between parts on one horizontal Metal3 track (tech LEF 0.42 grid)
with Metal2 stubs to Via1s on the parts' pins; the clock phases c, cn on the track nearest the cell's
middle; other nets' Metal2 kept off the cell's own pins.

For comparison with the paper's Table 4 (area ratio to the Dual FF, 0.18 um): TFF_I6 1.281, PFF_I6
2.218; here `sec_tsff6_1` 137.9 / 110.7 = 1.25 and `sec_wpff6_1` 225.0 / 110.7 = 2.03.

## Status (this commit)

| | |
|---|---|
| size | 61 sites x 1 row = 29.28 x 3.78 um = 110.7 um2 = 2.10 x sg13g2_dfrbp_1 |
| devices | 60 |
| DRC (run_drc.py --no_density) | 0 |
| LVS | netgen: circuits match uniquely; KLayout run_lvs.py: PASS (flat CDL) |
| pin access (on-grid Via1) | CLK 2, D1 6, D2 6, Q 6 |
| abutment (self rows, kit inv_1/dlhq_1 beside and over it; the kit's QA arrangement) | 0 DRC errors |
| function (Magic RC netlist, ngspice typ and slow vs Icarus) | all 27 vectors agree (2 ns steps) |
| pulse experiment (typ, slow) | every point corrected, stuck D1 too |
| critical charge (`reports/qcrit.md`, typ, slow) | no single storage node (16, both clock phases, both values) flips Q up to 100 fC |

| allcells block (OpenROAD, the cell twice beside kit cells) | routed without violations, merged GDS DRC 0 and LVS match, every pin an access point |

Liberty (typ and slow, 3x3 tables, 2x2 constraints), the LEF macro and the datasheet come from
`make` once the characterizer on main settles; they are not in this commit (so the checks that
compare committed Liberty and LEF with regenerated ones, and the block's STA, fail on this branch
until then).  The specify numbers in `sec_dualff_1.v` are from the characterization below.

## Characterization (run 2026-12-16, not committed as Liberty)

`secells.char.characterize` on the extracted cell, the grid of cell.toml; about 3 minutes a corner
on 3 ngspice jobs.  The re-simulation check (`resim`, CLK->Q cell_rise at 0.174 ns / 0.039 pF)
agrees with the typ table within 0.0 %.

| | typ | slow |
|---|---|---|
| CLK->Q rise / fall at 0.174 ns, 0.039 pF (datasheet point) | 863 / 600 ps | 1291 / 930 ps |
| CLK->Q rise / fall at 18.6 ps, 1 fF | 472 / 343 ps | 746 / 547 ps |
| setup D1 / D2 (18.6 ps slews, the larger of rising and falling data) | 309 / 333 ps | 468 / 500 ps |
| hold D1 / D2 (same point) | 0 / 0 ps | 0 / 0 ps |
| min pulse width CLK high / low (18.6 ps) | 193 / 379 ps | 314 / 620 ps |
| input capacitance D1 / D2 / CLK | 7.7 / 8.2 / 4.5 fF | 7.1 / 7.7 / 4.0 fF |
| leakage (Liberty, mean over states) | 1062 pW | 5089 pW |

The bench of `reports/capstone.md` (4 ns clock, 50 ps edges, 5 fF, data toggling 0.5 ns after
the edge), run beside `sec_tsff6_1` (not written to the report: the cell is not lab 6):

| | sec_dualff_1 typ | sec_tsff6_1 typ | sec_dualff_1 slow | sec_tsff6_1 slow |
|---|---|---|---|---|
| CLK->Q rise / fall | 511 / 364 ps | 472 / 374 ps | 798 / 581 ps | 734 / 594 ps |
| average power over 3.5 cycles | 46.0 uW | 48.2 uW | 36.5 uW | 38.3 uW |
| leakage (clock low, data low) | 1186 pW | 1368 pW | 6650 pW | 8186 pW |

Setup is the masters' and C1's settling (no delay element: 309 ps against the TFF's 924 ps at typ,
`reports/capstone.md`); the paper's 0.18 um Dual FF (its Table 3: setup 0.069 ns, hold -0.067 ns)
is context only.
