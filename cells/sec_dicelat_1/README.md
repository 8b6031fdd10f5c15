# sec_dicelat_1: DICE latch, high enable (Lab 7)

The dual interlocked storage cell (DICE) of Calin, Nicolaidis and Velazco (IEEE Trans. Nucl. Sci.
43(6), 1996; reference [6] of the course paper) made into a D latch with the pins and function of
`sec_tglat_1`: Q follows D while GATE = 1 and holds while GATE = 0. Kit counterpart `sg13g2_dlhq_1`.

## Structure (`sec_dicelat_1.cdl`, 20 transistors)

```
D -I1-> dn                 dn =A2(GATE)= X2,  dn =A4(GATE)= X4
D -I3-> dx -I2-> dt        dt =A1(GATE)= X1,  dt =A3(GATE)= X3
ring: Xi pulled up by a pMOS gated by X(i-1), pulled down by an nMOS gated by X(i+1)  (X0 = X4, X5 = X1)
X4 -IQ-> Q
```

Stored 1 (Q = 1): X1 = X3 = 1, X2 = X4 = 0. Each node is held by two transistors driven by its two
neighbours, so no single node drives itself: a particle strike that flips one node turns on the
"wrong" transistor of only one neighbour on each side, whose other transistor still holds it, and the
two untouched nodes still drive the struck node back (the interlock): on the extracted cell no single
node struck flips it up to 100 fC, at typ or slow, either stored value (`reports/qcrit.md`). Two nodes
upset together can. The two of the same data polarity (X1 with X3, X2 with X4) flip it; so do two
neighbours Xi, X(i+1) when the strike raises Xi and lowers X(i+1) (X2 + X3 and X4 + X1 while Q = 1,
X1 + X2 and X3 + X4 while Q = 0): Xi rising turns on the ring nMOS of X(i-1), which outpulls that
node's ring pMOS (0.42 against 0.30 um), and X(i+1) falling turns on the ring pMOS of X(i+2), whose
nMOS lets go once X(i-1) has fallen. Struck the other way round, the two neighbours only turn on
transistors of each other and turn off those of the untouched nodes, which then pull them back.

The access nMOS A1..A4 are open while GATE = 1; data goes onto X1 and X3, its complement onto X2 and
X4. Writing is ratioed against the ring: each node's new 0 comes through its access nMOS and its
driver's nMOS against the ring pMOS that is still fully on; once the 0s are in, the ring's own pMOS pull
the other two nodes up (the access nMOS only passes VDD - Vt). The 1-side cannot write alone: its driver's
pMOS, through an access nMOS, loses against the ring nMOS still holding that node at 0. That is why dt
is made from D by its own pair of inverters (I3, I2) and not from dn: a first version with
`D -I1-> dn -I2-> dt` never wrote a 0 (dn stalled at 0.41 V against X2's and X4's nMOS, so dt never
fell; schematic at typ).

## Sizes and why (um, L = 0.13 everywhere)

| devices | nMOS | pMOS | why |
|---|---:|---:|---|
| ring N1..N4 / P1..P4 | 0.42 | 0.30 | the pMOS as weak as the contacted minimum allows (the write fights it); nMOS 0.42 so a struck neighbour's extra pMOS never outpulls it |
| access A1..A4 | 0.58 | - | the widest that leaves room for the ring pMOS gate contacts above it in the same column |
| I1 (D -> dn), I2 (dx -> dt) | 0.96 | 0.84 | each sinks two access paths at once; 0.96 is the widest nMOS in the row (NWell.d / pSD.j) |
| I3 (D -> dx) | 0.42 | 0.42 | drives only I2's gate |
| IQ (X4 -> Q) | 0.74 | 1.12 | as the kit latch's output stage |

**How the write was checked.** (1) A static fight on the schematic devices: X1 held up by its ring pMOS
fully on (gate at 0, as when X4 has not yet moved), pulled down by its access nMOS (gate at VDD) and I2's
nMOS, which sinks X3's identical fight at the same time. V(X1)/VDD, at the five process corners of
`cornerMOSlv.lib`:

| corner | 1.08 V, 125 C | 1.32 V, -40 C |
|---|---:|---:|
| tt | 0.21 | 0.18 |
| ss | 0.17 | 0.15 |
| ff | 0.26 | 0.22 |
| sf (slow n, fast p: worst) | 0.29 | 0.22 |
| fs | 0.16 | 0.15 |

All well under the ring's switching point (about VDD/2), against the most opposing state possible. With
the first sizes (ring pMOS 0.40, drivers 0.74/0.64) the sf corner reached 0.63 VDD: the fight was lost
statically and the write relied on the ring's feedback. (2) The latch on its schematic written both ways
at all 15 corner/supply combinations (tt, ss, ff, sf, fs x 1.08 V 125 C, 1.20 V 25 C, 1.32 V -40 C): Q
right every time; GATE rising to Q rising (D set up) 69 ps (ff, 1.32 V) to 146 ps (ss, 1.08 V). (3) The
extracted layout against the Verilog model at typ and slow (`tests/test_function.py`).

## Layout (`layout.py`, 21 sites = 10.08 x 3.78 um)

```
dn | I1(D) | . | I3(D) | dx || . | I2(dx) | dt || N1 X1 A1|P1 dt A3|P3 X3 N3 . N2 X2 A2|P2 dn A4|P4 X4 N4 || GATE || . IQ Q
```

- The ring is drawn as two groups, each holding the two nodes of one data polarity (X1, X3 on dt;
  X2, X4 on dn), so the two access nMOS of a group share their data column. An access column carries
  the access nMOS below and a ring pMOS above (split poly), so the 12 storage and access devices take 17
  columns.
- Every ring node feeds both gates of the other group: four Metal2 rows cross the middle (X4 at 1.58,
  X1 at 2.04, X2 at 2.52 then 2.98 over X3's wall, X3 at 2.52 from N2 on); only X3 -> N2 is Metal1.
  dt runs on the lowest Metal2 row (0.66), dn on the next (1.12) after crossing the drivers at 2.04.
- GATE is one poly line under the nMOS row (Gat.d above the substrate tie), joining the four access
  gates, which reach down into it, and rising before the output inverter to the GATE pin. The ring
  nMOS and the other nMOS over the line stand raised by `LIFT` (0.23 um), so their end caps keep Gat.b
  from it; the stick placer's `Gate(lift=...)` draws them.
- Pins: D a bar on I1's gate (track 0.96), GATE a bar on the riser (track 8.64), Q the output wall
  (track 9.60); rails, ties and wells from the template.

## Beside the kit and Lab 1

| | sec_dicelat_1 | sec_tglat_1 | sg13g2_dlhq_1 |
|---|---:|---:|---:|
| transistors | 20 | 14 | 18 |
| width (sites) | 21 | 15 | 17 |
| area (um2) | 38.10 | 27.22 | 30.84 |
| storage nodes that must flip together to lose the state | 2 | 1 | 1 |
| charge on one struck node that flips the bit (typ / slow, smallest over nodes and stored values) | none up to 100 fC | 9.55 / 7.74 fC | 8.72 / 6.91 fC |
| charge on each of two nodes struck together that flips it (typ / slow, smallest) | 5.83 / 4.66 fC (X2 + X3, Q = 1) | - | - |
| D -> Q rise / fall (typ, slew 0.174 ns, 39 fF) | 339 / 451 ps | 322 / 285 ps | 342 / 302 ps |
| GATE -> Q rise / fall | 329 / 386 ps | 382 / 371 ps | 316 / 308 ps |
| setup / hold to GATE falling (fastest slews), D rising | 120 / -101 ps | 24 / -14 ps | 103 / -95 ps |
| setup / hold, D falling | 183 / -159 ps | -10 / 34 ps | 46 / -37 ps |
| internal energy per D -> Q edge | 48.6 fJ | 9.6 fJ | 14.8 / 15.6 fJ |
| leakage (mean over states) | 284 pW | 193 pW | 369 pW |
| D / GATE pin capacitance | 6.8 / 5.1 fF | 8.0 / 3.1 fF | 2.3 / 2.3 fF |

Ours from our characterizer on the extracted cell (typ; the Liberty view is written when `make`
regenerates every view), the kit's from its Liberty; the upset charges from `reports/qcrit.md`
(`python3 -m secells.char.qcrit`: a 5 ps / 50 ps double-exponential current on the node while the
latch holds, GATE = 0, on our extracted cells and the kit's netlist; every node and every pair in
both stored values, typ and slow). Two nodes struck together, the charge on each (typ / slow, fC):

| pair | Q = 1 | Q = 0 |
|---|---:|---:|
| X1 + X3 | 11.89 / 9.55 | 19.21 / 13.55 |
| X2 + X4 | 21.51 / 15.65 | 13.35 / 10.57 |
| X2 + X3 | 5.83 / 4.66 | none up to 100 |
| X4 + X1 | 8.28 / 6.32 | none up to 100 |
| X1 + X2 | none up to 100 | 6.27 / 5.10 |
| X3 + X4 | none up to 100 | 7.50 / 5.93 |

The layout keeps X1 and X3 (X2 and X4) 1.23 um apart, column to column, but X3 and X2 only 1.02 um,
the two ring nMOS of the groups' meeting point and their shared VSS column between them: the pair
that flips it at the smallest charge. A layout against double strikes would put every sensitive
pair far apart; this one does not.
The falling D -> Q is the slow edge: X4 must rise after X1 has fallen, lifted by the weak ring pMOS
and by A4, which passes only VDD - Vt.

The figures list (`targets.toml`) will show this cell NOT MET on area (1.24x the kit's latch), delay
(D -> Q fall 1.50x) and internal energy (about 3x): the price of the interlock (four more storage
transistors than a latch's two inverters, two write drivers that win a ratioed fight) in this cell.
