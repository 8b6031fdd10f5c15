# sec_ckmux2_1

Glitch-free clock multiplexer: X follows A0 while S=0 and A1 while S=1; S is asynchronous to both clocks. Each clock's enable is a flip-flop on that clock's falling edge, fed S gated by the other clock's enable (en0 <= !S & !en1, en1 <= S & !en0), and X = (A0 & en0) | (A1 & en1) = NAND(NAND(A0, en0), NAND(A1, en1)). No reset: see README.md.

Kit counterpart: `sg13g2_mux2_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `X = (A0&!S)|(A1&S)`

![layout of sec_ckmux2_1](sec_ckmux2_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 85.2768 | 18.1440 |
| ratio | 4.70 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| X | output | - | - | 3 | 2 |
| A0 | input | 13.75 | 2.78 | 2 | 1 |
| A1 | input | 13.91 | 2.88 | 2 | 2 |
| S | input | 4.89 | 5.05 | 2 | 1 |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: A0->X combinational | 257.7 | 305.2 | 181.4 | 199.9 | 16.5 | 16.5 |
| ours: A1->X combinational | 285.6 | 328.9 | 187.4 | 198.6 | 18.4 | 18.4 |
| kit: A0->X combinational | 251.1 | 268.5 | 169.2 | 137.6 | 8.8 | 8.8 |
| kit: A1->X combinational | 250.2 | 268.6 | 169.6 | 137.7 | 8.9 | 8.8 |
| kit: S->X combinational when `(!A0 * A1)` | 251.6 | 264.8 | 169.0 | 133.7 | 9.3 | 9.0 |
| kit: S->X combinational | 251.6 | 264.8 | 169.0 | 133.7 | 9.3 | 9.0 |
| kit: S->X combinational when `(A0 * !A1)` | 282.5 | 295.6 | 168.4 | 133.0 | 9.5 | 9.8 |

## Leakage (typ)

ours 568.6 pW, kit 246.3 pW

