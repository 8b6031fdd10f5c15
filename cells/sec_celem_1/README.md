# sec_celem_1 — inverting C-element with weak keeper (Lab 2)

The paper's C-element (Fig. 2, Table 1): A=B=0 gives Y=1, A=B=1 gives Y=0, and mixed inputs
hold the previous value, kept by a weak keeper (a loop of two inverters).

| | |
|---|---|
| pins | A, B (inputs); Y, YN (outputs); VDD, VSS |
| size | 8 sites = 3.84 x 3.78 um = 14.52 um2 (sg13g2_nand2_1, the datasheet comparison: 4 sites, 7.26 um2) |
| DRC (run_drc.py --no_density) | 0 |
| LVS | netgen: circuits match uniquely; KLayout run_lvs.py: match |
| pin access (on-grid Via1) | A 2, B 2, Y 6, YN 6 |
| function (extracted, typ and slow) | matches the Verilog model on all 17 vectors |

The kit has no C-element. `kit_counterpart = "sg13g2_nand2_1"` is used only for the datasheet
comparison: it has the same two-input series stack (nMOS 0.74 um).

## Circuit

```
 VDD -pA(A)- pm -pB(B)- Y -nB(B)- nm -nA(A)- VSS      input stack: pMOS 1.24/0.13, nMOS 0.74/0.13
 Y  -O->  YN      outside inverter (keeper's inverter): nMOS 0.74/0.13, pMOS 0.74/0.13
 YN -K->  Y       inside inverter (drives the keeper node): nMOS and pMOS 0.30/0.55 (weak)
```

Layout, left to right: VSS/VDD | A | stack middles (not contacted) | B | Y | K | VSS/VDD | O | YN.
A and B are Metal1 bars on their gate contacts (tracks x = 0.96, 1.44); Y and YN are full-height walls
on tracks x = 1.92 and 3.36.

### Y is the keeper node itself (not buffered)

Y is the node that the stack and the inside inverter drive, i.e. the paper's N5/N6. YN is the
output of the keeper's outside inverter, which is exactly the complement that Fig. 7 feeds to the
XOR ("the inverted signals obtained by the inverter in the weak keeper"). Reasons:
- This is the paper's circuit: its slave latches and XOR take the C-element node directly, and the
  XOR needs both N5 and its complement; a buffer on Y would need a second inverter (one more stage
  of delay in the flip-flop's data path, about 1 site more) and would add nothing that YN lacks.
- A load on Y only adds capacitance to the keeper node: the stack still overpowers the keeper (the
  contention margins below do not depend on the load), and more capacitance raises the charge
  an upset has to deliver. The cost is that Y's drive while holding is the weak keeper's: Y is a
  state-holding node that should be routed short (it is, inside the capstone), and in Liberty Y's
  transitions are the stack's (the keeper only holds).
- YN is a full-strength output (0.74/0.74 inverter) for loads that need drive.

## Keeper sizing for SG13G2

The paper (0.18 um, 1.8 V) used 5.0/2.0 um for every pMOS/nMOS at L = 0.18 um and 2.0/0.8 um at
L = 0.50 um (2.8 x Lmin) for the inside inverter. Here:

- **Width 0.30 um** for both keeper devices: the smallest width that still holds a contact on the
  keeper's Activ (Cnt.a 0.16 + 2 x Cnt.c 0.07), so the stick engine needs no dog-bone; the drain contact
  on Y is shared with the input stack.
- **Length 0.55 um** (4.2 x Lmin): the longest that fits 8 sites with both outputs on Metal2 tracks
  (Y at 1.92, YN at 3.36: 0.89 um + L between them). Anything from 0.56 to 1.03 um costs a ninth site;
  0.55 already gives the margins below.
- The pull-up side is the hard fight (two series pMOS against the keeper's nMOS, which is ~2.5x stronger
  per width). So the pMOS stack is at the template's maximum width (1.24 um), and the outside inverter
  is 0.74/0.74 (VM a little below VDD/2) rather than the usual p/n 1.5 ratio. This moved the worst-case
  pull-up margin at fs/-40 C from 0.13 V (with 1.12 um pMOS and a 0.50/0.74 inverter) to 0.23 V, at the
  cost of 20 mV of pull-down margin (which has ~0.5 V).
- Holding against leakage is not the limit: a 0.30/0.55 device at 125 C carries microamps against
  nanoamps of off-state leakage of the stack; the bench shows Y within 1.3 mV of its rail after 100 us
  in both mixed states at 125 C at every process corner. For contrast (schematic, ff, 1.32 V, 125 C,
  keeper removed): a held 0 with A=0 B=1 leaks up to 1.28 V within 10 us, i.e. flips.

## Bench (`python3 cells/sec_celem_1/keeper_bench.py`, extracted Magic RC netlist)

All numbers from build/pex/sec_celem_1/sec_celem_1_rcx.spice, 5 fF on Y and on YN. typ = mos_tt 1.20 V
25 C; slow = mos_ss 1.08 V 125 C; fast = mos_ff 1.32 V -40 C; sf/fs = skewed corners at 1.08 V.

**1. Static contention.** YN is held by an ideal source at the *old* state (keeper transistor fully on)
while both inputs have switched: V(Y) must end on the far side of the outside inverter's VM
(measured on the same netlist by forcing Y). Margin = distance from VM.

| corner | VDD | T | VM | Y pulled down | margin | Y pulled up | margin |
|---|---|---|---|---|---|---|---|
| typ | 1.20 | 25 | 0.584 | 0.036 | 0.549 | 0.972 | 0.387 |
| **slow** | 1.08 | 125 | 0.526 | 0.031 | **0.496** | 0.916 | **0.390** |
| fast | 1.32 | -40 | 0.641 | 0.047 | 0.595 | 1.062 | 0.421 |
| sf hot | 1.08 | 125 | 0.559 | 0.038 | 0.521 | 0.950 | 0.392 |
| fs hot | 1.08 | 125 | 0.493 | 0.029 | 0.463 | 0.876 | 0.383 |
| sf cold | 1.08 | -40 | 0.565 | 0.041 | 0.524 | 0.902 | 0.337 |
| fs cold | 1.08 | -40 | 0.504 | 0.031 | 0.473 | 0.734 | 0.231 |

At the slow corner the stack drives the node to within 31 mV of VSS and 164 mV of VDD against the
fully-on keeper, 0.50 V and 0.39 V past VM (46 % and 36 % of VDD). Worst corner (fs, -40 C): 0.23 V.

**2. Input threshold of the closed loop** (A=B ramped over 200 ns): Y 1->0 at A=B = 0.725 V (typ) /
0.675 V (slow); Y 0->1 at 0.265 V (typ) / 0.251 V (slow); worst 0.084 V (fs, -40 C). That is the
hysteresis the keeper adds. A full-swing input always flips it.

**3. Transient flip** (from a held state, B switches last, 50 ps edges; ps, 50 %-50 %):

| corner | B->Y fall | B->Y rise | B->YN rise | B->YN fall |
|---|---|---|---|---|
| typ | 77 | 122 | 178 | 236 |
| slow | 119 | 172 | 281 | 348 |
| fast | 57 | 80 | 124 | 151 |
| fs cold (worst) | 88 | 276 | 225 | 486 |

Y flips and then holds through the next mixed state at all seven corners.

**4. Hold at 125 C** (Y set to 1 and to 0, then each mixed state for 100 us; worst deviation of Y
from its rail, mV):

| corner | Y=1, A1 B0 | Y=1, A0 B1 | Y=0, A1 B0 | Y=0, A0 B1 |
|---|---|---|---|---|
| slow (ss 1.08 V) | 0.04 | 0.91 | 0.61 | 0.01 |
| tt 1.20 V | 0.15 | 0.87 | 0.53 | 0.03 |
| ff 1.32 V | 0.57 | 1.26 | 0.52 | 0.16 |
| sf 1.08 V | 0.07 | 0.80 | 0.60 | 0.08 |
| fs 1.08 V | 0.34 | 1.17 | 0.55 | 0.01 |

The bench exits non-zero when a contention margin is below 20 % of VDD, a flip fails, or a
held node is more than 10 % of VDD off its rail. `--quick` runs typ and slow only, with a 10 us hold.

## Test vectors

`cell.toml` holds 17 vectors: Y=1 is held through A0B1 and A1B0 (and back through 00), Y=0 through
A0B1 and A1B0, and flips 00 <- 01/10 -> 11 are entered from both mixed states.
