# sec_swpff10_1 — the wide-pulse-detecting flip-flop with a scan mux (issue 16, part 2)

`sec_wpff10_1` (the paper's PFF, Ruan, Namba, Ito 2009, Fig. 6 with the XOR of Fig. 7, delay
elements of 10 inverters) with a scan mux, pins named as the kit's scan flip-flops name them
(`sg13g2_sdfbbp_1`): D1, D2, SCD, SCE, CLK (inputs), Q, ERROR (outputs), VDD, VSS.  A capstone
option for next term's course (the course brief: "scan and reset options on the capstone"):
`lab = 0` in its cell.toml, as `sec_wpffr10_1` and `sec_dualff_1`.

    SCE -> selb -> sel                        (inverter pair, the clock buffer's)
    D1 --\
          MX1 -> d1m -> M1 ------------------\
    SCD -+        d1m -> dly10 -> DL1 --------C1-> N5 -> S1 --\
          MX2 -> d2m -> M2 ------------------\                  C3 -> Q
    D2 --/        d2m -> dly10 -> DL2 --------C2-> N6 -> S2 --/
    ERROR = XOR(N5, N6)
    MXk: d = SCE ? SCD : Dk  (two transmission gates, n gates selb / sel, p gates sel / selb)

## Why n = 10 only

The register block of issue 15 (`blocks/reg4`) uses `sec_wpff10_1`: of the three lengths it has the
widest correctable pulse, W(10) = 1100.6 ps at typ and 1791.0 ps at slow (reports/pulse.md; W(6) =
606.9 / 986.0, W(8) = 853.7 / 1388.5 ps), and a register that can be scanned is a register of that
cell with a mux in front.  The mux is one design step, the same at every n (only the delay
elements differ), so one length shows it, as the reset option `sec_wpffr10_1` does.  The other
lengths are `build_wpff(name, n, scan=True)` and a CDL away.

## How the scan mux keeps the copies equal

The PFF's correction rests on its two data copies: a pulse on one copy is out-voted by the other in
C1/C2/C3, and a disagreement that lasts shows as ERROR.  A scan path must not break that, so it
does not bypass the copies: **each copy gets its own mux**, D1' = SCE ? SCD : D1 and D2' = SCE ?
SCD : D2, and D1' (D2') feeds everything D1 (D2) fed in `sec_wpff10_1`, the master M1 and the
delay element before DL1.  In scan mode both copies carry the same SCD, so all four masters take
SCD, C1 and C2 agree (N5 = N6), C3 passes SCD to Q at the rising edge, and **ERROR stays low**
however D1 and D2 differ.  One shared mux feeding both copies would make the scan path (and, with
SCE = 0, the data path) a single point: a pulse on its output would reach both copies at once.

- SCE and its complement are made once in the cell (SE: SCE -> selb -> sel, the clock buffer's
  inverter pair, kit inv_1 sizes), so SCE loads one inverter gate; the four transmission gates take
  sel and selb.  The nets are not called sce/sceb: SPICE names are case-insensitive, and `sce`
  would be the pin SCE (netgen then saw one net where the layout has two).
- Each mux is `sec_tglat_1`'s two transmission gates with their far sides as inputs
  (`secells.draw.compose.tg_mux`: TG1 D -> X, n 0.50 / p 0.64, passes while SCE = 0; TG2 SCD -> X,
  n 0.42 / p 0.42, passes while SCE = 1), drawn by the same code as the latch core's
  (`TG_PAIR`, `_tg_pair_gates`, lifted out of `latch_core`): the functional path keeps the wider
  gate.  The mux output drives the master's input gate and the delay element's first inverter,
  as the pin drove them before.
- Timing: SCE changes which input reaches both copies, so it has setup and hold against CLK like
  the data (the masters and DL1/DL2 sample d1m/d2m), and an arc to ERROR while CLK is low
  (SCE rising with D1 != D2 clears ERROR after the delay element, falling raises it).
- SCE rising while CLK is high does not clear a held ERROR: the masters are closed, so N5 and N6
  hold until CLK falls (tests/test_scan.py checks it).  The Liberty models ERROR as the latch
  `IE` with data_in `!SCE&(D1^D2)`, enable `!CLK`.

Liberty: `ff (IQ,IQN)` with next_state `(SCE&SCD)|(!SCE&((D1&D2)|(IQ&(D1|D2))))`, the ERROR latch
group, `nextstate_type` data / scan_in / scan_enable on D1, D2 / SCD / SCE, and a `test_cell` with
the non-scan function (next_state `(D1&D2)|(IQ&(D1|D2))`, ERROR's data_in `D1^D2`) whose Q is
`test_scan_out`, SCD `test_scan_in`, SCE `test_scan_enable`: the shape of the kit's
`sg13g2_sdfbbp_1` ([liberty] nextstate_type / test_cell in cell.toml, written by
`secells/views/liberty.py`).

## Parts, layout

As `sec_wpff10_1` (its README), with two muxes MX1, MX2 at the start of the two fixed rows (MX1
before dly1, DL1, M1, C1; MX2 before dly2, DL2, M2, C2) and the SCE buffer SE as one more floating
part of the arrangement search.  Five more routed nets (d1m, d2m, SCD, sel, selb; D1 and D2 are
now pins on the muxes alone).  `build_wpff(..., scan=True)` in `secells/draw/capstone.py`; every
other cell's geometry is unchanged (their GDS from `make gds` equal record for record, time stamps
aside, before and after).

## Status (this commit)

| | |
|---|---|
| size | 76 sites x 2 rows = 36.48 x 7.56 um = 275.79 um2 = 5.24 x sg13g2_dfrbp_1 (52.62 um2), 1.09 x sec_wpff10_1 (70 sites, 254.0 um2; the kit's scan flip-flop sg13g2_sdfbbp_1 is 63.50 um2) |
| devices | 148 (sec_wpff10_1's 136, two muxes of 4, the SCE buffer 4) |
| DRC (run_drc.py --no_density) | 0 |
| LVS | netgen: circuits match uniquely; KLayout run_lvs.py: PASS (flat CDL) |
| pin access (on-grid Via1) | CLK 2, D1 6, D2 6, SCD 5, SCE 2, ERROR 3, Q 6 |
| function (Magic RC netlist, ngspice typ and slow vs Icarus) | all 32 vectors agree (4 ns steps; tests/test_function.py) |
| scan test (tests/test_scan.py) | SCE = 1 shifts SCD into Q with ERROR low (typ, slow); SCE = 0 behaves as the PFF; a pulse on D1 narrower than tau corrected at every position tried, a stuck D1 detected; the second mux's selects swapped in the layout: caught |
| damage suite | spacing cut: DRC (M1.b); only contact removed, inner node cut: LVS (nets); D1/D2 swapped: LVS (pins); LEF pin moved: LEF check; Liberty delay halved: re-simulation (6 of 6 caught) |
| abutment (self rows, kit cells beside and over it) | 0 DRC errors (tests/test_abutment.py) |
| allcells block (OpenROAD, the cell twice beside kit cells) | routed without violations, merged GDS DRC 0 and LVS match, STA with SPEF (tests/test_block.py: 12 passed) |
| Liberty | none committed yet (`[views] liberty = false`): characterized at typ and slow (the cost section), left out of lib/ because CI regenerates every committed Liberty from a fresh clone and these two corners would take it past its time limit; the timing below is from those runs |

## Timing (our ngspice runs on the extracted netlist, typ and slow; not in lib/ yet)

Datasheet point (input slew 0.174 ns, load 0.039 pF) for delays; constraints at both slews 18.6 ps
(the constraint tables' first point, as the datasheet gives them).  sec_wpff10_1's (typ Liberty)
beside them.

| | typ | slow | sec_wpff10_1 typ |
|---|---|---|---|
| CLK->Q rise / fall | 870 / 619 ps | 1298 / 955 ps | 831 / 597 ps |
| D1 / D2 -> ERROR rise / fall (CLK low, SCE = 0) | 1716 / 1756, 1726 / 1839 ps | 2744 / 2816, 2759 / 2899 ps | 1602 / 1620, 1599 / 1690 ps |
| SCE -> ERROR rise / fall (CLK low, D1 != D2) | 1865 / 1991 ps | 2986 / 3156 ps | - |
| setup D1 / D2 / SCD / SCE (larger of rising / falling data) | 1140 / 1159 / 1553 / 1670 ps | 1847 / 1887 / 2398 / 2437 ps | 1061 ps (D1) |
| min pulse width CLK high / low | 201 / 250 ps | 322 / 387 ps | |
| input capacitance D1 / D2 / SCD / SCE / CLK (rise) | 12.5 / 14.0 / 23.9 / 4.6 / 4.3 fF | 10.2 / 11.2 / 19.2 / 4.1 / 3.8 fF | 13.4 / 13.4 / - / - / - fF |
| leakage (mean over the 96 states) | 2855 pW | 13868 pW | 2722 pW |

The data arcs are the mux's transmission gate longer than sec_wpff10_1's (D1 -> ERROR +7 %);
SCD's setup is longer than D1's (the mux's TG2 is the narrower gate, 0.42 / 0.42), and SCE's the
longest (the select buffer, then the gate, then the copy's whole path).  SCD loads both copies
(two muxes, each into a master and a delay element): 24 fF, against D1's 12.5.

## Critical charge

`[qcrit]` in cell.toml: sec_wpff10_1's 24 storage nodes with scan disabled (SCE = 0, SCD at the
other value), both clock phases, typ and slow: no single node flips Q up to 100 fC
(reports/qcrit.md), as for sec_wpff10_1.

## Characterization cost: where the time goes

Grid as sec_wpffr10_1's ([char]: 3x3 delay subset with the datasheet point, 2x2 constraints,
arc_states = 1, step 2.5 ns); ngspice CPU per step from `secells.netlist.spice.USAGE`.  The
committed Liberty comes from the library's final fast method of 2026-12-17 (pin-capacitance runs
from their state's preamble, seeded setup/hold search; `secells/char/settings.py`); the first
column is this cell's first run with the method before it (3 jobs, for the record).

| step | typ CPU s, first run | typ CPU s | slow CPU s | what scales it |
|---|---:|---:|---:|---|
| pin capacitance | 1949 | 746 | 673 | 160 runs: 5 pins x 32 input vectors (5.9 preamble steps of 2.5 ns on average, now simulated once per state) |
| setup / hold | 1824 | 1747 | 1858 | 16 cases (D1, D2, SCD, SCE; setup, hold; both data edges) x 4 points |
| arcs + shortcut checks + probe | 581 + 515 + 88 | 478 + 473 + 107 | 534 + 426 + 245 | 5 arcs, 10 output edges (CLK->Q, CLK->ERROR, D1/D2/SCE->ERROR) |
| leakage | 330 | 395 | 468 | 96 states |
| min pulse width | 72 | 55 | 78 | 2 cases |
| **total** | **5360** | **4000** | **4281** | |

The first run's pin-capacitance step lost three of its four ngspice processes in the same second:
they were killed from outside (a `pkill ngspice` that stopped another build on the machine at that
moment), and the deck module then ran their points one process each.

No Liberty is committed yet: CI regenerates every committed Liberty from a fresh clone, the
previous landing's CI already ran out of time, and these two corners would add 8281 ngspice CPU s to
every run; cell.toml's `[views] liberty = false` says so, the figures list names the missing view,
and the all-cells block places the cell unlinked in STA.  The cost to cut first: the setup/hold
search (16 cases) and the pin-capacitance runs over 32 input vectors.

Against sec_wpffr10_1, the counts the same code derives from the two cell.toml files (no
simulation): reachable states 32 -> 96, pin-capacitance runs 64 -> 160 and their preamble steps
192 -> 720, leakage preamble steps 152 -> 568, constraint cases 10 -> 16 (its 2 recovery/removal
cases included), arc edges 10 -> 10.  Scaling this cell's clean typ steps by those counts gives
sec_wpffr10_1 about 2700-3000 s at typ and this cell about 1.6-1.8 x that (1.5 x was the aim): the extra is the pin capacitance (each
of five pins in each of 32 input vectors) and the two scan pins' setup/hold.  The 96 states are
the cell's own: 32 input vectors; with CLK low ERROR follows the copies (2 states of IQ each), with
CLK high IQ and IE are both free (4 each).  ERROR's latch is modelled as the cell works
(data_in `!SCE&(D1^D2)`: in scan mode both copies carry SCD); no [char] choice reduces the
states (arc_states = 1 is the least), and leaving SCE out of ERROR's latch, or holding IE in scan
mode, would only misdescribe the cell at the same state count.
