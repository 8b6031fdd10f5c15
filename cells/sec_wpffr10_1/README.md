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

STATUS_TABLE
