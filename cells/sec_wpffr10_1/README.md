# sec_wpffr10_1 — the wide-pulse-detecting flip-flop with an asynchronous reset (issue 16, part 2)

`sec_wpff10_1` (the paper's PFF, Ruan, Namba, Ito 2009, Fig. 6 with the XOR of Fig. 7, delay
elements of 10 inverters) with an active-low asynchronous reset `RESET_B`, named as
`sg13g2_dfrbp_1` names it.  Pins: D1, D2, CLK, RESET_B (inputs), Q, ERROR (outputs), VDD, VSS.
A capstone option for next term's course (the course brief: "scan and reset options on the
capstone"): `lab = 0` in its cell.toml, as `sec_dualff_1`.

    RESET_B -> r -> rb                       (inverter pair, sized as the clock's)
    D1 -> M1 ---------------\                masters: storage gate NAND2(X, rb)
    D1 -> dly10 -> DL1 -------C1-> N5 -> S1 --\     slaves: storage gate NOR2(X, r)
    D2 -> M2 ---------------\                  C3 -> Q
    D2 -> dly10 -> DL2 -------C2-> N6 -> S2 --/
    ERROR = XOR(N5, N6)

## Why n = 10 only

The register block of issue 15 (`blocks/reg4`) uses `sec_wpff10_1`: of the three lengths it has the
widest correctable pulse, W(10) = 1100.6 ps at typ and 1791.0 ps at slow (reports/pulse.md; W(6) =
606.9 / 986.0, W(8) = 853.7 / 1388.5 ps), and a register that can be reset is the block's next need.
The course's Lab 6 draws the three lengths without reset; a reset option is one design step, the
same at every n (only the delay elements differ), so one length shows it.  The other lengths are
`build_wpff(name, n, reset=True)` and a CDL away.

## How the reset clears every state

Polarities from the hand-written CDL of `sec_wpff10_1`: the latches do not invert (latch output =
X = D), the C-elements do (N5 = C1.Y = !D1 when M1 and DL1 agree), Q = C3.Y, ERROR = N5 ^ N6.

- **Masters (M1, DL1, M2, DL2): cleared to 0.**  The storage inverter I4 (X -> XB) is a NAND2 of X
  and rb.  RESET_B = 0 makes rb = 0, so XB = 1 and the latch's output (I6) is 0 whatever X and the
  clock are.  While CLK = 1 the master's loop is closed (TG2) and F = !XB = 0 drives X to 0 as
  well, so the master still holds 0 after RESET_B rises: a reset while CLK is high does not let an
  old master value out to the slaves (they are transparent then) nor at the next edge.  While
  CLK = 0 the master is transparent and X follows D; XB is still forced.
- **C1, C2:** both inputs 0, so N5 = N6 = 1 (the C-element's 00 -> 1) and **ERROR = 1 ^ 1 = 0**.
- **Slaves (S1, S2): cleared to 1.**  Their I4 is a NOR2 of X and r (r = !RESET_B = 1): XB = 0, the
  output is 1 whatever the clock; while CLK = 0 the slave's loop is closed and F = 1 drives X to 1;
  while CLK = 1 it is transparent and takes N5 = 1 anyway.
- **C3:** both inputs 1, so **Q = 0** (11 -> 0).

Every forced node is a latch's XB, so the state after release is consistent in both phases: the
closed latches hold what the reset put in them, the open ones follow their inputs.  A reset needs
one active-high and one active-low level: the NOR's r comes from an inverter, and rb from a second
one rather than from the pin itself, so RESET_B drives one inverter gate (its pin capacitance is a
clock pin's, not four NAND gates') and rb switches with the same edge everywhere.  The pair is the
clock buffer part (`secells.draw.compose.clock_buffer`, nMOS 0.74 / pMOS 1.12) with other nets:
no new drawing code for it.

Storage gate sizes (RESET_GATES in `secells/draw/compose.py`): NAND2 nMOS 0.66 (two in series) /
pMOS 0.74; NOR2 nMOS 0.50 / pMOS 0.90 (two in series).  The limits are the band rows: an nMOS wider
than 0.66 would bring its Activ within Gat.d of X's gate contact (1.36 um), a pMOS wider than 0.90
within Gat.d of I5's (2.12 um).  The inverter they replace was 0.50 / 0.74.

## Liberty

`ff (IQ,IQN)` with `clear : "!RESET_B"` and the ERROR latch group `latch (IE,IEN)` with
`clear : "!RESET_B"`, as the kit's `sg13g2_dfrbp_1` and `sg13g2_dlhr_1` carry them.  Arcs found from
the behaviour (`secells/char/arcs.py`): RESET_B -> Q and RESET_B -> ERROR, `timing_type : clear`,
`positive_unate`, falling output only (a clear's release is no arc, as in the kit: released while
CLK is low, ERROR follows D1 ^ D2 through the data arcs).  RESET_B against CLK rising:
`recovery_rising` and `removal_rising`, `rise_constraint` tables (`secells/char/constraints.py`: the
setup/hold search with RESET_B's release as the data edge; recovery judged on the clock-to-Q
push-out, removal on Q staying low, 10 % of VDD).

## Parts, layout

As `sec_wpff10_1` (its README), with two changes: the six latch cores are
`latch_core("nand")` / `latch_core("nor")` (the same columns from D to I5; after I5's rail column
the two storage gates, a diffusion break and I6; the reset gate's contact carries a Via1 and its
Metal2 pad, a terminal the router reaches like the clock phases), and a second inverter pair RS
(RESET_B -> r -> rb) is a floating part placed by the same arrangement search.  Two more nets (r to
the two slaves, rb to the four masters) are routed on Metal3 tracks.  The existing cells' geometry
is unchanged (`latch_core()` without reset draws exactly what it drew).

## Status (this commit)

| | |
|---|---|
| size | 78 sites x 2 rows = 37.44 x 7.56 um = 283.05 um2 = 5.38 x sg13g2_dfrbp_1 (52.62 um2); sec_wpff10_1 is 70 sites (254.0 um2, 4.83 x) |
| devices | 152 (sec_wpff10_1's 136, each latch's storage inverter now a 4-device gate: +12, the reset pair +4) |
| DRC (run_drc.py --no_density) | 0 |
| LVS | netgen: circuits match uniquely; KLayout run_lvs.py: PASS (flat CDL) |
| pin access (on-grid Via1) | CLK 2, D1 5, D2 5, RESET_B 2, ERROR 3, Q 6 |
| abutment (self rows, kit inv_1/dlhq_1 beside and over it) | 0 DRC errors (tests/test_abutment.py) |
| function (Magic RC netlist, ngspice typ and slow vs Icarus) | all 47 vectors agree (4 ns steps): reset asserted and released while CLK is low and while it is high, with Q = 1 and with ERROR = 1 before it |
| reset test (tests/test_reset.py, typ and slow) | Q and ERROR cleared in both phases; without master M1's reset pMOS (removed from the extracted netlist) ERROR stays high: caught |
| damage suite | spacing cut: DRC; only contact removed, inner node cut, D1/D2 swapped: LVS; LEF pin moved: LEF check; Liberty delay halved: re-simulation |
| allcells block (OpenROAD, the cell twice beside kit cells) | routed without violations, merged GDS DRC 0 and LVS match, STA with SPEF (tests/test_block.py: 12 passed) |
| OpenSTA | reads the typ, slow and fast files; times RESET_B's recovery and removal against CLK (a kit flip-flop driving RESET_B on the same clock, tests/test_liberty.py) |

## Timing (our ngspice runs on the extracted netlist; Liberty at typ and slow)

Datasheet point (input slew 0.174 ns, load 0.039 pF) for delays; constraints at both slews 18.6 ps
(the constraint tables' first point, as the datasheet gives them; the search ends on a grid of
about 20 ps at these slews).  sec_wpff10_1's and sg13g2_dfrbp_1's (kit Liberty) beside them.

| | typ | slow | sec_wpff10_1 typ | dfrbp_1 typ |
|---|---|---|---|---|
| CLK->Q rise / fall | 923 / 632 ps | 1382 / 979 ps | 831 / 597 ps | 356 / 322 ps |
| RESET_B->Q (clear, Q falls) | 489 ps | 755 ps | - | 407 ps |
| RESET_B->ERROR (clear, ERROR falls) | 801 ps | 1215 ps | - | - |
| D1 / D2 -> ERROR rise / fall (CLK low) | 1647 / 1691, 1648 / 1769 ps | 2645 / 2723, 2646 / 2790 ps | 1602 / 1620, 1599 / 1690 ps | - |
| recovery RESET_B vs CLK rising | 197 ps | 334 ps | - | 120 ps (slow 201) |
| removal RESET_B vs CLK rising | 59 ps | 98 ps | - | -103 ps (slow -171) |
| setup D1 (larger of rising / falling data) | 1061 ps | 1729 ps | 1061 ps | D: 115 ps |
| hold D1 / D2 (larger of rising / falling data) | -924 / -59 ps | -668 / -59 ps | -943 / -275 ps | D: -32 ps |
| min pulse width CLK high / low | 201 / 242 ps | 330 / 379 ps | | |
| input capacitance D1 / D2 / CLK / RESET_B (rise) | 13.6 / 13.7 / 4.4 / 4.6 fF | 12.9 / 13.1 / 3.8 / 4.3 fF | 13.4 / 13.4 / - / - fF | RESET_B 5.1 fF |
| leakage (mean over states) | 2955 pW | 14382 pW | 2722 pW | 567 pW |

The recovery/removal search was checked on the kit's own `sg13g2_dfrbp_1` netlist at typ and slow
(its 3x3 constraint points against the kit's Liberty, as `reports/calibration.md` does for setup and
hold; not yet in that report, which `make calibrate` writes): median difference recovery +17.5 ps
typ / +22.6 ps slow (worst +40.9 / +61.7), removal +1.2 / -13.2 ps (worst +6.5 / -32.7); the same
runs' setup +17.5 / +20.7 ps and hold +8.7 / +13.9 ps (rising data).  At the 18.6 ps point, typ:
recovery 129.8 against the kit's 119.8 ps, removal -96.2 against -102.7 ps.

Recovery: RESET_B released before the clock edge by at least this, the edge captures (within 10 %
of its clock-to-Q delay); removal: released after the edge by at least this, the edge does not (Q
stays below 10 % of VDD).  The removal is positive, unlike the kit's: a master that was transparent
during the reset still holds D at X when the clock rises, and only its closed loop (F = !XB = 0)
overwrites X, so rb must stay low until that has happened.  The clock-to-Q delay is about 10 % (rise)
and 6 % (fall) longer than sec_wpff10_1's: the storage gates are stacks (the NOR's series pMOS in
the slaves, the NAND's series nMOS in the masters).  Characterization cost (3 ngspice jobs on a
shared, fully loaded machine): typ 72 min wall, slow 49 min.

The CDL is flat: written from the Lab CDLs (`sec_tglat_1` minus its clock inverters, with I4 replaced
by the NAND2 / NOR2 above, `sec_celem_1`, `sec_dly10_1`, `sec_xor2c_1`) and `sec_wpff10_1`'s CDL, with
their nets renamed and prefixed per instance, never from the layout.

## Not done (yet)

- The pulse experiment (reports/pulse.md) does not take this cell: it drives only CLK and the data
  pins, and RESET_B would float.  With RESET_B held high the data path is `sec_wpff10_1`'s with a
  NAND2/NOR2 for each storage inverter.  The critical charge does (its `[qcrit]` table sets
  RESET_B = 1 in every step): none of its 24 storage nodes flips Q up to 100 fC at typ or slow, in
  either clock phase (reports/qcrit.md), as for `sec_wpff10_1`.
- The register block (`blocks/reg4`) still uses `sec_wpff10_1` with a synchronous clear; the Liberty's
  recovery/removal are timed by OpenSTA in `tests/test_liberty.py` (a kit flip-flop driving RESET_B
  on the same clock) and the cell is placed and routed in the all-cells block.
- Lengths 6 and 8: not drawn (see "Why n = 10 only").
