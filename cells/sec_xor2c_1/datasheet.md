# sec_xor2c_1

XOR with true and complement inputs (paper Fig. 7, fed by the C-elements' keeper nodes): X = A ^ B, with A_N = !A and B_N = !B.

Kit counterpart: `sg13g2_xor2_1`. Typical corner (mos_tt, 1.20 V, 25 C); timing at input slew 0.174 ns and load 0.039 pF; our numbers from the extracted (Magic RC) netlist via `secells.characterize`, the kit's from its Liberty.

## Function

- `X = A^B`
- complement inputs: `A_N = !A`, `B_N = !B`

![layout of sec_xor2c_1](sec_xor2c_1.png)

## Area

| | ours | kit |
|---|---|---|
| area (um2) | 10.8864 | 14.5152 |
| ratio | 0.75 | 1 |

## Pins

| pin | direction | cap (fF) | kit cap (fF) | Via1 access points | kit access points |
|---|---|---|---|---|---|
| X | output | - | - | 4 | 0 |
| A | input | 3.65 | 5.75 | 2 | 1 |
| A_N | input | 3.57 | - | 2 | - |
| B | input | 3.72 | 5.14 | 2 | 2 |
| B_N | input | 3.51 | - | 2 | - |

## Timing and power (typ)

| arc | cell_rise (ps) | cell_fall (ps) | rise_tran (ps) | fall_tran (ps) | rise E (fJ) | fall E (fJ) |
|---|---|---|---|---|---|---|
| ours: A->X combinational | 339.5 | 278.0 | 366.5 | 261.8 | 5.7 | 5.7 |
| ours: A_N->X combinational | 343.0 | 282.6 | 354.2 | 251.5 | 3.8 | 3.8 |
| ours: B->X combinational | 328.7 | 290.8 | 351.4 | 267.4 | 4.7 | 4.7 |
| ours: B_N->X combinational | 347.7 | 271.5 | 370.1 | 246.3 | 4.6 | 4.6 |
| kit: A->X combinational when `!B` | 356.6 | 236.1 | 336.1 | 132.8 | 7.0 | 8.6 |
| kit: A->X combinational | 343.0 | 275.8 | 348.0 | 243.4 | 7.0 | 8.6 |
| kit: A->X combinational when `B` | 343.0 | 275.8 | 348.0 | 243.4 | 5.2 | 4.7 |
| kit: B->X combinational when `!A` | 347.8 | 233.3 | 345.1 | 133.5 | 6.4 | 7.7 |
| kit: B->X combinational | 334.2 | 281.4 | 339.0 | 248.4 | 6.4 | 7.7 |
| kit: B->X combinational when `A` | 334.2 | 281.4 | 339.0 | 248.4 | 4.2 | 3.9 |

## Leakage (typ)

ours 99.6 pW, kit 184.8 pW

